#pragma once
#include <string>
#include <utility>
#include <vector>

#include "char/cell.h"
#include "char/judge.h"
#include "sim/ngspice.h"

namespace sileak::chain {

struct ChainContext {
    std::string netlist_kind;                                // plain | extracted
    std::vector<std::pair<std::string, std::string>> files;  // netlist file, sha256
    std::string model_lib, corner, model_sha256;
    double vdd = 1.8;
    std::vector<double> temps;
    std::vector<std::string> dut_ports, driver_ports;        // subckt port order
};

// one chain; text and files only when chain_deck made it a deck of its own
struct ChainDeck {
    std::string text;
    int k = 1, m = 1;
    std::string tag;  // name suffix
    // a holder cannot leave the circuit between ops, so the disabled states of a three-state DUT, whose
    // output it holds (DR17), take decks of their own
    bool held = false;
    std::string held_output;
    std::vector<unsigned> states;
    std::vector<std::pair<std::string, double>> dut_pg;  // source, voltage
    std::string holder;
    std::vector<std::string> grounded;    // every source to ground
    std::vector<std::string> into_dut;    // input ammeters
    std::vector<std::string> out_of_dut;  // output ammeters
    std::vector<unsigned> driver_for_level;
    bool state_sources = false;
    int cells = 0;
    std::vector<sim::RunFile> files;
};

// several chains, one op a solve
struct GridDeck {
    std::string text;
    bool held = false;
    std::vector<ChainDeck> chains;
    int cells = 0;
    std::vector<sim::RunFile> files;
};

// a grid of one chain tags no name
GridDeck grid_deck(const chr::CellSpec& dut, const chr::CellSpec& driver, const std::vector<std::pair<int, int>>& counts,
                   bool held, const std::vector<unsigned>& states, const ChainContext& ctx);
ChainDeck chain_deck(const chr::CellSpec& dut, const chr::CellSpec& driver, int k, int m, bool held,
                     const std::vector<unsigned>& states, const ChainContext& ctx);

// transistors of the DUT copies and drivers
size_t chain_transistors(const chr::CellSpec& dut, size_t dut_transistors, size_t driver_transistors, int k, int m);

// ngspice's time a transistor grows with the deck, and the chains of a deck share each Newton iteration, so
// a chain that converges alone can fail its source stepping beside others (nand3_1 at 25 C). inv_1's
// 5 x 5 grid takes six decks, nand3_1 one a chain.
constexpr size_t kDeckTransistors = 64;

// greedy, in the order given
std::vector<std::vector<std::pair<int, int>>> deck_groups(const std::vector<std::pair<int, int>>& counts,
                                                          const std::vector<size_t>& sizes, size_t budget);

// one holder level, both gmin values
struct ChainSolve {
    double power = 0;            // W at gmin 1e-18
    double power_gmin_high = 0;  // W at gmin 1e-15
    double kcl = 0;              // A, every source
    double kcl_dut = 0;          // A, the DUT's pins
    double input_current = 0;
    double output_current = 0;
    double holder_power = 0;
    chr::StateVerdict verdict;
};

struct ChainPoint : ChainSolve {  // the compared level
    unsigned state = 0;
    double temp = 0;
    std::vector<ChainSolve> levels;  // held at 0 V, at vdd
    int compared_level = -1;         // the larger; a tie goes to 0 V
};

struct ChainResult {
    bool ok = false;
    std::string error;
    std::vector<ChainPoint> points;  // state-major, then temperature
};

ChainResult read_chain(const std::string& ngspice_stdout, const chr::CellSpec& dut, const ChainDeck& deck,
                       const ChainContext& ctx);
std::vector<ChainResult> read_grid(const std::string& ngspice_stdout, const chr::CellSpec& dut, const GridDeck& grid,
                                   const ChainContext& ctx);

}  // namespace sileak::chain
