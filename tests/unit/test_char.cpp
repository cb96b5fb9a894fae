// Leakage and capacitance measurement: reading ngspice's output, the written library, the kit's
// facts, and two comparisons with ngspice runs made apart from char's decks.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <nlohmann/json.hpp>
#include <sstream>

#include "char/capacitance.h"
#include "char/kit.h"
#include "char/leakage.h"
#include "char/options.h"
#include "char/library.h"
#include "char/run.h"
#include "char/states.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "libops/origin.h"
#include "sim/deck.h"
#include "sim/ngspice.h"
#include "spice/netlist.h"

#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using Catch::Matchers::ContainsSubstring;

namespace {

chr::CellSpec inv_spec() {
    chr::CellSpec c;
    c.name = "sky130_fd_sc_hd__inv_8";
    c.inputs = {"A"};
    c.outputs = {{"Y", "(!A)", ""}};
    c.pg_pins = {{"VGND", "primary_ground", "VGND", 0},
                 {"VNB", "pwell", "VNB", 0},
                 {"VPB", "nwell", "VPB", 1.8},
                 {"VPWR", "primary_power", "VPWR", 1.8}};
    return c;
}

std::string kit_spice() {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}

std::string model_lib() { return std::string(std::getenv("PDK_ROOT")) + "/sky130A/libs.tech/combined/sky130.lib.spice"; }

chr::DeckContext ctx125() {
    chr::DeckContext c;
    c.netlist_kind = "plain";
    c.netlist_path = "kit";
    c.netlist_sha256 = "0";
    c.model_lib = model_lib();
    c.corner = "tt";
    c.model_sha256 = sileak::testing::kit_models().tree().sha256;
    c.vdd = 1.8;
    c.temps = {125};
    return c;
}

// A synthetic ngspice output for the inv_8 deck: every solve with the given VPWR current.
std::string fake_output(const chr::LeakageDeck& deck, double i_vpwr, double i_vgnd) {
    std::string out;
    for (int s = 0; s < 2; ++s)
        for (const char* g : {"1e-18", "1e-15"}) {
            out += "@@op " + std::to_string(s) + " 125 " + g + "\n";
            for (auto& src : deck.sources) {
                double i = 0;
                if (src.name == "vvpwr_s0") i = i_vpwr;
                if (src.name == "vvgnd_s0") i = i_vgnd;
                std::ostringstream v;
                v << i;
                out += "i(" + src.name + ") = " + v.str() + "\n";
            }
            if (std::string(g) == "1e-18")  // the device vectors follow the gmin 1e-18 solve
                for (auto& d : deck.devices)
                    for (const char* q : {"igidl", "igisl", "vth", "ibd", "ibs"})
                        out += "@m.x1" + d.vector + "[" + q + "] = " + (std::string(q) == "vth" ? "0.5" : "0") + "\n";
            out += "@@end\n";
            if (std::string(g) == "1e-15") {  // the nudge solve: the same currents
                out += "@@nudge " + std::to_string(s) + " 125\n";
                for (auto& src : deck.sources)
                    out += "i(" + src.name + ") = " + (src.name == "vvpwr_s0" ? std::to_string(i_vpwr) : src.name == "vvgnd_s0" ? std::to_string(i_vgnd) : "0") + "\n";
                out += "@@end\n";
            }
        }
    return out;
}

using sileak::testing::printed;

}  // namespace

TEST_CASE("leakage: the deck has one source a stage and rail - one an input") {
    auto net = spice::read_cell(kit_spice(), "sky130_fd_sc_hd__inv_8");
    auto deck = chr::leakage_deck(inv_spec(), net, ctx125());
    CHECK(deck.stage_count == 1);
    CHECK(deck.text.find("alter vin_a dc=1.8") != std::string::npos);
    CHECK(deck.text.find("option gmin=1e-15") != std::string::npos);
    CHECK(deck.text.find("{{") == std::string::npos);
    std::vector<std::string> names;
    for (auto& s : deck.sources) names.push_back(s.name);
    CHECK(names == std::vector<std::string>{"vvgnd", "vvnb", "vvpb", "vvpwr", "vvgnd_s0", "vvnb_s0", "vvpb_s0",
                                            "vvpwr_s0", "vin_a"});
}

