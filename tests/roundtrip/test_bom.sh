#!/usr/bin/env bash
# A UTF-8 byte-order mark (EF BB BF) at the start of a Liberty file is the file's encoding: roundtrip,
# diff, merge and subset read the file as without it and print a note naming the file. The error places
# of a garbled file are those of the file without the mark, and a mark anywhere else stays a stray byte.
# Usage: test_bom.sh SILEAK CASES_DIR (tests/cases) OUTDIR
set -u
[ $# -eq 3 ] || { echo "usage: test_bom.sh SILEAK CASES_DIR OUTDIR" >&2; exit 2; }
sileak=$1 cases=$2 out=$3
here=$(dirname "$0")
rm -rf "$out" && mkdir -p "$out" || exit 1
bom=$(printf '\357\273\277')
fail=0
bad() { echo "test_bom: $*" >&2; fail=1; }
note="starts with a UTF-8 byte-order mark, read as the file's encoding"

for c in comments define; do
  { printf '%s' "$bom"; cat "$cases/liberty/$c.lib"; } >"$out/$c.lib"
  "$sileak" roundtrip "$out/$c.lib" >"$out/$c.out" 2>"$out/$c.err"
  rc=$?; cat "$out/$c.out" "$out/$c.err"
  [ $rc = 0 ] || bad "roundtrip of $c.lib with a byte-order mark exited $rc"
  grep -qF "sileak roundtrip: note: $out/$c.lib: $note" "$out/$c.err" || bad "no note for $c.lib"
done

# the library edits read it as the file without the mark
{ printf '%s' "$bom"; cat "$cases/libops/diff_base.lib"; } >"$out/diff_base.lib"
"$sileak" diff "$out/diff_base.lib" "$cases/libops/diff_base.lib" >"$out/diff.out" 2>"$out/diff.err"
rc=$?; cat "$out/diff.err"
[ $rc = 0 ] || bad "diff of a marked library against the same without the mark exited $rc"
grep -qF "sileak diff: note: $out/diff_base.lib: $note" "$out/diff.err" || bad "diff printed no note"
"$sileak" subset "$out/diff_base.lib" --cells "$(grep -m1 -o 'cell *( *"[^"]*"' "$cases/libops/diff_base.lib" |
  sed 's/.*"\(.*\)"/\1/')" -o "$out/subset.lib" 2>"$out/subset.err"
rc=$?; cat "$out/subset.err"
[ $rc = 0 ] || bad "subset of a marked library exited $rc"
grep -qF "sileak subset: note:" "$out/subset.err" || bad "subset printed no note"
head -c 3 "$out/subset.lib" | grep -qF "$bom" && bad "subset wrote the byte-order mark"

# a garbled file fails where it does without the mark
{ printf '%s' "$bom"; cat "$cases/liberty/bad_stray_token.lib"; } >"$out/bad_stray_token.lib"
bash "$here/expect_parse_error.sh" 3:5 "$sileak" "$out/bad_stray_token.lib" || bad "a marked garbled file fails elsewhere"
# the mark after the first byte is no encoding: a stray token where it stands
{ head -n 1 "$cases/liberty/define.lib"; printf '%s' "$bom"; tail -n +2 "$cases/liberty/define.lib"; } >"$out/inside.lib"
bash "$here/expect_parse_error.sh" 2:1 "$sileak" "$out/inside.lib" || bad "a mark on line 2 was not refused there"
exit $fail
