#!/usr/bin/env bash
# The report generators name the commit of the sileak that wrote their inputs, never the tree they run in.
# char of inv_8 (the kit's plain SPICE, 25, 85 and 125 C, through build/simcache, where the flow's run of
# the same deck is), scale to 150 C and check of that library write the inputs; each JSON must carry the
# version and commit of `sileak --version`. Copies of them stamped with one clean commit must be named
# by report_temperature_model, report_first_cells, report_hot6 and report_kit_medians; inputs of two
# commits and one of a dirty tree must each be refused with exit 2 and no report, and so, by
# report_first_cells, must one of an unknown commit and one that names none. report_check and report_fanout are held to the same in check_report.sh and
# chain_report.sh. The plain run stands in for the extracted one where a generator wants both kinds.
# Usage: report_commits.sh SILEAK SCRIPTS_DIR
set -u
sileak=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
scripts=$(cd "$2" && pwd)
top=$PWD
w=$top/build/unit-tests/cli/report_commits
rm -rf "$w"; mkdir -p "$w"
bad=0
fail() { echo "report_commits: $*" >&2; exit 1; }
plain=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
stamp() { python3 "$top/tests/scripts/stamp_commit.py" "$@" || fail "stamp_commit.py $*"; }

"$sileak" char --cells inv_8 --netlist "$plain" --temp 25,85,125 --out "$w/run/char" --cache build/simcache \
  >"$w/char.txt" 2>&1 || { cat "$w/char.txt"; fail "char failed"; }
"$sileak" scale "$w/run/char" --temp 150 --out "$w/run/scale" >"$w/scale.txt" 2>&1 ||
  { cat "$w/scale.txt"; fail "scale failed"; }
"$sileak" check "$w/run/scale" --spice --temp 150 --cells inv_8 --netlist "$plain" --cache build/simcache \
  --json "$w/run/check.json" >"$w/check.txt" 2>&1 || { cat "$w/check.txt"; fail "check failed"; }

# every JSON carries the build's version and commit
version=$("$sileak" --version | sed -n 's/^sileak //p')
commit=$("$sileak" --version | sed -n 's/^commit //p')
[ -n "$version" ] && [ -n "$commit" ] || fail "sileak --version names no version or commit"
for f in char/char_results.json char/leakage_model.json scale/scale_results.json check.json; do
  python3 - "$w/run/$f" "$version" "$commit" <<'PY' || fail "$f does not carry sileak $version at commit $commit"
import json, sys
s = json.load(open(sys.argv[1])).get("sileak")
sys.exit(0 if s == {"version": sys.argv[2], "commit": sys.argv[3]} else "%s: sileak is %s" % (sys.argv[1], s))
PY
  echo "ok  $f: sileak $version at commit $commit"
done

