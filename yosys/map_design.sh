#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
check="$here/netlist_check.py"
prog=map_design

if [ $# -ne 3 ]; then
  echo "usage: bash yosys/map_design.sh DESIGN.v LIBERTY OUT   (writes OUT.v, OUT.json and OUT.log)" >&2
  exit 2
fi
design=$1
lib=$2
out=$3
log="$out.log"

mkdir -p "$(dirname "$out")" 2>/dev/null && rm -f "$out.v" "$out.json" && : > "$log" 2>/dev/null || {
  echo "map_design: REFUSED: cannot write $out.v, $out.json and $log" >&2
  exit 2
}
say() { printf 'map_design: %s\n' "$@" | tee -a "$log"; }
finish() { say "$2"; exit "$1"; }

for tool in yosys yosys-abc python3; do
  command -v "$tool" > /dev/null || finish 3 "FAILED: $tool is not on PATH"
done
for file in "$design" "$lib"; do
  [ -f "$file" ] && [ -r "$file" ] || finish 2 "REFUSED: no readable file $file"
done

# abc hangs under a long TMPDIR
export TMPDIR=/tmp
work=$(mktemp -d /tmp/sileak-map.XXXXXX) || finish 3 "FAILED: no work folder under /tmp"
written=no
trap 'rm -rf "$work"; [ $written = yes ] || rm -f "$out.v" "$out.json"' EXIT

source "$here/steps.sh"

# netlist_check STEP ARGS...: exit 2 is a refusal, any other failure means the check did not run
netlist_check() {
  python3 "$check" "$@" | sed 's/^/map_design: /' | tee -a "$log"
  case ${PIPESTATUS[0]} in
    0) ;;
    2) exit 2 ;;
    *) finish 3 "FAILED: netlist_check.py $1 did not run to its end" ;;
  esac
}

# library and what abc needs
cat > "$work/library.ys" <<EOF
read_liberty -ignore_miss_func "$lib"
aigmap
write_json -noscopeinfo "$work/library.json"
EOF
yosys_step library || finish 2 "REFUSED: Yosys cannot read $lib as Liberty: $error"
netlist_check library "$work/library.json" "$lib"

# the design's top
design_top

# elaboration, library cells read as their functions
cat > "$work/elaborate.ys" <<EOF
read_liberty -ignore_miss_func "$lib"
read_verilog -noautowire "$design"
hierarchy -check -top $top
proc
flatten
hierarchy -top $top
opt_clean
write_json -noscopeinfo "$work/flat.json"
write_rtlil "$work/flat.il"
EOF
yosys_step elaborate || finish 2 "REFUSED: Yosys cannot elaborate $top of $design: $error"
netlist_check storage "$work/flat.json" "$top"

# the merged-library cache is turned off, because it keys on the file's path and time and would give a
# library rewritten within the same second as it was
cat > "$work/map.ys" <<EOF
read_rtlil "$work/flat.il"
read_liberty -lib "$lib"
hierarchy -check -top $top
synth -top $top -flatten
libcache -scl -disable
abc -liberty "$lib"
opt_clean
hierarchy -check -top $top
stat
write_verilog -noattr "$work/mapped.v"
write_json -noscopeinfo "$work/mapped.json"
EOF
yosys_step map || finish 3 "FAILED: Yosys could not map $top onto $lib: $error"
netlist_check mapped "$work/mapped.json" "$work/library.json" "$top"

# proof where OUT.v is written
cp "$work/mapped.v" "$out.v" && cp "$work/mapped.json" "$out.json" || finish 3 "FAILED: cannot write $out.v and $out.json"
bash "$here/prove_mapped.sh" "$design" "$lib" "$out.v" "$log" | sed 's/^prove_mapped: /map_design: /'
status=${PIPESTATUS[0]}
[ $status -eq 0 ] || finish $status "$out.v and $out.json removed; $log kept"
written=yes
say "wrote $out.v, $out.json and $log"
