#!/usr/bin/env bash
# Usage: map_design.sh SILEAK CASE
set -u
sileak=$1
case_name=$2
w=build/unit-tests/cli/map_design/$case_name
rm -rf "$w"; mkdir -p "$w"
cases=tests/cases/yosys
iscas=tests/fixtures/iscas85
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
small=inv_1,buf_1,nand2_1,nor2_1,and2_1,a21oi_1,o21ai_0
fail() { echo "map_design $case_name: $*" >&2; exit 1; }

subset() {  # subset NAME CELLS
  "$sileak" subset "$kit" --cells "$2" -o "$w/$1.lib" > "$w/$1.subset.txt" 2>&1 ||
    { cat "$w/$1.subset.txt"; fail "sileak subset $2 failed"; }
}

# expect STATUS TEXT COMMAND...: the command's status and a line of its output holding TEXT
expect() {
  local want=$1 text=$2
  shift 2
  "$@" > "$w/said.txt" 2>&1
  local got=$?
  [ $got -eq "$want" ] || { cat "$w/said.txt"; fail "$*: exit $got, not $want"; }
  grep -qF -- "$text" "$w/said.txt" || { cat "$w/said.txt"; fail "$*: no line holds '$text'"; }
}

map() { bash yosys/map_design.sh "$@"; }
prove() { bash yosys/prove_mapped.sh "$@"; }
unwritten() {
  for f in "$1.v" "$1.json"; do [ ! -e "$f" ] || fail "$f was written"; done
  [ -s "$1.log" ] || [ "${2:-}" = nolog ] || fail "no log $1.log"
}

case $case_name in
  storage)
    subset small "$small"
    expect 2 "flip-flop \$procdff" map $cases/with_flop.v "$w/small.lib" "$w/flop"
    grep -qF "(\$dff) driving q at $cases/with_flop.v:4" "$w/said.txt" || { cat "$w/said.txt"; fail "the flip-flop is not named"; }
    unwritten "$w/flop"
    expect 2 "latch " map $cases/with_latch.v "$w/small.lib" "$w/latch"
    grep -qF "(\$dlatch) driving q at $cases/with_latch.v:3" "$w/said.txt" || { cat "$w/said.txt"; fail "the latch is not named"; }
    unwritten "$w/latch" ;;

  no_inverter)
    subset noinv nand2_1,and2_1,or2_1,buf_1
    expect 2 "REFUSED: $w/noinv.lib lacks an inverter, which abc -liberty needs" map $iscas/c17.v "$w/noinv.lib" "$w/c17"
    unwritten "$w/c17" ;;

  library_needs)
    subset least inv_1,buf_1,nand2_1
    expect 0 "PROVEN equal" map $iscas/c17.v "$w/least.lib" "$w/least"
    subset nobuf inv_1,nand2_1,nor2_1
    expect 2 "lacks a buffer," map $iscas/c17.v "$w/nobuf.lib" "$w/nobuf"
    subset notwo inv_1,buf_1,nand3_1
    expect 2 "lacks a cell of two inputs," map $iscas/c17.v "$w/notwo.lib" "$w/notwo"
    subset affine inv_1,buf_1,xor2_1
    expect 2 "lacks a cell beyond XOR, XNOR, NOT and buffer (AND cannot be built)" map $iscas/c17.v "$w/affine.lib" "$w/affine"
    subset affine_and inv_1,buf_1,xor2_1,and2_1
    expect 0 "PROVEN equal" map $iscas/c17.v "$w/affine_and.lib" "$w/affine_and" ;;

  c17_iverilog)
    command -v iverilog > /dev/null && command -v vvp > /dev/null || fail "iverilog and vvp are not on PATH"
    subset small "$small"
    expect 0 "PROVEN equal" map $iscas/c17.v "$w/small.lib" "$w/c17"
    [ -s "$w/c17.v" ] && [ -s "$w/c17.json" ] && [ -s "$w/c17.log" ] || fail "c17.v, c17.json or c17.log missing"
    # the cells as Verilog from their Liberty function strings
    python3 - "$w/small.lib" "$w/cells.v" <<'PY' || fail "the cells' functions could not be written as Verilog"
import re, sys
text = re.sub(r"/\*.*?\*/", "", open(sys.argv[1]).read(), flags=re.S)
out = open(sys.argv[2], "w")
for cell, body in re.findall(r'cell\s*\(\s*"?([\w]+)"?\s*\)\s*\{(.*?)\n    \}', text, flags=re.S):
    pins = re.findall(r'\n        pin\s*\(\s*"?(\w+)"?\s*\)\s*\{(.*?)\n        \}', body, flags=re.S)
    inputs = [p for p, b in pins if re.search(r'direction\s*:\s*"?input', b)]
    outputs = [(p, re.search(r'\bfunction\s*:\s*"([^"]*)"', b).group(1)) for p, b in pins
               if re.search(r'direction\s*:\s*"?output', b)]
    if len(outputs) != 1 or not inputs:
        sys.exit(f"{cell}: {len(inputs)} inputs, {len(outputs)} outputs")
    pin, function = outputs[0]
    if not re.fullmatch(r"[A-Za-z0-9_!&|() ]+", function):
        sys.exit(f"{cell}: function {function} uses more than ! & | and parentheses")
    ports = ", ".join([f"input {p}" for p in inputs] + [f"output {pin}"])
    out.write(f"module {cell} ({ports});\n  assign {pin} = {function.replace('!', '~')};\nendmodule\n")
