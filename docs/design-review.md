# Design review: the project's table

One row per finding of the plan's design review (DR1-DR14), one per case of the second review of the plan
that was taken up, and one per finding of the later rounds that has been built (DR15-DR19, DR24, DR25, DR27-DR30).
Each row names the test or run that shows the finding fixed, or the step of the plan that will build the
part, with its row on signoff/pending. "ctest: NAME" is a test of `ctest` in build/; "signoff" is
`signoff run` on the named configuration, as scripts/test.sh runs it.

| id | finding (short) | shown fixed by | state |
|---|---|---|---|
| DR1 | gmin check with a 1 % bound and no floor drops nand3_1 at 25 C | ctest: "judge: gmin rule - floor side 0.2 pA x vdd (DR1)" and "judge: gmin rule - 1 % side (P above the floor's reach)", each just inside and just past its bound; run: nand3_1 !A&!B&!C at 25 C passes with a gmin share of 6.3 % (plain) in reports/first-cells.md | fixed |
| DR2 | three-state leakage defined twice, holder's power left out | char solves a disabled state (three_state true) with the output held at 0 and at vdd, counts the holder's power, writes the larger and keeps both (src/char/leakage.cpp); check's direct deck holds the output the same way, counts the holder and compares the larger, with both levels in its JSON (src/check/direct.cpp); chain holds a disabled DUT so too (DR17); scale fits each holder level apart and writes the larger at the target temperature (src/scale/evaluate.cpp). ctest: "three-state: the holder's power is counted - 1 GOhm to VGND held at 1.8 V gives V^2/R within 0.1 %" (a hand calculation), "three-state: the larger holder level is written - unequal values in both orders", "three-state: a disabled state whose one holder level fails the op checks fails", "check: direct deck counts the holder - ebufn_2 with Z to VGND through 1 GOhm, held at vdd, V^2/R within 0.1 %", "check: char and check agree on ebufn_2's disabled states within 0.5 % (plain, 125 C)", "scale: the fixture's entries and components all differ, and !A&TE_B's larger holder level flips"; the flow characterises ebufn_2 from both netlists (reports/hot6.md lists both levels and the holder's share), and CI's check and P1 gate hold it on both | fixed |
| DR3 | check takes its population from the library, so missing cells pass | `sileak check` takes its population from the cell list it is given, and each cell's states from the kit's function of the cell, never from the library (src/check/run.cpp); ctest "check: population - a listed cell missing from the library fails", "check: population - a leakage_power group missing fails", "check: population - no library at 85 C fails, 25 C present", "check: population - a netlist file without the cell fails", "check: left-out - a cell named on the pending file passes when the library lacks it", "check: left-out - a row of the other netlist kind excuses nothing". CI gives check the flow's cell list, cells/hot6.txt, the cells of each netlist's model file too: on char's 25, 85 and 125 C libraries (scripts/check_ci.sh) and on scale's 40, 60, 105, 115 and 150 C libraries (scripts/p1_gate.sh). A cell whose model failed is left out of scale's library and named (ctest "scale: a cell whose model failed is left out and named in the header; exit 1"), and check then fails it unless a left-out row names it. check does not read the model file itself; the cell list stands for it | fixed |
| DR4 | cache key missed nested model files, .spiceinit and the ngspice version | ctest: "models: every nested file is reached - and a change two levels down changes the hash", "models: a missing nested file fails - naming it", "cache: store and serve; the entry holds its stdout's SHA-256; no temporary file is left", "cache: another ngspice version is a plain miss; the entry stays and a store replaces it", "cache: garbled JSON - a wrong field type - another deck's entry: each rejected and deleted"; the deck text holds the netlist inline and the hashes of the model tree and of sileak's .spiceinit (decks/leakage.sp header). The entry also holds the SHA-256 of its own stdout, and an entry that fails it or the op checks is deleted and run again once (architecture, section 5, "Cache"): ctest "cache: stdout cut in half in valid JSON is rejected and deleted", "cache: two currents changed consistently (same length) are rejected by the SHA-256 and deleted", "pool: a cache hit the judge refuses is deleted and the deck runs exactly once more", and "failures: cache_garbled" (inv_8 through the binary: both garblings give the first run's values) | fixed |
| DR5 | a corner above 125 C inside the characterised range was not flagged | char: ctest "header facts: a corner above 125 C says it is extrapolated (DR5)"; char_results.json lists extrapolated_temps and char says so on stderr. scale: ctest "scale: extrapolation notes - 150 C names the device models and the fit, 10 C the fit, 100 C neither (DR5)" (header comment, each cell's comment, stderr and scale_results.json); the flow's 150 C libraries carry both notes. check's report: ctest "check: report_check.py on two check runs of the test cases" (a 150 C library) | fixed |
| DR6 | merge refused the three corners of one char run; diff compared unlike corners | `sileak merge` groups its inputs by operating conditions, writes -o as the hottest corner and each other corner beside it under its corner name, and lists them (ctest: "merge command: corners go one file each with -o the hottest and the rest beside it"); scripts/libops_ci.sh merges the three corners of each char run in CI; `sileak diff` prints both corners on its first line and says "corners differ" (ctest: "diff: the first line prints both corners and says when they differ", "diff command: a 125 C test library against the kit's tt_025C_1v80 says corners differ"); the P2 report compares 25 C with tt_025C_1v80 only | fixed |
| DR7 | F3 in a law shared by fit and evaluation is absorbed | the fits are bounded (src/model/): Vth held inside the stage's window, N >= 1, Eg held at 1.4 eV at most (below 0.6 eV a body current is fitted linear, as tunnelling); ctest "scale laws: the Vth window, just inside and just past either end, a bounded fit (DR7, DR15)" (a -Vth can never come out), "scale laws: N >= 1, 0.999 fails and 1 passes (DR7)", "scale laws: Eg within 0.6..1.4 eV: 0.601 and 1.399 fit free, 0.599 is not diffusion, 1.401 is held (DR7)"; "scale laws: channel, eq. (3), at 100 C against a hand calculation" and the junction and linear ones; F3 is planted in scale's evaluation only (tests/faults/F3_temperature_exponent_sign.patch: scale::evaluate_cell negates the channel's Vth and the junction's Eg on a copy of each state's model; the fit and leakage_model.json are untouched) and caught by signoff's own arcs items on nand3_1 at 150 C: signoff: hot6_plain fault F3_temperature_exponent_sign (nand3_1 !A&!B&!C 8.086 pW direct, 1.2e15 pW under F3, with check --spice missing all eight states too, in a run of the patched copy before the commit that added it) | fixed |
| DR8 | nudging cell inputs does not reach stages gated by internal nodes | every MOSFET's gate reaches it through its own 0 V source inside the split subckt; a second solve moves every gate 20 mV toward conduction (nfets up, pfets down), which gives N per stage and state (src/char/leakage.cpp, src/char/temperature_model.cpp); ctest "model: inv_8 A and nand3_1 A&B&C fit inside their Vth window (DR15)" prints the N that came out (1.32 for the hvt pull-ups); the P1 gate passes for all six cells of both netlists (scripts/p1_gate.sh) | fixed |
| DR9 | abc skips three-state cells and refuses one class | yosys/map_small.sh maps by abc -liberty only where Yosys' abc accepts the library, else abc -g with a techmap generated from the function strings, and proves the mapping equal to the design; ctest: "yosys: map_small.sh cases". Yosys 0.69's abc refuses a library of inv + nand3 ("Library with only 2 cell classes cannot be used"; ctest: "yosys: abc -liberty refuses inv + nand3 (DR9)"); map_small hands abc -liberty only libraries of three or more classes with a buffer and a two-input cell (ctest: "yosys: map_small.sh cases"), so the plan's "two or more" does not hold for this Yosys. $_TBUF_ is techmapped to the library's three-state cell (its data and enable polarity read from function and three_state, an inverter of the library added where needed), the small design has a three-state output for every library that holds one, and yosys/prove_equal.tcl proves the mapping equal to the design in an enable view and a data view; ctest "yosys: map_small.sh cases" holds a wrong enable polarity, swapped data and enable, an inverting cell used as a buffer and a dropped three-state output, each of which the proof fails | fixed |
| DR10 | each fault copied and rebuilt everything, 40-65 min | each fault of hot6_plain rebuilds only the sileak target in build-fault, at the depth of build/ so that the flow's ccache objects serve (the source path is defined for chain's extraction step and the tests alone, since CCACHE_BASEDIR does not rewrite a definition) and characterises its own cell and corners with the cache under build/: F1, F2 and F4 through tests/faults/rebuild_char.sh, F3 through tests/faults/rebuild_scale.sh; hot6_extracted's R2_1 edits the extracted netlist and rebuilds nothing. signoff: hot6_plain catches all four and hot6_extracted its one; in the clean-clone run of .ci/run at 014e4a6 on 2 cores, `signoff run signoff/hot6_plain.toml` with its four faults took 794 s (the plan's design review, third round, DR19) | fixed |
| DR11 | step 1 carried the P1 gate that needs scale | the P1 gate landed with scale (scripts/p1_gate.sh, in CI for both netlists); scripts/pending_gate.sh fails CI if an accuracy check stands on the list (ctest: "pending gate: an accuracy row fails") | fixed |
| DR12 | one deck per cell and temperature: thousands of model loads | one deck per cell and netlist holds every state, temperature and both gmin solves (src/char/leakage.cpp; ctest: "leakage: the deck has one source a stage and rail - one an input"), and check's direct deck holds every state and temperature of a cell (src/check/run.cpp); `char --emit-jobs` shards are not built (signoff/pending sileak:char:emit-jobs) | one deck a cell built; emit-jobs not built |
| DR13 | hdll ships .lib.gz; 700+ kit files | the reader inflates gzip by its magic; ctest: "roundtrip proof: every kit Liberty" (every file whose first group is library under $PDK_ROOT/*/libs.ref/*/lib and the hdll nldm folder, on the optimised build, in worker threads): 715 proven, the 40 sky130_fd_io files that are not Liberty each refused at the line and column listed for it (18:2, a comment's tail before `library (`), 0 failed, 8 to 13 s on 8 threads; "roundtrip proof: own kit trees" (a listed file refused one line or one column away, one that reads, one left out and one missing each fail); "roundtrip command: truncated and corrupt .lib.gz fail" | fixed |
| DR14 | F4 in the extracted netlist is shared by char, check and signoff | magic/extract_cells.sh compares each extracted netlist's devices with the kit's SPICE in Netgen (device kinds and sizes within 1 %) and fails on a mismatch; ctest: magic.netgen_w_1p02 (W 2 % off fails), magic.netgen_w_1p005 (0.5 % passes), magic.netgen_kind; F4 is planted in char's netlist handling (tests/faults/F4_doubled_stack_length.patch: nor4_2's first A-gated pull-up pfet at twice its length in char's instrumented deck only) and caught by check --spice, whose deck includes the netlist file as it is: signoff: hot6_plain fault F4_doubled_stack_length, whose command checks nor4_2 at 85 and 125 C | fixed |

## Second review of the plan

| case | finding (short) | shown fixed by | state |
|---|---|---|---|
| R2-1 | no check covers the extracted diffusion areas that set hot leakage: Netgen never sees AS/AD/PS/PD, and it compared a netlist other than the simulated one | magic/extract_cells.sh sums AS+AD and PS+PD per net over the devices of the simulated netlist and compares them with areas and perimeters measured apart from the kit's GDS in KLayout, within 1 %; Netgen runs on the simulated netlist's devices; ctest: magic.areas_ad_1p02 (AD 2 % off fails), magic.areas_ad_1p005 (0.5 % passes), magic.areas_pd_1p02, magic.areas_no_asad; signoff: hot6_extracted fault R2_1_lost_diffusion_areas (AS/AD dropped from build/extracted/sky130_fd_sc_hd__nand3_1.spice, the file char and signoff read; the area check fails on it). Why it matters, measured: nand3_1 !A&!B&!C at 125 C is 28.19 pW from the extracted netlist and 2.885 pW from the plain one (reports/first-cells.md) | fixed |

## Second round of the plan's design review (DR15-DR18)

| id | finding (short) | shown fixed by | state |
|---|---|---|---|
| DR15 | a fixed Vth window rejects every high-Vt pull-up; N from 125 C alone misses | each stage's Vth window runs from its devices' lowest @m[vth] at the hottest characterised temperature to their highest linear extrapolation to 0 K; N per stage and state is the mean of its nudged values over the characterised temperatures; ctest "model: inv_8 A and nand3_1 A&B&C fit inside their Vth window (DR15)" (both 1.110 V with N 1.32, window 0.627..1.481 V, plain); a channel past the window is held at its end (bounded fit), which the P1 gate then judges. Measured departures: an nfet_01v8-limited channel fits below the window's low end (nor4_2 extracted !A&!B&!C&!D: 0.544 V against 0.627 V with one N per stage over all states), and a stack of off devices all nudged together shows N below 1, held at 1; with N per state the P1 gate passes | fixed, with the departures named |
| DR16 | a P1 miss can be parked; an empty library passes | check fails a library that holds none of the listed cells, a left-out row whose cell the library holds, and a row without a measured error or a temperature: ctest "check: left-out - a library holding none of the listed cells fails", "check: left-out - a row for a cell the library holds fails", "check: left-out - a row with no measured error is an input error", "check: left-out - a row with no temperature is an input error", "check: read_left_out - rows without a number, a temperature or a reason, or with a bad key, are refused"; char and scale write no library that would hold no cell (ctest "char: a library that would hold no cell is not written", "scale: a library that would hold no cell is not written; exit 1 (DR16)"); scale leaves out only the cells a left-out row names, and check fails such a row when the scaled library holds the cell | fixed |
| DR17 | a floating three-state DUT output in a chain | a disabled DUT output in a chain is held at 0 and at vdd as char holds it, the holder's power counted as the DUT's and the larger compared, and every chain op gets char's op checks (src/chain/); ctest "chain: ebufn_2 disabled is held at 0 and vdd and equals char's within 0.5 % (DR17)" (char's 143.986 pW for !A&TE_B at 125 C matched) | fixed |
| DR18 | check at characterised temperatures with P1's floor misses F4 below 125 C | check holds a library written by char to max(1 % of direct, 0.2 pA x vdd) and one written by scale to P1's bound, read from the library's header (src/check/bound.cpp); ctest "check: char bound, 1 % side - ...", "check: char bound, 0.2 pA x vdd floor - ...", "check: scale bound, ..." (each 0.99 and 1.01 of its bound); F4 caught at 85 C (A&!B&!C&!D 5.217 -> 2.822 pW, 6.65 of char's bound) and 125 C (eight states, 4.2 to 48.6 of the bound), measured with char run from a copy of the tree with the F4 patch applied before the commit that added it, and caught in the hot6_plain fault F4_doubled_stack_length; at 25 C F4 moves that state by 0.068 pW, 0.19 of the floor, so no check of char's bound can see it there | fixed |


