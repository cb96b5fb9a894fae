// Three-state cells (R2, DR2; architecture, section 5, "Tri-state leakage" and "Capacitance"): a disabled
// state's leakage counts the output holder's power, held at 0 and at vdd, the larger written; a three-state
// output's capacitance is measured with its driver off. Each against a hand calculation or a second deck.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <sstream>

#include "char/capacitance.h"
#include "char/kit.h"
#include "char/leakage.h"
#include "char/library.h"
#include "char/options.h"
#include "char/run.h"
#include "liberty/reader.h"
#include "sim/deck.h"
#include "sim/ngspice.h"
#include "spice/netlist.h"

#include "support.h"

using namespace sileak;
using Catch::Matchers::ContainsSubstring;

namespace {

chr::CellSpec ebufn2() {
    auto kit = chr::resolve_kit("sky130hd");
    auto lib = liberty::parse_file(kit.header_liberty);
    return chr::cell_from_kit(lib, kit, "sky130_fd_sc_hd__ebufn_2");
}

chr::DeckContext ctx(double temp) {
    chr::DeckContext c;
    c.netlist_kind = "extracted";
    c.netlist_path = "fixture";
    c.netlist_sha256 = "0";
    c.model_lib = std::string(std::getenv("PDK_ROOT")) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    c.corner = "tt";
    c.model_sha256 = sileak::testing::kit_models().tree().sha256;
    c.vdd = 1.8;
    c.temps = {temp};
    return c;
}

using sileak::testing::printed;

}  // namespace

TEST_CASE("three-state: ebufn_2's disabled states are those with TE_B high") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto cell = ebufn2();
    REQUIRE(cell.inputs == std::vector<std::string>{"A", "TE_B"});
    // states 0..3: !A&!TE_B, !A&TE_B, A&!TE_B, A&TE_B
    CHECK(chr::disabled_states(cell) == std::vector<bool>{false, true, false, true});
    auto sides = chr::disabling_states(cell, cell.outputs.at(0));
    REQUIRE(sides.size() == 2);
    CHECK(sides[0] == std::map<std::string, bool>{{"A", false}, {"TE_B", true}});
    CHECK(sides[1] == std::map<std::string, bool>{{"A", true}, {"TE_B", true}});
    auto pins = chr::capacitance_pins(cell);
    REQUIRE(pins.size() == 3);
    CHECK(pins[2].pin == "Z");
    CHECK(pins[2].output);
    CHECK(pins[2].whens == std::vector<std::string>{"!A&TE_B", "A&TE_B"});
    // A moves Z only while the driver is on; TE_B turns the driver on or off at either level of A
    CHECK(pins[0].whens == std::vector<std::string>{"!TE_B"});
    CHECK(pins[1].whens == std::vector<std::string>{"!A", "A"});
    CHECK(pins[0].sensitized);
    CHECK(pins[1].sensitized);
}

TEST_CASE("three-state: an output driven in every state has no disabled state to measure") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto cell = ebufn2();
    cell.outputs.at(0).three_state = "TE_B&!TE_B";
    CHECK_THROWS_WITH(chr::disabling_states(cell, cell.outputs.at(0)), ContainsSubstring("is true in no state"));
    CHECK_THROWS_WITH(chr::capacitance_pins(cell), ContainsSubstring("is true in no state"));
    cell.outputs.at(0).three_state = "TE_B&";
    CHECK_THROWS(chr::capacitance_pins(cell));
}

TEST_CASE("three-state: the holder's power is counted - 1 GOhm to VGND held at 1.8 V gives V^2/R within 0.1 %") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto cell = ebufn2();
    auto net = spice::read_cell("tests/cases/netlists/three_state_1g", cell.name);
    auto c = ctx(25);
    auto deck = chr::leakage_deck(cell, net, c);
    REQUIRE(deck.held_output == "Z");
    auto run = sileak::testing::run_deck(deck.text, "build/unit-tests/three-state-1g");
    REQUIRE(run.exit_code == 0);
    auto r = chr::read_leakage(run.out, cell, deck, c);
    INFO(r.error);
    REQUIRE(r.ok);
    const double hand = 1.8 * 1.8 / 1e9;  // V^2 / R: 3.24e-9 W
    for (auto& st : r.states) {
        INFO("state " << st.state << " power " << st.power);
        if (st.state == 1 || st.state == 3) {  // TE_B high: disabled, held
            REQUIRE(st.held.size() == 2);
            CHECK(std::fabs(st.held[0].power) <= 0.2e-12 * 1.8);      // held at 0 V: nothing flows
            CHECK(std::fabs(st.held[1].power / hand - 1) < 0.001);     // held at vdd: the holder feeds R
            CHECK(std::fabs(st.held[1].holder_power / hand - 1) < 0.001);
            CHECK(st.written_level == 1);
            CHECK(std::fabs(st.power / hand - 1) < 0.001);
        } else {  // enabled: Z unloaded, and with no driver nothing drives it
            CHECK(st.held.empty());
            CHECK(st.written_level == -1);
            CHECK(std::fabs(st.power) <= 0.2e-12 * 1.8);
        }
    }
}

