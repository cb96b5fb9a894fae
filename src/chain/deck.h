// Chain decks (decks/chain.sp; R5, the reference paper's II.C, Figure 3): for a DUT and a k x m grid, the
// DUT's input states at every temperature. One driver G1 per input of the DUT, fed by ideal sources,
// drives the DUT and k-1 further copies of it; each output of the DUT drives m copies of it, whose outputs
// are left open. The netlist files are included as they are, as check's direct deck does.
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
    std::vector<std::pair<std::string, std::string>> files;  // netlist files (each copied into the run folder), SHA-256
    std::string model_lib, corner, model_sha256;
    double vdd = 1.8;
    std::vector<double> temps;
    std::vector<std::string> dut_ports, driver_ports;        // each subckt's port order, from its netlist file
};

// One chain: its (k, m), its own sources and the states it solves. Made by chain_deck it is a deck of its
// own (text, files); in a grid deck its text is empty and the grid's deck holds it.
struct ChainDeck {
    std::string text;
    int k = 1, m = 1;
    std::string tag;                                           // suffix of its net, instance and source names
    // A disabled three-state DUT output is held by an ideal source at 0 and at vdd in turn, the holder's power
    // counted as the DUT's (DR17, char's definition, DR2). A deck solves either the states with the output
    // enabled (held false) or the disabled ones (held true): a holder cannot leave the circuit between ops.
    bool held = false;
    std::string held_output;
    std::vector<unsigned> states;                              // the DUT's states this deck solves
    std::vector<std::pair<std::string, double>> dut_pg;        // the DUT's own pg sources and their voltages
    std::string holder;                                        // the holder's source, "" when not held
    std::vector<std::string> grounded;                         // every source to ground: KCL over all sources
    std::vector<std::string> into_dut;                         // 0 V ammeters: current into the DUT's inputs
    std::vector<std::string> out_of_dut;                       // 0 V ammeters: current out of its outputs
    std::vector<unsigned> driver_for_level;                    // the driver's input state giving 0, giving 1
    bool state_sources = false;                                // vst* set the loads' inputs no driver reaches
    int cells = 0;                                             // instances in the chain, the DUT included
    std::vector<sim::RunFile> files;                           // the netlist files, for the run folder
};

// A grid deck: a chain for every (k, m) given, each on its own nets with its own sources (ground alone is
// shared), all solved by one op a state, temperature, gmin and holder level, so that the device models
// load once for the grid.
struct GridDeck {
    std::string text;
    bool held = false;
    std::vector<ChainDeck> chains;  // in the order of the counts given
    int cells = 0;                  // instances over every chain
    std::vector<sim::RunFile> files;
};

// Throws std::runtime_error when a netlist's ports are not the cell's pins, when the driver cannot drive a
// level, when `states` or `counts` is empty, or when a (k, m) is named twice. A grid of one chain tags
// no name.
GridDeck grid_deck(const chr::CellSpec& dut, const chr::CellSpec& driver, const std::vector<std::pair<int, int>>& counts,
                   bool held, const std::vector<unsigned>& states, const ChainContext& ctx);

// Devices (subckt elements) of one chain: the DUT and its copies, and one driver per input.
size_t chain_devices(const chr::CellSpec& dut, size_t dut_devices, size_t driver_devices, int k, int m);

// The devices (subckt elements) a deck holds at most. ngspice's time a device grows with the deck, and the
// chains of a deck share each Newton iteration, so that a chain whose convergence aids pass alone can fail
// beside others (nand3_1 at 25 C). The 5 x 5 grid of inv_1 takes six decks, and each chain of nand3_1
// (30 devices or more) a deck of its own.
constexpr size_t kDeckDevices = 64;

// The grid's chains in decks of at most `budget` devices, in the order given; a chain larger than the
// budget has a deck of its own.
std::vector<std::vector<std::pair<int, int>>> deck_groups(const std::vector<std::pair<int, int>>& counts,
                                                          const std::vector<size_t>& devices, size_t budget);

// The deck of one chain, a grid of one.
ChainDeck chain_deck(const chr::CellSpec& dut, const chr::CellSpec& driver, int k, int m, bool held,
                     const std::vector<unsigned>& states, const ChainContext& ctx);

// One solve of the DUT: both gmin values, one holder level when held.
struct ChainSolve {
    double power = 0;            // W delivered by the DUT's pg sources (and the holder) at gmin 1e-18
    double power_gmin_high = 0;  // the same at gmin 1e-15
    double kcl = 0;              // A, the sum of the currents of every source to ground at gmin 1e-18
    double kcl_dut = 0;          // A, the sum of the currents into the DUT at its pins at gmin 1e-18
    double input_current = 0;    // A into the DUT's inputs from the drivers (sum over inputs)
    double output_current = 0;   // A out of the DUT's outputs into the loads (and a holder)
    double holder_power = 0;     // W delivered by the holder (held only)
    chr::StateVerdict verdict;   // the op checks: char's judge_state on both KCL sums
};

struct ChainPoint : ChainSolve {  // the compared solve: the only one, or the larger holder level's
    unsigned state = 0;
    double temp = 0;
    std::vector<ChainSolve> levels;  // held: the solve with the output at 0 V, at vdd
    int compared_level = -1;         // held: index into levels of the larger (ties: 0 V)
};

struct ChainResult {
    bool ok = false;
    std::string error;               // the first failure, naming cell, k, m, state and temperature
    std::vector<ChainPoint> points;  // state-major (in deck.states' order), then temperature
};

// One chain's points from the output of its deck.
ChainResult read_chain(const std::string& ngspice_stdout, const chr::CellSpec& dut, const ChainDeck& deck,
                       const ChainContext& ctx);

// Every chain's points from the output of a grid deck, in the order of grid.chains.
std::vector<ChainResult> read_grid(const std::string& ngspice_stdout, const chr::CellSpec& dut, const GridDeck& grid,
                                   const ChainContext& ctx);

}  // namespace sileak::chain
