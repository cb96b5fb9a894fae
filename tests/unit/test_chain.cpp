// sileak chain (R5; the reference paper's II.C, Figure 3; DR17): the counts it reads, the cell names it
// takes, the driver's input state for each level, the deck it writes and how it reads ngspice's output.
// The chains that simulate are tests/cli's "chain: " cases.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "chain/cells.h"
#include "chain/deck.h"
#include "chain/ranges.h"
#include "chain/run.h"
#include "char/kit.h"
#include "char/library.h"
#include "char/options.h"
#include "check/direct.h"
#include "liberty/reader.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double vdd = 1.8;

const chr::Kit& kit() {
    static const chr::Kit k = chr::resolve_kit("sky130hd");
    return k;
}

chr::CellSpec kit_cell(const std::string& name) {
    static const liberty::Group lib = liberty::parse_file(kit().header_liberty);
    return chr::cell_from_kit(lib, kit(), kit().full_name(name));
}

std::string refusal(const std::string& text, const std::string& option = "--fanout") {
    try {
        chain::parse_counts(text, option);
    } catch (const chr::InputError& e) {
        return e.what();
    }
    return "";
}

// A chain context on one netlist file, which holds both the DUT and the driver.
chain::ChainContext ctx_of(const std::string& file, const std::string& dut, const std::string& driver,
                           std::vector<double> temps = {125}) {
    chain::ChainContext c;
    c.netlist_kind = "extracted";
    c.files = {{fs::absolute(file).lexically_normal().string(), "0"}};
    c.model_lib = "MODELS";
    c.corner = "tt";
    c.model_sha256 = "0";
    c.vdd = vdd;
    c.temps = std::move(temps);
    c.dut_ports = check::subckt_ports(file, dut);
    c.driver_ports = check::subckt_ports(file, driver);
    return c;
}

// Lines of the deck that match `re` whole.
size_t count_of(const std::string& text, const std::regex& re) {
    std::istringstream is(text);
    std::string line;
    size_t n = 0;
    while (std::getline(is, line)) n += std::regex_match(line, re);
    return n;
}

// A fake ngspice stdout: for each solve key, every printed source at the current `cur` gives it.
template <class F>
std::string fake_output(const chain::ChainDeck& d, const std::vector<double>& temps, F cur) {
    std::ostringstream o;
    std::vector<std::string> all = d.grounded;
    all.insert(all.end(), d.into_dut.begin(), d.into_dut.end());
    all.insert(all.end(), d.out_of_dut.begin(), d.out_of_dut.end());
    for (unsigned s : d.states)
        for (double t : temps)
            for (int level = d.held ? 0 : -1; level < (d.held ? 2 : 0); ++level)
                for (const char* g : {"1e-18", "1e-15"}) {
                    o << "@@chain " << s << " " << t << " " << g << (level >= 0 ? " hold" + std::to_string(level) : "") << "\n";
                    for (auto& src : all) o << "i(" << src << ") = " << cur(src, s, level, std::string(g)) << "\n";
                    o << "@@end\n";
                }
    return o.str();
}

}  // namespace

TEST_CASE("chain: parse_counts - 1..5, 3, 1,2,5 and a mixed list read in ascending order") {
    CHECK(chain::parse_counts("1..5", "--fanout") == std::vector<int>{1, 2, 3, 4, 5});
    CHECK(chain::parse_counts("3", "--fanout") == std::vector<int>{3});
    CHECK(chain::parse_counts("1,2,5", "--fanout") == std::vector<int>{1, 2, 5});
    CHECK(chain::parse_counts("5,1", "--fanout") == std::vector<int>{1, 5});
    CHECK(chain::parse_counts("1..3,5", "--fanout") == std::vector<int>{1, 2, 3, 5});
    CHECK(chain::parse_counts(" 2 , 4 ", "--fanout") == std::vector<int>{2, 4});
    CHECK(chain::parse_counts("4..4", "--fanout") == std::vector<int>{4});
    // each limit itself is taken
    CHECK(chain::parse_counts("1", "--fanout") == std::vector<int>{1});
    CHECK(chain::parse_counts("32", "--fanout") == std::vector<int>{32});
    CHECK(chain::parse_counts("1..32", "--fanout").size() == 32);
}

