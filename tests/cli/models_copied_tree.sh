#!/usr/bin/env bash
# A copy of a tree at another path hits the cache entries of the original (DR30): char and chain on the
# extracted test inverters of tests/cases/chain/zero_load, with their cache inside the tree (as the faults'
# copies carry build/simcache). The tree is copied whole, cache and derived models with it, and the same
# commands in the copy must take every deck from the cache: no deck names a folder of the machine, neither
# the netlist's nor the derived include's. A netlist changed in the copy must miss.
# Usage: models_copied_tree.sh SILEAK
set -u
sileak=$1
w=$PWD/build/unit-tests/cli/models_copied_tree
rm -rf "$w"; mkdir -p "$w/tree"
fail() { echo "models_copied_tree: $*" >&2; exit 1; }
cp -r tests/cases/chain/zero_load "$w/tree/netlists"
run() {  # TREE TAG: char and chain in TREE, their JSON under TREE/TAG
  local t=$1 tag=$2
  (cd "$t" && "$sileak" char --cells inv_1 --netlist netlists --netlist-kind extracted --temp 25 --out "$tag/lib" \
     --cache cache >"$tag.char.txt" 2>&1) || { cat "$t/$tag.char.txt"; fail "char in $t failed"; }
  (cd "$t" && "$sileak" chain inv_1 --fanin-fanout 1 --fanout 1 --temp 25 --netlist netlists --netlist-kind extracted \
     --cache cache --json "$tag.chain.json" >"$tag.chain.txt" 2>&1) || { cat "$t/$tag.chain.txt"; fail "chain in $t failed"; }
}
counts() {  # TREE TAG: "char decks, from cache; chain decks, from cache"
  python3 - "$1/$2/lib/char_results.json" "$1/$2.chain.json" <<'PY'
import json, sys
c = json.load(open(sys.argv[1]))
h = json.load(open(sys.argv[2]))
print(c["decks"], c["decks_from_cache"], h["decks"], h["decks_from_cache"])
PY
}
run "$w/tree" first
first=$(counts "$w/tree" first)
echo "tree: char decks, from cache, chain decks, from cache: $first"
[ "$first" = "2 0 2 1" ] || fail "the first run should simulate char's two decks, and chain its own deck (char's deck from the cache): $first"
ls "$w/tree/cache/models"/models-*.spice >/dev/null 2>&1 || fail "no derived include in the cache's models folder"
grep -l "$w" "$w/tree/cache"/*/*.json >/dev/null 2>&1 && fail "a cache entry names the tree's folder"

cp -r "$w/tree" "$w/copy"
run "$w/copy" second
second=$(counts "$w/copy" second)
echo "copy: $second"
[ "$second" = "2 2 2 2" ] || fail "the copy of the tree missed the cache: $second"

# a changed netlist in the copy misses, for both commands
echo "* a comment that changes the file" >>"$w/copy/netlists/sky130_fd_sc_hd__inv_1.spice"
run "$w/copy" third
third=$(counts "$w/copy" third)
echo "changed netlist: $third"
# chain's own deck misses; its isolated deck is char's leakage deck of this run
[ "$third" = "2 0 2 1" ] || fail "a changed netlist should miss the cache: $third"
echo "models_copied_tree: a copied tree hits the cache for char and chain, a changed netlist misses it"
