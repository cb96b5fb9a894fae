#!/usr/bin/env python3
"""Writes reports/fanout.md: the fanout chains (R5), `sileak chain` runs against char's isolated value.

Usage: report_fanout.py [--note RUN_NOTE] [--timing TIMING.json] -o OUT.md RUN.json [RUN.json ...]
Each RUN.json is the --json output of one `sileak chain` run, one cell and netlist kind
(`scripts/chain_ci.sh report` writes build/chain/fanout/{inv,nand3_1}_{plain,extracted}.json, the report's
set; `scripts/chain_ci.sh` writes build/chain/ci_inv_plain.json, the CI sample). RUN_NOTE says which run
made them. Per cell, netlist, temperature and state the report gives char's isolated value, the range of
the ratio over the k x m grid, and the largest effect against the state tolerance (P1's bound,
max(5 % of P, 20 pA x vdd)); per cell and netlist the largest effect; then what the simulations show and
the decision on a correction for `estimate`, both worked out from those numbers. It says which part of the
report's set the inputs hold. Every figure comes from those files; the report names the commands and the
commit of the sileak that made them.
"""
import argparse
import statistics

from report_common import build_text, check_out, guarded, load_json, pw, refuse, short, sileak_build, write_report

# The report's set (issue 11): what a complete report holds.
SET_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"]
SET_KINDS = ["plain", "extracted"]
SET_TEMPS = [25, 125, 150]
SET_COUNTS = [1, 2, 3, 4, 5]


def fail(msg):
    refuse("report_fanout", msg)


# what a run's JSON must hold
KEYS = ("command", "cell", "cell_note", "driver", "netlist_kind", "netlists",
        "ngspice", "models", "vdd", "temps", "fanin_fanout", "fanout", "states", "failed", "seconds",
        "decks", "decks_from_cache", "deck_transistors", "split_decks")


def load(path):
    d = load_json("report_fanout", path, KEYS, "the --json output of sileak chain")
    if d["failed"]:
        fail("%s: the run failed: %s" % (path, "; ".join(d["failed"])))
    return d


# what the timing JSON must hold
TIMING_KEYS = ("command", "made_with", "before", "after", "processors", "load_average_at_start", "runs")


def load_timing(path):
    t = load_json("report_fanout", path, TIMING_KEYS, "the timing JSON of scripts/chain_timing.sh")
    if t["before"]["commit"] == t["after"]["commit"]:
        fail("%s: the runs before and after are of one commit, %s" % (path, t["before"]["commit"]))
    for which in ("before", "after"):
        runs = [r for r in t["runs"] if r["binary"] == which]
        if not runs:
            fail("%s: no run %s" % (path, which))
        for r in runs:
            if r["failed"]:
                fail("%s: the %s run %d failed: %s" % (path, which, r["repeat"], "; ".join(r["failed"])))
            if r["decks_from_cache"]:
                fail("%s: the %s run %d took %d decks from the cache, so its time is not the grid's" % (
                    path, which, r["repeat"], r["decks_from_cache"]))
    if any(r["binary"] not in ("before", "after") for r in t["runs"]):
        fail("%s: a run of neither binary" % path)
    return t


def timing_section(t):
    after = t["after"]["commit"] + (" with uncommitted changes" if t["after"].get("uncommitted_changes") else "")
    L = ["## The grid's decks, before and after", "",
         "Wall seconds of `%s` with the binary of each commit, run in turn and back to back on one machine" % t["command"],
         "(%d processors, load average %s at the start). Made with `%s`." % (
             t["processors"], t["load_average_at_start"], t["made_with"]), "",
         "| binary | commit | decks | seconds, each run | seconds, median |", "|---|---|---|---|---|"]
    median = {}
    for which, commit in (("before", t["before"]["commit"]), ("after", after)):
        runs = sorted((r for r in t["runs"] if r["binary"] == which), key=lambda r: r["repeat"])
        median[which] = statistics.median(r["wall_s"] for r in runs)
        decks = sorted(set(r["decks"] for r in runs))
        L.append("| %s | %s | %s | %s | %.2f |" % (which, commit, ", ".join(map(str, decks)),
                                                  ", ".join("%.2f" % r["wall_s"] for r in runs), median[which]))
    L += ["", "The median run after takes %.2f of the time before." % (median["after"] / median["before"])]
    return L


