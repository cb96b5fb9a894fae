#!/usr/bin/env bash
# check on a library that merge made of a scale-written and a char-written one (DR18): each cell is held
# to the bound of its own origin comment, never to the one the merged header's "written by" line names.
# scale's nand3_1 has A&B&C 0.99 of P1's bound below; char's inv_8 has A 0.99 (inside) or 1.01 (past) of
# the deck-hygiene bound above, all at 150 C against the resistor netlists of tests/cases/check. Both
# orders of the merge inputs: inside must pass, past must miss inv_8's A alone, and the merged file must
# keep each cell's origin comment.
# Usage: check_merged.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/check_merged
rm -rf "$w"; mkdir -p "$w"
c=tests/cases/check
bad=0
miss() { echo "check_merged: $*" >&2; bad=1; }
for order in scale_first char_first; do
  for where in inside past; do
    run=$w/${order}_$where
    mkdir -p "$run/lib"
    scale=$c/merge_scale_nand3.lib char=$c/merge_char_inv8_$where.lib
    if [ $order = scale_first ]; then inputs=("$scale" "$char"); else inputs=("$char" "$scale"); fi
    "$sileak" merge "${inputs[@]}" -o "$run/lib/merged.lib" >"$run/merge.txt" 2>&1 || { cat "$run/merge.txt"; miss "$order $where: merge failed"; continue; }
    for origin in "origin: sileak scale; extracted netlist; model" "origin: sileak char; extracted netlist; ngspice runs at 150 C"; do
      grep -qF "$origin" "$run/lib/merged.lib" || miss "$order $where: the merged file lost the comment $origin"
    done
    "$sileak" check "$run/lib" --spice --temp 150 --cells nand3_1,inv_8 --netlist $c/resistors --netlist-kind extracted \
      --cache "$w/cache" --json "$run/check.json" >"$run/check.txt" 2>&1
    rc=$?
    echo "--- $order, inv_8 $where: exit $rc"; cat "$run/check.txt"
    has() { grep -qF -- "$1" "$run/check.txt" || miss "$order $where: check does not say: $1"; }
    has "== sky130_fd_sc_hd__nand3_1 at 150 C (extracted), merged.lib, bound P1"
    has "== sky130_fd_sc_hd__inv_8 at 150 C (extracted), merged.lib, bound deck hygiene"
    ! grep -q "MISS sky130_fd_sc_hd__nand3_1" "$run/check.txt" || miss "$order $where: nand3_1 missed"
    if [ $where = inside ]; then
      [ $rc = 0 ] || miss "$order $where: wanted exit 0, got $rc"
      has "all within their bounds"
    else
      [ $rc = 1 ] || miss "$order $where: wanted exit 1, got $rc"
      has "MISS sky130_fd_sc_hd__inv_8 state A at 150 C: library 6547 pW, direct 6482 pW, 1.01 x its bound (deck hygiene"
      has "2 miss(es)"
    fi
  done
done
[ $bad = 0 ] && echo "check_merged: each cell held to its own origin's bound, in either order of the merge inputs"
exit $bad