TEST_CASE("leakage: reading output; a negative total or an ngspice error or a missing solve fails") {
    auto net = spice::read_cell(kit_spice(), "sky130_fd_sc_hd__inv_8");
    auto cell = inv_spec();
    auto ctx = ctx125();
    auto deck = chr::leakage_deck(cell, net, ctx);

    auto good = chr::read_leakage(fake_output(deck, -1e-11, 1e-11), cell, deck, ctx);
    REQUIRE(good.ok);
    REQUIRE(good.states.size() == 2);
    CHECK(std::fabs(good.states[0].power - 1.8e-11) < 1e-20);  // 10 pA from 1.8 V

    auto neg = chr::read_leakage(fake_output(deck, 1e-11, -1e-11), cell, deck, ctx);
    CHECK_FALSE(neg.ok);
    CHECK_THAT(neg.error, ContainsSubstring("negative"));
    CHECK_THAT(neg.error, ContainsSubstring("!A"));

    auto err = chr::read_leakage(fake_output(deck, -1e-11, 1e-11) + "Error: singular matrix: check node y\n", cell,
                                 deck, ctx);
    CHECK_FALSE(err.ok);
    CHECK_THAT(err.error, ContainsSubstring("ngspice"));

    std::string cut = fake_output(deck, -1e-11, 1e-11);
    cut = cut.substr(0, cut.rfind("@@op"));
    auto missing = chr::read_leakage(cut, cell, deck, ctx);
    CHECK_FALSE(missing.ok);
    CHECK_THAT(missing.error, ContainsSubstring("no result"));
}

TEST_CASE("deck output: a subnormal value reads as printed - an overflowing or garbled one does not") {
    std::string name;
    double v = 0;
    REQUIRE(sim::parse_assignment("i(vh_vgnd_s1) = 6.214357693391e-320", name, v));
    CHECK(name == "i(vh_vgnd_s1)");
    CHECK(v > 6.2e-320);
    CHECK(v < 6.3e-320);
    REQUIRE(sim::parse_assignment("i(vh_vnb_s1) = -2.48599011018e-319", name, v));
    CHECK(v < 0);
    CHECK_FALSE(sim::parse_assignment("i(vvpwr) = 1e400", name, v));
    CHECK_FALSE(sim::parse_assignment("i(vvpwr) = 1.5e-1x", name, v));
    CHECK_FALSE(sim::parse_assignment("i(vvpwr) = ", name, v));
}

TEST_CASE("library: cell_leakage_power is the mean of the states (hand calculation) - in the kit's unit") {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    auto spec = chr::cell_from_kit(kit_lib, kit, "sky130_fd_sc_hd__nand3_1");
    CHECK(spec.inputs == std::vector<std::string>{"A", "B", "C"});
    CHECK(std::fabs(spec.area - 5.0048) < 1e-9);  // LEF SIZE 1.84 BY 2.72
    chr::LeakageResult lr;
    lr.ok = true;
    double hand = 0;
    for (unsigned s = 0; s < 8; ++s) {
        chr::StateResult st;
        st.state = s;
        st.temp = 85;
        st.power = (s + 1) * 1e-12 * (s == 7 ? 10 : 1);  // 1..7 pW and 80 pW
        hand += st.power;
        lr.states.push_back(st);
    }
    hand /= 8;  // (28 + 80) / 8 = 13.5 pW
    CHECK(std::fabs(hand - 13.5e-12) < 1e-21);
    chr::CapResult cr;
    cr.ok = true;
    // the written capacitance is char's own, not the mean of the written rise and fall
    for (auto p : {"A", "B", "C"}) cr.by_temp[85][p] = {2e-15, 2.2e-15, 2.05e-15};
    chr::CornerData cd;
    cd.corner = "tt_085C_1v80";
    cd.process = "tt";
    cd.temp = 85;
    cd.run = "test";
    cd.origin.netlist_kind = "plain";
    auto lib = chr::corner_library(kit_lib, "t__tt_085C_1v80", cd, {{spec, &lr, &cr, "plain"}});
    auto back = liberty::parse_string(liberty::write(lib), "written");
    auto* cell = back.group("cell", "sky130_fd_sc_hd__nand3_1");
    REQUIRE(cell);
    CHECK(std::fabs(liberty::number(cell->attr("cell_leakage_power")->values[0]) - 0.0135) < 1e-12);  // nW
    auto lps = cell->groups("leakage_power");
    REQUIRE(lps.size() == 8);
    CHECK(lps[0]->attr("when")->values[0].text == "!A&!B&!C");
    CHECK(std::fabs(liberty::number(lps[0]->attr("value")->values[0]) - 0.001) < 1e-12);
    CHECK(lps[7]->attr("when")->values[0].text == "A&B&C");
    CHECK(std::fabs(liberty::number(lps[7]->attr("value")->values[0]) - 0.08) < 1e-12);
    auto* pa = cell->group("pin", "A");
    REQUIRE(pa);
    CHECK(std::fabs(liberty::number(pa->attr("capacitance")->values[0]) - 0.00205) < 1e-12);  // pF
    CHECK(std::fabs(liberty::number(pa->attr("rise_capacitance")->values[0]) - 0.002) < 1e-12);
    CHECK(std::fabs(liberty::number(pa->attr("fall_capacitance")->values[0]) - 0.0022) < 1e-12);
    CHECK(back.group("operating_conditions", "tt_085C_1v80"));
    // the origin of each cell and the netlist kind of the library, as check reads them (DR18)
    const auto origin = libops::origin_of(*cell, "written");
    CHECK(origin.tool == "char");
    CHECK(origin.netlist_kind == "plain");
    CHECK(origin.temp == 85);
    CHECK(libops::netlist_kind_of(back, "written") == "plain");
    CHECK(liberty::write(back) == liberty::write(lib));
    CHECK(back == liberty::parse_string(liberty::write(back), "again"));
}

