#!/usr/bin/env python3
"""Writes reports/temperature-model.md: the fitted temperature model per cell and netlist, and P1 from check.

Usage: report_temperature_model.py [--note RUN_NOTE] -o OUT.md CHAR_DIR SCALE_DIR CHECK.json [REF_DIR] [...]
One set per netlist kind, all from one run: CHAR_DIR as `sileak char` wrote it (leakage_model.json,
char_results.json), SCALE_DIR as `sileak scale CHAR_DIR` wrote it (scale_results.json), the --json output
of `sileak check SCALE_DIR --spice` (scripts/p1_gate.sh: build/lib/KIND, build/p1/KIND/lib,
build/p1/KIND/check.json), and optionally REF_DIR, a char run of the same netlist and device models at the
temperatures the fit never saw, 150 C among them (scripts/make_reports.sh: OUT/ref150/KIND). Either every
kind has its REF_DIR or none has. RUN_NOTE says which run made them (e.g. the CI run). Per cell and netlist
the report gives the significant components with their largest share, law and parameters (which were
fitted by another law than their kind's, with the note, and which sit at a bound of their window), the
residuals at each characterised temperature, the worst state's ratio to P1's bound at each temperature
check ran, each state's relative error beside its ratio at the temperatures the fit never saw (which
states pass past 5 % only by the floor, and how many lie over and under), the worst state per cell there,
the states that miss the aim, each component's law against the reference char at 150 C, and scale's time
against char's. Every figure comes from those files; the report names the commands and the commit of the
sileak that made them.
"""
import argparse
import os

from report_common import build_text, check_out, guarded, load_json, refuse, short, sileak_build, write_report

# char's note on a channel law that holds its stage's fed junction (kFedNote in src/char/temperature_model.h)
FED_NOTE = "holds the junction current of the inner nodes that the stack feeds"
ABOVE_W = 1e-12         # states at or below 1 pW are left out of the worst, the aim and the components
COMPONENTS_AT = 150.0   # the temperature of the components against the reference char
AIM = {40.0: 0.02, 60.0: 0.02, 105.0: 0.02, 115.0: 0.02, 150.0: 0.05}  # the largest |relative error| per T


def fail(msg):
    refuse("report_temperature_model", msg)


def load(path, keys, what):
    return load_json("report_temperature_model", path, keys, what)


def g(x, digits=4):
    return "%.*g" % (digits, x)


def pw(w):
    return g(w * 1e12)


def res_pw(w):
    """A residual, pW; below 1e-6 pW (1 aW) it is a fit through its points to rounding, shown as 0."""
    return "0" if abs(w * 1e12) < 1e-6 else pw(w)


def temps_text(ts):
    return ", ".join("%g" % t for t in ts)


def kind_law(name):
    """The law a component's kind takes (architecture, section 5, "Laws")."""
    if name.startswith("channel"):
        return "channel"
    if name.startswith(("junction", "fed_junction")):
        return "junction"
    return "linear"


def entry_name(s):
    if s["holder_level"] < 0:
        return s["when"]
    return "%s, output held at %s" % (s["when"], "vdd" if s["holder_level"] else "0 V")


def params_text(c):
    """Parameters as stored; currents are power-equivalent (P = vdd x I)."""
    p = c["params"]
    if c["law"] == "channel":
        t = "A %s A/V^2, Vth %.4f V, N %.4f" % (g(p["a"]), p["vth_v"], p["n"])
    elif c["law"] == "junction":
        t = "J %s pA, Eg %.4f eV" % (g(p["j_a"] * 1e12), p["eg_ev"])
    else:
        t = "G %s pA, g %s /K" % (g(p["g_a"] * 1e12), g(p["slope_per_k"], 3))
    if p.get("sign", 1) < 0:
        t += ", negative"
    return t


def at_bound(c):
    p = c.get("params", {})
    if c["law"] == "channel" and p.get("vth_at_bound"):
        return "Vth held at its window's end"
    if c["law"] == "junction" and p.get("eg_at_bound"):
        return "Eg held at 1.4 eV"
    return ""


