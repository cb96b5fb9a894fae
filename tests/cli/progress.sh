#!/usr/bin/env bash
# Usage: progress.sh SILEAK char|check|chain|scale
set -u
sileak=$1 command=$2
w=build/unit-tests/cli/progress_$command
rm -rf "$w"; mkdir -p "$w"
fail() { echo "progress $command: $*" >&2; exit 1; }
kit_spice=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
cache=build/simcache

# one run of the command: RUN NAME [--quiet], its stderr in $w/NAME.stderr
run() {
  local name=$1; shift
  case $command in
    char)  "$sileak" char --cells inv_8 --netlist "$kit_spice" --netlist-kind plain --temp 25,125 \
             --out "$w/$name" --cache "$cache" "$@" ;;
    check) "$sileak" check "$w/lib" --spice --temp 25,125 --cells inv_8 --netlist "$kit_spice" --netlist-kind plain \
             --cache "$cache" --json "$w/$name.json" "$@" ;;
    chain) "$sileak" chain inv_1 --fanin-fanout 1,2 --fanout 1 --temp 25 --netlist tests/cases/chain/zero_load \
             --netlist-kind extracted --cache "$cache" --json "$w/$name.json" "$@" ;;
    scale) "$sileak" scale tests/cases/model/ebufn_2 --temp 100,150 --out "$w/$name" "$@" ;;
  esac >"$w/$name.stdout" 2>"$w/$name.stderr"
}

# the run's own count of decks and cache hits, or of libraries for scale
counts() {
  python3 - "$command" "$1" <<'PY'
import json, sys
command, path = sys.argv[1], sys.argv[2]
j = json.load(open(path))
print(len(j["libraries"]), 0) if command == "scale" else print(j["decks"], j["decks_from_cache"])
PY
}

states='[0-9]+ states? x [0-9]+ temperatures?, '
[ "$command" = scale ] && states='[0-9]+ cells? at [0-9.]+ C, '
item="^sileak $command: [0-9]+/[0-9]+ [^ ].*, $states[0-9]+\.[0-9]{2} s"
[ "$command" = scale ] || item="$item, (from cache|simulated|failed)"
item="$item\$"
closing="^sileak $command: [0-9]+ (decks?, [0-9]+ from cache|librar(y|ies), [0-9]+ cells? of .*, no ngspice run), [0-9]+\.[0-9] s wall\$"

# expect NAME JSON: a line each deck (or library), counted 1/N to N/N, and the summary last
expect() {
  local name=$1 err=$w/$1.stderr n hits
  read -r n hits < <(counts "$2") || fail "$name: cannot read $2"
  [ "$n" -gt 0 ] || fail "$name: the run made no decks or libraries"
  # a line that starts as a progress line and does not match it whole is two lines mixed
  local started; started=$(grep -cE "^sileak $command: [0-9]+/[0-9]+ " "$err")
  [ "$(grep -cE "$item" "$err")" = "$started" ] || fail "$name: a progress line is not whole: $(grep -E "^sileak $command: [0-9]+/" "$err" | grep -vE "$item")"
  [ "$started" = "$n" ] || fail "$name: $started progress lines for $n"
  [ "$(grep -E "$item" "$err" | sed -E "s|^sileak $command: ([0-9]+)/([0-9]+) .*|\1 \2|" | sort -n)" = \
    "$(for i in $(seq 1 "$n"); do echo "$i $n"; done)" ] || fail "$name: the counts are not 1/$n to $n/$n"
  local last; last=$(tail -n 1 "$err")
  printf '%s\n' "$last" | grep -qE "$closing" || fail "$name: the last line is not the summary: $last"
  [ "$(grep -cE "$closing" "$err")" = 1 ] || fail "$name: the summary is printed more than once"
  if [ "$command" != scale ]; then
    printf '%s\n' "$last" | grep -qE "^sileak $command: $n decks?, $hits from cache, " ||
      fail "$name: the summary does not give $n decks, $hits from cache: $last"
    [ "$(grep -E "$item" "$err" | grep -c ', from cache$')" = "$hits" ] ||
      fail "$name: the lines do not say from cache $hits times"
  fi
  echo "ok   $name: a line for each of $n, then the summary"
}

# quiet NAME: none of the lines, the rest as before
quiet() {
  local err=$w/$1.stderr
  if grep -qE "$item|$closing|^sileak $command: [0-9]+/[0-9]+ " "$err"; then fail "$1: --quiet printed: $(cat "$err")"; fi
  echo "ok   $1: no progress lines and no summary"
}

json_of() { [ "$command" = char ] && echo "$w/$1/char_results.json" || { [ "$command" = scale ] && echo "$w/$1/scale_results.json" || echo "$w/$1.json"; }; }

if [ "$command" = check ]; then
  "$sileak" char --cells inv_8 --netlist "$kit_spice" --netlist-kind plain --temp 25,125 --out "$w/lib" \
    --cache "$cache" --quiet >/dev/null 2>"$w/lib.stderr" || { cat "$w/lib.stderr"; fail "char for check's libraries failed"; }
fi

# twice, so the second run is served from the cache
for name in first second; do
  run "$name"; rc=$?
  cat "$w/$name.stderr"
  [ "$rc" = 0 ] || fail "$name: exit $rc"
  expect "$name" "$(json_of "$name")"
done
if [ "$command" != scale ]; then
  read -r n hits < <(counts "$(json_of second)")
  [ "$n" = "$hits" ] || fail "second: $hits of $n decks from the cache"
fi

run quiet --quiet; rc=$?
[ "$rc" = 0 ] || fail "quiet: exit $rc: $(cat "$w/quiet.stderr")"
quiet quiet
# char and scale print the libraries they wrote; check and chain print their timings too
if [ "$command" = char ] || [ "$command" = scale ]; then
  [ "$(cat "$w/quiet.stdout")" = "$(sed "s|$w/first/|$w/quiet/|" "$w/first.stdout")" ] ||
    fail "quiet: stdout differs from the first run's"
fi

# an error still prints under --quiet
case $command in
  char)  "$sileak" char --cells inv_8 --netlist "$kit_spice" --temp 300 --out "$w/error" --quiet ;;
  check) "$sileak" check "$w/lib" --spice --temp 300 --cells inv_8 --netlist "$kit_spice" --quiet ;;
  chain) "$sileak" chain inv_1 --temp 300 --netlist tests/cases/chain/zero_load --netlist-kind extracted --quiet ;;
  scale) "$sileak" scale tests/cases/model/ebufn_2 --temp 300 --out "$w/error" --quiet ;;
esac >/dev/null 2>"$w/error.stderr"
rc=$?
[ "$rc" = 2 ] || fail "error: exit $rc, wanted 2"
grep -qF "temperature 300 C lies outside -40..175 C" "$w/error.stderr" || fail "error: --quiet silenced the error"
echo "ok   error: printed under --quiet"
