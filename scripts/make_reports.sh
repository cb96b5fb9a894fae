#!/usr/bin/env bash
# usage: make_reports.sh OUT RUN_NOTE   (from a clean clone whose .ci/run has passed; OUT outside the tree)
set -euo pipefail
cd "$(dirname "$0")/.."
[ $# -eq 2 ] || { echo "usage: $0 OUT RUN_NOTE" >&2; exit 2; }
out=$(mkdir -p "$1" && cd "$1" && pwd)
note=$2
case "$out/" in "$PWD"/*) echo "make_reports: $out lies inside the tree, which must stay clean" >&2; exit 2 ;; esac
[ -z "$(git status --porcelain)" ] || { echo "make_reports: the tree has uncommitted changes" >&2; exit 2; }
chain_before=${CHAIN_BEFORE:-f7b3801}
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# the hot6 flow, cold then warm
rm -rf build/simcache build/extracted build/lib build/hot6-cold build/hot6-warm
bash scripts/flow.sh
mkdir -p build/hot6-cold && cp -r build/lib/plain build/lib/extracted build/flow_times.txt build/hot6-cold/
bash scripts/flow.sh
mkdir -p build/hot6-warm && cp -r build/lib/plain build/lib/extracted build/flow_times.txt build/hot6-warm/
python3 scripts/report_hot6.py build/hot6-cold build/hot6-warm "$out/hot6.md" "$note, cold and warm flow"
python3 scripts/report_kit_medians.py "$out/kit-medians.md" "$note, the warm flow"

# the mapping library, and the ISCAS85 circuits mapped onto its plain 25 C corner
map_lib=build/lib/map_plain/sileak_sky130_fd_sc_hd_map_plain__tt_025C_1v80.lib
rm -rf build/map-report
bash yosys/map_iscas85.sh "$map_lib" build/map-report c17 c432 c499 c880 c1355 c1908 c6288
python3 scripts/report_map.py --note "$note, the warm flow" -o "$out/map.md" --circuits "$map_lib" build/map-report \
  build/lib/map_plain build/lib/map_extracted

# check and the P1 gate on the warm flow's libraries
for kind in plain extracted; do
  bash scripts/check_ci.sh "$kind"
  bash scripts/p1_gate.sh "$kind"
done
python3 scripts/report_check.py --note "$note" -o "$out/check.md" build/check/plain.json build/check/extracted.json

# the reference char: the flow's char of each netlist at the temperatures the fit never saw
rm -rf "$out/ref150"
build/sileak char --cells "${CELLS:-cells/hot6.txt}" --netlist "$kit_spice" --netlist-kind plain \
  --temp 40,60,105,115,150 --out "$out/ref150/plain" --cache "${SILEAK_CACHE:-build/simcache}" --quiet
build/sileak char --cells "${CELLS:-cells/hot6.txt}" --netlist build/extracted --netlist-kind extracted \
  --temp 40,60,105,115,150 --out "$out/ref150/extracted" --cache "${SILEAK_CACHE:-build/simcache}" --quiet
python3 scripts/report_temperature_model.py --note "$note" -o "$out/temperature-model.md" \
  build/lib/plain build/p1/plain/lib build/p1/plain/check.json "$out/ref150/plain" \
  build/lib/extracted build/p1/extracted/lib build/p1/extracted/check.json "$out/ref150/extracted"

# the temperature model's candidate fits against a sweep of 25..160 C
bash bench/temperature_sweep.sh "$out/temperature-candidates.md" "$note"

# fanout chains on an empty cache, and the grid's time against an earlier commit
rm -rf build/chain
SILEAK_CACHE=build/chain/fresh-cache bash scripts/chain_ci.sh report
bash scripts/chain_timing.sh "$chain_before" 3
python3 scripts/report_fanout.py --note "$note, an empty cache" --timing build/chain/timing/timing.json \
  -o "$out/fanout.md" build/chain/fanout/inv_plain.json build/chain/fanout/inv_extracted.json \
  build/chain/fanout/nand3_1_plain.json build/chain/fanout/nand3_1_extracted.json

# the first cells and the small Liberty sample
rm -rf build/first
build/sileak char --cells cells/first.txt --netlist "$kit_spice" --netlist-kind plain --temp 25,85,125 \
  --out build/first/plain --cache build/simcache --quiet
build/sileak char --cells cells/first.txt --netlist build/extracted --netlist-kind extracted --temp 25,85,125 \
  --out build/first/extracted --cache build/simcache --quiet
python3 scripts/report_first_cells.py build/first/plain build/first/extracted "$out/first-cells.md" "$note"
mkdir -p "$out/samples"
cp build/first/extracted/sileak_sky130_fd_sc_hd_extracted__tt_125C_1v80.lib "$out/samples/"

# benchmarks
bash bench/liberty_speed.sh build 5 >"$out/liberty-speed.md"
bash bench/models_load.sh build 1000 2 >"$out/models-load.md"

[ -z "$(git status --porcelain)" ] || { echo "make_reports: the run left the tree changed" >&2; git status --short >&2; exit 1; }
echo "make_reports: $out holds the reports; copy *.md into reports/ and samples/ into docs/samples/ (ref150/ is the reference char)"
