// The whole-netlist deck of `estimate --spice` and N1's bound (architecture, section 1, N1; section 5,
// "Design estimate (N1)"; fact 13).
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <limits>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>

#include "char/deck_common.h"
#include "char/judge.h"
#include "char/kit.h"
#include "char/library.h"
#include "design/whole_netlist.h"
#include "liberty/expr.h"
#include "liberty/reader.h"
#include "liberty/units.h"
#include "libops/cell_values.h"
#include "sim/ngspice.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using Catch::Matchers::ContainsSubstring;

namespace {

constexpr double vdd = 1.8;
const std::string cases = "tests/cases/design";
const std::string map_lib_25 = "build/lib/map_plain/sileak_sky130_fd_sc_hd_map_plain__tt_025C_1v80.lib";
const std::string map_lib_125 = "build/lib/map_plain/sileak_sky130_fd_sc_hd_map_plain__tt_125C_1v80.lib";
const std::string map_extracted_125 = "build/lib/map_extracted/sileak_sky130_fd_sc_hd_map_extracted__tt_125C_1v80.lib";

// resistor cells of tests/cases/design/cells.spice
chr::CellSpec resistor_cell(const std::string& name, std::vector<std::string> inputs) {
    chr::CellSpec c;
    c.name = name;
    c.inputs = std::move(inputs);
    c.outputs = {{"Y", "", ""}};
    c.pg_pins = {{"VPWR", "primary_power", "VPWR", vdd}, {"VGND", "primary_ground", "VGND", 0}};
    return c;
}

std::map<std::string, chr::CellSpec> resistor_cells() {
    return {{"inv_r", resistor_cell("inv_r", {"A"})}, {"nand_r", resistor_cell("nand_r", {"A", "B"})}};
}

// a drives u1 (inv_r), which drives u2 (nand_r) with b; u2's Y is the output
design::MappedDesign resistor_design() {
    design::MappedDesign d;
    d.name = "pair";
    d.inputs = {"a", "b"};
    d.outputs = {"y"};
    d.instances = {{"u1", "inv_r", {{"A", "a"}, {"Y", "w"}}}, {"u2", "nand_r", {{"A", "w"}, {"B", "b"}, {"Y", "y"}}}};
    return d;
}

design::WholeContext resistor_ctx(std::vector<double> temps) {
    design::WholeContext c;
    c.netlist_kind = "plain";
    c.netlist = cases + "/cells.spice";
    c.model_lib = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";
    c.corner = "tt";
    c.model_sha256 = std::string(64, '0');
    c.vdd = vdd;
    c.temps = std::move(temps);
    return c;
}

std::string what_throws(const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception& e) {
        return e.what();
    }
    return "";
}

// An ngspice stdout as the deck prints it: per solve KEY, the currents of CURRENT(key); the clock and
// memory lines after.
struct Synthetic {
    std::string out;
    void solve(const std::string& key, const std::map<std::string, double>& currents, double clock) {
        std::ostringstream s;
        s.precision(12);
        s << "@@design " << key << "\n";
        for (auto& [name, i] : currents) s << "i(" << name << ") = " << i << "\n";
        s << "@@end\n@@clock " << key << "\nTotal elapsed time (seconds) = " << clock << " \n";
        out += s.str();
    }
};

// Every solve of DECK with the rails delivering P (W) and the sources' sum off by KCL (A); gmin 1e-15
// delivers P + DP.
std::string synthetic_run(const design::WholeDeck& deck, double p, double kcl, double dp = 0) {
    Synthetic s;
    s.out = "@@clock load\nTotal elapsed time (seconds) = 1.250 \n";
    double clock = 1.25;
    for (double g : {chr::kGminLow, chr::kGminHigh})
        for (size_t v = 0; v < deck.vectors.size(); ++v)
            for (double t : deck.temps) {
                const double power = g == chr::kGminLow ? p : p + dp;
                std::map<std::string, double> i;
                for (auto& src : deck.sources) i[src.name] = 0;
                i["vpg_vpwr"] = -power / vdd;
                i["vpg_vgnd"] = power / vdd + kcl;
                clock += 0.5;
                s.solve(std::to_string(v) + " " + chr::num(t) + " " + chr::num(g), i, clock);
            }
    s.out += "@@memory\nTotal DRAM available = 24103.855 MB.\nMaximum ngspice program size =  388.719 MB.\n";
    return s.out;
}

