#!/usr/bin/env python3
"""A whole-netlist deck of the mapping cells (architecture, section 2, fact 12) for the model tests and
the model-load benchmark: COUNT instances drawn with a fixed SEED, each input on a primary input or an
earlier instance's output, the primary inputs at 0 or vdd, one op. The cells are the kit SPICE's
subckts, which the deck includes as netlist.spice from its run folder. The deck's line for its device
models is MODELS, as given (the mark sileak replaces, or a .lib line)."""
import random
import re
import sys

CELLS = ["inv_1", "buf_1", "nand2_1", "nor2_1", "nand3_1", "nor3_1", "and2_1", "or2_1", "xor2_1", "xnor2_1",
         "a21oi_1", "o21ai_0", "mux2i_1", "a2111oi_0", "nor4_2", "inv_8"]
PG = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}


def ports(spice, cell):
    m = re.search(r"^\.subckt\s+sky130_fd_sc_hd__%s\s+([^\n]*)$" % re.escape(cell), spice, re.M | re.I)
    if not m:
        sys.exit("mapping_deck: the kit SPICE has no subckt sky130_fd_sc_hd__" + cell)
    return m.group(1).split()


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: mapping_deck.py KIT_SPICE SEED COUNT MODELS")
    spice = open(sys.argv[1]).read()
    seed, count, models = int(sys.argv[2]), int(sys.argv[3]), sys.argv[4]
    if count < 1:
        sys.exit("mapping_deck: COUNT must be at least 1")
    rng = random.Random(seed)
    pins = {c: ports(spice, c) for c in CELLS}
    inputs = ["pi%d" % i for i in range(16)]
    nets = list(inputs)
    lines = ["* mapping cells: %d instances, seed %d" % (count, seed), models, ".include netlist.spice",
             "vpwr vpwr 0 1.8", "vgnd vgnd 0 0"]
    for n in inputs:
        lines.append("v%s %s 0 %s" % (n, n, rng.choice(["0", "1.8"])))
    for k in range(count):
        cell = rng.choice(CELLS)
        out = "n%d" % k
        conn = []
        for p in pins[cell]:
            if p in PG:
                conn.append(PG[p])
            elif p in ("X", "Y"):
                conn.append(out)
            else:
                conn.append(rng.choice(nets[-64:] if len(nets) > 64 and rng.random() < 0.7 else nets))
        lines.append("x%d %s sky130_fd_sc_hd__%s" % (k, " ".join(conn), cell))
        nets.append(out)
    lines += [".control", "set numdgt=12", "op", "print i(vpwr) i(vgnd)",
              "print " + " ".join("v(n%d)" % k for k in range(0, count, max(1, count // 40))), ".endc", ".end"]
    print("\n".join(lines))


main()
