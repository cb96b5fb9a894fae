#!/usr/bin/env bash
# The dominant state end to end (P4; issue 8): nand3_1 at 125 C, from the kit's plain SPICE and from its
# own Magic extraction, must name A&B&C the highest-leakage state and !A&!B&!C the lowest, in
# char_results.json, on stderr and in the cell's comment of the written 125 C library. char runs at the
# flow's 25, 85 and 125 C, so that its decks are the flow's and come from build/simcache when the flow ran
# first (the extraction is the flow's too, byte for byte).
# Usage: dominant_nand3.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/dominant_nand3
rm -rf "$w"; mkdir -p "$w"
fail() { echo "dominant_nand3: $*" >&2; exit 1; }
bash magic/extract_cells.sh --cells nand3_1 --out "$w/extracted" >"$w/extract.log" 2>&1 || { tail -20 "$w/extract.log"; fail "extraction failed"; }
plain=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for kind in plain extracted; do
  if [ $kind = plain ]; then net=$plain; else net=$w/extracted; fi
  "$sileak" char --cells nand3_1 --netlist "$net" --netlist-kind $kind --temp 25,85,125 --out "$w/$kind" \
    --cache build/simcache >/dev/null 2>"$w/$kind.stderr" || { cat "$w/$kind.stderr"; fail "$kind: char failed"; }
  python3 - "$w/$kind/char_results.json" <<'PY' || fail "$kind: char_results.json does not name the dominant states"
import json, sys
d = [x for x in json.load(open(sys.argv[1]))["cells"]["sky130_fd_sc_hd__nand3_1"]["dominant"] if x["temp"] == 125]
assert len(d) == 1, d
assert d[0]["highest"] == "A&B&C" and d[0]["lowest"] == "!A&!B&!C", d
assert d[0]["ratio"] > 1 and abs(d[0]["highest_w"] / d[0]["lowest_w"] - d[0]["ratio"]) < 1e-9 * d[0]["ratio"], d
print("%s: highest A&B&C %.4g pW, lowest !A&!B&!C %.4g pW, ratio %.4g" % (sys.argv[1], d[0]["highest_w"] * 1e12, d[0]["lowest_w"] * 1e12, d[0]["ratio"]))
PY
  grep -q "nand3_1 ($kind) at 125 C: highest A&B&C .* lowest !A&!B&!C" "$w/$kind.stderr" || fail "$kind: char did not print the dominant states"
  grep -q "/\* highest-leakage state A&B&C (.* pW), lowest !A&!B&!C (.* pW), ratio " "$w/$kind"/*_tt_125C_1v80.lib || fail "$kind: no cell comment"
done
echo "dominant_nand3: both netlists name A&B&C highest and !A&!B&!C lowest at 125 C"