// A minimal reading of Yosys' JSON netlist, apart from the estimate's own: the top module's instances
// with their connections as bit numbers, its ports, and the constants "0" and "1".
design::MappedDesign read_yosys(const std::string& file) {
    std::ifstream in(file);
    REQUIRE(in.good());
    const auto js = nlohmann::json::parse(in);
    const nlohmann::json* top = nullptr;
    std::string top_name;
    for (auto& [name, m] : js.at("modules").items())
        if (m.contains("attributes") && m["attributes"].contains("top")) top = &m, top_name = name;
    REQUIRE(top);
    design::MappedDesign d;
    d.name = top_name;
    auto net = [&](const nlohmann::json& bit) -> std::string {
        if (bit.is_string()) {
            const std::string c = bit.get<std::string>();
            REQUIRE((c == "0" || c == "1"));
            d.constants["const" + c] = c == "1";
            return "const" + c;
        }
        return "b" + std::to_string(bit.get<long>());
    };
    for (auto& [name, p] : top->at("ports").items()) {
        REQUIRE(p.at("bits").size() == 1);
        (p.at("direction") == "input" ? d.inputs : d.outputs).push_back(net(p.at("bits")[0]));
    }
    for (auto& [name, c] : top->at("cells").items()) {
        design::MappedInstance i{name, c.at("type").get<std::string>(), {}};
        for (auto& [pin, bits] : c.at("connections").items()) {
            REQUIRE(bits.size() == 1);
            i.pins[pin] = net(bits[0]);
        }
        d.instances.push_back(i);
    }
    return d;
}

// Maps tests/fixtures/iscas85/CIRCUIT.v onto the plain 25 C map library that the flow wrote.
design::MappedDesign mapped(const std::string& circuit) {
    for (auto& lib : {map_lib_25, map_lib_125})
        if (!fs::exists(lib)) FAIL("no " << lib << ": the flow (scripts/flow.sh) writes the map library");
    const std::string out = testing::fresh("design_whole/" + circuit) + "/" + circuit;
    const std::string cmd = "TMPDIR=/tmp bash yosys/map_design.sh tests/fixtures/iscas85/" + circuit + ".v " + map_lib_25 +
                            " " + out + " > " + out + ".said 2>&1";
    REQUIRE(std::system(cmd.c_str()) == 0);
    return read_yosys(out + ".json");
}

// The sum of char's per-state values over the design's instances at VECTOR, read from LIB: each output
// from the Liberty function strings, each instance's one leakage_power whose `when` holds.
double char_sum(const design::MappedDesign& d, const std::vector<bool>& vector, const std::string& lib_file) {
    const liberty::Group lib = liberty::parse_file(lib_file);
    const double unit = liberty::library_unit_si(lib, "leakage_power_unit", lib_file);
    std::map<std::string, bool> value = d.constants;
    for (size_t i = 0; i < d.inputs.size(); ++i) value[d.inputs[i]] = vector[i];
    auto cell_of = [&](const std::string& name) {
        const liberty::Group* c = lib.group("cell", name);
        REQUIRE(c);
        return c;
    };
    // outputs until nothing changes
    for (bool changed = true; changed;) {
        changed = false;
        for (auto& inst : d.instances) {
            const liberty::Group* c = cell_of(inst.cell);
            std::map<std::string, bool> in;
            bool ready = true;
            for (auto* pin : c->groups("pin")) {
                const std::string name = pin->args.at(0).text;
                if (pin->attr("direction")->values.at(0).text != "input") continue;
                auto v = value.find(inst.pins.at(name));
                if (v == value.end()) ready = false;
                else in[name] = v->second;
            }
            if (!ready) continue;
            for (auto* pin : c->groups("pin")) {
                const std::string name = pin->args.at(0).text;
                if (pin->attr("direction")->values.at(0).text != "output" || !inst.pins.count(name)) continue;
                if (value.count(inst.pins.at(name))) continue;
                value[inst.pins.at(name)] = liberty::eval(liberty::parse_expr(pin->attr("function")->values.at(0).text), in);
                changed = true;
            }
        }
    }
    double sum = 0;
    for (auto& inst : d.instances) {
        const liberty::Group* c = cell_of(inst.cell);
        const auto values = libops::read_cell_values(*c, lib_file);
        std::map<std::string, bool> in;
        for (auto& [pin, net] : inst.pins) {
            REQUIRE(value.count(net));
            in[pin] = value.at(net);
        }
        int held = 0;
        for (auto& s : values.states)
            if (s.has_when && liberty::eval(s.expr, in)) {
                sum += s.value * unit;
                ++held;
            }
        INFO(inst.name << " (" << inst.cell << ")");
        REQUIRE(held == 1);
    }
    return sum;
}