TEST_CASE("chain: parse_counts - just past each limit, reversed, named twice and garbled ranges are refused") {
    // just past the lower limit (1) and the upper (32), alone and as a range's end
    CHECK_THAT(refusal("0"), ContainsSubstring("--fanout '0': 0 lies outside 1..32"));
    CHECK_THAT(refusal("0..5"), ContainsSubstring("0 lies outside 1..32"));
    CHECK_THAT(refusal("33", "--fanin-fanout"), ContainsSubstring("--fanin-fanout '33': 33 lies outside 1..32"));
    CHECK_THAT(refusal("1..33"), ContainsSubstring("33 lies outside 1..32"));
    CHECK_THAT(refusal("5..1"), ContainsSubstring("the range 5..1 is reversed"));
    CHECK_THAT(refusal("2..1"), ContainsSubstring("reversed"));
    CHECK_THAT(refusal("2,2"), ContainsSubstring("2 is named twice"));
    CHECK_THAT(refusal("1..3,2"), ContainsSubstring("2 is named twice"));
    for (const char* bad : {"abc", "1.5", "-1", "+1", "1e1", "0x2", "1,,2", "1,", ",1", "1...5", "..5", "1..", "1..2..3",
                            "1 2", "3k", "1-5", "one"}) {
        INFO("--fanout '" << bad << "'");
        CHECK_THAT(refusal(bad), ContainsSubstring("is not a count"));
    }
    CHECK_THAT(refusal(""), ContainsSubstring("--fanout names no count"));
    CHECK_THAT(refusal("  "), ContainsSubstring("--fanout names no count"));
}

TEST_CASE("chain: resolve_cell_name - a family without a drive strength means its drive 1, and says so") {
    auto inv = chain::resolve_cell_name(kit(), "inv");
    CHECK(inv.full == "sky130_fd_sc_hd__inv_1");
    CHECK_THAT(inv.note, ContainsSubstring("inv is a family without a drive strength, so its drive 1: sky130_fd_sc_hd__inv_1"));
    CHECK(chain::resolve_cell_name(kit(), "sky130_fd_sc_hd__inv").full == "sky130_fd_sc_hd__inv_1");
    CHECK(chain::resolve_cell_name(kit(), "nand3").full == "sky130_fd_sc_hd__nand3_1");
    // a drive given is kept, with no note
    for (const char* given : {"inv_1", "nand3_1", "a2111oi_0", "sky130_fd_sc_hd__ebufn_2"}) {
        INFO(given);
        auto c = chain::resolve_cell_name(kit(), given);
        CHECK(c.note.empty());
        CHECK(c.full == kit().full_name(given));
    }
    CHECK_THROWS_AS(chain::resolve_cell_name(kit(), "sky130_fd_sc_hs__inv_1"), chr::KitError);
}

TEST_CASE("chain: driver_state - the driver's inputs give the level, tied where the cell allows") {
    // inv: A high gives 0, A low gives 1
    CHECK(chain::driver_state(kit_cell("inv_1"), false) == 1);
    CHECK(chain::driver_state(kit_cell("inv_1"), true) == 0);
    // nand3: every input high gives 0, every input low gives 1 (tied, before 001 which also gives 1)
    CHECK(chain::driver_state(kit_cell("nand3_1"), false) == 7);
    CHECK(chain::driver_state(kit_cell("nand3_1"), true) == 0);
    // ebufn_2 (A, TE_B): enabled only with TE_B low; Z = A
    auto eb = kit_cell("ebufn_2");
    REQUIRE(eb.inputs == std::vector<std::string>{"A", "TE_B"});
    CHECK(chain::driver_state(eb, false) == 0);  // !A&!TE_B
    CHECK(chain::driver_state(eb, true) == 2);   // A&!TE_B
    CHECK(chain::driver_output(eb).name == "Z");
}