// The kit's units are read by liberty::library_unit_si (tests/unit/test_liberty_units.cpp).
TEST_CASE("kit: corner names in the kit's manner") {
    CHECK(chr::corner_name("tt", 25, 1.8) == "tt_025C_1v80");
    CHECK(chr::corner_name("tt", 150, 1.8) == "tt_150C_1v80");
    CHECK(chr::corner_name("ss", -40, 1.6) == "ss_n40C_1v60");
}

TEST_CASE("kit: nokit - an unknown cell - a missing netlist and a garbled Liberty fail clearly") {
    CHECK_THROWS_WITH(chr::resolve_kit("nokit"), ContainsSubstring("unknown kit 'nokit'"));
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    CHECK_THROWS_WITH(chr::cell_from_kit(kit_lib, kit, "sky130_fd_sc_hd__nand9_1"),
                      ContainsSubstring("unknown cell sky130_fd_sc_hd__nand9_1"));
    CHECK_THROWS_WITH(chr::lef_area(kit.lef, "sky130_fd_sc_hd__nand9_1"), ContainsSubstring("no MACRO"));

    chr::CharOptions o;
    o.cells = "nand3_1";
    o.netlist = "build/unit-tests/no-such-folder";
    o.out = "build/unit-tests/char-missing";
    o.no_cache = true;
    CHECK_THROWS_WITH(chr::run_char(o), ContainsSubstring("netlist not found"));
    o.netlist = kit.spice;
    o.cells = "nand9_1";
    CHECK_THROWS_WITH(chr::run_char(o), ContainsSubstring("unknown cell"));
    o.kit = "nokit";
    CHECK_THROWS_WITH(chr::run_char(o), ContainsSubstring("unknown kit 'nokit'"));

    fs::create_directories("build/unit-tests");
    std::ofstream("build/unit-tests/garbled.lib") << "library (x) {\n  cell (y) {\n    area : 1;\n";
    CHECK_THROWS_WITH(liberty::parse_file("build/unit-tests/garbled.lib"), ContainsSubstring("garbled.lib:"));
}

TEST_CASE("kit: the cells file with sixteen cells reads") {
    const std::vector<std::string> want{"inv_1",  "buf_1",   "nand2_1", "nor2_1",  "nand3_1",   "nor3_1",
                                        "and2_1", "or2_1",   "xor2_1",  "xnor2_1", "a21oi_1",   "o21ai_0",
                                        "mux2i_1", "a2111oi_0", "nor4_2", "inv_8"};
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    const auto given = chr::read_cell_list("cells/map.txt");
    REQUIRE(given.size() == want.size());
    std::vector<std::string> full;
    for (size_t i = 0; i < given.size(); ++i) {
        CHECK(given[i] == "sky130_fd_sc_hd__" + want[i]);
        full.push_back(kit.full_name(given[i]));
        const auto spec = chr::cell_from_kit(kit_lib, kit, full.back());
        CHECK(!spec.inputs.empty());
        CHECK(chr::lef_area(kit.lef, full.back()) > 0);
    }
    CHECK_NOTHROW(chr::check_distinct_cells(given, full));
}

