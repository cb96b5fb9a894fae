#!/usr/bin/env bash
# Device-model load, side by side in one run (architecture, section 2, fact 20; DR27): one nand3_1 deck
# under the kit's `.lib`, under the tt section flattened whole (bench/models_bench flatten) and under the
# include that sileak derives for its devices (models_bench derive); then a whole-netlist deck of the
# mapping cells (tests/scripts/mapping_deck.py, seed 15) under `.lib` and under its derived include, with
# time and peak memory, and its printed values compared. ngspice runs with sileak's .spiceinit. Prints
# the report as Markdown on stdout (reports/models-load.md); the samples go to
# BUILD/bench/models_load_samples.csv. Not a test: it fails only when a tool is missing, a run fails, or
# the two whole-netlist runs print different values.
# Usage: bench/models_load.sh [BUILD_DIR (default build)] [INSTANCES (default 1000)] [REPEATS (default 5)]
set -euo pipefail

here=$(cd "$(dirname "$0")/.." && pwd)
build=$(cd "${1:-$here/build}" && pwd)
instances=${2:-1000}
repeats=${3:-5}
die() { echo "models_load: $*" >&2; exit 1; }

[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
[[ "$instances" =~ ^[1-9][0-9]*$ ]] || die "INSTANCES must be a whole number above 0, not '$instances'"
[[ "$repeats" =~ ^[1-9][0-9]*$ ]] || die "REPEATS must be a whole number above 0, not '$repeats'"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
bench=$build/bench/models_bench
[ -f "$lib" ] || die "kit model library missing: $lib"
[ -f "$kit" ] || die "kit SPICE missing: $kit"
[ -x "$bench" ] || die "no $bench (build the bench folder first)"
. "$here/bench/build_version.sh"
read_build "$build/sileak"
[ -x /usr/bin/time ] && /usr/bin/time -f %M true >/dev/null 2>&1 || die "GNU time (/usr/bin/time) is missing"
command -v ngspice >/dev/null || die "ngspice is not on PATH"
command -v python3 >/dev/null || die "python3 is not on PATH"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
# sileak's .spiceinit (src/sim/ngspice.cpp, spiceinit_text)
printf '* sileak .spiceinit (written into each run folder)\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset noaskquit\n' \
    > "$work/.spiceinit"
cp "$kit" "$work/netlist.spice"

# the one-cell deck: nand3_1 with its inputs at !A&B&!C, one op at 125 C
sed -n '/^\.subckt sky130_fd_sc_hd__nand3_1 /,/^\.ends/p' "$kit" > "$work/cell.spice"
[ -s "$work/cell.spice" ] || die "the kit SPICE has no nand3_1"
cell_deck() {  # MODELS_LINE
    printf '* nand3_1, one op\n%s\n.include cell.spice\n.option gmin=1e-18 abstol=1e-18\n.temp 125\n' "$1"
    printf 'xdut a b c vss vss vdd vdd y sky130_fd_sc_hd__nand3_1\nvdd vdd 0 1.8\nvss vss 0 0\nva a 0 0\nvb b 0 1.8\nvc c 0 0\n'
    printf '.control\nset numdgt=12\nop\nprint i(vdd) i(vss) v(y)\n.endc\n.end\n'
}
cell_deck "*@@device-models" > "$work/cell_mark.sp"
"$bench" flatten "$lib" tt "$work/flat.spice" 2> "$work/flatten.log" || { cat "$work/flatten.log" >&2; die "flatten failed"; }
trimmed=$("$bench" derive "$lib" tt "$work/cell_mark.sp" "$work/models" "$work/cell.spice" 2> "$work/derive.log") ||
    { cat "$work/derive.log" >&2; die "derive failed for the one-cell deck"; }
cell_deck ".lib $lib tt" > "$work/cell_lib.sp"
cell_deck ".include flat.spice" > "$work/cell_flat.sp"
cell_deck ".include $trimmed" > "$work/cell_trimmed.sp"

csv=$build/bench/models_load_samples.csv
mkdir -p "$build/bench"
echo "deck,include,repeat,wall_s,peak_rss_kb" > "$csv"
declare -A walls rss
run_one() {  # DECK INCLUDE REPEAT: wall seconds and peak RSS of ngspice -b on work/DECK
    local t0 t1 s kb
    t0=$(date +%s%N)
    (cd "$work" && HOME=. OMP_NUM_THREADS=1 /usr/bin/time -f %M -o "$work/rss" ngspice -b "$1" > "$work/$1.out" 2> "$work/$1.err") ||
        { cat "$work/$1.err" >&2; die "ngspice failed on $1"; }
    t1=$(date +%s%N)
    kb=$(tail -n 1 "$work/rss")
    s=$(awk -v a="$t0" -v b="$t1" 'BEGIN { printf "%.3f", (b - a) / 1e9 }')
    walls[$1]+="$s "
    rss[$1]+="$kb "
    echo "$1,$2,$3,$s,$kb" >> "$csv"
}
median() { tr ' ' '\n' | grep -v '^$' | sort -g | awk '{ v[NR] = $1 } END { if (NR % 2) print v[(NR + 1) / 2]; else print (v[NR / 2] + v[NR / 2 + 1]) / 2 }'; }
values() { grep ' = ' "$work/$1.out" | grep -v '^Doing\|^Reference'; }

load_start=$(cut -d' ' -f1-3 /proc/loadavg)
# one untimed pass: page cache warm, and the three one-cell decks print the same values
for v in lib flat trimmed; do (cd "$work" && HOME=. ngspice -b "cell_$v.sp" > "cell_$v.sp.out" 2>&1) || die "ngspice failed on cell_$v.sp"; done
for v in flat trimmed; do
    diff <(values cell_lib.sp) <(values "cell_$v.sp") > /dev/null || die "the one-cell deck prints other values under $v than under .lib"
done
cell_values=$(values cell_lib.sp | wc -l)
for ((r = 1; r <= repeats; r++)); do
    for v in lib flat trimmed; do run_one "cell_$v.sp" "$v" "$r"; done
done

# the whole-netlist deck, once under each include
python3 "$here/tests/scripts/mapping_deck.py" "$kit" 15 "$instances" "*@@device-models" > "$work/map_mark.sp"
map_trimmed=$("$bench" derive "$lib" tt "$work/map_mark.sp" "$work/models" "$work/netlist.spice" 2> "$work/derive_map.log") ||
    { cat "$work/derive_map.log" >&2; die "derive failed for the whole-netlist deck"; }
sed "s|^\*@@device-models\$|.lib $lib tt|" "$work/map_mark.sp" > "$work/map_lib.sp"
sed "s|^\*@@device-models\$|.include $map_trimmed|" "$work/map_mark.sp" > "$work/map_trimmed.sp"
run_one map_trimmed.sp trimmed 1
run_one map_lib.sp lib 1
diff <(values map_lib.sp) <(values map_trimmed.sp) > "$work/map.diff" || { cat "$work/map.diff" >&2; die "the whole-netlist deck prints other values under its derived include"; }
map_values=$(values map_lib.sp | wc -l)
load_end=$(cut -d' ' -f1-3 /proc/loadavg)

mb() { awk -v k="$1" 'BEGIN { printf "%.0f", k / 1024 }'; }
ratio() { awk -v a="$1" -v b="$2" 'BEGIN { if (b <= 0) print "n/a"; else printf "%.1f", a / b }'; }
spread() { tr ' ' '\n' <<< "$1" | grep -v '^$' | sort -g | sed -n '1p;$p' | paste -sd -; }
declare -A med
for v in lib flat trimmed; do med[$v]=$(median <<< "${walls[cell_$v.sp]}"); done
commit=$(git -C "$here" rev-parse --short HEAD 2>/dev/null || echo unknown)
dirty=""
[ -z "$(git -C "$here" status --porcelain 2>/dev/null)" ] || dirty=" (with uncommitted changes in the working tree)"
cpu=$(lscpu 2>/dev/null | sed -n 's/^Model name: *//p' | head -n 1)
units=$(sed -n 's/.* \([0-9]*\) units kept of \([0-9]*\).*/\1 of \2/p' "$work/derive.log")
bins=$(grep -o 'subckt [^ ]* (bins [0-9]* of [0-9]*)' "$work/derive_map.log" | sed 's/subckt //' | paste -sd ';' | sed 's/;/; /g')

cat <<EOF
# Device-model load: the kit's \`.lib\` against the derived include

Generated by bench/models_load.sh; do not edit by hand. Run: \`bash bench/models_load.sh ${build##*/} ${instances} ${repeats}\`,
sileak ${version} at commit ${commit:0:12}, $(date -u '+%Y-%m-%d %H:%M UTC').

Machine: nproc $(nproc), CPU ${cpu:-unknown}, $(uname -sr); load average (1, 5, 15 min) ${load_start} at
the start and ${load_end} at the end (the machine is shared). $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -n 1),
sileak's .spiceinit (ngbehavior=hsa, one thread). Model library: \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt.

## One cell

A deck of nand3_1 (its kit subckt alone), one op at 125 C, under three includes. Wall time of
\`ngspice -b\`, the median of ${repeats} runs (round-robin, after one untimed pass); the op itself takes
milliseconds, so this is the model load. All three print the same ${cell_values} values.

| include | wall time (s) | fastest-slowest (s) | peak RSS (MB) | against \`.lib\` |
|---|---|---|---|---|
| \`.lib sky130.lib.spice tt\` | ${med[lib]} | $(spread "${walls[cell_lib.sp]}") | $(mb "$(median <<< "${rss[cell_lib.sp]}")") | 1 |
| the tt section flattened whole | ${med[flat]} | $(spread "${walls[cell_flat.sp]}") | $(mb "$(median <<< "${rss[cell_flat.sp]}")") | $(ratio "${med[lib]}" "${med[flat]}") x faster |
| the derived include (${units} units) | ${med[trimmed]} | $(spread "${walls[cell_trimmed.sp]}") | $(mb "$(median <<< "${rss[cell_trimmed.sp]}")") | $(ratio "${med[lib]}" "${med[trimmed]}") x faster |

## Whole netlist

${instances} instances of the mapping cells (tests/scripts/mapping_deck.py, seed 15), the kit SPICE included,
one op at the default options. Kept bins: ${bins}. Both runs print the same ${map_values} values.

| include | wall time (s) | peak RSS (MB) |
|---|---|---|
| \`.lib sky130.lib.spice tt\` | ${walls[map_lib.sp]% } | $(mb "${rss[map_lib.sp]% }") |
| the derived include | ${walls[map_trimmed.sp]% } | $(mb "${rss[map_trimmed.sp]% }") |

Run: \`bash bench/models_load.sh ${build##*/} ${instances} ${repeats}\`, commit ${commit}${dirty}, $(date -u '+%Y-%m-%d %H:%M UTC').
Samples: ${build##*/}/bench/models_load_samples.csv.
EOF