std::map<std::string, chr::CellSpec> cells_of(const design::MappedDesign& d, const std::string& lib_file) {
    const auto kit = chr::resolve_kit("sky130hd");
    const liberty::Group lib = liberty::parse_file(lib_file);
    std::map<std::string, chr::CellSpec> cells;
    for (auto& i : d.instances)
        if (!cells.count(i.cell)) cells[i.cell] = chr::cell_from_kit(lib, kit, i.cell);
    return cells;
}

std::vector<bool> bits(const std::string& text) {
    std::vector<bool> v;
    for (char c : text) v.push_back(c == '1');
    return v;
}

design::WholeOptions plain_options(std::vector<double> temps) {
    design::WholeOptions o;
    o.netlist_kind = "plain";
    o.temps = std::move(temps);
    o.cache = "build/simcache";
    o.quiet = true;
    return o;
}

void show(const design::WholeSimulation& s) {
    for (auto& r : s.runs)
        std::cout << r.name << ": " << (r.ok ? "ok" : "FAILED") << (r.from_cache ? ", from cache" : "") << ", load "
                  << r.load_seconds << " s, ops " << r.op_seconds << " s, peak " << r.peak_mb << " MB" << std::endl;
    for (auto& p : s.points)
        std::cout << "  vector " << p.vector << " at " << p.temp << " C: " << p.power_w << " W, gmin 1e-15 " << p.power_gmin_high_w
                  << " W, KCL " << p.kcl_a << " A, bound " << p.bound_w << " W, op " << p.op_seconds << " s" << std::endl;
    for (auto& f : s.failures) std::cout << "  FAILED " << f << std::endl;
}

}  // namespace

