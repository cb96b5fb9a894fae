#!/usr/bin/env bash
# The P1 gate (C5): one netlist kind's cells scaled to temperatures the fit never saw, inside the
# characterised range (40, 60, 105, 115 C) and at 150 C, each held by check --spice to P1's bound,
# max(5 % of direct, 20 pA x vdd). An accuracy gate: it fails CI when missed and never stands on
# signoff/pending; a cell whose model misses is left out of the scaled library only by a pending row
# sileak:left-out:KIND:CELL with its measured error and temperature (DR16). Output in build/p1/KIND for
# the six cells, build/p1/map_KIND for the mapping library.
# Usage: p1_gate.sh plain|extracted [hot6|map]
set -uo pipefail
cd "$(dirname "$0")/.."
kind=${1:-}
set_name=${2:-hot6}
case $kind in
  plain) netlist=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice ;;
  extracted) netlist=build/extracted ;;
  *) echo "usage: $0 plain|extracted [hot6|map]" >&2; exit 2 ;;
esac
case $set_name in
  hot6) cells=cells/hot6.txt; name=$kind ;;
  map) cells=cells/map.txt; name=map_$kind ;;
  *) echo "usage: $0 plain|extracted [hot6|map]" >&2; exit 2 ;;
esac
temps=40,60,105,115,150
out=build/p1/$name
rm -rf "$out"; mkdir -p "$out"
build/sileak scale "build/lib/$name" --temp "$temps" --out "$out/lib" --pending signoff/pending >"$out/scale.txt" 2>&1
rc=$?
cat "$out/scale.txt"
[ $rc -eq 0 ] || { echo "p1_gate: scale exited $rc"; exit 1; }
build/sileak check "$out/lib" --spice --temp "$temps" --cells "$cells" --netlist "$netlist" --netlist-kind "$kind" \
  --cache build/simcache --pending signoff/pending --json "$out/check.json" >"$out/check.txt"
rc=$?
grep -E "MISS|^check " "$out/check.txt"
# the plots, drawn once into build/ and never committed: char's points, the model's curve, check's points
build/sileak scale "build/lib/$name" --temp "$temps" --out "$out/plotted" --pending signoff/pending \
  --plot "build/plots/$name" --check-json "$out/check.json" >/dev/null 2>"$out/plot.txt" || { cat "$out/plot.txt"; rc=1; }
exit $rc
