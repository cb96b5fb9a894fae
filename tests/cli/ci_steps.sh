#!/usr/bin/env bash
# The budgets of scripts/test.sh (scripts/ci_steps.sh) on a clock of the test's own: a step at its budget
# passes quietly and one 1 s past prints "OVER BUDGET: NAME, T s, budget B s" there and in the closing
# summary; a failed step is counted whether or not it is over; a step whose budget is no whole number
# fails without running; a whole run at its limit passes, and 1 s past it fails, naming the limit.
# Usage: ci_steps.sh
set -u
top=$PWD
w=$top/build/unit-tests/cli/ci_steps
rm -rf "$w"; mkdir -p "$w"
bad=0
fail() { echo "ci_steps: $*" >&2; bad=1; }

# run NAME LIMIT STEPS...: a fresh shell sources ci_steps.sh with a clock that moves only when a step says
# so; each STEP is NAME:BUDGET:SECONDS:STATUS
run() {
  local name=$1 limit=$2; shift 2
  bash -c '
    source "$1/scripts/ci_steps.sh"
    clock=0
    now() { echo "$clock"; }
    run_start=0
    take() { clock=$((clock + $1)); return "$2"; }
    limit=$2; shift 2
    for s in "$@"; do
      IFS=: read -r n b t st <<<"$s"
      step "$n" "$b" take "$t" "$st"
    done
    finish "$limit"' _ "$top" "$limit" "$@" >"$w/$name.out" 2>&1
  echo $? >"$w/$name.rc"
}
has() { grep -qxF -- "$2" "$w/$1.out" || fail "$1: no line: $2"; }
hasnt() { ! grep -qF -- "$2" "$w/$1.out" || fail "$1: a line says: $2"; }
status() { [ "$(cat "$w/$1.rc")" = "$2" ] || fail "$1: exit $(cat "$w/$1.rc"), wanted $2"; }

run at_budget 3600 "flow:320:320:0" "ctest:420:419:0"
status at_budget 0
has at_budget "=== flow: passed (320 s, budget 320 s)"
hasnt at_budget "OVER BUDGET"
has at_budget "whole run: 739 s, limit 3600 s"
has at_budget "2 passed, 0 failed"

run past_budget 3600 "flow:320:321:0" "ctest:420:10:0"
status past_budget 0
has past_budget "OVER BUDGET: flow, 321 s, budget 320 s"
[ "$(grep -c "^OVER BUDGET: flow, 321 s, budget 320 s$" "$w/past_budget.out")" = 2 ] ||
  fail "past_budget: the over-budget line is not printed at the step and in the summary"
hasnt past_budget "OVER BUDGET: ctest"
has past_budget "  321 s of 320 s: flow"
has past_budget "  10 s of 420 s: ctest"

run failed_steps 3600 "quick:10:1:1" "slow:10:11:1"
status failed_steps 1
has failed_steps "=== quick: FAILED (1 s, budget 10 s)"
has failed_steps "OVER BUDGET: slow, 11 s, budget 10 s"
hasnt failed_steps "OVER BUDGET: quick"
has failed_steps "FAILED: quick"
has failed_steps "FAILED: slow"
has failed_steps "0 passed, 2 failed"

run no_budget 3600 "named:bash:1:0"
status no_budget 1
has no_budget "=== named: FAILED (its budget 'bash' is no whole number of seconds)"
hasnt no_budget "=== named: passed"

run at_limit 3600 "a:3000:3000:0" "b:600:600:0"
status at_limit 0
has at_limit "whole run: 3600 s, limit 3600 s"
has at_limit "2 passed, 0 failed"

run past_limit 3600 "a:3000:3000:0" "b:600:601:0"
status past_limit 1
has past_limit "whole run: 3601 s, limit 3600 s"
has past_limit "FAILED: the whole run within 3600 s (it took 3601 s)"
has past_limit "2 passed, 1 failed"
[ $bad = 0 ] && echo "ci_steps: budgets and the whole run's limit, each at and 1 s past"
exit $bad
