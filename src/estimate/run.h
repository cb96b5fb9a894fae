// sileak estimate (N1): a mapped design's leakage for input vectors, from the libraries' states.
#pragma once
#include <cstdint>
#include <memory>
#include <ostream>
#include <string>
#include <vector>

#include "estimate/cells.h"
#include "estimate/evaluate.h"
#include "estimate/netlist.h"
#include "estimate/spice.h"
#include "estimate/vectors.h"

namespace sileak::estimate {

// A design read with its cells and ready to evaluate. It is neither copied nor moved, since the circuit
// points into the netlist and the cells.
struct Design {
    Netlist netlist;
    CellSet cells;
    Circuit circuit;

    Design() = default;
    Design(const Design&) = delete;
    Design& operator=(const Design&) = delete;
};

// Reads the JSON netlist and the cells it uses from the libraries (--lib), and prepares the circuit.
// Throws EstimateError.
std::unique_ptr<Design> load_design(const std::string& json_path, const std::vector<std::string>& libs);

struct EstimateOptions {
    std::string design;
    std::vector<std::string> libs;
    std::string vector;         // --vector
    bool has_vector = false;
    std::string vectors_file;   // --vectors
    std::uint64_t random_count = 0;
    bool has_random = false;
    std::uint64_t seed = 0;
    bool has_seed = false;
    std::string json;
    std::string command_line;
    bool spice = false;         // --spice: against the whole netlist
    SpiceOptions spice_options;
};

// The vectors the options ask for, each checked against the design. Throws EstimateError.
std::vector<Vector> option_vectors(const EstimateOptions& opt, const Design& design);

// The run's JSON: the sileak stamp, the design, libraries and corner, and per vector its bits, total,
// outputs and every instance's state and value.
// With --spice, each vector also holds `spice_w`, `kcl_a`, `relative_error`, `n1` and `checks`.
std::string results_json(const EstimateOptions& opt, const Design& design, const std::vector<Evaluation>& results,
                         const SpiceComparison* spice = nullptr);

// Prints the design, the libraries and corner, each vector's total and the breakdown of one vector (the
// only one, or the one of the greatest total): each cell kind's share and the ten largest instances.
void print_results(std::ostream& out, const Design& design, const std::vector<Evaluation>& results);

// The command: exit status 0 done, 1 a vector's estimate outside N1's bound (--spice), 2 an input error
// (printed on `err`, nothing written), 3 a whole-netlist run that failed its own checks (nothing written).
int run_estimate(const EstimateOptions& opt, std::ostream& out, std::ostream& err);

}  // namespace sileak::estimate