TEST_CASE("chain: chain_deck - nand3_1 k 3, m 2: the DUT's own pg sources, one driver per input, k-1 loads each, m on the output") {
    const std::string file = "tests/cases/check/resistors/sky130_fd_sc_hd__nand3_1.spice";
    auto dut = kit_cell("nand3_1");
    auto ctx = ctx_of(file, dut.name, dut.name, {25, 125});
    std::vector<unsigned> states{0, 1, 2, 3, 4, 5, 6, 7};
    auto d = chain::chain_deck(dut, dut, 3, 2, false, states, ctx);
    const auto dir = sileak::testing::fresh("chain-deck-nand3");
    std::ofstream(dir + "/chain.sp") << d.text;  // for reading by eye
    // 1 DUT + 3 drivers + 3 x (k - 1) driver loads + m fanout loads
    CHECK(d.cells == 1 + 3 + 3 * 2 + 2);
    CHECK(count_of(d.text, std::regex("x[a-z0-9_]+ [^\n]* sky130_fd_sc_hd__nand3_1")) == 12);
    // the DUT alone sits on the dut_* supply nets, its sources are vdut_*, and they are what is summed
    CHECK(count_of(d.text, std::regex("xdut [^\n]* dut_vpwr [^\n]*")) == 1);
    CHECK(count_of(d.text, std::regex(".* dut_vpwr .*")) == 2);  // its source and the DUT, no other cell
    REQUIRE(d.dut_pg.size() == 4);
    for (auto& [src, v] : d.dut_pg) {
        CHECK(src.rfind("vdut_", 0) == 0);
        CHECK(d.text.find("\n" + src + " ") != std::string::npos);
    }
    // an ammeter on each input of the DUT and on its output; no holder for a cell without a three-state output
    CHECK(d.into_dut == std::vector<std::string>{"vam_in0", "vam_in1", "vam_in2"});
    CHECK(d.out_of_dut == std::vector<std::string>{"vam_out0"});
    CHECK(d.holder.empty());
    CHECK(d.text.find("vhold") == std::string::npos);
    // the netlist included as it is, from the run folder under a plain name, every state at both
    // temperatures and both gmin values
    CHECK(d.text.find(".include netlist1.spice\n") != std::string::npos);
    REQUIRE(d.files.size() == 1);
    CHECK(d.files[0].name == "netlist1.spice");
    CHECK(d.text.find(ctx.files[0].first) == std::string::npos);
    CHECK(count_of(d.text, std::regex("echo @@chain .*")) == 8 * 2 * 2);
    CHECK(count_of(d.text, std::regex("op")) == 8 * 2 * 2);
    // every solve at gmin 1e-18 before any at 1e-15: ngspice 45's source stepping leaves its gmin on the
    // diagonal for the ops after it
    CHECK(d.text.rfind("echo @@chain 7 125 1e-18") < d.text.find("echo @@chain 0 25 1e-15"));
    CHECK(count_of(d.text, std::regex("option gmin=1e-15")) == 8 * 2);
    // nand3 as driver: 111 gives 0, 000 gives 1; the drivers' inputs are set per state
    CHECK(d.driver_for_level == std::vector<unsigned>{7, 0});
    CHECK(d.text.find("alter vdrv0_in0 dc=1.8") != std::string::npos);
    // the fanout loads take the DUT's output by their first input, the driver loads by the driven input
    CHECK(count_of(d.text, std::regex("xfo0_[12] fan0 st1 st2 .*")) == 2);
    CHECK(count_of(d.text, std::regex("xld1_[12] st0 drv1_out st2 .*")) == 2);
    CHECK_THAT(d.text, ContainsSubstring("* sileak chain deck: sky130_fd_sc_hd__nand3_1 driven by sky130_fd_sc_hd__nand3_1, fanin-fanout k = 3, fanout m = 2, 12 cells"));
}

TEST_CASE("chain: chain_deck - k 1 and m 1 on inv_1: no driver loads, one fanout load, no state sources") {
    const std::string file = "tests/cases/chain/zero_load/sky130_fd_sc_hd__inv_1.spice";
    auto dut = kit_cell("inv_1");
    auto d = chain::chain_deck(dut, dut, 1, 1, false, {0, 1}, ctx_of(file, dut.name, dut.name));
    CHECK(d.cells == 3);
    CHECK(d.text.find("xld") == std::string::npos);
    CHECK(d.text.find("vst") == std::string::npos);
    CHECK(count_of(d.text, std::regex("xfo0_1 .*")) == 1);
    // inv as driver: A high gives 0 (DUT state !A), A low gives 1 (DUT state A)
    CHECK(d.driver_for_level == std::vector<unsigned>{1, 0});
}

TEST_CASE("chain: chain_deck - a disabled ebufn_2 is held (DR17): the holder on the DUT's output net, its loads see it") {
    const std::string file = "tests/cases/netlists/three_state_1g/sky130_fd_sc_hd__ebufn_2.spice";
    auto dut = kit_cell("ebufn_2");
    auto ctx = ctx_of(file, dut.name, dut.name);
    auto held = chain::chain_deck(dut, dut, 2, 3, true, {1, 3}, ctx);
    CHECK(held.held);
    CHECK(held.held_output == "Z");
    CHECK(held.holder == "vhold");
    CHECK(held.text.find("\nvhold fan0 0 dc 0\n") != std::string::npos);
    // the fanout loads' first input (A) is the held net
    CHECK(count_of(held.text, std::regex("xfo0_[123] fan0 .*")) == 3);
    // each state's holder levels, once in the gmin 1e-18 pass and once in the 1e-15 pass
    CHECK(count_of(held.text, std::regex("alter vhold dc=0")) == 4);
    CHECK(count_of(held.text, std::regex("alter vhold dc=1.8")) == 4);
    CHECK(count_of(held.text, std::regex("echo @@chain [13] 125 1e-1[58] hold[01]")) == 2 * 2 * 2);
    // the enabled states' deck has no holder
    auto free = chain::chain_deck(dut, dut, 2, 3, false, {0, 2}, ctx);
    CHECK(free.text.find("vhold") == std::string::npos);
    CHECK_THROWS_WITH(chain::chain_deck(kit_cell("inv_1"), kit_cell("inv_1"), 1, 1, true, {0},
                                        ctx_of("tests/cases/chain/zero_load/sky130_fd_sc_hd__inv_1.spice",
                                               "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_1")),
                      ContainsSubstring("has no three-state output to hold"));
}

