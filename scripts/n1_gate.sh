#!/usr/bin/env bash
# The N1 gate: c17 and c432, mapped once onto the plain 25 C map library, estimated at 25 and 125 C
# from the plain map libraries against the whole plain netlist, for the vectors all zeros, all ones and
# one of seed 19. Any vector outside N1's bound or any failed run fails the gate. Output in build/n1.
set -uo pipefail
cd "$(dirname "$0")/.."
lib_dir=build/lib/map_plain
map_lib=$lib_dir/sileak_sky130_fd_sc_hd_map_plain__tt_025C_1v80.lib
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
out=build/n1
rm -rf "$out"; mkdir -p "$out"
fail() { echo "n1_gate: $*" >&2; exit 1; }
for f in "$map_lib" "$lib_dir/sileak_sky130_fd_sc_hd_map_plain__tt_125C_1v80.lib" "$kit_spice"; do
  [ -f "$f" ] || fail "no $f (the flow, scripts/flow.sh, writes the map library)"
done
command -v python3 > /dev/null || fail "python3 is not on PATH"

rc=0
for circuit in c17 c432; do
  bash yosys/map_design.sh "tests/fixtures/iscas85/$circuit.v" "$map_lib" "$out/$circuit" > "$out/$circuit.map.txt" 2>&1 ||
    { cat "$out/$circuit.map.txt"; fail "$circuit: map_design.sh failed"; }

  # vectors: all zeros, all ones, estimate's --random 1 --seed 19
  build/sileak estimate "$out/$circuit.json" --lib "$map_lib" --random 1 --seed 19 --json "$out/$circuit.random.json" \
    > "$out/$circuit.random.txt" 2>&1 || { cat "$out/$circuit.random.txt"; fail "$circuit: estimate --random failed"; }
  python3 - "$out/$circuit.random.json" "$out/$circuit.vectors" <<'PY' || fail "$circuit: cannot write the vectors"
import json, sys
run = json.load(open(sys.argv[1]))
width = len(run["inputs"])
random = run["vectors"][0]["vector"]
assert width > 0 and len(random) == width
with open(sys.argv[2], "w") as f:
    f.write("# " + " ".join(run["inputs"]) + "\n" + "0" * width + "\n" + "1" * width + "\n" + random + "\n")
PY

  for temp in 025 125; do
    lib=$lib_dir/sileak_sky130_fd_sc_hd_map_plain__tt_${temp}C_1v80.lib
    run=$out/$circuit.${temp}C
    build/sileak estimate "$out/$circuit.json" --lib "$lib" --vectors "$out/$circuit.vectors" --spice --netlist "$kit_spice" \
      --netlist-kind plain --cache build/simcache -j 2 --json "$run.json" > "$run.txt" 2> "$run.err"
    status=$?
    sed -n '/^whole netlist/,$p' "$run.txt"
    grep -v '^sileak estimate: [0-9]*/[0-9]* ' "$run.err"
    case $status in
      0) echo "n1_gate: $circuit at ${temp#0} C: every vector within" ;;
      1) echo "n1_gate: $circuit at ${temp#0} C: MISS"; rc=1 ;;
      3) echo "n1_gate: $circuit at ${temp#0} C: the whole netlist failed"; rc=1 ;;
      *) echo "n1_gate: $circuit at ${temp#0} C: estimate exited $status"; rc=1 ;;
    esac
  done
done
exit $rc
