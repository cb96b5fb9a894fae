// `sileak scale` (R4; architecture, section 5, "Laws" and "Extrapolation"; P3, DR5, DR16): the model file
// written for the tests (tests/cases/model) scaled off the grid and in the last interval against the laws
// evaluated here by hand, at the characterised temperatures against char's measured values, the
// extrapolation notes, the cells left out, the plots, and the written library read back.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <sstream>
#include <variant>

#include "check/bound.h"
#include "liberty/reader.h"
#include "liberty/writer.h"
#include "libops/cell_values.h"
#include "libops/origin.h"
#include "scale/evaluate.h"
#include "scale/model_input.h"
#include "scale/plot.h"
#include "scale/run.h"
#include "sim/hash.h"
#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;
using nlohmann::json;

namespace {

const std::string kCases = "tests/cases/model";
const std::string kCell = "sky130_fd_sc_hd__ebufn_2";
const std::string kLibBase = "sileak_sky130_fd_sc_hd_extracted__";

std::string file_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

json read_json(const std::string& path) {
    std::ifstream in(path);
    REQUIRE(in);
    return json::parse(in);
}

// The laws of the architecture, section 5, written out: k/q = 8.617333262e-5 V/K, T0 = 298.15 K.
double law_by_hand(const json& c, double tc) {
    const double kq = 8.617333262e-5, t = tc + 273.15, t0 = 298.15;
    const json& p = c.at("params");
    const std::string law = c.at("law");
    if (law == "channel") {  // I = A (kT/q)^2 exp(-Vth / (N kT/q))
        const double vt = kq * t;
        return p.at("sign").get<double>() * p.at("a").get<double>() * vt * vt *
               std::exp(-p.at("vth_v").get<double>() / (p.at("n").get<double>() * vt));
    }
    if (law == "junction")  // I = J (T/T0)^3 exp(-(Eg/k) (1/T - 1/T0))
        return p.at("sign").get<double>() * p.at("j_a").get<double>() * std::pow(t / t0, 3) *
               std::exp(-(p.at("eg_ev").get<double>() / kq) * (1 / t - 1 / t0));
    // I = G (1 + g (T - T0))
    return p.at("g_a").get<double>() * (1 + p.at("slope_per_k").get<double>() * (t - t0));
}

double entry_by_hand(const json& entry, double tc) {
    double i = 0;
    for (auto& c : entry.at("components"))
        if (c.at("significant").get<bool>()) i += law_by_hand(c, tc);
    return i;
}

// Per state: the written power (W) and the holder level written, the larger at tc for a disabled state.
struct Hand {
    std::vector<double> w;
    std::vector<int> level;
    double mean = 0;
};
Hand by_hand(const json& model, double tc) {
    const json& cell = model.at("cells").at(0);
    const double vdd = model.at("vdd");
    Hand h;
    for (unsigned s = 0; s < 4; ++s) {
        double best = -1;
        int level = -2;
        for (auto& e : cell.at("states"))
            if (e.at("state") == s) {
                const double w = vdd * entry_by_hand(e, tc);
                if (w > best) best = w, level = e.at("holder_level");
            }
        h.w.push_back(best);
        h.level.push_back(level);
        h.mean += best / 4;
    }
    return h;
}

// The least-squares line through (t, v) at tc: slope = sum (t - tm)(v - vm) / sum (t - tm)^2.
double line_by_hand(const std::vector<double>& t, const std::vector<double>& v, double tc) {
    double tm = 0, vm = 0;
    for (size_t i = 0; i < t.size(); ++i) tm += t[i] / t.size(), vm += v[i] / v.size();
    double sxy = 0, sxx = 0;
    for (size_t i = 0; i < t.size(); ++i) sxy += (t[i] - tm) * (v[i] - vm), sxx += (t[i] - tm) * (t[i] - tm);
    return vm + sxy / sxx * (tc - tm);
}

// Runs scale in this process; its stderr is returned in `err`.
int run_scale(const std::string& dir, const std::vector<double>& temps, const std::string& out, std::string& err,
              const std::string& plot = "", const std::string& check_json = "") {
    scale::ScaleOptions o;
    o.dir = dir;
    o.temps = temps;
    o.out = out;
    o.plot = plot;
    o.check_json = check_json;
    o.command_line = "sileak scale (test_scale.cpp)";
    const char* root = std::getenv("PDK_ROOT");
    o.pdk_root = root ? root : "";
    std::ostringstream cap;
    auto* old = std::cerr.rdbuf(cap.rdbuf());
    int rc = -1;
    try {
        rc = scale::run_scale(o);
    } catch (...) {
        std::cerr.rdbuf(old);
        err = cap.str();
        throw;
    }
    std::cerr.rdbuf(old);
    err = cap.str();
    return rc;
}

std::vector<std::string> header_comments(const liberty::Group& g) {
    std::vector<std::string> out;
    for (auto& it : g.items)
        if (auto* c = std::get_if<liberty::Comment>(&it)) out.push_back(c->text);
    return out;
}
bool any_says(const std::vector<std::string>& v, const std::string& text) {
    for (auto& s : v)
        if (s.find(text) != std::string::npos) return true;
    return false;
}

std::string lib_file(const std::string& out, const std::string& corner) { return out + "/" + kLibBase + corner + ".lib"; }

}  // namespace