TEST_CASE("chain: chain_deck - a netlist whose ports are not the cell's pins is refused") {
    // nand3_1's subckt under inv_1's name would have the wrong ports; the resistor nand3_1 file lacks inv_1
    auto inv = kit_cell("inv_1");
    auto nand = kit_cell("nand3_1");
    auto ctx = ctx_of("tests/cases/check/resistors/sky130_fd_sc_hd__nand3_1.spice", nand.name, nand.name);
    CHECK_THROWS_WITH(chain::chain_deck(inv, nand, 1, 1, false, {0}, ctx), ContainsSubstring("has no port Y") ||
                                                                           ContainsSubstring("ports, the cell"));
}

TEST_CASE("chain: read_chain - the DUT's power is its own pg sources' (and the holder's), the op checks judge it") {
    const std::string file = "tests/cases/netlists/three_state_1g/sky130_fd_sc_hd__ebufn_2.spice";
    auto dut = kit_cell("ebufn_2");
    auto ctx = ctx_of(file, dut.name, dut.name);
    // enabled: VPWR delivers 10 pA, the other cells' VPWR 1 nA; the DUT's VGND takes the 10 pA back
    auto d = chain::chain_deck(dut, dut, 1, 1, false, {0, 2}, ctx);
    auto cur = [](const std::string& src, unsigned, int, const std::string&) -> double {
        if (src == "vdut_vpwr") return -10e-12;
        if (src == "vdut_vgnd") return 10e-12;
        if (src == "voth_vpwr") return -1e-9;
        if (src == "voth_vgnd") return 1e-9;
        return 0;
    };
    auto r = chain::read_chain(fake_output(d, ctx.temps, cur), dut, d, ctx);
    REQUIRE(r.ok);
    REQUIRE(r.points.size() == 2);
    CHECK(std::fabs(r.points[0].power - 18e-12) < 1e-24);  // 1.8 V x 10 pA, the others' 1.8 nW not counted
    CHECK(r.points[0].verdict.ok);
    // disabled, held: the holder at vdd delivers 5 pA into the DUT's output, counted as the DUT's
    auto h = chain::chain_deck(dut, dut, 1, 1, true, {1, 3}, ctx);
    auto cur_h = [](const std::string& src, unsigned, int level, const std::string&) -> double {
        if (src == "vdut_vpwr") return -10e-12;
        if (src == "vhold") return level ? -5e-12 : 0.0;
        if (src == "vdut_vgnd") return level ? 15e-12 : 10e-12;
        if (src == "vam_out0") return level ? -5e-12 : 0.0;  // out of the DUT: negative, the holder feeds it
        return 0;
    };
    auto rh = chain::read_chain(fake_output(h, ctx.temps, cur_h), dut, h, ctx);
    REQUIRE(rh.ok);
    REQUIRE(rh.points[0].levels.size() == 2);
    CHECK(std::fabs(rh.points[0].levels[0].power - 18e-12) < 1e-24);
    CHECK(std::fabs(rh.points[0].levels[1].power - 27e-12) < 1e-24);  // 18 pW + 1.8 V x 5 pA
    CHECK(rh.points[0].compared_level == 1);
    CHECK(std::fabs(rh.points[0].power - 27e-12) < 1e-24);
    CHECK(std::fabs(rh.points[0].levels[1].holder_power - 9e-12) < 1e-24);
    // gmin-dependent beyond max(1 % of P, 0.2 pA x vdd): the point fails, naming state, temperature and holder
    auto cur_g = [&](const std::string& src, unsigned s, int level, const std::string& g) -> double {
        double c = cur_h(src, s, level, g);
        return src == "vdut_vpwr" && g == "1e-15" && s == 3 && level == 0 ? c - 1e-12 : c;
    };
    auto rg = chain::read_chain(fake_output(h, ctx.temps, cur_g), dut, h, ctx);
    CHECK_FALSE(rg.ok);
    CHECK_THAT(rg.error, ContainsSubstring("state A&TE_B at 125 C with Z held at 0 V: gmin-dependent"));
    // KCL off at the DUT's pins: 1 pA into the DUT that no source gives back
    auto cur_k = [&](const std::string& src, unsigned s, int level, const std::string& g) -> double {
        return src == "vam_in0" ? 1e-12 : cur(src, s, level, g);
    };
    auto rk = chain::read_chain(fake_output(d, ctx.temps, cur_k), dut, d, ctx);
    CHECK_FALSE(rk.ok);
    CHECK_THAT(rk.error, ContainsSubstring("at the DUT's pins: KCL over all sources off by"));
    // KCL off over every source to ground
    auto cur_a = [&](const std::string& src, unsigned s, int level, const std::string& g) -> double {
        return src == "voth_vgnd" ? 2e-9 : cur(src, s, level, g);
    };
    CHECK_THAT(chain::read_chain(fake_output(d, ctx.temps, cur_a), dut, d, ctx).error, ContainsSubstring("KCL over all sources off by"));
    // a negative power fails
    auto cur_n = [&](const std::string& src, unsigned s, int level, const std::string& g) -> double {
        return src == "vdut_vpwr" ? 10e-12 : src == "vdut_vgnd" ? -10e-12 : cur(src, s, level, g);
    };
    CHECK_THAT(chain::read_chain(fake_output(d, ctx.temps, cur_n), dut, d, ctx).error, ContainsSubstring("negative total power"));
    // a missing solve, and an ngspice error line, fail
    CHECK_THAT(chain::read_chain("@@chain 0 125 1e-18\ni(vdut_vpwr) = 0\n@@end\n", dut, d, ctx).error,
               ContainsSubstring("no current for"));
    CHECK_THAT(chain::read_chain("", dut, d, ctx).error, ContainsSubstring("state !A&!TE_B at 125 C: no result for solve 0 125 1e-18"));
    CHECK_THAT(chain::read_chain("Error: no such vector\n", dut, d, ctx).error, ContainsSubstring("ngspice: Error"));
}

