#!/usr/bin/env bash
# scale of an extracted model away from where char ran. char characterises an inverter of
# tests/cases/chain/zero_load (copied here, named by a relative path) at 25 and 85 C; its
# leakage_model.json must name the netlist relative to the model file, and scale must read the model
# from another working folder, and from a copy of the tree with the first netlist gone.
# Usage: scale_elsewhere.sh SILEAK
set -u
sileak=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
w=build/unit-tests/cli/scale_elsewhere
rm -rf "$w"; mkdir -p "$w/tree" "$w/elsewhere"
fail() { echo "scale_elsewhere: $*" >&2; exit 1; }
cp -r tests/cases/chain/zero_load "$w/tree/net"
"$sileak" char --cells inv_1 --netlist "$w/tree/net" --netlist-kind extracted --temp 25,85 --out "$w/tree/model" \
  --cache "$w/cache" >"$w/char.stdout" 2>"$w/char.stderr" || { cat "$w/char.stderr"; fail "char failed"; }
stored=$(python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["cells"][0]["netlist"])' "$w/tree/model/leakage_model.json")
echo "the model names its netlist $stored"
[ "$stored" = ../net/sky130_fd_sc_hd__inv_1.spice ] || fail "the netlist is not named relative to the model file: $stored"

top=$PWD
(cd "$w/elsewhere" && "$sileak" scale ../tree/model --temp 100 --out out) >"$w/scale1.txt" 2>&1
rc=$?; cat "$w/scale1.txt"
[ $rc = 0 ] || fail "scale from another working folder exited $rc"
[ -s "$w/elsewhere/out/sileak_sky130_fd_sc_hd_extracted__tt_100C_1v80.lib" ] || fail "no library from another working folder"

cp -r "$w/tree" "$w/copy"
rm -rf "$w/tree/net"
(cd / && "$sileak" scale "$top/$w/copy/model" --temp 100 --out "$top/$w/copy/out") >"$w/scale2.txt" 2>&1
rc=$?; cat "$w/scale2.txt"
[ $rc = 0 ] || fail "scale of the copied tree exited $rc"
[ -s "$w/copy/out/sileak_sky130_fd_sc_hd_extracted__tt_100C_1v80.lib" ] || fail "no library from the copied tree"
echo "scale_elsewhere: the model reads from another working folder and from a copied tree"
