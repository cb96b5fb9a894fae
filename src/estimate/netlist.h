// The top module of a Yosys JSON netlist (write_json), as estimate reads it.
#pragma once
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace sileak::estimate {

// A bit of a port or a connection: a net number of Yosys (2 and up), or one of these.
constexpr int kBitZero = -1;  // the constant "0"
constexpr int kBitOne = -2;   // the constant "1"
constexpr int kBitX = -3;     // "x": no value
constexpr int kBitZ = -4;     // "z": not driven

struct Port {
    std::string name;
    std::vector<int> bits;              // as the JSON lists them, least significant first
    std::vector<std::string> bit_names; // "N1" for a port of one bit, "A[3]" for a wider one
};

struct Instance {
    std::string name;
    std::string type;
    std::vector<std::pair<std::string, std::vector<int>>> connections;  // in the JSON's order
};

struct Netlist {
    std::string source;
    std::string top;
    std::vector<Port> inputs, outputs;  // in the JSON's order
    std::vector<Instance> instances;    // in the JSON's order
    std::map<int, std::string> net_names;

    // "N22", "bus[3]", or "net 12" for a net that no name lists
    std::string net_name(int bit) const;
    size_t input_bit_count() const;
    std::vector<std::string> input_bit_names() const;
    std::vector<std::string> output_bit_names() const;
};

// The module whose attribute top is set, else the one module that is no blackbox. Throws EstimateError
// naming the source for a file that does not read, text that is no JSON, and a netlist of another shape:
// no top, two tops, an inout port, a bit that is neither a number nor "0", "1", "x" or "z".
Netlist read_netlist(const std::string& path);
Netlist parse_netlist(const std::string& text, const std::string& source);

}  // namespace sileak::estimate
