#!/usr/bin/env bash
# The main job: the hot-corner libraries of the six cells of cells/hot6.txt and of the mapping library of
# cells/map.txt, each from the kit's plain SPICE and from the netlists re-extracted with Magic.
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then export HOME="$PWD/build/home"; mkdir -p "$HOME"; fi
cells=${CELLS:-cells/hot6.txt}
map_cells=${MAP_CELLS:-cells/map.txt}
temps=${TEMPS:-25,85,125}
cache=${SILEAK_CACHE:-build/simcache}
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
# each step's wall time, for reports/hot6.md (scripts/report_hot6.py)
times=build/flow_times.txt
: >"$times"

# extraction: the six cells, then the mapping library's other cells
names() { sed 's/#.*//' "$@" | tr ', \t' '\n\n\n' | sed '/^$/d; s/^sky130_fd_sc_hd__//'; }
map_only=$(comm -13 <(names "$cells" | sort -u) <(names "$map_cells" | sort -u) | paste -sd, -)
t0=$SECONDS
bash magic/extract_cells.sh --cells "$cells" --out build/extracted
echo "extraction $((SECONDS - t0))" >>"$times"
t0=$SECONDS
if [ -n "$map_only" ]; then bash magic/extract_cells.sh --cells "$map_only" --out build/extracted; fi
echo "extraction_map $((SECONDS - t0))" >>"$times"

# the six cells
t0=$SECONDS
build/sileak char --cells "$cells" --netlist "$kit_spice" --netlist-kind plain --temp "$temps" --out build/lib/plain \
  --cache "$cache"
echo "char_plain $((SECONDS - t0))" >>"$times"
t0=$SECONDS
build/sileak char --cells "$cells" --netlist build/extracted --netlist-kind extracted \
  --temp "$temps" --out build/lib/extracted --cache "$cache"
echo "char_extracted $((SECONDS - t0))" >>"$times"
# The hot corner: 150 C from each netlist's temperature model (R4; no ngspice run; extrapolated)
t0=$SECONDS
for kind in plain extracted; do
  build/sileak scale "build/lib/$kind" --temp 150 --out "build/lib150/$kind"
done
echo "scale $((SECONDS - t0))" >>"$times"

# the mapping library, under its own library names; the cells it shares with the six come from the cache
t0=$SECONDS
build/sileak char --cells "$map_cells" --netlist "$kit_spice" --netlist-kind plain --temp "$temps" \
  --out build/lib/map_plain --library-set map --cache "$cache"
echo "char_map_plain $((SECONDS - t0))" >>"$times"
t0=$SECONDS
build/sileak char --cells "$map_cells" --netlist build/extracted --netlist-kind extracted --temp "$temps" \
  --out build/lib/map_extracted --library-set map --cache "$cache"
echo "char_map_extracted $((SECONDS - t0))" >>"$times"
t0=$SECONDS
for kind in plain extracted; do
  build/sileak scale "build/lib/map_$kind" --temp 150 --out "build/lib150/map_$kind"
done
echo "scale_map $((SECONDS - t0))" >>"$times"
