#!/usr/bin/env python3
"""Candidate fits of the temperature model, judged against char at every temperature of a sweep.

Each candidate refits char's components at the characterised temperatures of one char run (the laws of
src/model/ written out again here, with the candidate's change) and is judged against a second char run
at many temperatures. The candidate that sileak builds must reproduce scale's values of the first run to
1e-9, or the study fails: that ties the rewritten laws to the product.
"""
import argparse
import json
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
from report_common import build_text, check_out, guarded, load_json, refuse, sileak_build, write_report  # noqa: E402

PROG = "temperature_candidates"

K = 8.617333262e-5
T0 = 298.15
SIGNIFICANT = 0.01
EG_LOW, EG_HIGH = 0.6, 1.4
UNSEEN = (40.0, 60.0, 105.0, 115.0, 150.0)


class FitError(Exception):
    pass


class NotActivated(FitError):
    pass


def kelvin(c):
    return c + 273.15


def vt(c):
    return K * kelvin(c)


def weighted_line(x, y, w):
    pts = [(a, b, c) for a, b, c in zip(x, y, w) if c > 0]
    if len(pts) < 2:
        raise FitError("fewer than two weighted points")
    sw = sum(c for _, _, c in pts)
    mx = sum(a * c for a, _, c in pts) / sw
    my = sum(b * c for _, b, c in pts) / sw
    sxx = sum(c * (a - mx) ** 2 for a, _, c in pts)
    sxy = sum(c * (a - mx) * (b - my) for a, b, c in pts)
    if not sxx > 0:
        raise FitError("one abscissa")
    b = sxy / sxx
    return my - b * mx, b


def weights(points, mode):
    if mode == "share":
        return [abs(p[2]) for p in points]
    largest = max(abs(p[1]) for p in points)
    return [abs(p[1]) / largest if largest > 0 else 0.0 for p in points]


def sign_of(points, what):
    s = {p[1] > 0 for p in points}
    if any(p[1] == 0 for p in points) or len(s) > 1:
        raise FitError(what + ": zero current or a change of sign")
    return 1.0 if s.pop() else -1.0


def fit_channel(points, n_of, window, mode, prefactor=2.0, bounded=True):
    """eq. (3) with N given per temperature by n_of(T); points are (T, I, share)."""
    sign = sign_of(points, "channel")
    x = [1 / (n_of(t) * vt(t)) for t, _, _ in points]
    y = [math.log(abs(i)) - prefactor * math.log(vt(t)) for t, i, _ in points]
    w = weights(points, mode)
    a, b = weighted_line(x, y, w)
    vth = -b
    lo, hi = window
    if bounded and (vth < lo or vth > hi):
        vth = lo if vth < lo else hi
        a = sum(c * (yy + vth * xx) for xx, yy, c in zip(x, y, w)) / sum(w)
    amp = math.exp(a)
    return lambda t: sign * amp * vt(t) ** prefactor * math.exp(-vth / (n_of(t) * vt(t)))


def fit_junction(points, mode):
    sign = sign_of(points, "junction")
    x = [1 / kelvin(t) - 1 / T0 for t, _, _ in points]
    y = [math.log(abs(i)) - 3 * math.log(kelvin(t) / T0) for t, i, _ in points]
    w = weights(points, mode)
    a, b = weighted_line(x, y, w)
    eg = -b * K
    if eg < EG_LOW:
        raise NotActivated("Eg %.3f eV" % eg)
    if eg > EG_HIGH:
        eg = EG_HIGH
        a = sum(c * (yy + (eg / K) * xx) for xx, yy, c in zip(x, y, w)) / sum(w)
    j = math.exp(a)
    return lambda t: sign * j * (kelvin(t) / T0) ** 3 * math.exp(-(eg / K) * (1 / kelvin(t) - 1 / T0))


def fit_linear(points, mode):
    x = [kelvin(t) - T0 for t, _, _ in points]
    a, b = weighted_line(x, [i for _, i, _ in points], weights(points, mode))
    if a == 0:
        raise FitError("linear: zero at T0")
    return lambda t: a + b * (kelvin(t) - T0)


def fed_activated(points):
    pts = [p for p in points if p[1] > 0 and p[2] > SIGNIFICANT]
    if len(pts) < 2:
        return False
    try:
        fit_junction(pts, "own")
        return True
    except FitError:
        return False


