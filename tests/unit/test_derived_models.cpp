// The derived device models (architecture, section 5, "Device models in the deck"): cards as ngspice 45
// reads them, the rule on a test tree written for it (tests/cases/models_rule), the derived file's name,
// header and cache key, and the refusals.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <functional>
#include <memory>
#include <fstream>
#include <sstream>

#include "sim/cache.h"
#include "sim/derived_models.h"
#include "sim/hash.h"
#include "sim/models.h"
#include "sim/ngspice.h"
#include "sim/pool.h"

#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using Catch::Matchers::ContainsSubstring;

namespace {

using testing::printed_lines;
using testing::slurp;

const std::string kTree = "tests/cases/models_rule";

// The test tree's devices as a deck calls them: fet_n with two fingers of 0.8 um (1.6 um in all, a width
// that another bin holds), fet_n 2 um long (the edge between two bins), fet_p 0.6 um long on its call and
// 0.65 um on its MOSFET line, fet_lvt, whose family lies outside it.
const std::string kBody =
    "X1 d g 0 0 fet_n l=0.15 w=1.6 nf=2\n"
    "X2 d g 0 0 fet_n l=2 w=0.5\n"
    "X3 dp gp vdd vdd fet_p l=0.6 w=1\n"
    "X4 d g 0 0 fet_lvt l=0.5 w=1\n"
    "vd d 0 1\nvg g 0 0.6\nvdp dp 0 0\nvgp gp 0 0.6\nvdd vdd 0 1.2\n"
    ".control\nset numdgt=12\nop\n"
    "print @m.x1.m1[vth] @m.x2.m1[vth] @m.x3.m1[vth] @m.x4.m1[vth] @m.x1.m1[w] @m.x3.m1[l] i(vd) i(vdp)\n"
    ".endc\n.end\n";

std::string thrown(const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception& e) {
        return e.what();
    }
    return "";
}

}  // namespace

TEST_CASE("derived models: cards as ngspice 45 reads them - comments and continuations") {
    const std::string text =
        "* a comment\n"
        ".param a=1 ; a=2\n"
        ".param b=1 // b=2\n"
        ".param c=1 $ c=2\n"
        ".param d=1\t$d=2\n"
        ".param e=1$ e=2\n"
        ".param f=1\n"
        "* a comment between the card and its continuation\n"
        "\n"
        "   + g=7\n"
        "$ a comment\n"
        "; a comment\n"
        "# a comment\n"
        "  .model m nmos\n";
    const auto cards = sim::read_cards(text, "t.spice");
    REQUIRE(cards.size() == 7);
    CHECK(cards[0].text == ".param a=1");
    CHECK(cards[1].text == ".param b=1");
    CHECK(cards[2].text == ".param c=1");
    CHECK(cards[3].text == ".param d=1");
    CHECK(cards[4].text == ".param e=1$ e=2");  // '$' after no blank starts no comment: ngspice 45 set e=2
    CHECK(cards[5].text == ".param f=1 g=7");
    CHECK(cards[5].line == 7);
    CHECK(cards[6].text == ".model m nmos");
    CHECK_THAT(thrown([] { sim::read_cards("+ a=1\n", "t.spice"); }), ContainsSubstring("t.spice:1: a '+' line"));
}

TEST_CASE("derived models: bins hold lo <= v < hi, a size at a bound keeps both neighbours") {
    CHECK(sim::bin_holds(1e-6, 2e-6, 1.5e-6));
    CHECK(sim::bin_holds(1e-6, 2e-6, 1e-6));
    CHECK(sim::bin_holds(1e-6, 2e-6, 2e-6));             // ngspice excludes it, rounding may not: kept
    CHECK(sim::bin_holds(1e-6, 2e-6, 2e-6 * (1 + 0.9e-6)));
    CHECK_FALSE(sim::bin_holds(1e-6, 2e-6, 2e-6 * (1 + 1.1e-6)));
    CHECK(sim::bin_holds(1e-6, 2e-6, 1e-6 * (1 - 0.9e-6)));
    CHECK_FALSE(sim::bin_holds(1e-6, 2e-6, 1e-6 * (1 - 1.1e-6)));
    CHECK_FALSE(sim::bin_holds(1e-6, 2e-6, 0.5e-6));
    CHECK_FALSE(sim::bin_holds(1e-6, 2e-6, 3e-6));
}

