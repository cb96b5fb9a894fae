#!/usr/bin/env python3
"""Writes reports/map.md: the mapping library's dominant states at 125 C on both netlists, its 25 C corners
against the kit's tt_025C_1v80 (P2), and the cells that abc used in each mapped ISCAS85 circuit."""
import argparse
import bisect
import csv
import math
import os
import re
import statistics
import tempfile

from report_common import (build_text, check_binary, check_out, guarded, load_json, pw, refuse, short, sileak_build,
                           sileak_diff, write_report)

PROG = "report_map"
KIT = "sky130_fd_sc_hd__tt_025C_1v80"
CORNER = "tt_025C_1v80"
DOMINANT_AT = 125.0
CSV_HEADER = ["kind", "cell", "when_or_pin", "A", "B", "ratio"]
# half decades of log10(sileak / kit) from -3 to 3, and one open bin at each end
EDGES = [k / 2 for k in range(-6, 7)]


def fail(message):
    refuse(PROG, message)


def load_char(folder):
    path = os.path.join(folder, "char_results.json")
    run = load_json(PROG, path, ("command", "netlist_kind", "models", "failed", "cells", "libraries"),
                    "a char_results.json of sileak char")
    if run["failed"]:
        fail("%s: cells failed in that run: %s" % (path, ", ".join(f["cell"] for f in run["failed"])))
    if not run["cells"]:
        fail("%s holds no cells" % path)
    return path, run


def library_file(folder, run, corner):
    """The library of the run at corner, a file in the run's folder."""
    names = [os.path.basename(l) for l in run["libraries"] if l.endswith("__%s.lib" % corner)]
    if len(names) != 1:
        fail("%s lists %d libraries at %s, not one" % (os.path.join(folder, "char_results.json"), len(names), corner))
    return os.path.join(folder, names[0])


# dominant states

def dominant(path, run, cell):
    """char's lowest- and highest-leakage state at 125 C, held against the cell's states there."""
    found = [d for d in run["cells"][cell]["dominant"] if d["temp"] == DOMINANT_AT]
    if len(found) != 1:
        fail("%s: %s has %d dominant entries at %g C, not one" % (path, cell, len(found), DOMINANT_AT))
    d = found[0]
    states = [(s["when"], s["power_w"]) for s in run["cells"][cell]["states"] if s["temp"] == DOMINANT_AT]
    if not states:
        fail("%s: %s has no states at %g C" % (path, cell, DOMINANT_AT))
    power = dict(states)
    for side, pick in (("lowest", min), ("highest", max)):
        when, value = pick(states, key=lambda s: s[1])
        if d[side] not in power or power[d[side]] != d[side + "_w"] or d[side + "_w"] != value:
            fail("%s: %s at %g C: the dominant list names %s (%s pW) the %s state, but the cell's states give %s "
                 "(%s pW)" % (path, cell, DOMINANT_AT, d[side], pw(d[side + "_w"]), side, when, pw(value)))
    return d


# the kit at 25 C

