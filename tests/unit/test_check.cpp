// `sileak check --spice` (R6; architecture, section 5, "Check decks" and "Tri-state leakage"; DR3, DR16,
// DR18): the two bounds, one state compared, the worst state, the left-out rows of the list of unmet
// figures, and the direct deck on resistor netlists whose leakage is a hand calculation.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <limits>

#include "char/kit.h"
#include "char/library.h"
#include "check/bound.h"
#include "check/direct.h"
#include "liberty/reader.h"
#include "libops/origin.h"
#include "sim/hash.h"
#include "sim/ngspice.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using check::Writer;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double vdd = 1.8;

// A list of unmet figures written into DIR/NAME (each test case its own DIR: ctest runs them in parallel).
std::string pending(const std::string& dir, const std::string& name, const std::string& text) {
    std::string path = dir + "/" + name;
    std::ofstream(path) << text;
    return path;
}

std::string message_of(const std::string& file) {
    try {
        check::read_left_out(file);
    } catch (const std::exception& e) {
        return e.what();
    }
    return "";
}

chr::CellSpec kit_cell(const std::string& name) {
    auto kit = chr::resolve_kit("sky130hd");
    auto lib = liberty::parse_file(kit.header_liberty);
    return chr::cell_from_kit(lib, kit, kit.full_name(name));
}

check::DirectContext direct_ctx(const std::string& netlist_file, std::vector<double> temps) {
    check::DirectContext c;
    c.netlist_kind = "extracted";
    c.netlist_file = fs::absolute(netlist_file).lexically_normal().string();
    c.model_lib = std::string(std::getenv("PDK_ROOT")) + "/sky130A/libs.tech/combined/sky130.lib.spice";
    c.corner = "tt";
    c.model_sha256 = sileak::testing::kit_models().tree().sha256;
    c.vdd = vdd;
    c.temps = std::move(temps);
    return c;
}

}  // namespace

TEST_CASE("check: bound_w - char's max(1 % of P, 0.2 pA x vdd), scale's max(5 % of P, 20 pA x vdd)") {
    // Floors: 0.2 pA x 1.8 V = 0.36 pW and 20 pA x 1.8 V = 36 pW. The percentage takes over at 36 pW for
    // char and at 720 pW for scale: just under each the floor holds, just over it the percentage.
    CHECK(check::bound_w(Writer::Char, 3.24e-12, vdd) == 0.2e-12 * vdd);
    CHECK(check::bound_w(Writer::Char, 0.99 * 36e-12, vdd) == 0.2e-12 * vdd);
    CHECK(check::bound_w(Writer::Char, 1.01 * 36e-12, vdd) == 0.01 * 1.01 * 36e-12);
    CHECK(check::bound_w(Writer::Char, 5673.24e-12, vdd) == 0.01 * 5673.24e-12);
    CHECK(check::bound_w(Writer::Scale, 3.24e-12, vdd) == 20e-12 * vdd);
    CHECK(check::bound_w(Writer::Scale, 0.99 * 720e-12, vdd) == 20e-12 * vdd);
    CHECK(check::bound_w(Writer::Scale, 1.01 * 720e-12, vdd) == 0.05 * 1.01 * 720e-12);
    CHECK(check::bound_w(Writer::Scale, 5673.24e-12, vdd) == 0.05 * 5673.24e-12);
    // a negative direct value is held to the bound of its size
    CHECK(check::bound_w(Writer::Char, -5673.24e-12, vdd) == 0.01 * 5673.24e-12);
    // the floor follows vdd
    CHECK(check::bound_w(Writer::Char, 0, 1.2) == 0.2e-12 * 1.2);
}

