#!/usr/bin/env bash
# check --spice on one library against the same resistor netlists in two folders (a tree and its copy),
# one cache: the second run must take every deck from the cache, since the deck text names the netlist
# by its file name and SHA-256, never by its folder. A changed netlist in the copy must miss the cache.
# Usage: check_copied_tree.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/check_copied_tree
rm -rf "$w"; mkdir -p "$w/lib"
fail() { echo "check_copied_tree: $*" >&2; exit 1; }
cp tests/cases/check/both_cells.lib "$w/lib/"
cp -r tests/cases/check/resistors "$w/tree"
cp -r tests/cases/check/resistors "$w/copy"
run() {  # NETLIST JSON
  "$sileak" check "$w/lib" --spice --temp 25 --cells nand3_1,inv_8 --netlist "$1" --netlist-kind extracted \
    --cache "$w/cache" --json "$2" >"$2.txt" 2>&1 || { cat "$2.txt"; fail "check on $1 failed"; }
}
counts() { python3 -c 'import json,sys; d=json.load(open(sys.argv[1])); print(d["decks"], d["decks_from_cache"])' "$1"; }
run "$w/tree" "$w/tree.json"
run "$w/copy" "$w/copy.json"
echo "tree: decks, from cache: $(counts "$w/tree.json"); copy: $(counts "$w/copy.json")"
[ "$(counts "$w/tree.json")" = "2 0" ] || fail "the first run should simulate both decks"
[ "$(counts "$w/copy.json")" = "2 2" ] || fail "the copy of the tree missed the cache"
echo "* a comment that changes the file" >>"$w/copy/sky130_fd_sc_hd__inv_8.spice"
run "$w/copy" "$w/changed.json"
[ "$(counts "$w/changed.json")" = "2 1" ] || fail "a changed netlist should miss the cache: $(counts "$w/changed.json")"
echo "check_copied_tree: a copied tree hits the cache, a changed netlist misses it"
