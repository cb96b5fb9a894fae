// The junction current at the inner nodes that a stack feeds: which nodes count as fed, the current into
// the bodies there, when it joins the channel law, and char's figure against a second deck.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "char/deck_common.h"
#include "char/leakage.h"
#include "char/run.h"
#include "char/temperature_model.h"
#include "model/thermal.h"
#include "sim/ngspice.h"
#include "spice/netlist.h"

#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

const double kQ = 8.617333262e-5;  // k/q, V/K

chr::CellSpec stack_spec() {
    chr::CellSpec c;
    c.name = "sileak_stack3";
    c.inputs = {"A", "B", "C"};
    c.outputs = {{"Y", "", ""}};
    c.pg_pins = {{"VGND", "primary_ground", "VGND", 0},
                 {"VNB", "pwell", "VNB", 0},
                 {"VPB", "nwell", "VPB", 1.8},
                 {"VPWR", "primary_power", "VPWR", 1.8}};
    return c;
}

chr::DeckContext stack_context() {
    chr::DeckContext c;
    c.netlist_kind = "plain";
    c.netlist_path = "tests/cases/netlists/stack3.spice";
    c.netlist_sha256 = "0";
    c.model_lib = testing::kit_model_lib();
    c.corner = "tt";
    c.model_sha256 = "0";
    c.vdd = 1.8;
    c.temps = {25, 125};
    return c;
}

chr::LeakageDeck stack_deck() {
    auto net = spice::read_cell("tests/cases/netlists/stack3.spice", "sileak_stack3");
    return chr::leakage_deck(stack_spec(), net, stack_context());
}

// What a synthetic run prints besides the supply currents: the inner nets' voltages, the same at both
// temperatures, and the devices' junction currents at 125 C ("xn1[ibd]"), a hundredth of them at 25 C.
struct Printed {
    std::map<std::string, double> node_v;
    std::map<std::string, double> junction;
};

void supply_lines(std::ostringstream& out, const chr::LeakageDeck& deck) {
    for (auto& src : deck.sources)
        out << "i(" << src.name << ") = " << (src.name == "vvpwr_s0" ? -1e-11 : src.name == "vvgnd_s0" ? 1e-11 : 0.0)
            << "\n";
}

// every state of the stack cell at 25 and 125 C, as the leakage deck prints it
std::string synthetic_output(const chr::LeakageDeck& deck, const Printed& p) {
    std::ostringstream out;
    out.precision(17);
    for (int s = 0; s < 8; ++s)
        for (double t : {25.0, 125.0}) {
            const double scale = t == 125 ? 1 : 0.01;
            for (std::string g : {"1e-18", "1e-15"}) {
                out << "@@op " << s << " " << chr::num(t) << " " << g << "\n";
                supply_lines(out, deck);
                if (g == "1e-18") {
                    for (auto& d : deck.devices) {
                        const std::string v = "@m.x1" + d.vector;
                        out << v << "[igidl] = 0\n" << v << "[igisl] = 0\n" << v << "[vth] = 0.5\n";
                        for (std::string q : {"ibd", "ibs"}) {
                            auto it = p.junction.find(chr::lower(d.name) + "[" + q + "]");
                            out << v << "[" << q << "] = " << (it == p.junction.end() ? 0.0 : scale * it->second) << "\n";
                        }
                    }
                    for (auto& [net, v] : p.node_v) out << "v(x1." << net << ") = " << v << "\n";
                }
                out << "@@end\n";
            }
            out << "@@nudge " << s << " " << chr::num(t) << "\n";
            supply_lines(out, deck);
            out << "@@end\n";
        }
    return out.str();
}

// the output without its lines that hold `text`
std::string without(const std::string& out, const std::string& text) {
    std::istringstream in(out);
    std::string line, kept;
    while (std::getline(in, line))
        if (line.find(text) == std::string::npos) kept += line + "\n";
    return kept;
}

