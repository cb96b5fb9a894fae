#!/usr/bin/env bash
# scripts/report_hot6.py on the runs of tests/cases/reports/hot6: the table of pin capacitance over side
# states, the largest spread of an input pin and of a three-state output, each from the netlist that
# holds it. A run whose pin lists no side states is refused with exit 2 and no report.
# Usage: report_hot6_spread.sh SCRIPTS_DIR
set -u
scripts=$(cd "$1" && pwd)
runs=$PWD/tests/cases/reports/hot6
w=$PWD/build/unit-tests/cli/report_hot6_spread
rm -rf "$w"; mkdir -p "$w"
fail() { echo "report_hot6_spread: $*" >&2; exit 1; }

python3 "$scripts/report_hot6.py" "$runs" "$runs" "$w/hot6.md" >"$w/stdout" 2>"$w/stderr" || { cat "$w/stderr"; fail "exit $?"; }
[ ! -s "$w/stdout" ] || fail "the report went to stdout as well: $(head -c 200 "$w/stdout")"
for line in \
  "| ebufn_2 | A | 25 | 1 | 1.331 / 1.331 | 0.0 % | !TE_B | 2.005 / 2.005 | 0.0 % | !TE_B |" \
  "| ebufn_2 | TE_B | 25 | 2 | 3.174 / 3.205 | 1.0 % | A | 4.166 / 4.249 | 2.0 % | A |" \
  "| ebufn_2 | Z | 25 | 2 | 2.557 / 3.100 | 21.2 % | A&TE_B | 4.371 / 5.037 | 15.2 % | !A&TE_B |" \
  "The largest spread of an input pin is 2.0 %: ebufn_2 pin TE_B, extracted netlist, 25 C." \
  "The largest spread of a three-state output is 21.2 %: ebufn_2 pin Z, plain netlist, 25 C." \
  "| Z | 25 | 3.175 / 3.025 / 3.100 | 5.247 / 4.827 / 5.037 |"; do
  grep -qxF -- "$line" "$w/hot6.md" || fail "the report has no line: $line"
done

# a char_results.json whose pin Z lists no side states
mkdir -p "$w/old/plain" "$w/old/extracted" "$w/out"
cp "$runs/flow_times.txt" "$w/old/"
cp "$runs/extracted/char_results.json" "$w/old/extracted/"
python3 - "$runs/plain/char_results.json" "$w/old/plain/char_results.json" <<'PY'
import json, sys
r = json.load(open(sys.argv[1]))
for c in r["cells"]["sky130_fd_sc_hd__ebufn_2"]["capacitance"]:
    if c["pin"] == "Z":
        del c["states"]
json.dump(r, open(sys.argv[2], "w"))
PY
python3 "$scripts/report_hot6.py" "$w/old" "$w/old" "$w/out/hot6.md" >"$w/stdout" 2>"$w/stderr"
rc=$?
[ "$rc" = 2 ] || fail "a pin with no side states: wanted exit 2, got $rc"
grep -qF "sky130_fd_sc_hd__ebufn_2 pin Z at 25 C lists no side states" "$w/stderr" || fail "stderr: $(cat "$w/stderr")"
! grep -q Traceback "$w/stderr" || fail "a traceback was printed"
[ -z "$(ls -A "$w/out")" ] || fail "a report was written: $(ls -A "$w/out")"
echo "report_hot6_spread: the spread table and both largest spreads as written; a run without side states refused"
