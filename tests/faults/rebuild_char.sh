#!/usr/bin/env bash
# usage: rebuild_char.sh plain|extracted TEMPS CELL   (TEMPS as char's --temp: 125, or 85,125)
set -euo pipefail
kind=$1 temp=$2 cell=$3

# sileak alone, from the flow's compiler cache
# The build folder sits at the depth of build/, because ccache's paths relative to the copy must read as
# the flow's did for its objects to be reused.
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
cmake -S . -B build-fault -DSILEAK_TESTS=OFF -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build-fault --target sileak -j2 >/dev/null

# the fault's cell, simulation cache inherited from the flow
if [ "$kind" = plain ]; then netlist="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
else netlist=build/extracted; fi
build-fault/sileak char --cells "$cell" --netlist "$netlist" --netlist-kind "$kind" --temp "$temp" \
  --out "build/lib/$kind" --cache build/simcache
