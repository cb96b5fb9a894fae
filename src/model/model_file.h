// leakage_model.json: the temperature model char fits to its characterised temperatures and writes beside
// its libraries, and scale evaluates (R4; architecture, section 5, "Laws"). It holds the netlist's path
// and SHA-256, kit, device model file, corner, vdd, the characterised temperatures, and per cell and state
// each component's law, parameters and residual.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "model/state_model.h"

namespace sileak::model {

struct StateEntry {
    unsigned state = 0;
    std::string when;
    int holder_level = -1;       // -1: no holder; 0: output held at 0 V; 1: held at vdd (a disabled state)
    StateModel model;
};

struct PinCapPoints {            // char's written values, F, at the characterised temperatures
    std::vector<double> rise, fall, capacitance;
};

struct CellModel {
    std::string name;            // full cell name
    std::string netlist;         // the file its subckt came from: $PDK_ROOT/... under the kit, else relative
                                 // to the model file's folder (path_from_folder)
    std::string netlist_sha256;
    bool ok = false;             // false: the fit failed (error says why); scale leaves the cell out
    std::string error;
    std::vector<std::string> inputs;
    std::vector<StageFacts> stages;
    std::vector<StateEntry> states;  // state order; a disabled state has two entries (holder 0, then vdd)
    std::map<std::string, PinCapPoints> capacitance;  // per pin, at ModelFile::temps
};

struct ModelFile {
    std::string generator = "sileak char";
    std::string command;
    std::string kit, netlist_kind, library_base;   // library_base: sileak_sky130_fd_sc_hd_plain
    std::string models_lib, models_section, models_sha256;
    std::string corner;
    double vdd = 1.8;
    std::vector<double> temps;   // the characterised temperatures, C
    std::vector<CellModel> cells;
};

// `file` as a path relative to `folder`, both taken as they lie on disk (links resolved), so that the path
// read from the folder reaches the file from any working folder and in a copy of the tree that holds both.
std::string path_from_folder(const std::string& file, const std::string& folder);

// Throws std::runtime_error naming the file: a missing or garbled file, a missing field, a law or
// parameter that does not read, a state whose components are not finite.
ModelFile read_model_file(const std::string& path);
// The file's text, to be written at `path` (char writes it with its libraries, all or nothing).
std::string model_file_text(const ModelFile& m, const std::string& path);

}  // namespace sileak::model
