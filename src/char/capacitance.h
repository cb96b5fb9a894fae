// Input pin capacitance from charge over swing (R2, section 5): rise and fall apart, and their mean.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/cell.h"
#include "spice/netlist.h"

namespace sileak::chr {

struct CapTiming {
    double ramp = 50e-12;     // s, full-swing edge of the pin source
    double rise_at = 1e-9;    // s
    double fall_at = 4e-9;    // s
    double stop = 7e-9;       // s
    double step = 1e-12;      // s, largest time step
};

// For each input, the state of the other inputs in which it sets the first output (the first such
// assignment, others counted up from all low); all low when no state does. `function` empty: all low.
std::map<std::string, bool> sensitizing_state(const CellSpec& cell, const std::string& pin);

// The pins whose capacitance is measured, in order: every input, then a three-state output (with its
// driver off). Each with the levels of the other inputs while it is ramped.
struct CapPin {
    std::string pin;
    std::map<std::string, bool> side;  // the other inputs (for an output: every input)
    bool output = false;
};
std::vector<CapPin> capacitance_pins(const CellSpec& cell);

// For a three-state output: the first state, counted up from all low, in which its three_state is
// true (the driver off). Throws when there is none.
std::map<std::string, bool> disabling_state(const CellSpec& cell, const OutputPin& out);

std::string capacitance_deck(const CellSpec& cell, const spice::Subckt& net, const DeckContext& ctx,
                             const CapTiming& timing = {});

struct PinCap {
    double rise = 0, fall = 0, capacitance = 0;  // F
};

// a measured state: capacitance the mean of rise and fall
PinCap measured_cap(double rise, double fall);

struct CapResult {
    bool ok = false;
    std::string error;
    std::map<double, std::map<std::string, PinCap>> by_temp;  // temp -> pin -> capacitance
};

CapResult read_capacitance(const std::string& ngspice_stdout, const CellSpec& cell, const DeckContext& ctx);

}  // namespace sileak::chr
