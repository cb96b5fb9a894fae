#!/usr/bin/env bash
# The report generators on bad inputs: an output file in a folder that does not exist, an input file that
# does not exist, one that is no JSON (tests/cases/reports/garbled.json) and one whose values are of the
# wrong type (wrong_shape.json). Each must exit 2 with a message naming the generator, print no Python
# traceback and write no report.
# Usage: report_inputs.sh SCRIPTS_DIR   (scripts/ of the checkout)
set -u
scripts=$(cd "$1" && pwd)
cases=$PWD/tests/cases/reports
w=$PWD/build/unit-tests/cli/report_inputs
rm -rf "$w"; mkdir -p "$w"
bad=0

# expect NAME TEXT COMMAND...: exit 2, TEXT on stderr, no traceback, nothing in $w/out
expect() {
  local name=$1 text=$2; shift 2
  rm -rf "$w/out"; mkdir -p "$w/out"
  "$@" >"$w/stdout" 2>"$w/stderr"
  local rc=$? ok=1
  [ "$rc" = 2 ] || { echo "report_inputs: $name: wanted exit 2, got $rc" >&2; ok=0; }
  grep -qF -- "$text" "$w/stderr" || { echo "report_inputs: $name: stderr does not say: $text" >&2; ok=0; }
  ! grep -q "Traceback" "$w/stderr" || { echo "report_inputs: $name: a traceback was printed" >&2; ok=0; }
  [ -z "$(ls -A "$w/out")" ] || { echo "report_inputs: $name: a report was written: $(ls -A "$w/out")" >&2; ok=0; }
  if [ $ok = 1 ]; then echo "ok  $name: $(head -c 200 "$w/stderr" | head -1)"
  else echo "--- stderr of $name:"; cat "$w/stderr"; bad=1; fi
}

# a folder as char writes it, with its char_results.json (and leakage_model.json) replaced by FILE
char_dir() {
  mkdir -p "$2"
  cp "$1" "$2/char_results.json"
  cp "$1" "$2/leakage_model.json"
}
for k in garbled wrong_shape; do
  char_dir "$cases/$k.json" "$w/$k/plain"
  char_dir "$cases/$k.json" "$w/$k/extracted"
  cp "$cases/$k.json" "$w/$k/plain/scale_results.json"
  printf 'extraction 10\nchar_plain 20\nchar_extracted 30\n' >"$w/$k/flow_times.txt"
done
nowhere=$w/no-such-folder/report.md

for s in check fanout; do
  p="python3 $scripts/report_$s.py"
  expect "report_$s, output folder missing" "report_$s: cannot write $nowhere: there is no folder" \
    $p -o "$nowhere" "$cases/garbled.json"
  expect "report_$s, input missing" "report_$s: cannot read $w/none.json" $p -o "$w/out/r.md" "$w/none.json"
  expect "report_$s, input not JSON" "report_$s: $cases/garbled.json is not JSON" $p -o "$w/out/r.md" "$cases/garbled.json"
  expect "report_$s, values of the wrong type" "report_$s: the inputs are garbled: TypeError" \
    $p -o "$w/out/r.md" "$cases/wrong_shape.json"
done

p="python3 $scripts/report_temperature_model.py"
expect "report_temperature_model, output folder missing" "cannot write $nowhere: there is no folder" \
  $p -o "$nowhere" "$w/garbled/plain" "$w/garbled/plain" "$cases/garbled.json"
expect "report_temperature_model, input missing" "cannot read $w/none/leakage_model.json" \
  $p -o "$w/out/r.md" "$w/none" "$w/garbled/plain" "$cases/garbled.json"
expect "report_temperature_model, input not JSON" "$w/garbled/plain/leakage_model.json is not JSON" \
  $p -o "$w/out/r.md" "$w/garbled/plain" "$w/garbled/plain" "$cases/garbled.json"
expect "report_temperature_model, values of the wrong type" "report_temperature_model: the inputs are garbled: TypeError" \
  $p -o "$w/out/r.md" "$w/wrong_shape/plain" "$w/wrong_shape/plain" "$cases/wrong_shape.json"

p="python3 $scripts/report_first_cells.py"
expect "report_first_cells, output folder missing" "report_first_cells: cannot write $nowhere: there is no folder" \
  $p "$w/garbled/plain" "$w/garbled/extracted" "$nowhere"
expect "report_first_cells, input missing" "report_first_cells: cannot read $w/none/char_results.json" \
  $p "$w/none" "$w/garbled/extracted" "$w/out/r.md"
expect "report_first_cells, input not JSON" "report_first_cells: $w/garbled/plain/char_results.json is not JSON" \
  $p "$w/garbled/plain" "$w/garbled/extracted" "$w/out/r.md"
expect "report_first_cells, values of the wrong type" "report_first_cells: the inputs are garbled: TypeError" \
  $p "$w/wrong_shape/plain" "$w/wrong_shape/extracted" "$w/out/r.md"
expect "report_first_cells, usage" "report_first_cells: usage:" $p "$w/garbled/plain"

p="python3 $scripts/report_hot6.py"
expect "report_hot6, output folder missing" "report_hot6: cannot write $nowhere: there is no folder" \
  $p "$w/garbled" "$w/garbled" "$nowhere"
expect "report_hot6, input missing" "report_hot6: cannot read $w/none/plain/char_results.json" \
  $p "$w/none" "$w/garbled" "$w/out/r.md"
expect "report_hot6, input not JSON" "report_hot6: $w/garbled/plain/char_results.json is not JSON" \
  $p "$w/garbled" "$w/garbled" "$w/out/r.md"
expect "report_hot6, values of the wrong type" "report_hot6: the inputs are garbled: TypeError" \
  $p "$w/wrong_shape" "$w/wrong_shape" "$w/out/r.md"
printf 'extraction ten\n' >"$w/wrong_shape/flow_times.txt"
cp -r "$w/wrong_shape" "$w/bad_times"
expect "report_hot6, a garbled flow_times.txt" "report_hot6: $w/bad_times/flow_times.txt:1: not a step" \
  $p "$w/bad_times" "$w/bad_times" "$w/out/r.md"

# report_kit_medians reads build/lib/KIND from where it runs: a folder of its own, with a stub sileak
k=$w/kit_medians
mkdir -p "$k/build/lib/plain" "$k/build/lib/extracted"
printf '#!/bin/sh\necho "diff of $2 against $3"\n' >"$k/build/sileak"; chmod +x "$k/build/sileak"
p="python3 $scripts/report_kit_medians.py"
expect "report_kit_medians, output folder missing" "report_kit_medians: cannot write $nowhere: there is no folder" \
  bash -c 'cd "$1" && shift && "$@"' _ "$k" $p "$nowhere"
expect "report_kit_medians, input missing" "report_kit_medians: cannot read build/lib/plain/char_results.json" \
  bash -c 'cd "$1" && shift && "$@"' _ "$k" $p "$w/out/r.md"
cp "$cases/garbled.json" "$k/build/lib/plain/char_results.json"
expect "report_kit_medians, input not JSON" "report_kit_medians: build/lib/plain/char_results.json is not JSON" \
  bash -c 'cd "$1" && shift && "$@"' _ "$k" $p "$w/out/r.md"
exit $bad
