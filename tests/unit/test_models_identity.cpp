// The derived device models against the kit's own `.lib` with real ngspice (architecture, section 2, fact 20;
// DR27): char's decks of two cells, a negative control on another section, and a whole-netlist deck of the
// mapping cells with only the bins its devices need.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <chrono>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <memory>
#include <sstream>

#include "char/capacitance.h"
#include "char/kit.h"
#include "char/leakage.h"
#include "char/library.h"
#include "liberty/reader.h"
#include "sim/derived_models.h"
#include "sim/hash.h"
#include "sim/models.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "spice/netlist.h"

#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;

namespace {

using testing::printed_lines;
using testing::slurp;

const std::string kShownLib = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice";

// The job as the commands run it, and the same deck under the kit's own `.lib` of `section`.
std::pair<sim::Job, sim::Job> both(const sim::DeviceModels& models, const std::string& name, const std::string& deck,
                                   const std::string& section = "tt") {
    sim::Job derived{name + " (derived)", deck, nullptr, {}};
    models.bind(derived);
    std::string text = deck;
    const std::string mark = std::string(sim::kModelsMark) + "\n";
    text.replace(text.find(mark), mark.size(), ".lib " + testing::kit_model_lib() + " " + section + "\n");
    return {derived, sim::Job{name + " (.lib)", text, nullptr, {}}};
}

chr::DeckContext plain_context(const spice::Subckt& net, const std::string& section, const std::string& tree_sha) {
    return {"plain", net.source, sim::sha256_file(net.source), kShownLib, section, tree_sha, 1.8, {25, 150}};
}

std::vector<sim::JobResult> run_all(const std::vector<sim::Job>& jobs) {
    sim::PoolOptions po;
    po.workers = 2;
    sim::RunRoot root;
    po.run_root = root.path();
    return sim::run_jobs(jobs, po, sim::Cache("build/simcache"), sim::ngspice_version());
}

}  // namespace

TEST_CASE("models identity: nand3_1 and ebufn_2 (plain, 25 and 150 C) - char's leakage and capacitance decks print the same values under the derived include as under .lib, at numdgt 12") {
    const auto kit = chr::resolve_kit("sky130hd");
    const auto kit_lib = liberty::parse_file(kit.header_liberty);
    const sim::DeviceModels models(sim::resolve_models(kit.model_lib, "tt"), kShownLib, testing::fresh("identity-models"));
    std::vector<sim::Job> jobs;
    std::vector<std::string> names;
    for (const char* cell : {"sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__ebufn_2"}) {
        const auto spec = chr::cell_from_kit(kit_lib, kit, cell);
        const auto net = spice::read_cell(kit.spice, cell);
        const auto ctx = plain_context(net, "tt", models.tree().sha256);
        for (auto& [kind, deck] : {std::pair<std::string, std::string>{"leakage", chr::leakage_deck(spec, net, ctx).text},
                                   {"capacitance", chr::capacitance_deck(spec, net, ctx)}}) {
            auto [derived, whole] = both(models, std::string(cell) + " " + kind, deck);
            jobs.push_back(derived);
            jobs.push_back(whole);
            names.push_back(std::string(cell) + " " + kind);
        }
    }
    const auto results = run_all(jobs);
    size_t values = 0;
    for (size_t k = 0; k < names.size(); ++k) {
        const auto& derived = results[2 * k];
        const auto& whole = results[2 * k + 1];
        INFO(names[k] << ": " << derived.error << whole.error);
        REQUIRE(derived.ok);
        REQUIRE(whole.ok);
        const auto a = printed_lines(derived.out), b = printed_lines(whole.out);
        CHECK(a.size() > 10);
        CHECK(a == b);
        values += b.size();
    }
    std::cout << "models identity: " << values << " printed values of " << names.size()
              << " decks, each the same string under the derived include and under .lib\n";
}