class Run:
    """One netlist kind's char, scale and check outputs, checked to belong together."""

    def __init__(self, char_dir, scale_dir, check_json, ref_dir=None):
        self.char_dir, self.scale_dir, self.check_json, self.ref_dir = char_dir, scale_dir, check_json, ref_dir
        paths = (os.path.join(char_dir, "leakage_model.json"), os.path.join(char_dir, "char_results.json"),
                 os.path.join(scale_dir, "scale_results.json"), check_json)
        self.model = load(paths[0],
                          ("command", "netlist_kind", "models", "temps", "vdd", "cells"), "a leakage_model.json of sileak char")
        self.char = load(paths[1],
                         ("command", "netlist_kind", "ngspice", "models", "seconds", "decks", "decks_from_cache", "temps",
                          "cells"), "a char_results.json of sileak char")
        self.scale = load(paths[2],
                          ("command", "model_command", "netlist_kind", "targets", "seconds", "cells", "extrapolation",
                           "left_out"), "a scale_results.json of sileak scale")
        self.check = load(paths[3], ("command", "netlist_kind", "ngspice", "models", "cells", "failures", "seconds",
                                       "decks", "decks_from_cache", "misses"), "the --json output of sileak check")
        self.inputs = list(zip(paths, (self.model, self.char, self.scale, self.check)))
        self.kind = self.model["netlist_kind"]
        for name, d in (("char_results.json", self.char), (scale_dir, self.scale), (check_json, self.check)):
            if d["netlist_kind"] != self.kind:
                fail("%s is of the %s netlist, %s/leakage_model.json of the %s one" % (
                    name, d["netlist_kind"], char_dir, self.kind))
        if self.char["command"] != self.model["command"]:
            fail("%s: char_results.json and leakage_model.json come from different char runs" % char_dir)
        if self.scale["model_command"] != self.model["command"]:
            fail("%s/scale_results.json was scaled from another model than %s/leakage_model.json" % (scale_dir, char_dir))
        if self.check["models"]["sha256"] != self.char["models"]["sha256"]:
            fail("%s used other device models than %s" % (check_json, char_dir))
        scale_real = os.path.realpath(scale_dir)
        for c in self.check["cells"]:
            lib = c.get("library")
            if lib and os.path.realpath(os.path.dirname(lib)) != scale_real:
                fail("%s checked %s, which is not in %s" % (check_json, lib, scale_dir))
        self.char_temps = self.model["temps"]
        self.extrap = {x["temp"]: x["notes"] for x in self.scale["extrapolation"]}
        self.ref = None
        if ref_dir is not None:
            self.read_reference(ref_dir)

    def read_reference(self, ref_dir):
        """The reference char: the same netlist per cell, device models, corner and vdd as the model's char,
        run at 150 C among other temperatures; scale must have written 150 C too."""
        path = os.path.join(ref_dir, "char_results.json")
        self.ref = load(path, ("command", "netlist_kind", "models", "corner", "vdd", "temps", "cells"),
                        "a char_results.json of sileak char")
        self.inputs.append((path, self.ref))
        ref, char = self.ref, self.char
        if ref["netlist_kind"] != self.kind:
            fail("the reference char %s is of the %s netlist, %s of the %s one" % (
                ref_dir, ref["netlist_kind"], self.char_dir, self.kind))
        if ref["models"]["sha256"] != char["models"]["sha256"]:
            fail("the reference char %s used other device models than %s (include tree SHA-256 %s against %s)" % (
                ref_dir, self.char_dir, ref["models"]["sha256"][:16], char["models"]["sha256"][:16]))
        if ref["corner"] != self.model["corner"] or ref["vdd"] != self.model["vdd"]:
            fail("the reference char %s ran corner %s at %g V, %s corner %s at %g V" % (
                ref_dir, ref["corner"], ref["vdd"], self.char_dir, self.model["corner"], self.model["vdd"]))
        for c in self.model["cells"]:
            rc = ref["cells"].get(c["name"])
            if rc is None:
                fail("the reference char %s has no cell %s" % (ref_dir, c["name"]))
            if rc["netlist_sha256"] != c["netlist_sha256"]:
                fail("the reference char %s ran %s on another netlist than %s (SHA-256 %s against %s)" % (
                    ref_dir, c["name"], self.char_dir, rc["netlist_sha256"][:16], c["netlist_sha256"][:16]))
        if COMPONENTS_AT not in ref["temps"]:
            fail("the reference char %s has no %g C: it ran at %s C" % (ref_dir, COMPONENTS_AT, temps_text(ref["temps"])))
        if COMPONENTS_AT not in self.scale["targets"]:
            fail("%s has no %g C, so its laws cannot be set against the reference char there" % (
                self.scale_dir, COMPONENTS_AT))
        for c in self.scale["cells"].values():
            for tj in c["temps"]:
                if any("components" not in st for st in tj["states"]):
                    fail("%s/scale_results.json gives no components per state: a sileak scale older than the "
                         "components wrote it" % self.scale_dir)


