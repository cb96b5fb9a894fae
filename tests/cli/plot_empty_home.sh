#!/usr/bin/env bash
# scale --plot with HOME set but empty, as CI and make_reports.sh run it: gnuplot 6.0 dies of SIGSEGV under
# an empty HOME, so scale must give it one and write every PNG.
# Usage: plot_empty_home.sh SILEAK MODEL_DIR
set -u
w=build/unit-tests/cli/plot_empty_home
rm -rf "$w"; mkdir -p "$w"
env HOME= "$1" scale "$2" --temp 100 --out "$w/lib" --plot "$w/plot" >"$w/out.txt" 2>&1 \
  || { cat "$w/out.txt"; echo "plot_empty_home: scale --plot failed under an empty HOME" >&2; exit 1; }
ls "$w"/plot/*.png >/dev/null 2>&1 || { echo "plot_empty_home: no PNG written" >&2; exit 1; }
echo "plot_empty_home: ok"
