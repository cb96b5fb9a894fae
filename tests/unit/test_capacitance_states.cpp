#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <string>

#include "char/capacitance.h"
#include "char/kit.h"
#include "char/library.h"
#include "liberty/reader.h"
#include "sim/ngspice.h"
#include "spice/netlist.h"

#include "support.h"

using namespace sileak;
using sileak::testing::printed;

namespace {

const char* kFixture = "tests/cases/netlists/cap_states.spice";

chr::CellSpec fixture(const std::string& name, const std::vector<std::string>& inputs, const chr::OutputPin& out) {
    chr::CellSpec c;
    c.name = name;
    c.inputs = inputs;
    c.outputs = {out};
    c.pg_pins = {{"VGND", "primary_ground", "VGND", 0},
                 {"VNB", "pwell", "VNB", 0},
                 {"VPB", "nwell", "VPB", 1.8},
                 {"VPWR", "primary_power", "VPWR", 1.8}};
    return c;
}

chr::DeckContext ctx25(const std::string& kind) {
    chr::DeckContext c;
    c.netlist_kind = kind;
    c.netlist_path = "fixture";
    c.netlist_sha256 = "0";
    c.model_lib = sileak::testing::kit_model_lib();
    c.corner = "tt";
    c.model_sha256 = sileak::testing::kit_models().tree().sha256;
    c.vdd = 1.8;
    c.temps = {25};
    return c;
}

// char's written value of `pin` from one capacitance deck of `cell`
chr::PinCap written(const chr::CellSpec& cell, const std::string& netlist, const std::string& pin,
                    const std::string& folder) {
    auto net = spice::read_cell(netlist, cell.name);
    auto c = ctx25("extracted");
    auto run = sileak::testing::run_deck(chr::capacitance_deck(cell, net, c), "build/unit-tests/" + folder);
    REQUIRE(run.exit_code == 0);
    auto r = chr::read_capacitance(run.out, cell, c);
    INFO(r.error);
    REQUIRE(r.ok);
    return r.by_temp.at(25).at(pin);
}

// Each one-state value comes from a deck of its own, whose function or three_state leaves that side
// state alone. The decks differ in their other instances only, so the same instance agrees within 0.1 %.
constexpr double kSameInstance = 0.001;

void check_larger_written(const chr::PinCap& all, const chr::PinCap& larger, const chr::PinCap& smaller) {
    INFO("written rise " << all.rise << " fall " << all.fall << "; larger state " << larger.rise << " / "
                         << larger.fall << "; smaller state " << smaller.rise << " / " << smaller.fall);
    // the fixture's states differ well beyond the tolerance
    REQUIRE(larger.rise > 1.2 * smaller.rise);
    REQUIRE(larger.fall > 1.2 * smaller.fall);
    CHECK(std::fabs(all.rise / larger.rise - 1) < kSameInstance);
    CHECK(std::fabs(all.fall / larger.fall - 1) < kSameInstance);
}

}  // namespace

TEST_CASE("capacitance states: a three-state output writes its larger disabled state - the larger measured first") {
    const std::string cell = "tri_gate_n";
    auto all = written(fixture(cell, {"A", "EN_B"}, {"Z", "A", "EN_B"}), kFixture, "Z", "cap-tri-n");
    auto a_low = written(fixture(cell, {"A", "EN_B"}, {"Z", "A", "EN_B&!A"}), kFixture, "Z", "cap-tri-n-low");
    auto a_high = written(fixture(cell, {"A", "EN_B"}, {"Z", "A", "EN_B&A"}), kFixture, "Z", "cap-tri-n-high");
    check_larger_written(all, a_low, a_high);
}