TEST_CASE("three-state: the larger holder level is written - unequal values in both orders") {
    chr::Solve lo, hi;
    lo.power = 1e-12;
    hi.power = 2e-12;
    CHECK(chr::written_holder_level({lo, hi}) == 1);
    CHECK(chr::written_holder_level({hi, lo}) == 0);
    CHECK(chr::written_holder_level({lo, lo}) == 0);  // a tie goes to 0 V
    CHECK_THROWS(chr::written_holder_level({}));
}

TEST_CASE("three-state: a disabled state whose one holder level fails the op checks fails") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto cell = ebufn2();
    auto net = spice::read_cell("tests/cases/netlists/three_state_1g", cell.name);
    auto c = ctx(25);
    auto deck = chr::leakage_deck(cell, net, c);
    // a synthetic output: every solve clean but state 1 held at vdd, whose holder alone delivers power
    // that no source takes back (KCL off by 1 nA)
    std::string out;
    for (unsigned s = 0; s < 4; ++s)
        for (int level = 0; level < (deck.disabled[s] ? 2 : 1); ++level)
            for (const char* g : {"1e-18", "1e-15"}) {
                out += "@@op " + std::to_string(s) + " 25 " + g + (deck.disabled[s] ? " hold" + std::to_string(level) : "") + "\n";
                for (auto& src : deck.disabled[s] ? deck.held_sources : deck.sources)
                    out += "i(" + src.name + ") = " + ((src.holder && s == 1 && level == 1) ? "-1e-09" : "0") + "\n";
                out += "@@end\n";
            }
    auto r = chr::read_leakage(out, cell, deck, c);
    CHECK_FALSE(r.ok);
    CHECK_THAT(r.error, ContainsSubstring("state !A&TE_B at 25 C with Z held at 1.8 V: KCL"));
}

TEST_CASE("three-state: Z capacitance with the driver off - a linear 2 fF on Z within 2 %") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto cell = ebufn2();
    auto net = spice::read_cell("tests/cases/netlists/three_state_cap", cell.name);
    auto c = ctx(25);
    auto run = sileak::testing::run_deck(chr::capacitance_deck(cell, net, c), "build/unit-tests/three-state-cap");
    REQUIRE(run.exit_code == 0);
    auto r = chr::read_capacitance(run.out, cell, c);
    INFO(r.error);
    REQUIRE(r.ok);
    auto z = r.by_temp.at(25).at("Z");
    CHECK(std::fabs(z.rise / 2e-15 - 1) < 0.02);
    CHECK(std::fabs(z.fall / 2e-15 - 1) < 0.02);
    auto a = r.by_temp.at(25).at("A");
    CHECK(std::fabs(a.rise / 1e-15 - 1) < 0.02);
}

TEST_CASE("three-state: ebufn_2 Z capacitance at A low (plain - 25 C) against a second deck written apart from char's within 2 %") {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    auto kit = chr::resolve_kit("sky130hd");
    auto cell = ebufn2();
    auto net = spice::read_cell(kit.spice, cell.name);
    auto c = ctx(25);
    c.netlist_kind = "plain";
    auto run = sileak::testing::run_deck(chr::capacitance_deck(cell, net, c), "build/unit-tests/three-state-cap-kit");
    REQUIRE(run.exit_code == 0);
    auto r = chr::read_capacitance(run.out, cell, c);
    INFO(r.error);
    REQUIRE(r.ok);
    // the first disabled state, A low
    auto z = r.states.at(25).at("Z").states.at(0);

    // The second deck: netlist-mode .tran and .meas, a slower 200 ps edge, the kit SPICE by path, TE_B
    // high (driver off) and A low, charge read from the Z source over each whole edge and its settling.
    std::string deck = "* ebufn_2 pin Z charge over swing with the driver off, written apart from char's decks\n"
                       ".lib " + c.model_lib + " tt\n"
                       ".include " + kit.spice + "\n"
                       ".temp 25\n"
                       "xdut a teb vss vss vdd vdd z sky130_fd_sc_hd__ebufn_2\n"
                       "vdd vdd 0 1.8\nvss vss 0 0\nva a 0 0\nvteb teb 0 1.8\n"
                       "vz z 0 pwl(0 0 2n 0 2.2n 1.8 6n 1.8 6.2n 0)\n"
                       ".tran 2p 10n\n"
                       ".meas tran qup integ i(vz) from=1n to=5n\n"
                       ".meas tran qdown integ i(vz) from=5n to=10n\n"
                       ".end\n";
    auto hand = sim::run_ngspice(deck, "build/unit-tests/three-state-cap-hand");
    REQUIRE(hand.exit_code == 0);
    double rise = -printed(hand.out, "qup") / 1.8, fall = printed(hand.out, "qdown") / 1.8;
    INFO("char rise " << z.rise << " fall " << z.fall << "; second deck rise " << rise << " fall " << fall);
    CHECK(std::fabs(z.rise / rise - 1) < 0.02);
    CHECK(std::fabs(z.fall / fall - 1) < 0.02);
}