TEST_CASE("scale: the fixture's entries and components all differ, and !A&TE_B's larger holder level flips") {
    const json m = read_json(kCases + "/ebufn_2/leakage_model.json");
    std::ifstream in(kCases + "/ebufn_2/leakage_model.json");
    CHECK(nlohmann::ordered_json::parse(in).begin().key() == "note");  // it says it was written for the tests
    std::vector<json> params;
    for (auto& e : m.at("cells").at(0).at("states"))
        for (auto& c : e.at("components"))
            if (c.at("significant").get<bool>()) {
                for (auto& p : params) CHECK(p != c.at("params"));
                params.push_back(c.at("params"));
            }
    CHECK(params.size() == 18);  // six entries, each a channel, a junction and a linear component
    CHECK(by_hand(m, 60).level[1] == 0);
    CHECK(by_hand(m, 105).level[1] == 1);
    // Z's written capacitance is not the mean of its written rise and fall
    const json& z = m.at("cells").at(0).at("capacitance").at("Z");
    for (size_t k = 0; k < 3; ++k)
        CHECK(z.at("capacitance_f").at(k).get<double>() <
              0.9999 * (z.at("rise_f").at(k).get<double>() + z.at("fall_f").at(k).get<double>()) / 2);
}

TEST_CASE("scale: P3 - off the grid at 60 C and in the last interval at 105 C, each state against the laws by hand") {
    const std::string out = testing::fresh("scale_p3");
    const json m = read_json(kCases + "/ebufn_2/leakage_model.json");
    std::string err;
    REQUIRE(run_scale(kCases + "/ebufn_2", {60, 105}, out, err) == 0);
    const json r = read_json(out + "/scale_results.json");
    const json& cell = m.at("cells").at(0);
    const std::vector<double> temps = m.at("temps");
    for (double t : {60.0, 105.0}) {
        INFO("at " << t << " C");
        const Hand h = by_hand(m, t);
        const json* tj = nullptr;
        for (auto& x : r.at("cells").at(kCell).at("temps"))
            if (x.at("temp") == t) tj = &x;
        REQUIRE(tj);
        for (unsigned s = 0; s < 4; ++s) {
            const json& sj = tj->at("states").at(s);
            INFO("state " << sj.at("when"));
            CHECK_THAT(sj.at("power_w").get<double>(), WithinRel(h.w[s], 1e-9));
            CHECK(sj.value("holder_level", -1) == h.level[s]);
        }
        CHECK_THAT(tj->at("cell_leakage_power_w").get<double>(), WithinRel(h.mean, 1e-9));
        for (auto& [pin, pc] : cell.at("capacitance").items()) {
            const double rise = line_by_hand(temps, pc.at("rise_f"), t), fall = line_by_hand(temps, pc.at("fall_f"), t);
            CHECK_THAT(tj->at("capacitance").at(pin).at("rise_f").get<double>(), WithinRel(rise, 1e-9));
            CHECK_THAT(tj->at("capacitance").at(pin).at("fall_f").get<double>(), WithinRel(fall, 1e-9));
            const double cap = line_by_hand(temps, pc.at("capacitance_f"), t);
            CHECK_THAT(tj->at("capacitance").at(pin).at("capacitance_f").get<double>(), WithinRel(cap, 1e-9));
        }

        // the written library, read back with sileak's own reader (leakage in nW, capacitance in pF)
        const std::string file = lib_file(out, t == 60 ? "tt_060C_1v80" : "tt_105C_1v80");
        auto lib = liberty::parse_file(file);
        auto values = libops::read_library_values(lib, file);
        REQUIRE(values.size() == 1);
        const auto& cv = values[0];
        REQUIRE(cv.states.size() == 4);
        for (unsigned s = 0; s < 4; ++s) {
            CHECK(cv.states[s].when == tj->at("states").at(s).at("when").get<std::string>());
            CHECK_THAT(cv.states[s].value * 1e-9, WithinRel(h.w[s], 1e-9));
        }
        CHECK_THAT(cv.cell_leakage_power * 1e-9, WithinRel(h.mean, 1e-9));
        for (auto& p : cv.pins) {
            if (!cell.at("capacitance").contains(p.name)) continue;
            const json& pc = cell.at("capacitance").at(p.name);
            const double rise = line_by_hand(temps, pc.at("rise_f"), t), fall = line_by_hand(temps, pc.at("fall_f"), t);
            CHECK_THAT(p.caps.at("rise_capacitance") * 1e-12, WithinRel(rise, 1e-9));
            CHECK_THAT(p.caps.at("fall_capacitance") * 1e-12, WithinRel(fall, 1e-9));
            CHECK_THAT(p.caps.at("capacitance") * 1e-12, WithinRel(line_by_hand(temps, pc.at("capacitance_f"), t), 1e-9));
        }
        CHECK(cv.pins.size() == 3);
        auto comments = header_comments(*lib.group("cell", kCell));
        CHECK(any_says(comments, "least-squares line in temperature through char's written values at 25, 85, 125 C"));
    }
}

