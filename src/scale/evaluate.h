// A cell's temperature model evaluated at one target temperature (R4; architecture, section 5, "Laws"
// and "Extrapolation"): each state's leakage power, cell_leakage_power, and pin capacitance on the
// least-squares line through char's values. No ngspice runs here.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "char/capacitance.h"
#include "model/model_file.h"

namespace sileak::scale {

// A model that cannot be evaluated as it stands: its states do not cover the cell, a holder level is
// missing, capacitance points do not match the characterised temperatures. The model file is garbled.
struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One component of an entry at one temperature: vdd x its law (W), named as in leakage_model.json; 0 where
// the component is not significant.
struct ComponentValue {
    std::string name;
    double power_w = 0;
};

// One entry of a state at one temperature: its components in the model's order, and their sum in that
// order, which is the entry's value. Summing the written components in their order gives it exactly.
struct EntryValue {
    std::vector<ComponentValue> components;
    double power_w = 0;
};
EntryValue evaluate_entry(const model::StateEntry& e, double vdd, double temp);

struct StateValue {
    unsigned state = 0;
    std::string when;
    double power_w = 0;           // written: the entry's value, the larger holder level's for a disabled state
    int holder_level = -1;        // the level written (0: output held at 0 V, 1: at vdd); -1 without a holder
    std::vector<double> held_w;   // a disabled state: the entry's value at holder level 0, then at 1
    std::vector<ComponentValue> components;                    // of the written entry
    std::vector<std::vector<ComponentValue>> held_components;  // a disabled state: per holder level, as held_w
};

struct CellAtTemp {
    double temp = 0;
    std::vector<StateValue> states;          // state order, one per state
    double mean_w = 0;                       // cell_leakage_power: the states' mean (equiprobable states)
    std::map<std::string, chr::PinCap> caps; // per pin, F: each on its least-squares line in T
};

// The model's entries of each state, in state order: one entry (holder -1), or two (holder 0, then 1).
// Throws ModelError naming the cell when a state of its inputs is missing, given twice or out of range,
// its when is not the state's, or a held state lacks a level.
std::vector<std::vector<const model::StateEntry*>> state_entries(const model::CellModel& c);

// Evaluates an ok cell at `temp` (C): each state's value is its entry's (evaluate_entry, W); a disabled
// three-state state writes the larger of its holder levels at this temperature. Throws ModelError for a
// garbled model and model::FitError when a state's value is negative or not finite (the cell is then left
// out, as char leaves out a state with a negative total).
CellAtTemp evaluate_cell(const model::CellModel& c, double vdd, const std::vector<double>& char_temps, double temp);

// The least-squares line through (t, v), unweighted, at `temp`. Needs two distinct temperatures.
double line_at(const std::vector<double>& t, const std::vector<double>& v, double temp);

// What a target temperature extrapolates (DR5): the device models above models_max (125 C), the fit
// outside the characterised temperatures. Each note is one sentence, for comments, stderr and results.
struct Extrapolation {
    bool device_models = false, fit = false;
    std::vector<std::string> notes;
};
Extrapolation extrapolation(double temp, const std::vector<double>& char_temps, double models_max);

// "25, 85, 125" and "25..125": the characterised temperatures as comments name them.
std::string temps_list(const std::vector<double>& temps);
std::string temps_range(const std::vector<double>& temps);

}  // namespace sileak::scale
