#!/usr/bin/env bash
# An output path that cannot be written is refused (exit 2, the path named) before any simulation, through
# refused.sh, whose stub ngspice records any call. HOW says what is wrong with FILE (out.json for --json,
# else the folder out), given to the command as OPTION FILE:
#   readonly  FILE in a folder that takes no files (read-only: a read-only bind mount when run as root,
#             whom file modes do not stop, else the folder's modes)
#   missing   FILE in a folder that does not exist (none may be made)
#   folder    FILE is an existing folder
# check is given the libraries of tests/cases/check (both_cells.lib) in a folder of its own. TEXT is what
# stderr must say, @FILE@ standing for FILE.
# Usage: out_refused.sh HOW OPTION TEXT SILEAK COMMAND [ARGS...]
set -u
how=$1 option=$2 text=$3 sileak=$4 command=$5; shift 5
w=$PWD/build/unit-tests/cli/out_refused/${command}_${option#--}_$how
rm -rf "$w"; mkdir -p "$w"
fail() { echo "out_refused: $*" >&2; exit 1; }
here=$(dirname "$0")
extra=()
if [ "$command" = check ]; then
  mkdir -p "$w/lib"
  cp tests/cases/check/both_cells.lib "$w/lib/"
  extra=("$w/lib")
fi
name=out
[ "$option" = --json ] && name=out.json
case $how in
  readonly) mkdir -p "$w/ro"; file=$w/ro/$name out=- ;;
  missing) file=$w/missing/$name out=$w/missing ;;
  folder) mkdir -p "$w/folder"; file=$w/folder out=- ;;
  *) fail "no case $how" ;;
esac
run=(bash "$here/refused.sh" 2 "${text//@FILE@/$file}" "$out" "$sileak" "$command" "$@" "${extra[@]}" "$option" "$file")
if [ "$how" = readonly ] && [ "$(id -u)" = 0 ]; then
  # shellcheck disable=SC2016
  unshare -m bash -c 'mount --bind "$1" "$1" && mount -o remount,ro,bind "$1" "$1" || exit 99; shift; exec "$@"' \
    _ "$w/ro" "${run[@]}"
  rc=$?
  [ "$rc" != 99 ] || fail "no read-only bind mount (unshare -m and mount are needed as root)"
elif [ "$how" = readonly ]; then
  chmod a-w "$w/ro"
  "${run[@]}"
  rc=$?
  chmod u+w "$w/ro"
else
  "${run[@]}"
  rc=$?
fi
[ "$how" = folder ] && [ -n "$(ls -A "$w/folder")" ] && fail "files were written in $w/folder: $(ls -A "$w/folder")"
[ "$how" = readonly ] && [ -n "$(ls -A "$w/ro")" ] && fail "files were written in $w/ro: $(ls -A "$w/ro")"
exit $rc
