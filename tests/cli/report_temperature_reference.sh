#!/usr/bin/env bash
# report_temperature_model.py with a reference char: the components at 150 C against char, the worst state
# per cell, the aim and the sign table's 36 pW. scale runs on tests/cases/model/fed; char's results, the
# reference char and check's --json are written by tests/scripts/report_temperature_inputs.py, whose
# comments give the chosen values. A reference char of another netlist, other device models, the other
# kind or another build, one without 150 C, a missing or garbled one, a scale run without 150 C and a
# wrong number of paths are refused with exit 2 and no report.
# Usage: report_temperature_reference.sh SILEAK
set -u
sileak=$1
w=build/unit-tests/cli/report_temperature_reference
rm -rf "$w"; mkdir -p "$w/char"
fail() { echo "report_temperature_reference: $*" >&2; exit 1; }
has() { grep -qxF -- "$2" "$1" || fail "$1 has no line: $2"; }

# the note the report looks for is char's own, and the fixture's
note=$(cd scripts && python3 -c 'import report_temperature_model as r; print(r.FED_NOTE)')
grep -qF "kFedNote = \"$note\";" src/char/temperature_model.h || fail "kFedNote is not the report's FED_NOTE: $note"
grep -qF "\"note\": \"$note\"" tests/cases/model/fed/leakage_model.json || fail "tests/cases/model/fed lacks the note"

# the fixture's netlist lies beside the model's folder, as the model names it
cp tests/cases/model/fed/leakage_model.json "$w/char/"
cp tests/cases/model/sky130_fd_sc_hd__ebufn_2.spice "$w/"
"$sileak" scale "$w/char" --temp 40,60,105,115,150 --out "$w/scale" >"$w/scale.txt" 2>&1 ||
  { cat "$w/scale.txt"; fail "scale failed"; }
python3 tests/scripts/report_temperature_inputs.py "$w" || fail "report_temperature_inputs.py failed"
mkdir -p "$w/scale_no150"
cp "$w/scale/scale_results.json" "$w/scale_no150/"
python3 - "$w/scale_no150/scale_results.json" <<'PY'
import json, sys
d = json.load(open(sys.argv[1]))
d["targets"] = [t for t in d["targets"] if t != 150]
json.dump(d, open(sys.argv[1], "w"))
PY
sed "s|$w/scale/|$w/scale_no150/|g" "$w/check.json" >"$w/check_no150.json"
python3 tests/scripts/stamp_commit.py 0123456789abcdef0123456789abcdef01234567 "$w"/char/*.json \
  "$w"/scale*/scale_results.json "$w"/check*.json "$w"/ref*/char_results.json

report() {  # OUT PATHS...
  local out=$1; shift
  python3 scripts/report_temperature_model.py -o "$out" "$@" >"$out.txt" 2>&1 || { cat "$out.txt"; fail "the report failed on $*"; }
}
report "$w/report.md" "$w/char" "$w/scale" "$w/check.json" "$w/ref"
sed -n '/^## Worst per cell/,/^## Time/p' "$w/report.md"

# the components at 150 C: !A&!TE_B and A&TE_B held at vdd compare channel + fed with the channel law; !A&TE_B
# held at vdd lies at 0.999 pW, A&!TE_B at 1.001 pW, where other at 1.01 % is compared and gate at 0.99 % is not
section() { sed -n "/^## $2/,/^## /p" "$1" | grep '^| extracted'; }
want="| extracted | ebufn_2 | !A&!TE_B | channel_0 | yes | 160 | 156 | -4.039 | +351.2 % |
| extracted | ebufn_2 | !A&!TE_B | junction_0 | no | 420 | 422.9 | 2.888 | -251.2 % |
| extracted | ebufn_2 | !A&!TE_B | gidl_0 | no | 1.755 | 1.755 | 0 | 0.0 % |
| extracted | ebufn_2 | !A&!TE_B | total | | 581.8 | 580.6 | -1.15 | |
| extracted | ebufn_2 | A&!TE_B | channel_1 | no | 0.726 | 1912 | 1912 | +78.8 % |
| extracted | ebufn_2 | A&!TE_B | junction_0 | no | 0.15 | 510.1 | 509.9 | +21.0 % |
| extracted | ebufn_2 | A&!TE_B | gidl_1 | no | 0.1 | 3.996 | 3.896 | +0.2 % |
| extracted | ebufn_2 | A&!TE_B | other | no | 0.01011 | 0 | -0.01011 | 0.0 % |
| extracted | ebufn_2 | A&!TE_B | total | | 1.001 | 2426 | 2425 | |
| extracted | ebufn_2 | A&TE_B, output held at vdd as written | channel_2 | yes | 6.5e+04 | 6.672e+04 | 1722 | -140.4 % |
| extracted | ebufn_2 | A&TE_B, output held at vdd as written | junction_2 | no | 7000 | 4052 | -2948 | +240.4 % |
| extracted | ebufn_2 | A&TE_B, output held at vdd as written | gidl_2 | no | 8.395 | 8.395 | -5e-05 | 0.0 % |
| extracted | ebufn_2 | A&TE_B, output held at vdd as written | total | | 7.201e+04 | 7.078e+04 | -1226 | |"
got=$(section "$w/report.md" "Components at 150 C")
[ "$got" = "$want" ] || fail "the components at 150 C are: $got"
has "$w/report.md" "- extracted reference char: \`sileak char (values chosen by tests/scripts/report_temperature_inputs.py)\`"