TEST_CASE("chain: state_tolerance - P1's bound, max(5 % of P, 20 pA x vdd)") {
    CHECK(chain::state_tolerance(3.24e-12, vdd) == 20e-12 * vdd);
    CHECK(chain::state_tolerance(1000e-12, vdd) == 0.05 * 1000e-12);
}

namespace {

// A fake ngspice stdout for a grid deck: each solve prints every chain's sources.
template <class F>
std::string fake_grid_output(const chain::GridDeck& g, const std::vector<double>& temps, F cur) {
    const chain::ChainDeck& first = g.chains.at(0);
    std::ostringstream o;
    for (unsigned s : first.states)
        for (double t : temps)
            for (int level = g.held ? 0 : -1; level < (g.held ? 2 : 0); ++level)
                for (const char* gmin : {"1e-18", "1e-15"}) {
                    o << "@@chain " << s << " " << t << " " << gmin << (level >= 0 ? " hold" + std::to_string(level) : "") << "\n";
                    for (auto& d : g.chains) {
                        std::vector<std::string> all = d.grounded;
                        all.insert(all.end(), d.into_dut.begin(), d.into_dut.end());
                        all.insert(all.end(), d.out_of_dut.begin(), d.out_of_dut.end());
                        for (auto& src : all) o << "i(" << src << ") = " << cur(src, s, level, std::string(gmin)) << "\n";
                    }
                    o << "@@end\n";
                }
    return o.str();
}

std::vector<std::string> words_of(const std::string& line) {
    std::istringstream is(line);
    std::vector<std::string> w;
    for (std::string x; is >> x;) w.push_back(x);
    return w;
}

bool ends_with(const std::string& s, const std::string& tail) {
    return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

const std::vector<std::pair<int, int>> two_by_two = {{1, 1}, {1, 2}, {2, 1}, {2, 2}};

}  // namespace

TEST_CASE("chain: grid_deck - inv_1 with k and m in {1, 2}: four chains on their own nets and sources, one op a solve") {
    const std::string file = "tests/cases/chain/zero_load/sky130_fd_sc_hd__inv_1.spice";
    auto inv = kit_cell("inv_1");
    auto ctx = ctx_of(file, inv.name, inv.name, {25, 125});
    auto g = chain::grid_deck(inv, inv, two_by_two, false, {0, 1}, ctx);
    std::ofstream(sileak::testing::fresh("chain-grid-inv") + "/chain.sp") << g.text;  // for reading by eye
    REQUIRE(g.chains.size() == 4);
    const std::vector<std::string> tags = {"_k1m1", "_k1m2", "_k2m1", "_k2m2"};
    for (size_t c = 0; c < 4; ++c) {
        INFO(tags[c]);
        CHECK(g.chains[c].tag == tags[c]);
        CHECK(g.chains[c].k == two_by_two[c].first);
        CHECK(g.chains[c].m == two_by_two[c].second);
        REQUIRE(g.chains[c].dut_pg.size() == 4);
        for (auto& [src, v] : g.chains[c].dut_pg) CHECK(ends_with(src, tags[c]));
        for (auto& src : g.chains[c].grounded) CHECK(ends_with(src, tags[c]));
        CHECK(g.chains[c].into_dut == std::vector<std::string>{"vam_in0" + tags[c]});
        CHECK(g.chains[c].out_of_dut == std::vector<std::string>{"vam_out0" + tags[c]});
    }
    // 1 DUT, 1 driver, k - 1 driver loads and m fanout loads a chain
    CHECK(g.chains[0].cells == 3);
    CHECK(g.chains[3].cells == 5);
    CHECK(g.cells == 3 + 4 + 4 + 5);
    // every instance and source sits on nets of its own chain, ground alone shared
    std::istringstream is(g.text);
    size_t instances = 0, sources = 0;
    for (std::string line; std::getline(is, line);) {
        if (line.empty() || (line[0] != 'x' && line[0] != 'v')) continue;
        const auto w = words_of(line);
        std::string tag;
        for (auto& t : tags)
            if (ends_with(w[0], t)) tag = t;
        INFO(line);
        REQUIRE(!tag.empty());
        const size_t nets = line[0] == 'x' ? w.size() - 2 : 2;
        for (size_t i = 1; i <= nets; ++i) CHECK((w[i] == "0" || ends_with(w[i], tag)));
        (line[0] == 'x' ? instances : sources) += 1;
    }
    CHECK(instances == 16);
    CHECK(sources == 4 * (4 + 4 + 1 + 1 + 1));  // vdut_*, voth_*, the driver's input, two ammeters
    // one op a state, temperature and gmin for all four chains, each printing every chain's sources
    CHECK(count_of(g.text, std::regex("op")) == 2 * 2 * 2);
    CHECK(count_of(g.text, std::regex("echo @@chain .*")) == 2 * 2 * 2);
    CHECK(count_of(g.text, std::regex("print .*i\\(vdut_vpwr_k2m2\\).*")) == 2 * 2 * 2);
    CHECK(count_of(g.text, std::regex("print .*i\\(vdut_vpwr_k1m1\\).*")) == 2 * 2 * 2);
    // every solve at gmin 1e-18 before any at 1e-15
    CHECK(g.text.rfind("echo @@chain 1 125 1e-18") < g.text.find("echo @@chain 0 25 1e-15"));
    // each chain's driver set for each state: inv drives 0 with A high
    CHECK(count_of(g.text, std::regex("alter vdrv0_in0_k2m1 dc=1.8")) == 2);
    CHECK(count_of(g.text, std::regex("alter vdrv0_in0_k2m1 dc=0")) == 2);
    CHECK_THAT(g.text, ContainsSubstring("* sileak chain deck: sky130_fd_sc_hd__inv_1 driven by sky130_fd_sc_hd__inv_1, 4 chains of fanin-fanout k and fanout m, 16 cells,"));
    CHECK_THAT(g.text, ContainsSubstring("(k, m): 1 1, 1 2, 2 1, 2 2."));
    CHECK(g.files.size() == 1);
}

TEST_CASE("chain: grid_deck - a grid of one chain tags no name and is chain_deck's deck; bad counts are refused") {
    const std::string file = "tests/cases/chain/zero_load/sky130_fd_sc_hd__inv_1.spice";
    auto inv = kit_cell("inv_1");
    auto ctx = ctx_of(file, inv.name, inv.name);
    auto g = chain::grid_deck(inv, inv, {{2, 3}}, false, {0, 1}, ctx);
    REQUIRE(g.chains.size() == 1);
    CHECK(g.chains[0].tag.empty());
    CHECK(g.text == chain::chain_deck(inv, inv, 2, 3, false, {0, 1}, ctx).text);
    CHECK_THROWS_WITH(chain::grid_deck(inv, inv, {{1, 2}, {2, 1}, {1, 2}}, false, {0, 1}, ctx),
                      ContainsSubstring("(k, m) = (1, 2) named twice"));
    CHECK_THROWS_WITH(chain::grid_deck(inv, inv, {}, false, {0, 1}, ctx), ContainsSubstring("no (k, m) to solve"));
    CHECK_THROWS_WITH(chain::grid_deck(inv, inv, {{1, 1}, {0, 1}}, false, {0, 1}, ctx),
                      ContainsSubstring("k and m must be at least 1"));
    CHECK_THROWS_WITH(chain::grid_deck(inv, inv, {{1, 1}, {1, 0}}, false, {0, 1}, ctx),
                      ContainsSubstring("k and m must be at least 1"));
}

TEST_CASE("chain: grid_deck - ebufn_2 held in two chains (DR17): a holder each, set at both levels in every solve") {
    const std::string file = "tests/cases/netlists/three_state_1g/sky130_fd_sc_hd__ebufn_2.spice";
    auto dut = kit_cell("ebufn_2");
    auto ctx = ctx_of(file, dut.name, dut.name);
    auto g = chain::grid_deck(dut, dut, {{1, 1}, {2, 3}}, true, {1, 3}, ctx);
    REQUIRE(g.chains.size() == 2);
    CHECK(g.held);
    CHECK(g.chains[0].holder == "vhold_k1m1");
    CHECK(g.chains[1].holder == "vhold_k2m3");
    CHECK(g.text.find("\nvhold_k1m1 fan0_k1m1 0 dc 0\n") != std::string::npos);
    CHECK(g.text.find("\nvhold_k2m3 fan0_k2m3 0 dc 0\n") != std::string::npos);
    for (const char* h : {"vhold_k1m1", "vhold_k2m3"}) {
        INFO(h);
        CHECK(count_of(g.text, std::regex(std::string("alter ") + h + " dc=0")) == 2 * 2);
        CHECK(count_of(g.text, std::regex(std::string("alter ") + h + " dc=1.8")) == 2 * 2);
    }
    // two states x one temperature x two holder levels x two gmin values, for both chains at once
    CHECK(count_of(g.text, std::regex("op")) == 2 * 2 * 2);
    // the held chains' fanout loads take the held net
    CHECK(count_of(g.text, std::regex("xfo0_[123]_k2m3 fan0_k2m3 .*")) == 3);
}

TEST_CASE("chain: read_grid - each chain's power from its own sources, and its op checks on them alone") {
    const std::string file = "tests/cases/chain/zero_load/sky130_fd_sc_hd__inv_1.spice";
    auto inv = kit_cell("inv_1");
    auto ctx = ctx_of(file, inv.name, inv.name);
    auto g = chain::grid_deck(inv, inv, two_by_two, false, {0, 1}, ctx);
    // chain c's DUT draws 10 + c pA from VPWR, returned at VGND; the drivers and loads 1 nA
    auto chain_of = [&](const std::string& src) {
        for (size_t c = 0; c < g.chains.size(); ++c)
            if (ends_with(src, g.chains[c].tag)) return static_cast<double>(c);
        return -1.0;
    };
    auto cur = [&](const std::string& src, unsigned, int, const std::string&) -> double {
        const double c = chain_of(src), dut = (10 + c) * 1e-12;
        if (src.rfind("vdut_vpwr", 0) == 0) return -dut;
        if (src.rfind("vdut_vgnd", 0) == 0) return dut;
        if (src.rfind("voth_vpwr", 0) == 0) return -1e-9;
        if (src.rfind("voth_vgnd", 0) == 0) return 1e-9;
        return 0;
    };
    auto r = chain::read_grid(fake_grid_output(g, ctx.temps, cur), inv, g, ctx);
    REQUIRE(r.size() == 4);
    for (size_t c = 0; c < 4; ++c) {
        INFO(g.chains[c].tag);
        REQUIRE(r[c].ok);
        REQUIRE(r[c].points.size() == 2);
        CHECK(std::fabs(r[c].points[0].power - vdd * (10 + c) * 1e-12) < 1e-24);
        CHECK(std::fabs(r[c].points[0].kcl) < 1e-24);
    }
    // KCL off in chain k 2, m 1 alone: it fails, the others pass
    auto cur_k = [&](const std::string& src, unsigned s, int level, const std::string& gm) -> double {
        return src == "voth_vgnd_k2m1" ? 2e-9 : cur(src, s, level, gm);
    };
    auto rk = chain::read_grid(fake_grid_output(g, ctx.temps, cur_k), inv, g, ctx);
    CHECK(rk[0].ok);
    CHECK(rk[1].ok);
    CHECK_FALSE(rk[2].ok);
    CHECK_THAT(rk[2].error, ContainsSubstring("sky130_fd_sc_hd__inv_1 (extracted, chain k 2, m 1) state !A at 125 C: KCL over all sources off by"));
    CHECK(rk[3].ok);
    // gmin-dependent in chain k 1, m 2 alone, just past max(1 % of P, 0.2 pA x vdd) = 0.36 pW
    auto cur_g = [&](const std::string& src, unsigned s, int level, const std::string& gm) -> double {
        const double c = cur(src, s, level, gm);
        return src == "vdut_vpwr_k1m2" && gm == "1e-15" ? c - 0.201e-12 : c;
    };
    auto rg = chain::read_grid(fake_grid_output(g, ctx.temps, cur_g), inv, g, ctx);
    CHECK(rg[0].ok);
    CHECK_FALSE(rg[1].ok);
    CHECK_THAT(rg[1].error, ContainsSubstring("chain k 1, m 2) state !A at 125 C: gmin-dependent"));
    CHECK(rg[2].ok);
    CHECK(rg[3].ok);
    // just within the bound it passes
    auto cur_w = [&](const std::string& src, unsigned s, int level, const std::string& gm) -> double {
        const double c = cur(src, s, level, gm);
        return src == "vdut_vpwr_k1m2" && gm == "1e-15" ? c - 0.199e-12 : c;
    };
    CHECK(chain::read_grid(fake_grid_output(g, ctx.temps, cur_w), inv, g, ctx)[1].ok);
    // a negative total in chain k 2, m 2 alone
    auto cur_n = [&](const std::string& src, unsigned s, int level, const std::string& gm) -> double {
        if (src == "vdut_vpwr_k2m2") return 13e-12;
        if (src == "vdut_vgnd_k2m2") return -13e-12;
        return cur(src, s, level, gm);
    };
    auto rn = chain::read_grid(fake_grid_output(g, ctx.temps, cur_n), inv, g, ctx);
    CHECK(rn[0].ok);
    CHECK_THAT(rn[3].error, ContainsSubstring("chain k 2, m 2) state !A at 125 C: negative total power"));
    // a source of one chain missing from the output fails that chain
    std::string cut = fake_grid_output(g, ctx.temps, cur);
    cut = std::regex_replace(cut, std::regex("i\\(vam_out0_k1m2\\) = [^\n]*\n"), "");
    auto rc = chain::read_grid(cut, inv, g, ctx);
    CHECK(rc[0].ok);
    CHECK_THAT(rc[1].error, ContainsSubstring("no current for vam_out0_k1m2"));
    CHECK(rc[2].ok);
    // an ngspice error, a missing solve and a solve printed twice fail every chain, each naming itself
    for (auto& bad : {std::string("Error: no such vector\n"), std::string(""), cut + cut}) {
        auto rb = chain::read_grid(bad, inv, g, ctx);
        REQUIRE(rb.size() == 4);
        for (size_t c = 0; c < 4; ++c) {
            CHECK_FALSE(rb[c].ok);
            CHECK_THAT(rb[c].error, ContainsSubstring("chain k " + std::to_string(g.chains[c].k) + ", m " +
                                                      std::to_string(g.chains[c].m) + ")"));
        }
    }
}

TEST_CASE("chain: deck_groups - chains fill a deck up to the budget, one transistor past it starts the next") {
    const std::vector<std::pair<int, int>> counts = {{1, 1}, {1, 2}, {2, 1}, {2, 2}};
    using Groups = std::vector<std::vector<std::pair<int, int>>>;
    // exactly at the budget stays together
    CHECK(chain::deck_groups(counts, {30, 34, 20, 44}, 64) == Groups{{{1, 1}, {1, 2}}, {{2, 1}, {2, 2}}});
    // one device below it splits
    CHECK(chain::deck_groups(counts, {30, 34, 20, 44}, 63) == Groups{{{1, 1}}, {{1, 2}, {2, 1}}, {{2, 2}}});
    // a chain above the budget has a deck of its own, before and after others
    CHECK(chain::deck_groups(counts, {100, 10, 70, 10}, 64) == Groups{{{1, 1}}, {{1, 2}}, {{2, 1}}, {{2, 2}}});
    CHECK(chain::deck_groups(counts, {10, 10, 10, 10}, 64) == Groups{counts});
    CHECK(chain::deck_groups({}, {}, 64).empty());
    CHECK_THROWS_WITH(chain::deck_groups(counts, {1, 2, 3}, 64), ContainsSubstring("a size for every (k, m)"));
}

TEST_CASE("chain: chain_transistors - the DUT and its copies, and one driver an input") {
    auto inv = kit_cell("inv_1");
    auto nand = kit_cell("nand3_1");
    // inv k 1, m 1: DUT and one fanout load of 2 transistors, one driver of 2
    CHECK(chain::chain_transistors(inv, 2, 2, 1, 1) == 2 * 2 + 2);
    // nand3 k 3, m 2: 1 + 3 x 2 + 2 copies of 6 transistors, three drivers of 6
    CHECK(chain::chain_transistors(nand, 6, 6, 3, 2) == 9 * 6 + 3 * 6);
    // a driver of another size
    CHECK(chain::chain_transistors(nand, 6, 2, 1, 1) == 2 * 6 + 3 * 2);
    // the budget: inv_1's 2 x 2 grid (2 transistors a cell) fits one deck; nand3_1's two smallest chains
    // (6 a cell) do not
    size_t inv_grid = 0;
    for (auto [k, m] : two_by_two) inv_grid += chain::chain_transistors(inv, 2, 2, k, m);
    CHECK(inv_grid <= chain::kDeckTransistors);
    CHECK(chain::chain_transistors(nand, 6, 6, 1, 1) + chain::chain_transistors(nand, 6, 6, 1, 2) > chain::kDeckTransistors);
}
