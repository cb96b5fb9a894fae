#!/usr/bin/env bash
# char --library-set: the library set stands after the kit's library name in the libraries, their files
# and leakage_model.json, and scale and check take it from there. The decks do not change with it, so a
# second char with the set takes every deck from the cache that the first filled. inv_1 of the extracted
# test inverters of tests/cases/chain/zero_load at 25 and 85 C.
# Usage: library_set.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/library_set
rm -rf "$w"; mkdir -p "$w"
fail() { echo "library_set: $*" >&2; exit 1; }
net=tests/cases/chain/zero_load

# without the set, then with it, on one cache
"$sileak" char --cells inv_1 --netlist $net --netlist-kind extracted --temp 25,85 --out "$w/none" --cache "$w/cache" \
  >"$w/none.txt" 2>&1 || { cat "$w/none.txt"; fail "char without --library-set failed"; }
"$sileak" char --cells inv_1 --netlist $net --netlist-kind extracted --temp 25,85 --out "$w/map" --cache "$w/cache" \
  --library-set map >"$w/map.txt" 2>&1 || { cat "$w/map.txt"; fail "char with --library-set map failed"; }

facts() {  # DIR: decks, from cache, the two deck hashes, the model's library_base, the libraries' file names
  python3 - "$1" <<'PY'
import json, os, sys
d = sys.argv[1]
r = json.load(open(os.path.join(d, "char_results.json")))
m = json.load(open(os.path.join(d, "leakage_model.json")))
c = r["cells"]["sky130_fd_sc_hd__inv_1"]
print(r["decks"], r["decks_from_cache"], c["leakage_deck_sha256"], c["capacitance_deck_sha256"], m["library_base"],
      " ".join(os.path.basename(f) for f in r["libraries"]))
PY
}
read -r none_decks none_hits none_leak none_cap none_base none_libs < <(facts "$w/none")
read -r map_decks map_hits map_leak map_cap map_base map_libs < <(facts "$w/map")
echo "without: $none_decks decks, $none_hits from cache, $none_base: $none_libs"
echo "map:     $map_decks decks, $map_hits from cache, $map_base: $map_libs"
[ "$none_hits" = 0 ] || fail "the first run found the fresh cache filled"
[ "$map_decks" = 2 ] && [ "$map_hits" = 2 ] || fail "with --library-set map, $map_hits of $map_decks decks came from the cache"
[ "$none_leak" = "$map_leak" ] || fail "the leakage deck differs with --library-set: $none_leak, $map_leak"
[ "$none_cap" = "$map_cap" ] || fail "the capacitance deck differs with --library-set: $none_cap, $map_cap"

# the names: unchanged without the set, the set after the kit's library name with it
[ "$none_base" = sileak_sky130_fd_sc_hd_extracted ] || fail "library_base without the set: $none_base"
[ "$map_base" = sileak_sky130_fd_sc_hd_map_extracted ] || fail "library_base with the set: $map_base"
want=(sileak_sky130_fd_sc_hd_map_extracted__tt_025C_1v80 sileak_sky130_fd_sc_hd_map_extracted__tt_085C_1v80)
[ "$map_libs" = "${want[0]}.lib ${want[1]}.lib" ] || fail "the libraries with the set: $map_libs"
[ "$none_libs" = "sileak_sky130_fd_sc_hd_extracted__tt_025C_1v80.lib sileak_sky130_fd_sc_hd_extracted__tt_085C_1v80.lib" ] ||
  fail "the libraries without the set: $none_libs"
for n in "${want[@]}"; do
  head -1 "$w/map/$n.lib" | grep -qxF "library (\"$n\") {" || fail "$n.lib does not open with library (\"$n\")"
done

# scale writes the set's name at 150 C, and check reads the set's libraries as the extracted netlist's
"$sileak" scale "$w/map" --temp 150 --out "$w/map150" >"$w/scale.txt" 2>&1 || { cat "$w/scale.txt"; fail "scale failed"; }
[ -s "$w/map150/sileak_sky130_fd_sc_hd_map_extracted__tt_150C_1v80.lib" ] || { ls "$w/map150"; fail "scale wrote no sileak_sky130_fd_sc_hd_map_extracted__tt_150C_1v80.lib"; }
"$sileak" check "$w/map" --spice --temp 25 --cells inv_1 --netlist $net --netlist-kind extracted --cache "$w/cache" \
  >"$w/check.txt" 2>&1 || { cat "$w/check.txt"; fail "check of the set's 25 C library failed"; }
grep -q "all within their bounds" "$w/check.txt" || { cat "$w/check.txt"; fail "check did not pass the set's library"; }
echo "library_set: the set names the libraries, the model and scale's library; the decks come from the cache"