TEST_CASE("scale: each state's components add up to its written value, each holder level's to its own") {
    const std::string out = testing::fresh("scale_components");
    const json m = read_json(kCases + "/ebufn_2/leakage_model.json");
    std::string err;
    REQUIRE(run_scale(kCases + "/ebufn_2", {60, 150}, out, err) == 0);
    const json r = read_json(out + "/scale_results.json");
    const double vdd = m.at("vdd");

    // summed in the written order, as scale sums them
    auto sum = [](const json& components) {
        double w = 0;
        for (auto& c : components) w += c.at("power_w").get<double>();
        return w;
    };

    for (auto& tj : r.at("cells").at(kCell).at("temps")) {
        const double t = tj.at("temp");
        const std::string file = lib_file(out, t == 60 ? "tt_060C_1v80" : "tt_150C_1v80");
        const auto values = libops::read_library_values(liberty::parse_file(file), file);
        REQUIRE(values.size() == 1);
        REQUIRE(values[0].states.size() == tj.at("states").size());
        for (auto& sj : tj.at("states")) {
            INFO(sj.at("when") << " at " << t << " C");
            const unsigned state = sj.at("state");
            CHECK(sum(sj.at("components")) == sj.at("power_w").get<double>());
            CHECK_THAT(values[0].states.at(state).value * 1e-9, WithinRel(sum(sj.at("components")), 1e-9));
            const int level = sj.value("holder_level", -1);
            std::vector<std::pair<int, json>> entries{{level, sj.at("components")}};
            if (level >= 0) {
                REQUIRE(sj.at("held_components").size() == 2);
                for (int k = 0; k < 2; ++k) {
                    CHECK(sum(sj.at("held_components").at(k)) == sj.at("held_w").at(k).get<double>());
                    entries.emplace_back(k, sj.at("held_components").at(k));
                }
                CHECK(sj.at("components") == sj.at("held_components").at(level));
            } else {
                CHECK_FALSE(sj.contains("held_components"));
            }
            // each component against its own law by hand, in the entry of its holder level
            for (auto& [lv, components] : entries) {
                const json* entry = nullptr;
                for (auto& e : m.at("cells").at(0).at("states"))
                    if (e.at("state") == state && e.at("holder_level") == lv) entry = &e;
                REQUIRE(entry);
                REQUIRE(components.size() == entry->at("components").size());
                for (size_t k = 0; k < components.size(); ++k) {
                    const json& c = entry->at("components").at(k);
                    INFO("holder level " << lv << ", " << c.at("name"));
                    CHECK(components.at(k).at("name") == c.at("name"));
                    if (c.at("significant").get<bool>())
                        CHECK_THAT(components.at(k).at("power_w").get<double>(), WithinRel(vdd * law_by_hand(c, t), 1e-9));
                    else
                        CHECK(components.at(k).at("power_w").get<double>() == 0);
                }
            }
        }
    }
}