TEST_CASE("models identity: negative control - the rule on section sf prints other values than .lib tt on nand3_1") {
    const auto kit = chr::resolve_kit("sky130hd");
    const auto kit_lib = liberty::parse_file(kit.header_liberty);
    const sim::DeviceModels tt(sim::resolve_models(kit.model_lib, "tt"), kShownLib, testing::fresh("identity-tt"));
    const sim::DeviceModels sf(sim::resolve_models(kit.model_lib, "sf"), kShownLib, testing::fresh("identity-sf"));
    const auto spec = chr::cell_from_kit(kit_lib, kit, "sky130_fd_sc_hd__nand3_1");
    const auto net = spice::read_cell(kit.spice, spec.name);
    const auto deck_tt = chr::leakage_deck(spec, net, plain_context(net, "tt", tt.tree().sha256)).text;
    const auto deck_sf = chr::leakage_deck(spec, net, plain_context(net, "sf", sf.tree().sha256)).text;
    auto [derived_sf, ignored] = both(sf, "nand3_1 leakage sf", deck_sf, "sf");
    auto [ignored_too, whole_tt] = both(tt, "nand3_1 leakage tt", deck_tt);
    const auto results = run_all({derived_sf, whole_tt});
    INFO(results[0].error << results[1].error);
    REQUIRE(results[0].ok);
    REQUIRE(results[1].ok);
    const auto a = printed_lines(results[0].out), b = printed_lines(results[1].out);
    REQUIRE(a.size() == b.size());
    size_t differ = 0;
    for (size_t i = 0; i < a.size(); ++i) differ += a[i] != b[i];
    std::cout << "models identity, negative control: " << differ << " of " << a.size()
              << " printed values of nand3_1's leakage deck differ between sf (derived) and tt (.lib)\n";
    CHECK(differ > 0);
}

TEST_CASE("models identity: bins - 300 mapping-cell instances print the same values with the bin cut as with .lib (DR27)") {
    // The deck from tests/scripts/mapping_deck.py (seed 15); each ngspice runs under GNU time, whose
    // peak resident set the test prints for both.
    const auto kit = chr::resolve_kit("sky130hd");
    const sim::DeviceModels models(sim::resolve_models(kit.model_lib, "tt"), kShownLib, testing::fresh("bins-models"));
    const std::string made = testing::fresh("bins") + "/deck.sp";
    const std::string command = "python3 tests/scripts/mapping_deck.py " + kit.spice + " 15 300 '" + sim::kModelsMark +
                                "' > " + made;
    REQUIRE(std::system(command.c_str()) == 0);
    std::string deck = slurp(made);
    deck.insert(deck.find('\n') + 1, "* device models " + kShownLib + " section tt, include tree sha256 " +
                                          models.tree().sha256 + "\n");
    const std::vector<sim::RunFile> files{{"netlist.spice", std::make_shared<const std::string>(slurp(kit.spice))}};
    sim::Job derived{"mapping cells (derived)", deck, nullptr, files};
    models.bind(derived);
    std::string text = deck;
    const std::string mark = std::string(sim::kModelsMark) + "\n";
    text.replace(text.find(mark), mark.size(), ".lib " + kit.model_lib + " tt\n");

    // the bins were cut: each FET subckt keeps a few of its 48
    const auto cut = models.flat().cut(sim::deck_devices(deck, files));
    for (auto& k : cut.kept)
        if (k.rfind("subckt sky130_fd_pr__", 0) == 0) {
            INFO(k);
            CHECK_THAT(k, Catch::Matchers::EndsWith(" of 48)"));
            CHECK_THAT(k, !Catch::Matchers::ContainsSubstring("(bins 48 of"));
        }

    const std::string peak = fs::absolute("tests/scripts/ngspice_peak.sh").string();
    auto run = [&](const std::string& folder, const std::string& d, const std::vector<sim::RunFile>& f, double& seconds) {
        const auto t0 = std::chrono::steady_clock::now();
        auto r = sim::run_ngspice(d, folder, peak, f);
        seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
        return r;
    };
    double s_cut = 0, s_lib = 0;
    const std::string f_cut = testing::fresh("bins-cut"), f_lib = testing::fresh("bins-lib");
    const auto r_cut = run(f_cut, derived.deck, derived.files, s_cut);
    const auto r_lib = run(f_lib, text, files, s_lib);
    INFO(r_cut.err << r_lib.err);
    REQUIRE(r_cut.exit_code == 0);
    REQUIRE(r_lib.exit_code == 0);
    const auto a = printed_lines(r_cut.out), b = printed_lines(r_lib.out);
    CHECK(a.size() >= 2 + 43);  // i(vpwr), i(vgnd), every seventh output
    CHECK(a == b);
    const std::string kb_cut = slurp(fs::path(f_cut) / "peak_kb.txt"), kb_lib = slurp(fs::path(f_lib) / "peak_kb.txt");
    REQUIRE(!kb_cut.empty());
    REQUIRE(!kb_lib.empty());
    std::cout << "models identity, bins: 300 mapping-cell instances, " << a.size() << " printed values the same; "
              << "bin cut " << s_cut << " s, peak " << std::stol(kb_cut) / 1024 << " MB; .lib " << s_lib << " s, peak "
              << std::stol(kb_lib) / 1024 << " MB\n";
}