TEST_CASE("check: compare_state - 0.99 of the bound passes, 1.01 fails, above and below, each side of each bound") {
    struct Case { Writer w; double p; };
    // a state of large P (the percentage side) and one of small P (the floor side), for each writer
    for (auto c : {Case{Writer::Char, 5673.24e-12}, Case{Writer::Char, 3.24e-12}, Case{Writer::Scale, 5673.24e-12},
                   Case{Writer::Scale, 3.24e-12}}) {
        const double b = check::bound_w(c.w, c.p, vdd);
        for (int sign : {+1, -1}) {
            INFO("writer " << (c.w == Writer::Char ? "char" : "scale") << ", direct " << c.p << " W, sign " << sign);
            auto in = check::compare_state("A&B&C", c.p + sign * 0.99 * b, c.p, c.w, vdd);
            auto past = check::compare_state("A&B&C", c.p + sign * 1.01 * b, c.p, c.w, vdd);
            CHECK(in.ok());
            CHECK(std::fabs(in.ratio - 0.99) < 1e-9);
            CHECK(in.bound_w == b);
            CHECK(std::fabs(in.error_w - 0.99 * b) < 1e-9 * b);
            CHECK_FALSE(past.ok());
            CHECK(std::fabs(past.ratio - 1.01) < 1e-9);
        }
    }
    // exactly equal: no error
    auto same = check::compare_state("!A", 1e-12, 1e-12, Writer::Char, vdd);
    CHECK(same.ok());
    CHECK(same.ratio == 0);
    // a value that is not finite is a miss, never a pass
    auto nan = check::compare_state("!A", std::numeric_limits<double>::quiet_NaN(), 1e-12, Writer::Char, vdd);
    CHECK_FALSE(nan.ok());
}

TEST_CASE("check: worst_state - unequal ratios in both orders, a tie to the first, none gives -1") {
    auto row = [](const char* when, double ratio) {
        check::StateRow r;
        r.when = when;
        r.ratio = ratio;
        return r;
    };
    CHECK(check::worst_state({row("!A", 0.3), row("A", 0.7)}) == 1);
    CHECK(check::worst_state({row("A", 0.7), row("!A", 0.3)}) == 0);
    CHECK(check::worst_state({row("!A&!B", 0.1), row("!A&B", 1.01), row("A&!B", 0.99), row("A&B", 0.2)}) == 1);
    CHECK(check::worst_state({row("!A&!B", 0.2), row("!A&B", 0.99), row("A&!B", 1.01), row("A&B", 0.1)}) == 2);
    CHECK(check::worst_state({row("!A", 0.5), row("A", 0.5)}) == 0);
    CHECK(check::worst_state({row("!A", 2.0), row("A", std::numeric_limits<double>::infinity())}) == 1);
    CHECK(check::worst_state({}) == -1);
}

TEST_CASE("check: writer_of - the header comment names char or scale, neither or both is refused") {
    auto lib = [](const std::string& comment) {
        return liberty::parse_string("library (x) {\n/* " + comment + " */\n}\n", "case");
    };
    CHECK(check::writer_of(lib("Leakage written by sileak char from ngspice runs"), "case") == Writer::Char);
    CHECK(check::writer_of(lib("Leakage written by sileak scale from the fitted laws"), "case") == Writer::Scale);
    CHECK_THROWS_WITH(check::writer_of(lib("written by hand"), "case.lib"),
                      ContainsSubstring("case.lib: its header comment does not say whether"));
    CHECK_THROWS(check::writer_of(lib("written by sileak char; written by sileak scale"), "case"));
}