def p1_rows(runs, order):
    """Per cell and netlist: the worst state's ratio to P1's bound at each temperature check ran."""
    temps = sorted(set(c["temp"] for r in runs for c in r.check["cells"]))
    L = ["| cell | netlist | " + " | ".join("%g C%s" % (t, "" if all(t not in r.char_temps for r in runs)
                                                        else " (characterised)") for t in temps) + " |",
         "|---|---|" + "---|" * len(temps)]
    worst = None
    others = set()
    for cell in order:
        for r in runs:
            by_t = {c["temp"]: c for c in r.check["cells"] if c["cell"] == cell}
            if not by_t:
                continue
            row = []
            for t in temps:
                c = by_t.get(t)
                if c is None:
                    row.append("not checked")
                elif "excused" in c:
                    row.append("left out: " + c["excused"].replace("|", "/"))
                elif "worst" not in c:
                    row.append("none compared: " + ("; ".join(c["misses"]).replace("|", "/") or "no states"))
                else:
                    w = c["worst"]
                    if not w["bound"].startswith("P1"):
                        others.add(w["bound"])
                    row.append("%.3g (%s)%s" % (w["ratio"], w["when"], " MISS" if w["ratio"] > 1 else ""))
                    if worst is None or w["ratio"] > worst[0]:
                        worst = (w["ratio"], short(cell), r.kind, t, w["when"])
            L.append("| %s | %s | %s |" % (short(cell), r.kind, " | ".join(row)))
    if others:
        fail("check held a library to another bound than P1's (%s): was it written by char, not scale?" %
             "; ".join(sorted(others)))
    return L, worst, temps


def relative(state):
    """(library - direct) / direct of one of check's states; None when direct is not above 0."""
    d = state["direct_w"]
    return (state["library_w"] - d) / d if d > 0 else None


def rel_text(x):
    return "n/a" if x is None else "%+.2f %%" % (100 * x)


def unseen_states(runs, order):
    """Every state at each temperature check ran that the fit never saw: its relative error beside its ratio
    to P1's bound; the states past 5 % that pass only by the floor; how many lie over and under."""
    temps = unseen_temps(runs)
    if not temps:
        return ["check ran at no temperature that the fit never saw."]
    L = ["Relative error (library - direct) / direct of every state, with |library - direct| / P1's bound in",
         "brackets, at each temperature check ran that the fit never saw; above 1 is a miss.", "",
         "| cell | netlist | state | " + " | ".join("%g C" % t for t in temps) + " |",
         "|---|---|---|" + "---|" * len(temps)]
    floor_pass = []
    signs = {}
    for cell in order:
        for r in runs:
            by_t = {c["temp"]: {s["when"]: s for s in c.get("states", [])} for c in r.check["cells"] if c["cell"] == cell}
            whens = []
            for t in temps:
                whens += [w for w in by_t.get(t, {}) if w not in whens]
            floor_w = 20e-12 * r.model["vdd"]
            for when in whens:
                row = []
                for t in temps:
                    st = by_t.get(t, {}).get(when)
                    if st is None:
                        row.append("not checked")
                        continue
                    x = relative(st)
                    row.append("%s (%.3g)%s" % (rel_text(x), st["ratio"], " MISS" if st["ratio"] > 1 else ""))
                    if x is not None and abs(x) > 0.05 and st["ratio"] <= 1:
                        floor_pass.append((abs(x), short(cell), r.kind, when, t, st, x))
                    n = signs.setdefault((r.kind, t), {"floor": floor_w, "states": 0, "over": 0, "under": 0,
                                                       "above over": 0, "above under": 0})
                    n["states"] += 1
                    if st["library_w"] != st["direct_w"]:
                        side = "over" if st["library_w"] > st["direct_w"] else "under"
                        n[side] += 1
                        if st["direct_w"] > floor_w:
                            n["above " + side] += 1
                L.append("| %s | %s | %s | %s |" % (short(cell), r.kind, when, " | ".join(row)))
    L += ["", "States whose relative error exceeds 5 % but which pass, since P1's bound there is its floor of",
          "20 pA x vdd:", ""]
    if floor_pass:
        L += ["| cell | netlist | state | T (C) | library (pW) | direct (pW) | relative error | bound (pW) | of the bound |",
              "|---|---|---|---|---|---|---|---|---|"]
        for _, cell, kind, when, t, st, x in sorted(floor_pass, key=lambda f: (-f[0], f[1], f[2], f[3], f[4])):
            L.append("| %s | %s | %s | %g | %s | %s | %s | %s | %.3g |" % (
                cell, kind, when, t, pw(st["library_w"]), pw(st["direct_w"]), rel_text(x), pw(st["bound_w"]),
                st["ratio"]))
    else:
        L.append("none.")
    floor_pw = sorted(set(pw(n["floor"]) for n in signs.values()))
    above = "above %s pW" % floor_pw[0] if len(floor_pw) == 1 else "above the floor"
    L += ["", "The sign: how many states the library puts over and under the direct value, of all states and of",
          "those whose direct value lies %s." % (
              above + ", the floor of 20 pA x vdd" if len(floor_pw) == 1 else "above the floor of 20 pA x vdd"), "",
          "| netlist | T (C) | states | over | under | %s: over | %s: under |" % (above, above),
          "|---|---|---|---|---|---|---|"]
    for r in runs:
        for t in temps:
            n = signs.get((r.kind, t))
            if n:
                L.append("| %s | %g | %d | %d | %d | %d | %d |" % (r.kind, t, n["states"], n["over"], n["under"],
                                                                 n["above over"], n["above under"]))
    floors = sorted(set("%s pW (%s)" % (pw(n["floor"]), k) for (k, _), n in signs.items()))
    L += ["", "The floor, 20 pA x vdd: %s." % "; ".join(floors)]
    return L