TEST_CASE("scale: at 25, 85 and 125 C the model gives each state char's measured value within the stored residual") {
    // scale refuses these targets (char's libraries hold them), so the model is evaluated here directly
    const json m = read_json(kCases + "/ebufn_2/leakage_model.json");
    const model::ModelFile mf = scale::read_checked_model(kCases + "/ebufn_2", "");
    REQUIRE(mf.cells.size() == 1);
    const double vdd = m.at("vdd");
    for (double t : {25.0, 85.0, 125.0}) {
        const scale::CellAtTemp v = scale::evaluate_cell(mf.cells[0], mf.vdd, mf.temps, t);
        REQUIRE(v.states.size() == 4);
        for (auto& sv : v.states) {
            INFO(sv.when << " at " << t << " C");
            // the entry written: the state's own, or the holder level scale chose
            const json* entry = nullptr;
            for (auto& e : m.at("cells").at(0).at("states"))
                if (e.at("state") == sv.state && e.at("holder_level") == sv.holder_level) entry = &e;
            REQUIRE(entry);
            const std::vector<double> temps = entry->at("temps");
            const size_t k = static_cast<size_t>(std::find(temps.begin(), temps.end(), t) - temps.begin());
            REQUIRE(k < temps.size());
            const double measured = entry->at("measured_a").at(k).get<double>() * vdd;
            const double residual = entry->at("residual_a").at(k).get<double>() * vdd;
            REQUIRE(residual != 0);
            // within the residual; the 1e-9 is the rounding of the model's sum, a million times below it
            CHECK(std::fabs(sv.power_w - measured) <= std::fabs(residual) * (1 + 1e-9));
        }
    }
}

