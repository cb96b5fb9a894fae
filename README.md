# sileak

sileak writes the leakage side of Liberty from ngspice: per-state `leakage_power` groups with `when`,
`cell_leakage_power`, and input pin `capacitance`, `rise_capacitance` and `fall_capacitance`, for
engineers who sign off standby current (IDDQ) at hot junction temperatures. It is a C++17 command-line
toolkit. Every number it writes comes from its own ngspice runs on the kit's device models; nothing is
copied from a shipped library, and a failed run is never given a default.

## Two commands

On a fresh machine of this project's kind (Debian, with ngspice, Magic, Netgen, OpenSTA, Yosys, KLayout,
signoff and the kits in `$PDK_ROOT`), run from the repository's root:

    bash scripts/flow.sh     # the main job: the hot-corner flow on the cells built so far
    bash scripts/test.sh     # passes the tests; .ci/run calls this

Each installs the Debian packages it builds with (bison, flex, cmake, catch2, libcli11-dev,
nlohmann-json3-dev, libssl-dev, libeigen3-dev, zlib1g-dev, ccache, gnuplot-nox) and builds `build/sileak`.

`scripts/flow.sh` re-extracts each of the six cells of `cells/hot6.txt` (nand3_1, nor4_2, a2111oi_0,
mux2i_1, the three-state ebufn_2, inv_8) from the kit's layout with Magic (`magic/extract_cells.sh`: AS/AD/PS/PD
and C parasitics, checked against the kit's SPICE in Netgen and against diffusion areas measured in
KLayout), then characterises both netlists at 25, 85 and 125 C and writes the 150 C hot corner of each
from its temperature model (`sileak scale`):

    build/lib/plain/sileak_sky130_fd_sc_hd_plain__tt_{025,085,125}C_1v80.lib          from the kit's plain SPICE
    build/lib/extracted/sileak_sky130_fd_sc_hd_extracted__tt_{025,085,125}C_1v80.lib  from build/extracted/<cell>.spice
    build/lib150/{plain,extracted}/..._tt_150C_1v80.lib                                from each leakage_model.json

The flow then does the same for the mapping library of `cells/map.txt`, the sixteen cells onto which Yosys
maps the ISCAS85 circuits (the architecture, section 2, fact 12): inv_1, buf_1, nand2_1, nor2_1, nand3_1,
nor3_1, and2_1, or2_1, xor2_1, xnor2_1, a21oi_1, o21ai_0, mux2i_1, a2111oi_0, nor4_2 and inv_8. Its eleven
cells that are not among the six are extracted into build/extracted as well, and char runs with
`--library-set map`, so the five cells the two lists share take their decks from the simulation cache:

    build/lib/map_plain/sileak_sky130_fd_sc_hd_map_plain__tt_{025,085,125}C_1v80.lib
    build/lib/map_extracted/sileak_sky130_fd_sc_hd_map_extracted__tt_{025,085,125}C_1v80.lib
    build/lib150/{map_plain,map_extracted}/..._tt_150C_1v80.lib

Each netlist kind and library set writes its own library name, so OpenSTA can load all four in one
session (the architecture, section 2, fact 11). Each step's wall time is written to build/flow_times.txt:

| Key | Step |
| --- | --- |
| extraction | the six cells extracted and checked |
| extraction_map | the mapping library's other cells extracted and checked |
| char_plain, char_extracted | char of the six cells |
| scale | the six cells' 150 C corner of both netlists |
| char_map_plain, char_map_extracted | char of the mapping library |
| scale_map | the mapping library's 150 C corner of both netlists |

A cell that fails its extraction checks or char stops the flow with a non-zero exit.

`scripts/test.sh` first runs the main command, `bash scripts/flow.sh`, on the checkout as it is (in CI a
clean clone with no build folder, as a user has it), then the unit tests (ctest, with the kit round-trip
proof), the round trip, OpenSTA (`sta/read_libs.sh`) and Yosys (`yosys/map_small.sh`) on every written
library, `check --spice` on char's libraries of both netlists (`scripts/check_ci.sh`), the P1 gate on
both netlists' models (`scripts/p1_gate.sh`), each of these for the six cells and for the mapping library,
the fanout-chain sample (`scripts/chain_ci.sh`), merge, subset and diff of the six cells' libraries with
the same checks on what they write, `signoff run` whole on the four configurations, the ISCAS85 circuits
c17, c432, c499, c880, c1355 and c1908 mapped by Yosys onto the plain 25 C map library and proven equal
(`yosys/map_iscas85.sh`), and prints the list of unmet figures (`signoff/pending`), failing if an accuracy
check stands on it. CI characterises all sixteen cells of the mapping library.
Each step has a budget in seconds on 2 cores, the number after its name in `scripts/test.sh`. Every step
prints its time against its budget, a step past it prints `OVER BUDGET: STEP, T s, budget B s`, and the
run closes with every step's time against its budget. The whole run must end within 3600 s on 2 cores,
or it fails. It ends with a line `N passed, N failed`.

## Sign-off

