#!/usr/bin/env bash
# Usage: estimate_spice.sh SILEAK within|miss|failed
#   within: c17 mapped onto the plain map library, one vector at 125 C, within N1's bound (exit 0)
#   miss:   c17 of nand2_1 against a copy of the 125 C library with nand2_1's values times 1.06 (exit 1)
#   failed: a stub ngspice whose every run stops with an error line (exit 3, no JSON)
#   dr25:   a disabled ebufn_2 beside buf_1 on the net of inv_1 and nand2_1, at both holder levels, 125 C
set -u
sileak=$1 mode=$2
w=build/unit-tests/cli/estimate_spice_$mode
rm -rf "$w"; mkdir -p "$w"
fail() { echo "estimate_spice $mode: $*" >&2; exit 1; }
lib25=build/lib/map_plain/sileak_sky130_fd_sc_hd_map_plain__tt_025C_1v80.lib
lib125=build/lib/map_plain/sileak_sky130_fd_sc_hd_map_plain__tt_125C_1v80.lib
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for f in "$lib25" "$lib125" "$kit_spice"; do
  [ -f "$f" ] || fail "no $f (the flow, scripts/flow.sh, writes the map library)"
done
command -v python3 > /dev/null || fail "python3 is not on PATH"

case $mode in
  within)
    bash yosys/map_design.sh tests/fixtures/iscas85/c17.v "$lib25" "$w/c17" > "$w/map.txt" 2>&1 ||
      { cat "$w/map.txt"; fail "map_design.sh failed"; }
    "$sileak" estimate "$w/c17.json" --lib "$lib125" --vector 10110 --spice --netlist "$kit_spice" \
      --cache build/simcache --json "$w/estimate.json" > "$w/out.txt" 2> "$w/err.txt"
    got=$?
    cat "$w/out.txt" "$w/err.txt"
    [ "$got" = 0 ] || fail "exit $got, not 0"
    grep -q '^10110 .* within$' "$w/out.txt" || fail "no line of vector 10110 within the bound"
    python3 - "$w/estimate.json" <<'PY' || fail "the JSON lacks the whole netlist's values"
import json, sys
v = json.load(open(sys.argv[1]))["vectors"][0]
assert v["vector"] == "10110" and v["n1"] == "within", v
assert v["spice_w"] > 0 and abs(v["total_w"] - v["spice_w"]) <= 0.05 * v["spice_w"], v
assert abs(v["kcl_a"]) * 1.8 <= v["checks"]["bound_w"], v
assert all(v["checks"][k] is True for k in ("finite", "not_negative", "gmin_independent", "kcl")), v
PY
    ;;
  miss)
    python3 - "$lib125" "$w/scaled.lib" <<'PY' || fail "cannot write the scaled library"
import re, sys
text = open(sys.argv[1]).read()
start = text.index('cell ("sky130_fd_sc_hd__nand2_1")')
end = text.index('\n    cell (', start + 1)
cell = re.sub(r"(value : )([0-9.eE+-]+);", lambda m: "%s%.10g;" % (m.group(1), float(m.group(2)) * 1.06),
              text[start:end])
cell = re.sub(r"(cell_leakage_power : )([0-9.eE+-]+);", lambda m: "%s%.10g;" % (m.group(1), float(m.group(2)) * 1.06), cell)
assert cell != text[start:end]
open(sys.argv[2], "w").write(text[:start] + cell + text[end:])
PY
    "$sileak" estimate tests/cases/estimate/c17_nand2.json --lib "$w/scaled.lib" --vector 10110 --spice --netlist "$kit_spice" \
      --cache build/simcache --json "$w/estimate.json" > "$w/out.txt" 2> "$w/err.txt"
    got=$?
    cat "$w/out.txt" "$w/err.txt"
    [ "$got" = 1 ] || fail "exit $got, not 1"
    grep -q '^10110 .*+6.00 % .* MISS$' "$w/out.txt" || fail "no line of vector 10110 at +6.00 % marked MISS"
    grep -q 'vector 10110 misses N1.s bound' "$w/err.txt" || fail "stderr names no vector"
    [ -f "$w/estimate.json" ] || fail "no JSON of the miss"
    ;;
  failed)
    mkdir -p "$w/stub"
    cat > "$w/stub/ngspice" <<'STUB'
#!/bin/sh
if [ "$1" = -v ]; then echo "** ngspice-45 stub"; exit 0; fi
echo "Error: the stub fails every deck"
exit 1
STUB
    chmod +x "$w/stub/ngspice"
    PATH="$PWD/$w/stub:$PATH" "$sileak" estimate tests/cases/estimate/c17_nand2.json --lib "$lib125" --vector 10110 \
      --spice --netlist "$kit_spice" --no-cache --json "$w/estimate.json" > "$w/out.txt" 2> "$w/err.txt"
    got=$?
    cat "$w/out.txt" "$w/err.txt"
    [ "$got" = 3 ] || fail "exit $got, not 3"
    grep -q 'the whole netlist failed, so N1 is not decided' "$w/err.txt" || fail "stderr does not say the whole netlist failed"
    grep -q 'the stub fails every deck' "$w/err.txt" || fail "stderr does not give ngspice's error line"
    [ ! -e "$w/estimate.json" ] || fail "the JSON was written"
    ;;
  dr25)
    lib6=build/lib/plain/sileak_sky130_fd_sc_hd_plain__tt_125C_1v80.lib
    [ -f "$lib6" ] || fail "no $lib6 (the flow, scripts/flow.sh, writes the six cells' library)"
    printf '# a1 a2 te1 te2\n0010\n1010\n0110\n1110\n' > "$w/vectors"
    "$sileak" estimate tests/cases/estimate/tri_and_buffer.json --lib "$lib6" --lib "$lib125" --vectors "$w/vectors" --spice \
      --netlist "$kit_spice" --cache build/simcache --json "$w/estimate.json" > "$w/out.txt" 2> "$w/err.txt"
    got=$?
    cat "$w/out.txt" "$w/err.txt"
    [ "$got" = 0 ] || fail "exit $got, not 0"
    python3 - "$w/estimate.json" <<'PY' || fail "the JSON lacks a disabled u1 at both holder levels"
import json, sys
vectors = json.load(open(sys.argv[1]))["vectors"]
held = set()
for v in vectors:
    u1 = next(i for i in v["instances"] if i["instance"] == "u1")
    held.add(u1["held_at"])
    print("DR25 %s: u1 held at %d, estimate %.6g W, whole netlist %.6g W, error %+.4f %%"
          % (v["vector"], u1["held_at"], v["total_w"], v["spice_w"], 100 * v["relative_error"]))
    assert v["n1"] == "within", v
assert held == {0, 1}, held
PY
    ;;
  *) fail "mode within, miss, failed or dr25" ;;
esac
echo "estimate_spice $mode: passed"