def counts(c):
    return "%d..%d" % (c[0], c[-1]) if c == list(range(c[0], c[-1] + 1)) and len(c) > 2 else ", ".join(map(str, c))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", required=True, help="the report to write")
    ap.add_argument("--note", default="", help="which run made the inputs")
    ap.add_argument("--timing", default="", help="scripts/chain_timing.sh's timing JSON")
    ap.add_argument("json", nargs="+", help="--json output of sileak chain, one per cell and netlist kind")
    a = ap.parse_args()
    check_out("report_fanout", a.o)
    runs = [load(p) for p in a.json]
    build = sileak_build("report_fanout", zip(a.json, runs))
    timing = load_timing(a.timing) if a.timing else None
    keys = [(r["cell"], r["netlist_kind"]) for r in runs]
    if len(set(keys)) != len(keys):
        fail("two runs of one cell and netlist kind")
    if any(r["models"] != runs[0]["models"] for r in runs):
        fail("the runs used different device models")
    runs.sort(key=lambda r: (SET_CELLS.index(r["cell"]) if r["cell"] in SET_CELLS else 99, r["cell"],
                             SET_KINDS.index(r["netlist_kind"])))
    versions = sorted(set(r["ngspice"] for r in runs))
    m = runs[0]["models"]
    made = "python3 scripts/report_fanout.py %s%s-o %s %s" % ('--note "%s" ' % a.note if a.note else "",
                                                             "--timing %s " % a.timing if a.timing else "", a.o,
                                                             " ".join(a.json))
    L = ["# Fanout chains: the reference paper's driver, DUT and load chains on sky130", "",
         "Generated by scripts/report_fanout.py from the --json output of `sileak chain`, one run per cell and",
         "netlist kind; do not edit by hand. Runs: %s%s, %s, device models %s section %s" % (
             build_text(build), ", " + a.note if a.note else "",
             " and ".join(versions), m["lib"], m["section"]),
         "(include tree SHA-256 %s). Made with `%s`." % (m["sha256"][:16], made), ""]
    L += ["- %s, %s: `%s`" % (short(r["cell"]), r["netlist_kind"], r["command"]) for r in runs]
    notes = sorted(set(r["cell_note"] for r in runs if r["cell_note"]))
    L += [""] + ["Note: %s." % n for n in notes]
    # which part of the report's set these runs hold
    missing = []
    for c in SET_CELLS:
        for k in SET_KINDS:
            r = [x for x in runs if x["cell"] == c and x["netlist_kind"] == k]
            if not r:
                missing.append("%s %s" % (short(c), k))
                continue
            r = r[0]
            if sorted(r["temps"]) != SET_TEMPS or r["fanin_fanout"] != SET_COUNTS or r["fanout"] != SET_COUNTS:
                missing.append("%s %s at %s C with k %s and m %s only" % (
                    short(c), k, ", ".join("%g" % t for t in r["temps"]), counts(r["fanin_fanout"]),
                    counts(r["fanout"])))
    L += ["", "The report's set is inv and nand3_1 at 25, 125 and 150 C, plain and extracted, k and m 1..5. " + (
        "These runs hold all of it." if not missing else "These runs do not hold all of it: " + "; ".join(missing) + ".")]
    L += ["",
          "## What a chain is", "",
          "As in the reference paper's Figure 3 (II.C), one driver G1 per input of the DUT, fed by ideal sources,",
          "drives the DUT and k-1 further copies of it (`--fanin-fanout k`), each copy in the DUT's state; each",
          "output of the DUT drives m copies of it by their first input (`--fanout m`), their outputs left open.",
          "The DUT has its own pg sources, and its leakage is the power they deliver; a disabled three-state",
          "output is held at 0 and at vdd in turn, the holder's power counted, the larger compared (DR17). Every op",
          "is solved at gmin 1e-18 and 1e-15 and passes char's op checks (gmin, KCL over all sources and at the",
          "DUT's pins, sign). char's isolated value is char's own deck for the same cell, netlist and",
          "temperature, run in the same pool. The state tolerance is P1's bound, max(5 % of P, 20 pA x vdd), P",
          "char's isolated value; the effect is the chain's value less char's.", ""]
    hot = sorted(set(t for r in runs for t in r["temps"] if t > 125))
    if hot:
        L += ["Temperatures above 125 C (%s C) extrapolate the device models (DR5)." % ", ".join("%g" % t for t in hot), ""]
    L += ["## Time", "",
          "Wall seconds of each run as chain measured it, with its decks and cache hits. The decks are char's",
          "isolated deck and the grid's: chains of up to %s transistors share a deck, the disabled states of a" % (
              " or ".join(str(n) for n in sorted(set(r["deck_transistors"] for r in runs)))),
          "three-state DUT apart, and a deck of several chains that fails runs again one deck a chain.", "",
          "| cell | netlist | temperatures (C) | k | m | seconds | decks | from cache |", "|---|---|---|---|---|---|---|---|"]
    for r in runs:
        L.append("| %s | %s | %s | %s | %s | %.1f | %d | %d |" % (
            short(r["cell"]), r["netlist_kind"], ", ".join("%g" % t for t in r["temps"]), counts(r["fanin_fanout"]),
            counts(r["fanout"]), r["seconds"], r["decks"], r["decks_from_cache"]))
    split = ["%s %s, %d" % (short(r["cell"]), r["netlist_kind"], len(r["split_decks"])) for r in runs if r["split_decks"]]
    L += ["", "Decks of several chains that failed and ran again one deck a chain: %s." % "; ".join(split) if split
          else "No deck of several chains failed."]
    if timing:
        L += [""] + timing_section(timing)
    L += ["", "## Per state", "",
          "The ratio is the chain's DUT leakage over char's isolated value, its least and greatest over the k x m",
          "grid; the spread is the greatest less the least DUT leakage over the grid, what k and m move it by;",
          "the largest effect is the grid point farthest from char's value, in pW and as a share of the state",
          "tolerance.", "",
          "| cell | netlist | T (C) | state | char isolated (pW) | ratio, least | ratio, greatest | spread (pW) | largest effect (pW) | at k, m | of the tolerance |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    per_run = []
    max_in = max_out = max_input_w = max_dh = 0.0
    for r in runs:
        worst = None
        spread = None
        for s in sorted(r["states"], key=lambda s: (s["temp"], s["state"])):
            g = s["grid"]
            ratios = [x["ratio"] for x in g]
            big = s["largest"]
            sp = max(x["power_w"] for x in g) - min(x["power_w"] for x in g)
            L.append("| %s | %s | %g | %s | %s | %.7f | %.7f | %.4g | %+.4g | %d, %d | %.3g%s |" % (
                short(r["cell"]), r["netlist_kind"], s["temp"], s["when"], pw(s["isolated_w"]), min(ratios),
                max(ratios), sp * 1e12, big["effect_w"] * 1e12, big["k"], big["m"], big["of_tolerance"],
                " EXCEEDS" if big["exceeds"] else ""))
            if spread is None or sp > spread[1]:
                spread = (s, sp)
            hygiene = max(0.01 * abs(s["isolated_w"]), 0.2e-12 * r["vdd"])
            max_dh = max([max_dh] + [abs(x["effect_w"]) / hygiene for x in g])
            if worst is None or big["of_tolerance"] > worst[1]["of_tolerance"]:
                worst = (s, big)
            max_in = max([max_in] + [abs(x["input_current_a"]) for x in g])
            max_out = max([max_out] + [abs(x["output_current_a"]) for x in g])
            max_input_w = max(max_input_w, abs(s.get("isolated_input_w", 0.0)))
        per_run.append((r, worst, spread))
    L += ["", "## Largest effect per cell and netlist", "",
          "| cell | netlist | largest effect (pW) | state | T (C) | k, m | char isolated (pW) | tolerance (pW) | of the tolerance | largest spread (pW), state, T (C) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r, (s, big), (ss, sp) in per_run:
        L.append("| %s | %s | %+.4g | %s | %g | %d, %d | %s | %s | %.3g%s | %.4g, %s, %g |" % (
            short(r["cell"]), r["netlist_kind"], big["effect_w"] * 1e12, s["when"], s["temp"], big["k"], big["m"],
            pw(s["isolated_w"]), pw(s["tolerance_w"]), big["of_tolerance"], " EXCEEDS" if big["exceeds"] else "",
            sp * 1e12, ss["when"], ss["temp"]))
    exceeding = [(r, s, big) for r, (s, big), _ in per_run if big["exceeds"]]
    top_r, (top_s, top_big), _ = max(per_run, key=lambda x: x[1][1]["of_tolerance"])
    sp_r, _, (sp_s, sp_w) = max(per_run, key=lambda x: x[2][1])
    L += ["", "## What the simulations show", ""]
    para = ("Over %d chain run%s (%s), the DUT's leakage in a chain lies at most %+.4g pW from char's isolated "
            "value (%s %s, %s at %g C, k %d, m %d), %.3g of the state tolerance, and k and m move it by at most "
            "%.4g pW over one state's grid (%s %s, %s at %g C). " % (
                len(runs), "" if len(runs) == 1 else "s", ", ".join("%s %s" % (short(r["cell"]), r["netlist_kind"]) for r in runs),
                top_big["effect_w"] * 1e12, short(top_r["cell"]), top_r["netlist_kind"], top_s["when"],
                top_s["temp"], top_big["k"], top_big["m"], top_big["of_tolerance"], sp_w * 1e12, short(sp_r["cell"]),
                sp_r["netlist_kind"], sp_s["when"], sp_s["temp"]))
    if max_dh <= 1:
        para += ("Every point lies within the deck-hygiene bound, max(1 %% of P, 0.2 pA x vdd), to which two solves "
                 "of one netlist are held (the architecture, section 5), at most %.2g of it. " % max_dh)
    else:
        para += ("Some points lie outside the deck-hygiene bound, max(1 %% of P, 0.2 pA x vdd), to which two solves "
                 "of one netlist are held (the architecture, section 5): up to %.3g of it. " % max_dh)
    # The paper's mechanism needs a current through the DUT's pins (II.C). Said only when the runs show
    # none worth the name: the pins' power under 1 % of the smallest state tolerance of these runs.
    pin_w = max(max_in, max_out) * runs[0]["vdd"]
    least_tol = min(s["tolerance_w"] for r in runs for s in r["states"])
    para += ("The DUT's pins carry at most %.3g A from its drivers and %.3g A to its loads, and char's input "
             "sources deliver at most %.4g pW in these states. " % (max_in, max_out, max_input_w * 1e12))
    if pin_w < 0.01 * least_tol:
        para += ("With gate tunnelling zero in the sky130 models (the architecture, section 2, fact 3), a load's "
                 "gates draw no current at DC, so the paper's mechanism, a node pulled off its rail by the gate "
                 "currents of the cells on it (II.C), has nothing to act on here. ")
    if exceeding:
        para += ("Decision: the effect exceeds the tolerance for %s, so a fanout correction enters `estimate` "
                 "for those cells and netlists." % ", ".join("%s %s" % (short(r["cell"]), r["netlist_kind"])
                                                             for r, s, b in exceeding))
    else:
        para += ("Decision: no correction for fanout enters `estimate`; the effect is %.3g of the tolerance at "
                 "most, and a correction enters only if it exceeds the tolerance (R5)." % top_big["of_tolerance"])
    L += [para]
    write_report(a.o, L)  # no machine path: the kit root reads $PDK_ROOT, paths under this checkout are relative


if __name__ == "__main__":
    guarded("report_fanout", main)
