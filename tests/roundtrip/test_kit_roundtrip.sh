#!/usr/bin/env bash
set -u
[ $# -eq 3 ] || { echo "usage: test_kit_roundtrip.sh KIT_ROUNDTRIP CASES_DIR OUTDIR" >&2; exit 2; }
prog=$1 cases=$2 out=$3
command -v gzip >/dev/null || { echo "test_kit_roundtrip: gzip is not installed" >&2; exit 1; }
rm -rf "$out" && mkdir -p "$out" || exit 1
fail=0

# two kits, a .lib.gz, files outside the population, a file that is not Liberty, the hdll folder
base() {
    local r=$1
    mkdir -p "$r/kitA/libs.ref/libX/lib/deeper" "$r/kitA/libs.ref/libX/spice" "$r/kitB/libs.ref/libY/lib" \
             "$r/sky130_fd_sc_hdll/nldm" "$r/kitC/other" || return 1
    cp "$cases/define.lib" "$r/kitA/libs.ref/libX/lib/define.lib"
    gzip -n -c "$cases/comments.lib" > "$r/kitA/libs.ref/libX/lib/deeper/comments.lib.gz"
    cp "$cases/strings.lib" "$r/kitB/libs.ref/libY/lib/strings.lib"
    cp "$cases/not_library_first_group_cell.lib" "$r/kitB/libs.ref/libY/lib/"
    gzip -n -c "$cases/complex_lists.lib" > "$r/sky130_fd_sc_hdll/nldm/complex_lists.lib.gz"
    echo "not Liberty, not taken" > "$r/kitA/libs.ref/libX/lib/README"
    cp "$cases/bad_truncated.lib" "$r/kitA/libs.ref/libX/spice/not_taken.lib"   # outside lib/
    cp "$cases/bad_truncated.lib" "$r/kitC/other/not_taken.lib"                 # no libs.ref
}

# run NAME WANT_STATUS WANT_LAST_LINE [PATTERN...]
run() {
    local name=$1 want=$2 last=$3; shift 3
    local log="$out/$name.log"
    "$prog" ${prog_args:-} > "$log" 2>&1; local rc=$?
    local got_last; got_last=$(tail -n 1 "$log")
    local ok=1
    [ "$rc" = "$want" ] || { echo "$name: wanted exit $want, got $rc" >&2; ok=0; }
    [ -z "$last" ] || [ "$got_last" = "$last" ] || { echo "$name: last line '$got_last', wanted '$last'" >&2; ok=0; }
    for p in "$@"; do grep -qF -- "$p" "$log" || { echo "$name: no line holding '$p'" >&2; ok=0; }; done
    if [ $ok = 1 ]; then echo "ok   $name"; return 0; fi
    echo "FAIL $name (log: $log)"; cat "$log"; return 1
}

good="$out/good"; base "$good" || exit 1
PDK_ROOT="$good" run good 0 "4 files proven, 1 left out (not Liberty), 0 refused as listed, 0 failed" \
    'PASS $PDK_ROOT/kitA/libs.ref/libX/lib/define.lib' \
    'PASS $PDK_ROOT/kitA/libs.ref/libX/lib/deeper/comments.lib.gz' \
    'PASS $PDK_ROOT/kitB/libs.ref/libY/lib/strings.lib' \
    'PASS $PDK_ROOT/sky130_fd_sc_hdll/nldm/complex_lists.lib.gz' \
    "LEFT OUT \$PDK_ROOT/kitB/libs.ref/libY/lib/not_library_first_group_cell.lib: not Liberty: first group is 'cell', not library" \
    '$PDK_ROOT/kitA/libs.ref/libX/lib: 2 files, 2 proven, 0 left out, 0 refused as listed, 0 failed' || fail=1
if grep -q 'not_taken\|README' "$out/good.log"; then echo "good: a file outside the population was listed" >&2; fail=1; fi

t="$out/garbled"; base "$t" || exit 1
cp "$cases/bad_truncated.lib" "$t/kitB/libs.ref/libY/lib/"
PDK_ROOT="$t" run garbled 1 "4 files proven, 1 left out (not Liberty), 0 refused as listed, 1 failed" \
    'FAIL $PDK_ROOT/kitB/libs.ref/libY/lib/bad_truncated.lib: '"$t"'/kitB/libs.ref/libY/lib/bad_truncated.lib:7:1: truncated file' || fail=1

t="$out/cut_gzip"; base "$t" || exit 1
gzip -n -c "$cases/define.lib" | head -c 60 > "$t/sky130_fd_sc_hdll/nldm/cut.lib.gz"
PDK_ROOT="$t" run cut_gzip 1 "4 files proven, 1 left out (not Liberty), 0 refused as listed, 1 failed" \
    'FAIL $PDK_ROOT/sky130_fd_sc_hdll/nldm/cut.lib.gz: cannot read' || fail=1

t="$out/empty_file"; base "$t" || exit 1
cp "$cases/bad_empty.lib" "$t/kitA/libs.ref/libX/lib/"
PDK_ROOT="$t" run empty_file 1 "4 files proven, 1 left out (not Liberty), 0 refused as listed, 1 failed" \
    'FAIL $PDK_ROOT/kitA/libs.ref/libX/lib/bad_empty.lib: no group: the file is empty or holds only comments' || fail=1

t="$out/comments_only"; base "$t" || exit 1
printf '/* only a comment */\n// and another\n' > "$t/kitA/libs.ref/libX/lib/comments_only.lib"
PDK_ROOT="$t" run comments_only 1 "4 files proven, 1 left out (not Liberty), 0 refused as listed, 1 failed" \
    'FAIL $PDK_ROOT/kitA/libs.ref/libX/lib/comments_only.lib: no group' || fail=1

t="$out/no_files"; mkdir -p "$t/kitA/libs.ref/libX/lib" "$t/sky130_fd_sc_hdll/nldm"
PDK_ROOT="$t" run no_files 1 "0 files proven, 0 left out (not Liberty), 0 refused as listed, 0 failed" 'FAIL: no file under' || fail=1

t="$out/no_hdll"; base "$t" || exit 1; rm -rf "$t/sky130_fd_sc_hdll"
PDK_ROOT="$t" run no_hdll 1 "" 'FAIL: the sky130_fd_sc_hdll nldm folder named by R1 is missing' || fail=1

PDK_ROOT="$out/does_not_exist" run missing_root 1 "" 'FAIL: PDK_ROOT is not a folder' || fail=1
(unset PDK_ROOT; run unset_root 1 "" 'FAIL: PDK_ROOT is not set') || fail=1
PDK_ROOT= run empty_root 1 "" 'FAIL: PDK_ROOT is not set' || fail=1

# stray text before the library header, not listed
t="$out/stray_tail"; base "$t" || exit 1
cp "$cases/not_library_stray_comment_tail.lib" "$t/kitB/libs.ref/libY/lib/"
PDK_ROOT="$t" run stray_tail 1 "4 files proven, 1 left out (not Liberty), 0 refused as listed, 1 failed" \
    'FAIL $PDK_ROOT/kitB/libs.ref/libY/lib/not_library_stray_comment_tail.lib: ' || fail=1

# the list of refusals
refusals="$out/refusals.txt"
tail=kitB/libs.ref/libY/lib/not_library_stray_comment_tail.lib
good="$t"
listed() { printf '%s\n' "$@" > "$refusals"; }
listed "# kit files that are not Liberty" "$tail:4:2"
PDK_ROOT="$good" prog_args="$refusals" run listed_refusal 0 "4 files proven, 1 left out (not Liberty), 1 refused as listed, 0 failed" \
    "REFUSED \$PDK_ROOT/$tail as listed: $good/$tail:4:2: stray token '*'" \
    '$PDK_ROOT/kitB/libs.ref/libY/lib: 3 files, 1 proven, 1 left out, 1 refused as listed, 0 failed' || fail=1
listed "$tail:4:3"
PDK_ROOT="$good" prog_args="$refusals" run column_past 1 "4 files proven, 1 left out (not Liberty), 0 refused as listed, 1 failed" \
    "FAIL \$PDK_ROOT/$tail: listed to be refused at 4:3, but refused at 4:2: " || fail=1
listed "$tail:3:2"
PDK_ROOT="$good" prog_args="$refusals" run line_before 1 "4 files proven, 1 left out (not Liberty), 0 refused as listed, 1 failed" \
    "FAIL \$PDK_ROOT/$tail: listed to be refused at 3:2, but refused at 4:2: " || fail=1
listed "$tail:4:2" "kitA/libs.ref/libX/lib/define.lib:1:1"
PDK_ROOT="$good" prog_args="$refusals" run listed_but_parses 1 "3 files proven, 1 left out (not Liberty), 1 refused as listed, 1 failed" \
    'FAIL $PDK_ROOT/kitA/libs.ref/libX/lib/define.lib: listed to be refused at 1:1, but it parses and reads back' || fail=1
listed "$tail:4:2" "kitB/libs.ref/libY/lib/not_library_first_group_cell.lib:1:1"
PDK_ROOT="$good" prog_args="$refusals" run listed_but_left_out 1 "4 files proven, 0 left out (not Liberty), 1 refused as listed, 1 failed" \
    "FAIL \$PDK_ROOT/kitB/libs.ref/libY/lib/not_library_first_group_cell.lib: listed to be refused at 1:1, but left out as not Liberty: first group is 'cell'" || fail=1
listed "$tail:4:2" "kitZ/libs.ref/libZ/lib/gone.lib:4:2"
PDK_ROOT="$good" prog_args="$refusals" run listed_but_missing 1 "4 files proven, 1 left out (not Liberty), 1 refused as listed, 1 failed" \
    'FAIL $PDK_ROOT/kitZ/libs.ref/libZ/lib/gone.lib is listed to be refused at 4:2, but the population holds no such file' || fail=1

# a garbled list, or none, fails before any file is read
n=0
for row in "$tail" "$tail:4" "$tail:4:two" "$tail:0:2" "$tail:4:-2" ":4:2"; do
    n=$((n + 1)); listed "$row"
    PDK_ROOT="$good" prog_args="$refusals" run "garbled_row_$n" 1 "" "FAIL: $refusals:1: " || fail=1
done
listed "$tail:4:2" "$tail:4:2"
PDK_ROOT="$good" prog_args="$refusals" run listed_twice 1 "" "FAIL: $refusals:2: $tail is listed twice" || fail=1
PDK_ROOT="$good" prog_args="$out/no_such_list.txt" run no_list 1 "" "FAIL: cannot read the list of refusals $out/no_such_list.txt" || fail=1

exit $fail