TEST_CASE("check: origin_of - each cell's origin comment reads back as written, char and scale") {
    libops::Origin by_char{"char", "plain", 85, "", {}};
    libops::Origin by_scale{"scale", "extracted", 150, "build/lib/extracted, a/leakage_model.json", {25, 85, 125}};
    CHECK(libops::origin_comment(by_char) == "/* origin: sileak char; plain netlist; ngspice runs at 85 C */");
    CHECK(libops::origin_comment(by_scale) ==
          "/* origin: sileak scale; extracted netlist; model build/lib/extracted, a/leakage_model.json, fitted at 25, "
          "85, 125 C; written at 150 C */");
    auto cell = [](const std::string& comments) {
        auto lib = liberty::parse_string("library (x) {\ncell (c) {\n" + comments + "area : 1;\n}\n}\n", "case.lib");
        return lib.group("cell", "c")->clone();
    };
    auto back = libops::origin_of(cell(libops::origin_comment(by_scale) + "\n/* a note */\n"), "case.lib");
    CHECK(back.tool == "scale");
    CHECK(back.netlist_kind == "extracted");
    CHECK(back.temp == 150);
    CHECK(back.model == by_scale.model);
    CHECK(back.fitted == by_scale.fitted);
    back = libops::origin_of(cell("/* a note */\n" + libops::origin_comment(by_char) + "\n"), "case.lib");
    CHECK(back.tool == "char");
    CHECK(back.netlist_kind == "plain");
    CHECK(back.temp == 85);
    CHECK(libops::origin_of(cell("/* origin: sileak char; plain netlist; ngspice runs at -40 C */\n"), "f").temp == -40);
}

TEST_CASE("check: origin_of - a cell without one, with two, or with one that does not read is refused") {
    auto origin_error = [](const std::string& comments) -> std::string {
        auto lib = liberty::parse_string("library (x) {\ncell (c) {\n" + comments + "area : 1;\n}\n}\n", "case.lib");
        try {
            libops::origin_of(*lib.group("cell", "c"), "case.lib");
        } catch (const std::exception& e) {
            return e.what();
        }
        return "";
    };
    const std::string good = "/* origin: sileak char; plain netlist; ngspice runs at 25 C */\n";
    CHECK_THAT(origin_error("/* netlist: plain */\n"), ContainsSubstring("case.lib:2: cell c has no origin comment"));
    CHECK_THAT(origin_error(good + good), ContainsSubstring("case.lib:4: cell c has a second origin comment"));
    CHECK_THAT(origin_error("/* origin: sileak chain; plain netlist; ngspice runs at 25 C */\n"),
               ContainsSubstring("case.lib:3: cell c: its origin comment does not read"));
    CHECK_THAT(origin_error("/* origin: sileak char; nokit netlist; ngspice runs at 25 C */\n"),
               ContainsSubstring("does not read"));
    CHECK_THAT(origin_error("/* origin: sileak char; plain netlist; ngspice runs at C */\n"),
               ContainsSubstring("does not read"));
    CHECK_THAT(origin_error("/* origin: sileak scale; plain netlist; written at 150 C */\n"),
               ContainsSubstring("does not read"));
    CHECK(origin_error(good).empty());
}

TEST_CASE("check: netlist_kind_of - the header names plain or extracted once; none, two or another is refused") {
    auto kind = [](const std::string& comments) -> std::string {
        auto lib = liberty::parse_string("library (x) {\n" + comments + "}\n", "case.lib");
        try {
            return libops::netlist_kind_of(lib, "case.lib");
        } catch (const std::exception& e) {
            return std::string("refused: ") + e.what();
        }
    };
    CHECK(kind(libops::netlist_kind_comment("plain") + "\n") == "plain");
    CHECK(kind("/* written */\n" + libops::netlist_kind_comment("extracted") + "\n") == "extracted");
    CHECK_THAT(kind("/* written */\n"), ContainsSubstring("refused: case.lib: its header comment names no netlist kind"));
    CHECK_THAT(kind("/* Netlist kind: nokit */\n"), ContainsSubstring("refused: case.lib:2: the header's netlist kind does not read"));
    CHECK_THAT(kind("/* Netlist kind: plain */\n/* Netlist kind: plain */\n"),
               ContainsSubstring("refused: case.lib:3: a second netlist kind"));
    CHECK(libops::kind_in_name("sileak_sky130_fd_sc_hd_plain") == "plain");
    CHECK(libops::kind_in_name("sileak_sky130_fd_sc_hd_extracted") == "extracted");
    CHECK(libops::kind_in_name("sileak_sky130_fd_sc_hd") == "");
    CHECK(libops::kind_in_name("_plain") == "");
}

