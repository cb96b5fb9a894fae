#!/usr/bin/env bash
set -u
here=$(cd "$(dirname "$0")" && pwd)
circuits="$here/../tests/fixtures/iscas85"

if [ $# -lt 3 ]; then
  echo "usage: bash yosys/map_iscas85.sh LIBERTY OUTDIR CIRCUIT..." >&2
  exit 2
fi
lib=$1
outdir=$2
shift 2
mkdir -p "$outdir" || { echo "map_iscas85: cannot make $outdir" >&2; exit 2; }

status=0
printf '%-8s %7s %6s  %-22s %8s\n' circuit cells kinds proof seconds
for circuit in "$@"; do
  design="$circuits/$circuit.v"
  if [ ! -f "$design" ]; then
    printf '%-8s FAILED: no circuit %s in tests/fixtures/iscas85\n' "$circuit" "$circuit"
    status=1
    continue
  fi
  start=$(date +%s.%N)
  said=$(bash "$here/map_design.sh" "$design" "$lib" "$outdir/$circuit" 2>&1)
  rc=$?
  seconds=$(awk -v a="$start" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }')
  counts=$(printf '%s\n' "$said" | sed -n 's/^map_design: MAPPED [^:]*: \([0-9]*\) cells of \([0-9]*\) kinds:.*/\1 \2/p')
  case $(printf '%s\n' "$said" | grep -m1 -oE '^map_design: (PROVEN|UNDECIDED)') in
    *PROVEN) proof=proven ;;
    *UNDECIDED) proof="undecided, simulated" ;;
    *) proof= ;;
  esac
  if [ $rc -ne 0 ] || [ -z "$counts" ] || [ -z "$proof" ]; then
    printf '%-8s FAILED (exit %s) after %s s; %s\n' "$circuit" "$rc" "$seconds" "$outdir/$circuit.log"
    printf '%s\n' "$said" | grep -E 'REFUSED|FAILED|NOT EQUAL|^map_design:   ' | sed 's/^/    /'
    status=1
    continue
  fi
  read -r cells kinds <<< "$counts"
  printf '%-8s %7s %6s  %-22s %8s\n' "$circuit" "$cells" "$kinds" "$proof" "$seconds"
done
exit $status
