// scale --plot: per cell a gnuplot script and its PNG of leakage against temperature, log scale. Each
// state (each holder level of a disabled three-state state) shows char's points at the characterised
// temperatures, the model's curve from the model file, scale's values at its targets and, given check's
// JSON, check's direct points. gnuplot is Debian's gnuplot-nox.
#pragma once
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "model/model_file.h"
#include "scale/evaluate.h"

namespace sileak::scale {

struct PlotError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// check's direct points of one cell: per (when, holder level) its (temperature C, power W) points; the
// holder level is -1 for a state without a holder, 0 and 1 for a disabled state's held_w.
using DirectPoints = std::map<std::pair<std::string, int>, std::vector<std::pair<double, double>>>;

// Reads `sileak check --json FILE`: cell (full name) -> its direct points. Throws InputError naming the
// file when it does not read, or when its netlist kind is not `netlist_kind`.
std::map<std::string, DirectPoints> read_check_json(const std::string& file, const std::string& netlist_kind);

// The gnuplot script of one cell; it writes `png_name`, relative to the folder gnuplot runs in.
std::string plot_script(const model::ModelFile& m, const model::CellModel& c, const std::vector<CellAtTemp>& scaled,
                        const DirectPoints* direct, const std::string& png_name, const std::string& model_file);

// The gnuplot on PATH, or "" when there is none.
std::string find_gnuplot();

// Runs gnuplot on dir/script (from dir), as a child that a stop ends. Throws PlotError naming the script
// in `shown_dir` (where it is written in the end) with gnuplot's first lines when it fails or writes no PNG.
void draw(const std::string& gnuplot, const std::string& dir, const std::string& script, const std::string& png,
          const std::string& shown_dir);

}  // namespace sileak::scale
