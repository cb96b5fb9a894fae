#!/usr/bin/env bash
# bench/temperature_candidates.py on real runs of nand3_1 (the kit's plain SPICE): char at 25, 85 and 125 C,
# scale to 60 and 150 C, and char at 60 and 150 C as the sweep. The built candidate must reproduce scale's
# values; a scale value moved by 0.1 %, a sweep without 150 C, a sweep of another netlist kind and a
# missing input are refused with exit 2.
# Usage: temperature_candidates.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/temperature_candidates
rm -rf "$w"; mkdir -p "$w"
fail() { echo "temperature_candidates: $*" >&2; exit 1; }
plain=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
run() { "$@" >"$w/run.txt" 2>&1 || { cat "$w/run.txt"; fail "$* failed"; }; }
run "$sileak" char --cells nand3_1 --netlist "$plain" --temp 25,85,125 --out "$w/fit" --cache build/simcache
run "$sileak" scale "$w/fit" --temp 60,150 --out "$w/scaled"
run "$sileak" char --cells nand3_1 --netlist "$plain" --temp 60,150 --out "$w/sweep" --cache build/simcache
run "$sileak" char --cells nand3_1 --netlist "$plain" --netlist-kind extracted --temp 60,150 --out "$w/other" \
  --cache build/simcache
python3 tests/scripts/stamp_commit.py 0123456789abcdef0123456789abcdef01234567 \
  "$w"/{fit,sweep,other}/char_results.json "$w/scaled/scale_results.json"

candidates() { python3 bench/temperature_candidates.py -o "$w/report.md" "$@" >"$w/out.txt" 2>&1; }
candidates "$w/fit" "$w/sweep" "$w/scaled/scale_results.json" || { cat "$w/out.txt"; fail "a good run was refused"; }
grep -q "^| own-fed-activated-else-apart: .*(what sileak builds) | not in the sweep | [-+][0-9.]* % (nand3_1 " \
  "$w/report.md" || { cat "$w/report.md"; fail "the built candidate has no row at 60 C"; }
grep -q "The built candidate reproduces scale's values of the same model: .*: 16 state values of scale" \
  "$w/report.md" || { cat "$w/report.md"; fail "the tie to scale is not reported"; }

# refusals
refused() {
  local why=$1; shift
  candidates "$@"
  local rc=$?
  [ $rc -eq 2 ] || { cat "$w/out.txt"; fail "$why: exit $rc, not 2"; }
  grep -q "temperature_candidates: " "$w/out.txt" || fail "$why: no reason given"
}
python3 - "$w" <<'PY'
import json, sys
w = sys.argv[1]
d = json.load(open(w + "/scaled/scale_results.json"))
d["cells"]["sky130_fd_sc_hd__nand3_1"]["temps"][1]["states"][3]["power_w"] *= 1.001
json.dump(d, open(w + "/moved.json", "w"))
s = json.load(open(w + "/sweep/char_results.json"))
s["temps"] = [60.0]
s["cells"]["sky130_fd_sc_hd__nand3_1"]["states"] = [x for x in s["cells"]["sky130_fd_sc_hd__nand3_1"]["states"]
                                                    if x["temp"] == 60.0]
import os
os.makedirs(w + "/no150", exist_ok=True)
json.dump(s, open(w + "/no150/char_results.json", "w"))
PY
refused "a scale value moved by 0.1 %" "$w/fit" "$w/sweep" "$w/moved.json"
grep -q "differs from" "$w/out.txt" || fail "the moved value is not named"
refused "a sweep without 150 C" "$w/fit" "$w/no150" "$w/scaled/scale_results.json"
refused "a sweep of another netlist kind" "$w/fit" "$w/other" "$w/scaled/scale_results.json"
refused "a missing sweep" "$w/fit" "$w/nothing" "$w/scaled/scale_results.json"
refused "two paths" "$w/fit" "$w/sweep"
echo "temperature_candidates: ok"
