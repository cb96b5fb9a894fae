#!/usr/bin/env bash
# The grid in one deck against one deck a point: inv from the kit's plain SPICE with k and m in {1, 2} at
# 25 and 125 C, once as one grid deck (the JSON counts char's deck and one more) and once a (k, m) a run.
# Every state's DUT leakage at every point must agree within the deck-hygiene bound,
# max(1 % of P, 0.2 pA x vdd).
# Usage: chain_grid.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/chain_grid
rm -rf "$w"; mkdir -p "$w"
fail() { echo "chain_grid: $*" >&2; exit 1; }
run() {
  local out=$1; shift
  "$sileak" chain inv --temp 25,125 --netlist-kind plain --cache "$w/cache" --json "$w/$out.json" "$@" \
    >"$w/$out.stdout" 2>"$w/$out.stderr" || { cat "$w/$out.stdout" "$w/$out.stderr"; fail "chain $* failed"; }
}
run grid --fanin-fanout 1,2 --fanout 1,2
for k in 1 2; do
  for m in 1 2; do run "k${k}m$m" --fanin-fanout $k --fanout $m; done
done
python3 - "$w" <<'PY' || fail "the grid deck is off the decks of one point"
import json, sys
w = sys.argv[1]
grid = json.load(open(w + "/grid.json"))
assert grid["decks"] == 2 and grid["split_decks"] == [], (grid["decks"], grid["split_decks"])
seen = bad = 0
for s in grid["states"]:
    bound = max(0.01 * s["isolated_w"], 0.2e-12 * grid["vdd"])
    assert len(s["grid"]) == 4, s["when"]
    for g in s["grid"]:
        one = json.load(open("%s/k%dm%d.json" % (w, g["k"], g["m"])))
        assert one["decks"] == 2, one["decks"]
        (p,) = [x for x in one["states"] if x["when"] == s["when"] and x["temp"] == s["temp"]]
        (q,) = p["grid"]
        off = g["power_w"] - q["power_w"]
        print("%-3s %5g C  k %d m %d  grid %.9g pW, one deck %.9g pW, %+.3g of the bound" % (
            s["when"], s["temp"], g["k"], g["m"], g["power_w"] * 1e12, q["power_w"] * 1e12, off / bound))
        bad += not (g["ok"] and q["ok"] and abs(off) <= bound)
        seen += 1
assert seen == 2 * 2 * 4, seen
sys.exit(1 if bad else 0)
PY
echo "chain_grid: the 2 x 2 grid in one deck equals one deck a point within the deck-hygiene bound"