def kit_ratios(csv_path, lib, kit, cells):
    """sileak/kit per leakage_power state of each cell, from the CSV of `sileak diff LIB KIT`."""
    with open(csv_path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != CSV_HEADER:
        fail("the CSV of sileak diff %s %s does not begin with %s" % (lib, kit, ",".join(CSV_HEADER)))
    ratios, compared = {}, set()
    for row in rows[1:]:
        kind, cell, when, a, b, ratio = row
        if kind == "cell_leakage_power":
            compared.add(cell)
        if kind != "leakage_power":
            continue
        # the median over a part of a cell's states is no P2 figure
        if not a or not b:
            fail("%s against %s: %s state %s is only in %s" % (lib, kit, cell, when or "(no when)",
                                                               "sileak's library" if a else "the kit"))
        r = float(ratio)
        if not r >= 0:
            fail("%s against %s: %s state %s has the ratio %s" % (lib, kit, cell, when, ratio))
        ratios.setdefault(cell, []).append(r)
    if compared != set(cells):
        missing = sorted(set(cells) - compared)
        fail("%s against %s: %s" % (lib, kit, "%s not in the kit" % ", ".join(missing) if missing else
                                    "cells that char did not characterise: %s" % ", ".join(sorted(compared - set(cells)))))
    for cell in cells:
        if cell not in ratios:
            fail("%s against %s: %s has no leakage_power states" % (lib, kit, cell))
    return ratios


def ratio_bin(ratio):
    """0 below 10^-3, len(EDGES) at 10^3 and above; an edge belongs to the bin above it."""
    if ratio == 0:
        return 0
    return bisect.bisect_right(EDGES, math.log10(ratio))


def bin_label(k):
    if k == 0:
        return "< %.1f" % EDGES[0]
    if k == len(EDGES):
        return ">= %.1f" % EDGES[-1]
    return "[%.1f, %.1f)" % (EDGES[k - 1], EDGES[k])


# mapped circuits

def natural(name):
    """c17 before c432 before c1355"""
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def is_blackbox(module):
    return "1" in str(module.get("attributes", {}).get("blackbox", "0"))


def circuit_counts(path, lib, library_cells):
    """The creator of the netlist and each cell type's count in its one circuit module."""
    d = load_json(PROG, path, ("creator", "modules"), "a netlist written by Yosys' write_json")
    if not str(d["creator"]).startswith("Yosys"):
        fail("%s was written by %s, not by Yosys" % (path, d["creator"]))
    circuits = [m for m in d["modules"].values() if not is_blackbox(m)]
    if len(circuits) != 1:
        fail("%s holds %d modules that are not library cells; a mapped circuit is one flat module" % (path, len(circuits)))
    counts = {}
    for name, c in circuits[0]["cells"].items():
        if c["type"] not in library_cells:
            fail("%s: cell %s is a %s, which %s does not hold" % (path, name, c["type"], lib))
        counts[c["type"]] = counts.get(c["type"], 0) + 1
    if not counts:
        fail("%s holds no cells" % path)
    return d["creator"], counts


def mapped_onto(lib, runs):
    """The char run whose folder holds lib as one of its libraries."""
    for folder, (path, run) in runs:
        if os.path.realpath(os.path.dirname(lib)) == os.path.realpath(folder) and \
                os.path.basename(lib) in [os.path.basename(l) for l in run["libraries"]]:
            return run
    fail("%s is not one of the libraries of %s" % (lib, " or ".join(folder for folder, _ in runs)))


def circuits_section(lib, folder, runs):
    run = mapped_onto(lib, runs)
    try:
        names = sorted((f[:-len(".json")] for f in os.listdir(folder) if f.endswith(".json")), key=natural)
    except OSError as e:
        fail("cannot read %s: %s" % (folder, e.strerror or e))
    if not names:
        fail("%s holds no CIRCUIT.json" % folder)
    creators, counts = {}, {}
    for name in names:
        creator, counts[name] = circuit_counts(os.path.join(folder, name + ".json"), lib, run["cells"])
        creators.setdefault(creator, []).append(name)
    library = os.path.basename(lib)[:-len(".lib")]
    L = ["## ISCAS85 circuits on %s" % library, "",
         "The cells in each circuit that abc chose from %s. The netlists are %s/CIRCUIT.json," % (lib, folder),
         "written by %s as `bash yosys/map_iscas85.sh %s %s %s` makes them." % (
             "; ".join("%s (%s)" % (c, ", ".join(n)) if len(creators) > 1 else c for c, n in creators.items()),
             lib, folder, " ".join(names)), "",
         "| cell | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for cell in run["cells"]:
        L.append("| %s | %s |" % (short(cell), " | ".join(str(counts[n].get(cell, 0)) for n in names)))
    L += ["| kinds | %s |" % " | ".join(str(len(counts[n])) for n in names),
          "| cells | %s |" % " | ".join(str(sum(counts[n].values())) for n in names), ""]
    return L


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", required=True, help="the report to write")
    ap.add_argument("--note", default="", help="which run made the inputs")
    ap.add_argument("--kit", default=KIT, help="the kit's library at %s, a file or a kit corner name" % CORNER)
    ap.add_argument("--sileak", default="build/sileak", help="the sileak that runs the diffs")
    ap.add_argument("--circuits", nargs=2, action="append", required=True, metavar=("LIBERTY", "DIR"),
                    help="DIR/CIRCUIT.json mapped onto LIBERTY, one of the char runs' libraries")
    ap.add_argument("plain", help="the char run of the plain netlist")
    ap.add_argument("extracted", help="the char run of the extracted netlist")
    a = ap.parse_args()
    check_out(PROG, a.o)
    runs = [(a.plain, load_char(a.plain)), (a.extracted, load_char(a.extracted))]
    build = sileak_build(PROG, [r for _, r in runs])
    cells = list(runs[0][1][1]["cells"])
    if list(runs[1][1][1]["cells"]) != cells:
        fail("%s and %s hold different cells" % (runs[0][1][0], runs[1][1][0]))
    kinds = [run["netlist_kind"] for _, (_, run) in runs]
    if kinds[0] == kinds[1]:
        fail("%s and %s are both runs of the %s netlist" % (runs[0][1][0], runs[1][1][0], kinds[0]))
    check_binary(PROG, a.sileak, build)

    note = (", " + a.note) if a.note else ""
    L = ["# The mapping library: dominant states, the kit at 25 C and the ISCAS85 circuits", "",
         "Generated by scripts/report_map.py; do not edit by hand. The libraries were written by %s%s:" % (
             build_text(build), note), ""]
    for _, (path, run) in runs:
        m = run["models"]
        L.append("- %s: `%s`, device models %s section %s (include tree SHA-256 %s)" % (
            run["netlist_kind"], run["command"], m["lib"], m["section"], m["sha256"][:16]))
    L.append("")

    L += ["## Dominant states at %g C" % DOMINANT_AT, "",
          "The lowest- and the highest-leakage state of each cell (P4) as char lists them, each checked against",
          "the cell's states at that temperature.", "",
          "| cell | netlist | lowest | pW | highest | pW | highest / lowest |", "|---|---|---|---|---|---|---|"]
    for cell in cells:
        for _, (path, run) in runs:
            d = dominant(path, run, cell)
            L.append("| %s | %s | %s | %s | %s | %s | %.3g |" % (
                short(cell), run["netlist_kind"], d["lowest"], pw(d["lowest_w"]), d["highest"], pw(d["highest_w"]),
                d["highest_w"] / d["lowest_w"]))
    L.append("")

    ratios, commands = {}, []
    with tempfile.TemporaryDirectory() as tmp:
        for folder, (path, run) in runs:
            lib = library_file(folder, run, CORNER)
            csv_path = os.path.join(tmp, "diff.csv")
            cmd, text = sileak_diff(PROG, a.sileak, lib, a.kit, csv_path)
            first = text.splitlines()[0] if text else ""
            if not first.endswith(": same corner"):
                fail("%s and %s are not at one corner: %s" % (lib, a.kit, first))
            commands.append(" ".join(cmd[:4] + ["--csv", "FILE"]))
            ratios[run["netlist_kind"]] = kit_ratios(csv_path, lib, a.kit, cells)
    rows = [(cell, kind, ratios[kind][cell]) for cell in cells for kind in kinds]
    bins = [[ratio_bin(r) for r in values] for _, _, values in rows]
    low, high = min(min(b) for b in bins), max(max(b) for b in bins)
    L += ["## P2: sileak against the kit at 25 C", "",
          "Each netlist's %s library is compared with the kit's by one of the commands below, and the table is" % CORNER,
          "read from its CSV.", ""]
    L += ["    " + c for c in commands]
    L += ["", "A state of sileak is matched to the kit's by its `when` condition. The median is that of sileak/kit",
          "over the cell's leakage_power states. The histogram counts the states in half-decade bins of",
          "log10(sileak/kit), and a state on an edge counts in the bin above it. These figures are printed for the",
          "reader; nothing in sileak is fitted or tuned toward the kit's tables (the architecture, section 2, fact 7).",
          "", "| cell | netlist | states | median sileak/kit | " + " | ".join(bin_label(k) for k in range(low, high + 1)) + " |",
          "|---|---|---|---|" + "---|" * (high - low + 1)]
    for (cell, kind, values), b in zip(rows, bins):
        L.append("| %s | %s | %d | %.3g | %s |" % (short(cell), kind, len(values), statistics.median(values),
                                                  " | ".join(str(b.count(k)) for k in range(low, high + 1))))
    L.append("")

    for lib, folder in a.circuits:
        L += circuits_section(lib, folder, runs)
    write_report(a.o, L)


if __name__ == "__main__":
    guarded(PROG, main)