// Unequal junction currents on every terminal. The rail terminals carry nanoamperes, which no inner
// node may pick up; xp2's drain is forward biased.
const std::map<std::string, double> kJunction = {
    {"xn1[ibd]", -4.1e-12}, {"xn1[ibs]", -1.1e-12}, {"xn2[ibd]", -2.3e-12}, {"xn2[ibs]", -0.7e-12},
    {"xn3[ibd]", -1.9e-12}, {"xn3[ibs]", -5e-9},    {"xp1[ibd]", -3.3e-12}, {"xp1[ibs]", -1.3e-12},
    {"xp2[ibd]", 0.4e-12},  {"xp2[ibs]", -0.5e-12}, {"xp3[ibd]", -3.1e-12}, {"xp3[ibs]", -7e-9},
    {"xn4[ibd]", -6e-9},    {"xn4[ibs]", -8e-9},    {"xp4[ibd]", -6.5e-9},  {"xp4[ibs]", -8.5e-9}};

const chr::StateResult& state_at(const chr::LeakageResult& r, unsigned state, double temp) {
    for (auto& st : r.states)
        if (st.state == state && st.temp == temp) return st;
    FAIL("no state " << state << " at " << temp << " C");
    return r.states.front();
}

// I = J (T/T0)^3 exp(-(Eg/k) (1/T - 1/T0)) at 25, 85 and 125 C, with the given shares
std::vector<model::Point> junction_points(double eg, const std::vector<double>& shares) {
    std::vector<model::Point> v;
    const std::vector<double> temps = {25, 85, 125};
    for (size_t i = 0; i < temps.size(); ++i) {
        const double t = temps[i] + 273.15;
        v.push_back({temps[i], 3e-16 * std::pow(t / 298.15, 3) * std::exp(-(eg / kQ) * (1 / t - 1 / 298.15)), shares[i]});
    }
    return v;
}

}  // namespace

TEST_CASE("fed nodes: nfet and pfet nodes just inside 5 kT/q of their bodies at the hottest temperature are fed, just past are not") {
    const auto deck = stack_deck();
    REQUIRE(deck.inner_nodes == std::vector<std::string>{"m", "n1", "n2", "p1", "p2"});
    const double limit = 5 * kQ * (125 + 273.15);  // 171.55 mV
    Printed p;
    p.node_v = {{"n1", limit - 1e-4}, {"n2", limit + 1e-4}, {"p1", 1.8 - (limit - 1e-4)}, {"p2", 1.8 - (limit + 1e-4)},
                {"m", 0.05}};
    p.junction = kJunction;
    const auto r = chr::read_leakage(synthetic_output(deck, p), stack_spec(), deck, stack_context());
    INFO(r.error);
    REQUIRE(r.ok);

    // m lies within 50 mV of the nfet's body and 1.75 V from the pfet's
    CHECK(chr::fed_nodes(state_at(r, 0, 125), deck, 125) == std::set<std::string>{"n1", "p1"});

    // at 25 C, 5 kT/q is 128.5 mV, yet those solves keep the fed nodes of 125 C
    const double n1 = 1.1e-12 + 2.3e-12, p1 = 1.3e-12 - 0.4e-12;
    for (unsigned s = 0; s < 8; ++s)
        for (double t : {25.0, 125.0}) {
            INFO("state " << s << " at " << t << " C");
            const auto& st = state_at(r, s, t);
            REQUIRE(st.stage_fed.size() == 2);
            CHECK_THAT(st.stage_fed[0], WithinRel((t == 125 ? 1 : 0.01) * (n1 + p1), 1e-12));
            CHECK(st.stage_fed[1] == 0);
        }
}

TEST_CASE("fed nodes: a node with no voltage or junction current printed fails the reading - and fails fed_nodes") {
    const auto deck = stack_deck();
    Printed p;
    p.node_v = {{"n1", 0.02}, {"n2", 0.03}, {"p1", 1.79}, {"p2", 1.77}, {"m", 0.9}};
    p.junction = kJunction;
    const std::string out = synthetic_output(deck, p);
    for (const std::string missing : {"v(x1.n2)", "@m.x1.xp2.msky130_fd_pr__pfet_01v8_hvt[ibd]"}) {
        INFO(missing);
        const auto r = chr::read_leakage(without(out, missing), stack_spec(), deck, stack_context());
        CHECK_FALSE(r.ok);
        CHECK_THAT(r.error, ContainsSubstring("sileak_stack3 (plain) state !A&!B&!C at 25 C: no junction currents or voltages of the inner nodes"));
    }

    const auto r = chr::read_leakage(out, stack_spec(), deck, stack_context());
    REQUIRE(r.ok);
    chr::Solve hot = state_at(r, 0, 125);
    CHECK(chr::fed_nodes(hot, deck, 125) == std::set<std::string>{"n1", "n2", "p1", "p2"});
    hot.node_v.erase("n1");
    CHECK_THROWS_WITH(chr::fed_nodes(hot, deck, 125), ContainsSubstring("no voltage of the inner node n1"));
}