PY
    grep -c '^module' "$w/cells.v" | grep -qx 7 || fail "cells.v holds no seven cells"
    cat > "$w/tb.v" <<'EOF'
module tb;
  reg [4:0] v;
  wire d22, d23, m22, m23;
  integer k, differ;
  c17_design reference (.N1(v[0]), .N2(v[1]), .N3(v[2]), .N6(v[3]), .N7(v[4]), .N22(d22), .N23(d23));
  c17_mapped netlist (.N1(v[0]), .N2(v[1]), .N3(v[2]), .N6(v[3]), .N7(v[4]), .N22(m22), .N23(m23));
  initial begin
    differ = 0;
    for (k = 0; k < 32; k = k + 1) begin
      v = k;
      #1;
      if ({d22, d23} !== {m22, m23} || ^{d22, d23, m22, m23} === 1'bx) differ = differ + 1;
    end
    $display("vectors 32 differ %0d", differ);
  end
endmodule
EOF
    simulate() {  # simulate NETLIST: the count of the 32 vectors on which NETLIST differs from c17
      sed 's/^module c17 *(/module c17_design(/' $iscas/c17.v > "$w/design.v"
      sed 's/^module c17 *(/module c17_mapped(/' "$1" > "$w/mapped.v"
      grep -q '^module c17_design' "$w/design.v" && grep -q '^module c17_mapped' "$w/mapped.v" || fail "c17 not renamed"
      iverilog -o "$w/tb.vvp" "$w/tb.v" "$w/design.v" "$w/mapped.v" "$w/cells.v" || fail "iverilog failed on $1"
      vvp -n "$w/tb.vvp" | sed -n 's/^vectors 32 differ \([0-9]*\)$/\1/p'
    }
    differ=$(simulate "$w/c17.v")
    [ "$differ" = 0 ] || fail "iverilog: the mapped c17 differs from c17 on '$differ' of 32 vectors"
    differ=$(simulate $cases/c17_swapped.v)
    [ -n "$differ" ] && [ "$differ" -gt 0 ] || fail "iverilog finds c17_swapped.v equal to c17 ('$differ')" ;;

  swapped)
    subset small "$small"
    expect 0 "PROVEN equal" prove $iscas/c17.v "$w/small.lib" $cases/c17_mapped.v "$w/right.log"
    expect 1 "NOT EQUAL at N1=" prove $iscas/c17.v "$w/small.lib" $cases/c17_swapped.v "$w/swapped.log"
    grep -qE "outputs that differ: N2[23] \(design [01], netlist [01]\)" "$w/said.txt" || { cat "$w/said.txt"; fail "no output named"; }
    grep -qF "NOT EQUAL at N1=" "$w/swapped.log" || fail "the log does not name the vector" ;;

  undecided)
    subset small "$small"
    SILEAK_PROOF_CONFLICTS=1 expect 0 "UNDECIDED, equal on 1000 vectors of seed 1 (not proven)" \
      map $iscas/c432.v "$w/small.lib" "$w/c432"
    grep -q "undecided" "$w/c432.log" || fail "c432.log does not say undecided"
    [ -s "$w/c432.v" ] && [ -s "$w/c432.json" ] || fail "c432.v or c432.json missing"
    expect 0 "PROVEN equal" map $iscas/c432.v "$w/small.lib" "$w/c432_full"
    SILEAK_PROOF_CONFLICTS=1 expect 1 "NOT EQUAL (found by simulation after an undecided proof)" \
      prove $iscas/c432.v "$w/small.lib" $cases/c432_swapped.v "$w/swapped1.log"
    grep -q "^prove_mapped: NOT EQUAL on vector [0-9]* of 1000 (seed 1): N1=" "$w/said.txt" || fail "no vector named"
    expect 1 "NOT EQUAL at N1=" prove $iscas/c432.v "$w/small.lib" $cases/c432_swapped.v "$w/swapped.log"
    SILEAK_PROOF_CONFLICTS=0 expect 2 "is no positive whole number" prove $iscas/c17.v "$w/small.lib" $cases/c17_mapped.v "$w/zero.log"
    SILEAK_PROOF_CONFLICTS=1e3 expect 2 "is no positive whole number" prove $iscas/c17.v "$w/small.lib" $cases/c17_mapped.v "$w/e.log" ;;

  missing)
    subset small "$small"
    sed '$ d' "$w/small.lib" > "$w/garbled.lib"
    expect 2 "REFUSED: no readable file $w/none.v" map "$w/none.v" "$w/small.lib" "$w/none"
    unwritten "$w/none"
    expect 2 "REFUSED: no readable file $w/nokit.lib" map $iscas/c17.v "$w/nokit.lib" "$w/nokit"
    unwritten "$w/nokit"
    expect 2 "REFUSED: Yosys cannot read $w/garbled.lib as Liberty" map $iscas/c17.v "$w/garbled.lib" "$w/garbled"
    unwritten "$w/garbled"
    expect 2 "usage: bash yosys/map_design.sh" map $iscas/c17.v "$w/small.lib"
    expect 2 "REFUSED: no readable file $w/none.v" prove $iscas/c17.v "$w/small.lib" "$w/none.v" "$w/prove.log"
    expect 2 "usage: bash yosys/prove_mapped.sh" prove $iscas/c17.v "$w/small.lib" $cases/c17_mapped.v ;;

  iscas85)
    subset small "$small"
    expect 0 "c17" bash yosys/map_iscas85.sh "$w/small.lib" "$w/out" c17
    grep -qE '^c17 +6 +5 +proven +[0-9.]+$' "$w/said.txt" || { cat "$w/said.txt"; fail "no line for c17"; }
    [ -s "$w/out/c17.v" ] && [ -s "$w/out/c17.json" ] && [ -s "$w/out/c17.log" ] || fail "out/c17.{v,json,log} missing"
    expect 1 "c0       FAILED: no circuit c0" bash yosys/map_iscas85.sh "$w/small.lib" "$w/out" c0 c17
    grep -qE '^c17 +6 +5 +proven' "$w/said.txt" || fail "c17 was not mapped after c0"
    expect 1 "c17      FAILED (exit 2)" bash yosys/map_iscas85.sh "$w/nokit.lib" "$w/out" c17 ;;

  netlist_check)
    python3 - "$w" <<'PY' || fail "the JSON inputs could not be written"
