// Where a written cell's values come from, in the cell's own comment (DR18), and the netlist kind in the
// library's header comment. check takes each cell's bound from its origin; merge and subset copy cells
// whole, so the comment travels with the cell. The two forms:
//   /* origin: sileak char; plain netlist; ngspice runs at 85 C */
//   /* origin: sileak scale; plain netlist; model build/lib/plain/leakage_model.json, fitted at 25, 85, 125 C; written at 150 C */
#pragma once
#include <string>
#include <vector>

#include "liberty/model.h"

namespace sileak::libops {

struct Origin {
    std::string tool;            // "char" or "scale"
    std::string netlist_kind;    // plain or extracted
    double temp = 0;             // C, the temperature of the cell's values
    std::string model;           // scale: the temperature model file, as scale was given it
    std::vector<double> fitted;  // scale: the temperatures the model was fitted at
};

// The cell comment, "/* origin: ... */". Throws std::invalid_argument for a tool or kind it cannot name.
std::string origin_comment(const Origin& o);

// The origin of one cell. Throws LibopsError "SOURCE:LINE: cell NAME: ..." when the cell has no origin
// comment, has two, or has one that does not read in either form.
Origin origin_of(const liberty::Group& cell, const std::string& source);

// The header comment "/* Netlist kind: plain */", and the kind it names. netlist_kind_of throws
// LibopsError naming `source` when the header has no such comment, has two, or names neither kind.
std::string netlist_kind_comment(const std::string& kind);
std::string netlist_kind_of(const liberty::Group& lib, const std::string& source);

// The kind in a library base name, sileak_sky130_fd_sc_hd_plain -> plain; "" when it ends in neither.
std::string kind_in_name(const std::string& base);

}  // namespace sileak::libops
