#!/usr/bin/env bash
# report_temperature_model.py state by state at the temperatures the fit never saw: each state's relative
# error beside its ratio to P1's bound, the states past 5 % that pass only by the floor, and how many lie
# over and under. char of inv_8 (the kit's plain SPICE, 25, 85 and 125 C, through build/simcache) and scale
# to 60 and 150 C are real; check's --json is written here with chosen values, vdd 1.8 V, floor 36 pW:
#   60 C   !A  direct 20 pW, library 21.004 pW: +5.02 %, 0.0279 of the floor, listed (over)
#          A   direct 36.1 pW, library 34.2986 pW: -4.99 %, not listed (under, just above the floor)
#   150 C  !A  direct 35.9 pW, library 34.10141 pW: -5.01 %, listed (under, just below the floor)
#          A   direct 800 pW, library 840.08 pW: +5.01 %, 1.002 of its 5 % bound, a miss, not listed (over,
#              above the floor)
# The list goes by |relative error|, largest first; a second check.json puts 60 C at +5.01 % and 150 C at
# -5.02 %, so the order turns. A state whose direct value is text is refused with exit 2. A real char of
# inv_8 at 60 and 150 C, given as the reference, gives each state's channel and total at 150 C against
# the laws.
# Usage: report_temperature_states.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/report_temperature_states
rm -rf "$w"; mkdir -p "$w"
fail() { echo "report_temperature_states: $*" >&2; exit 1; }
plain=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
"$sileak" char --cells inv_8 --netlist "$plain" --temp 25,85,125 --out "$w/char" --cache build/simcache \
  >"$w/char.txt" 2>&1 || { cat "$w/char.txt"; fail "char failed"; }
"$sileak" scale "$w/char" --temp 60,150 --out "$w/scale" >"$w/scale.txt" 2>&1 || { cat "$w/scale.txt"; fail "scale failed"; }
"$sileak" char --cells inv_8 --netlist "$plain" --temp 60,150 --out "$w/ref" --cache build/simcache \
  >"$w/ref.txt" 2>&1 || { cat "$w/ref.txt"; fail "the reference char failed"; }

