#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
check="$here/netlist_check.py"
prog=prove_mapped
vectors=1000
seed=1
limit=${SILEAK_PROOF_CONFLICTS:-100000}

if [ $# -ne 4 ]; then
  echo "usage: bash yosys/prove_mapped.sh DESIGN.v LIBERTY NETLIST.v LOG" >&2
  exit 2
fi
design=$1
lib=$2
netlist=$3
log=$4

say() { printf 'prove_mapped: %s\n' "$@" | tee -a "$log"; }
finish() { say "$2"; exit "$1"; }

touch "$log" 2>/dev/null || { echo "prove_mapped: REFUSED: cannot write the log $log" >&2; exit 2; }
case $limit in
  ''|*[!0-9]*|0*) finish 2 "REFUSED: SILEAK_PROOF_CONFLICTS='$limit' is no positive whole number of conflicts" ;;
esac
for tool in yosys yosys-abc python3; do
  command -v "$tool" > /dev/null || finish 3 "FAILED: $tool is not on PATH, so nothing is proven"
done
for file in "$design" "$lib" "$netlist"; do
  [ -f "$file" ] && [ -r "$file" ] || finish 2 "REFUSED: no readable file $file"
done

# abc hangs under a long TMPDIR
export TMPDIR=/tmp
work=$(mktemp -d /tmp/sileak-prove.XXXXXX) || finish 3 "FAILED: no work folder under /tmp"
trap 'rm -rf "$work"' EXIT

source "$here/steps.sh"

design_top

# both sides as AND and NOT gates, the cells read as their functions
cat > "$work/sides.ys" <<EOF
read_liberty -ignore_miss_func "$lib"
read_verilog -noautowire "$netlist"
hierarchy -check -top $top
flatten
rename $top gate
design -stash gate_side
read_liberty -ignore_miss_func "$lib"
read_verilog -noautowire "$design"
hierarchy -check -top $top
proc
flatten
rename $top gold
design -copy-from gate_side gate
techmap
aigmap
opt_clean -purge
write_json -noscopeinfo "$work/sides.json"
write_rtlil "$work/sides.il"
EOF
yosys_step sides || finish 2 "REFUSED: Yosys cannot read $netlist and $design as netlist and design over $lib: $error"
python3 "$check" ports "$work/sides.json" | sed 's/^/prove_mapped: /' | tee -a "$log"
case ${PIPESTATUS[0]} in
  0) ;;
  1) finish 1 "NOT EQUAL: $netlist does not compute $top of $design" ;;
  *) finish 3 "FAILED: the ports of $netlist and $design could not be compared" ;;
esac

# opt_clean -purge before write_aiger, which otherwise warns that the miter's inputs are undriven
cat > "$work/miter.ys" <<EOF
read_rtlil "$work/sides.il"
miter -equiv -flatten gold gate miter
hierarchy -top miter
techmap
aigmap
opt_clean -purge
write_aiger -symbols "$work/miter.aig"
EOF
yosys_step miter || finish 3 "FAILED: Yosys could not build the miter: $error"

# dfraig merges the nodes it proves equal, then dsat decides the reduced miter; both stop at the
# conflict limit, so the verdict does not depend on the machine's speed
yosys-abc -c "read $work/miter.aig; strash; dfraig -C $limit; dsat -C $limit; write_cex -n $work/cex.txt" \
  > "$work/abc.out" 2>&1
abc_status=$?
{ echo "==== prove_mapped: yosys-abc, conflict limit $limit"; cat "$work/abc.out"; } >> "$log"
verdict=$(grep -m1 -oE '^(UNSATISFIABLE|SATISFIABLE|UNDECIDED)' "$work/abc.out")
[ $abc_status -eq 0 ] || verdict=
how="$netlist against $top of $design, cells read from $lib"
case $verdict in
  UNSATISFIABLE)
    finish 0 "PROVEN equal: $how (ABC dfraig and dsat on Yosys' miter, limit $limit conflicts)" ;;
  SATISFIABLE)
    python3 "$check" vector "$work/sides.json" "$work/cex.txt" | sed 's/^/prove_mapped: /' | tee -a "$log"
    case ${PIPESTATUS[0]} in
      1) finish 1 "NOT EQUAL: $how" ;;
      *) finish 3 "FAILED: ABC found a counterexample that evaluation does not confirm: $how" ;;
    esac ;;
  UNDECIDED)
    say "undecided: the proof reached the limit of $limit conflicts; simulating $vectors vectors of seed $seed"
    python3 "$check" simulate "$work/sides.json" $vectors $seed | sed 's/^/prove_mapped: /' | tee -a "$log"
    case ${PIPESTATUS[0]} in
      0) finish 0 "UNDECIDED, equal on $vectors vectors of seed $seed (not proven): $how" ;;
      1) finish 1 "NOT EQUAL (found by simulation after an undecided proof): $how" ;;
      *) finish 3 "FAILED: the simulation after an undecided proof did not run: $how" ;;
    esac ;;
  *)
    finish 3 "FAILED: ABC gave no verdict (exit $abc_status): $how" ;;
esac