The project needs `signoff` (on the machine's PATH; `signoff help`), which judges what the project built.
There is one configuration for each cell list and netlist kind, each reading the libraries that the flow
writes at 25, 85 and 125 C (char) and 150 C (scale):

| Configuration | Cells | Netlist |
| --- | --- | --- |
| signoff/hot6_plain.toml | the six of cells/hot6.txt, with the planted faults F1 to F4 | the kit's plain SPICE |
| signoff/hot6_extracted.toml | the six of cells/hot6.txt | build/extracted/<cell>.spice |
| signoff/map_plain.toml | the sixteen of cells/map.txt | the kit's plain SPICE |
| signoff/map_extracted.toml | the sixteen of cells/map.txt | build/extracted/<cell>.spice |

Each is run whole after the flow, as in `signoff run signoff/map_plain.toml`. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands on
`signoff/pending` with its reason; it is not a sign-off. The project's copies of the locked limits files
come from the shared lock (`rsync -rl --exclude pending ../shared/lock/ .`), and `signoff run` compares them.

## char

    build/sileak char --cells cells/hot6.txt --netlist DIR|FILE --temp 25,85,125 --out DIR \
        [--netlist-kind plain|extracted] [--library-set NAME] [--kit sky130hd] [--corner tt] [--vdd 1.8] \
        [-j 2] [--cache DIR | --no-cache] [--quiet]

- Cells by short (`nand3_1`) or full name, one a line or a comma list; a cell named twice is an error.
  `--netlist` is a folder of `<cell>.spice` or one SPICE file holding the subckts (the kit's
  `sky130_fd_sc_hd.spice`).
- Everything given is checked before any simulation, and a refusal names the input and exits 2 with
  nothing written: temperatures are plain decimals, finite, distinct (also in their corner name) and
  within -40..175 C; vdd is positive; `--corner` is a section of the model library; every device value of
  the netlist reads as a SPICE number (scale suffixes allowed), else file and line are named; the cache
  folder must take files, and so must `--out`, or the folder it would be made in (it is made only when the
  run writes); no name the run writes there may be a folder.
- Device models: the kit's `libs.tech/combined/sky130.lib.spice`, section `--corner` (tt), as signoff uses.
  At 125 C the kit's older `libs.tech/ngspice` tree gives 2.6 times the leakage on states with the pfets
  off (the architecture, section 2, fact 10), and the ratio changes with temperature, so sileak never
  mixes the two: every deck header, library header comment, report and `char_results.json` names the
  model file, its section and the SHA-256 of its include tree.
- A deck does not read the model file by `.lib`, since ngspice 45 then reads all 19 sections of it, about
  9.5 s a deck. sileak reads the section once a run as ngspice does (every `.include` and nested `.lib`
  expanded in place, continuations joined, comments dropped) and cuts it for each deck to the subckts,
  model families and `.param` assignments that the deck's devices reach, every other card kept. Inside a
  FET subckt that the deck calls directly, only the bins that hold the devices' length and width stay. The
  deck includes the result, `models-<hash>.spice`, from its run folder and names its SHA-256 in the header.
  The file lies in the cache's `models` folder and is written again whenever its text differs, never by
  file times. Every printed value is the same as under `.lib` (ctest "models identity"). A device that the
  section does not define, and a section that draws at random (`tt_mm`, `mc`), are refused before any
  simulation. signoff keeps the kit's own `.lib`.
- The library name is `sileak_<kit library>_<kind>`, one a netlist kind. `--library-set NAME` puts NAME
  after the kit's library name, so a second cell list gets libraries of its own name:
  `--library-set map` writes `sileak_sky130_fd_sc_hd_map_plain__tt_025C_1v80.lib`, and `leakage_model.json`
  carries the name for scale (`sileak_sky130_fd_sc_hd_map_plain__tt_150C_1v80.lib`). NAME is letters,
  digits and underscores; anything else, an empty name too, is refused with exit 2 before any simulation.
  The decks do not depend on it, so a cell characterised under another set is read from the cache.
- Pins, pg_pin groups, voltage_map, units and function strings are read from the kit's Liberty
  (tt_025C_1v80); area from the kit's LEF (SIZE). `--kit nokit` fails with the list of known kits.
- One leakage deck per cell and netlist holds every input state (2^n DC operating points) at every
  temperature. Each channel-connected stage reaches the rails through its own sources. A state's leakage
  is the power delivered by all sources (pg pins and inputs) at gmin 1e-18; the same op at gmin 1e-15 must
  agree within max(1 % of P, 0.2 pA x vdd), so must KCL over all sources; a negative total or any ngspice
  error fails the state. A failed state fails its cell: nothing is written for it and char exits 1 naming it.
- A three-state output (ebufn_2's Z): in a state where its `three_state` is true (the driver off) the
  output is held by an ideal source at 0 and at vdd in turn, and the state's leakage is the power of all
  sources, the holder's included; the larger is written, both are in `char_results.json` with the holder's
  share (DR2). In the other states the output is unloaded. The output gets `capacitance`,
  `rise_capacitance` and `fall_capacitance` from charge over swing in every state with its driver off
  (ebufn_2's Z at A low and at A high), the largest of each written, and keeps the kit's `function` and
  `three_state`.
- The dominant state (P4): per cell and corner char prints, `char_results.json` holds and each cell's
  comment in the library names the highest- and the lowest-leakage state and their ratio, which the
  kit's tables do not say. reports/hot6.md has them for both netlists (scripts/hot6_report.sh makes it).
- Capacitance: charge over swing with the output unloaded, rise and fall apart, `capacitance` their mean.
  An input is ramped in every state of the other inputs in which its edge moves an output: the output's
  value changes with the output driven at both levels of the pin, or the pin turns a three-state driver on
  or off. An input that moves no output is ramped with the other inputs low. The library gets the largest
  rise, the largest fall and the largest capacitance over the pin's states, each taken apart, so the
  three can come from different states. Every pin and state of a cell is one instance of the cell's one
  capacitance deck. `char_results.json` lists each state's rise, fall and capacitance and names the state
  that each written value came from; scripts/report_hot6.py gives each pin's spread over its states in
  reports/hot6.md.
- One library per corner, named in the kit's manner (tt_125C_1v80), with its own operating_conditions. The
  libraries, `leakage_model.json` and `char_results.json` are written together when the run ends, all or
  nothing: each to a temporary name beside it, then all renamed into place. A failure or a stop at any
  step puts `--out` back as it was (an earlier file of the same name restored, no temporary file left, no
  folder made). A library that would hold no cell is not written. A cell that failed is named with its
  reason in each library's header comment and in `char_results.json`, which holds every state's power,
  gmin share, KCL residual and source currents, and lists the libraries this run wrote; char warns naming
  every other `.lib` already in `--out`.
- ngspice runs in a pool of two workers (one thread a run, sileak's own `.spiceinit`). Each run has its
  own run folders under `${TMPDIR:-/tmp}/sileak-run.XXXXXX`, outside `--out`, removed at the end; a failed
  deck's folder (deck, stdout, stderr) is kept there and its path is in the message, which gives ngspice's
  first lines whole. SIGINT and SIGTERM end every child before sileak exits: the ngspice runs, the
  `ngspice -v` version query, chain's extraction step and scale's gnuplot, each in a process group of its
  own with whatever it started.
- Results are cached under the SHA-256 of the deck text, which holds the netlist inline (by its file name,
  never its folder), the hash of the model include tree and of the derived include, and that of the
  `.spiceinit`; a copy of the tree at another path hits the same entries. An entry holds the ngspice version
  that made it and the SHA-256 of its own stdout: another version runs again; an entry that does not parse,
  whose stdout does not match its SHA-256, or whose result fails the op checks is deleted, named on stderr,
  and its deck runs once more. Default cache: `${XDG_CACHE_HOME:-$HOME/.cache}/sileak`; CI uses
  `build/simcache`. `--cache` and `--no-cache` together are a usage error, in char, check and chain alike.
- Exit status: 0 done, 1 a cell, state or check failed, 2 a usage or input error (CLI11's own codes too).
  `sileak char --help` shows the defaults.

### Progress

char, check and chain print one line on stderr as each deck finishes, and a summary when the run ends.
scale runs no deck, so it prints one line for each library it wrote and the summary. `--quiet` silences
these lines in all four commands; errors, warnings and notes still print.

    sileak char: 3/12 sky130_fd_sc_hd__inv_8 leakage (plain), 2 states x 3 temperatures, 0.21 s, simulated
    sileak char: 12 decks, 10 from cache, 35.2 s wall
    sileak scale: 1/1 sileak_sky130_fd_sc_hd_plain__tt_150C_1v80.lib (plain), 6 cells at 150 C, 0.02 s

| Field | Meaning |
| --- | --- |
| 3/12 | decks finished of the run's decks, in the order they finish |
| deck | the cell, the deck's kind and the netlist kind |
| states x temperatures | the operating points the deck covers (for a capacitance deck, one state a measured pin) |
| seconds | the deck's time in its worker, a cache lookup included |
| last word | `from cache`, `simulated` or `failed` |

Each line is written whole in one write, so lines from the workers never mix.

## The temperature model and scale

    build/sileak scale build/lib/plain --temp 150 --out build/lib150/plain [--pending signoff/pending] \
        [--plot DIR [--check-json FILE]] [--quiet]

- char measures, per state and temperature, each channel-connected stage's parts (its rail sources'
  power, the current into its body rails, its devices' GIDL from @m[igidl] and @m[igisl]), the inputs'
  power and the rest, which must add up to the total within 1 %; a second solve nudges every gate 20 mV
  toward conduction, which gives N per stage and state (the mean over the characterised temperatures,
  held at 1 where a stack of off devices nudged together shows less, DR8, DR15); each device's @m[vth]
  gives the stage's Vth window. It fits each state (each holder level of a disabled three-state state)
  with the laws of src/model/, one file a law: channel per stage, the reference paper's eq. (3) with its
  (kT/q)^2 prefactor, Vth held inside the stage's window; junction with T^3 and an activation, Eg held at
  1.4 eV at most; GIDL, gate and the rest linear in T. A component is fitted only where it is above 1 % of
  the total, on those temperatures alone. The plan's departures, each measured: every point of a fit is
  weighted by the component's own size (its current over the component's largest), because weights by
  share of the total let a stack's 25 C point tilt the line and put every state above 36 pW over its
  direct value at 150 C (bench/temperature_candidates.py, reports/temperature-candidates.md); a body
  current that does not activate (fitted Eg below 0.6 eV; the plain netlists' flat ~30 fA at 25 C) is
  fitted with the linear law, as tunnelling; and a component significant at one temperature only is held
  constant.
- Each solve also reads the devices' junction currents (@m[ibd], @m[ibs]) and the voltages of the inner
  nodes, the source and drain nets that are neither pins nor rails. An inner node whose device terminals
  all lie within 5 kT/q of their bodies at the state's hottest characterised temperature sits between off
  devices, and its junction is fed through the off device above it. Where that fed junction rises like
  diffusion current (the junction law fits it, Eg at least 0.6 eV, at two or more temperatures above 1 %
  of the total), it is fitted with its stage's channel, because the two together are the current of the
  device above, while each alone bends as the node sinks toward its body; the channel's entry in
  `leakage_model.json` carries a note saying so. A fed junction that does not rise so (tunnelling, in
  a netlist without diode areas) is fitted apart as `fed_junction_k`. `char_results.json` gives each
  solve's fed junction (`fed_junction`, apart from `junction`) and each stage's N from that solve's nudge
  (`nudge_n`).
  The fit goes to `leakage_model.json` beside the libraries (netlist path and SHA-256, kit, model file,
  corner, vdd, temperatures, per state each component's law, parameters and residual, and per pin char's
  written rise, fall and capacitance). A netlist under the kit is stored as `$PDK_ROOT/...`; any other
  netlist path is stored relative to the model file's folder, so scale reads the model from any working
  folder and in a copy of the tree.
- `scale` evaluates it at each target, the larger holder level of a disabled state at that temperature,
  pin rise, fall and capacitance each on the least-squares line in T through char's written values, and
  writes one library per target in the kit's naming; it runs no ngspice. `scale_results.json` gives per
  target and state the written value and each component's value there in W (vdd times its law, named as in
  `leakage_model.json`, 0 where the component is not significant). They stand in the model's order and
  add up to the written value; a disabled state gives them for each holder level as well. The libraries,
  the plots (drawn in the run's own folder under `${TMPDIR:-/tmp}` first) and `scale_results.json` are
  written all or nothing as char writes, and `--out` and `--plot` are checked as char checks `--out`. A
  target above 125 C says in the header comment, each cell's comment, on stderr and in
  `scale_results.json` that the device models are extrapolated; one outside the characterised temperatures that the fit is. A model
  whose netlist no longer has its SHA-256 is refused. A characterised corner is char's to write: a target
  whose corner name is one the model was characterised at (85 or 85.2 against 85 C, both tt_085C_1v80) is
  refused with exit 2 naming char's library for it, and so is an `--out` that holds a library of the
  target's name written by char, which scale never replaces. `--pending` leaves out the cells its
  `sileak:left-out:KIND:CELL` rows name, each named on stderr; `--plot` draws per cell a gnuplot script
  and its PNG (char's points, the model's curve, and check's direct points from `--check-json`).
- The P1 gate (`scripts/p1_gate.sh KIND [hot6|map]`, in CI for both netlists and both cell lists): the
  cells scaled to 40, 60, 105, 115 and 150 C and held by `check --spice` to max(5 % of direct,
  20 pA x vdd); it fails CI when missed. The flow writes the 150 C corner that the signoff
  configurations read (build/lib150/).

## check

    build/sileak check build/lib/plain --spice --temp 25,85,125 --cells cells/hot6.txt \
        --netlist DIR|FILE [--netlist-kind plain|extracted] [--pending signoff/pending] [--json FILE] \
        [--cache DIR | --no-cache] [-j 2] [--quiet]

- Re-simulates every state of every listed cell at each temperature with its own deck
  (decks/check_leakage.sp): the netlist file included as it is, no stage split and no ammeters, the pg and
  input sources, a disabled three-state output held at 0 and at vdd (the larger kept, DR2's definition),
  one op per state at gmin 1e-18 and again at 1e-15 for the op checks, and the power of all sources. It
  shares nothing with char's instrumented deck beyond the netlist file, so a fault in char's netlist
  handling shows as a miss (F4). The netlist file is copied into the run folder under a plain name, so the
  deck text, which is the cache key, names the file's name and SHA-256 but no folder, and a copied tree
  hits the cache.
- The bound, per state: a cell written by char is held to the deck-hygiene bound,
  |library - direct| <= max(1 % of direct, 0.2 pA x vdd), since both simulate one netlist; a cell
  written by scale to P1's, max(5 % of direct, 20 pA x vdd) (DR18). Each cell's origin comment says which
  wrote it (for scale also the model file and the temperatures it was fitted at), and merge and subset
  keep it, so a merged library holds each cell to its own bound. A cell whose origin comment is missing
  or does not read, and a header comment that names neither char nor scale, are refused.
- `cell_leakage_power` must lie within the deck-hygiene bound of the mean of the library's own states
  (R2) and within the cell's bound of the mean of the direct states; a missing one is a miss.
- A library of another netlist kind than `--netlist-kind` (or the kind `--netlist` implies), by its name,
  its header comment or a cell's origin comment, or whose nom_temperature, nom_voltage or default
  operating conditions are not those of the corner `--temp` names, is refused before any simulation
  (exit 2, nothing written).
- The population is the cell list, not what the library holds (DR3): a listed cell or state missing from
  the library, a missing corner library or a cell the netlist lacks is a miss, unless `--pending` has a row
  `sileak:left-out:KIND:CELL` with the measured error and its temperature. A row whose cell the library
  holds, a row without a number or a temperature, and a library that holds none of the listed cells are
  misses too (DR16).
- Prints a table per cell and temperature (library, direct, error, ratio to the bound), the worst state of
  each and a summary line; `--json` is checked before any deck runs (an existing folder that takes files,
  the name no folder) and written by rename; exit 1 on any miss, naming cell, state and temperature. CI
  runs it on both netlists' 25, 85 and 125 C libraries of the six cells and of the mapping library
  (`scripts/check_ci.sh KIND [hot6|map]`): an accuracy gate, never on the pending list.

## chain

    build/sileak chain CELL --fanin-fanout 1..5 --fanout 1..5 --temp T [--driver CELL] [--netlist DIR|FILE] \
        [--netlist-kind plain|extracted] [--extract-to DIR] [--json FILE] [-j 2] [--cache DIR | --no-cache] \
        [--quiet]

- The reference paper's driver -> DUT -> load chains (II.C, Figures 3 and 4) on sky130 (R5): each DUT input
  driven by a driver cell fed by ideal sources at the state's level, which also drives k-1 further copies of
  the DUT (--fanin-fanout k); the DUT drives m copies of itself (--fanout m) whose outputs are open. The
  DUT's leakage is the power its own pg sources deliver; a disabled three-state DUT output is held at 0 and
  at vdd as char holds it, the holder counted and the larger compared (DR17). A family name ("inv") means
  its drive 1, and the output says so.
- Every state, each (k, m) and temperature, with char's op checks on every op, through the pool and the
  cache. Chains share a deck up to 64 transistors, each on its own nets with its own sources and checked
  over them alone, all solved by one op a state, temperature and gmin; a deck of several chains that
  fails runs again one deck a chain, with a note, and the JSON lists it (`split_decks`). Per state the
  k x m grid of the DUT's leakage and its ratio to char's isolated value, the largest effect and whether
  it exceeds P1's bound. A sequential DUT or driver (dfxtp_1, whose Q follows the flip-flop's state) has
  no combinational output and is refused, naming --driver only when it was given. Counts read "1..5", "3"
  or "1,2,5" within 1..32; anything else exits 2. The netlist files are copied into each run folder under
  plain names, as check's are, so a copied tree hits the cache. `--json` and `--extract-to` are checked
  as check's `--json` and char's `--out` are, before the extraction step or any deck runs. CI runs
  a sample (`scripts/chain_ci.sh`: inv, k and m in {1, 5}, 125 C); reports/fanout.md holds inv and
  nand3_1 at 25, 125 and 150 C from both netlists (`bash scripts/chain_ci.sh report`, then
  scripts/report_fanout.py), and the grid's time before and after the shared decks
  (`bash scripts/chain_timing.sh COMMIT`, read with `--timing`).

## Library edits and the round trip

    build/sileak merge A.lib B.lib ... -o hot.lib [--prefer FILE]
    build/sileak subset hot.lib --cells nand3_1,ebufn_2 [-o FILE]
    build/sileak diff A.lib B [--csv FILE]
    build/sileak roundtrip FILE...

- `merge` groups its inputs by operating conditions and merges cells within each group; `-o` names the
  hottest corner's file; each other corner is written beside it, in the same folder, to a file named after
  its library, `<base>__<corner>.lib` (e.g. `sileak_sky130_fd_sc_hd_plain__tt_085C_1v80.lib`), and all are
  listed, hottest first. A cell present twice with different values is an error naming both files unless
  `--prefer` names the winner; headers that disagree (units, voltage_map) are an error. Each cell keeps
  its comments, its origin comment among them; the header comment is the first input's, and where the
  inputs were written by different commands (char and scale) the merge note says so.
- `subset` keeps the header and the named cells (short or full names); an unknown cell is an error.
- merge, subset and diff write their files all or nothing as char writes, into folders that exist, and a
  stop (SIGINT, SIGTERM) leaves them as they were.
- `diff` prints both libraries' corners first (and says plainly when they differ), matches cells and
  `when` conditions as Boolean functions, and per cell prints the median |A/B - 1| of per-state leakage, a
  histogram of log10(A/B), the worst state and pin capacitance; B may be a kit corner name such as
  `sky130_fd_sc_hd__tt_025C_1v80`. reports/kit-medians.md holds the 25 C comparison with the kit (P2).
- `roundtrip` proves parse(write(parse(x))) == parse(x) and a stable written text for each file. The
  proof over every kit Liberty on the machine is a ctest test (tests/roundtrip/). The 40 sky130_fd_io
  files top_pwrdetv2_* and top_sio_macro_* are not Liberty, because a comment's tail stands before
  `library (` with its opener missing. The proof holds each of them to its refusal at the line and column
  given in tests/cases/liberty/kit_refusals.txt, and it fails when one of them reads, is refused anywhere
  else or is missing.

A UTF-8 byte-order mark at the start of a Liberty file is read as the file's encoding and skipped, with a
note on stderr; anywhere else it is a stray byte.

merge, subset and diff read every cell's values and `when` strings one way: each value one number, each
`when` a Boolean expression over the cell's own pins. A garbled Liberty, value or `when` fails with
FILE:LINE:COL and nothing written: exit 2 for merge, subset and diff (an input error), and exit 1 for
roundtrip, whose check it fails; a path that is no regular file (a folder) is exit 2 everywhere. Units
(leakage_power_unit, capacitive_load_unit and the rest) have one reader in src/liberty for char and the
library edits.

## Mapping a design onto a library

    bash yosys/map_design.sh DESIGN.v LIBERTY OUT
    bash yosys/prove_mapped.sh DESIGN.v LIBERTY NETLIST.v LOG
    bash yosys/map_iscas85.sh LIBERTY OUTDIR CIRCUIT...

`map_design.sh` maps a combinational design with Yosys' `abc -liberty` onto the cells of the one Liberty
file given and proves the mapped netlist equal to the design before it keeps it. The top is the design's
one module or the module named like the file. Library cells instantiated in the design are read as their
functions and mapped again. Flip-flops, latches and memories are refused by name, since no `dfflibmap`
step maps them yet, and so is every cell that is left unmapped or is not a cell of the library.

| file | content |
|---|---|
| OUT.v | the mapped netlist (`write_verilog -noattr`) |
| OUT.json | Yosys' JSON netlist of the same (`write_json`), with the library cells' ports |
| OUT.log | every Yosys run, ABC's proof and each verdict line |

OUT.v and OUT.json are written only when the exit status is 0; otherwise they are removed and the log is
kept.

The proof reads the library cells as functional models (`read_liberty` without `-lib`), builds Yosys'
miter of the design against the netlist and hands it to ABC as AIGER. ABC merges the nodes it proves
equal (`dfraig`) and decides the reduced miter (`dsat`). Every SAT call stops at a limit of 100000
conflicts (a count, so the verdict does not depend on the machine); `SILEAK_PROOF_CONFLICTS` sets another
positive count. A counterexample is evaluated again on both sides and printed as the input vector with the
outputs that differ. When the limit is reached, the proof is undecided, and both sides are simulated on
1000 random vectors of seed 1. Equal outputs on all of them pass with the word UNDECIDED in the output and
in the log, because that is not a proof. `prove_mapped.sh` is this proof alone, for a netlist given to it,
and it appends to LOG.

| exit | meaning |
|---|---|
| 0 | proven equal, or undecided and equal on the 1000 vectors (UNDECIDED) |
| 1 | not equal: the vector and the outputs are named, or the ports differ |
| 2 | refused: usage, a missing file, a design or library Yosys cannot read, no top, a flip-flop, latch or memory, a library that lacks what abc needs, a cell left unmapped |
| 3 | the check could not run: a tool is missing, Yosys or ABC stopped, or ABC gave no verdict |

Yosys 0.69's abc maps only onto a library that holds an inverter, a buffer and a cell of two inputs (three
cell classes or more, the architecture, section 2, fact 9), and one cell beyond XOR, XNOR, NOT and buffer.
Without them ABC stops with status B or 6 and no message, so such a library is refused beforehand, naming
what it lacks. Yosys keeps merged libraries in a cache keyed on the file's path and time, and a library
rewritten within the same second would be read as it was, so the cache is turned off. abc hangs under a
long TMPDIR, so the scripts set TMPDIR=/tmp.

`map_iscas85.sh` maps each named circuit of tests/fixtures/iscas85 (the ISCAS85 circuits c17, c432, c499,
c880, c1355, c1908 and c6288, taken unchanged with their README and LICENSE) into OUTDIR/CIRCUIT.v, .json
and .log. It prints one line a circuit with the cells used, the number of cell kinds, the proof (proven,
or undecided, simulated) and the seconds taken, and it exits 1 when any circuit fails, printing why.

## estimate

    build/sileak estimate DESIGN.json --lib DIR|FILE... (--vector BITS | --vectors FILE | --random N --seed S) \
        [--json OUT]

`estimate` gives the leakage of a design that Yosys mapped onto characterised cells, for one input vector
or many. It reads the top module of Yosys' JSON netlist (OUT.json of `map_design.sh`): the module whose
attribute `top` is set, else the one module that is no blackbox. Each cell type is looked up by its full
name in the libraries of `--lib`, each a Liberty file or a folder whose `.lib` files are all read. The
instances are ordered so that every driver of a net comes before its loads, and each output is evaluated
from its Liberty `function` over 0 and 1. An instance's state is its input values, its value is that of
the one `leakage_power` group whose `when` holds, and the design's leakage is the sum over its instances.
The temperature is the libraries' corner, which must be one for all of them: a design at 150 C reads the
libraries that `scale` wrote. char's folder holds a library for each corner, so `--lib` names one of its
files rather than the folder.

For one vector, estimate prints the total, each cell kind's count, leakage and share, and the ten largest
instances with their states. For several, it prints each vector's total, the least, the mean and the
greatest, and the breakdown of the greatest (the first of equal totals). The design, the library files
and the corner come first, with the input bits in vector order.

### Vectors

A vector is one character, 0 or 1, for each input bit. The input ports stand in the order in which the
JSON lists them, which is Yosys' order of the module's declaration, and the bits of a port in the order of
its `bits` list, which begins at the least significant bit (`A[0]` of `input [7:0] A`). The printed
`inputs` line names them in this order.

| Option | Vectors |
| --- | --- |
| `--vector BITS` | the one given |
| `--vectors FILE` | one a line, blank lines skipped; a first line such as `# N1 N2 N3 N6 N7` names the input bits, and must name all of them in vector order |
| `--random N --seed S` | N vectors drawn from `std::mt19937_64` seeded with S: each bit is the top bit of one draw, bit after bit and vector after vector, so a seed gives the same vectors on every machine |

### Three-state outputs

A cell with a three-state output (ebufn_2's Z, `three_state : "(TE_B)"`) drives nothing while it is
disabled, and in every vector each net must have exactly one enabled driver. A net whose drivers are all
disabled floats, and a net with two enabled drivers has them fight. Both are refused, naming the net and
its drivers. A disabled instance takes char's value of its state at the level that the enabled driver
puts on its net (DR25). The library holds only the larger of the two holder levels, so estimate reads
both from the results file beside the library: `char_results.json` (a state's `held`, at the library's
temperature) for a library that char wrote, `scale_results.json` (a state's `held_w`) for one that scale
wrote. That file must list the library among its `libraries` by file name, and each state of the cell
must have the library's value to the ten significant digits that the library is written with.
Otherwise the file is of another run and is refused, as is a folder without either file. A library
written by merge or subset is listed by no results file, so a design with a three-state cell needs char's
or scale's own library. A design without a three-state cell reads no results file.

### Refusals

Each refusal names what failed, exits with status 2 and writes nothing:

| Input | Refused |
| --- | --- |
| netlist | JSON that does not parse, no top or two tops, an inout port, a cell type that no library holds or two libraries hold |
| nets | an instance input left out or tied to x or z, a net or output port bit that nothing drives, an output tied to a constant, two drivers that are never disabled on one net, a combinational loop (the instances of one loop in order) |
| libraries | a library that does not read, libraries of different corners, a cell with a bus, an inout pin, an output without a `function`, or more than 16 inputs |
| states | an instance whose input values no `when` covers, or two cover, naming the instance, the values and the vector |
| vectors | a vector of another length than the inputs, a character other than 0 and 1, a header line that differs from the inputs, a file without a vector |
| three-state | a floating net, two enabled drivers, no results file of the library's run |

A state that no `when` covers is refused only in a vector that reaches it. Exit status 0 means done, 2 a
usage or input error (CLI11's own codes too). With `--spice`, 1 and 3 are added (below).

### Against the whole netlist

    build/sileak estimate DESIGN.json --lib FILE... (vectors) --spice --netlist SPICE|FOLDER \
        [--netlist-kind plain|extracted] [-j N] [--cache DIR | --no-cache] [--json OUT]

With `--spice`, estimate also simulates the design's whole transistor netlist in ngspice and compares
each vector with it (N1). The netlist is the kit's SPICE file for `plain` (the default) or the folder of
`<cell>.spice` files for `extracted`, and each cell's pins come from the kit's Liberty. All vectors go
into one deck at the corner of the libraries, so that the device models are read once. The temperature,
the supply and the model section are the corner's, and 150 C therefore reads the libraries that `scale`
wrote. A deck that fails runs again one vector at a time, and such a vector is marked. Each solve must
pass the checks of char's states: the same power at gmin 1e-15 and 1e-18, the sources' currents summing
to zero within max(1 % of P, 0.2 pA x vdd), and no negative total.

A line a vector gives the estimate, the whole netlist's leakage, the relative error and the KCL residual,
followed by the verdict and the worst vector. N1's bound is 5 % of the whole netlist's leakage.

| exit | meaning |
|---|---|
| 0 | every vector's estimate within the bound |
| 1 | a vector's estimate outside the bound, named on stderr; the JSON is written |
| 2 | a usage or input error, as without `--spice` |
| 3 | the whole netlist failed its own checks or could not run; N1 is not decided and nothing is written |

A net may be driven by three-state outputs and by at most one driver that cannot be disabled, such as a
disabled ebufn_2 beside a buffer (DR25).

### N1 gate

`scripts/n1_gate.sh` maps c17 and c432 of tests/fixtures/iscas85 once onto the plain 25 C map library and
runs `estimate --spice` on the plain map libraries at 25 and 125 C. The vectors are all zeros, all ones
and the one of `--random 1 --seed 19`. A vector outside the bound and a whole netlist that fails both fail
the gate, which is a step of `scripts/test.sh`. Its output is in build/n1.

### JSON

`--json OUT` is checked before anything is read, as check's `--json` is, and written by rename.

| Key | Content |
| --- | --- |
| `sileak` | version and commit |
| `command`, `design`, `top` | the command line, the netlist file and its top module |
| `libraries` | each file with its library name, and `holder_levels_from`, the results file read for its three-state cells |
| `corner` | name, process, temperature and voltage |
| `inputs`, `outputs` | the input bits in vector order, the output bits in the order of `outputs` below |
| `vectors` | per vector: `vector` (the bits as a string), `total_w`, `outputs` (the output bits as a string) and `instances`: per instance its `cell`, `inputs` (A=1 B=0), `state` (the `when` as the library writes it), `power_w`, and `held_at`, the level of a disabled three-state instance's net |
| `spice` | with `--spice`: the netlist and its kind, temperature, model section, ngspice version, the number of misses and each run with its load and op seconds and peak memory |
| `vectors` with `--spice` | also `spice_w`, `kcl_a`, `relative_error`, `n1` (within or miss, with `n1_reason`), `retried`, and `checks`: `finite`, `not_negative`, `gmin_independent` and `kcl`, with `power_gmin_high_w` and `bound_w` |

## Version and commit

`build/sileak --version` prints the version (the CMake project's, 0.1.0), the commit it was built from
and the build type. The commit is read again at every build, so a build after a commit or a checkout
names the new HEAD; it ends in `-dirty` when tracked files had uncommitted changes, and it is `unknown`
for a build of a folder that is no git tree of its own. Every JSON that sileak writes
(`char_results.json`, `leakage_model.json`, `scale_results.json` and the `--json` of check, chain and estimate)
holds the same two under `"sileak": {"version", "commit"}`.

## Reports

Each report under reports/ is written by a script of scripts/report_*.py from the JSON of the runs it
names, with the commands and the commit of the sileak build that wrote those runs, read from their
`"sileak"`, never from the tree the script runs in. Inputs of two builds, or of a build with uncommitted
changes or an unknown commit, are refused, since no checkout repeats such a run. A script also refuses a
missing output folder, a missing input and an input that is no JSON or not of the run it expects with a
message and exit status 2, never a traceback.

All reports and the Liberty sample in docs/samples come from one clean clone of one commit, after its
`.ci/run` has passed: `bash scripts/make_reports.sh OUT "RUN_NOTE"` reruns the flow cold and warm, maps
the ISCAS85 circuits onto the mapping library, and runs check, the P1 gate, the fanout chains on an empty
cache, the first cells and both benchmarks. It writes every report into OUT, outside the tree, so that
no report names a tree with uncommitted changes. Its files are then copied into reports/ and
docs/samples/. For reports/temperature-model.md it also runs the flow's char of each netlist at 40, 60,
105, 115 and 150 C into OUT/ref150/KIND, the reference against which the report sets each component's
law at 150 C. The report refuses a reference char of another netlist or other device models than the
model's char, and one without 150 C.

    python3 scripts/report_map.py [--note RUN_NOTE] -o OUT.md --circuits LIBERTY DIR [--kit KIT]
        [--sileak BINARY] PLAIN_DIR EXTRACTED_DIR

reports/map.md covers the mapping library, the flow's char of cells/map.txt on both netlists
(build/lib/map_plain and build/lib/map_extracted). It gives each cell's lowest- and highest-leakage state
at 125 C, and per cell and netlist the median of sileak/kit over the leakage states at 25 C with their
histogram in half decades (P2), read from `sileak diff --csv` against the kit's tt_025C_1v80. For each
circuit in DIR (CIRCUIT.json as Yosys' write_json writes it) it counts the cells of each kind that abc
used. make_reports.sh maps c17, c432, c499, c880, c1355, c1908 and c6288 onto the plain 25 C library with
`bash yosys/map_iscas85.sh LIBERTY build/map-report CIRCUIT...` for it. LIBERTY must be one of the two
runs' libraries. The report refuses a dominant state that the cell's states at 125 C contradict, a state
or a cell that the kit lacks, a kit at another corner, a BINARY of another commit than the runs, and a
circuit with a cell that LIBERTY does not hold or with more than one module that is not a library cell.

## Layout

    src/liberty  Liberty grammar (bison/flex), ordered model, writer, Boolean expressions
    src/spice    netlist reader, channel-connected stages
    src/sim      deck templates, job pool, cache, ngspice runner, the derived device models
    src/char     states, leakage and capacitance measurement, kit facts, corner libraries
    src/libops   merge, subset, diff
    src/check    check --spice: the direct deck, the bounds, the population
    src/model    temperature laws (one file a law), their bounded fits, leakage_model.json
    src/scale    scale: the model evaluated at new temperatures, plots
    src/chain    chain: the fanout chains
    src/estimate estimate: Yosys' JSON netlist, the cells' tables, the evaluation of a vector
    src/cli      the sileak command
    decks/       SPICE deck templates (compiled into the binary)
    magic/       re-extraction from the kit's layout and its checks
    sta/ yosys/  the OpenSTA and Yosys checks of written libraries, mapping designs onto a library
    signoff/     sign-off configurations, locked limits, the list of unmet figures
    tests/       unit/ (Catch2), cli/ (bad inputs and failures through the binary), cases/ (own inputs),
                 fixtures/ (taken from elsewhere), faults/ (planted faults F1, F2), roundtrip/ (the kit
                 round-trip proof)
    bench/       the Liberty read benchmark (bench/liberty_speed.sh), the model-load one (bench/models_load.sh)
    reports/     short reports, each naming the run that made it
    docs/        the project's design-review table, small Liberty samples

The plan is the project's architecture document; what is not built yet stands on `signoff/pending`.
