#!/usr/bin/env bash
# DR17: ebufn_2 disabled (TE_B high) in a chain is held as char holds it. Left floating, its Z drifts and
# the DUT draws less than char's held value, an effect that is not there. sileak chain with k = 1 and m = 1
# from the kit's plain SPICE at 125 C: in !A&TE_B and A&TE_B the output is held at 0 and at vdd in turn, the
# holder counted, and each level and the larger (the compared value) equal char's within 0.5 %; the enabled
# states equal char's within 0.5 % too. char's values from the char_results.json of `sileak char`. Its
# decks are those of check_ebufn2_char.sh, so whichever runs second reads them from build/simcache.
# Usage: chain_ebufn2_held.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/chain_ebufn2_held
rm -rf "$w"; mkdir -p "$w"
fail() { echo "chain_ebufn2_held: $*" >&2; exit 1; }
plain=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
"$sileak" char --cells ebufn_2 --netlist "$plain" --netlist-kind plain --temp 125 --out "$w/lib" \
  --cache build/simcache >"$w/char.stdout" 2>"$w/char.stderr" || { cat "$w/char.stderr"; fail "char failed"; }
"$sileak" chain ebufn_2 --fanin-fanout 1 --fanout 1 --temp 125 --netlist "$plain" --netlist-kind plain \
  --cache build/simcache --json "$w/chain.json" >"$w/chain.stdout" 2>"$w/chain.stderr"
rc=$?
cat "$w/chain.stdout" "$w/chain.stderr"
[ "$rc" = 0 ] || fail "chain exit $rc"
python3 - "$w/lib/char_results.json" "$w/chain.json" <<'PY' || fail "the chain's held DUT is off char's"
import json, sys
cell = "sky130_fd_sc_hd__ebufn_2"
char = {s["when"]: s for s in json.load(open(sys.argv[1]))["cells"][cell]["states"] if s["temp"] == 125}
chain = {s["when"]: s for s in json.load(open(sys.argv[2]))["states"] if s["temp"] == 125}
assert sorted(chain) == sorted(char) == sorted(["!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B"]), sorted(chain)
bad = 0
def near(when, what, a, b):
    global bad
    off = a / b - 1
    print("%-9s %-24s chain %.6g pW, char %.6g pW, %+.2g" % (when, what, a * 1e12, b * 1e12, off))
    bad += not abs(off) < 0.005
for when, s in sorted(chain.items()):
    (g,) = s["grid"]
    c = char[when]
    held = when.endswith("&TE_B") and not when.endswith("!TE_B")
    assert s["held"] == held, (when, s["held"])
    if held:
        levels = {h["holder_v"]: h["power_w"] for h in c["held"]}
        assert len(g["held"]) == 2, g
        near(when, "Z held at 0 V", g["held"][0]["power_w"], levels[0.0])
        near(when, "Z held at 1.8 V", g["held"][1]["power_w"], levels[1.8])
        assert g["power_w"] == max(h["power_w"] for h in g["held"]), g
    near(when, "compared" if held else "enabled", g["power_w"], c["power_w"])
sys.exit(1 if bad else 0)
PY
echo "chain_ebufn2_held: the disabled states held at each level, and all four states, within 0.5 % of char's"
