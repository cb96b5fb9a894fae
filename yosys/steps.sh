# Shared by map_design.sh and prove_mapped.sh, which set prog, work, log, design, check, say and finish
# before sourcing it.

# yosys_step NAME: runs $work/NAME.ys, appends its log to $log; on failure sets error and returns 1
yosys_step() {
  yosys -q -l "$work/$1.log" -s "$work/$1.ys" > "$work/$1.out" 2>&1
  local status=$?
  { echo "==== $prog: yosys $1"; cat "$work/$1.log"; } >> "$log"
  if [ $status -ne 0 ]; then
    error=$(grep -m1 '^ERROR' "$work/$1.log" || tail -1 "$work/$1.out")
    return 1
  fi
}

# design_top: reads $design and sets top to its top module, or finishes with a refusal (2) or a failure (3)
design_top() {
  cat > "$work/design.ys" <<YS
read_verilog -noautowire "$design"
proc
write_json -noscopeinfo "$work/design.json"
YS
  yosys_step design || finish 2 "REFUSED: Yosys cannot read $design: $error"
  top=$(python3 "$check" top "$work/design.json" "$design")
  case $? in
    0) ;;
    2) finish 2 "$top" ;;
    *) finish 3 "FAILED: $top" ;;
  esac
}
