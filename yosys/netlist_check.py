#!/usr/bin/env python3
import json
import os
import random
import re
import sys

NOT_EQUAL = 1
REFUSED = 2
FAILED = 3

STORAGE = re.compile(r"^\$(_?(FF|DFF|DFFE|ADFF|ADFFE|ALDFF|ALDFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|DLATCH|ADLATCH|"
                     r"DLATCHSR|SR)(_|$)|mem)", re.IGNORECASE)
LATCH = re.compile(r"dlatch|^\$_?sr(_|$)", re.IGNORECASE)


def say(*lines):
    for line in lines:
        print(line)


def stop(status, *lines):
    say(*lines)
    sys.exit(status)


def modules_of(path):
    try:
        with open(path) as f:
            return json.load(f)["modules"]
    except (OSError, ValueError, KeyError) as e:
        stop(FAILED, f"{path}: no Yosys JSON netlist ({e})")


def module_named(modules, name, path):
    if name not in modules:
        stop(FAILED, f"{path} holds no module {name}")
    return modules[name]


def bit_names(module):
    # public names first, so a net is named as the design names it
    names = {}
    for name, net in sorted(module.get("netnames", {}).items(), key=lambda kv: (kv[1].get("hide_name", 0), "." in kv[0], kv[0])):
        width = len(net["bits"])
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if width == 1 else f"{name}[{i}]"
    return names


def ports(module, direction):
    found = []
    for name, port in module["ports"].items():
        if port["direction"] == direction:
            width = len(port["bits"])
            for i, bit in enumerate(port["bits"]):
                found.append((name if width == 1 else f"{name}[{i}]", bit))
    return found


class Aig:
    def __init__(self, module, label):
        self.label = label
        self.inputs = ports(module, "input")
        self.outputs = ports(module, "output")
        if any(p["direction"] == "inout" for p in module["ports"].values()):
            raise ValueError(f"{label} has an inout port")
        self.driver = {}
        for name, cell in module.get("cells", {}).items():
            kind = cell["type"]
            if kind == "$scopeinfo":
                continue
            pins = cell["connections"]
            if kind == "$_AND_":
                gate = ("and", pins["A"][0], pins["B"][0])
            elif kind == "$_NOT_":
                gate = ("not", pins["A"][0])
            else:
                raise ValueError(f"{label} holds cell {name} of type {kind}, not an AND or NOT gate")
            if pins["Y"][0] in self.driver:
                raise ValueError(f"{label}: net {pins['Y'][0]} has two drivers")
            self.driver[pins["Y"][0]] = gate
        self.order = self._order()

    def _order(self):
        known = {"0", "1"} | {bit for _, bit in self.inputs}
        for bit in [b for gate in self.driver.values() for b in gate[1:]] + [b for _, b in self.outputs]:
            if bit not in known and bit not in self.driver:
                raise ValueError(f"{self.label}: net {bit} has no driver (an undefined or undriven bit)")
        users = {}
        waiting = {}
        for bit, gate in self.driver.items():
            inner = [b for b in gate[1:] if b in self.driver]
            waiting[bit] = len(inner)
            for b in inner:
                users.setdefault(b, []).append(bit)
        ready = [bit for bit, n in waiting.items() if n == 0]
        order = []
        while ready:
            bit = ready.pop()
            order.append(bit)
            for user in users.get(bit, []):
                waiting[user] -= 1
                if waiting[user] == 0:
                    ready.append(user)
        if len(order) != len(self.driver):
            raise ValueError(f"{self.label} holds a combinational loop")
        return order

    def evaluate(self, given, mask):
        value = {"0": 0, "1": mask}
        for name, bit in self.inputs:
            value[bit] = given[name] & mask
        for bit in self.order:
            gate = self.driver[bit]
            if gate[0] == "and":
                value[bit] = value[gate[1]] & value[gate[2]]
            else:
                value[bit] = ~value[gate[1]] & mask
        return {name: value[bit] for name, bit in self.outputs}


def aig(module, label):
    try:
        return Aig(module, label)
    except ValueError as e:
        stop(FAILED, str(e))


# the design's top

def top(design_json, design_file):
    modules = modules_of(design_json)
    own = sorted(name for name, m in modules.items() if not int(m.get("attributes", {}).get("blackbox", "0") or 0))
    stem = os.path.splitext(os.path.basename(design_file))[0]
    if stem in own:
        print(stem)
    elif len(own) == 1:
        print(own[0])
    elif not own:
        stop(REFUSED, f"REFUSED: {design_file} defines no module")
    else:
        stop(REFUSED, f"REFUSED: {design_file} defines {len(own)} modules ({', '.join(own)}) and none is named {stem}; "
                      "the top must be the one module or the module named like the file")