TEST_CASE("derived models: the test tree's section tt flattened - a nested .lib and an include relative to a subfolder") {
    sim::FlatModels flat(kTree + "/top.lib.spice", "tt");
    std::vector<std::string> files;
    for (auto& c : flat.cards())
        if (files.empty() || files.back() != fs::path(c.file).filename().string()) files.push_back(fs::path(c.file).filename().string());
    CHECK(files == std::vector<std::string>{"top.lib.spice", "params.lib.spice", "fets.spice", "common.spice", "fets.spice"});
    CHECK(flat.scale() == 1e-6);
    // one .param card, three names: three units
    std::vector<std::string> params;
    for (auto& u : flat.units())
        if (u.kind == sim::Unit::Kind::param) params.push_back(u.text);
    CHECK(params == std::vector<std::string>{".param MC_MM_SWITCH = 0", ".param MC_PR_SWITCH = 0", ".param vth_shift = 0.0",
                                             ".param tox_ratio = {1.0 + vth_shift}", ".param unused_shift = 5",
                                             ".param sw_unused = 3", ".param common_k = 1.0", ".param unused_common = 2"});
    CHECK_THAT(thrown([] { sim::FlatModels(kTree + "/top.lib.spice", "zz"); }), ContainsSubstring("has no section zz"));
}

TEST_CASE("derived models: the rule on the test tree - the kept units are those a hand reading gives") {
    sim::FlatModels flat(kTree + "/top.lib.spice", "tt");
    const auto devices = sim::deck_devices("* title\n" + kBody, {});
    REQUIRE(devices.size() == 4);
    const sim::Cut cut = flat.cut(devices);
    // By hand: fet_n uses dv (MC_MM_SWITCH, vth_shift) and tox_ratio (vth_shift); fet_p uses common_k;
    // fet_lvt calls nlvt, three cards of one family outside it. fet_n's bins: nch.1 holds X1's finger of
    // 0.8 um (its 1.6 um would be nch.2's), nch.3 and nch.4 meet at X2's 2 um; fet_p's: pch.2 holds 0.6
    // and 0.65 um. MC_PR_SWITCH, unused_shift, sw_unused, unused_common, fet_unused, pwide.1
    // and dx are used by nothing, and the comments' names (sw_hidden, common_k = 7) are no names.
    CHECK(cut.kept == std::vector<std::string>{"param mc_mm_switch", "param vth_shift", "param tox_ratio",
                                                "card .option scale=1.0u", "param common_k", "subckt fet_n (bins 3 of 4)",
                                                "subckt fet_p (bins 1 of 2)", "subckt fet_lvt", "model nlvt", "model nlvt.1",
                                                "model nlvt.2"});
    CHECK_THAT(cut.text, ContainsSubstring(".model nch.1 "));
    CHECK_THAT(cut.text, !ContainsSubstring(".model nch.2 "));
    CHECK_THAT(cut.text, ContainsSubstring(".model nch.3 "));
    CHECK_THAT(cut.text, ContainsSubstring(".model nch.4 "));
    CHECK_THAT(cut.text, !ContainsSubstring(".model pch.1 "));
    // the subckt's own .param stays inside it
    CHECK_THAT(cut.text, ContainsSubstring(".subckt fet_n d g s b\n.param l=1 w=1 nf=1 dv={vth_shift*2+MC_MM_SWITCH*0.01}\n"));

    // with only fet_lvt, the subckts of the others and what only they use go
    const auto lvt = flat.cut(sim::deck_devices("* title\nX4 d g 0 0 fet_lvt l=0.5 w=1\n.end\n", {}));
    CHECK(lvt.kept == std::vector<std::string>{"card .option scale=1.0u", "subckt fet_lvt", "model nlvt", "model nlvt.1",
                                               "model nlvt.2"});
    // a length the MOSFET line cannot give keeps every bin of its family
    const auto any = flat.cut(sim::deck_devices("* title\nX1 d g 0 0 fet_n l={lsize} w=1\n.end\n", {}));
    CHECK(any.kept.at(4) == "subckt fet_n (bins 4 of 4)");
}

