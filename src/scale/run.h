// `sileak scale DIR --temp T --out DIR`: libraries at new temperatures from the temperature model char
// fitted and wrote beside its libraries (R4; architecture, section 5, "Laws" and "Extrapolation").
// Runs no ngspice.
#pragma once
#include <string>
#include <vector>

namespace sileak::scale {

struct ScaleOptions {
    std::string dir;             // char's folder: leakage_model.json
    std::vector<double> temps;   // the targets, C (checked as char checks them)
    std::string out;             // the libraries and scale_results.json
    std::string plot;            // "" none; else a gnuplot script and PNG per cell
    std::string check_json;      // "" none; else check's direct points for the plots
    std::string pending;         // "" none; else its sileak:left-out:KIND:CELL rows leave those cells out
    bool quiet = false;          // no progress lines and no summary on stderr
    std::string command_line;
    std::string pdk_root;        // $PDK_ROOT, for model paths written $PDK_ROOT/...
};

// 0 when every cell of the model was written at every target; 1 when a cell was left out (its model
// failed in char's fit, or gives no leakage power at a target), when a library would hold no cell, or a
// plot could not be drawn. Throws InputError (exit 2) for errors of input, before anything is written.
int run_scale(const ScaleOptions& opt);

}  // namespace sileak::scale