TEST_CASE("scale: at 150 C a state's channel, junction and linear components against the laws written out - the total vdd times their sum") {
    // !A&TE_B with its output held at 0 V: all three components lie above 1 % of its total at 150 C
    const model::ModelFile mf = scale::read_checked_model(kCases + "/ebufn_2", "");
    REQUIRE(mf.cells.size() == 1);
    const model::StateEntry* entry = nullptr;
    for (auto& e : mf.cells[0].states)
        if (e.state == 1 && e.holder_level == 0) entry = &e;
    REQUIRE(entry);

    // T = 423.15 K, kT/q = 8.617333262e-5 x 423.15 = 0.036464245698 V
    const double t = 423.15, vt = 8.617333262e-5 * t;
    // channel_1, A 35, Vth 1.08 V, N 1.31: 35 x 1.3296412143e-3 x exp(-22.609201565) = 7.0591276061e-12 A
    const double channel = 35 * vt * vt * std::exp(-1.08 / (1.31 * vt));
    // junction_1, J 1.3e-16 A, Eg 1.05 eV: 1.3e-16 x 2.8587659098 x exp(12.072501395) = 6.5034332252e-11 A
    const double junction = 1.3e-16 * std::pow(t / 298.15, 3) * std::exp(-(1.05 / 8.617333262e-5) * (1 / t - 1 / 298.15));
    // gidl_1, G 9e-12 A, g 0.8e-3 per K: 9e-12 x (1 + 0.8e-3 x 125) = 9.9e-12 A
    const double linear = 9e-12 * (1 + 0.8e-3 * (t - 298.15));
    const double sum = channel + junction + linear;  // 8.1993459858e-11 A
    CHECK_THAT(channel, WithinRel(7.0591276061e-12, 1e-9));
    CHECK_THAT(junction, WithinRel(6.5034332252e-11, 1e-9));

    const std::map<std::string, double> by_hand = {{"channel_1", channel}, {"junction_1", junction}, {"gidl_1", linear}};
    int fitted = 0;
    for (auto& c : entry->model.components) {
        INFO(c.name);
        if (!c.significant) {
            CHECK(c.eval(150) == 0);
            continue;
        }
        REQUIRE(by_hand.count(c.name));
        ++fitted;
        CHECK_THAT(c.eval(150), WithinRel(by_hand.at(c.name), 1e-9));
        CHECK(by_hand.at(c.name) > 0.01 * sum);
    }
    CHECK(fitted == 3);

    const scale::CellAtTemp v = scale::evaluate_cell(mf.cells[0], mf.vdd, mf.temps, 150);
    const scale::StateValue& sv = v.states.at(1);
    CHECK(sv.when == "!A&TE_B");
    REQUIRE(sv.held_w.size() == 2);
    CHECK_THAT(sv.held_w[0], WithinRel(1.8 * sum, 1e-9));  // 1.4758822774e-10 W
    // held at vdd the state leaks more at 150 C, and that level is written
    CHECK(sv.holder_level == 1);
    CHECK(sv.power_w == sv.held_w[1]);
    CHECK(sv.held_w[1] > sv.held_w[0]);
}

TEST_CASE("scale: a characterised corner is refused naming char's library, 86 C is written") {
    const std::string out = testing::fresh("scale_characterised");
    std::string err;
    for (double t : {85.0, 85.2, 25.0, 125.4}) {
        INFO("at " << t << " C");
        CHECK_THROWS_AS(run_scale(kCases + "/ebufn_2", {100, t}, out, err), scale::InputError);
    }
    CHECK_THROWS_WITH(run_scale(kCases + "/ebufn_2", {85.2}, out, err),
                      ContainsSubstring("corner tt_085C_1v80 was characterised at 85 C, so char's library " + kCases +
                                        "/ebufn_2/" + kLibBase + "tt_085C_1v80.lib holds its measured values"));
    CHECK(fs::is_empty(out));
    REQUIRE(run_scale(kCases + "/ebufn_2", {86, 84.4}, out, err) == 0);
    CHECK(fs::exists(lib_file(out, "tt_086C_1v80")));
    CHECK(fs::exists(lib_file(out, "tt_084C_1v80")));
}

