#!/usr/bin/env bash
# DR15: the off high-Vt pull-ups of inv_8 (state A) and nand3_1 (state A&B&C) fit inside their stage's
# Vth window, not held at its end: char at 25, 85, 125 C from the kit's plain SPICE, read from
# leakage_model.json. The decks are the flow's, so they come from build/simcache when the flow ran first.
# Usage: vth_window_pullups.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/vth_window_pullups
rm -rf "$w"; mkdir -p "$w"
"$sileak" char --cells inv_8,nand3_1 --netlist "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
  --temp 25,85,125 --out "$w/out" --cache build/simcache >/dev/null 2>"$w/stderr" || { cat "$w/stderr"; exit 1; }
python3 - "$w/out/leakage_model.json" <<'PY'
import json, sys
m = {c["name"]: c for c in json.load(open(sys.argv[1]))["cells"]}
bad = 0
for cell, when in (("sky130_fd_sc_hd__inv_8", "A"), ("sky130_fd_sc_hd__nand3_1", "A&B&C")):
    c = m[cell]
    if not c["ok"]:
        print("vth_window_pullups: %s has no model: %s" % (cell, c["error"])); bad = 1; continue
    st = [s for s in c["states"] if s["when"] == when][0]
    for k in st["components"]:
        if k["law"] != "channel" or not k["significant"]: continue
        stage = c["stages"][k["stage"]]; p = k["params"]
        inside = stage["vth_low_v"] <= p["vth_v"] <= stage["vth_high_v"] and not p["vth_at_bound"]
        print("%s %s %s: Vth %.4f V, N %.3f, window %.4f..%.4f V: %s" % (cell, when, k["name"], p["vth_v"], p["n"],
              stage["vth_low_v"], stage["vth_high_v"], "inside" if inside else "NOT inside"))
        bad |= not inside
sys.exit(bad)
PY
