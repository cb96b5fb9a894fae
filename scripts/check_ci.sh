#!/usr/bin/env bash
# The check --spice gate on one netlist kind's libraries from the flow (R6; an accuracy gate: it fails CI
# when missed and never stands on signoff/pending). Output: build/check/KIND.txt and KIND.json for the six
# cells, build/check/map_KIND.* for the mapping library; scripts/report_check.py reads them.
# Usage: check_ci.sh plain|extracted [hot6|map]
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
mkdir -p build/check
build/sileak check "build/lib/$name" --spice --temp 25,85,125 --cells "$cells" --netlist "$netlist" \
  --netlist-kind "$kind" --cache build/simcache --pending signoff/pending --json "build/check/$name.json" \
  >"build/check/$name.txt"
rc=$?
grep -E "MISS|^check " "build/check/$name.txt"
exit $rc
