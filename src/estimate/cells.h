// The cells a design uses, read from the given libraries: each output's function and three_state, and
// the leakage state that holds for every combination of the cell's inputs.
#pragma once
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "libops/corner.h"

namespace sileak::estimate {

constexpr size_t kMaxCellInputs = 16;

struct CellState {
    std::string when;            // as the library writes it
    double value_w = 0;          // the library's value
    bool held = false;           // a disabled three-state state with its value at both holder levels
    double held_w[2] = {0, 0};   // its output held at 0, then at vdd
};

struct CellRow {
    std::uint32_t values = 0;   // bit k: the value of output k
    std::uint32_t enabled = 0;  // bit k: output k drives its net
    int state = -1;             // index into CellModel::states, or -1 with the reason in error
    std::string error;
};

struct CellModel {
    std::string name;
    size_t library = 0;                // index into CellSet::libraries
    std::vector<std::string> inputs;   // bit i of a row's index is inputs[i]
    std::vector<std::string> outputs;
    int three_state_output = -1;       // index into outputs, or -1
    std::vector<CellRow> rows;         // 2^inputs
    std::vector<CellState> states;

    // "A=1 B=0"
    std::string describe_row(size_t row) const;
};

struct LibraryFile {
    std::string path;
    std::string name;       // the library group's name
    libops::Corner corner;
    double unit_w = 0;      // leakage_power_unit in W
    std::string results;    // the results file that gave the disabled states' holder levels, if one was read
};

struct CellSet {
    std::vector<LibraryFile> libraries;
    std::map<std::string, CellModel> cells;

    const libops::Corner& corner() const { return libraries.front().corner; }
};

// Each --lib: a file, or a folder whose *.lib files are taken in name order. Throws EstimateError for a
// path that does not exist and a folder without a .lib file.
std::vector<std::string> library_files(const std::vector<std::string>& args);

// Reads the libraries and builds a model of each cell type of `types` (type -> an instance of it, named
// when the type is missing).
// Refused with EstimateError: a garbled library or cell, two libraries of different corners, a type no
// library holds or two do, a cell with more than kMaxCellInputs inputs, a bus, an inout pin, an output
// without a function, a function or three_state over a pin that is no input, more than one three-state
// output. A cell with a three-state output takes its disabled states' values at both holder levels from
// the results file beside its library (char_results.json or scale_results.json) that lists the library;
// none there, one that does not read, and one whose states differ from the library's are refused.
CellSet load_cells(const std::vector<std::string>& lib_args, const std::map<std::string, std::string>& types);

}  // namespace sileak::estimate