# library cells for abc

def truth_table(cell, name):
    gates = aig(cell, name)
    n = len(gates.inputs)
    rows = 1 << n
    mask = (1 << rows) - 1
    given = {}
    for k, (pin, _) in enumerate(gates.inputs):
        given[pin] = sum(1 << row for row in range(rows) if row >> k & 1)
    (_, table), = gates.evaluate(given, mask).items()
    return n, table


def usable_cells(modules):
    cells = {}
    for name, cell in sorted(modules.items()):
        outs = ports(cell, "output")
        ins = ports(cell, "input")
        kinds = {c["type"] for c in cell.get("cells", {}).values()} - {"$scopeinfo"}
        if len(outs) != 1 or not ins or len(ins) > 8 or not kinds <= {"$_AND_", "$_NOT_"}:
            continue
        if any(p["direction"] == "inout" for p in cell["ports"].values()):
            continue
        cells[name] = truth_table(cell, name)
    return cells


def affine(n, table):
    f = [table >> row & 1 for row in range(1 << n)]
    return all(f[x ^ y] == f[x] ^ f[y] ^ f[0] for x in range(1 << n) for y in range(1 << n))


def library(library_json, liberty):
    modules = modules_of(library_json)
    cells = usable_cells(modules)
    classes = {(n, t) for n, t in cells.values()}
    inverters = [c for c, (n, t) in cells.items() if (n, t) == (1, 0b01)]
    buffers = [c for c, (n, t) in cells.items() if (n, t) == (1, 0b10)]
    two_input = [c for c, (n, t) in cells.items() if n == 2]
    say(f"library {liberty}: {len(modules)} cells, {len(cells)} of one output without storage, "
        f"{len(classes)} cell classes; inverter {inverters[0] if inverters else 'none'}, "
        f"buffer {buffers[0] if buffers else 'none'}, two-input cells {len(two_input)}")
    lacks = []
    if not inverters:
        lacks.append("an inverter")
    if not buffers:
        lacks.append("a buffer")
    if not two_input:
        lacks.append("a cell of two inputs")
    # given an inverter and a two-input cell, only a library of affine cells cannot build AND (Post)
    if cells and all(affine(n, t) for n, t in cells.values()):
        lacks.append("a cell beyond XOR, XNOR, NOT and buffer (AND cannot be built)")
    if lacks:
        stop(REFUSED, f"REFUSED: {liberty} lacks {' and '.join(lacks)}, which abc -liberty needs in every library")


# storage cells

def storage(flat_json, top_name):
    module = module_named(modules_of(flat_json), top_name, flat_json)
    names = bit_names(module)
    found = []
    for name, cell in sorted(module.get("cells", {}).items()):
        kind = cell["type"]
        if not STORAGE.match(kind):
            continue
        what = "memory" if "mem" in kind.lower() else "latch" if LATCH.search(kind) else "flip-flop"
        driven = [names.get(b, str(b)) for pin in ("Q", "RD_DATA") for b in cell["connections"].get(pin, [])]
        src = cell.get("attributes", {}).get("src", "")
        found.append(f"{what} {name} ({kind}) driving {', '.join(driven) or 'nothing'}" + (f" at {src}" if src else ""))
    if found:
        stop(REFUSED, f"REFUSED: {top_name} holds {len(found)} storage cell{'s' if len(found) > 1 else ''}, "
                      "and flip-flops, latches and memories are not mapped (no dfflibmap):", *[f"  {line}" for line in found])


# cells of the mapped netlist

def mapped(mapped_json, library_json, top_name):
    module = module_named(modules_of(mapped_json), top_name, mapped_json)
    allowed = usable_cells(modules_of(library_json))
    names = bit_names(module)
    kinds = {}
    unmapped = {}
    foreign = {}
    for name, cell in sorted(module.get("cells", {}).items()):
        kind = cell["type"]
        if kind == "$scopeinfo":
            continue
        if kind in allowed:
            kinds.setdefault(kind, []).append(name)
            continue
        driven = [names.get(b, str(b)) for pin, d in cell.get("port_directions", {}).items() if d == "output"
                  for b in cell["connections"].get(pin, [])]
        bucket = unmapped if kind.startswith("$") else foreign
        bucket.setdefault(kind, []).append(f"{name} driving {', '.join(driven)}" if driven else name)
    bad = []
    for what, group in (("left unmapped", unmapped), ("not a usable cell of the library", foreign)):
        for kind, names in sorted(group.items()):
            bad.append(f"  {kind} x{len(names)} ({what}): {', '.join(names[:5])}{' ...' if len(names) > 5 else ''}")
    if bad:
        stop(REFUSED, f"REFUSED: the netlist mapped from {top_name} holds cells that are not the library's:", *bad)
    if not kinds:
        stop(FAILED, f"the netlist mapped from {top_name} holds no cell")
    count = sum(len(v) for v in kinds.values())
    say(f"MAPPED {top_name}: {count} cells of {len(kinds)} kinds: "
          + ", ".join(f"{k} {len(v)}" for k, v in sorted(kinds.items())))