## Third round of the plan's design review: steps 8 to 11 (DR19)

| id | finding (short) | shown fixed by | state |
|---|---|---|---|
| DR19 | CI on 2 cores comes near its 60 minutes, and nothing says which step grew | scripts/test.sh gives each step a budget in seconds on 2 cores, the number after its name; each step prints its time against its budget, a step past it prints "OVER BUDGET: step, time, budget" at the step and in the closing summary, and the whole run fails past 3600 s (scripts/ci_steps.sh; ctest "ci: a step past its budget prints OVER BUDGET, the whole run past its limit fails, each at and 1 s past"). The budgets come from the 2-core run named below, with room above each step's time; they summed to 1610 s. The mapping library's steps bring them to 2430 s, set from one run of those steps on two cores after a flow with an empty cache (the flow 292 s with no compile, check 2 and 2 s, P1 gate 7 and 7 s, signoff map_plain 69 s and map_extracted 78 s); the ISCAS85 mapping step keeps its given 120 s. Tests that characterise the flow's decks read them from build/simcache as the flow leaves it: "model: inv_8 A and nand3_1 A&B&C fit inside their Vth window (DR15)", "failures: dominant_nand3" and "leakage: inv_8 !A at 125 C (plain) against a second deck written apart from char's within 0.5 %"; "chain: ebufn_2 disabled is held at 0 and vdd and equals char's within 0.5 % (DR17)" and "check: char and check agree on ebufn_2's disabled states within 0.5 % (plain, 125 C)" share their char decks. ctest with -j2 on two cores after the flow, "failures: setup on a checkout with no build folder" left out (its time follows the compiler cache): 126 s before and 135 s after, with six new tests of 23 s; those five tests took 36 s before and 27 s after. Whole-netlist decks come with N1 (signoff/pending sileak:release:N1). The 2-core run: the clean-clone run of .ci/run at 99db4f4 under `taskset -c 0,1` with an empty HOME, other runs sharing the machine's other cores, passed 14 steps in 17.5 min (1050 s): flow 475 s (a cold compile of about 320 s of it), ctest 370 s, check 2 and 2 s, P1 gate 5 and 4 s, chain 2 s, signoff hot6_plain 134 s with its four faults, hot6_extracted 40 s; the same run at 5b7a578, before the derived device models and the faults' compiler cache, took 43.0 min (flow 633 s, ctest 832 s, hot6_plain 878 s). The run with the mapping library: the clean-clone run of .ci/run at c768fdd under `taskset -c 0,1` with an empty HOME, while a 6-core run of the same commit, the report generation and two helpers' builds shared the other cores, passed 21 steps in 25.6 min (1538 s): flow 637 s, ctest 345 s, check 2, 2, 4 and 2 s, P1 gate 5, 4, 8 and 5 s, chain 2 s, libops 7 s, signoff hot6_plain 228 s (of its 240 s), hot6_extracted 55 s, map_plain 108 s, map_extracted 90 s, the ISCAS85 mapping 20 s; the 6-core run (`taskset -c 2-7`) took 13.5 min (810 s). | fixed |
| DR23 | the whole netlist's KCL imbalance in the shared rail grows with the design, so estimate --spice can only fail on c6288 at 25 C | not built: the whole-netlist deck solves with shared rails under the unchanged checks (src/design/whole_netlist.cpp); per-instance 0 V ammeters in a second solve failed every convergence aid on c432 at 25 C (from the start, and from a nodeset of the shared-rail solution), and BSIM4 gives no bulk or source terminal current to sum instead. With shared rails c432 passes at 25 C (KCL -0.34 pA, 0.61 pW against its bound of 1.98 pW) and at 125 C; c6288 at 25 C was not run. ctest: "whole netlist: read_whole - KCL just past max(1 % of P, 0.2 pA x vdd) fails the run, just inside passes, either sign" | open: signoff/pending sileak:release:N1 |
| DR24 | scale to 150 C overestimates every state above 36 pW and passes P1 only by its 20 pA floor | each point of every law's fit is weighted by the component's own size, its current over the component's largest, instead of its share of the state's total (src/model/thermal.cpp); char reads each device's @m[ibd] and @m[ibs] and each inner node's voltage, and the junction at inner nodes within 5 kT/q of their bodies (fed through the off device above) joins its stage's channel where it rises like diffusion current and is fitted apart where it is flat (src/char/leakage.cpp, src/char/temperature_model.cpp). Eight candidate fits, among them N(T) through the nudged values and the fed junction fitted by the channel's or the junction's law, were judged against char at every 5 C from 25 to 160 C by bench/temperature_candidates.py, which reproduces scale's values of the built one to 1e-14 (reports/temperature-candidates.md, the same report run). Against check --spice, states above 1 pW (reports/temperature-model.md, the report run of sileak at c768fdd; before: the same runs with sileak at 633c713): at 150 C the worst was +16.40 % (plain nand3_1 !A&!B&!C) and +11.42 % (extracted nand3_1 !A&B&!C) before, and is +5.57 % (plain nor4_2 A&B&C&D) and +1.89 % (extracted nor4_2 !A&!B&!C&D) after; at 60 C -4.20 % and -5.81 % before, -2.95 % and -3.54 % after; of the states above 36 pW at 150 C, plain 61 over and none under before and after, extracted 70 over before and 63 over and 7 under after. ctest: "scale laws: own-size weights, each \|current\| over the largest in either order - all-zero currents weigh nothing", "scale laws: the channel fit weighs by own size - A and Vth against the weighted sums by hand, free and held" and the junction and linear ones (each failed with the share weights), "fed nodes: nfet and pfet nodes just inside 5 kT/q of their bodies at the hottest temperature are fed, just past are not", "node junction: the current into the bodies is -(ibd + ibs) of the terminals at each inner node, on nfets and pfets", "fed with channel: two or more activated points above 1 % join the channel - flat, single, small or negative ones do not", "fed junction: extracted nand3_1 !A&B&!C at 125 C against a second deck written apart from char's within 0.5 %", "scale: at 150 C a state's channel, junction and linear components against the laws written out - the total vdd times their sum" | partly fixed: the plain netlist's stacks still lie over their direct values at 150 C (the line of eq. (3) with its (kT/q)^2 prefactor cannot follow their curvature), and 14 pairs of a state above 1 pW and one of 40, 60, 105 and 115 C miss 2 % (worst -3.54 %); signoff/pending sileak:model:bias-150c |
| DR25 | a disabled ebufn_2 in a mapped design leaves its loads in a state no table holds, and no error fires | estimate gives a disabled driver Z; a net whose drivers are all disabled, or that has two enabled, is refused naming it; a disabled cell takes char's value at the level its net's enabled driver holds, read from the char_results.json or scale_results.json written beside the library (src/estimate/); the whole-netlist deck takes a three-state output beside one ordinary driver. ctest: "estimate: a disabled ebufn_2 takes char's value at the level the enabled driver puts on its bus, both levels", "estimate: a bus whose drivers are all disabled, or two enabled, is refused naming the net", and "estimate --spice: dr25" (tests/cases/estimate/tri_and_buffer.json, a disabled ebufn_2 beside buf_1 at 125 C on the plain netlist against the whole netlist: +0.0001 %, -0.0000 %, -0.0002 % and -0.0003 % at its four vectors, both holder levels; before the deck took such a net, the run refused the bus as having two drivers) | fixed |