TEST_CASE("derived models: the test tree under .lib and under the derived include print the same values (ngspice)") {
    // The proof of the bin rule: X1 is binned by the width of one finger (a rule by its whole width keeps
    // nch.2 alone, and ngspice finds no model for it), X2 sits at a bin edge, X3's MOSFET line lengthens
    // it; a wrong rule leaves a device without its bin ("could not find a valid modelname") or in another
    // bin (another vth).
    const fs::path tree = fs::absolute(kTree);
    sim::DeviceModels models(sim::resolve_models((tree / "top.lib.spice").string(), "tt"), "top.lib.spice",
                             testing::fresh("derived-tree-models"));
    sim::Job job{"tree", "* the test tree, derived\n* include tree sha256 " + models.tree().sha256 + "\n" +
                             sim::kModelsMark + "\n" + kBody, nullptr, {}};
    models.bind(job);
    const auto derived = sim::run_ngspice(job.deck, testing::fresh("derived-tree-run"), "ngspice", job.files);
    const auto whole = sim::run_ngspice("* the test tree, .lib\n.lib " + (tree / "top.lib.spice").string() + " tt\n" + kBody,
                                        testing::fresh("derived-tree-lib"));
    INFO(derived.out << derived.err << whole.err);
    REQUIRE(derived.exit_code == 0);
    REQUIRE(whole.exit_code == 0);
    const auto a = printed_lines(whole.out), b = printed_lines(derived.out);
    CHECK(a.size() == 8);
    CHECK(a == b);
    // the widths and lengths the bins were chosen by
    CHECK(std::fabs(testing::printed(whole.out, "@m.x1.m1[w]") / 1.6e-6 - 1) < 1e-12);
    CHECK(std::fabs(testing::printed(whole.out, "@m.x3.m1[l]") / 0.65e-6 - 1) < 1e-12);
}

TEST_CASE("derived models: a device that no unit defines fails - naming it - before any simulation") {
    sim::FlatModels flat(kTree + "/top.lib.spice", "tt");
    const auto devices = sim::deck_devices("* title\nX1 d g 0 0 fet_n l=1 w=1\nX9 d g 0 0 fet_nokit l=1 w=1\n"
                                           "M5 d g 0 0 nch_nokit l=1 w=1\n.end\n", {});
    const std::string why = thrown([&] { flat.cut(devices); });
    CHECK_THAT(why, ContainsSubstring("define no fet_nokit (device X9 in the deck), nch_nokit (device M5 in the deck)"));
    // a MOSFET may name a family; a subckt call may not name a model
    CHECK(thrown([&] { flat.cut(sim::deck_devices("* t\nM1 d g 0 0 nlvt l=1 w=1\n.end\n", {})); }).empty());
    CHECK_THAT(thrown([&] { flat.cut(sim::deck_devices("* t\nX1 d g 0 0 nlvt l=1 w=1\n.end\n", {})); }),
               ContainsSubstring("define no nlvt (device X1 in the deck)"));
    // through the deck's own subckt and a run file it includes
    const std::vector<sim::RunFile> files{{"cell.spice", std::make_shared<const std::string>(
                                               ".subckt cell a b\nX0 a b 0 0 fet_nokit l=1 w=1\n.ends\n")}};
    CHECK_THAT(thrown([&] { flat.cut(sim::deck_devices("* t\n.include cell.spice\nxdut n1 n2 cell\n.end\n", files)); }),
               ContainsSubstring("fet_nokit (device X0 in cell)"));
    CHECK_THAT(thrown([&] { sim::deck_devices("* t\n.include other.spice\n.end\n", files); }),
               ContainsSubstring("'other.spice', which is none of its run files"));
    // bind names the job, and no ngspice runs
    sim::DeviceModels models(sim::resolve_models(kTree + "/top.lib.spice", "tt"), "top.lib.spice",
                             testing::fresh("derived-nokit"));
    sim::Job job{"nokit deck", "* t\n* include tree sha256 " + models.tree().sha256 + "\n" + sim::kModelsMark +
                                   "\nX9 d g 0 0 fet_nokit l=1 w=1\n.end\n", nullptr, {}};
    CHECK_THAT(thrown([&] { models.bind(job); }), ContainsSubstring("nokit deck: the device models (top.lib.spice, section tt) define no fet_nokit"));
    // a deck without the mark, or naming another tree, is refused
    sim::Job unmarked{"unmarked", "* t\n* include tree sha256 " + models.tree().sha256 + "\n.end\n", nullptr, {}};
    CHECK_THAT(thrown([&] { models.bind(unmarked); }), ContainsSubstring("has no line *@@device-models"));
    sim::Job other{"other", "* t\n* include tree sha256 0\n" + std::string(sim::kModelsMark) + "\n.end\n", nullptr, {}};
    CHECK_THAT(thrown([&] { models.bind(other); }), ContainsSubstring("does not name the include tree sha256"));
}