TEST_CASE("whole netlist: whole_deck - subckt port order, pg pins on the rails, a source per input, outputs open") {
    auto d = design::whole_deck(resistor_design(), resistor_cells(), {bits("01"), bits("10")}, resistor_ctx({25, 125}));
    // nets in order of first use: inputs a, b, then w, y
    CHECK_THAT(d.text, ContainsSubstring("\nx1 n2 pg_vgnd n0 pg_vpwr inv_r\n"));
    CHECK_THAT(d.text, ContainsSubstring("\nx2 pg_vpwr n1 n2 n3 pg_vgnd nand_r\n"));
    CHECK_THAT(d.text, ContainsSubstring("\nvpg_vgnd pg_vgnd 0 0\nvpg_vpwr pg_vpwr 0 1.8\nvin0 n0 0 dc 0\nvin1 n1 0 dc 0\n"));
    CHECK_THAT(d.text, ContainsSubstring("\n.include netlist1.spice\n"));
    CHECK_THAT(d.text, ContainsSubstring("\n*@@device-models\n"));
    CHECK(d.sources.size() == 4);
    CHECK(d.files.size() == 1);
    // every 1e-18 solve before any at 1e-15, each vector set before its temperatures
    const auto first_high = d.text.find("@@design 0 25 1e-15");
    CHECK(d.text.find("@@design 1 125 1e-18") < first_high);
    CHECK(d.text.find("alter vin0 dc=1.8\nalter vin1 dc=0\noption temp=25") != std::string::npos);
    CHECK(d.text.find("@@clock load") < d.text.find("@@design 0 25 1e-18"));
    // an unused output is left open on a node of its own
    auto open = resistor_design();
    open.instances[1].pins.erase("Y");
    open.outputs.clear();
    CHECK_THAT(design::whole_deck(open, resistor_cells(), {bits("01")}, resistor_ctx({25})).text,
               ContainsSubstring("\nx2 pg_vpwr n1 n2 open2_y pg_vgnd nand_r\n"));
    // extracted: one file a cell, each included once
    auto ctx = resistor_ctx({25});
    ctx.netlist_kind = "extracted";
    ctx.netlist = cases + "/extracted";
    const auto e = design::whole_deck(resistor_design(), resistor_cells(), {bits("01")}, ctx);
    CHECK_THAT(e.text, ContainsSubstring("\n.include netlist1.spice\n.include netlist2.spice\n"));
    CHECK_THAT(e.text, ContainsSubstring("* netlist inv_r.spice sha256 "));
    CHECK_THAT(e.text, ContainsSubstring("* netlist nand_r.spice sha256 "));
    CHECK(e.files.size() == 2);
}

TEST_CASE("whole netlist: whole_deck - an undriven net, two drivers, a short vector, a missing input, an unknown pin or cell are refused") {
    const auto cells = resistor_cells();
    const auto ctx = resistor_ctx({25});
    auto d = resistor_design();
    d.instances[1].pins["B"] = "floating";
    CHECK_THAT(what_throws([&] { design::whole_deck(d, cells, {bits("01")}, ctx); }),
               ContainsSubstring("net floating at instance u2 pin B is driven by nothing"));
    d = resistor_design();
    d.instances[1].pins["Y"] = "w";
    d.outputs = {"w"};
    CHECK_THAT(what_throws([&] { design::whole_deck(d, cells, {bits("01")}, ctx); }),
               ContainsSubstring("net w has 2 drivers: instance u1 pin Y, instance u2 pin Y"));
    // a three-state output beside one that cannot be disabled is accepted, as a disabled ebufn_2 with a buffer
    auto three = cells;
    three.at("inv_r").outputs[0].three_state = "(A)";
    CHECK_NOTHROW(design::whole_deck(d, three, {bits("01")}, ctx));
    d = resistor_design();
    CHECK_THAT(what_throws([&] { design::whole_deck(d, cells, {bits("011")}, ctx); }),
               ContainsSubstring("vector 011 has 3 bits for 2 primary inputs"));
    d.instances[1].pins.erase("B");
    CHECK_THAT(what_throws([&] { design::whole_deck(d, cells, {bits("01")}, ctx); }),
               ContainsSubstring("instance u2 (nand_r) leaves input B unconnected"));
    d = resistor_design();
    d.instances[0].pins["Z"] = "z";
    CHECK_THAT(what_throws([&] { design::whole_deck(d, cells, {bits("01")}, ctx); }),
               ContainsSubstring("instance u1 (inv_r) has no pin Z"));
    d = resistor_design();
    d.instances[0].cell = "nokit_1";
    CHECK_THAT(what_throws([&] { design::whole_deck(d, cells, {bits("01")}, ctx); }), ContainsSubstring("no cell nokit_1"));
    auto extra = cells;
    extra["inv_r"].inputs.push_back("C");
    d = resistor_design();
    d.instances[0].pins["C"] = "a";
    CHECK_THAT(what_throws([&] { design::whole_deck(d, extra, {bits("01")}, ctx); }), ContainsSubstring("subckt inv_r has no port C"));
    CHECK_THAT(what_throws([&] { design::whole_deck(resistor_design(), cells, {}, ctx); }), ContainsSubstring("no vector"));
}