TEST_CASE("check: read_left_out - a row gives kind, cell, a measured error and its temperature (DR16)") {
    const auto dir = sileak::testing::fresh("check-pending-good");
    auto rows = check::read_left_out(pending(dir, "good",
        "# the list of unmet figures\n"
        "sileak:scale  R4 scale not built yet\n"
        "sileak:left-out:extracted:nand3_1  P1: 7.2 % off direct at 150 C\n"
        "sileak:left-out:plain:sky130_fd_sc_hd__mux2i_1\tscale misses by 41 pW at 150.5 C\n"
        "sileak:left-out:plain:inv_8  1.2x its bound at -40 C\n"));
    REQUIRE(rows.size() == 3);
    CHECK(rows[0].kind == "extracted");
    CHECK(rows[0].cell == "nand3_1");
    CHECK(rows[0].reason == "P1: 7.2 % off direct at 150 C");
    CHECK(rows[0].line == 3);
    CHECK(rows[1].kind == "plain");
    CHECK(rows[1].cell == "sky130_fd_sc_hd__mux2i_1");
    CHECK(rows[1].line == 4);
    CHECK(rows[2].cell == "inv_8");
    // a file with no left-out row gives none
    CHECK(check::read_left_out(pending(dir, "none", "sileak:scale  R4 scale not built yet\n")).empty());
}

TEST_CASE("check: read_left_out - rows without a number, a temperature or a reason, or with a bad key, are refused") {
    const auto dir = sileak::testing::fresh("check-pending-bad");
    CHECK_THAT(message_of(pending(dir, "no_number", "x\nsileak:left-out:extracted:nand3_1  P1 misses at 150 C\n")),
               ContainsSubstring("no_number:2: the row for nand3_1 gives no measured error (DR16)"));
    // a temperature alone is no measured error
    CHECK_THAT(message_of(pending(dir, "temp_only", "sileak:left-out:extracted:nand3_1  at 150 C\n")),
               ContainsSubstring("gives no measured error"));
    CHECK_THAT(message_of(pending(dir, "no_temp", "sileak:left-out:extracted:nand3_1  P1: 7.2 % off direct\n")),
               ContainsSubstring("no_temp:1: the row for nand3_1 gives no temperature (at N C) (DR16)"));
    CHECK_THAT(message_of(pending(dir, "no_reason", "sileak:left-out:extracted:nand3_1\n")),
               ContainsSubstring("gives no measured error"));
    // blanks after the key and nothing else: no reason, refused by name (before: std::out_of_range from substr)
    CHECK_THAT(message_of(pending(dir, "blanks", "sileak:left-out:extracted:nand3_1   \n")),
               ContainsSubstring("blanks:1: the row for nand3_1 gives no measured error"));
    CHECK_THAT(message_of(pending(dir, "no_kind", "sileak:left-out:nand3_1  7.2 % at 150 C\n")),
               ContainsSubstring("key is sileak:left-out:KIND:CELL"));
    CHECK_THAT(message_of(pending(dir, "three_parts", "sileak:left-out:plain:nand3_1:x  7.2 % at 150 C\n")),
               ContainsSubstring("key is sileak:left-out:KIND:CELL"));
    CHECK_THAT(message_of(pending(dir, "bad_kind", "sileak:left-out:magic:nand3_1  7.2 % at 150 C\n")),
               ContainsSubstring("netlist kind 'magic' is neither plain nor extracted"));
    CHECK_THAT(message_of(dir + "/no such file"),
               ContainsSubstring("cannot read the list of unmet figures"));
}

