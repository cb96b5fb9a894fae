#!/usr/bin/env bash
# One case of `sileak check --spice` (R6; architecture, section 5, "Check decks"; DR3, DR16, DR18) on the
# libraries of tests/cases/check, copied into the case's own library folder, since check reads every
# .lib of the folder it is given. The command must exit with STATUS and print TEXT (stdout or stderr).
# Usage: check_case.sh SILEAK NAME LIBS NGSPICE STATUS TEXT [CHECK ARGS...]
#   LIBS     comma list of tests/cases/check/<name>.lib, or - for none
#   NGSPICE  real: the ngspice on PATH;
#            none: a stub first on PATH records any call and the case fails if there is one (a refusal
#                  comes before any simulation); with STATUS 2 the run must also leave no check.json and
#                  no cache folder;
#            failing: a stub that prints a version and fails every deck (a check that cannot run);
#            mute: a stub that prints no version (no usable ngspice)
# The case's files are kept in build/unit-tests/cli/check/NAME: stdout, stderr, check.json, its own
# simulation cache, and TMPDIR, so a failed deck's run folder stays there.
set -u
sileak=$1 name=$2 libs=$3 ngspice=$4 want=$5 text=$6; shift 6
w=build/unit-tests/cli/check/$name
rm -rf "$w"; mkdir -p "$w/lib" "$w/tmp" "$w/bin"
fail() { echo "check_case $name: $*" >&2; exit 1; }
if [ "$libs" != - ]; then
  IFS=, read -ra names <<<"$libs"
  for l in "${names[@]}"; do cp "tests/cases/check/$l.lib" "$w/lib/" || fail "no case $l.lib"; done
fi
stub=$PWD/$w/bin
case $ngspice in
  real) stub= ;;
  none) printf '#!/bin/sh\necho "$@" >>"%s/calls"\nexit 1\n' "$stub" >"$stub/ngspice" ;;
  failing) printf '#!/bin/sh\n[ "$1" = -v ] && { echo "ngspice-45 : a stub that fails every deck"; exit 0; }\nexit 1\n' >"$stub/ngspice" ;;
  mute) printf '#!/bin/sh\nexit 1\n' >"$stub/ngspice" ;;
  *) fail "NGSPICE is real, none, failing or mute, not $ngspice" ;;
esac
[ -z "$stub" ] || chmod +x "$stub/ngspice"
PATH="${stub:+$stub:}$PATH" TMPDIR=$PWD/$w/tmp \
  "$sileak" check "$w/lib" --spice --cache "$w/cache" --json "$w/check.json" "$@" >"$w/stdout" 2>"$w/stderr"
got=$?
echo "--- $sileak check $w/lib --spice --cache $w/cache --json $w/check.json $*"
echo "--- exit $got; stdout:"; cat "$w/stdout"; echo "--- stderr:"; cat "$w/stderr"
bad=0
[ "$got" = "$want" ] || { echo "check_case $name: wanted exit $want, got $got" >&2; bad=1; }
cat "$w/stdout" "$w/stderr" | grep -qF -- "$text" || { echo "check_case $name: the output does not say: $text" >&2; bad=1; }
[ ! -e "$stub/calls" ] || { echo "check_case $name: ngspice ran: $(cat "$stub/calls")" >&2; bad=1; }
if [ "$ngspice" = none ] && [ "$want" = 2 ]; then
  for f in check.json cache; do
    [ ! -e "$w/$f" ] || { echo "check_case $name: a refusal left $w/$f" >&2; bad=1; }
  done
fi
exit $bad
