// The whole transistor netlist of a mapped design, for `estimate --spice`.
#pragma once
#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "char/cell.h"
#include "sim/ngspice.h"

namespace sileak::design {

struct MappedInstance {
    std::string name;                         // as the design names it
    std::string cell;                         // full cell name
    std::map<std::string, std::string> pins;  // pin -> net; every input, and the outputs that are used
};

struct MappedDesign {
    std::string name;
    std::vector<MappedInstance> instances;
    std::vector<std::string> inputs;          // primary input nets, in the order of a vector's bits
    std::vector<std::string> outputs;         // primary output nets, left open
    std::map<std::string, bool> constants;    // nets tied to 0 or 1
};

// A vector's text, first input first: "0110".
std::string vector_text(const std::vector<bool>& vector);

struct WholeContext {
    std::string netlist_kind;   // plain | extracted
    std::string netlist;        // the kit's SPICE file (plain), or the folder of <cell>.spice (extracted)
    std::string model_lib;      // as the deck header names it ($PDK_ROOT/...)
    std::string corner;
    std::string model_sha256;   // of the resolved include tree
    double vdd = 1.8;
    std::vector<double> temps;  // C
};

// A source of the deck, lower case as ngspice prints it.
struct WholeSource {
    std::string name;
    double voltage = 0;  // a rail's or a constant's
    int input = -1;      // the primary input it drives, or -1
};

struct WholeDeck {
    std::string text;
    std::vector<sim::RunFile> files;  // the netlist files, copied into the run folder
    std::vector<std::vector<bool>> vectors;
    std::vector<double> temps;
    std::vector<WholeSource> sources;
    double vdd = 1.8;
    size_t instances = 0;
};

// Throws std::runtime_error naming the instance, pin, net or cell: a cell not in `cells`, a netlist
// without its subckt or whose ports are not the cell's pins, an unknown pin, an input left unconnected,
// a net that nothing drives or that two drivers drive which cannot be disabled (three-state outputs can), a vector
// whose length is not the number of primary inputs, no vector or no temperature.
WholeDeck whole_deck(const MappedDesign& design, const std::map<std::string, chr::CellSpec>& cells,
                     const std::vector<std::vector<bool>>& vectors, const WholeContext& ctx);

// deck hygiene, each check apart
struct WholeChecks {
    bool finite = false;
    bool not_negative = false;
    bool gmin_independent = false;  // |P(1e-15) - P(1e-18)| within the bound
    bool kcl = false;               // |sum of all source currents| x vdd within the bound
};

struct WholePoint {
    size_t vector = 0;            // into the deck's vectors
    double temp = 0;
    double power_w = 0;           // every source, gmin 1e-18
    double power_gmin_high_w = 0; // every source, gmin 1e-15
    double input_power_w = 0;     // the primary inputs' and constants' sources, gmin 1e-18
    double kcl_a = 0;             // sum of all source currents, gmin 1e-18
    double bound_w = 0;           // max(1 % of P, 0.2 pA x vdd)
    double op_seconds = -1;       // the 1e-18 op
    WholeChecks checks;
    bool ok = false;
    std::string reason;           // the first check that failed
};

struct WholeResult {
    bool ok = false;
    std::string error;                // the first failure, naming the solve
    std::vector<WholePoint> points;   // vector-major, then temperature
    double load_seconds = -1;         // ngspice start to the first op: netlist and device models read
    double op_seconds = -1;           // every op of the deck, both gmin values
    double peak_mb = -1;              // ngspice's largest program size
};

// Reads a run of the deck. A run fails on an ngspice error line, on a convergence aid that failed with
// none completed after it (the values printed then are not an op), on a solve or source current that is
// missing, printed twice or not a number, on missing timing or memory lines, and when a point fails a
// check. `err` is ngspice's stderr, "" when the pool has judged it already.
WholeResult read_whole(const std::string& out, const std::string& err, const WholeDeck& deck);

struct WholeOptions {
    std::string kit = "sky130hd";
    std::string corner = "tt";
    std::string netlist_kind;   // plain | extracted
    std::string netlist;        // "" for plain: the kit's SPICE
    double vdd = 1.8;
    std::vector<double> temps;
    int workers = 2;
    std::string cache;          // "" = default folder
    bool no_cache = false;
    bool quiet = false;         // no progress lines on stderr
    std::string ngspice = "ngspice";
};

// One deck as it ran.
struct WholeRun {
    std::string name;
    bool ok = false;
    bool from_cache = false;
    bool retry = false;             // a point run again alone after its deck failed
    std::vector<size_t> vectors;    // into the caller's vectors
    std::vector<double> temps;
    double load_seconds = -1, op_seconds = -1, peak_mb = -1;
    std::string error;
    std::string kept;               // the failed deck's folder
};

struct WholeSimulation {
    bool ok = false;
    std::vector<std::string> failures;
    std::vector<WholePoint> points;  // caller's vector index, vector-major, then temperature
    std::vector<bool> retried;       // per point: solved again alone
    std::vector<WholeRun> runs;
    std::string ngspice;             // version
    std::string model_sha256;
};

// One deck holds every vector and temperature, so the models load once. When it fails, each point runs
// again alone in a fresh deck, and the retry is named. Throws std::runtime_error for an input
// error found before any simulation.
WholeSimulation simulate_whole(const MappedDesign& design, const std::map<std::string, chr::CellSpec>& cells,
                               const std::vector<std::vector<bool>>& vectors, const WholeOptions& opt);

}  // namespace sileak::design