TEST_CASE("check: state_of_when - one input state, or -1") {
    const std::vector<std::string> abc = {"A", "B", "C"};
    CHECK(check::state_of_when("!A&!B&!C", abc) == 0);
    CHECK(check::state_of_when("A&!B&C", abc) == 5);
    CHECK(check::state_of_when("C&B&A", abc) == 7);
    CHECK(check::state_of_when("A", abc) == -1);        // true in four states
    CHECK(check::state_of_when("A&!A", abc) == -1);     // true in none
    CHECK(check::state_of_when("A&B&C&D", abc) == -1);  // D is no input
}

TEST_CASE("check: subckt_ports - continuation lines, any case, a missing or twice-defined cell refused") {
    auto dir = sileak::testing::fresh("check-ports");
    std::ofstream(dir + "/cells.spice") << "* cases\n"
                                           ".SUBCKT sky130_fd_sc_hd__nand3_1 A B C\n+ VGND VNB VPB\n+ VPWR Y w=1\n"
                                           "R0 VPWR VGND 1e12\n.ends\n"
                                           ".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\nR0 A Y 1\n.ends\n"
                                           ".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\nR0 A Y 2\n.ends\n";
    CHECK(check::subckt_ports(dir + "/cells.spice", "SKY130_FD_SC_HD__NAND3_1") ==
          std::vector<std::string>{"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"});
    CHECK_THROWS_WITH(check::subckt_ports(dir + "/cells.spice", "sky130_fd_sc_hd__inv_8"), ContainsSubstring("twice"));
    CHECK_THROWS_WITH(check::subckt_ports(dir + "/cells.spice", "sky130_fd_sc_hd__nor4_2"),
                      ContainsSubstring("has no subckt sky130_fd_sc_hd__nor4_2"));
    CHECK_THROWS_WITH(check::subckt_ports(dir + "/none.spice", "sky130_fd_sc_hd__nor4_2"),
                      ContainsSubstring("cannot read netlist"));
}

TEST_CASE("check: direct deck on nand3_1 of resistors - every state V^2/R summed within 0.1 %, at 25 and 150 C") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto cell = kit_cell("nand3_1");
    auto c = direct_ctx("tests/cases/check/resistors/sky130_fd_sc_hd__nand3_1.spice", {25, 150});
    auto deck = check::direct_deck(cell, c);
    CHECK(deck.held_output.empty());
    auto run = sileak::testing::run_deck(deck.text, sileak::testing::fresh("check-direct-nand3"), deck.files);
    REQUIRE(run.exit_code == 0);
    auto r = check::read_direct(run.out, cell, deck, c);
    INFO(r.error);
    REQUIRE(r.ok);
    REQUIRE(r.states.size() == 16);
    for (auto& st : r.states) {
        // VPWR-VGND 1 TOhm; A, B, C (A most significant) to VGND through 1, 2 and 4 GOhm
        const bool a = st.state & 4, b = st.state & 2, cc = st.state & 1;
        const double hand = vdd * vdd * (1 / 1e12 + a / 1e9 + b / 2e9 + cc / 4e9);
        INFO("state " << st.state << " at " << st.temp << " C: " << st.power << " W, hand " << hand);
        CHECK(std::fabs(st.power / hand - 1) < 0.001);
        CHECK(st.held_power.empty());
    }
}

