#!/usr/bin/env bash
# bench/liberty_speed.sh names the version, commit and build type of the liberty_bench it measures, read
# from liberty_bench --version, and refuses one built from uncommitted changes or of an unknown commit
# before timing anything. A stub in a build folder of its own answers --version as told and passes every
# other call to the real liberty_bench; one timed round keeps the clean case short.
# Usage: liberty_speed_commit.sh LIBERTY_BENCH
set -u
real=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
w=$PWD/build/unit-tests/cli/liberty_speed_commit
rm -rf "$w"; mkdir -p "$w/build/bench"
bad=0
one=0123456789abcdef0123456789abcdef01234567
# stub COMMIT: liberty_bench of that commit, built Release
stub() {
  printf '#!/bin/sh\nif [ "$1" = --version ]; then printf "sileak 0.1.0\\ncommit %s\\nbuild type Release\\n"; exit 0; fi\nexec "%s" "$@"\n' \
    "$1" "$real" >"$w/build/bench/liberty_bench"
  chmod +x "$w/build/bench/liberty_bench"
}
# refused NAME TEXT: exit 1 with TEXT on stderr and no report
refused() {
  bash bench/liberty_speed.sh "$w/build" 1 >"$w/out.md" 2>"$w/err"
  local rc=$?
  if [ "$rc" = 1 ] && grep -qF -- "$2" "$w/err" && [ ! -s "$w/out.md" ]; then echo "ok  $1: $(cat "$w/err")"
  else echo "liberty_speed_commit: $1: exit $rc, stderr: $(cat "$w/err")" >&2; bad=1; fi
}

stub "$one-dirty"
refused "built from uncommitted changes" "was built from commit $one with uncommitted changes"
stub unknown
refused "of an unknown commit" "was built outside a git tree"

stub "$one"
if bash bench/liberty_speed.sh "$w/build" 1 >"$w/out.md" 2>"$w/err"; then
  grep -qF "(sileak 0.1.0 at commit ${one:0:12}, build type Release, -O2)" "$w/out.md" &&
    grep -qF "sileak 0.1.0 at commit ${one:0:12}, 20" "$w/out.md" &&
    echo "ok  a clean build is named: sileak 0.1.0 at commit ${one:0:12}, build type Release" ||
    { grep -n "commit\|build type" "$w/out.md"; echo "liberty_speed_commit: the report does not name the build" >&2; bad=1; }
else
  cat "$w/err"; echo "liberty_speed_commit: a clean build was refused" >&2; bad=1
fi
exit $bad