TEST_CASE("derived models: a section that draws at random is refused - naming it (DR28)") {
    CHECK_THAT(thrown([] { sim::FlatModels(kTree + "/top.lib.spice", "tt_mm"); }),
               ContainsSubstring("section tt_mm of tests/cases/models_rule/top.lib.spice draws at random (MC_MM_SWITCH = 1)"));
    // just past 0 either way is refused, 0 passes, an expression that is not a number is refused
    const std::string dir = testing::fresh("derived-random");
    auto section = [&](const std::string& mm, const std::string& pr) {
        std::ofstream(dir + "/lib.spice") << ".lib s\n.param MC_MM_SWITCH=" << mm << "\n.param MC_PR_SWITCH=" << pr << "\n.endl s\n";
        return thrown([&] { sim::FlatModels(dir + "/lib.spice", "s"); });
    };
    CHECK(section("0", "0").empty());
    CHECK(section("0.0", "{0}").empty());
    CHECK_THAT(section("1e-300", "0"), ContainsSubstring("(MC_MM_SWITCH = 1e-300)"));
    CHECK_THAT(section("0", "-1e-300"), ContainsSubstring("(MC_PR_SWITCH = -1e-300)"));
    CHECK_THAT(section("0", "{draws}"), ContainsSubstring("(MC_PR_SWITCH = {draws})"));
    // the kit: tt and sf are read, tt_mm and mc are refused
    const std::string kit = testing::kit_model_lib();
    CHECK(thrown([&] { sim::FlatModels(kit, "tt"); }).empty());
    CHECK(thrown([&] { sim::FlatModels(kit, "sf"); }).empty());
    CHECK_THAT(thrown([&] { sim::FlatModels(kit, "tt_mm"); }), ContainsSubstring("section tt_mm of"));
    CHECK_THAT(thrown([&] { sim::FlatModels(kit, "mc"); }), ContainsSubstring("draws at random (MC_PR_SWITCH = 1)"));
}

