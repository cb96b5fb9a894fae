#!/usr/bin/env bash
# A deck of several chains that fails runs again as one deck a chain. A stub first on PATH runs ngspice and,
# for a deck whose title names several chains, then writes the line of a failed convergence aid to stderr,
# which fails that deck. inv from the kit's plain SPICE, k and m in {1, 2}, 125 C.
#   pass  the four chains pass alone: exit 0, a note names the failed deck, the JSON and report_fanout.py
#         count it, and every point comes from the decks of one chain
#   fail  the stub fails the decks with m = 2 alone as well: exit 1, naming those two chains
# Usage: chain_split.sh SILEAK pass|fail
set -u
sileak=$1 mode=$2
w=build/unit-tests/cli/chain_split_$mode
rm -rf "$w"; mkdir -p "$w/bin" "$w/tmp"
fail() { echo "chain_split $mode: $*" >&2; exit 1; }
real=$(command -v ngspice) || fail "no ngspice on PATH"
cat >"$w/bin/ngspice" <<STUB
#!/usr/bin/env bash
[ "\$1" = -b ] || exec "$real" "\$@"
title=\$(head -1 "\$2")
"$real" "\$@"; rc=\$?
case \$title in
  *" chains of fanin-fanout"*) echo "Warning: source stepping failed" >&2 ;;
  *"fanout m = 2,"*) [ "$mode" = fail ] && echo "Warning: source stepping failed" >&2 ;;
esac
exit \$rc
STUB
chmod +x "$w/bin/ngspice"
PATH="$PWD/$w/bin:$PATH" TMPDIR=$PWD/$w/tmp "$sileak" chain inv --fanin-fanout 1,2 --fanout 1,2 --temp 125 \
  --netlist-kind plain --no-cache --json "$w/chain.json" >"$w/stdout" 2>"$w/stderr"
rc=$?
cat "$w/stdout" "$w/stderr"
grep -qF "sileak chain: note: sky130_fd_sc_hd__inv_1 chains k 1 m 1 to k 2 m 2 (plain) failed; its 4 chains run again, one deck each" \
  "$w/stderr" || fail "no note that the deck of four chains failed and runs again"
case $mode in
  pass)
    [ "$rc" = 0 ] || fail "chain exit $rc"
    python3 - "$w/chain.json" <<'PY' || fail "the JSON does not show the split"
import json, sys
d = json.load(open(sys.argv[1]))
assert d["failed"] == [], d["failed"]
assert d["decks"] == 1 + 1 + 4, d["decks"]
(split,) = d["split_decks"]
assert "chains k 1 m 1 to k 2 m 2 (plain)" in split and "Warning: source stepping failed" in split, split
for s in d["states"]:
    assert sorted((g["k"], g["m"]) for g in s["grid"] if g["ok"]) == [(1, 1), (1, 2), (2, 1), (2, 2)], s
PY
    # stamped with one clean commit, so that the report can be made in a tree with uncommitted changes too
    python3 tests/scripts/stamp_commit.py 0123456789abcdef0123456789abcdef01234567 "$w/chain.json" ||
      fail "stamp_commit.py failed"
    python3 scripts/report_fanout.py -o "$w/fanout.md" "$w/chain.json" || fail "report_fanout.py failed"
    grep -qF "Decks of several chains that failed and ran again one deck a chain: inv_1 plain, 1." "$w/fanout.md" ||
      fail "the report does not count the failed deck"
    ;;
  fail)
    [ "$rc" = 1 ] || fail "chain exit $rc, not 1"
    for km in "k 1 m 2" "k 2 m 2"; do
      grep -qF "sileak chain: FAILED sky130_fd_sc_hd__inv_1 chain $km (plain): ngspice wrote to stderr" "$w/stderr" ||
        fail "no failure names chain $km"
    done
    [ "$(grep -c "sileak chain: FAILED" "$w/stderr")" = 2 ] || fail "not exactly the two chains with m = 2 failed"
    ;;
  *) fail "mode pass or fail, not $mode" ;;
esac
echo "chain_split $mode: the deck of four chains failed and its chains ran one deck each"