one=0123456789abcdef0123456789abcdef01234567
two=fedcba9876543210fedcba9876543210fedcba98
# set_up NAME: a copy of the run in $w/NAME, every JSON of it stamped with commit $one
set_up() {
  local d=$w/$1
  mkdir -p "$d"
  cp -r "$w/run/char" "$w/run/scale" "$w/run/check.json" "$d/"
  sed -i "s|$w/run/scale/|$d/scale/|g" "$d/check.json"
  stamp "$one" "$d"/char/*.json "$d/scale/scale_results.json" "$d/check.json"
  mkdir -p "$d/cold" "$d/warm"
  for run in cold warm; do
    cp -r "$d/char" "$d/$run/plain"
    cp -r "$d/char" "$d/$run/extracted"
    printf 'extraction 10\nchar_plain 20\nchar_extracted 30\n' >"$d/$run/flow_times.txt"
  done
  mkdir -p "$d/km/build/lib"
  cp -r "$d/char" "$d/km/build/lib/plain"
  cp -r "$d/char" "$d/km/build/lib/extracted"
  mv "$d/km/build/lib/extracted/sileak_sky130_fd_sc_hd_plain__tt_025C_1v80.lib" \
     "$d/km/build/lib/extracted/sileak_sky130_fd_sc_hd_extracted__tt_025C_1v80.lib"
  # the diffs run through sileak, which answers --version as the build of commit $one
  printf '#!/bin/sh\nif [ "$1" = --version ]; then printf "sileak %s\\ncommit %s\\nbuild type Release\\n"; exit 0; fi\nexec "%s" "$@"\n' \
    "$version" "$one" "$sileak" >"$d/km/build/sileak"
  chmod +x "$d/km/build/sileak"
}
# generate NAME DIR OUT: each generator on the set-up copy DIR
generate() {
  local d=$2 out=$3
  case $1 in
    temperature_model) python3 "$scripts/report_temperature_model.py" -o "$out" "$d/char" "$d/scale" "$d/check.json" ;;
    first_cells) python3 "$scripts/report_first_cells.py" "$d/char" "$d/cold/extracted" "$out" ;;
    hot6) python3 "$scripts/report_hot6.py" "$d/cold" "$d/warm" "$out" ;;
    kit_medians) (cd "$d/km" && python3 "$scripts/report_kit_medians.py" "$out") ;;
  esac
}
# the file of the set-up copy that a refusal case changes, per generator
changed_file() {
  case $1 in
    temperature_model) echo check.json ;;
    first_cells) echo cold/extracted/char_results.json ;;
    hot6) echo warm/plain/char_results.json ;;
    kit_medians) echo km/build/lib/extracted/char_results.json ;;
  esac
}
# refused NAME GENERATOR DIR TEXT: exit 2, TEXT on stderr, no report
refused() {
  local out=$3/refused.md err=$3/refused.err
  generate "$2" "$3" "$out" >/dev/null 2>"$err"
  local rc=$? ok=1
  [ "$rc" = 2 ] || { echo "report_commits: $1: wanted exit 2, got $rc" >&2; ok=0; }
  grep -qF -- "$4" "$err" || { echo "report_commits: $1: stderr does not say: $4" >&2; ok=0; }
  [ ! -e "$out" ] || { echo "report_commits: $1: a report was written" >&2; ok=0; }
  if [ $ok = 1 ]; then echo "ok  $1: $(head -1 "$err")"; else cat "$err"; bad=1; fi
}

# refused_with NAME GENERATOR COMMIT TEXT: the generator's changed file stamped with COMMIT (- for none), then
# put back as it was
refused_with() {
  local f; f=$w/good/$(changed_file "$2")
  cp "$f" "$f.kept"
  stamp "$3" "$f"
  refused "$1" "$2" "$w/good" "$4"
  mv "$f.kept" "$f"
}

set_up good
for g in temperature_model first_cells hot6 kit_medians; do
  out=$w/good_$g.md
  if generate $g "$w/good" "$out" >"$w/good_$g.out" 2>&1 && grep -qF "sileak $version at commit ${one:0:12}" "$out"; then
    echo "ok  report_$g names sileak $version at commit ${one:0:12}"
  else
    cat "$w/good_$g.out"; echo "report_commits: report_$g does not name sileak $version at commit ${one:0:12}" >&2; bad=1
  fi
  refused_with "report_$g, inputs of two commits" $g "$two" "the inputs come from 2 sileak builds"
  refused_with "report_$g, an input of a dirty tree" $g "$one-dirty" "built from commit $one with uncommitted changes"
done
# the refusals share one reader (report_common.sileak_build), so these two are held on one generator
refused_with "report_first_cells, an input of an unknown commit" first_cells unknown "built outside a git tree"
refused_with "report_first_cells, an input that names no commit" first_cells - "names no sileak version and commit"

# the diffs of report_kit_medians run now: a build/sileak of another commit is refused
sed -i "s/$one/$two/" "$w/good/km/build/sileak"
refused "report_kit_medians, build/sileak of another commit" kit_medians "$w/good" \
  "build/sileak is sileak $version at commit ${two:0:12}, but the libraries were written by sileak $version at commit ${one:0:12}"
exit $bad