# the worst per cell: at 60 C A&!TE_B's +50 % lies at 0.999 pW; at 105 C -1.60 % against +1.50 %, then swapped
has "$w/report.md" "| ebufn_2 | extracted | +1.00 % (A&!TE_B) | +2.90 % (A&TE_B) | -1.60 % (!A&TE_B) | +1.00 % (!A&!TE_B) | +5.01 % (!A&!TE_B) |"
report "$w/swap.md" "$w/char" "$w/scale" "$w/check_swap.json" "$w/ref"
has "$w/swap.md" "| ebufn_2 | extracted | +1.00 % (A&!TE_B) | +2.90 % (A&TE_B) | +1.60 % (!A&!TE_B) | +1.00 % (!A&!TE_B) | +5.01 % (!A&!TE_B) |"

# the aim: +5.01 % at 150 C and +2.01 % at 60 C are named, -4.99 % and -1.99 % are not, nor 0.999 pW
want="| extracted | ebufn_2 | !A&!TE_B | 150 | +5.01 % | 36.1 |
| extracted | ebufn_2 | A&TE_B | 60 | +2.90 % | 1.001 |
| extracted | ebufn_2 | !A&!TE_B | 60 | +2.01 % | 10 |"
got=$(section "$w/report.md" "The aim")
[ "$got" = "$want" ] || fail "the aim's states are: $got"
report "$w/within.md" "$w/char" "$w/scale" "$w/check_within.json" "$w/ref"
has "$w/within.md" "extracted: none."
has "$w/within.md" "extracted: check did not run at 115 C, so the aim is not judged there."

# the sign above 36 pW: at 150 C 36.1 pW counts, 35.9 pW does not
has "$w/report.md" "| netlist | T (C) | states | over | under | above 36 pW: over | above 36 pW: under |"
has "$w/report.md" "| extracted | 150 | 4 | 2 | 2 | 2 | 1 |"

# the triple form, as older callers give it
report "$w/triple.md" "$w/char" "$w/scale" "$w/check.json"
has "$w/triple.md" "No reference char was given (REF_DIR after each netlist kind's CHECK.json), so the laws are not set against char at 150 C."
has "$w/triple.md" "| ebufn_2 | extracted | +1.00 % (A&!TE_B) | +2.90 % (A&TE_B) | -1.60 % (!A&TE_B) | +1.00 % (!A&!TE_B) | +5.01 % (!A&!TE_B) |"

# refused NAME TEXT PATHS...: exit 2, TEXT on stderr, no traceback, no report
bad=0
refused() {
  local name=$1 text=$2; shift 2
  rm -f "$w/refused.md"
  python3 scripts/report_temperature_model.py -o "$w/refused.md" "$@" >/dev/null 2>"$w/refused.err"
  local rc=$? ok=1
  [ "$rc" = 2 ] || { echo "report_temperature_reference: $name: wanted exit 2, got $rc" >&2; ok=0; }
  grep -qF -- "$text" "$w/refused.err" || { echo "report_temperature_reference: $name: stderr does not say: $text" >&2; ok=0; }
  ! grep -q Traceback "$w/refused.err" || { echo "report_temperature_reference: $name: a traceback" >&2; ok=0; }
  [ ! -e "$w/refused.md" ] || { echo "report_temperature_reference: $name: a report was written" >&2; ok=0; }
  if [ $ok = 1 ]; then echo "ok  $name: $(head -1 "$w/refused.err")"; else cat "$w/refused.err"; bad=1; fi
}
set3="$w/char $w/scale $w/check.json"
refused "another netlist" "ran sky130_fd_sc_hd__ebufn_2 on another netlist than $w/char" $set3 "$w/ref_other_netlist"
refused "other device models" "used other device models than $w/char" $set3 "$w/ref_other_models"
refused "the plain kind" "is of the plain netlist, $w/char of the extracted one" $set3 "$w/ref_plain"
refused "no 150 C" "the reference char $w/ref_no150 has no 150 C: it ran at 40, 60, 105, 115 C" $set3 "$w/ref_no150"
refused "a missing reference folder" "cannot read $w/no-such-ref/char_results.json" $set3 "$w/no-such-ref"
refused "a garbled reference" "the inputs are garbled: KeyError: 'components_a'" $set3 "$w/ref_garbled"
refused "scale without 150 C" "$w/scale_no150 has no 150 C" "$w/char" "$w/scale_no150" "$w/check_no150.json" "$w/ref"
refused "five paths" "got 5 paths" $set3 "$w/ref" "$w/ref"
cp -r "$w/ref" "$w/ref_other_build"
python3 tests/scripts/stamp_commit.py fedcba9876543210fedcba9876543210fedcba98 "$w/ref_other_build/char_results.json"
refused "a reference of another build" "the inputs come from 2 sileak builds" $set3 "$w/ref_other_build"
[ $bad = 0 ] || fail "a refusal failed"
echo "report_temperature_reference: the components at 150 C, the worst per cell, the aim, the 36 pW signs, the refusals"