TEST_CASE("whole netlist: read_whole - KCL just past max(1 % of P, 0.2 pA x vdd) fails the run, just inside passes, either sign") {
    const auto deck = design::whole_deck(resistor_design(), resistor_cells(), {bits("01"), bits("11")}, resistor_ctx({25, 125}));
    // on the share side (1 nW: 10 pW) and on the floor side (1 pW: 0.36 pW)
    for (double p : {1e-9, 1e-12}) {
        const double bound_a = chr::state_bound(p, vdd) / vdd;
        for (int sign : {+1, -1}) {
            INFO("P " << p << " W, sign " << sign);
            auto inside = design::read_whole(synthetic_run(deck, p, sign * 0.999 * bound_a), "", deck);
            CHECK(inside.ok);
            REQUIRE(inside.points.size() == 4);
            CHECK(inside.points[0].checks.kcl);
            CHECK(std::fabs(inside.points[3].power_w - p) < 1e-9 * p);
            CHECK(std::fabs(inside.points[3].kcl_a - sign * 0.999 * bound_a) < 1e-6 * bound_a);
            auto past = design::read_whole(synthetic_run(deck, p, sign * 1.001 * bound_a), "", deck);
            CHECK_FALSE(past.ok);
            CHECK_THAT(past.error, ContainsSubstring("vector 01 at 25 C: KCL over all sources off by"));
            CHECK_FALSE(past.points.at(0).checks.kcl);
            CHECK(past.points.at(0).checks.gmin_independent);
        }
    }
}

TEST_CASE("whole netlist: read_whole - gmin dependence just past the bound fails, just inside passes; a negative total fails") {
    const auto deck = design::whole_deck(resistor_design(), resistor_cells(), {bits("10")}, resistor_ctx({85}));
    const double p = 2e-9, bound = chr::state_bound(p, vdd);
    for (int sign : {+1, -1}) {
        CHECK(design::read_whole(synthetic_run(deck, p, 0, sign * 0.999 * bound), "", deck).ok);
        auto past = design::read_whole(synthetic_run(deck, p, 0, sign * 1.001 * bound), "", deck);
        CHECK_FALSE(past.ok);
        CHECK_THAT(past.error, ContainsSubstring("gmin-dependent"));
        CHECK_FALSE(past.points.at(0).checks.gmin_independent);
    }
    auto negative = design::read_whole(synthetic_run(deck, -1e-13, 0), "", deck);
    CHECK_FALSE(negative.ok);
    CHECK_THAT(negative.error, ContainsSubstring("negative total power"));
    CHECK_FALSE(negative.points.at(0).checks.not_negative);
}

TEST_CASE("whole netlist: read_whole - a failed aid with no completed one fails whatever was printed; one rescued passes") {
    const auto deck = design::whole_deck(resistor_design(), resistor_cells(), {bits("10")}, resistor_ctx({25}));
    const std::string out = synthetic_run(deck, 1e-9, 0);
    REQUIRE(design::read_whole(out, "", deck).ok);
    const std::string rescued = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n";
    CHECK(design::read_whole(out, rescued, deck).ok);
    const std::string all_failed = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                   "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
                                   "Note: Starting source stepping\nWarning: source stepping failed\n"
                                   "Note: Transient op started\nNote: Transient op finished successfully\n";
    auto failed = design::read_whole(out, all_failed, deck);
    CHECK_FALSE(failed.ok);
    CHECK_THAT(failed.error, ContainsSubstring("a convergence aid failed and none completed after it"));
    CHECK(failed.points.empty());
    // a rescued op, then one whose aids all failed
    CHECK_FALSE(design::read_whole(out, rescued + all_failed, deck).ok);
    // source stepping alone, failed
    CHECK_FALSE(design::read_whole(out, "Note: Starting source stepping\nWarning: source stepping failed\n", deck).ok);
}

