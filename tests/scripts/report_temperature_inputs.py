#!/usr/bin/env python3
"""Writes the inputs that tests/cli/report_temperature_reference.sh hands report_temperature_model.py beside
scale's run of tests/cases/model/fed: the model's build stamp and char's char_results.json in W/char, a
reference char in W/ref and its refused variants, and check's --json in W/check*.json. The values are chosen, not simulated; each
file's command says so. Values below are pW of power (vdd x the power-equivalent current).
Usage: report_temperature_inputs.py W"""
import copy
import json
import os
import sys

CELL = "sky130_fd_sc_hd__ebufn_2"
WHENS = ["!A&!TE_B", "!A&TE_B", "A&!TE_B", "A&TE_B"]
CHOSEN = "values chosen by tests/scripts/report_temperature_inputs.py"

w = sys.argv[1]
model = json.load(open(os.path.join(w, "char", "leakage_model.json")))
scale = json.load(open(os.path.join(w, "scale", "scale_results.json")))
vdd = model["vdd"]
cell = model["cells"][0]
stamp = scale["sileak"]


def write(path, d):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        json.dump(d, f, indent=1)
        f.write("\n")


def amps(p):
    return p * 1e-12 / vdd


# the fixture model names no build: it takes scale's, as char's own run would
model["sileak"] = stamp
write(os.path.join(w, "char", "leakage_model.json"), model)

# char's own char_results.json: what the report reads of the model's run
write(os.path.join(w, "char", "char_results.json"), {
    "sileak": stamp, "command": model["command"], "netlist_kind": model["netlist_kind"], "ngspice": "ngspice-45",
    "models": model["models"], "seconds": 2.0, "decks": 2, "decks_from_cache": 0, "temps": model["temps"],
    "vdd": vdd, "corner": model["corner"],
    "cells": {CELL: {"netlist_sha256": cell["netlist_sha256"], "ok": True, "error": "", "states": []}}})


# one solve: {"channel_k": pW, "junction_k": pW (without the fed part), "fed_k": pW, "gidl_k", "gate", "other"}
def solve(parts):
    def per_stage(kind):
        return [amps(parts.get("%s_%d" % (kind, k), 0.0)) for k in range(3)]
    ca = {"channel": per_stage("channel"), "junction": per_stage("junction"), "gidl": per_stage("gidl"),
          "fed_junction": per_stage("fed"), "gate": amps(parts.get("gate", 0.0)), "other": amps(parts.get("other", 0.0))}
    total = (sum(ca["channel"]) + sum(ca["junction"]) + sum(ca["fed_junction"]) + sum(ca["gidl"]) + ca["gate"] +
             ca["other"])
    return {"power_w": vdd * total, "components_a": ca, "nudge_n": [None, None, None], "ok": True, "reason": ""}


# A&!TE_B at 150 C: 1.001 pW in all, other 1.01 % of it (compared though no law holds it), gate 0.99 % (not)
a_total = 1.001
a_parts = {"junction_0": 0.15, "gidl_1": 0.10, "junction_1": 0.001, "fed_1": 0.004, "other": 0.0101 * a_total,
           "gate": 0.0099 * a_total}
a_parts["channel_1"] = a_total - sum(a_parts.values())
AT_150 = [
    # !A&!TE_B: channel_0 holds the fed junction, so char's side is 160 and 420
    [{"channel_0": 150.0, "junction_0": 420.0, "fed_0": 10.0, "gidl_0": 1.755}],
    # !A&TE_B: scale writes held at vdd, whose 0.999 pW is left out; held at 0 V is larger in char
    [{"channel_1": 150.0, "junction_1": 40.0, "gidl_1": 10.0}, {"channel_2": 0.9, "junction_2": 0.09, "gidl_2": 0.009}],
    [a_parts],
    # A&TE_B: held at vdd, written, its channel_2 holds the fed junction: 65000 and 7000 on char's side
    [{"channel_2": 1.0, "junction_2": 1.0, "gidl_2": 1.0},
     {"channel_2": 60000.0, "junction_2": 7000.0, "fed_2": 5000.0, "gidl_2": 8.3948}],
]


def ref_state(s, temp, levels):
    if len(levels) == 1:
        st = solve(levels[0])
    else:
        held = [dict(solve(p), holder_v=k * vdd) for k, p in enumerate(levels)]
        written = 0 if held[0]["power_w"] >= held[1]["power_w"] else 1
        st = dict(held[written], held=held, written_holder_v=written * vdd)
    return dict(st, state=s, when=WHENS[s], temp=temp)


