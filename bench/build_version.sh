# sourced by the benchmarks: the version, commit and build type of the program measured, not of the tree
# the script runs in; die() must be defined
read_build() {
    local about
    about=$("$1" --version) || die "$1 --version failed"
    version=$(sed -n 's/^sileak //p' <<<"$about")
    commit=$(sed -n 's/^commit //p' <<<"$about")
    build_type=$(sed -n 's/^build type //p' <<<"$about")
    [ -n "$version" ] && [ -n "$commit" ] && [ -n "$build_type" ] || die "$1 --version names no version, commit or build type"
    [ "$commit" != unknown ] || die "$1 was built outside a git tree, so no commit names it; build a clone"
    [[ "$commit" != *-dirty ]] || die "$1 was built from commit ${commit%-dirty} with uncommitted changes; commit them or build a clean clone"
}