def unseen_temps(runs):
    return sorted(set(c["temp"] for r in runs for c in r.check["cells"] if c["temp"] not in r.char_temps))


def checked_cell(r, cell, t):
    """check's entry of one cell at one temperature, or None."""
    for c in r.check["cells"]:
        if c["cell"] == cell and c["temp"] == t:
            return c
    return None


def compared(c):
    """The states of one of check's entries whose direct value lies above 1 pW, with their relative error."""
    return [(s, relative(s)) for s in c.get("states", []) if s["direct_w"] > ABOVE_W]


def worst_rows(runs, order):
    """Per cell, netlist and temperature the fit never saw: the state of largest |relative error| among
    those above 1 pW, the first in state order on a tie."""
    temps = unseen_temps(runs)
    if not temps:
        return ["check ran at no temperature that the fit never saw."]
    L = ["The state of largest |relative error| (library - direct) / direct per cell, netlist and temperature the",
         "fit never saw, among the states whose direct value lies above 1 pW.", "",
         "| cell | netlist | " + " | ".join("%g C" % t for t in temps) + " |", "|---|---|" + "---|" * len(temps)]
    for cell in order:
        for r in runs:
            if not any(c["cell"] == cell for c in r.check["cells"]):
                continue
            row = []
            for t in temps:
                c = checked_cell(r, cell, t)
                if c is None or "excused" in c:
                    row.append("not checked" if c is None else "left out")
                    continue
                worst = None
                for st, x in compared(c):
                    if worst is None or abs(x) > abs(worst[1]):
                        worst = (st, x)
                row.append("none above 1 pW" if worst is None else "%s (%s)" % (rel_text(worst[1]), worst[0]["when"]))
            L.append("| %s | %s | %s |" % (short(cell), r.kind, " | ".join(row)))
    return L


def aim_rows(runs, order):
    """The states above 1 pW whose |relative error| passes the aim at its temperature, worst first, per
    netlist; the temperatures of the aim that check did not run at are named."""
    limits = {}
    for t in sorted(AIM):
        limits.setdefault(AIM[t], []).append("%g" % t)
    L = ["The aim: |relative error| (library - direct) / direct at most %s," %
         " and ".join("%g %% at %s C" % (100 * lim, ", ".join(ts)) for lim, ts in sorted(limits.items())),
         "for every state whose direct value lies above 1 pW. The states past it, worst first:", ""]
    for r in runs:
        checked = set(c["temp"] for c in r.check["cells"])
        missed = []
        for cell in order:
            for t in sorted(AIM):
                c = checked_cell(r, cell, t)
                for st, x in compared(c) if c and "excused" not in c else []:
                    if abs(x) > AIM[t]:
                        missed.append((abs(x), short(cell), st["when"], t, x, st["direct_w"]))
        if missed:
            L += ["| netlist | cell | state | T (C) | relative error | direct (pW) |", "|---|---|---|---|---|---|"]
            for _, cell, when, t, x, d in sorted(missed, key=lambda m: (-m[0], m[1], m[3], m[2])):
                L.append("| %s | %s | %s | %g | %s | %s |" % (r.kind, cell, when, t, rel_text(x), pw(d)))
        else:
            L.append("%s: none." % r.kind)
        absent = [t for t in sorted(AIM) if t not in checked]
        if absent:
            L.append("%s: check did not run at %s C, so the aim is not judged there." % (r.kind, temps_text(absent)))
        L.append("")
    return L[:-1]


