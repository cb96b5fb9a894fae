#!/usr/bin/env bash
# Liberty read speed, side by side in one run: sileak parse, sileak parse + write (bench/liberty_bench),
# Yosys `read_liberty -lib` and OpenSTA `read_liberty`, on the kit's tt_025C_1v80 library (12.8 MB) and,
# for each tool's start-up, on the project's small sample library. Each command runs REPEATS times,
# round-robin so drift hits all alike; the table holds medians. Wall time is taken around the command
# (date +%s%N), peak RSS from GNU time (%M). Prints the report as Markdown on stdout; the samples go to
# BUILD/bench/liberty_speed_samples.csv. Not a test: it fails only when a tool is missing, a read fails, or
# liberty_bench was built from uncommitted changes or outside a git tree (the report names its commit).
# Usage: bench/liberty_speed.sh [BUILD_DIR (default build)] [REPEATS (default 5)]
set -euo pipefail

here=$(cd "$(dirname "$0")/.." && pwd)
build=$(cd "${1:-$here/build}" && pwd)
repeats=${2:-5}
die() { echo "liberty_speed: $*" >&2; exit 1; }

[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
[[ "$repeats" =~ ^[1-9][0-9]*$ ]] || die "REPEATS must be a whole number above 0, not '$repeats'"
big=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
tiny=$here/docs/samples/sileak_sky130_fd_sc_hd_extracted__tt_125C_1v80.lib
bench=$build/bench/liberty_bench
[ -f "$big" ] || die "kit library missing: $big"
[ -f "$tiny" ] || die "small sample library missing: $tiny"
[ -x "$bench" ] || die "no $bench (build the bench folder first)"
# the commit and build type of the program measured, not of the tree this script runs in
about=$("$bench" --version) || die "$bench --version failed"
version=$(sed -n 's/^sileak //p' <<<"$about")
commit=$(sed -n 's/^commit //p' <<<"$about")
build_type=$(sed -n 's/^build type //p' <<<"$about")
[ -n "$version" ] && [ -n "$commit" ] && [ -n "$build_type" ] || die "$bench --version names no version, commit or build type"
[ "$commit" != unknown ] || die "$bench was built outside a git tree, so no commit names it; build a clone"
[[ "$commit" != *-dirty ]] || die "$bench was built from commit ${commit%-dirty} with uncommitted changes; commit them or build a clean clone"
[ -x /usr/bin/time ] && /usr/bin/time -f %M true >/dev/null 2>&1 || die "GNU time (/usr/bin/time) is missing"
command -v yosys >/dev/null || die "yosys is not on PATH"
command -v sta >/dev/null || die "sta (OpenSTA) is not on PATH"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
printf 'read_liberty %s\n' "$big" > "$work/big.tcl"
printf 'read_liberty %s\n' "$tiny" > "$work/tiny.tcl"

tools=(sileak_parse sileak_parse_write yosys opensta)
declare -A label=(
    [sileak_parse]="sileak parse"
    [sileak_parse_write]="sileak parse + write"
    [yosys]="Yosys read_liberty -lib"
    [opensta]="OpenSTA read_liberty"
)
set_cmd() {  # set_cmd TOOL SIZE: the command in the array words
    local file=$big tcl=$work/big.tcl
    [ "$2" = tiny ] && file=$tiny tcl=$work/tiny.tcl
    case $1 in
        sileak_parse) words=("$bench" parse "$file") ;;
        sileak_parse_write) words=("$bench" parse-write "$file") ;;
        yosys) words=(yosys -q -p "read_liberty -lib $file") ;;
        opensta) words=(sta -no_init -no_splash -exit "$tcl") ;;
    esac
}

csv=$build/bench/liberty_speed_samples.csv
echo "tool,size,repeat,wall_s,peak_rss_kb" > "$csv"
declare -A walls rss inproc
words=()
run_one() {  # run_one TOOL SIZE REPEAT
    set_cmd "$1" "$2"
    local t0 t1 kb
    t0=$(date +%s%N)
    if ! /usr/bin/time -f %M -o "$work/rss" "${words[@]}" > "$work/out" 2>&1; then
        cat "$work/out" >&2
        die "${label[$1]} failed on the $2 library"
    fi
    t1=$(date +%s%N)
    kb=$(tail -n 1 "$work/rss")
    local s; s=$(awk -v a="$t0" -v b="$t1" 'BEGIN { printf "%.4f", (b - a) / 1e9 }')
    walls[$1,$2]+="$s "
    rss[$1,$2]+="$kb "
    if [[ $1 == sileak_* && $2 == big ]]; then
        inproc[$1]+="$(sed -n 's/.* parse \([0-9.e-]*\) s.*/\1/p' "$work/out") "
    fi
    echo "$1,$2,$3,$s,$kb" >> "$csv"
}
median() { tr ' ' '\n' | grep -v '^$' | sort -g | awk '{ v[NR] = $1 } END { if (NR % 2) print v[(NR + 1) / 2]; else print (v[NR / 2] + v[NR / 2 + 1]) / 2 }'; }

load_start=$(cut -d' ' -f1-3 /proc/loadavg)
# One untimed pass first: page cache warm, and every read checked before anything is timed.
for t in "${tools[@]}"; do for size in tiny big; do
    set_cmd "$t" "$size"
    "${words[@]}" > "$work/out" 2>&1 || { cat "$work/out" >&2; die "${label[$t]} failed on the $size library"; }