TEST_CASE("check: direct deck counts the holder - ebufn_2 with Z to VGND through 1 GOhm, held at vdd, V^2/R within 0.1 %") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto cell = kit_cell("ebufn_2");
    auto c = direct_ctx("tests/cases/netlists/three_state_1g/sky130_fd_sc_hd__ebufn_2.spice", {25});
    auto deck = check::direct_deck(cell, c);
    REQUIRE(deck.held_output == "Z");
    CHECK(deck.held == std::vector<bool>{false, true, false, true});  // TE_B high: the driver off
    auto run = sileak::testing::run_deck(deck.text, sileak::testing::fresh("check-direct-ebufn2"), deck.files);
    REQUIRE(run.exit_code == 0);
    auto r = check::read_direct(run.out, cell, deck, c);
    INFO(r.error);
    REQUIRE(r.ok);
    const double hand = vdd * vdd / 1e9;
    for (auto& st : r.states) {
        INFO("state " << st.state << ": " << st.power << " W");
        if (deck.held[st.state]) {
            REQUIRE(st.held_power.size() == 2);
            CHECK(std::fabs(st.held_power[0]) <= 0.2e-12 * vdd);     // Z held at 0 V: nothing flows
            CHECK(std::fabs(st.held_power[1] / hand - 1) < 0.001);  // held at vdd: the holder feeds R
            CHECK(st.power == st.held_power[1]);                    // the larger is compared
        } else {
            CHECK(st.held_power.empty());
            CHECK(std::fabs(st.power) <= 0.2e-12 * vdd);  // Z unloaded and undriven
        }
    }
}

TEST_CASE("check: the direct deck of one netlist in two folders is one text, naming the file and its SHA-256 only") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    const std::string from = "tests/cases/check/resistors/sky130_fd_sc_hd__nand3_1.spice";
    const std::string dir = sileak::testing::fresh("check-deck-two-folders");
    fs::create_directories(dir + "/a");
    fs::create_directories(dir + "/b/deeper");
    fs::copy_file(from, dir + "/a/sky130_fd_sc_hd__nand3_1.spice");
    fs::copy_file(from, dir + "/b/deeper/sky130_fd_sc_hd__nand3_1.spice");
    auto cell = kit_cell("nand3_1");
    auto a = check::direct_deck(cell, direct_ctx(dir + "/a/sky130_fd_sc_hd__nand3_1.spice", {25}));
    auto b = check::direct_deck(cell, direct_ctx(dir + "/b/deeper/sky130_fd_sc_hd__nand3_1.spice", {25}));
    CHECK(a.text == b.text);
    CHECK_THAT(a.text, !ContainsSubstring(dir));
    CHECK_THAT(a.text, ContainsSubstring("* netlist sky130_fd_sc_hd__nand3_1.spice sha256 " + sim::sha256_file(from)));
    CHECK_THAT(a.text, ContainsSubstring("\n.include netlist.spice\n"));
    REQUIRE(a.files.size() == 1);
    CHECK(a.files[0].name == "netlist.spice");
    std::ifstream in(from, std::ios::binary);
    const std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    CHECK(*a.files[0].text == text);

    // a changed netlist is another deck
    std::ofstream(dir + "/b/deeper/sky130_fd_sc_hd__nand3_1.spice", std::ios::app) << "* changed\n";
    CHECK(check::direct_deck(cell, direct_ctx(dir + "/b/deeper/sky130_fd_sc_hd__nand3_1.spice", {25})).text != a.text);
}

TEST_CASE("check: direct_deck refuses a netlist whose subckt lacks a pin of the cell") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto dir = sileak::testing::fresh("check-ports-deck");
    std::ofstream(dir + "/n.spice") << ".subckt sky130_fd_sc_hd__nand3_1 A B VGND VNB VPB VPWR Y\n.ends\n";
    std::ofstream(dir + "/extra.spice") << ".subckt sky130_fd_sc_hd__nand3_1 A B C D VGND VNB VPB VPWR Y\n.ends\n";
    auto cell = kit_cell("nand3_1");
    CHECK_THROWS_WITH(check::direct_deck(cell, direct_ctx(dir + "/n.spice", {25})),
                      ContainsSubstring("subckt sky130_fd_sc_hd__nand3_1 has no port C"));
    CHECK_THROWS_WITH(check::direct_deck(cell, direct_ctx(dir + "/extra.spice", {25})),
                      ContainsSubstring("has 9 ports, the cell 8 pins"));
}