def stage_of(name):
    """channel_2 -> 2"""
    return int(name.rsplit("_", 1)[1])


def state_name(when, level):
    if level < 0:
        return when
    return "%s, output held at %s as written" % (when, "vdd" if level else "0 V")


def char_components(solve, vdd, fed_stages):
    """char's components of one solve in W, named as the model names them; a stage whose channel law holds
    its fed junction gets it moved from fed_junction to channel, as char fitted it."""
    ca = solve["components_a"]
    out = {}
    for k in range(len(ca["channel"])):
        fed = ca["fed_junction"][k]
        moved = k in fed_stages
        out["channel_%d" % k] = vdd * (ca["channel"][k] + (fed if moved else 0.0))
        out["junction_%d" % k] = vdd * ca["junction"][k]
        out["fed_junction_%d" % k] = 0.0 if moved else vdd * fed
        out["gidl_%d" % k] = vdd * ca["gidl"][k]
    out["gate"] = vdd * ca["gate"]
    out["other"] = vdd * ca["other"]
    return out


def components_rows(runs, order):
    """Each state above 1 pW in the reference char at 150 C: each component significant in the model or
    above 1 % of char's total there, char's value beside the law's, and its share of the state's error."""
    t = COMPONENTS_AT
    L = ["Each state whose total in the reference char at %g C lies above 1 pW, and each of its components that" % t,
         "is significant in the model or above 1 % of that total: char's value, the law's (scale_results.json), the",
         "difference and its share of the state's error, which is law - char of the total (the state's row",
         "\"total\"). Where the model's channel law holds its stage's fed junction (the note",
         "\"%s\"), char's side is channel + fed_junction" % FED_NOTE,
         "and the row says yes; elsewhere char's fed junction is compared with the law's fed_junction_k. A disabled",
         "three-state state is compared at the",
         "holder level that scale writes at %g C, on both sides." % t, "",
         "| netlist | cell | state | component | fed junction with channel | char (pW) | law (pW) | law - char (pW) "
         "| share of the state's error |", "|---|---|---|---|---|---|---|---|---|"]
    gaps = []
    for cell in order:
        for r in runs:
            mc = [c for c in r.model["cells"] if c["name"] == cell]
            if not mc:
                continue
            mc = mc[0]
            vdd = r.model["vdd"]
            at = [x for x in r.scale["cells"].get(cell, {}).get("temps", []) if x["temp"] == t]
            if not mc["ok"]:
                gaps.append("%s %s: its model failed" % (r.kind, short(cell)))
                continue
            if not at:
                gaps.append("%s %s: scale left it out at %g C" % (r.kind, short(cell), t))
                continue
            rc = r.ref["cells"][cell]
            for sj in at[0]["states"]:
                level = sj.get("holder_level", -1)
                name = state_name(sj["when"], level)
                rs = [x for x in rc["states"] if x["state"] == sj["state"] and x["temp"] == t]
                if not rs or not rs[0]["ok"]:
                    gaps.append("%s %s %s: the reference char has no value at %g C%s" % (
                        r.kind, short(cell), name, t, ": " + rs[0]["reason"] if rs else ""))
                    continue
                solve = rs[0] if level < 0 else rs[0]["held"][level]
                total = solve["power_w"]
                if not total > ABOVE_W:
                    continue
                entry = [e for e in mc["states"] if e["state"] == sj["state"] and e["holder_level"] == level][0]
                model = {c["name"]: c for c in entry["components"]}
                fed = set(stage_of(c["name"]) for c in entry["components"]
                          if c["name"].startswith("channel_") and FED_NOTE in c.get("note", ""))
                char = char_components(solve, vdd, fed)
                law = {c["name"]: c["power_w"] for c in sj["components"]}
                error = sj["power_w"] - total
                names = [c["name"] for c in sj["components"]] + [n for n in char if n not in law]
                for n in names:
                    cv, lv = char.get(n, 0.0), law.get(n, 0.0)
                    if not (model.get(n, {}).get("significant") or abs(cv) > 0.01 * total):
                        continue
                    moved = n.startswith("channel_") and stage_of(n) in fed
                    L.append("| %s | %s | %s | %s | %s | %s | %s | %s | %s |" % (
                        r.kind, short(cell), name, n, "yes" if moved else "no", pw(cv), pw(lv), pw(lv - cv),
                        share_text(lv - cv, error)))
                L.append("| %s | %s | %s | total | | %s | %s | %s | |" % (
                    r.kind, short(cell), name, pw(total), pw(sj["power_w"]), pw(error)))
    if gaps:
        L += ["", "Not compared:", ""] + ["- " + g for g in gaps]
    return L


