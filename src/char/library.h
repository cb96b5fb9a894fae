// Kit header facts (R1) and the written leakage library of one corner (R2, section 6).
#pragma once
#include <map>
#include <string>
#include <vector>

#include "char/capacitance.h"
#include "char/cell.h"
#include "char/kit.h"
#include "char/leakage.h"
#include "liberty/model.h"
#include "libops/origin.h"

namespace sileak::chr {

// Reads a cell's pins, pg_pins and function strings from the kit's Liberty, area from its LEF.
// Throws KitError for a cell the kit's Liberty does not hold.
CellSpec cell_from_kit(const liberty::Group& kit_lib, const Kit& kit, const std::string& full_name);

struct CornerData {
    std::string corner;          // tt_125C_1v80
    std::string process;         // tt
    double temp = 0, vdd = 1.8;
    std::string run;             // the command that made it, for the header comment
    double models_max_temp = 125;  // C, above which the device models are extrapolated (DR5)
    std::string models;          // the device model file and section, as the header comment names them
    std::vector<std::pair<std::string, std::string>> left_out;  // cells that failed: name, reason
    // The writer, after "written by" in the header comment. check picks a library's bound by the words
    // "written by sileak char" / "written by sileak scale" (DR18), so this starts with one of those names.
    std::string written_by = "sileak char from ngspice runs";
    std::string left_out_why = "failed in this run";  // "Left out, <this>: <cell>: <reason>"
    std::vector<std::pair<std::string, std::string>> excused;  // left out by the list of unmet figures: name, row
    std::vector<std::string> notes;  // further header comments, one a line (scale: the fit extrapolated)
    // Each cell's origin comment and the header's netlist kind; its temperature is set from `temp`. The
    // tool must be the one named in written_by.
    libops::Origin origin{"char", "", 0, "", {}};
};

struct CellData {
    CellSpec spec;
    const LeakageResult* leakage = nullptr;  // all states at all temperatures
    const CapResult* caps = nullptr;
    std::string netlist_kind;
    std::vector<std::string> notes;  // further comments of the cell, one a line (scale: how its values were made)
};

// The library of one corner: the kit's header structure, the project's own operating conditions,
// and each cell with a leakage_power group per state, cell_leakage_power (their mean) and pin
// capacitances. Values are in the kit's units (leakage_power_unit, capacitive_load_unit).
liberty::Group corner_library(const liberty::Group& kit_lib, const std::string& library_name,
                              const CornerData& corner, const std::vector<CellData>& cells);

// The lowest- and the highest-leakage state of a cell at one temperature (P4), by lowest_state and
// highest_state of char/states.
struct Dominant {
    unsigned lowest = 0, highest = 0;   // states
    double lowest_w = 0, highest_w = 0;
    double ratio() const { return lowest_w > 0 ? highest_w / lowest_w : 0; }
};
Dominant dominant_states(const LeakageResult& r, double temp);

// The mean of a cell's state powers at one temperature (equiprobable states), W.
double mean_state_power(const LeakageResult& r, double temp);

}  // namespace sileak::chr
