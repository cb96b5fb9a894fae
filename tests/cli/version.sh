#!/usr/bin/env bash
# `sileak --version` names the version, the commit of the tree it was built from (HEAD, with -dirty for
# uncommitted changes to tracked files) and the build type, and exits 0. Run from the source tree; a
# binary older than HEAD fails here, which says to build again.
# Usage: version.sh SILEAK VERSION BUILD_TYPE
set -u
sileak=$1 version=$2 build_type=$3
fail() { echo "version: $*" >&2; exit 1; }
out=$("$sileak" --version) || fail "sileak --version exit $?"
echo "$out"
want=unknown
if [ "$(git rev-parse --show-toplevel 2>/dev/null)" = "$(pwd -P)" ]; then
  want=$(git rev-parse HEAD)
  [ -z "$(git status --porcelain --untracked-files=no)" ] || want=$want-dirty
fi
[ "$(sed -n 1p <<<"$out")" = "sileak $version" ] || fail "the first line is not: sileak $version"
[ "$(sed -n 2p <<<"$out")" = "commit $want" ] || fail "the second line is not: commit $want"
[ "$(sed -n 3p <<<"$out")" = "build type $build_type" ] || fail "the third line is not: build type $build_type"
[ "$(wc -l <<<"$out")" = 3 ] || fail "not three lines"
echo "version: sileak names its version, its commit $want and its build type"