done; done
for ((r = 1; r <= repeats; r++)); do
    for t in "${tools[@]}"; do for size in tiny big; do run_one "$t" "$size" "$r"; done; done
done

declare -A med_big med_tiny med_net med_rss
for t in "${tools[@]}"; do
    med_big[$t]=$(median <<< "${walls[$t,big]}")
    med_tiny[$t]=$(median <<< "${walls[$t,tiny]}")
    med_net[$t]=$(awk -v a="${med_big[$t]}" -v b="${med_tiny[$t]}" 'BEGIN { printf "%.4f", a - b }')
    med_rss[$t]=$(median <<< "${rss[$t,big]}")
done
ratio() { awk -v a="$1" -v b="$2" 'BEGIN { if (b <= 0) print "n/a"; else printf "%.2f", a / b }'; }
mb() { awk -v k="$1" 'BEGIN { printf "%.1f", k / 1024 }'; }

load_end=$(cut -d' ' -f1-3 /proc/loadavg)
cpu=$(lscpu 2>/dev/null | sed -n 's/^Model name: *//p' | head -n 1)
size_mb=$(awk -v b="$(stat -c %s "$big")" 'BEGIN { printf "%.1f", b / 1e6 }')
yv=$(yosys -V 2>/dev/null | head -n 1)
sv=$(sta -version 2>/dev/null | head -n 1)

cat <<EOF
# Liberty read speed: sileak against Yosys and OpenSTA

Generated by bench/liberty_speed.sh; do not edit by hand.

Machine: nproc $(nproc), CPU ${cpu:-unknown}, $(uname -sr); load average (1, 5, 15 min) ${load_start} at
the start and ${load_end} at the end (the machine is shared, so the spread column matters). Tools: ${yv}; OpenSTA ${sv}; sileak's
bench/liberty_bench built in ${build##*/} (sileak ${version} at commit ${commit:0:12}, build type ${build_type}, -O2).

Library: \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib (${size_mb} MB).
Start-up library: docs/samples/sileak_sky130_fd_sc_hd_extracted__tt_125C_1v80.lib ($(stat -c %s "$tiny") bytes, the
project's small sample), read the same way; "net" is the median on the kit library less the median on it.

Commands (FILE is either library; one untimed pass of each first, then ${repeats} timed rounds, round-robin):

    $(basename "$bench") parse FILE                     # sileak parse
    $(basename "$bench") parse-write FILE               # sileak parse + write, text kept in memory
    yosys -q -p "read_liberty -lib FILE"
    sta -no_init -no_splash -exit read.tcl          # read.tcl: read_liberty FILE

Wall time is the median of ${repeats} runs in seconds, start-up included; peak RSS is GNU time's maximum
resident set (median), on each library. Ratios are sileak's (or the row's) time over the other tool's:
below 1 is faster.

| reader | kit library (s) | kit, fastest-slowest (s) | start-up library (s) | net of start-up (s) | peak RSS, kit (MB) | peak RSS, start-up (MB) | raw / Yosys | raw / OpenSTA | net / Yosys | net / OpenSTA |
|---|---|---|---|---|---|---|---|---|---|---|
EOF
for t in "${tools[@]}"; do
    spread=$(tr ' ' '\n' <<< "${walls[$t,big]}" | grep -v '^$' | sort -g | sed -n '1p;$p' | paste -sd -)
    echo "| ${label[$t]} | ${med_big[$t]} | ${spread} | ${med_tiny[$t]} | ${med_net[$t]} | $(mb "${med_rss[$t]}") | $(mb "$(median <<< "${rss[$t,tiny]}")") |" \
         "$(ratio "${med_big[$t]}" "${med_big[yosys]}") | $(ratio "${med_big[$t]}" "${med_big[opensta]}") |" \
         "$(ratio "${med_net[$t]}" "${med_net[yosys]}") | $(ratio "${med_net[$t]}" "${med_net[opensta]}") |"
done
p_in=$(median <<< "${inproc[sileak_parse]}")
pw_in=$(median <<< "${inproc[sileak_parse_write]}")
raw=$(ratio "${med_big[sileak_parse]}" "${med_big[yosys]}")
net=$(ratio "${med_net[sileak_parse]}" "${med_net[yosys]}")
verdict() { awk -v r="$1" 'BEGIN { if (r == "n/a") print "cannot be compared"; else if (r < 1) print "faster than"; else if (r > 1) print "slower than"; else print "as fast as" }'; }
cat <<EOF

sileak parse is **$(verdict "$raw") Yosys** with start-up counted (${med_big[sileak_parse]} s against
${med_big[yosys]} s, ratio ${raw}) and **$(verdict "$net") Yosys** net of start-up (${med_net[sileak_parse]} s against
${med_net[yosys]} s, ratio ${net}). Against OpenSTA it is $(verdict "$(ratio "${med_big[sileak_parse]}" "${med_big[opensta]}")") OpenSTA
(ratio $(ratio "${med_big[sileak_parse]}" "${med_big[opensta]}") raw, $(ratio "${med_net[sileak_parse]}" "${med_net[opensta]}") net).
sileak's own timer around parse_file, inside the process: median ${p_in} s (parse run) and ${pw_in} s (parse +
write run); the rest of its wall time is process start, freeing the model and exit.

Run: \`bash bench/liberty_speed.sh ${build##*/} ${repeats}\`, sileak ${version} at commit ${commit:0:12}, $(date -u '+%Y-%m-%d %H:%M UTC').
Samples: ${build##*/}/bench/liberty_speed_samples.csv.
EOF