TEST_CASE("whole netlist: read_whole - a missing print, a missing solve, a garbled value, a repeat and a cut-off output fail") {
    const auto deck = design::whole_deck(resistor_design(), resistor_cells(), {bits("10")}, resistor_ctx({25}));
    const std::string out = synthetic_run(deck, 1e-9, 0);
    REQUIRE(design::read_whole(out, "", deck).ok);
    auto fails_with = [&](const std::string& text, const std::string& why) {
        auto r = design::read_whole(text, "", deck);
        CHECK_FALSE(r.ok);
        CHECK_THAT(r.error, ContainsSubstring(why));
    };
    auto without = [&](const std::string& line) {
        std::string t = out;
        const auto at = t.find(line);
        REQUIRE(at != std::string::npos);
        return t.erase(at, line.size());
    };
    fails_with(without("i(vin1) = 0\n"), "solve 0 25 1e-18 printed no current for vin1");
    std::string garbled = out;
    garbled.replace(garbled.find("i(vpg_vpwr) = "), 20, "i(vpg_vpwr) = 5.5x-1");
    fails_with(garbled, "printed no current for vpg_vpwr");
    std::string no_solve = out;
    no_solve.replace(no_solve.find("@@design 0 25 1e-15"), 19, "@@design 0 26 1e-15");
    fails_with(no_solve, "no result for solve 0 25 1e-15");
    fails_with(out + "@@design 0 25 1e-18\n@@end\n", "solve 0 25 1e-18 printed twice");
    fails_with(out.substr(0, out.find("@@memory")), "no peak memory");
    fails_with(out.substr(0, out.find("@@clock 0 25 1e-15")), "no elapsed time after solve 0 25 1e-15");
    fails_with(without("@@clock load\n"), "no elapsed time before the first op");
    fails_with(out + "Error: unknown subckt: x9\n", "ngspice: Error: unknown subckt");
    fails_with("", "no elapsed time before the first op");
}

TEST_CASE("whole netlist: simulate_whole - two resistor cells give the hand calculation, every check passes") {
    // u1 (1 G and 3 G across the rails) and u2 (2 G and 2 G): 1.8^2 / 4 G each, whatever the inputs
    auto o = plain_options({25, 125});
    o.netlist = cases + "/cells.spice";
    o.cache = testing::fresh("design_whole/resistors") + "/cache";
    const auto s = design::simulate_whole(resistor_design(), resistor_cells(), {bits("00"), bits("11")}, o);
    show(s);
    REQUIRE(s.ok);
    REQUIRE(s.points.size() == 4);
    for (auto& p : s.points) {
        CHECK(std::fabs(p.power_w - 2 * vdd * vdd / 4e9) < 1e-9 * p.power_w);
        CHECK((p.checks.finite && p.checks.not_negative && p.checks.gmin_independent && p.checks.kcl));
        CHECK(p.op_seconds >= 0);
    }
    CHECK(s.points[2].vector == 1);
    CHECK(s.points[3].temp == 125);
    REQUIRE(s.runs.size() == 1);
    CHECK(s.runs[0].load_seconds >= 0);
    CHECK(s.runs[0].peak_mb > 0);
}

