// The cells of a chain (R5): the DUT and its driver by name, and the input state that makes the driver
// give a level.
#pragma once
#include <string>

#include "char/cell.h"
#include "char/kit.h"

namespace sileak::chain {

// A kit cell by short or full name. A family without a drive strength ("inv", no "_N" at the end) means
// its drive 1 (sky130_fd_sc_hd__inv_1), and `note` then says so; otherwise `note` is empty. Throws
// chr::KitError for a name of another library.
struct CellName {
    std::string full;
    std::string note;
};
CellName resolve_cell_name(const chr::Kit& kit, const std::string& given);

// Why the cell cannot stand in a chain, or "" when it can: every output's function must name only the
// cell's inputs. A sequential cell's output follows its internal state (a flip-flop's Q is IQ), which no
// input state sets, so such a cell has no combinational output.
std::string not_combinational(const chr::CellSpec& cell);

// The output of the driver that drives the DUT: its first output without a three_state, else its first.
const chr::OutputPin& driver_output(const chr::CellSpec& driver);

// The driver's input state (char's numbering: first input most significant) whose function gives `level`
// at the driver output with that output enabled. A state with every input equal is taken first (a tied
// driver, as the reference paper's inverter chain); otherwise the first state that gives the level.
// Throws std::runtime_error when no state gives it (a driver that cannot drive the DUT's input there).
unsigned driver_state(const chr::CellSpec& driver, bool level);

}  // namespace sileak::chain
