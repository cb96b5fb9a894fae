// char's inputs read and checked before anything runs (architecture, section 5, "Inputs, outputs and
// failures"): temperatures, supply, the cell list. A refusal is an InputError (exit status 2).
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

#include "sim/cache.h"
#include "sim/derived_models.h"

namespace sileak::chr {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// The specification's temperature range, C, both ends included.
constexpr double kTempMin = -40;
constexpr double kTempMax = 175;

// A plain decimal: optional sign, digits with an optional point, an optional exponent; blanks around it
// are allowed. Hex, inf, nan and trailing text are refused. Throws InputError naming `what` and the text.
double parse_decimal(const std::string& text, const std::string& what);

// "25,85,125": each a decimal, finite, within kTempMin..kTempMax, no two equal and no two with one corner
// name (25 and 25.4 would both write tt_025C_1v80). Throws InputError naming the temperature.
std::vector<double> parse_temperatures(const std::string& text, const std::string& process = "tt",
                                       double vdd = 1.8);
void check_temperatures(const std::vector<double>& temps, const std::string& process, double vdd);

// vdd must be finite and positive. Throws InputError.
void check_vdd(double vdd);

// A library set (--library-set) is one or more letters, digits and underscores, since it becomes part of
// the library's name and its files' names. Throws InputError naming the text.
void check_library_set(const std::string& name);

// Full cell names, each once: the same cell named twice (by short or full name) is an InputError naming
// both spellings.
void check_distinct_cells(const std::vector<std::string>& given, const std::vector<std::string>& full);

// The outputs, checked before anything runs; nothing is made. A folder the run writes into (--out,
// --plot, --extract-to) is a folder that takes files, or is missing in a folder that does (it is made
// when the run writes); a file (--json) is no folder, and its folder exists and takes files; the names
// a run writes in its folder are no folders there. Each throws InputError naming `option` and the path.
void check_out_folder(const std::string& dir, const std::string& option = "--out");
void check_out_file(const std::string& file, const std::string& option);
void check_out_names(const std::string& dir, const std::vector<std::string>& names, const std::string& option = "--out");

// The result cache as --cache and --no-cache ask (default ${XDG_CACHE_HOME:-$HOME/.cache}/sileak), checked
// writable before any simulation. Throws InputError.
sim::Cache open_cache(const std::string& cache_option, bool no_cache);

// The run's device models (architecture, section 5, "Device models in the deck"), read before anything
// is made. Throws std::runtime_error for a section that draws at random (DR28).
sim::DeviceModels open_device_models(const std::string& model_lib, const sim::ModelTree& tree);
// Where its derived includes go: the cache's models folder, or the run root under --no-cache.
std::string models_folder(const sim::Cache& cache, const std::string& run_root);

// A path as the libraries, results and reports record it: under the kit root it reads $PDK_ROOT/..., so no
// machine path is written.
std::string shown_path(const std::string& path);

}  // namespace sileak::chr