TEST_CASE("scale: a library of char's in --out is never replaced, one of scale's is") {
    const std::string out = testing::fresh("scale_over_char");
    std::string err;
    const std::string target = lib_file(out, "tt_150C_1v80");
    fs::copy_file("tests/cases/check/both_cells.lib", target);
    CHECK_THROWS_WITH(run_scale(kCases + "/ebufn_2", {100, 150}, out, err),
                      ContainsSubstring("holds " + kLibBase + "tt_150C_1v80.lib, which sileak char wrote"));
    CHECK(file_text(target) == file_text("tests/cases/check/both_cells.lib"));
    CHECK_FALSE(fs::exists(out + "/scale_results.json"));
    CHECK_FALSE(fs::exists(lib_file(out, "tt_100C_1v80")));
    fs::remove(target);
    fs::copy_file("tests/cases/check/scale_floor_inside.lib", target);
    REQUIRE(run_scale(kCases + "/ebufn_2", {100, 150}, out, err) == 0);
    CHECK(check::writer_of(liberty::parse_file(target), target) == check::Writer::Scale);
    CHECK(liberty::parse_file(target).group("cell", kCell) != nullptr);
}

TEST_CASE("scale: extrapolation notes - 150 C names the device models and the fit, 10 C the fit, 100 C neither (DR5)") {
    const std::string out = testing::fresh("scale_extrapolated");
    std::string err;
    REQUIRE(run_scale(kCases + "/ebufn_2", {150, 10, 100}, out, err) == 0);
    const json r = read_json(out + "/scale_results.json");
    const std::string dev150 = "the device models are extrapolated: 150 C lies above 125 C";
    const std::string fit150 = "the fit is extrapolated: 150 C lies outside the characterised 25..125 C";
    const std::string fit10 = "the fit is extrapolated: 10 C lies outside the characterised 25..125 C";
    struct Want {
        double temp;
        std::string corner;
        std::vector<std::string> says;
    };
    for (const Want& w : {Want{150, "tt_150C_1v80", {dev150, fit150}}, Want{10, "tt_010C_1v80", {fit10}},
                          Want{100, "tt_100C_1v80", {}}}) {
        INFO("at " << w.temp << " C");
        auto lib = liberty::parse_file(lib_file(out, w.corner));
        auto head = header_comments(lib);
        auto cell = header_comments(*lib.group("cell", kCell));
        json notes;
        for (auto& x : r.at("extrapolation"))
            if (x.at("temp") == w.temp) notes = x;
        REQUIRE(notes.is_object());
        CHECK(notes.at("device_models").get<bool>() == (w.temp > 125));
        CHECK(notes.at("fit").get<bool>() == (w.temp > 125 || w.temp < 25));
        CHECK(notes.at("notes").size() == w.says.size());
        for (auto& s : w.says) {
            CHECK(any_says(cell, s));
            CHECK_THAT(err, ContainsSubstring("note: " + s));
            CHECK_THAT(notes.at("notes").dump(), ContainsSubstring(s));
        }
        // the header: the device models by corner_library's own EXTRAPOLATED line, the fit by scale's
        CHECK(any_says(head, "beyond the temperature range of the device models") == (w.temp > 125));
        CHECK(any_says(head, "the fit is extrapolated") == (w.temp > 125 || w.temp < 25));
        if (w.temp == 150) CHECK(any_says(head, fit150));
        if (w.temp == 10) CHECK(any_says(head, fit10));
        if (w.says.empty()) {
            CHECK_FALSE(any_says(head, "xtrapolat"));
            CHECK_FALSE(any_says(cell, "xtrapolat"));
            CHECK_THAT(err, !ContainsSubstring(" 100 C lies"));
        }
    }
}

