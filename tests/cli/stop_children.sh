#!/usr/bin/env bash
# A stop ends every child of sileak, not only its ngspice decks, and writes nothing. A stub first on
# PATH sleeps where the real program would work: ngspice -v for the version query (char), magic for the
# extraction step (chain --extract-to), gnuplot for the plots (scale --plot). Once the stub's sleep runs
# under sileak, sileak gets SIGNAL; it must exit 128 + SIGNAL, leave no process that ran under it, and
# leave its outputs unmade (no file, no folder). Polls are counted (at most 400 of 0.05 s).
# Usage: stop_children.sh SILEAK version|extraction|plot [TERM|INT]
set -u
sileak=$(realpath "$1") what=$2 sig=${3:-TERM}
w=$PWD/build/unit-tests/cli/stop_children_${what}_$sig
rm -rf "$w"; mkdir -p "$w/bin" "$w/tmp"
fail() { echo "stop_children: $*" >&2; exit 1; }
descendants() {  # every process below PID, by walking ps' parent links
  ps -eo pid=,ppid=,comm= | awk -v root="$1" '
    { parent[$1] = $2; name[$1] = $3 }
    END { for (p in parent) { q = p; while (q in parent && q != root && q > 1) q = parent[q]; if (q == root && p != root) print p, name[p] } }'
}
netlist=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
case $what in
  version)
    printf '#!/bin/sh\n[ "$1" = -v ] && sleep 300\nexit 1\n' >"$w/bin/ngspice"
    chmod +x "$w/bin/ngspice"
    outs=("$w/out")
    cmd=(char --cells inv_8 --netlist "$netlist" --temp 25 --out "$w/out" --no-cache) ;;
  extraction)
    printf '#!/bin/sh\nsleep 300\n' >"$w/bin/magic"
    chmod +x "$w/bin/magic"
    outs=("$w/chain.json")
    cmd=(chain inv_1 --fanin-fanout 1 --fanout 1 --temp 25 --netlist-kind extracted --extract-to "$w/extracted"
         --json "$w/chain.json" --no-cache) ;;
  plot)
    printf '#!/bin/sh\nsleep 300\n' >"$w/bin/gnuplot"
    chmod +x "$w/bin/gnuplot"
    outs=("$w/lib" "$w/plot")
    cmd=(scale tests/cases/model/ebufn_2 --temp 100 --out "$w/lib" --plot "$w/plot") ;;
  *) fail "no case $what" ;;
esac
PATH="$w/bin:$PATH" TMPDIR=$w/tmp "$sileak" "${cmd[@]}" >/dev/null 2>"$w/stderr" &
pid=$!
seen=""
for _ in $(seq 400); do
  if descendants "$pid" | awk '$2 == "sleep"' | grep -q .; then seen=$(descendants "$pid" | awk '{ print $1 }'); break; fi
  sleep 0.05
done
[ -n "$seen" ] || { kill -9 "$pid" 2>/dev/null; cat "$w/stderr"; fail "the stub never ran under sileak"; }
echo "stop_children: under sileak $pid:" $(descendants "$pid" | awk '{ print $2 "(" $1 ")" }')
kill -s "$sig" "$pid"
wait "$pid"; rc=$?
cat "$w/stderr"
alive() {  # a killed grandchild is a zombie until its new parent reaps it: that counts as ended
  local state
  state=$(awk '{ sub(/.*\) /, ""); print $1 }' "/proc/$1/stat" 2>/dev/null) || return 1
  [ -n "$state" ] && [ "$state" != Z ]
}
left=""
for p in $seen; do alive "$p" && left="$left $p($(cat "/proc/$p/comm" 2>/dev/null))"; done
[ -z "$left" ] || { for p in $seen; do kill -9 "$p" 2>/dev/null; done; fail "still running after sileak exited:$left"; }
for o in "${outs[@]+"${outs[@]}"}"; do [ ! -e "$o" ] || fail "a stopped run made $o: $(find "$o" | head -5)"; done
runs=$(ls -A "$w/tmp")
[ -z "$runs" ] || fail "run folders left: $runs"
want=$((128 + $(kill -l "$sig")))
[ "$rc" = "$want" ] || fail "sileak exited $rc, not $want"
echo "stop_children: sileak exited $rc and left no child running and nothing written"