states = []
for s, levels in enumerate(AT_150):
    # at 60 C a hundredth of each, so that a value taken at the wrong temperature shows
    states.append(ref_state(s, 60.0, [{k: v / 100 for k, v in p.items()} for p in levels]))
    states.append(ref_state(s, 150.0, levels))
ref = {"sileak": stamp, "command": "sileak char (%s)" % CHOSEN, "netlist_kind": model["netlist_kind"],
       "ngspice": "ngspice-45", "models": model["models"], "corner": model["corner"], "vdd": vdd,
       "temps": [60.0, 150.0], "seconds": 3.0, "decks": 2, "decks_from_cache": 0,
       "cells": {CELL: {"netlist_sha256": cell["netlist_sha256"], "ok": True, "error": "", "states": states}}}
write(os.path.join(w, "ref", "char_results.json"), ref)

# the refused references: another netlist, other device models, the plain kind, no 150 C, a solve garbled
variants = {"ref_other_netlist": lambda d: d["cells"][CELL].update(netlist_sha256="0" * 64),
            "ref_other_models": lambda d: d["models"].update(sha256="another-model-tree"),
            "ref_plain": lambda d: d.update(netlist_kind="plain"),
            "ref_no150": lambda d: d.update(temps=[40.0, 60.0, 105.0, 115.0]),
            "ref_garbled": lambda d: d["cells"][CELL]["states"][1].pop("components_a")}
for name, change in variants.items():
    d = copy.deepcopy(ref)
    change(d)
    write(os.path.join(w, name, "char_results.json"), d)


# check's --json: per temperature, each state's (library, direct) in pW
def check(values, note):
    cells = []
    for t, pairs in values.items():
        lib = [x for x in scale["libraries"] if "_tt_%03dC_" % t in x][0]
        rows = []
        for when, (lib_pw, direct_pw) in zip(WHENS, pairs):
            e, b = abs(lib_pw - direct_pw), max(0.05 * direct_pw, 20 * vdd)
            rows.append({"when": when, "library_w": lib_pw * 1e-12, "direct_w": direct_pw * 1e-12,
                         "error_w": e * 1e-12, "bound_w": b * 1e-12, "ratio": e / b})
        worst = max(rows, key=lambda r: r["ratio"])
        cells.append({"cell": CELL, "temp": float(t), "library": lib, "states": rows, "misses": [],
                      "worst": {"when": worst["when"], "ratio": worst["ratio"],
                                "bound": "P1, max(5 % of direct, 20 pA x vdd)"}})
    return {"sileak": stamp, "command": "sileak check (%s, %s)" % (CHOSEN, note), "netlist_kind": model["netlist_kind"],
            "ngspice": "ngspice-45", "models": model["models"], "cells": cells, "failures": [], "seconds": 1.0,
            "decks": 1, "decks_from_cache": 0, "states": 4 * len(values), "misses": 0}


at = {
    40: [(10.05, 10.0), (19.9, 20.0), (3.03, 3.0), (4.0, 4.04)],
    # +2.01 % past the aim, -1.99 % inside it; A&!TE_B at 0.999 pW is past it but not judged, A&TE_B at
    # 1.001 pW is
    60: [(10.201, 10.0), (19.602, 20.0), (1.5, 0.999), (1.03, 1.001)],
    # the worst: !A&TE_B at -1.60 %, above !A&!TE_B at +1.50 %
    105: [(101.5, 100.0), (49.2, 50.0), (2.02, 2.0), (300.3, 300.0)],
    115: [(50.5, 50.0), (60.0, 60.6), (5.0, 5.0), (400.0, 404.0)],
    # +5.01 % past the aim at 36.1 pW, -4.99 % inside it at 35.9 pW, below 36 pW
    150: [(37.90861, 36.1), (34.10859, 35.9), (801.0, 800.0), (990.0, 1000.0)],
}
write(os.path.join(w, "check.json"), check(at, "as chosen"))
swap = dict(at)
swap[105] = [(101.6, 100.0), (49.25, 50.0), (2.02, 2.0), (300.3, 300.0)]  # the two errors exchanged
write(os.path.join(w, "check_swap.json"), check(swap, "the errors at 105 C exchanged"))
within = {t: [(d * 1.001, d) for _, d in at[t]] for t in (40, 60, 105, 150)}  # every state inside; no 115 C
write(os.path.join(w, "check_within.json"), check(within, "every state within the aim, no 115 C"))
