#!/usr/bin/env bash
# The flow runs first on the checkout as it is, so a clean clone is tested exactly as a user starts it.
set -uo pipefail
cd "$(dirname "$0")/.."
export TMPDIR=/tmp   # Yosys' abc hangs under a long TMPDIR
source scripts/ci_steps.sh

# each step's budget in seconds on 2 cores stands after its name; one over it prints OVER BUDGET
limit=3600   # s: the whole run on 2 cores, which fails past it
step "the main job, bash scripts/flow.sh, from the checkout as it is: extraction and char of both netlists, the six cells and the mapping library" 900 \
  bash scripts/flow.sh
[ -x build/sileak ] || { echo "the flow built no build/sileak"; failed=$((failed + 1)); failures+=("no build/sileak"); finish "$limit"; exit 1; }
# the flow set its own HOME when HOME was empty; the steps below do the same
if [ -z "${HOME:-}" ] || [ ! -w "${HOME:-/nonexistent}" ]; then export HOME="$PWD/build/home"; mkdir -p "$HOME"; fi
step "unit tests (ctest)" 480 ctest --test-dir build --output-on-failure -j"$(nproc)"
# the libraries this flow wrote, as its char_results.json files list them (none of an earlier run)
mapfile -t libs < <(bash scripts/written_libs.sh build/lib/plain build/lib/extracted build/lib150/plain build/lib150/extracted \
  build/lib/map_plain build/lib/map_extracted build/lib150/map_plain build/lib150/map_extracted)
step "every written library round-trips (parse, write, parse)" 10 build/sileak roundtrip "${libs[@]}"
step "OpenSTA reads every written library" 20 bash sta/read_libs.sh "${libs[@]}"
step "Yosys maps a small design with every written library" 30 bash yosys/map_small.sh "${libs[@]}"
# The accuracy gate of char's libraries (R6, DR18): every state of the six cells and of the mapping library
# re-simulated directly, both netlists, 25/85/125 C; never on the list of unmet figures.
step "check --spice: the plain libraries against direct ngspice runs" 20 bash scripts/check_ci.sh plain
step "check --spice: the extracted libraries against direct ngspice runs" 20 bash scripts/check_ci.sh extracted
step "check --spice: the plain map libraries against direct ngspice runs" 20 bash scripts/check_ci.sh plain map
step "check --spice: the extracted map libraries against direct ngspice runs" 20 bash scripts/check_ci.sh extracted map
# The P1 gate (C5): scaled libraries at temperatures the fit never saw and at 150 C against direct runs.
step "P1 gate: the plain model at 40, 60, 105, 115 and 150 C against direct ngspice runs" 20 bash scripts/p1_gate.sh plain
step "P1 gate: the extracted model at 40, 60, 105, 115 and 150 C against direct ngspice runs" 20 bash scripts/p1_gate.sh extracted
step "P1 gate: the plain map model at 40, 60, 105, 115 and 150 C against direct ngspice runs" 30 bash scripts/p1_gate.sh plain map
step "P1 gate: the extracted map model at 40, 60, 105, 115 and 150 C against direct ngspice runs" 30 bash scripts/p1_gate.sh extracted map
# The fanout chains (R5): the CI sample, inv with k and m in {1, 5} at 125 C, with the op checks.
step "chain: inv, fanin-fanout and fanout 1 and 5, 125 C, plain" 20 bash scripts/chain_ci.sh
step "merge, subset and diff of the written libraries; round-trip, OpenSTA and Yosys on what they write" 30 \
  bash scripts/libops_ci.sh plain extracted
step "signoff run signoff/hot6_plain.toml" 240 signoff run signoff/hot6_plain.toml
step "signoff run signoff/hot6_extracted.toml" 90 signoff run signoff/hot6_extracted.toml
step "signoff run signoff/map_plain.toml" 150 signoff run signoff/map_plain.toml
step "signoff run signoff/map_extracted.toml" 150 signoff run signoff/map_extracted.toml
step "Yosys maps c17, c432, c499, c880, c1355 and c1908 onto the plain 25 C map library and proves each equal" 120 \
  bash yosys/map_iscas85.sh build/lib/map_plain/sileak_sky130_fd_sc_hd_map_plain__tt_025C_1v80.lib build/map c17 c432 c499 c880 c1355 c1908
step "N1 gate: c17 and c432 at 25 and 125 C, estimate against the whole plain netlist" 60 bash scripts/n1_gate.sh
step "list of unmet figures" 10 bash scripts/pending_gate.sh signoff/pending
finish "$limit"