CANDIDATES = [
    ("share", "weights by share of the state's total, N the mean of the nudged values (as built before)",
     dict(mode="share")),
    ("own", "weights by the component's own size", dict(mode="own")),
    ("own-n-of-t", "own size, N(T) through each characterised temperature's nudged N, held beyond",
     dict(mode="own", n_of_t=True)),
    ("own-fed-always", "own size, the fed junction always with the channel", dict(mode="own", fed="always")),
    ("own-fed-junction-law", "own size, the fed junction a component of its own by the junction law",
     dict(mode="own", fed="junction")),
    ("own-fed-channel-law", "own size, the fed junction a component of its own by eq. (3)'s form, unbounded",
     dict(mode="own", fed="channel")),
    ("own-fed-activated-else-junction", "own size, the fed junction with the channel where it rises like "
     "diffusion current, else with the stage's junction", dict(mode="own", fed="activated")),
    ("own-fed-activated-else-apart", "own size, the fed junction with the channel where it rises like "
     "diffusion current, else a component of its own (what sileak builds)", dict(mode="own", fed="activated-apart")),
]
BUILT = "own-fed-activated-else-apart"


def solves_by_entry(cell):
    out = {}
    for s in cell["states"]:
        if "held" in s:
            for level, h in enumerate(s["held"]):
                out.setdefault((s["when"], level), {})[s["temp"]] = h
        else:
            out.setdefault((s["when"], -1), {})[s["temp"]] = s
    return out


def nudge_values(solves, temps, k):
    return [(t, solves[t]["nudge_n"][k]) for t in temps if solves[t]["nudge_n"][k] is not None]


def entry_model(solves, temps, stages, vdd, opts):
    """The candidate's model of one state entry: a function of T giving W."""
    totals = [solves[t]["power_w"] / vdd for t in temps]
    comps = [solves[t]["components_a"] for t in temps]
    n_stages = len(comps[0]["channel"])
    series = {}
    for k in range(n_stages):
        ch = [c["channel"][k] for c in comps]
        ju = [c["junction"][k] for c in comps]
        fed = [c["fed_junction"][k] for c in comps]
        mode = opts.get("fed")
        fed_pts = [(t, f, abs(f) / tot if tot > 0 else 0.0) for t, f, tot in zip(temps, fed, totals)]
        activated = mode in ("activated", "activated-apart") and fed_activated(fed_pts)
        if mode == "always" or activated:
            ch = [a + f for a, f in zip(ch, fed)]
        elif mode in ("junction", "channel", "activated-apart"):
            series["fed_junction_%d" % k] = ("fedc" if mode == "channel" else "fedj", k, fed)
        else:
            ju = [a + f for a, f in zip(ju, fed)]
        series["channel_%d" % k] = ("channel", k, ch)
        series["junction_%d" % k] = ("junction", k, ju)
        series["gidl_%d" % k] = ("linear", k, [c["gidl"][k] for c in comps])
    series["gate"] = ("linear", -1, [c["gate"] for c in comps])
    series["other"] = ("linear", -1, [c["other"] for c in comps])
    laws = []
    for name, (law, k, vals) in series.items():
        pts = [(t, v, abs(v) / tot if tot > 0 else 0.0) for t, v, tot in zip(temps, vals, totals)]
        if max(p[2] for p in pts) <= SIGNIFICANT:
            continue
        pts = [p for p in pts if p[2] > SIGNIFICANT]
        if len(pts) < 2:
            laws.append(lambda t, c=pts[0][1]: c)
            continue
        try:
            if law == "channel":
                nudged = nudge_values(solves, temps, k)
                if not nudged:
                    raise FitError("no nudge sample to give N")
                mean = max(1.0, sum(n for _, n in nudged) / len(nudged))
                if opts.get("n_of_t"):
                    def n_of(t, nudged=nudged):
                        if t <= nudged[0][0]:
                            return max(1.0, nudged[0][1])
                        for (a, na), (b, nb) in zip(nudged, nudged[1:]):
                            if t <= b:
                                return max(1.0, na + (nb - na) * (t - a) / (b - a))
                        return max(1.0, nudged[-1][1])
                else:
                    def n_of(t, mean=mean):
                        return mean
                st = stages[k]
                laws.append(fit_channel(pts, n_of, (st["vth_low_v"], st["vth_high_v"]), opts["mode"]))
            elif law == "fedc":
                laws.append(fit_channel(pts, lambda t: 1.0, (0, 0), opts["mode"], bounded=False))
            elif law in ("junction", "fedj"):
                try:
                    laws.append(fit_junction(pts, opts["mode"]))
                except NotActivated:
                    laws.append(fit_linear(pts, opts["mode"]))
            else:
                laws.append(fit_linear(pts, opts["mode"]))
        except FitError as e:
            raise FitError("%s: %s" % (name, e))
    return lambda t: vdd * sum(f(t) for f in laws)


