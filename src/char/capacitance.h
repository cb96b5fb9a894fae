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

// An edge of the pin moves an output when the output's function differs between the pin's two levels
// with the output enabled at both, or when its three_state differs. With no such side state the pin is
// measured with the other inputs all low, and `sensitized` is false.
struct CapPin {
    std::string pin;
    bool output = false;
    bool sensitized = true;
    std::vector<std::map<std::string, bool>> sides;  // an input: the other inputs; an output: every input
    std::vector<std::string> whens;                  // each side state as a when over its inputs
};

// side states of an input pin, counted up from all low
std::vector<std::map<std::string, bool>> sensitizing_states(const CellSpec& cell, const std::string& pin);

// states with the driver off, counted up from all low; throws when there is none
std::vector<std::map<std::string, bool>> disabling_states(const CellSpec& cell, const OutputPin& out);

// every input, then every three-state output
std::vector<CapPin> capacitance_pins(const CellSpec& cell);

std::string capacitance_deck(const CellSpec& cell, const spice::Subckt& net, const DeckContext& ctx,
                             const CapTiming& timing = {});

struct PinCap {
    double rise = 0, fall = 0, capacitance = 0;  // F
};

// a measured state: capacitance the mean of rise and fall
PinCap measured_cap(double rise, double fall);

// The written value takes the largest rise, fall and capacitance apart, so the three can come from
// different side states. Ties go to the first state.
struct WrittenCap {
    PinCap value;
    size_t rise_state = 0, fall_state = 0, capacitance_state = 0;
};
WrittenCap largest_cap(const std::vector<PinCap>& states);

struct PinStates {
    std::vector<PinCap> states;  // in the order of CapPin::sides
    WrittenCap written;
};

struct CapResult {
    bool ok = false;
    std::string error;
    std::map<double, std::map<std::string, PinCap>> by_temp;     // temp -> pin -> written
    std::map<double, std::map<std::string, PinStates>> states;   // temp -> pin -> every side state
};

CapResult read_capacitance(const std::string& ngspice_stdout, const CellSpec& cell, const DeckContext& ctx);

}  // namespace sileak::chr