TEST_CASE("capacitance states: a three-state output writes its larger disabled state - the larger measured second") {
    const std::string cell = "tri_gate_p";
    auto all = written(fixture(cell, {"A", "EN_B"}, {"Z", "A", "EN_B"}), kFixture, "Z", "cap-tri-p");
    auto a_low = written(fixture(cell, {"A", "EN_B"}, {"Z", "A", "EN_B&!A"}), kFixture, "Z", "cap-tri-p-low");
    auto a_high = written(fixture(cell, {"A", "EN_B"}, {"Z", "A", "EN_B&A"}), kFixture, "Z", "cap-tri-p-high");
    check_larger_written(all, a_high, a_low);
}

TEST_CASE("capacitance states: an input pin writes its larger side state - A larger first - B larger second") {
    const std::string cell = "xor_gate_loads";
    const std::vector<std::string> in{"A", "B"};
    auto spec = [&](const std::string& f) { return fixture(cell, in, {"Y", f, ""}); };
    // A moves Y at both levels of B, and B at both levels of A
    auto a_all = written(spec("A^B"), kFixture, "A", "cap-xor");
    auto b_all = written(spec("A^B"), kFixture, "B", "cap-xor");
    auto a_b_low = written(spec("A&!B"), kFixture, "A", "cap-xor-a-b-low");
    auto both_high = spec("A&B");
    auto a_b_high = written(both_high, kFixture, "A", "cap-xor-high");
    auto b_a_high = written(both_high, kFixture, "B", "cap-xor-high");
    auto b_a_low = written(spec("!A&B"), kFixture, "B", "cap-xor-b-a-low");
    SECTION("A: B low gives the larger, measured first") { check_larger_written(a_all, a_b_low, a_b_high); }
    SECTION("B: A high gives the larger, measured second") { check_larger_written(b_all, b_a_high, b_a_low); }
}

TEST_CASE("capacitance states: ebufn_2 Z (plain - 25 C) against a second deck at A high within 0.5 %") {
    auto kit = chr::resolve_kit("sky130hd");
    auto lib = liberty::parse_file(kit.header_liberty);
    auto cell = chr::cell_from_kit(lib, kit, "sky130_fd_sc_hd__ebufn_2");
    auto net = spice::read_cell(kit.spice, cell.name);
    auto c = ctx25("plain");
    auto run = sileak::testing::run_deck(chr::capacitance_deck(cell, net, c), "build/unit-tests/cap-ebufn2-z");
    REQUIRE(run.exit_code == 0);
    auto r = chr::read_capacitance(run.out, cell, c);
    INFO(r.error);
    REQUIRE(r.ok);
    auto z = r.by_temp.at(25).at("Z");

    // The second deck: netlist-mode .tran and .meas, a 100 ps edge, the kit SPICE by path, TE_B high
    // (driver off) and A high; charge from the Z source over each whole edge and its settling.
    const std::string deck = "* ebufn_2 pin Z charge over swing at A high, driver off\n"
                             ".lib " + c.model_lib + " tt\n"
                             ".include " + kit.spice + "\n"
                             ".temp 25\n"
                             "xdut a teb vss vss vdd vdd z sky130_fd_sc_hd__ebufn_2\n"
                             "vdd vdd 0 1.8\nvss vss 0 0\nva a 0 1.8\nvteb teb 0 1.8\n"
                             "vz z 0 pwl(0 0 2n 0 2.1n 1.8 6n 1.8 6.1n 0)\n"
                             ".tran 1p 10n\n"
                             ".meas tran qup integ i(vz) from=1n to=5n\n"
                             ".meas tran qdown integ i(vz) from=5n to=10n\n"
                             ".end\n";
    auto hand = sim::run_ngspice(deck, "build/unit-tests/cap-ebufn2-z-hand");
    REQUIRE(hand.exit_code == 0);
    const double rise = -printed(hand.out, "qup") / 1.8, fall = printed(hand.out, "qdown") / 1.8;
    INFO("char rise " << z.rise << " fall " << z.fall << "; second deck rise " << rise << " fall " << fall);
    CHECK(std::fabs(z.rise / rise - 1) < 0.005);
    CHECK(std::fabs(z.fall / fall - 1) < 0.005);
}
