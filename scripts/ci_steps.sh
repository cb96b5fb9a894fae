# The steps of scripts/test.sh: each runs, is counted and timed against its budget, and the run goes on so
# every failure is printed. Sourced by scripts/test.sh and by the test of its budgets.
passed=0; failed=0; failures=(); over=(); step_times=()
now() { echo "$SECONDS"; }
run_start=$(now)

# step NAME BUDGET COMMAND...: BUDGET is the step's seconds on 2 cores
step() {
  local name=$1 budget=$2; shift 2
  local t0 status
  if ! [[ $budget =~ ^[0-9]+$ ]]; then
    echo "=== $name: FAILED (its budget '$budget' is no whole number of seconds)"
    failed=$((failed + 1)); failures+=("$name"); return
  fi
  t0=$(now)
  echo "=== $name"
  if "$@"; then passed=$((passed + 1)); status=passed
  else failed=$((failed + 1)); failures+=("$name"); status=FAILED; fi
  local t=$(($(now) - t0))
  echo "=== $name: $status ($t s, budget $budget s)"
  step_times+=("$t s of $budget s: $name")
  if [ "$t" -gt "$budget" ]; then
    over+=("$name, $t s, budget $budget s")
    echo "OVER BUDGET: ${over[-1]}"
  fi
}

# finish LIMIT: each step's time against its budget, the steps over it, the failures, and the whole run
# against LIMIT seconds, which fails the run when exceeded
finish() {
  local limit=$1 total s
  total=$(($(now) - run_start))
  echo "=== time against budget (2 cores)"
  for s in "${step_times[@]}"; do echo "  $s"; done
  for s in "${over[@]}"; do echo "OVER BUDGET: $s"; done
  echo "whole run: $total s, limit $limit s"
  if [ "$total" -gt "$limit" ]; then
    failed=$((failed + 1)); failures+=("the whole run within $limit s (it took $total s)")
  fi
  for s in "${failures[@]}"; do echo "FAILED: $s"; done
  echo "$passed passed, $failed failed"
  [ "$failed" -eq 0 ]
}