TEST_CASE("whole netlist: simulate_whole - a failed deck of several points runs each point alone, named; a point that fails alone fails the run") {
    auto o = plain_options({25, 125});
    o.netlist = cases + "/cells.spice";
    o.ngspice = cases + "/stub_ngspice.py";
    o.no_cache = true;
    const auto rescued = design::simulate_whole(resistor_design(), resistor_cells(), {bits("00"), bits("01")}, o);
    show(rescued);
    CHECK(rescued.ok);
    REQUIRE(rescued.runs.size() == 5);
    CHECK_FALSE(rescued.runs[0].ok);
    CHECK_THAT(rescued.runs[0].error, ContainsSubstring("ngspice exit status 1"));
    for (size_t i = 1; i < 5; ++i) {
        CHECK(rescued.runs[i].retry);
        CHECK(rescued.runs[i].ok);
        CHECK_THAT(rescued.runs[i].name, ContainsSubstring("alone after its deck failed"));
    }
    REQUIRE(rescued.points.size() == 4);
    CHECK(rescued.retried == std::vector<bool>{true, true, true, true});
    CHECK(rescued.points[3].vector == 1);
    CHECK(rescued.points[3].temp == 125);
    CHECK(std::fabs(rescued.points[3].power_w - 1e-9) < 1e-18);

    const auto failed = design::simulate_whole(resistor_design(), resistor_cells(), {bits("00"), bits("11")}, o);
    CHECK_FALSE(failed.ok);
    REQUIRE(failed.failures.size() == 2);
    CHECK_THAT(failed.failures[0], ContainsSubstring("pair whole netlist (plain): ngspice exit status 1"));
    CHECK_THAT(failed.failures[1], ContainsSubstring("vector 11 at 125 C, alone after its deck failed"));
    CHECK(failed.points.size() == 3);

    // one point: nothing to split
    o.temps.assign(1, 125.0);
    const auto alone = design::simulate_whole(resistor_design(), resistor_cells(), {bits("11")}, o);
    CHECK_FALSE(alone.ok);
    CHECK(alone.runs.size() == 1);
    CHECK(alone.points.empty());
}

TEST_CASE("whole netlist: c17 at one vector and 125 C equals the sum of char's per-state values of its six instances within 0.02 %") {
    const auto d = mapped("c17");
    REQUIRE(d.instances.size() == 6);
    const auto vector = bits("10110");
    const double sum = char_sum(d, vector, map_lib_125);
    const auto s = design::simulate_whole(d, cells_of(d, map_lib_125), {vector}, plain_options({125}));
    show(s);
    REQUIRE(s.ok);
    REQUIRE(s.points.size() == 1);
    const double whole = s.points[0].power_w;
    std::cout << "c17 " << design::vector_text(vector) << " at 125 C: whole " << whole << " W, char's sum " << sum
              << " W, " << (sum - whole) / whole * 100 << " %" << std::endl;
    CHECK(std::fabs(sum - whole) <= 2e-4 * whole);
}

TEST_CASE("whole netlist: c17 from the extracted netlists at one vector and 125 C equals char's extracted sum within 0.02 %") {
    if (!fs::exists(map_extracted_125)) FAIL("no " << map_extracted_125 << ": the flow (scripts/flow.sh) writes the map library");
    const auto d = mapped("c17");
    const auto vector = bits("01101");
    const double sum = char_sum(d, vector, map_extracted_125);
    auto o = plain_options({125});
    o.netlist_kind = "extracted";
    o.netlist = "build/extracted";
    const auto s = design::simulate_whole(d, cells_of(d, map_extracted_125), {vector}, o);
    show(s);
    REQUIRE(s.ok);
    REQUIRE(s.points.size() == 1);
    const double whole = s.points[0].power_w;
    std::cout << "c17 extracted " << design::vector_text(vector) << " at 125 C: whole " << whole << " W, char's sum " << sum
              << " W, " << (sum - whole) / whole * 100 << " %" << std::endl;
    CHECK(std::fabs(sum - whole) <= 2e-4 * whole);
}

TEST_CASE("whole netlist: c432 at one vector, 25 and 125 C in one deck, passes the op checks and at 125 C equals char's sum within 0.02 %") {
    const auto d = mapped("c432");
    const auto vector = bits("011010011100101101110010011010110100");
    REQUIRE(vector.size() == d.inputs.size());
    const double sum = char_sum(d, vector, map_lib_125);
    const auto s = design::simulate_whole(d, cells_of(d, map_lib_125), {vector}, plain_options({25, 125}));
    show(s);
    REQUIRE(s.ok);
    REQUIRE(s.points.size() == 2);
    CHECK_FALSE(s.retried[0]);
    const double whole = s.points[1].power_w;
    std::cout << "c432 " << design::vector_text(vector) << " at 125 C: whole " << whole << " W, char's sum " << sum
              << " W, " << (sum - whole) / whole * 100 << " %" << std::endl;
    CHECK(std::fabs(sum - whole) <= 2e-4 * whole);
}