TEST_CASE("derived models: a source file changed by one byte, its time set back, renames the derived file and misses the cache (DR29)") {
    const fs::path copy = testing::fresh("derived-changed") + "/tree";
    fs::copy(kTree, copy, fs::copy_options::recursive);
    const std::string lib = (copy / "top.lib.spice").string(), folder = testing::fresh("derived-changed-models");
    auto bound = [&] {
        sim::DeviceModels models(sim::resolve_models(lib, "tt"), "top.lib.spice", folder);
        sim::Job job{"changed", "* t\n* include tree sha256 " + models.tree().sha256 + "\n" + sim::kModelsMark + "\n" + kBody,
                     nullptr, {}};
        models.bind(job);
        return job;
    };
    const sim::Job before = bound();
    const sim::Cache cache(testing::fresh("derived-changed-cache"));
    cache.store({sim::sha256_hex(before.deck), "ngspice-45", "out\n"});
    REQUIRE(cache.lookup(sim::sha256_hex(before.deck), "ngspice-45").hit());

    // every file of the kit carries 1970-01-01; the one changed here gets its old time back
    const fs::path common = copy / "devices" / "shared" / "common.spice";
    fs::last_write_time(common, fs::file_time_type{});
    const auto time = fs::last_write_time(common);
    std::string text = slurp(common);
    const auto at = text.find("common_k = 1.0");
    REQUIRE(at != std::string::npos);
    text[at + 13] = '1';  // 1.0 -> 1.1
    std::ofstream(common, std::ios::binary) << text;
    fs::last_write_time(common, time);
    REQUIRE(fs::last_write_time(common) == time);

    const sim::Job after = bound();
    REQUIRE(before.files.size() == 1);
    REQUIRE(after.files.size() == 1);
    CHECK(before.files[0].name != after.files[0].name);
    CHECK_THAT(*after.files[0].text, ContainsSubstring(".param common_k = 1.1"));
    CHECK_THAT(*before.files[0].text, ContainsSubstring(".param common_k = 1.0"));
    CHECK(fs::exists(before.files[0].path));
    CHECK(cache.lookup(sim::sha256_hex(after.deck), "ngspice-45").status == sim::CacheLookup::Status::miss);
}

TEST_CASE("derived models: a derived file of that name whose header names another tree is written again") {
    const std::string folder = testing::fresh("derived-stale");
    sim::DeviceModels models(sim::resolve_models(kTree + "/top.lib.spice", "tt"), "top.lib.spice", folder);
    const auto devices = sim::deck_devices("* title\n" + kBody, {});
    const sim::DerivedFile first = models.derive(devices);
    CHECK(first.written);
    CHECK_THAT(*first.text, ContainsSubstring("* include tree sha256 " + models.tree().sha256 + "\n"));
    CHECK(first.sha256 == sim::sha256_hex(slurp(first.path)));
    // the same text again: not written
    CHECK_FALSE(models.derive(devices).written);
    // a stale file under the name (another tree in its header), with the kit's time
    std::string stale = *first.text;
    stale.replace(stale.find(models.tree().sha256), 64, std::string(64, '0'));
    std::ofstream(first.path, std::ios::binary) << stale;
    fs::last_write_time(first.path, fs::file_time_type{});
    const sim::DerivedFile again = models.derive(devices);
    CHECK(again.written);
    CHECK(slurp(again.path) == *first.text);
    // no temporary file is left
    size_t files = 0;
    for (auto& e : fs::directory_iterator(folder)) files += e.is_regular_file();
    CHECK(files == 1);
}

TEST_CASE("derived models: the pool runs no deck whose derived include changed after the deck was written") {
    sim::DeviceModels models(sim::resolve_models(kTree + "/top.lib.spice", "tt"), "top.lib.spice",
                             testing::fresh("derived-pool-models"));
    sim::Job job{"tree deck", "* t\n* include tree sha256 " + models.tree().sha256 + "\n" + sim::kModelsMark + "\n" + kBody,
                 nullptr, {}};
    models.bind(job);
    REQUIRE(job.files.size() == 1);
    std::ofstream(job.files[0].path, std::ios::app) << "* one more line\n";
    sim::PoolOptions po;
    po.workers = 1;
    sim::RunRoot root;
    po.run_root = root.path();
    const auto r = sim::run_jobs({job}, po, sim::Cache(), "ngspice-45").at(0);
    CHECK_FALSE(r.ok);
    CHECK(r.runs == 0);
    CHECK_THAT(r.error, ContainsSubstring("tree deck: " + job.files[0].path + " has SHA-256 "));
    CHECK_THAT(r.error, ContainsSubstring("and the deck header names " + job.files[0].sha256));
    fs::remove(job.files[0].path);
    const auto gone = sim::run_jobs({job}, po, sim::Cache(), "ngspice-45").at(0);
    CHECK_THAT(gone.error, ContainsSubstring("cannot read " + job.files[0].path));
}