def share_text(part, whole):
    if whole == 0:
        return "n/a"
    x = 100 * part / whole
    return "0.0 %" if abs(x) < 0.05 else "%+.1f %%" % x


def time_rows(runs):
    L = ["| netlist | char: corners (C), cells, decks (from cache), s | char s / corner | scale: targets (C), cells, s "
         "| scale s / corner | scale / char, per corner | check: temperatures (C), decks (from cache), s |",
         "|---|---|---|---|---|---|---|"]
    notes = []
    for r in runs:
        c, s, k = r.char, r.scale, r.check
        per_char = c["seconds"] / len(c["temps"])
        per_scale = s["seconds"] / len(s["targets"])
        ktemps = sorted(set(x["temp"] for x in k["cells"]))
        L.append("| %s | %s; %d; %d (%d); %.3f | %.3f | %s; %d; %.3f | %.3f | %.3g | %s; %d (%d); %.3f |" % (
            r.kind, temps_text(c["temps"]), len(c["cells"]), c["decks"], c["decks_from_cache"], c["seconds"], per_char,
            temps_text(s["targets"]), len(s["cells"]), s["seconds"], per_scale, per_scale / per_char if per_char else
            float("nan"), temps_text(ktemps), k["decks"], k["decks_from_cache"], k["seconds"]))
        if c["decks_from_cache"] == c["decks"]:
            notes.append("%s: char read all %d decks from the simulation cache, so its seconds are reading and fitting, "
                         "not ngspice; the ratio compares scale with a cached char." % (r.kind, c["decks"]))
        elif c["decks_from_cache"]:
            notes.append("%s: char read %d of its %d decks from the simulation cache." % (
                r.kind, c["decks_from_cache"], c["decks"]))
        if k["decks_from_cache"] == k["decks"]:
            notes.append("%s: check read all %d decks from the simulation cache." % (r.kind, k["decks"]))
    return L, notes


def cell_section(r, cell):
    """One cell of one netlist: stages, components, parameters, residuals."""
    vdd = r.model["vdd"]
    temps = r.char_temps
    L = ["### %s, %s netlist" % (short(cell["name"]), r.kind), ""]
    if not cell["ok"]:
        return L + ["Its model failed in char's fit, so scale left it out: %s" % cell["error"], ""]
    L += ["Stages (channel-connected; N is the stage's mean over its nudged states, DR8, DR15; each state's channel",
          "law takes that state's own mean, shown with its parameters; Vth window from the stage's devices' @m[vth]):", "",
          "| stage | N | Vth window (V) |", "|---|---|---|"]
    for i, s in enumerate(cell["stages"]):
        L.append("| %d | %.4f | %.4f .. %.4f |" % (i, s["n"], s["vth_low_v"], s["vth_high_v"]))
    quiet = {}
    L += ["", "Significant components per state (above 1 %% of the state's total at some characterised temperature)"
          " and each state's total; residual = law - measured, pW (under 1e-6 pW shown as 0), at %s C:" %
          temps_text(temps), "",
          "| state | component | law | largest share | parameters | " +
          " | ".join("residual %g C" % t for t in temps) + " | note |",
          "|---|---|---|---|---|" + "---|" * len(temps) + "---|"]
    other_law = at_b = 0
    for s in cell["states"]:
        name = entry_name(s)
        for c in s["components"]:
            if not c["significant"]:
                quiet[c["name"]] = max(quiet.get(c["name"], 0.0), c["largest_share"])
                continue
            law = c["law"]
            marks = []
            if law != kind_law(c["name"]):
                marks.append("not %s" % kind_law(c["name"]))
                other_law += 1
            b = at_bound(c)
            if b:
                marks.append(b)
                at_b += 1
            L.append("| %s | %s | %s | %.3g | %s | %s | %s |" % (
                name, c["name"], law + (" (" + "; ".join(marks) + ")" if marks else ""), c["largest_share"],
                params_text(c), " | ".join(res_pw(vdd * x) for x in c["residual_a"]), c.get("note", "").replace("|", "/")))
        res = " | ".join("0" if res_pw(vdd * x) == "0" else "%s (%.2f %%)" % (pw(vdd * x), 100 * x / m if m else float("nan"))
                         for x, m in zip(s["residual_a"], s["measured_a"]))
        L.append("| %s | total | sum of the laws | | measured %s pW | %s | |" % (
            name, " / ".join(pw(vdd * m) for m in s["measured_a"]), res))
    always_quiet = {n: v for n, v in quiet.items()
                    if not any(c["name"] == n and c["significant"] for s in cell["states"] for c in s["components"])}
    L.append("")
    if always_quiet:
        L.append("Not significant in any state (largest share): " + ", ".join(
            "%s %.2g" % (n, v) for n, v in sorted(always_quiet.items())) + ".")
    L.append("Fitted by another law than their kind's: %d; held at a bound of their window: %d." % (other_law, at_b))
    L.append("")
    return L


