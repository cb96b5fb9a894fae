#!/usr/bin/env bash
# The chain grid's time before and after (reports/fanout.md): `sileak chain inv --fanin-fanout 1..5
# --fanout 1..5 --temp 125 --no-cache` with the binary of COMMIT and with build/sileak, in turn and back to
# back, REPEATS times each. COMMIT is built from `git archive` into build/chain/timing/<commit>/ unless
# its binary is there. Output: build/chain/timing/timing.json, which report_fanout.py --timing reads, and
# each run's --json and stdout.
# Usage: chain_timing.sh COMMIT [REPEATS]
set -euo pipefail
cd "$(dirname "$0")/.."
[ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: $0 COMMIT [REPEATS]" >&2; exit 2; }
repeats=${2:-3}
[[ $repeats =~ ^[1-9][0-9]*$ ]] || { echo "chain_timing: REPEATS '$repeats' is not a count" >&2; exit 2; }
full=$(git rev-parse --verify --quiet "$1^{commit}") || { echo "chain_timing: no commit $1" >&2; exit 2; }
before=$(git rev-parse --short "$full")
after=$(git rev-parse --short HEAD)
[ "$before" != "$after" ] || { echo "chain_timing: $1 is HEAD; name an earlier commit" >&2; exit 2; }
[ -x build/sileak ] || { echo "chain_timing: build/sileak is missing; bash scripts/setup.sh builds it" >&2; exit 1; }
out=build/chain/timing
mkdir -p "$out"

# the earlier commit's binary
old=$out/$before
if [ ! -x "$old/build/sileak" ]; then
  rm -rf "$old"
  mkdir -p "$old/src"
  git archive "$full" | tar -x -C "$old/src"
  cmake -S "$old/src" -B "$old/build" -DCMAKE_BUILD_TYPE=Release >"$old/cmake.log" 2>&1 ||
    { cat "$old/cmake.log"; exit 1; }
  cmake --build "$old/build" --target sileak -j"$(nproc)" >"$old/build.log" 2>&1 || { tail -20 "$old/build.log"; exit 1; }
fi

# the runs, alternating
args=(chain inv --fanin-fanout 1..5 --fanout 1..5 --temp 125 --no-cache)
load=$(cut -d' ' -f1-3 /proc/loadavg)
runs=()
for i in $(seq "$repeats"); do
  for which in before after; do
    bin=build/sileak
    [ "$which" = before ] && bin=$old/build/sileak
    t0=$(date +%s.%N)
    "$bin" "${args[@]}" --json "$out/${which}_$i.json" >"$out/${which}_$i.txt" ||
      { echo "chain_timing: the $which run $i failed" >&2; exit 1; }
    t1=$(date +%s.%N)
    runs+=("$which" "$i" "$out/${which}_$i.json" "$t0" "$t1")
  done
done

dirty=$(git status --porcelain --untracked-files=no | wc -l)
python3 - "$out/timing.json" "$before" "$after" "$dirty" "$repeats" "$(nproc)" "$load" "${args[*]}" "${runs[@]}" <<'PY'
import json, sys
path, before, after, dirty, repeats, cores, load, command = sys.argv[1:9]
rest = sys.argv[9:]
runs = []
for i in range(0, len(rest), 5):
    which, n, js, t0, t1 = rest[i:i + 5]
    d = json.load(open(js))
    runs.append({"binary": which, "repeat": int(n), "json": js, "wall_s": float(t1) - float(t0),
                 "seconds": d["seconds"], "decks": d["decks"], "decks_from_cache": d["decks_from_cache"],
                 "failed": d["failed"]})
t = {"command": "sileak " + command,
     "made_with": "bash scripts/chain_timing.sh %s %s" % (before, repeats),
     "before": {"commit": before, "binary": "build/chain/timing/%s/build/sileak" % before},
     "after": {"commit": after, "uncommitted_changes": int(dirty) > 0, "binary": "build/sileak"},
     "processors": int(cores), "load_average_at_start": load, "runs": runs}
with open(path, "w") as f:
    json.dump(t, f, indent=1)
    f.write("\n")
PY
echo "chain_timing: $out/timing.json"
python3 - "$out/timing.json" <<'PY'
import json, sys
for r in json.load(open(sys.argv[1]))["runs"]:
    print("%-6s %d: %6.2f s wall, %6.2f s by chain, %d decks" % (r["binary"], r["repeat"], r["wall_s"], r["seconds"], r["decks"]))
PY