TEST_CASE("node junction: the current into the bodies is -(ibd + ibs) of the terminals at each inner node, on nfets and pfets") {
    const auto deck = stack_deck();
    Printed p;
    p.node_v = {{"n1", 0.02}, {"n2", 0.03}, {"p1", 1.79}, {"p2", 1.77}, {"m", 0.9}};
    p.junction = kJunction;
    const auto r = chr::read_leakage(synthetic_output(deck, p), stack_spec(), deck, stack_context());
    INFO(r.error);
    REQUIRE(r.ok);

    // n1: xn1's source and xn2's drain; n2: xn2's source and xn3's drain; p1 and p2 alike; m: both drains
    const std::map<std::string, double> by_hand = {{"n1", -(-1.1e-12 - 2.3e-12)},
                                                   {"n2", -(-0.7e-12 - 1.9e-12)},
                                                   {"p1", -(-1.3e-12 + 0.4e-12)},
                                                   {"p2", -(-0.5e-12 - 3.1e-12)},
                                                   {"m", -(-4.1e-12 - 3.3e-12)}};
    // m is not fed: it sits 0.9 V from either body
    const double fed = -(-1.1e-12 - 2.3e-12 - 0.7e-12 - 1.9e-12 - 1.3e-12 + 0.4e-12 - 0.5e-12 - 3.1e-12);  // 10.5 pA
    for (double t : {25.0, 125.0}) {
        INFO("at " << t << " C");
        const double scale = t == 125 ? 1 : 0.01;
        const auto& st = state_at(r, 5, t);
        REQUIRE(st.node_junction.size() == 5);
        for (auto& [net, i] : by_hand) CHECK_THAT(st.node_junction.at(net), WithinRel(scale * i, 1e-12));
        REQUIRE(st.stage_fed.size() == 2);
        CHECK_THAT(st.stage_fed[0], WithinRel(scale * fed, 1e-12));
        CHECK(st.stage_fed[1] == 0);
    }
}

TEST_CASE("fed with channel: two or more activated points above 1 % join the channel - flat, single, small or negative ones do not") {
    // Eg about 1 eV, and just inside and past the 0.6 eV floor; above 1.4 eV the fit is held, still activated
    CHECK(chr::fed_with_channel(junction_points(1.0, {0.02, 0.1, 0.3})));
    CHECK(chr::fed_with_channel(junction_points(0.601, {0.02, 0.1, 0.3})));
    CHECK_FALSE(chr::fed_with_channel(junction_points(0.599, {0.02, 0.1, 0.3})));
    CHECK_FALSE(chr::fed_with_channel(junction_points(0.3, {0.02, 0.1, 0.3})));
    CHECK(chr::fed_with_channel(junction_points(1.5, {0.02, 0.1, 0.3})));

    // one point above 1 %
    CHECK_FALSE(chr::fed_with_channel(junction_points(1.0, {0.005, 0.008, 0.3})));

    // the second point just past, at and just below 1 %
    CHECK(chr::fed_with_channel(junction_points(1.0, {0.005, 0.0101, 0.3})));
    CHECK_FALSE(chr::fed_with_channel(junction_points(1.0, {0.005, 0.01, 0.3})));
    CHECK_FALSE(chr::fed_with_channel(junction_points(1.0, {0.005, 0.0099, 0.3})));

    // a negative fed current is left out: with it the signs would be mixed, without it two points remain
    auto negative = junction_points(1.0, {0.2, 0.2, 0.3});
    negative[1].current = -negative[1].current;
    CHECK(chr::fed_with_channel(negative));
    negative[0].share = 0.005;
    CHECK_FALSE(chr::fed_with_channel(negative));

    CHECK_FALSE(chr::fed_with_channel({}));
    CHECK_FALSE(chr::fed_with_channel({{25, 0, 0}, {85, 0, 0}, {125, 0, 0}}));
}

