#!/usr/bin/env bash
# Usage: estimate_c432_yosys.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/estimate_c432
rm -rf "$w"; mkdir -p "$w"
fail() { echo "estimate_c432_yosys: $*" >&2; exit 1; }
for tool in yosys yosys-abc python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# the flow's plain 25 C map library, else the kit's tt_025C_1v80 cut to the sixteen map cells
lib=build/lib/map_plain/sileak_sky130_fd_sc_hd_map_plain__tt_025C_1v80.lib
if [ ! -f "$lib" ]; then
  kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
  cells=$(grep -v '^#' cells/map.txt | paste -sd, -)
  "$sileak" subset "$kit" --cells "$cells" -o "$w/map.lib" > "$w/subset.txt" 2>&1 || { cat "$w/subset.txt"; fail "sileak subset failed"; }
  lib=$w/map.lib
fi
echo "library $lib"

bash yosys/map_design.sh tests/fixtures/iscas85/c432.v "$lib" "$w/c432" > "$w/map.txt" 2>&1 || { cat "$w/map.txt"; fail "map_design.sh failed"; }
"$sileak" estimate "$w/c432.json" --lib "$lib" --random 200 --seed 19 --json "$w/estimate.json" > "$w/estimate.txt" 2>&1 ||
  { cat "$w/estimate.txt"; fail "sileak estimate failed"; }
cat "$w/estimate.txt"

# the same vectors through Yosys' eval on the mapped netlist, its cells read as their functions
python3 - "$w" "$lib" <<'EOF' || fail "cannot write the Yosys script"
import json, sys
w, lib = sys.argv[1], sys.argv[2]
run = json.load(open(w + "/estimate.json"))
assert all("[" not in n for n in run["inputs"] + run["outputs"]), "c432's ports are single bits"
with open(w + "/eval.ys", "w") as ys:
    ys.write('read_json "%s/c432.json"\nread_liberty -overwrite "%s"\nhierarchy -top c432\nflatten\n' % (w, lib))
    for k, v in enumerate(run["vectors"]):
        sets = " ".join("-set %s %s" % (n, b) for n, b in zip(run["inputs"], v["vector"]))
        shows = " ".join("-show %s" % n for n in run["outputs"])
        ys.write("log VECTOR %d\neval %s %s\n" % (k, sets, shows))
EOF
yosys -q -l "$w/eval.log" -s "$w/eval.ys" > "$w/eval.out" 2>&1 || { tail -20 "$w/eval.out"; fail "yosys eval failed"; }

python3 - "$w" "$lib" <<'EOF'
import json, re, sys
w, lib = sys.argv[1], sys.argv[2]
run = json.load(open(w + "/estimate.json"))
vectors, outputs = run["vectors"], run["outputs"]
bad = []
if len(vectors) != 200:
    bad.append("%d vectors, not 200" % len(vectors))
if sorted(run.get("sileak", {})) != ["commit", "version"]:
    bad.append("no sileak version block: %r" % run.get("sileak"))
if run["corner"].get("name") != "tt_025C_1v80" or run["corner"].get("temperature") != 25:
    bad.append("corner %r, not tt_025C_1v80 at 25 C" % run["corner"])
if [l["file"] for l in run["libraries"]] != [lib]:
    bad.append("libraries %r, not %s" % (run["libraries"], lib))

yosys, current = {}, None
for line in open(w + "/eval.log"):
    m = re.match(r"VECTOR (\d+)$", line.strip())
    if m:
        current = int(m.group(1))
        yosys[current] = {}
        continue
    m = re.match(r"\s*Eval result: \\(\S+) = 1'([01])\.", line)
    if m and current is not None:
        yosys[current][m.group(1)] = m.group(2)

for k, v in enumerate(vectors):
    got = yosys.get(k, {})
    if sorted(got) != sorted(outputs):
        bad.append("vector %d (%s): Yosys gave %s, not every output" % (k, v["vector"], sorted(got)))
        continue
    want = "".join(got[n] for n in outputs)
    if want != v["outputs"]:
        bad.append("vector %s: estimate %s, Yosys %s (outputs %s)" % (v["vector"], v["outputs"], want, " ".join(outputs)))
    total = sum(i["power_w"] for i in v["instances"])
    if abs(total - v["total_w"]) > 1e-12 * abs(total):
        bad.append("vector %s: total_w %r is not the sum of its instances %r" % (v["vector"], v["total_w"], total))

# each output takes both values, so the comparison is not on constants
for j, n in enumerate(outputs):
    if len({v["outputs"][j] for v in vectors}) != 2:
        bad.append("output %s takes one value over all 200 vectors" % n)

text = open(w + "/estimate.txt").read().split("\n")
start = next((i for i, l in enumerate(text) if l.startswith("largest instances")), None)
rows = [] if start is None else [l for l in text[start + 1:] if l.strip()]
if len(rows) != 10:
    bad.append("the largest instances table has %d rows, not 10" % len(rows))
if bad:
    print("\n".join(bad))
    sys.exit(1)
print("c432: 200 vectors of seed 19, every output of estimate equal to Yosys eval's (%d outputs)" % len(outputs))
EOF
