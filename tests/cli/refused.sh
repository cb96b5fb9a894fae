#!/usr/bin/env bash
# One refused input (architecture, section 5, "Inputs, outputs and failures"): the command must exit
# with STATUS, say TEXT on stderr (the input named), run no ngspice, and leave no OUT behind: no
# library, no char_results.json, no temporary file, not even the empty folder. A stub ngspice first on
# PATH records any call.
# Usage: refused.sh STATUS TEXT OUT COMMAND [ARGS...]      (OUT may be "-" when the command writes none)
set -u
want=$1 text=$2 out=$3; shift 3
stub=$(mktemp -d "${TMPDIR:-/tmp}/sileak-stub.XXXXXX")
trap 'rm -rf "$stub"' EXIT
cat >"$stub/ngspice" <<STUB
#!/bin/sh
echo "\$@" >>"$stub/calls"
exit 1
STUB
chmod +x "$stub/ngspice"
[ "$out" = - ] || rm -rf "$out"
PATH="$stub:$PATH" "$@" >"$stub/stdout" 2>"$stub/stderr"
got=$?
bad=0
echo "--- exit $got; stderr:"; cat "$stub/stderr"
[ "$got" = "$want" ] || { echo "refused.sh: wanted exit $want, got $got: $*" >&2; bad=1; }
grep -qF -- "$text" "$stub/stderr" || { echo "refused.sh: stderr does not say: $text" >&2; bad=1; }
[ ! -e "$stub/calls" ] || { echo "refused.sh: ngspice ran: $(cat "$stub/calls")" >&2; bad=1; }
if [ "$out" != - ] && [ -e "$out" ]; then
  left=$(find "$out" | head -5)
  echo "refused.sh: the refusal left $out behind: $left" >&2; bad=1
fi
exit $bad
