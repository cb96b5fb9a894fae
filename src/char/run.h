// `sileak char`: the whole characterisation of a cell list on one netlist (R2).
#pragma once
#include <optional>
#include <string>
#include <vector>

namespace sileak::chr {

struct CharOptions {
    std::string cells;            // file of cell names or a comma list
    std::string netlist;          // folder of <cell>.spice or one SPICE file
    std::string netlist_kind;     // plain | extracted; "" = extracted for a folder, plain for a file
    std::optional<std::string> library_set;  // map: sileak_sky130_fd_sc_hd_map_plain
    std::vector<double> temps{25, 85, 125};
    std::string out;
    std::string kit = "sky130hd";
    std::string corner = "tt";
    double vdd = 1.8;
    int workers = 2;
    std::string cache;            // "" = default folder
    bool no_cache = false;
    bool quiet = false;           // no progress lines and no summary on stderr
    std::string command_line;     // recorded in the libraries and results
};

// Returns the exit status: 0 when every cell passed; 1 when a cell failed (named on stderr, nothing
// written for it); throws for errors of input (unknown kit or cell, missing netlist).
int run_char(const CharOptions& opt);

}  // namespace sileak::chr
