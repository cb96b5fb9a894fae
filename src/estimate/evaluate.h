// A mapped design as a two-valued circuit: its instances in topological order, each net's drivers, and
// the evaluation of one input vector into every instance's state and leakage.
#pragma once
#include <string>
#include <vector>

#include "estimate/cells.h"
#include "estimate/netlist.h"

namespace sileak::estimate {

// A signal: a net's index in Circuit::nets (0 and up), or kBitZero, kBitOne.
struct Driver {
    int instance = -1;  // -1: the primary input bit `output` of the vector
    size_t output = 0;  // index into the cell's outputs
};

struct Node {
    const CellModel* model = nullptr;
    std::vector<int> inputs;   // per model input, a signal
    std::vector<int> outputs;  // per model output, a net index, or -1 where nothing is connected
};

struct Circuit {
    const Netlist* netlist = nullptr;
    const CellSet* cells = nullptr;
    std::vector<int> nets;                   // Yosys' number of each net
    std::vector<std::vector<Driver>> drivers;
    std::vector<bool> single;                // one driver, which is never disabled
    std::vector<Node> nodes;                 // per instance, in the netlist's order
    std::vector<size_t> order;               // instances, each after every driver of its inputs
    std::vector<int> input_nets;             // per vector bit
    std::vector<int> output_signals;         // per output port bit

    std::string net_name(int signal) const;
};

struct InstanceState {
    size_t row = 0;      // the cell's input combination (CellModel::rows)
    int state = -1;      // index into CellModel::states
    int held_at = -1;    // a disabled three-state instance: the level its net is driven to
    double power_w = 0;
};

struct Evaluation {
    std::string vector;             // as given, one character a bit
    std::string outputs;            // the output port bits, in Netlist::output_bit_names order
    double total_w = 0;
    std::vector<InstanceState> instances;  // in the netlist's order
    std::vector<signed char> nets;         // per net: 0 or 1
};

// Builds the circuit. Throws EstimateError naming the instance, pin or net: a pin the cell does not have,
// an input not connected or tied to x or z, a net or output port bit that nothing drives, an output tied
// to a constant, a net with two drivers that are never disabled, a combinational loop (its instances).
Circuit prepare(const Netlist& netlist, const CellSet& cells);

// Evaluates one vector of 0 and 1, one character per input bit. Throws EstimateError naming the vector
// for a vector of the wrong length or with another character, and naming the instance or net for a
// state that no `when` covers or two cover, a net whose drivers are all disabled, and a net with two
// enabled drivers.
Evaluation evaluate(const Circuit& circuit, const std::string& vector);

// "0" and "1" only, one per input bit; `from` says where the vector came from ("line 3 of F"), or is empty.
void check_vector(const Circuit& circuit, const std::string& vector, const std::string& from);

}  // namespace sileak::estimate