# both sides of the proof

def sides(sides_json):
    modules = modules_of(sides_json)
    gold = aig(module_named(modules, "gold", sides_json), "the design")
    gate = aig(module_named(modules, "gate", sides_json), "the netlist")
    return gold, gate


def same_ports(sides_json):
    gold, gate = sides(sides_json)
    differ = []
    for what, a, b in (("inputs", gold.inputs, gate.inputs), ("outputs", gold.outputs, gate.outputs)):
        a = {n for n, _ in a}
        b = {n for n, _ in b}
        if a - b:
            differ.append(f"{what} of the design missing in the netlist: {' '.join(sorted(a - b))}")
        if b - a:
            differ.append(f"{what} of the netlist missing in the design: {' '.join(sorted(b - a))}")
    if differ:
        stop(NOT_EQUAL, "NOT EQUAL: the ports differ", *[f"  {line}" for line in differ])


def compare(gold, gate, given, mask):
    a = gold.evaluate(given, mask)
    b = gate.evaluate(given, mask)
    return a, b, {name: a[name] ^ b[name] for name in a}


def describe(gold, given, a, b, differ, k):
    vector = " ".join(f"{name}={given[name] >> k & 1}" for name, _ in gold.inputs)
    outputs = ", ".join(f"{name} (design {a[name] >> k & 1}, netlist {b[name] >> k & 1})"
                        for name in sorted(differ) if differ[name] >> k & 1)
    return vector, outputs


def simulate(sides_json, vectors, seed):
    gold, gate = sides(sides_json)
    rng = random.Random(seed)
    mask = (1 << vectors) - 1
    given = {name: rng.getrandbits(vectors) for name, _ in gold.inputs}
    a, b, differ = compare(gold, gate, given, mask)
    seen = 0
    for word in differ.values():
        seen |= word
    if seen:
        k = (seen & -seen).bit_length() - 1
        vector, outputs = describe(gold, given, a, b, differ, k)
        stop(NOT_EQUAL, f"NOT EQUAL on vector {k} of {vectors} (seed {seed}): {vector}", f"  outputs that differ: {outputs}")
    say(f"equal on {vectors} vectors of seed {seed}")


def vector(sides_json, cex):
    gold, gate = sides(sides_json)
    given = {}
    try:
        with open(cex) as f:
            for line in f:
                found = re.match(r"^in_(\S+)@0=([01])$", line.strip())
                if found:
                    given[found.group(1)] = int(found.group(2))
    except OSError as e:
        stop(FAILED, f"no counterexample from ABC: {e}")
    missing = [name for name, _ in gold.inputs if name not in given]
    if missing:
        stop(FAILED, f"ABC's counterexample {cex} gives no value for {' '.join(missing)}")
    a, b, differ = compare(gold, gate, given, 1)
    if not any(differ.values()):
        stop(FAILED, "ABC's counterexample gives equal outputs when the two sides are evaluated, so there is no verdict")
    vector, outputs = describe(gold, given, a, b, differ, 0)
    stop(NOT_EQUAL, f"NOT EQUAL at {vector}", f"  outputs that differ: {outputs}")


COMMANDS = {
    "top": (top, 2),
    "library": (library, 2),
    "storage": (storage, 2),
    "mapped": (mapped, 3),
    "ports": (same_ports, 1),
    "simulate": (simulate, 3),
    "vector": (vector, 2),
}

if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in COMMANDS or len(sys.argv) != COMMANDS[sys.argv[1]][1] + 2:
        stop(FAILED, "usage: netlist_check.py " + " | ".join(COMMANDS) + " ARGS...")
    command, _ = COMMANDS[sys.argv[1]]
    args = sys.argv[2:]
    # a crash exits 3, never 1, which the callers read as not equal
    try:
        if command is simulate:
            args = [args[0], int(args[1]), int(args[2])]
        command(*args)
    except Exception as e:
        stop(FAILED, f"netlist_check.py {sys.argv[1]} stopped: {type(e).__name__}: {e}")
