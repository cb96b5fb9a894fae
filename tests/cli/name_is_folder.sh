#!/usr/bin/env bash
# A run whose output name is an existing folder writes nothing: the output folder, which holds an earlier
# run's files, must stay byte for byte as it was (no file replaced, no temporary file left), and the run
# exits 2 naming the folder. Before, char, scale and chain renamed their first files into place and failed
# at the folder, leaving the earlier files replaced and .tmp files behind.
# Usage: name_is_folder.sh SILEAK char|scale|chain
set -u
sileak=$1 what=$2
w=build/unit-tests/cli/name_is_folder_$what
rm -rf "$w"; mkdir -p "$w/out" "$w/tmp"
fail() { echo "name_is_folder: $*" >&2; exit 1; }
snapshot() { (cd "$1" && find . -printf '%y %p\n' | sort && find . -type f -exec sha256sum {} + | sort); }
case $what in
  char)
    lib=sileak_sky130_fd_sc_hd_extracted__tt_025C_1v80.lib folder=char_results.json
    cmd=(char --cells inv_1 --netlist tests/cases/chain/zero_load --netlist-kind extracted --temp 25 --out "$w/out"
         --cache build/simcache) ;;
  scale)
    lib=sileak_sky130_fd_sc_hd_extracted__tt_100C_1v80.lib folder=scale_results.json
    cmd=(scale tests/cases/model/ebufn_2 --temp 100,150 --out "$w/out") ;;
  chain)
    lib=chain.json.earlier folder=chain.json
    cmd=(chain inv_1 --fanin-fanout 1 --fanout 1 --temp 25 --netlist tests/cases/chain/zero_load
         --netlist-kind extracted --cache build/simcache --json "$w/out/chain.json") ;;
  *) fail "no case $what" ;;
esac
echo "an earlier run's file" >"$w/out/$lib"
mkdir "$w/out/$folder"
echo "kept" >"$w/out/$folder/inside"
before=$(snapshot "$w/out")
TMPDIR=$PWD/$w/tmp "$sileak" "${cmd[@]}" >"$w/stdout" 2>"$w/stderr"
rc=$?
echo "--- exit $rc; stderr:"; cat "$w/stderr"
bad=0
[ "$rc" = 2 ] || { echo "name_is_folder: wanted exit 2, got $rc" >&2; bad=1; }
grep -qF "$folder" "$w/stderr" || { echo "name_is_folder: stderr does not name $folder" >&2; bad=1; }
after=$(snapshot "$w/out")
[ "$before" = "$after" ] || { echo "name_is_folder: $w/out changed:"; diff <(echo "$before") <(echo "$after"); bad=1; } >&2
exit $bad