TEST_CASE("kit: a cell of the sixteen missing from the kit fails naming it") {
    const auto given = chr::read_cell_list("tests/cases/cli/map_nokit.txt");
    REQUIRE(given.size() == 16);
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    std::vector<std::string> unknown;
    for (auto& c : given) {
        try {
            chr::cell_from_kit(kit_lib, kit, kit.full_name(c));
        } catch (const std::exception& e) {
            CHECK_THAT(e.what(), ContainsSubstring("unknown cell " + c));
            unknown.push_back(c);
        }
    }
    CHECK(unknown == std::vector<std::string>{"sky130_fd_sc_hd__nokit_1"});
}

TEST_CASE("capacitance: the largest rise, fall and capacitance are written apart - unequal values in both orders") {
    const auto small = chr::measured_cap(1e-15, 1.2e-15), large = chr::measured_cap(2e-15, 2.2e-15);
    for (auto order : {std::vector<chr::PinCap>{small, large}, std::vector<chr::PinCap>{large, small}}) {
        const size_t at = order[0].rise == large.rise ? 0 : 1;
        auto w = chr::largest_cap(order);
        CHECK(w.value.rise == 2e-15);
        CHECK(w.value.fall == 2.2e-15);
        CHECK(w.value.capacitance == large.capacitance);
        CHECK(w.rise_state == at);
        CHECK(w.fall_state == at);
        CHECK(w.capacitance_state == at);
    }
    // rise largest in one state, fall in the other: the capacitance is the larger mean, below the mean
    // of the written rise and fall
    const auto rises = chr::measured_cap(3e-15, 1e-15), falls = chr::measured_cap(1.5e-15, 2e-15);
    for (auto order : {std::vector<chr::PinCap>{rises, falls}, std::vector<chr::PinCap>{falls, rises}}) {
        auto w = chr::largest_cap(order);
        CHECK(w.value.rise == 3e-15);
        CHECK(w.value.fall == 2e-15);
        CHECK(w.value.capacitance == 2e-15);
        CHECK(order[w.rise_state].rise == 3e-15);
        CHECK(order[w.fall_state].fall == 2e-15);
        CHECK(w.capacitance_state == w.rise_state);
    }
    // a tie goes to the first state; no state is refused
    auto tie = chr::largest_cap({large, large});
    CHECK(tie.capacitance_state == 0);
    CHECK_THROWS(chr::largest_cap({}));
}

TEST_CASE("capacitance: an input's side states are those in which its edge moves the output") {
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    auto whens = [&](const std::string& cell) {
        std::map<std::string, std::vector<std::string>> m;
        for (auto& p : chr::capacitance_pins(chr::cell_from_kit(kit_lib, kit, "sky130_fd_sc_hd__" + cell)))
            m[p.pin] = p.whens;
        return m;
    };
    auto nand3 = whens("nand3_1");
    CHECK(nand3["A"] == std::vector<std::string>{"B&C"});
    CHECK(nand3["C"] == std::vector<std::string>{"A&B"});
    auto mux = whens("mux2i_1");
    CHECK(mux["A0"] == std::vector<std::string>{"!A1&!S", "A1&!S"});
    CHECK(mux["S"] == std::vector<std::string>{"!A0&A1", "A0&!A1"});
    CHECK(whens("inv_8")["A"] == std::vector<std::string>{""});

    // a pin that moves no output keeps the other inputs all low, and says so
    chr::CellSpec c = inv_spec();
    c.inputs = {"A", "B"};
    c.outputs = {{"Y", "(!A)", ""}};
    auto pins = chr::capacitance_pins(c);
    CHECK(pins[0].sensitized);
    CHECK(pins[0].whens == std::vector<std::string>{"!B", "B"});
    CHECK_FALSE(pins[1].sensitized);
    CHECK(pins[1].whens == std::vector<std::string>{"!A"});
}

