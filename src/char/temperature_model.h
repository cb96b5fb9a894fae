// char's side of the temperature model (R4; architecture, section 5, "Instrumented deck" and "Laws"):
// each state's components at the characterised temperatures, each stage's N from the gate nudge and its
// Vth window from its devices' @m[vth] (DR8, DR15), and the fit of every state, written to
// leakage_model.json for scale.
#pragma once
#include <string>
#include <vector>

#include "char/capacitance.h"
#include "char/cell.h"
#include "char/leakage.h"
#include "model/model_file.h"

namespace sileak::chr {

// The components of one solve, as power-equivalent currents (A; the solve's power is vdd times their sum):
// per stage channel_k, junction_k and gidl_k, then gate (the inputs' power) and other (the rest).
struct Components {
    std::vector<double> channel, junction, gidl;
    std::vector<double> fed;  // the junction current at inner nodes that the stack feeds (fed_nodes), not in junction
    double gate = 0, other = 0;
};
Components components_of(const Solve& s, double vdd);

// Stage k's N from one solve and its nudged twin at temp C: 20 mV / (kT/q ln(I_nudged / I)), or 0 when its
// channel is not above 1 % of the solve's total or did not grow with the nudge.
double solve_n(const Solve& s, int k, double temp_c, double vdd);

// A stage's fed junction goes with its channel when it is above 1 % of the total at two or more
// temperatures and rises like diffusion current there (the junction law fits it, Eg at least 0.6 eV). The
// stack then feeds it through the off device above, whose current is the sum of the two and follows the
// channel law, while either part alone bends as the node sinks toward its body with temperature. A flat
// inner junction (tunnelling, as in a netlist without diode areas) is fitted as fed_junction_k, apart
// from the stage's other junctions.
bool fed_with_channel(const std::vector<model::Point>& fed);

// The note on a channel law that holds its stage's fed junction (see fed_nodes) because that junction rises
// like diffusion current; leakage_model.json and the reports show it.
constexpr const char* kFedNote = "holds the junction current of the inner nodes that the stack feeds";

// One stage's N from its nudged solves: the mean, over every solve whose channel is above 1 % of the
// total and grew with the nudge, of 20 mV / (kT/q ln(I_nudged / I)). 0 when no solve qualifies.
std::vector<double> stage_n(const LeakageResult& r, int stages, double vdd);

// The fitted model of one cell. A fit that fails (unphysical, or too few temperatures) gives ok = false
// with the reason; it never throws for that.
model::CellModel cell_model(const CellSpec& cell, const LeakageDeck& deck, const LeakageResult& leak,
                            const CapResult& caps, const std::vector<double>& temps, double vdd);

}  // namespace sileak::chr