TEST_CASE("scale: the written library reads back, and check holds it to P1's bound (written by sileak scale)") {
    const std::string out = testing::fresh("scale_readback");
    std::string err;
    REQUIRE(run_scale(kCases + "/ebufn_2", {150}, out, err) == 0);
    const std::string file = lib_file(out, "tt_150C_1v80");
    auto lib = liberty::parse_file(file);
    auto text = liberty::write(lib);
    auto back = liberty::parse_string(text, file + " (as written)");
    CHECK(back == lib);
    CHECK(check::writer_of(lib, file) == check::Writer::Scale);
    CHECK(any_says(header_comments(lib),
                   "written by sileak scale from the temperature model fitted to char's runs at 25, 85, 125 C"));
    CHECK(any_says(header_comments(lib), "Device models: $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt"));
    CHECK(any_says(header_comments(lib), "Run: sileak scale (test_scale.cpp)"));
    // each cell's origin names scale, its model and the temperatures it was fitted at (DR18)
    CHECK(libops::netlist_kind_of(lib, file) == "extracted");
    const auto origin = libops::origin_of(*lib.group("cell", kCell), file);
    CHECK(origin.tool == "scale");
    CHECK(origin.netlist_kind == "extracted");
    CHECK(origin.temp == 150);
    CHECK(origin.model == kCases + "/ebufn_2/leakage_model.json");
    CHECK(origin.fitted == std::vector<double>{25, 85, 125});
    const json r = read_json(out + "/scale_results.json");
    CHECK(r.at("libraries") == json::array({file}));
    CHECK(r.at("ngspice_runs") == 0);
    CHECK_THAT(err, ContainsSubstring("no ngspice run"));
}

TEST_CASE("scale: a cell whose model failed is left out and named in the header; exit 1") {
    const std::string out = testing::fresh("scale_one_failed");
    std::string err;
    CHECK(run_scale(kCases + "/one_failed", {100}, out, err) == 1);
    CHECK_THAT(err, ContainsSubstring("LEFT OUT sky130_fd_sc_hd__ebufn_1: its model failed: state !A&TE_B: channel_2"));
    auto lib = liberty::parse_file(lib_file(out, "tt_100C_1v80"));
    CHECK(any_says(header_comments(lib), "Left out, its temperature model failed: sky130_fd_sc_hd__ebufn_1: state !A&TE_B"));
    CHECK(lib.group("cell", kCell) != nullptr);
    CHECK(lib.group("cell", "sky130_fd_sc_hd__ebufn_1") == nullptr);
    const json r = read_json(out + "/scale_results.json");
    REQUIRE(r.at("left_out").size() == 1);
    CHECK(r.at("left_out").at(0).at("cell") == "sky130_fd_sc_hd__ebufn_1");
}

TEST_CASE("scale: a library that would hold no cell is not written; exit 1 (DR16)") {
    const std::string out = testing::fresh("scale_all_failed");
    std::string err;
    CHECK(run_scale(kCases + "/all_failed", {100}, out, err) == 1);
    CHECK_FALSE(fs::exists(lib_file(out, "tt_100C_1v80")));
    CHECK_THAT(err, ContainsSubstring("no cell to write at 100 C"));
    CHECK(read_json(out + "/scale_results.json").at("libraries").empty());
}

TEST_CASE("scale: a model negative at one target leaves its cell out there only") {
    // ebufn_2 with a linear component of !A&!TE_B made 10 nA at T0, falling 1 % a kelvin: 2.5 nA at 100 C,
    // -2.5 nA at 150 C, where it outweighs the rest of the state
    const std::string dir = testing::fresh("scale_negative");
    json m = read_json(kCases + "/ebufn_2/leakage_model.json");
    m["cells"][0]["netlist"] = fs::absolute(kCases + "/sky130_fd_sc_hd__ebufn_2.spice").string();
    for (auto& c : m["cells"][0]["states"][0]["components"])
        if (c["law"] == "linear" && c["significant"].get<bool>()) c["params"] = {{"g_a", 1e-8}, {"slope_per_k", -0.01}, {"t0_k", 298.15}};
    std::ofstream(dir + "/leakage_model.json") << m.dump(1);
    std::string err;
    CHECK(run_scale(dir, {100, 150}, dir + "/out", err) == 1);
    CHECK(fs::exists(lib_file(dir + "/out", "tt_100C_1v80")));
    CHECK_FALSE(fs::exists(lib_file(dir + "/out", "tt_150C_1v80")));
    CHECK_THAT(err, ContainsSubstring("LEFT OUT sky130_fd_sc_hd__ebufn_2 at 150 C: state !A&!TE_B: the model gives -"));
}