def load_char(folder):
    path = os.path.join(folder, "char_results.json")
    return path, load_json(PROG, path, ("command", "netlist_kind", "temps", "cells", "sileak"),
                           "a char_results.json of sileak char")


def load_model(folder):
    path = os.path.join(folder, "leakage_model.json")
    return path, load_json(PROG, path, ("command", "vdd", "cells"), "a leakage_model.json of sileak char")


def judge(fit_dir, sweep_dir, opts):
    _, fit = load_char(fit_dir)
    _, model = load_model(fit_dir)
    _, sweep = load_char(sweep_dir)
    if fit["netlist_kind"] != sweep["netlist_kind"]:
        refuse(PROG, "%s and %s are of different netlist kinds" % (fit_dir, sweep_dir))
    if 150.0 not in [float(t) for t in sweep["temps"]]:
        refuse(PROG, "%s holds no char at 150 C" % sweep_dir)
    vdd = model["vdd"]
    temps = sorted(fit["temps"])
    stages = {c["name"]: c["stages"] for c in model["cells"]}
    rows, failed = [], []
    for cell_name, cell in fit["cells"].items():
        if not cell["ok"]:
            failed.append((cell_name, "char failed"))
            continue
        if cell_name not in sweep["cells"] or not sweep["cells"][cell_name]["ok"]:
            refuse(PROG, "%s holds no char of %s" % (sweep_dir, cell_name))
        if sweep["cells"][cell_name]["netlist_sha256"] != cell["netlist_sha256"]:
            refuse(PROG, "%s characterised %s from another netlist than %s" % (sweep_dir, cell_name, fit_dir))
        reference = solves_by_entry(sweep["cells"][cell_name])
        entries = solves_by_entry(cell)
        by_state = {}
        try:
            for key, solves in entries.items():
                by_state[key] = entry_model(solves, temps, stages[cell_name], vdd, opts)
        except FitError as e:
            failed.append((cell_name, str(e)))
            continue
        for (when, level), f in by_state.items():
            if level == 1:
                continue
            for t, ref in reference[(when, level)].items():
                if t in temps:
                    continue
                if level == 0:
                    # a disabled state: the larger holder level, on both sides
                    other = reference[(when, 1)][t]
                    direct = max(ref["power_w"], other["power_w"])
                    value = max(f(t), by_state[(when, 1)](t))
                else:
                    direct, value = ref["power_w"], f(t)
                rows.append((cell_name.replace("sky130_fd_sc_hd__", ""), when, t, direct, value))
    return fit["netlist_kind"], rows, failed


def summary(rows, t):
    at = [r for r in rows if r[2] == t and r[3] > 1e-12]
    if not at:
        return None
    rel = [((r[4] - r[3]) / r[3], r) for r in at]
    worst = max(rel, key=lambda x: abs(x[0]))
    limit = 0.05 if t > 125 else 0.02
    big = [x for x in rel if x[1][3] > 36e-12]
    return dict(worst=worst, misses=sum(1 for x in rel if abs(x[0]) > limit), states=len(at),
                over=sum(1 for x in big if x[0] > 0), under=sum(1 for x in big if x[0] < 0))


