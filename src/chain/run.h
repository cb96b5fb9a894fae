// `sileak chain CELL --fanin-fanout K --fanout M --temp T`: the reference paper's fanout study (II.C,
// Figures 3 and 4) on the kit (R5). Every state of the DUT, each (k, m) and each temperature, against
// char's isolated value for the same state, netlist and temperature.
#pragma once
#include <string>
#include <vector>

namespace sileak::chain {

struct ChainOptions {
    std::string cell;               // the DUT: short or full name, or a family ("inv" means inv_1)
    std::string driver;             // G1; "" = the DUT's cell
    std::vector<int> fanin_fanout;  // k: loads on each driver, the DUT included
    std::vector<int> fanout;        // m: loads on each output of the DUT
    std::vector<double> temps;
    std::string netlist;            // folder of <cell>.spice or one SPICE file; "" = see netlist_kind
    // plain | extracted; "" = extracted for a folder, plain for a file, plain (the kit's SPICE) for none
    std::string netlist_kind;
    std::string extract_to;         // extracted without --netlist: the extraction step writes its netlists here
    std::string kit = "sky130hd";
    std::string corner = "tt";
    double vdd = 1.8;
    int workers = 2;
    std::string cache;              // "" = default folder
    bool no_cache = false;
    std::string json;               // write the results as JSON too; "" none
    bool quiet = false;             // no progress lines and no summary on stderr
    std::string command_line;
};

// Char's isolated value is char's own leakage deck for the DUT (chr::leakage_deck, every state at every
// temperature), run in the same pool as the chains: a second simulation of the same netlist.
//
// 0 when every op of every chain and of char's deck passed its op checks; 1 when one failed or the
// extraction step failed; throws chr::InputError, chr::KitError or spice::NetlistError for an input
// error (exit 2), found before any ngspice run or extraction. The caller installs sileak's signal handlers
// first (sim::install_signal_handlers), so that a stop ends the extraction step and the ngspice runs.
int run_chain(const ChainOptions& opt);

// P1's bound, the state tolerance: max(5 % of P, 20 pA x vdd), W.
double state_tolerance(double isolated_w, double vdd);

}  // namespace sileak::chain
