#!/usr/bin/env bash
# The README's set-up on a checkout with no build folder (issue 7, item 1). Before, scripts/setup.sh
# wrote build/cmake.log before build/ existed and the main command failed on a fresh clone. The tracked
# and new files of this checkout are copied to a fresh folder and scripts/setup.sh must build sileak
# there (the compiler cache of this checkout is shared, so it takes seconds). The copy is no git tree of
# its own, so that sileak must name its commit unknown, not this checkout's.
# Usage: fresh_checkout.sh
set -u
top=$PWD
w=$top/build/unit-tests/cli/fresh_checkout
rm -rf "$w"; mkdir -p "$w"
git ls-files -co --exclude-standard -z | tar --null -T - -cf - | tar -xf - -C "$w" || { echo "fresh_checkout: copy failed" >&2; exit 1; }
[ ! -e "$w/build" ] || { echo "fresh_checkout: the copy has a build folder" >&2; exit 1; }
cd "$w"
CCACHE_DIR="$top/build/ccache" bash scripts/setup.sh >setup.log 2>&1; rc=$?
tail -5 setup.log
[ "$rc" = 0 ] || { echo "fresh_checkout: scripts/setup.sh exit $rc" >&2; exit 1; }
[ -x build/sileak ] || { echo "fresh_checkout: no build/sileak" >&2; exit 1; }
# the copy lies inside this checkout but is no git tree of its own, so its commit is unknown
build/sileak --version | grep -qx "commit unknown" ||
  { build/sileak --version; echo "fresh_checkout: the copy's sileak does not say commit unknown" >&2; exit 1; }
echo "fresh_checkout: scripts/setup.sh built build/sileak on a checkout with no build folder"
