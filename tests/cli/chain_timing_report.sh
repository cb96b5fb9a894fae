#!/usr/bin/env bash
# report_fanout.py --timing on tests/cases/chain/timing/timing.json, three runs a binary listed out of
# order: the section names the command, the script's run and both commits, lists each binary's runs in
# order with their median, and gives the ratio of the medians. A failed run, a run from the cache, two
# runs of one commit, a binary with no run, a missing key, a missing file and text that is no JSON are
# refused with exit status 2.
# Usage: chain_timing_report.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/chain_timing_report
rm -rf "$w"; mkdir -p "$w"
fail() { echo "chain_timing_report: $*" >&2; exit 1; }
t=tests/cases/chain/timing/timing.json
"$sileak" chain inv_1 --fanin-fanout 1 --fanout 1 --temp 25 --netlist tests/cases/chain/zero_load \
  --netlist-kind extracted --cache "$w/cache" --json "$w/zero.json" >"$w/zero.txt" 2>&1 ||
  { cat "$w/zero.txt"; fail "the zero_load run failed"; }
# stamped with one clean commit, so that the report can be made in a tree with uncommitted changes too
python3 tests/scripts/stamp_commit.py 0123456789abcdef0123456789abcdef01234567 "$w/zero.json" ||
  fail "stamp_commit.py failed"
python3 scripts/report_fanout.py --timing $t -o "$w/fanout.md" "$w/zero.json" || fail "report_fanout.py failed"
sed -n '/^## The grid/,/^## Per state/p' "$w/fanout.md"
has() { grep -qF -- "$1" "$w/fanout.md" || fail "the report does not say: $1"; }
has "## The grid's decks, before and after"
has "Wall seconds of \`sileak chain inv --fanin-fanout 1..5 --fanout 1..5 --temp 125 --no-cache\` with the binary of each commit"
has "(8 processors, load average 3.10 3.40 5.00 at the start). Made with \`bash scripts/chain_timing.sh 1111111 3\`."
has "| before | 1111111 | 26 | 4.95, 4.43, 4.80 | 4.80 |"
has "| after | 2222222 | 7 | 2.10, 1.90, 2.00 | 2.00 |"
has "The median run after takes 0.42 of the time before."
has "Made with \`python3 scripts/report_fanout.py --timing $t -o $w/fanout.md"
has "No deck of several chains failed."
# refusals, each from a copy with one fault
bad() {
  local name=$1 text=$2 edit=$3
  python3 - "$t" "$w/$name.json" "$edit" <<'PY'
import json, sys
d = json.load(open(sys.argv[1]))
exec(sys.argv[3])
json.dump(d, open(sys.argv[2], "w"))
PY
  python3 scripts/report_fanout.py --timing "$w/$name.json" -o "$w/$name.md" "$w/zero.json" 2>"$w/$name.err"
  rc=$?
  [ "$rc" = 2 ] || fail "$name: exit $rc, not 2"
  grep -qF -- "$text" "$w/$name.err" || { cat "$w/$name.err"; fail "$name: the refusal does not say: $text"; }
}
bad failed "the after run 2 failed: chain k 1, m 1: gmin-dependent" 'd["runs"][4]["failed"] = ["chain k 1, m 1: gmin-dependent"]'
bad cached "the before run 3 took 1 decks from the cache" 'd["runs"][3]["decks_from_cache"] = 1'
bad one_commit "the runs before and after are of one commit, 1111111" 'd["after"]["commit"] = "1111111"'
bad no_after "no run after" 'd["runs"] = [r for r in d["runs"] if r["binary"] == "before"]'
bad stranger "a run of neither binary" 'd["runs"][0]["binary"] = "between"'
bad no_runs "has no runs: not the timing JSON of scripts/chain_timing.sh" 'del d["runs"]'
bad no_wall "the inputs are garbled: KeyError: 'wall_s'" 'del d["runs"][2]["wall_s"]'
python3 scripts/report_fanout.py --timing "$w/none.json" -o "$w/none.md" "$w/zero.json" 2>"$w/none.err"
[ $? = 2 ] && grep -qF "cannot read $w/none.json" "$w/none.err" || fail "a missing timing file was not refused"
echo '{"command": ' >"$w/garbled.json"
python3 scripts/report_fanout.py --timing "$w/garbled.json" -o "$w/garbled.md" "$w/zero.json" 2>"$w/garbled.err"
[ $? = 2 ] && grep -qF "is not JSON" "$w/garbled.err" || fail "a timing file that is no JSON was not refused"
echo "chain_timing_report: the section tabulates both binaries' runs; bad timing files are refused"
