#!/usr/bin/env python3
"""Writes the model files scale's tests read (tests/cases/model/*/leakage_model.json): written for the
tests, not fitted to any ngspice run. Each parameter is chosen by hand so that every state, holder level
and component differs; the measured totals are the laws at 25, 85 and 125 C less a chosen residual.

    python3 tests/cases/model/make_models.py      (from the repository's root)
"""
import hashlib
import json
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
K = 8.617333262e-5      # k/q, V/K
T0 = 298.15             # K
VDD = 1.8
TEMPS = [25.0, 85.0, 125.0]
NOTE = ("written for sileak's tests by tests/cases/model/make_models.py: parameters chosen by hand, not "
        "fitted to any ngspice run")


def channel(p, tc):
    vt = K * (tc + 273.15)
    return p["sign"] * p["a"] * vt * vt * math.exp(-p["vth_v"] / (p["n"] * vt))


def junction(p, tc):
    t = tc + 273.15
    return p["sign"] * p["j_a"] * (t / T0) ** 3 * math.exp(-(p["eg_ev"] / K) * (1 / t - 1 / T0))


def linear(p, tc):
    return p["g_a"] * (1 + p["slope_per_k"] * (tc + 273.15 - T0))


LAWS = {"channel": channel, "junction": junction, "linear": linear}
STAGES = [{"n": 1.25, "vth_low_v": 0.6, "vth_high_v": 1.5},
          {"n": 1.31, "vth_low_v": 0.6, "vth_high_v": 1.5},
          {"n": 1.42, "vth_low_v": 0.5, "vth_high_v": 1.4}]


def ch(stage, a, vth):
    return ("channel_%d" % stage, "channel", stage, {"a": a, "vth_v": vth, "n": STAGES[stage]["n"], "sign": 1.0})


def jn(stage, j, eg):
    return ("junction_%d" % stage, "junction", stage, {"j_a": j, "eg_ev": eg, "sign": 1.0, "t0_k": T0})


def ln(name, stage, g, slope):
    return (name, "linear", stage, {"g_a": g, "slope_per_k": slope, "t0_k": T0})


# ebufn_2: inputs A, TE_B (the kit's order); Z is disabled when TE_B is high, states 1 and 3, each held
# at 0 V and at vdd. State 1's larger level flips: held at 0 V it is GIDL-like and flat, held at vdd its
# channel grows, so the 0 V level wins at 25 and 60 C and the vdd level at 105 and 125 C.
ENTRIES = [
    (0, "!A&!TE_B", -1, [ch(0, 820.0, 1.06), jn(0, 2.1e-16, 1.12), ln("gidl_0", 0, 1.2e-12, -1.5e-3)]),
    (1, "!A&TE_B", 0, [ch(1, 35.0, 1.08), jn(1, 1.3e-16, 1.05), ln("gidl_1", 1, 9.0e-12, 0.8e-3)]),
    (1, "!A&TE_B", 1, [ch(2, 9.0e4, 1.25), jn(2, 3.4e-16, 0.95), ln("gidl_2", 2, 0.6e-12, 2.2e-3)]),
    (2, "A&!TE_B", -1, [ch(1, 1500.0, 1.02), jn(0, 0.9e-16, 1.21), ln("gidl_1", 1, 2.4e-12, -0.6e-3)]),
    (3, "A&TE_B", 0, [ch(0, 410.0, 1.00), jn(1, 5.5e-16, 1.30), ln("gidl_0", 0, 0.35e-12, 3.1e-3)]),
    (3, "A&TE_B", 1, [ch(2, 2.2e5, 1.18), jn(2, 2.0e-13, 0.72), ln("gidl_2", 2, 4.1e-12, 1.1e-3)]),
]
# the state's residual (model - measured) at 25, 85, 125 C, as a share of the model's value
RESIDUAL = [0.004, -0.003, 0.002]
# char's note on a channel law that holds its stage's fed junction (kFedNote)
FED_NOTE = "holds the junction current of the inner nodes that the stack feeds"
# a component below the 1 % share: listed, never evaluated
GATE = {"name": "gate", "law": "linear", "stage": -1, "significant": False, "largest_share": 0.0021}

# char's written rise, fall and capacitance, each the largest over the pin's side states. Z's rise and
# fall come from different disabled states, so its capacitance lies below the mean of the two.
CAPS = {"A": ([1.7021e-15, 1.7304e-15, 1.7398e-15], [1.6950e-15, 1.7281e-15, 1.7420e-15],
              [1.69855e-15, 1.72925e-15, 1.7409e-15]),
        "TE_B": ([3.1733e-15, 3.2011e-15, 3.2290e-15], [3.1741e-15, 3.1890e-15, 3.2352e-15],
                 [3.1737e-15, 3.19505e-15, 3.2321e-15]),
        "Z": ([2.5571e-15, 2.5402e-15, 2.5377e-15], [2.5565e-15, 2.5499e-15, 2.5318e-15],
              [2.5512e-15, 2.5398e-15, 2.5301e-15])}