TEST_CASE("scale: a netlist written $PDK_ROOT/... is read under $PDK_ROOT") {
    CHECK(scale::expand_pdk_root("$PDK_ROOT/sky130A/x.spice", "/r") == "/r/sky130A/x.spice");
    CHECK(scale::expand_pdk_root("${PDK_ROOT}/sky130A/x.spice", "/r") == "/r/sky130A/x.spice");
    CHECK(scale::expand_pdk_root("$PDK_ROOTS/x.spice", "/r") == "$PDK_ROOTS/x.spice");
    CHECK(scale::expand_pdk_root("build/extracted/x.spice", "/r") == "build/extracted/x.spice");
    CHECK_THROWS_WITH(scale::expand_pdk_root("$PDK_ROOT/x.spice", ""), ContainsSubstring("$PDK_ROOT, which is not set"));

    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root);
    const std::string kit_spice = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    const std::string dir = testing::fresh("scale_pdk_root");
    json m = read_json(kCases + "/ebufn_2/leakage_model.json");
    m["cells"][0]["netlist"] = kit_spice;
    m["cells"][0]["netlist_sha256"] = sim::sha256_file(scale::expand_pdk_root(kit_spice, root));
    std::ofstream(dir + "/leakage_model.json") << m.dump(1);
    std::string err;
    CHECK(run_scale(dir, {100}, dir + "/out", err) == 0);
    m["cells"][0]["netlist_sha256"] = std::string(64, 'f');
    std::ofstream(dir + "/leakage_model.json") << m.dump(1);
    CHECK_THROWS_WITH(run_scale(dir, {100}, dir + "/out2", err),
                      ContainsSubstring(dir + "/leakage_model.json: cell sky130_fd_sc_hd__ebufn_2: its netlist " + kit_spice));
    CHECK_FALSE(fs::exists(dir + "/out2/scale_results.json"));
}

TEST_CASE("scale: --plot writes a gnuplot script and its PNG per cell, with check's direct points") {
    const std::string out = testing::fresh("scale_plot");
    std::string err;
    REQUIRE(run_scale(kCases + "/ebufn_2", {60, 150}, out + "/lib", err, out + "/plot", kCases + "/check_ebufn_2.json") == 0);
    const std::string gp = out + "/plot/" + kCell + ".gp", png = out + "/plot/" + kCell + ".png";
    REQUIRE(fs::exists(gp));
    REQUIRE(fs::exists(png));
    CHECK(fs::file_size(png) > 1000);
    std::ifstream in(gp);
    std::stringstream ss;
    ss << in.rdbuf();
    const std::string script = ss.str();
    CHECK_THAT(script, ContainsSubstring("set logscale y"));
    // six entries (four states, two of them at two holder levels): model, char, scale and check each
    for (int k = 0; k < 6; ++k)
        for (auto* block : {"$model", "$char", "$scale", "$check"})
            CHECK_THAT(script, ContainsSubstring(block + std::to_string(k) + " << EOD"));
    CHECK_THAT(script, ContainsSubstring("!A&TE_B, output held at vdd: check (direct)"));
    CHECK(read_json(out + "/lib/scale_results.json").at("plots").size() == 1);
}

TEST_CASE("scale: check's JSON of the other netlist kind is refused") {
    const std::string dir = testing::fresh("scale_check_kind");
    json c = read_json(kCases + "/check_ebufn_2.json");
    c["netlist_kind"] = "plain";
    std::ofstream(dir + "/check.json") << c.dump(1);
    CHECK_THROWS_WITH(scale::read_check_json(dir + "/check.json", "extracted"),
                      ContainsSubstring("check ran on the plain netlist, the model is of the extracted one"));
}
