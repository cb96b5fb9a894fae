#!/usr/bin/env bash
# scripts/chain_timing.sh refuses, with exit status 2 and before it builds or runs anything, no commit,
# three arguments, a commit that does not exist, HEAD itself, and a repeat count of 0 or text.
# Usage: chain_timing_refused.sh
set -u
fail() { echo "chain_timing_refused: $*" >&2; exit 1; }
w=build/unit-tests/cli/chain_timing_refused
rm -rf "$w"; mkdir -p "$w"
expect() {
  local name=$1 text=$2; shift 2
  bash scripts/chain_timing.sh "$@" >"$w/$name.out" 2>"$w/$name.err"
  local rc=$?
  [ "$rc" = 2 ] || { cat "$w/$name.err"; fail "$name: exit $rc, not 2"; }
  grep -qF -- "$text" "$w/$name.err" || { cat "$w/$name.err"; fail "$name: stderr does not say: $text"; }
}
expect no_args "usage: "
expect three_args "usage: " HEAD 1 2
expect no_commit "chain_timing: no commit no-such-commit" no-such-commit
expect head "chain_timing: HEAD is HEAD; name an earlier commit" HEAD
expect zero "chain_timing: REPEATS '0' is not a count" HEAD~1 0
expect text "chain_timing: REPEATS 'x' is not a count" HEAD~1 x
[ ! -e build/chain/timing/timing.json ] || [ build/chain/timing/timing.json -ot "$w" ] ||
  fail "a refused call wrote timing.json"
echo "chain_timing_refused: every bad call exits 2 before it builds or runs anything"
