// `sileak check DIR --spice --temp T`: every state of every listed cell re-simulated directly and held to
// its bound (R6; section 5, "Check decks"; DR3, DR16, DR18).
#pragma once
#include <string>
#include <vector>

namespace sileak::check {

struct CheckOptions {
    std::string dir;            // the folder of written libraries
    std::vector<double> temps;  // the corners to check
    std::string cells;          // file of cell names or a comma list: the population (DR3)
    std::string netlist;        // folder of <cell>.spice or one SPICE file
    std::string netlist_kind;   // plain | extracted; "" = extracted for a folder, plain for a file
    std::string kit = "sky130hd";
    std::string corner = "tt";
    double vdd = 1.8;
    int workers = 2;
    std::string cache;          // "" = default folder
    bool no_cache = false;
    std::string pending;        // the list of unmet figures whose sileak:left-out rows excuse cells; "" none
    std::string json;           // write the results here too; "" none
    bool quiet = false;         // no progress lines and no summary on stderr
    std::string command_line;
};

// 0 when every state of every listed cell lies within its bound at every temperature; 1 on any miss, a
// missing cell, state or library not excused by a left-out row, a library that holds no cell, or a
// left-out row whose cell the library holds. Throws for errors of input (exit 2).
int run_check(const CheckOptions& opt);

}  // namespace sileak::check
