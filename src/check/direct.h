// The direct deck of `sileak check --spice` (R6, section 5, "Check decks"): the netlist file included as
// it is, the pg and input sources, one op per state, and for a disabled three-state output its holder at
// 0 and at vdd (DR2's definition, the larger kept). Written apart from char's instrumented deck.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/cell.h"
#include "char/judge.h"
#include "sim/ngspice.h"

namespace sileak::check {

struct DirectContext {
    std::string netlist_kind;    // plain | extracted
    std::string netlist_file;    // the file that holds the cell's subckt, included as it is
    std::string model_lib, corner, model_sha256;
    double vdd = 1.8;
    std::vector<double> temps;
};

struct DirectDeck {
    std::string text;
    std::vector<bool> held;      // per state: a three-state output is disabled, so the state is held
    std::string held_output;     // "" for a cell without a three-state output
    // The netlist file's text, for the run folder. The deck includes it by a plain name and names only
    // its file name and SHA-256, so the same netlist in another folder (a copied tree) makes the same
    // deck and hits the cache.
    std::vector<sim::RunFile> files;
};

// Throws std::runtime_error when the netlist file cannot be read, has no subckt of the cell, or its
// ports are not the cell's pins.
DirectDeck direct_deck(const chr::CellSpec& cell, const DirectContext& ctx);

// The ports of `.subckt CELL` in FILE (name case-insensitive, '+' continuation lines joined), in order.
std::vector<std::string> subckt_ports(const std::string& file, const std::string& cell);

// One state at one temperature, as the direct deck gives it.
struct DirectState {
    unsigned state = 0;
    double temp = 0;
    double power = 0;                 // W at gmin 1e-18; a held state: the larger holder level's
    std::vector<double> held_power;   // a held state: W at each holder level (0 V, vdd)
    chr::StateVerdict verdict;        // the op checks (every holder level must pass)
};

struct DirectResult {
    bool ok = false;
    std::string error;                // the first failure, naming cell, state and temperature
    std::vector<DirectState> states;  // state-major, then temperature
};

DirectResult read_direct(const std::string& ngspice_stdout, const chr::CellSpec& cell, const DirectDeck& deck,
                         const DirectContext& ctx);

// The input state (first input most significant) whose inputs make `when` true, when it is true for exactly
// one; -1 otherwise. Pins of `when` that are not inputs make it -1.
int state_of_when(const std::string& when, const std::vector<std::string>& inputs);

}  // namespace sileak::check
