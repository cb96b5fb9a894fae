// Leakage of every input state at every temperature, from one instrumented deck per cell and netlist
// (R2, section 5, DR1, DR12).
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include "char/cell.h"
#include "char/judge.h"
#include "spice/netlist.h"

namespace sileak::chr {

struct Source {
    std::string name;          // ngspice name, lower case (vvpwr_s0, vin_a)
    std::string input;         // the input pin it drives, or "" for a supply
    double voltage = 0;        // a supply's voltage (an input's follows the state)
    bool holder = false;       // holds a disabled three-state output; its voltage is the holder's level
    int stage = -1;            // the stage whose rail it feeds; -1 for the cell's own pg pins and inputs
    bool body = false;         // a stage's body rail (pg_type nwell or pwell)
};

// A MOSFET of the split netlist: its stage, its kind, and the device vectors that name it in ngspice.
struct Device {
    std::string name;          // as in the netlist (X0)
    int stage = -1;
    bool pfet = false;
    std::string vector;        // without the instance: ".x0.msky130_fd_pr__nfet_01v8" (x1/x2 prefixed when printed)
    std::string drain, source; // nets in the split subckt, lower case
    double body_voltage = 0;   // V, its body rail's
};

// Each stage's off devices reach conduction through a series gate source; the nudge solve moves every
// gate 20 mV toward conduction (nfets up, pfets down), which gives N per stage (DR8).
constexpr double kNudge = 0.02;  // V

// The levels at which a disabled three-state output is held, in order: 0 and vdd (DR2).
constexpr int kHolderLevels = 2;

struct LeakageDeck {
    std::string text;
    std::vector<Source> sources;       // the cell as it is, outputs unloaded: every state without a holder
    // A cell with a three-state output has a second instance whose output is held by an ideal source
    // (the last of held_sources); its disabled states are solved there, with the holder at 0 and at vdd.
    std::vector<Source> held_sources;
    std::string held_output;           // that output pin; "" for a cell without one
    std::vector<bool> disabled;        // per state: the three-state output is disabled (high impedance)
    int stage_count = 0;
    std::vector<Device> devices;
    int held_stage = -1;               // the stage that drives the three-state output (its holder's power goes there)
    // Nets inside a stage that are neither a pin nor a rail (the nodes between series devices), lower case;
    // their voltages and the devices' junction currents are printed with each solve.
    std::vector<std::string> inner_nodes;
};

LeakageDeck leakage_deck(const CellSpec& cell, const spice::Subckt& net, const DeckContext& ctx);

// One solve of a state at one temperature: both gmin values, one holder level (for a held state).
struct Solve {
    double power = 0;            // W, delivered by all sources at gmin 1e-18
    double power_gmin_high = 0;  // W, at gmin 1e-15
    double kcl = 0;              // A, sum of all source currents at gmin 1e-18
    double holder_power = 0;     // W, delivered by the output holder (0 without one)
    std::map<std::string, double> currents;  // A, each source at gmin 1e-18 (ngspice's sign)
    StateVerdict verdict;
    // The split by stage (architecture, section 5, "Instrumented deck"), at gmin 1e-18: per stage the power
    // its rail sources deliver (a held output's holder counted in the stage that drives it), the current
    // into its body rails, and its devices' GIDL (igidl + igisl); the inputs' power; the power of the rest
    // (sources of the cell's own pg pins: elements in no stage). The same after the 20 mV gate nudge.
    std::vector<double> stage_power, stage_body, stage_gidl;  // W, A, A
    double input_power = 0, rest_power = 0;                    // W
    std::vector<double> nudged_stage_power, nudged_stage_body; // W, A
    std::map<std::string, double> vth;                         // device name -> @m[vth], V
    // Inner nodes: voltage, and junction current into the bodies from the devices' terminals there (A).
    // Per stage, the junction current at the inner nodes that the stack feeds (fed_nodes), a part of
    // stage_body.
    std::map<std::string, double> node_v, node_junction;
    std::vector<double> stage_fed;                             // A
};

// The inner nodes whose junctions the stack feeds in one state: every device terminal there lies within
// kFedBias thermal voltages of its body at the given solve (the state's hottest characterised temperature).
// Such a junction is not saturated, so its current follows the off device above it, not a diode's own
// activation.
constexpr double kFedBias = 5;  // kT/q
// Throws std::runtime_error naming an inner node that has no voltage in the solve.
std::set<std::string> fed_nodes(const Solve& hottest, const LeakageDeck& deck, double temp_c);

struct StateResult : Solve {     // the written solve: the only one, or the larger holder level's
    unsigned state = 0;
    double temp = 0;
    // A disabled three-state state: the solve at each holder level (0, vdd), and which is written.
    std::vector<Solve> held;
    int written_level = -1;      // index into held; -1 for a state with no holder
};

struct LeakageResult {
    bool ok = false;
    std::string error;                 // first reason the cell failed (names the state)
    std::vector<StateResult> states;   // state-major, then temperature
};

// Reads the run's stdout. Every (state, temperature, gmin) solve must be present with every source;
// any ngspice error line fails the cell.
LeakageResult read_leakage(const std::string& ngspice_stdout, const CellSpec& cell, const LeakageDeck& deck,
                           const DeckContext& ctx);

// Power delivered by all sources: sum of -V*I, inputs at 0 or vdd as the state says, a holder at
// hold_voltage.
double delivered_power(const std::map<std::string, double>& currents, const std::vector<Source>& sources,
                       unsigned state, size_t n_inputs, const std::vector<std::string>& inputs, double vdd,
                       double hold_voltage = 0);

// Which holder level is written: the larger power (DR2); ties go to the first (0 V).
int written_holder_level(const std::vector<Solve>& held);

// The states in which a three-state output is disabled: its three_state expression is true.
std::vector<bool> disabled_states(const CellSpec& cell);

}  // namespace sileak::chr