## Third round of the plan's design review: the device-model include (DR27-DR30)

| id | finding (short) | shown fixed by | state |
|---|---|---|---|
| DR27 | each FET subckt holds its binned models, so every instance of a whole netlist sets up every bin | inside a FET subckt that a deck calls directly, only the bins that hold the call's and the MOSFET line's length and width (the width of one finger) are kept (src/sim/derived_models.cpp); ctest "models identity: bins - 300 mapping-cell instances print the same values with the bin cut as with .lib (DR27)" (45 printed values the same; 6.7 s and 152 MB peak against 21.9 s and 1507 MB in one run of it), "derived models: the test tree under .lib and under the derived include print the same values (ngspice)" (a width of two fingers, a length at a bin edge, a MOSFET line that lengthens its device; a rule by the whole width fails it, shown by patching the rule in a working copy), "derived models: the rule on the test tree - the kept units are those a hand reading gives"; bench/models_load.sh measures the whole-netlist deck of about 1000 instances | fixed |
| DR28 | tt_mm and mc draw at random, so no identity can be shown and a cache entry freezes one draw | a section whose last MC_MM_SWITCH or MC_PR_SWITCH assignment is not 0 is refused before anything runs or is made; ctest "derived models: a section that draws at random is refused - naming it (DR28)" (1e-300 either way and a non-numeric value refused, 0 passes), "inputs: corner tt_mm draws at random", "inputs: corner mc draws at random", "check: corner tt_mm draws at random and is refused", "chain: --corner tt_mm draws at random and exits 2" | fixed |
| DR29 | the kit's files all carry 1970-01-01, so a rule by file times keeps a stale derived file | the derived file is named after the include tree's SHA-256 and the devices, written again whenever its text differs, and read and checked against the deck header's SHA-256 by the pool before each run; ctest "derived models: a source file changed by one byte, its time set back, renames the derived file and misses the cache (DR29)", "derived models: a derived file of that name whose header names another tree is written again", "derived models: the pool runs no deck whose derived include changed after the deck was written" | fixed |
| DR30 | a derived file included by its absolute path puts the path in the cache key, so copies of the tree miss | every deck includes the derived file by its bare name from the run folder, char's header names its netlist by file name, and chain copies its netlists into the run folder as check does; ctest "models: a copy of the tree at another path hits the cache for char and chain (DR30)", "check: a copy of the netlist folder hits the cache, a changed netlist misses it" | fixed |