def summary_rows(runs, order):
    L = ["| cell | netlist | model | state entries | significant components | by another law | at a bound "
         "| worst residual at the characterised temperatures |", "|---|---|---|---|---|---|---|---|"]
    for cell in order:
        for r in runs:
            cm = [c for c in r.model["cells"] if c["name"] == cell]
            if not cm:
                continue
            c = cm[0]
            if not c["ok"]:
                L.append("| %s | %s | failed: %s | | | | | |" % (short(cell), r.kind, c["error"].replace("|", "/")))
                continue
            sig = [k for s in c["states"] for k in s["components"] if k["significant"]]
            worst = max(((abs(x / m) if m else 0, s, t) for s in c["states"]
                         for x, m, t in zip(s["residual_a"], s["measured_a"], s["temps"])), key=lambda w: w[0])
            L.append("| %s | %s | ok | %d | %d | %d | %d | %.2f %% (%s at %g C) |" % (
                short(cell), r.kind, len(c["states"]), len(sig), sum(1 for k in sig if k["law"] != kind_law(k["name"])),
                sum(1 for k in sig if at_bound(k)), 100 * worst[0], entry_name(worst[1]), worst[2]))
    return L


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", required=True, help="the report to write")
    ap.add_argument("--note", default="", help="which run made the inputs")
    ap.add_argument("inputs", nargs="+",
                    help="CHAR_DIR SCALE_DIR CHECK.json [REF_DIR], one set per netlist kind, every kind with its "
                         "REF_DIR or none")
    a = ap.parse_args()
    check_out("report_temperature_model", a.o)
    # two netlist kinds at most: 3 or 6 paths are triples, 4 or 8 quadruples
    size = {3: 3, 6: 3, 4: 4, 8: 4}.get(len(a.inputs))
    if size is None:
        fail("inputs come as CHAR_DIR SCALE_DIR CHECK.json per netlist kind, or with REF_DIR after each, for one or "
             "two netlist kinds; got %d paths" % len(a.inputs))
    runs = [Run(*a.inputs[i:i + size]) for i in range(0, len(a.inputs), size)]
    build = sileak_build("report_temperature_model", [x for r in runs for x in r.inputs])
    kinds = [r.kind for r in runs]
    if len(set(kinds)) != len(kinds):
        fail("two sets of one netlist kind: %s" % ", ".join(kinds))
    if any(r.char["models"]["sha256"] != runs[0].char["models"]["sha256"] for r in runs):
        fail("the netlist kinds' runs used different device models")
    order = []
    for r in runs:
        order += [c["name"] for c in r.model["cells"] if c["name"] not in order]
    m = runs[0].char["models"]
    versions = sorted(set(v for r in runs for v in (r.char["ngspice"], r.check["ngspice"]) if v))
    made = "python3 scripts/report_temperature_model.py %s-o %s %s" % (
        '--note "%s" ' % a.note if a.note else "", a.o, " ".join(a.inputs))
    L = ["# The temperature model: fitted laws per cell, and P1 at temperatures the fit never saw", "",
         "Generated by scripts/report_temperature_model.py from char's, scale's and check's outputs, one set per",
         "netlist kind; do not edit by hand. Runs: %s%s, %s, device models %s section %s" % (
             build_text(build), ", " + a.note if a.note else "",
             " and ".join(versions) or "no ngspice run", m["lib"], m["section"]),
         "(include tree SHA-256 %s). Made with `%s`." % (m["sha256"][:16], made), ""]
    for r in runs:
        L += ["- %s char: `%s`" % (r.kind, r.char["command"]),
              "- %s scale: `%s`" % (r.kind, r.scale["command"]),
              "- %s check: `%s`" % (r.kind, r.check["command"])]
        if r.ref:
            L.append("- %s reference char: `%s`" % (r.kind, r.ref["command"]))
    L += ["",
          "char splits each state's leakage into components (architecture, section 5, \"Instrumented deck\") and fits",
          "each significant one by its law (section 5, \"Laws\"): channel_k per channel-connected stage by the reference",
          "paper's eq. (3) (II.B), I = A (kT/q)^2 exp(-Vth / (N kT/q)), with N from the gate nudge and A and Vth fitted;",
          "junction_k by I = J (T/T0)^3 exp(-(Eg/k)(1/T - 1/T0)); gidl_k, gate and other by I = G (1 + g (T - T0)),",
          "T0 = 298.15 K. Each fit weights every point by the component's own size there, its current over its",
          "largest, so that a small point does not tilt the line. A junction current whose fitted Eg lies below 0.6 eV",
          "is fitted by the linear law (the note says so); a Vth outside its stage's window (DR15) or an Eg above",
          "1.4 eV is held at that end and the prefactor fitted again (DR7). A stage's fed junction, the junction",
          "current at the inner nodes between off devices that its stack feeds, joins that stage's channel when it",
          "lies above 1 % of the total at two or more temperatures and rises like diffusion current there (Eg at",
          "least 0.6 eV); the channel law then carries the note",
          "\"%s\"; a flat one is fitted apart as fed_junction_k." % FED_NOTE,
          "Currents are power-equivalent (P = vdd x I); residuals and totals are in pW.",
          "scale writes vdd times the sum of the laws; check re-simulates every state with its own deck and holds",
          "the scaled library to P1's bound, max(5 % of direct, 20 pA x vdd).", ""]
    L += ["## Summary", ""] + summary_rows(runs, order)
    p1, worst, ptemps = p1_rows(runs, order)
    L += ["", "## P1: scaled libraries against direct ngspice", "",
          "The worst state's |library - direct| / P1's bound per cell, netlist and temperature (check's --json output);",
          "above 1 is a miss. Characterised temperatures: %s C." % " and ".join(
              sorted(set(temps_text(r.char_temps) for r in runs))), ""] + p1
    hot = [t for t in ptemps if any(r.extrap.get(t) for r in runs)]
    for t in hot:
        notes = sorted(set(n for r in runs for n in r.extrap.get(t, [])))
        L += ["", "At %g C: %s (DR5)." % (t, "; ".join(notes))]
    if worst:
        L += ["", "Worst of all: %.3g of the bound, %s %s, state %s at %g C." % (
            worst[0], worst[1], worst[2], worst[4], worst[3])]
    left = ["- %s: %s (%s C)%s" % (r.kind, x["cell"], temps_text(x["temps"]), ": " + x["reason"])
            for r in runs for x in r.scale["left_out"]]
    misses = ["- %s: %s" % (r.kind, f) for r in runs for f in r.check["failures"]]
    misses += ["- %s: %s" % (r.kind, x) for r in runs for c in r.check["cells"] for x in c["misses"]]
    L += ["", "Left out by scale: " + ("none." if not left else "")] + left
    L += ["", "Misses of check: " + ("none." if not misses else "")] + misses
    L += ["", "## P1 state by state at the temperatures the fit never saw", ""] + unseen_states(runs, order)
    L += ["", "## Worst per cell", ""] + worst_rows(runs, order)
    L += ["", "## The aim", ""] + aim_rows(runs, order)
    L += ["", "## Components at %g C against char" % COMPONENTS_AT, ""]
    if all(r.ref for r in runs):
        L += components_rows(runs, order)
    else:
        L.append("No reference char was given (REF_DIR after each netlist kind's CHECK.json), so the laws are not "
                 "set against char at %g C." % COMPONENTS_AT)
    tl, tnotes = time_rows(runs)
    L += ["", "## Time: scale against char", "",
          "Wall seconds as each command measured it (char_results.json, scale_results.json, check's --json), all from",
          "the runs named above. char solves every characterised temperature in one deck per cell (DR12), so its time",
          "per corner is its run's seconds over its corners; scale runs no ngspice.", ""] + tl
    if tnotes:
        L += [""] + ["- " + n for n in tnotes]
    L += ["", "## Per cell", ""]
    for cell in order:
        for r in runs:
            for c in r.model["cells"]:
                if c["name"] == cell:
                    L += cell_section(r, c)
    write_report(a.o, L)  # no machine path: the kit root reads $PDK_ROOT, paths under this checkout are relative


if __name__ == "__main__":
    guarded("report_temperature_model", main)