# check.json WHICH: the values above, or with WHICH swap the two listed states' sizes exchanged
check_json() {
  python3 - "$w" "$1" <<'PY'
import json, sys
w, which = sys.argv[1], sys.argv[2]
char = json.load(open(w + "/char/char_results.json"))
scale = json.load(open(w + "/scale/scale_results.json"))
at60, at150 = (21.002, 34.09782) if which == "swap" else (21.004, 34.10141)
values = {60: [("!A", at60, 20.0), ("A", 34.2986, 36.1)], 150: [("!A", at150, 35.9), ("A", 840.08, 800.0)]}
cells = []
for t, states in values.items():
    lib = [l for l in scale["libraries"] if "_tt_%03dC_" % t in l][0]
    rows = []
    for when, lib_pw, direct_pw in states:
        e, b = abs(lib_pw - direct_pw), max(0.05 * direct_pw, 36.0)
        rows.append({"when": when, "library_w": lib_pw * 1e-12, "direct_w": direct_pw * 1e-12, "error_w": e * 1e-12,
                     "bound_w": b * 1e-12, "ratio": e / b})
    worst = max(rows, key=lambda r: r["ratio"])
    cells.append({"cell": "sky130_fd_sc_hd__inv_8", "temp": t, "library": lib, "states": rows,
                  "misses": ["a miss"] if worst["ratio"] > 1 else [],
                  "worst": {"when": worst["when"], "ratio": worst["ratio"], "bound": "P1, max(5 % of direct, 20 pA x vdd)"}})
print(json.dumps({"sileak": char["sileak"], "command": "sileak check (values chosen by report_temperature_states.sh)",
                  "netlist_kind": "plain", "ngspice": char["ngspice"], "models": char["models"], "cells": cells,
                  "failures": [], "seconds": 1.0, "decks": 1, "decks_from_cache": 0, "states": 4, "misses": 1}, indent=1))
PY
}
check_json plain >"$w/check.json" || fail "writing check.json failed"
check_json swap >"$w/check_swap.json" || fail "writing check_swap.json failed"
python3 tests/scripts/stamp_commit.py 0123456789abcdef0123456789abcdef01234567 \
  "$w"/char/*.json "$w/scale/scale_results.json" "$w/check.json" "$w/check_swap.json" "$w/ref/char_results.json"

report() {  # CHECK_JSON OUT
  python3 scripts/report_temperature_model.py -o "$2" "$w/char" "$w/scale" "$1" >"$2.txt" 2>&1 || { cat "$2.txt"; fail "the report failed on $1"; }
}
report "$w/check.json" "$w/report.md"
sed -n '/^## P1 state by state/,/^## Time/p' "$w/report.md"
has() { grep -qxF -- "$2" "$1" || fail "$1 has no line: $2"; }
has "$w/report.md" "| inv_8 | plain | !A | +5.02 % (0.0279) | -5.01 % (0.05) |"
has "$w/report.md" "| inv_8 | plain | A | -4.99 % (0.05) | +5.01 % (1) MISS |"
has "$w/report.md" "| plain | 60 | 2 | 1 | 1 | 0 | 1 |"
has "$w/report.md" "| plain | 150 | 2 | 1 | 1 | 1 | 0 |"
has "$w/report.md" "The floor, 20 pA x vdd: 36 pW (plain)."
# the list: exactly the two states past 5 % that pass, the larger |relative error| first
list() { sed -n '/^States whose relative error exceeds 5 %/,/^The sign/p' "$1" | grep '^| inv_8'; }
want="| inv_8 | plain | !A | 60 | 21 | 20 | +5.02 % | 36 | 0.0279 |
| inv_8 | plain | !A | 150 | 34.1 | 35.9 | -5.01 % | 36 | 0.05 |"
[ "$(list "$w/report.md")" = "$want" ] || fail "the list of states passing by the floor is: $(list "$w/report.md")"
report "$w/check_swap.json" "$w/report_swap.md"
want="| inv_8 | plain | !A | 150 | 34.1 | 35.9 | -5.02 % | 36 | 0.0501 |
| inv_8 | plain | !A | 60 | 21 | 20 | +5.01 % | 36 | 0.0278 |"
[ "$(list "$w/report_swap.md")" = "$want" ] || fail "the list with 150 C at -5.02 %: $(list "$w/report_swap.md")"

# the reference char: per state its channel_0 and total at 150 C, char's total as char_results.json holds it
python3 scripts/report_temperature_model.py -o "$w/ref.md" "$w/char" "$w/scale" "$w/check.json" "$w/ref" >"$w/ref.md.txt" 2>&1 ||
  { cat "$w/ref.md.txt"; fail "the report failed with the reference char"; }
sed -n '/^## Components at 150 C/,/^## Time/p' "$w/ref.md"
for when in '!A' A; do
  total=$(python3 - "$w/ref/char_results.json" "$when" <<'PY'
import json, sys
d = json.load(open(sys.argv[1]))
print("%.4g" % [s["power_w"] * 1e12 for s in d["cells"]["sky130_fd_sc_hd__inv_8"]["states"]
                if s["when"] == sys.argv[2] and s["temp"] == 150][0])
PY
)
  grep -qE "^\| plain \| inv_8 \| $when \| channel_0 \| no \| [0-9.e+-]+ \| [0-9.e+-]+ \| [0-9.e+-]+ \| [+-][0-9.]+ % \|$" "$w/ref.md" ||
    fail "$w/ref.md has no channel_0 row for $when"
  grep -qE "^\| plain \| inv_8 \| $when \| total \| \| $total \| " "$w/ref.md" || fail "$w/ref.md has no total $total pW for $when"
done

# a direct value that is text is refused
python3 - "$w/check.json" "$w/check_text.json" <<'PY'
import json, sys
d = json.load(open(sys.argv[1]))
d["cells"][0]["states"][0]["direct_w"] = "20e-12"
json.dump(d, open(sys.argv[2], "w"))
PY
python3 scripts/report_temperature_model.py -o "$w/text.md" "$w/char" "$w/scale" "$w/check_text.json" 2>"$w/text.err"
rc=$?
[ "$rc" = 2 ] && grep -qF "the inputs are garbled" "$w/text.err" && [ ! -e "$w/text.md" ] ||
  fail "a direct value that is text: exit $rc, $(cat "$w/text.err")"
echo "report_temperature_states: each state's relative error and ratio, the states passing by the floor, the signs"
