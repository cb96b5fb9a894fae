#!/usr/bin/env bash
# scale next to char's measured corners, on the model of tests/cases/model/ebufn_2 (characterised at 25,
# 85 and 125 C). CASE out_holds_char: --out holds a library of char's under the target's name
# (tests/cases/check/both_cells.lib copied to ..._tt_150C_1v80.lib); scale --temp 100,150 must exit 2
# naming it, leave it as it was and write nothing. CASE just_off: 86 and 84.4 C, one degree and a rounding
# away from 85 C, are written.
# Usage: scale_characterised.sh SILEAK CASE
set -u
sileak=$1 case=$2
w=build/unit-tests/cli/scale_characterised/$case
rm -rf "$w"; mkdir -p "$w/out"
fail() { echo "scale_characterised $case: $*" >&2; exit 1; }
base=sileak_sky130_fd_sc_hd_extracted__
case $case in
  out_holds_char)
    cp tests/cases/check/both_cells.lib "$w/out/${base}tt_150C_1v80.lib"
    "$sileak" scale tests/cases/model/ebufn_2 --temp 100,150 --out "$w/out" >"$w/stdout" 2>"$w/stderr"
    rc=$?; cat "$w/stderr"
    [ $rc = 2 ] || fail "wanted exit 2, got $rc"
    grep -qF "holds ${base}tt_150C_1v80.lib, which sileak char wrote" "$w/stderr" || fail "the refusal does not name char's library"
    cmp -s tests/cases/check/both_cells.lib "$w/out/${base}tt_150C_1v80.lib" || fail "char's library was changed"
    [ "$(ls -A "$w/out")" = "${base}tt_150C_1v80.lib" ] || fail "files were written: $(ls -A "$w/out")"
    ;;
  just_off)
    "$sileak" scale tests/cases/model/ebufn_2 --temp 86,84.4 --out "$w/out" >"$w/stdout" 2>"$w/stderr"
    rc=$?; cat "$w/stderr"
    [ $rc = 0 ] || fail "wanted exit 0, got $rc"
    for c in tt_086C_1v80 tt_084C_1v80; do
      [ -s "$w/out/$base$c.lib" ] || fail "no library $base$c.lib"
    done
    ;;
  *) fail "CASE is out_holds_char or just_off" ;;
esac
echo "scale_characterised $case: as wanted"