TEST_CASE("capacitance: one deck holds an instance per pin and side state") {
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    auto spec = chr::cell_from_kit(kit_lib, kit, "sky130_fd_sc_hd__mux2i_1");
    auto net = spice::read_cell(kit.spice, spec.name);
    auto ctx = ctx125();
    ctx.temps = {25, 125};
    const std::string deck = chr::capacitance_deck(spec, net, ctx);
    std::istringstream is(deck);
    std::string line;
    std::vector<std::string> instances;
    size_t meas = 0;
    while (std::getline(is, line)) {
        if (line.rfind("x_", 0) == 0) instances.push_back(line.substr(0, line.find(' ')));
        if (line.rfind("meas tran qrise_", 0) == 0) ++meas;
    }
    // A0 and A1 at both levels of the other data input, S at both unequal data inputs
    CHECK(instances == std::vector<std::string>{"x_A0_0", "x_A0_1", "x_A1_0", "x_A1_1", "x_S_0", "x_S_1"});
    CHECK(meas == 12);  // each instance at each temperature
}

TEST_CASE("capacitance: a known 2 fF capacitor reads within 2 %") {
    auto net = spice::read_cell("tests/cases/netlists/cap2f.spice", "cap2f");
    chr::CellSpec c = inv_spec();
    c.name = "cap2f";
    c.outputs = {{"Y", "A", ""}};
    auto ctx = ctx125();
    ctx.temps = {25};
    auto deck = chr::capacitance_deck(c, net, ctx);
    auto run = sileak::testing::run_deck(deck, "build/unit-tests/cap2f");
    REQUIRE(run.exit_code == 0);
    auto r = chr::read_capacitance(run.out, c, ctx);
    INFO(r.error);
    REQUIRE(r.ok);
    auto pc = r.by_temp.at(25).at("A");
    CHECK(std::fabs(pc.rise / 2e-15 - 1) < 0.02);
    CHECK(std::fabs(pc.fall / 2e-15 - 1) < 0.02);
}

TEST_CASE("leakage: inv_8 !A at 125 C (plain) against a second deck written apart from char's within 0.5 %") {
    // the flow's temperatures, so char's decks are the flow's and come from its simulation cache
    chr::CharOptions o;
    o.cells = "inv_8";
    o.netlist = kit_spice();
    o.temps = {25, 85, 125};
    o.out = "build/unit-tests/char-inv8";
    o.cache = "build/simcache";
    o.workers = 2;
    REQUIRE(chr::run_char(o) == 0);
    std::ifstream in("build/unit-tests/char-inv8/char_results.json");
    auto j = nlohmann::json::parse(in);
    double p_char = -1;
    for (auto& s : j["cells"]["sky130_fd_sc_hd__inv_8"]["states"])
        if (s["when"] == "!A" && s["temp"] == 125.0) p_char = s["power_w"];
    REQUIRE(p_char > 0);

    // The second deck: the kit's SPICE included by path, the cell whole, no stage split.
    std::string deck = "* inv_8 !A at 125 C, written apart from char's decks\n"
                       ".lib " + model_lib() + " tt\n"
                       ".include " + kit_spice() + "\n"
                       ".option gmin=1e-18 abstol=1e-18\n"
                       ".temp 125\n"
                       "xdut a vss vsub vnw vdd y sky130_fd_sc_hd__inv_8\n"
                       "vdd vdd 0 1.8\nvnw vnw 0 1.8\nvss vss 0 0\nvsub vsub 0 0\nva a 0 0\n"
                       ".control\nop\nprint i(vdd) i(vnw) i(va)\n.endc\n.end\n";
    auto run = sim::run_ngspice(deck, "build/unit-tests/inv8-hand");
    REQUIRE(run.exit_code == 0);
    double i_vdd = printed(run.out, "i(vdd)"), i_vnw = printed(run.out, "i(vnw)");
    double p_hand = -1.8 * (i_vdd + i_vnw);  // the input sits at 0 V and delivers no power
    INFO("char " << p_char << " W, second deck " << p_hand << " W");
    CHECK(std::fabs(p_char / p_hand - 1) < 0.005);
}