TEST_CASE("three-state: char lists ebufn_2's pin capacitance in every side state, the largest written, in two decks") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    chr::CharOptions o;
    o.cells = "ebufn_2";
    o.netlist = chr::resolve_kit("sky130hd").spice;
    o.netlist_kind = "plain";
    o.temps = {25};
    o.out = sileak::testing::fresh("char-ebufn2-cap-states");
    o.cache = "build/simcache";
    REQUIRE(chr::run_char(o) == 0);
    std::ifstream in(o.out + "/char_results.json");
    auto j = nlohmann::json::parse(in);
    CHECK(j["decks"] == 2);  // one leakage and one capacitance deck
    const auto& cell = j["cells"]["sky130_fd_sc_hd__ebufn_2"];
    std::map<std::string, nlohmann::json> pins;
    for (auto& p : cell["capacitance"]) pins[p["pin"].get<std::string>()] = p;
    REQUIRE(pins.size() == 3);

    auto whens = [](const nlohmann::json& p) {
        std::vector<std::string> w;
        for (auto& s : p["states"]) w.push_back(s["when"]);
        return w;
    };
    CHECK(whens(pins["A"]) == std::vector<std::string>{"!TE_B"});
    CHECK(whens(pins["TE_B"]) == std::vector<std::string>{"!A", "A"});
    CHECK(whens(pins["Z"]) == std::vector<std::string>{"!A&TE_B", "A&TE_B"});
    CHECK(pins["Z"]["three_state_output"] == true);

    // each written value is the largest of its own column, and names the state it came from
    auto lib = liberty::parse_file(o.out + "/sileak_sky130_fd_sc_hd_plain__tt_025C_1v80.lib");
    auto* lc = lib.group("cell", "sky130_fd_sc_hd__ebufn_2");
    REQUIRE(lc);
    for (auto& [name, p] : pins) {
        INFO("pin " << name);
        for (const char* key : {"rise", "fall", "capacitance"}) {
            const std::string f = std::string(key) + "_f";
            double largest = 0;
            std::string from;
            for (auto& s : p["states"]) {
                CHECK(s[f].get<double>() > 0);
                if (s[f].get<double>() > largest) largest = s[f], from = s["when"];
            }
            CHECK(p[f].get<double>() == largest);
            CHECK(p[std::string(key) + "_state"] == from);
        }
        for (auto& s : p["states"])
            CHECK(s["capacitance_f"].get<double>() == (s["rise_f"].get<double>() + s["fall_f"].get<double>()) / 2);
        auto* lp = lc->group("pin", name);
        REQUIRE(lp);
        CHECK(std::fabs(liberty::number(lp->attr("capacitance")->values[0]) * 1e-12 / p["capacitance_f"].get<double>() - 1) < 1e-9);
        CHECK(std::fabs(liberty::number(lp->attr("rise_capacitance")->values[0]) * 1e-12 / p["rise_f"].get<double>() - 1) < 1e-9);
        CHECK(std::fabs(liberty::number(lp->attr("fall_capacitance")->values[0]) * 1e-12 / p["fall_f"].get<double>() - 1) < 1e-9);
    }
    // with the driver off, A high joins the output stage's inner node to Z
    CHECK(pins["Z"]["capacitance_state"] == "A&TE_B");
    CHECK(pins["Z"]["states"][1]["capacitance_f"].get<double>() > 1.1 * pins["Z"]["states"][0]["capacitance_f"].get<double>());

    // the temperature model holds the written values
    std::ifstream mi(o.out + "/leakage_model.json");
    auto m = nlohmann::json::parse(mi);
    const auto& mz = m["cells"][0]["capacitance"]["Z"];
    CHECK(mz["capacitance_f"][0] == pins["Z"]["capacitance_f"]);
    CHECK(mz["rise_f"][0] == pins["Z"]["rise_f"]);
    CHECK(mz["fall_f"][0] == pins["Z"]["fall_f"]);
}