import json, sys
w = sys.argv[1]
ports = {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
         "y": {"direction": "output", "bits": [4]}}
def side(cells, y=4):
    p = dict(ports, y={"direction": "output", "bits": [y]})
    return {"ports": p, "cells": cells, "netnames": {}}
AND = {"g": {"type": "$_AND_", "connections": {"A": [2], "B": [3], "Y": [4]}}}
def write(name, gold, gate):
    json.dump({"modules": {"gold": gold, "gate": gate}}, open(f"{w}/{name}.json", "w"))
write("and_buffer", side(AND), side({}, y=2))
write("buffer_and", side({}, y=2), side(AND))
write("loop", side({"g": {"type": "$_AND_", "connections": {"A": [2], "B": [4], "Y": [4]}}}), side({}, y=2))
write("undriven", side({}, y=9), side({}, y=2))
write("latch", side({"l": {"type": "$_DLATCH_P_", "connections": {"E": [2], "D": [3], "Q": [4]}}}), side({}, y=2))
PY
    nc() { python3 yosys/netlist_check.py "$@"; }
    # a = 1, b = 0 is the only input where a & b and a differ, in either order of the sides
    expect 1 "outputs that differ: y (design 1, netlist 0)" nc simulate "$w/buffer_and.json" 1000 1
    grep -qE "NOT EQUAL on vector [0-9]+ of 1000 \(seed 1\): a=1 b=0$" "$w/said.txt" || { cat "$w/said.txt"; fail "wrong vector"; }
    expect 1 "outputs that differ: y (design 0, netlist 1)" nc simulate "$w/and_buffer.json" 1000 1
    grep -qE "NOT EQUAL on vector [0-9]+ of 1000 \(seed 1\): a=1 b=0$" "$w/said.txt" || { cat "$w/said.txt"; fail "wrong vector"; }
    printf 'in_a@0=1\nin_b@0=1\n' > "$w/same.cex"
    expect 3 "gives equal outputs" nc vector "$w/and_buffer.json" "$w/same.cex"
    printf 'in_a@0=1\nin_b@0=0\n' > "$w/differ.cex"
    expect 1 "NOT EQUAL at a=1 b=0" nc vector "$w/and_buffer.json" "$w/differ.cex"
    printf 'in_a@0=1\n' > "$w/short.cex"
    expect 3 "gives no value for b" nc vector "$w/and_buffer.json" "$w/short.cex"
    expect 3 "holds a combinational loop" nc simulate "$w/loop.json" 10 1
    expect 3 "has no driver" nc simulate "$w/undriven.json" 10 1
    expect 3 "not an AND or NOT gate" nc simulate "$w/latch.json" 10 1
    printf '{"modules": {' > "$w/garbled.json"
    expect 3 "no Yosys JSON netlist" nc simulate "$w/garbled.json" 10 1
    expect 3 "no Yosys JSON netlist" nc simulate "$w/none.json" 10 1
    expect 3 "usage: netlist_check.py" nc simulate "$w/and_buffer.json" 10 ;;

  *)
    fail "no such case" ;;
esac
echo "map_design $case_name: ok"