def state_json(state, when, holder, comps):
    total = [sum(LAWS[law](p, t) for _, law, _, p in comps) for t in TEMPS]
    resid = [r * v for r, v in zip(RESIDUAL, total)]
    out = []
    for name, law, stage, p in comps:
        vals = [LAWS[law](p, t) for t in TEMPS]
        out.append({"name": name, "law": law, "stage": stage, "significant": True,
                    "largest_share": max(v / tot for v, tot in zip(vals, total)), "params": p,
                    "residual_a": [r * v / tot for r, v, tot in zip(resid, vals, total)]})
    out.append(dict(GATE))
    return {"state": state, "when": when, "holder_level": holder, "temps": TEMPS,
            "measured_a": [v - r for v, r in zip(total, resid)], "residual_a": resid, "components": out}


def cell(netlist, sha, ok=True, error=""):
    return {"name": "sky130_fd_sc_hd__ebufn_2", "netlist": netlist, "netlist_sha256": sha, "ok": ok,
            "error": error, "inputs": ["A", "TE_B"], "stages": STAGES,
            "states": [state_json(*e) for e in ENTRIES],
            "capacitance": {pin: {"rise_f": r, "fall_f": f, "capacitance_f": c} for pin, (r, f, c) in CAPS.items()}}


def model(cells):
    return {"note": NOTE, "generator": "sileak char",
            "command": "tests/cases/model/make_models.py (written for the tests, no sileak char run)",
            "kit": "sky130hd", "netlist_kind": "extracted", "library_base": "sileak_sky130_fd_sc_hd_extracted",
            "models": {"lib": "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "section": "tt",
                       "sha256": "written-for-the-tests"},
            "corner": "tt", "vdd": VDD, "temps": TEMPS, "cells": cells}


def write(folder, text):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, "leakage_model.json"), "w") as f:
        f.write(text)


def main():
    net = "../sky130_fd_sc_hd__ebufn_2.spice"  # as char writes it: relative to the model file
    with open(os.path.join(HERE, "sky130_fd_sc_hd__ebufn_2.spice"), "rb") as f:
        sha = hashlib.sha256(f.read()).hexdigest()
    good = model([cell(net, sha)])
    write("ebufn_2", json.dumps(good, indent=1) + "\n")
    # a cell whose fit failed in char: left out, named with its error
    failed = cell(net, sha, False, "state !A&TE_B: channel_2: fitted Vth 0.41 V lies outside the stage's window "
                                   "0.6..1.5 V (DR15)")
    failed["name"] = "sky130_fd_sc_hd__ebufn_1"
    write("one_failed", json.dumps(model([cell(net, sha), failed]), indent=1) + "\n")
    write("all_failed", json.dumps(model([failed]), indent=1) + "\n")
    # refusals: a netlist changed since the fit, a garbled file, a field of the wrong type
    write("netlist_changed", json.dumps(model([cell(net, "0" * 64)]), indent=1) + "\n")
    text = json.dumps(good, indent=1)
    write("garbled", text[: len(text) // 2] + "\n")
    wrong = model([cell(net, sha)])
    wrong["vdd"] = "1.8"
    write("wrong_type", json.dumps(wrong, indent=1) + "\n")
    # a pin without its written capacitance, and one with a point short
    no_cap = model([cell(net, sha)])
    del no_cap["cells"][0]["capacitance"]["Z"]["capacitance_f"]
    write("no_capacitance", json.dumps(no_cap, indent=1) + "\n")
    short = model([cell(net, sha)])
    short["cells"][0]["capacitance"]["Z"]["capacitance_f"].pop()
    write("capacitance_short", json.dumps(short, indent=1) + "\n")
    # channel laws that hold their stage's fed junction, as char notes them: !A&!TE_B's channel_0, and
    # channel_2 of A&TE_B held at vdd, the level written above 85 C
    fed = json.loads(text)
    for e in fed["cells"][0]["states"]:
        for c in e["components"]:
            if (e["state"], e["holder_level"], c["name"]) in ((0, -1, "channel_0"), (3, 1, "channel_2")):
                c["note"] = FED_NOTE
    write("fed", json.dumps(fed, indent=1) + "\n")
    # check's JSON for the plots (sileak check --json's form): the model's value x 1.02 at 60 and 150 C
    cells = []
    for t in (60.0, 150.0):
        states = []
        for s in (0, 1, 2, 3):
            held = [VDD * 1.02 * sum(LAWS[law](p, t) for _, law, _, p in c) for st, _, h, c in ENTRIES if st == s]
            row = {"when": [w for st, w, _, _ in ENTRIES if st == s][0], "direct_w": max(held)}
            if len(held) == 2:
                row["held_w"] = held
            states.append(row)
        cells.append({"cell": "sky130_fd_sc_hd__ebufn_2", "temp": t, "states": states})
    check = {"note": NOTE.replace("parameters chosen by hand", "the model's values x 1.02"),
             "command": "tests/cases/model/make_models.py (written for the tests, no sileak check run)",
             "netlist_kind": "extracted", "cells": cells}
    with open(os.path.join(HERE, "check_ebufn_2.json"), "w") as f:
        f.write(json.dumps(check, indent=1) + "\n")


if __name__ == "__main__":
    main()
