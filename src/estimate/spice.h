// estimate --spice: the design's estimate against its whole transistor netlist, per vector (N1).
#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "design/n1_bound.h"
#include "design/whole_netlist.h"
#include "estimate/evaluate.h"
#include "estimate/netlist.h"

namespace sileak::estimate {

struct Design;

// The design as the whole netlist reads it. Nets keep the netlist's names ("N22", "net 12"), the
// constants are the nets "constant 0" and "constant 1", and an instance lists every pin that is
// connected to a net or a constant.
design::MappedDesign mapped_design(const Netlist& netlist);

struct SpiceOptions {
    std::string netlist;               // the kit's SPICE (plain) or the folder of <cell>.spice (extracted)
    std::string netlist_kind = "plain";
    std::string kit = "sky130hd";
    int workers = 2;
    std::string cache;
    bool no_cache = false;
};

struct SpiceRow {
    std::string vector;
    double estimate_w = 0;
    design::WholePoint whole;
    bool retried = false;
    design::N1Row n1;
};

struct SpiceComparison {
    bool ok = false;                     // every whole-netlist run passed its checks
    std::vector<std::string> failures;   // of the whole netlist, when not ok
    std::vector<SpiceRow> rows;          // per vector, when ok
    double temperature = 0;
    std::string process;                 // the model section, from the corner's name
    std::string netlist;
    std::string ngspice;
    std::vector<design::WholeRun> runs;
    size_t misses = 0;
};

// Simulates the whole netlist at the libraries' corner for each evaluated vector and compares. Throws
// EstimateError for an input error found before any simulation.
SpiceComparison compare_spice(const Design& d, const std::vector<Evaluation>& results, const SpiceOptions& opt);

// Prints a line a vector (estimate, whole netlist, relative error, KCL residual) and the verdict.
void print_spice(std::ostream& out, const SpiceComparison& c);

}  // namespace sileak::estimate