def tie_to_product(fit_dir, scale_json, opts):
    """The built candidate against scale's written values of the same model."""
    _, fit = load_char(fit_dir)
    _, model = load_model(fit_dir)
    scale = load_json(PROG, scale_json, ("model_command", "cells"), "a scale_results.json of sileak scale")
    if scale["model_command"] != model["command"]:
        refuse(PROG, "%s was scaled from another model than %s" % (scale_json, fit_dir))
    temps = sorted(fit["temps"])
    stages = {c["name"]: c["stages"] for c in model["cells"]}
    worst, count = 0.0, 0
    for cell_name, cj in scale["cells"].items():
        entries = solves_by_entry(fit["cells"][cell_name])
        laws = {key: entry_model(s, temps, stages[cell_name], model["vdd"], opts) for key, s in entries.items()}
        for at in cj["temps"]:
            for st in at["states"]:
                if (st["when"], -1) in laws:
                    mine = laws[(st["when"], -1)](at["temp"])
                else:
                    mine = max(laws[(st["when"], 0)](at["temp"]), laws[(st["when"], 1)](at["temp"]))
                worst = max(worst, abs(mine - st["power_w"]) / abs(st["power_w"]))
                count += 1
    if count == 0:
        refuse(PROG, "%s holds no state to compare" % scale_json)
    return worst, count


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", required=True, help="the markdown report to write")
    ap.add_argument("--note", default="", help="which run made the inputs")
    ap.add_argument("inputs", nargs="+", help="FIT_DIR SWEEP_DIR SCALE_RESULTS.json, one triple per netlist kind")
    a = ap.parse_args()
    check_out(PROG, a.o)
    if len(a.inputs) % 3:
        refuse(PROG, "inputs come in triples FIT_DIR SWEEP_DIR SCALE_RESULTS.json; got %d paths" % len(a.inputs))
    triples = [a.inputs[i:i + 3] for i in range(0, len(a.inputs), 3)]
    stamped = []
    for fit_dir, sweep_dir, scale_json in triples:
        stamped += [load_char(fit_dir), load_char(sweep_dir),
                    (scale_json, load_json(PROG, scale_json, ("sileak",), "a scale_results.json of sileak scale"))]
    build = sileak_build(PROG, stamped)
    built = [c for c in CANDIDATES if c[0] == BUILT][0][2]
    L = ["# Candidate fits of the temperature model", "",
         "Generated by bench/temperature_candidates.py from char and scale runs of %s%s; do not edit by hand." % (
             build_text(build), ", " + a.note if a.note else ""),
         "Made with `python3 bench/temperature_candidates.py %s-o %s %s`." % (
             '--note "%s" ' % a.note if a.note else "", a.o, " ".join(a.inputs)), ""]
    for fit_dir, sweep_dir, _ in triples:
        L.append("- `%s`, then `%s`" % (load_char(fit_dir)[1]["command"], load_char(sweep_dir)[1]["command"]))
    L += ["",
         "Each candidate refits char's components at the characterised temperatures and is judged against char",
         "at every other temperature of the sweep. The figures are the worst relative error (model - char) / char",
         "over the states whose char value is above 1 pW, the count of those states past the aim (5 % at 150 C,",
         "2 % inside the characterised range), and at 150 C how many states above 36 pW the model puts over and",
         "under char. A disabled three-state state counts its larger holder level on both sides.", ""]
    tie = []
    for fit_dir, sweep_dir, scale_json in triples:
        worst, count = tie_to_product(fit_dir, scale_json, built)
        if worst > 1e-9:
            refuse(PROG, "the built candidate differs from %s by %.3g (relative): the laws written out here no "
                         "longer match sileak's" % (scale_json, worst))
        tie.append("%s: %d state values of scale, worst relative difference %.1e" % (scale_json, count, worst))
    for fit_dir, sweep_dir, _ in triples:
        kind = load_char(fit_dir)[1]["netlist_kind"]
        L += ["## %s netlist" % kind, "",
              "| candidate | " + " | ".join("%g C" % t for t in UNSEEN) + " | misses | 150 C over / under above 36 pW |",
              "|---|" + "---|" * len(UNSEEN) + "---|---|"]
        for name, text, opts in CANDIDATES:
            _, rows, failed = judge(fit_dir, sweep_dir, opts)
            cells = []
            misses = 0
            hot = None
            for t in UNSEEN:
                s = summary(rows, t)
                if s is None:
                    cells.append("not in the sweep")
                    continue
                rel, r = s["worst"]
                cells.append("%+.2f %% (%s %s)" % (100 * rel, r[0], r[1]))
                misses += s["misses"]
                if t == 150.0:
                    hot = s
            fails = "; ".join("%s: %s" % f for f in failed)
            L.append("| %s: %s%s | %s | %d | %s |" % (name, text, " (failed: %s)" % fails if fails else "",
                                                     " | ".join(cells), misses,
                                                     "%d / %d" % (hot["over"], hot["under"]) if hot else "n/a"))
        L.append("")
    L += ["The built candidate reproduces scale's values of the same model: " + "; ".join(tie) + ".", ""]
    write_report(a.o, L)


if __name__ == "__main__":
    guarded(PROG, main)