TEST_CASE("char: a cell whose deck ngspice fails is left out - named - and char exits 1") {
    fs::path dir = "build/unit-tests/one_broken";
    fs::remove_all(dir);
    fs::create_directories(dir);
    fs::copy("tests/fixtures/netlists/one_broken/sky130_fd_sc_hd__nand3_1.spice", dir);
    fs::copy("tests/cases/netlists/one_broken/sky130_fd_sc_hd__inv_8.spice", dir);
    chr::CharOptions o;
    o.cells = "inv_8,nand3_1";
    o.netlist = dir.string();
    o.netlist_kind = "extracted";
    o.temps = {125};
    o.out = "build/unit-tests/char-one-broken";
    o.no_cache = true;
    fs::remove_all(o.out);
    REQUIRE(chr::run_char(o) == 1);
    // each netlist kind writes its own library name (issue 7, item 13)
    const std::string file = o.out + "/sileak_sky130_fd_sc_hd_extracted__tt_125C_1v80.lib";
    auto lib = liberty::parse_file(file);
    CHECK(lib.args.at(0).text == "sileak_sky130_fd_sc_hd_extracted__tt_125C_1v80");
    CHECK(lib.group("cell", "sky130_fd_sc_hd__nand3_1") != nullptr);
    CHECK(lib.group("cell", "sky130_fd_sc_hd__inv_8") == nullptr);
    // the failed cell is named with its reason in the library's header comment (item 7), and the device
    // model file is named there too (item 16)
    std::ifstream lf(file);
    std::string text((std::istreambuf_iterator<char>(lf)), {});
    CHECK_THAT(text, ContainsSubstring("/* Left out, failed in this run: sky130_fd_sc_hd__inv_8: "));
    CHECK_THAT(text, ContainsSubstring("/* Device models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt"));
    std::ifstream in(o.out + "/char_results.json");
    auto j = nlohmann::json::parse(in);
    REQUIRE(j["failed"].size() == 1);
    CHECK(j["failed"][0]["cell"] == "sky130_fd_sc_hd__inv_8");
    CHECK_THAT(j["failed"][0]["reason"].get<std::string>(), ContainsSubstring("ngspice"));
    CHECK(j["models"]["lib"] == "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice");
    CHECK(j["libraries"] == nlohmann::json::array({file}));
    CHECK(j["cells"]["sky130_fd_sc_hd__inv_8"]["ok"] == false);
    // the failed run's deck and output are kept outside --out, and the message names the folder (items 3, 14)
    const std::string err = j["cells"]["sky130_fd_sc_hd__inv_8"]["error"];
    // both of inv_8's decks (leakage, then capacitance) fail on the short nfet: two folders are kept
    auto kept_all = j["cells"]["sky130_fd_sc_hd__inv_8"]["kept_run_folders"];
    REQUIRE(kept_all.size() == 2);
    const std::string kept = kept_all[0];
    const fs::path root = fs::path(kept).parent_path();
    CHECK(fs::path(kept_all[1].get<std::string>()).parent_path() == root);
    CHECK_THAT(err, ContainsSubstring(kept));
    bool deck = fs::exists(fs::path(kept) / "deck.sp"), stderr_kept = fs::exists(fs::path(kept) / "stderr.txt");
    // with the derived device models the deck includes, so it runs there again by hand
    bool models = false;
    for (auto& e : fs::directory_iterator(kept)) models |= e.path().filename().string().rfind("models-", 0) == 0;
    // the message keeps ngspice's lines whole: the device and its model family are named in full
    bool named = err.find("could not find a valid modelname") != std::string::npos &&
                 err.find("msky130_fd_pr__nfet_01v8") != std::string::npos &&
                 err.find("nshort_model") != std::string::npos;
    fs::remove_all(root);  // before the checks, so a failing check leaves no run folder behind
    CHECK(deck);
    CHECK(stderr_kept);
    CHECK(models);
    CHECK(named);
    CHECK_FALSE(fs::exists(fs::path(o.out) / "run"));
}