TEST_CASE("fed junction: extracted nand3_1 !A&B&!C at 125 C against a second deck written apart from char's within 0.5 %") {
    // the flow's extraction; a tree without it fails here
    const fs::path netlist = "build/extracted/sky130_fd_sc_hd__nand3_1.spice";
    REQUIRE(fs::exists(netlist));

    // the flow's temperatures, so char's decks come from its simulation cache
    chr::CharOptions o;
    o.cells = "nand3_1";
    o.netlist = "build/extracted";
    o.netlist_kind = "extracted";
    o.temps = {25, 85, 125};
    o.out = "build/unit-tests/char-nand3-fed";
    o.cache = "build/simcache";
    o.workers = 2;
    REQUIRE(chr::run_char(o) == 0);
    std::ifstream in(o.out + "/char_results.json");
    auto j = nlohmann::json::parse(in);
    double fed_char = -1;
    for (auto& s : j["cells"]["sky130_fd_sc_hd__nand3_1"]["states"])
        if (s["when"] == "!A&B&!C" && s["temp"] == 125.0) {
            REQUIRE(s["components_a"]["fed_junction"].size() == 1);
            fed_char = s["components_a"]["fed_junction"][0];
        }

    // The second deck: the extracted netlist included whole, no stage split, the inner nodes' devices printed.
    const std::string nfet = "msky130_fd_pr__nfet_01v8";
    const std::string deck = "* nand3_1 !A&B&!C at 125 C, junctions at the inner nodes, written apart from char's decks\n"
                             ".lib " + testing::kit_model_lib() + " tt\n"
                             ".include " + fs::absolute(netlist).string() + "\n"
                             ".option gmin=1e-18 abstol=1e-18\n"
                             ".temp 125\n"
                             "xdut a b c vss vsub vnw vdd y sky130_fd_sc_hd__nand3_1\n"
                             "vdd vdd 0 1.8\nvnw vnw 0 1.8\nvss vss 0 0\nvsub vsub 0 0\n"
                             "va a 0 0\nvb b 0 1.8\nvc c 0 0\n"
                             ".control\nop\n"
                             "print v(xdut.a_193_47#) v(xdut.a_109_47#)\n"
                             "print @m.xdut.x2." + nfet + "[ibd] @m.xdut.x3." + nfet + "[ibs] @m.xdut.x2." + nfet +
                             "[ibs] @m.xdut.x5." + nfet + "[ibd]\n"
                             ".endc\n.end\n";
    auto run = sim::run_ngspice(deck, "build/unit-tests/nand3-fed-hand");
    REQUIRE(run.exit_code == 0);
    auto at = [&](const std::string& name) { return testing::printed(run.out, name); };

    // a_193_47#: X2's drain and X3's source; a_109_47#: X2's source and X5's drain; every body at VNB, 0 V
    const double limit = 5 * kQ * (125 + 273.15);
    const bool fed193 = std::fabs(at("v(xdut.a_193_47#)")) < limit, fed109 = std::fabs(at("v(xdut.a_109_47#)")) < limit;
    double fed_hand = 0;
    if (fed193) fed_hand -= at("@m.xdut.x2." + nfet + "[ibd]") + at("@m.xdut.x3." + nfet + "[ibs]");
    if (fed109) fed_hand -= at("@m.xdut.x2." + nfet + "[ibs]") + at("@m.xdut.x5." + nfet + "[ibd]");

    // both nodes sit about 37 mV above VGND, well inside 171.55 mV
    CHECK(fed193);
    CHECK(fed109);
    INFO("char " << fed_char << " A, second deck " << fed_hand << " A");
    REQUIRE(fed_hand > 0);
    CHECK(std::fabs(fed_char / fed_hand - 1) < 0.005);
}
