#!/usr/bin/env bash
# char and check agree on ebufn_2's disabled states (architecture, section 5, "Tri-state leakage"; DR2):
# char (its instrumented deck) and check (the direct deck, written apart) both from the kit's plain SPICE at
# 125 C. For !A&TE_B and A&TE_B each holder level (Z at 0 V and at vdd) and the value compared must agree
# within 0.5 %, and check must pass on char's library. char's decks are those of chain_ebufn2_held.sh, so
# whichever runs second reads them from build/simcache.
# Usage: check_ebufn2_char.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/check_ebufn2_char
rm -rf "$w"; mkdir -p "$w"
fail() { echo "check_ebufn2_char: $*" >&2; exit 1; }
plain=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
"$sileak" char --cells ebufn_2 --netlist "$plain" --netlist-kind plain --temp 125 --out "$w/lib" \
  --cache build/simcache >"$w/char.stdout" 2>"$w/char.stderr" || { cat "$w/char.stderr"; fail "char failed"; }
"$sileak" check "$w/lib" --spice --temp 125 --cells ebufn_2 --netlist "$plain" --netlist-kind plain \
  --cache build/simcache --json "$w/check.json" >"$w/check.stdout" 2>"$w/check.stderr"
rc=$?
cat "$w/check.stdout" "$w/check.stderr"
[ "$rc" = 0 ] || fail "check exit $rc on char's library"
python3 - "$w/lib/char_results.json" "$w/check.json" <<'PY' || fail "char and check disagree"
import json, sys
cell = "sky130_fd_sc_hd__ebufn_2"
char = {s["when"]: s for s in json.load(open(sys.argv[1]))["cells"][cell]["states"] if s["temp"] == 125}
chk = [c for c in json.load(open(sys.argv[2]))["cells"] if c["cell"] == cell and c["temp"] == 125]
assert len(chk) == 1, chk
chk = {s["when"]: s for s in chk[0]["states"]}
bad = 0
def near(what, a, b):
    global bad
    off = a / b - 1
    print("%-9s %-22s char %.6g pW, check %.6g pW, %+.2g" % (when, what, a * 1e12, b * 1e12, off))
    bad += not abs(off) < 0.005
for when in ("!A&TE_B", "A&TE_B"):
    c, k = char[when], chk[when]
    levels = {h["holder_v"]: h["power_w"] for h in c["held"]}
    assert sorted(levels) == [0.0, 1.8], levels
    assert len(k.get("held_w", [])) == 2, k
    near("Z held at 0 V", levels[0.0], k["held_w"][0])
    near("Z held at 1.8 V", levels[1.8], k["held_w"][1])
    near("written / compared", c["power_w"], k["direct_w"])
    assert c["power_w"] == max(levels.values()), c
sys.exit(1 if bad else 0)
PY
echo "check_ebufn2_char: !A&TE_B and A&TE_B agree within 0.5 % at each holder level"
