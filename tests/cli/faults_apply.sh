#!/usr/bin/env bash
# Each planted fault of tests/faults applies to the tree as it stands and first says that it is a
# deliberate test bug; signoff applies them to a copy, and a patch that no longer applies fails the fault
# only when signoff runs it.
# Usage: faults_apply.sh (from the repository's root)
set -u
fail() { echo "faults_apply: $*" >&2; exit 1; }
n=0
for p in tests/faults/*.patch; do
  head -1 "$p" | grep -q "^Deliberate test bug" || fail "$p does not begin by saying it is a deliberate test bug"
  git apply --check "$p" 2>"${TMPDIR:-/tmp}/faults_apply.$$" || { cat "${TMPDIR:-/tmp}/faults_apply.$$" >&2; fail "$p no longer applies"; }
  n=$((n + 1))
done
rm -f "${TMPDIR:-/tmp}/faults_apply.$$"
[ $n -gt 0 ] || fail "no patch in tests/faults"
echo "faults_apply: $n patches apply"