TEST_CASE("capacitance: nand3_1 pin A (plain - 25 C) against a second deck written apart from char's within 1 %") {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    auto spec = chr::cell_from_kit(kit_lib, kit, "sky130_fd_sc_hd__nand3_1");
    auto net = spice::read_cell(kit.spice, spec.name);
    auto ctx = ctx125();
    ctx.temps = {25};
    auto run = sileak::testing::run_deck(chr::capacitance_deck(spec, net, ctx), "build/unit-tests/cap-nand3");
    REQUIRE(run.exit_code == 0);
    auto r = chr::read_capacitance(run.out, spec, ctx);
    INFO(r.error);
    REQUIRE(r.ok);
    auto a = r.by_temp.at(25).at("A");

    // The second deck: netlist-mode .tran and .meas, a slower 200 ps edge, the kit SPICE by path,
    // B and C high so that A sets Y; charge read from the A source over each whole edge and its settling.
    std::string deck = "* nand3_1 pin A charge over swing, written apart from char's decks\n"
                       ".lib " + model_lib() + " tt\n"
                       ".include " + kit_spice() + "\n"
                       ".temp 25\n"
                       "xdut a b c vss vss vdd vdd y sky130_fd_sc_hd__nand3_1\n"
                       "vdd vdd 0 1.8\nvss vss 0 0\nvb b 0 1.8\nvc c 0 1.8\n"
                       "va a 0 pwl(0 0 2n 0 2.2n 1.8 6n 1.8 6.2n 0)\n"
                       ".tran 2p 10n\n"
                       ".meas tran qup integ i(va) from=1n to=5n\n"
                       ".meas tran qdown integ i(va) from=5n to=10n\n"
                       ".end\n";
    auto hand = sim::run_ngspice(deck, "build/unit-tests/cap-nand3-hand");
    REQUIRE(hand.exit_code == 0);
    double qup = printed(hand.out, "qup"), qdown = printed(hand.out, "qdown");
    double rise = -qup / 1.8, fall = qdown / 1.8;
    INFO("char rise " << a.rise << " fall " << a.fall << "; second deck rise " << rise << " fall " << fall);
    CHECK(std::fabs(a.rise / rise - 1) < 0.01);
    CHECK(std::fabs(a.fall / fall - 1) < 0.01);
}

TEST_CASE("char: a cell whose one state fails leaves the other cells written - the cell named with the state") {
    fs::path dir = "build/unit-tests/one_state_fails";
    fs::remove_all(dir);
    fs::create_directories(dir);
    fs::copy("tests/fixtures/netlists/one_broken/sky130_fd_sc_hd__nand3_1.spice", dir);
    fs::copy("tests/cases/netlists/one_state_fails/sky130_fd_sc_hd__inv_8.spice", dir);
    chr::CharOptions o;
    o.cells = "inv_8,nand3_1";
    o.netlist = dir.string();
    o.netlist_kind = "extracted";
    o.temps = {25};
    o.out = "build/unit-tests/char-one-state-fails";
    o.no_cache = true;
    fs::remove_all(o.out);
    REQUIRE(chr::run_char(o) == 1);
    auto lib = liberty::parse_file(o.out + "/sileak_sky130_fd_sc_hd_extracted__tt_025C_1v80.lib");
    CHECK(lib.group("cell", "sky130_fd_sc_hd__nand3_1") != nullptr);
    CHECK(lib.group("cell", "sky130_fd_sc_hd__inv_8") == nullptr);
    std::ifstream in(o.out + "/char_results.json");
    auto j = nlohmann::json::parse(in);
    REQUIRE(j["failed"].size() == 1);
    CHECK(j["failed"][0]["cell"] == "sky130_fd_sc_hd__inv_8");
    CHECK_THAT(j["failed"][0]["reason"].get<std::string>(), ContainsSubstring("state !A at 25 C: negative total power"));
    // the state A of inv_8 passed its checks; only !A failed
    for (auto& st : j["cells"]["sky130_fd_sc_hd__inv_8"]["states"]) CHECK(st["ok"] == (st["when"] == "A"));
    for (auto& k : j["cells"]["sky130_fd_sc_hd__inv_8"]["kept_run_folders"]) fs::remove_all(fs::path(k.get<std::string>()).parent_path());
}

TEST_CASE("char: a library that would hold no cell is not written") {
    fs::path dir = "build/unit-tests/no_cell_passes";
    fs::remove_all(dir);
    fs::create_directories(dir);
    fs::copy("tests/cases/netlists/one_state_fails/sky130_fd_sc_hd__inv_8.spice", dir);
    chr::CharOptions o;
    o.cells = "inv_8";
    o.netlist = dir.string();
    o.netlist_kind = "extracted";
    o.temps = {25};
    o.out = "build/unit-tests/char-no-cell";
    o.no_cache = true;
    fs::remove_all(o.out);
    REQUIRE(chr::run_char(o) == 1);
    CHECK_FALSE(fs::exists(o.out + "/sileak_sky130_fd_sc_hd_extracted__tt_025C_1v80.lib"));
    std::ifstream in(o.out + "/char_results.json");
    auto j = nlohmann::json::parse(in);
    CHECK(j["failed"][0]["cell"] == "sky130_fd_sc_hd__inv_8");
    CHECK(j["libraries"].empty());
    for (auto& k : j["cells"]["sky130_fd_sc_hd__inv_8"]["kept_run_folders"]) fs::remove_all(fs::path(k.get<std::string>()).parent_path());
}
