#!/usr/bin/env bash
# usage: temperature_sweep.sh OUT NOTE   (after scripts/flow.sh, which leaves build/sileak and build/extracted)
set -euo pipefail
cd "$(dirname "$0")/.."
[ $# -eq 2 ] || { echo "usage: $0 OUT NOTE" >&2; exit 2; }
out=$1
note=$2
# under build/, so the report's commands name the runs by paths in the checkout
work=build/temperature-sweep
rm -rf "$work"
sweep=$(seq -s, 25 5 160)
args=()
for kind in plain extracted; do
  case $kind in
    plain) netlist=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice ;;
    extracted) netlist=build/extracted ;;
  esac
  build/sileak char --cells cells/hot6.txt --netlist "$netlist" --netlist-kind "$kind" --temp 25,85,125 \
    --out "$work/fit/$kind" --cache build/simcache --quiet
  build/sileak scale "$work/fit/$kind" --temp 40,60,105,115,150 --out "$work/scaled/$kind" --quiet
  build/sileak char --cells cells/hot6.txt --netlist "$netlist" --netlist-kind "$kind" --temp "$sweep" \
    --out "$work/sweep/$kind" --cache build/simcache --quiet -j "$(nproc)" >/dev/null
  args+=("$work/fit/$kind" "$work/sweep/$kind" "$work/scaled/$kind/scale_results.json")
done
python3 bench/temperature_candidates.py --note "$note" -o "$out" "${args[@]}"
