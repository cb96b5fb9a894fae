#!/usr/bin/env bash
# usage: rebuild_scale.sh plain|extracted TEMPS TARGET CELL OUT   (e.g. plain 25,85,125 150 nand3_1 build/lib150/plain)
set -euo pipefail
kind=$1 temps=$2 target=$3 cell=$4 out=$5

# sileak alone, from the flow's compiler cache
# The build folder sits at the depth of build/, because ccache's paths relative to the copy must read as
# the flow's did for its objects to be reused.
export CCACHE_DIR="$PWD/build/ccache" CCACHE_BASEDIR="$PWD"
cmake -S . -B build-fault -DSILEAK_TESTS=OFF -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build build-fault --target sileak -j2 >/dev/null

# char of the cell into a folder of its own, so build/lib/ stays as it was, then scale into OUT
if [ "$kind" = plain ]; then netlist="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
else netlist=build/extracted; fi
model="build/fault_model/$kind"
build-fault/sileak char --cells "$cell" --netlist "$netlist" --netlist-kind "$kind" --temp "$temps" \
  --out "$model" --cache build/simcache
build-fault/sileak scale "$model" --temp "$target" --out "$out"
