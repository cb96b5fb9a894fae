#!/usr/bin/env bash
# cmake/build_info.cmake, the build step that writes build_info.h, on small git trees made here: a clean
# tree names HEAD, a changed tracked file adds -dirty (an untracked file does not), a new commit and a
# checkout of the old one are each named at the next build, an unchanged commit leaves the header
# untouched (so nothing recompiles), and a folder outside a git tree, a copy of the sources inside another
# checkout, and a machine without git each give unknown.
# Usage: build_info.sh
set -u
top=$PWD
w=$top/build/unit-tests/cli/build_info
rm -rf "$w"; mkdir -p "$w"
bad=0
fail() { echo "build_info: $*" >&2; bad=1; }
git_in() { git -C "$1" -c user.name=sileak-tests -c user.email=tests@sileak.invalid "${@:2}"; }

# write SOURCE OUTPUT [GIT]: the build step as the build runs it
write() {
  cmake -DSOURCE_DIR="$1" -DOUTPUT="$2" -DVERSION=0.1.0 -DBUILD_TYPE=Release -DGIT="${3-$(command -v git)}" \
    -P "$top/cmake/build_info.cmake" || fail "the build step failed on $1"
}
commit_in() { sed -n 's/^#define SILEAK_COMMIT "\(.*\)"$/\1/p' "$1"; }
# expect NAME WANT HEADER
expect() {
  local got; got=$(commit_in "$3")
  if [ "$got" = "$2" ]; then echo "ok  $1: $got"; else fail "$1: wanted commit $2, got '${got}'"; fi
}

t=$w/tree
mkdir -p "$t"
git init -q "$t"
echo one >"$t/cell.txt"
git_in "$t" add cell.txt
git_in "$t" commit -q -m one
first=$(git -C "$t" rev-parse HEAD)
h=$w/build_info.h
write "$t" "$h"
expect "a clean tree" "$first" "$h"
grep -qx '#define SILEAK_VERSION "0.1.0"' "$h" || fail "the header does not hold the version"
grep -qx '#define SILEAK_BUILD_TYPE "Release"' "$h" || fail "the header does not hold the build type"

touch -d '2001-01-01' "$h"
write "$t" "$h"
[ "$(stat -c %Y "$h")" = "$(date -d '2001-01-01' +%s)" ] && echo "ok  an unchanged commit leaves the header as it was" ||
  fail "the header was written again though its commit did not change"

echo stray >"$t/untracked.txt"
write "$t" "$h"
expect "an untracked file" "$first" "$h"

echo two >"$t/cell.txt"
write "$t" "$h"
expect "a changed tracked file" "$first-dirty" "$h"

git_in "$t" commit -q -a -m two
second=$(git -C "$t" rev-parse HEAD)
write "$t" "$h"
expect "HEAD moved by a commit" "$second" "$h"

git_in "$t" checkout -q "$first"
write "$t" "$h"
expect "HEAD moved back by a checkout" "$first" "$h"

cp -r "$t" "$w/copy"
rm -rf "$w/copy/.git"
mv "$w/copy" "$t/copy"
write "$t/copy" "$w/copy.h"
expect "a copy of the sources inside another checkout" unknown "$w/copy.h"

outside=$(mktemp -d)
if git -C "$outside" rev-parse --show-toplevel >/dev/null 2>&1; then
  fail "$outside lies inside a git tree, so the case of a folder outside one cannot be made here"
else
  write "$outside" "$w/outside.h"
  expect "a folder outside a git tree" unknown "$w/outside.h"
fi
rm -rf "$outside"

write "$t" "$w/nogit.h" ""
expect "no git on the machine" unknown "$w/nogit.h"
exit $bad
