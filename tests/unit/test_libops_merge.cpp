// merge (R7, DR6): equal cells merge, different cells fail naming both files unless --prefer names the
// winner, corners go to one file each (-o the hottest, the others beside it, listed hottest first),
// units must agree, and an error writes nothing. Inputs: tests/cases/libops/merge_*.lib.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <fstream>
#include <iterator>
#include <random>
#include <sstream>
#include <string>

#include "libops/commands.h"
#include "libops/corner.h"
#include "libops/error.h"
#include "libops/merge.h"
#include "libops/origin.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using namespace sileak::libops;
using Catch::Matchers::ContainsSubstring;

namespace {

using sileak::testing::case_path;

MergeInput input(const std::string& name) { return MergeInput{case_path(name), liberty::parse_file(case_path(name))}; }

// Input text with replacements, read as if from a file of that name (for corners the cases lack).
MergeInput edited(const std::string& name, const std::vector<std::pair<std::string, std::string>>& edits,
                  const std::string& as) {
    std::ifstream f(case_path(name));
    std::string t((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
    for (const auto& [from, to] : edits)
        for (size_t k; (k = t.find(from)) != std::string::npos;) t.replace(k, from.size(), to);
    return MergeInput{as, liberty::parse_string(t, as)};
}

struct TempDir {
    fs::path path;
    TempDir() {
        std::random_device rd;
        path = fs::temp_directory_path() / ("sileak_libops_" + std::to_string(rd()));
        fs::create_directories(path);
    }
    ~TempDir() { fs::remove_all(path); }
    size_t count() const { return static_cast<size_t>(std::distance(fs::directory_iterator(path), {})); }
};

const liberty::Group& cell_in(const liberty::Group& lib, const std::string& name) {
    const liberty::Group* c = lib.group("cell", name);
    REQUIRE(c);
    return *c;
}

std::vector<std::string> cell_names(const liberty::Group& lib) {
    std::vector<std::string> v;
    for (const auto* c : cells_of(lib)) v.push_back(cell_name(*c));
    return v;
}

std::string merge_error(const std::vector<MergeInput>& in, int prefer = -1) {
    try {
        merge(in, "/tmp/never_written/hot.lib", prefer);
    } catch (const LibopsError& e) {
        return e.what();
    }
    return "no error";
}

const std::string kInv = "sky130_fd_sc_hd__inv_1", kNand2 = "sky130_fd_sc_hd__nand2_1", kNor2 = "sky130_fd_sc_hd__nor2_1";

}  // namespace

TEST_CASE("merge: equal cells from two files merge in order of first appearance", "[libops][merge]") {
    std::vector<MergeInput> in;
    in.push_back(input("merge_hot_a.lib"));
    in.push_back(input("merge_hot_b.lib"));  // nand2_1 equal to hot_a's; voltage_map in another order
    auto outs = merge(in, "/tmp/x/hot.lib");
    REQUIRE(outs.size() == 1);
    CHECK(outs[0].path == "/tmp/x/hot.lib");
    CHECK(outs[0].corner.name == "tt_125C_1v80");
    CHECK(cell_names(outs[0].lib) == std::vector<std::string>{kInv, kNand2, kNor2});
    CHECK(cell_in(outs[0].lib, kInv) == cell_in(in[0].lib, kInv));
    CHECK(cell_in(outs[0].lib, kNand2) == cell_in(in[0].lib, kNand2));
    CHECK(cell_in(outs[0].lib, kNor2) == cell_in(in[1].lib, kNor2));
    CHECK(library_name(outs[0].lib, "out") == "sileak_sky130_fd_sc_hd__tt_125C_1v80");
    // The header (everything but cells) is the first input's, plus one comment naming the merged files.
    CHECK(outs[0].lib.attr("leakage_power_unit")->values[0].text == "1nW");
    CHECK(outs[0].lib.attrs("voltage_map").size() == 2);
}

TEST_CASE("merge: scale's and char's cells keep their own origin comments, in either input order", "[libops][merge]") {
    // the check cases of a scale-written nand3_1 and a char-written inv_8, both at 150 C
    auto check_case = [](const std::string& name) {
        const std::string path = std::string(SILEAK_SOURCE_DIR) + "/tests/cases/check/" + name;
        return MergeInput{path, liberty::parse_file(path)};
    };
    const std::string nand3 = "sky130_fd_sc_hd__nand3_1", inv8 = "sky130_fd_sc_hd__inv_8";
    for (bool scale_first : {true, false}) {
        std::vector<MergeInput> in;
        in.push_back(check_case(scale_first ? "merge_scale_nand3.lib" : "merge_char_inv8_inside.lib"));
        in.push_back(check_case(scale_first ? "merge_char_inv8_inside.lib" : "merge_scale_nand3.lib"));
        auto outs = merge(in, "/tmp/x/hot.lib");
        REQUIRE(outs.size() == 1);
        const auto& lib = outs[0].lib;
        const auto& from_scale = in[scale_first ? 0 : 1].lib;
        const auto& from_char = in[scale_first ? 1 : 0].lib;
        CHECK(cell_in(lib, nand3) == cell_in(from_scale, nand3));
        CHECK(cell_in(lib, inv8) == cell_in(from_char, inv8));
        CHECK(origin_of(cell_in(lib, nand3), "merged").tool == "scale");
        CHECK(origin_of(cell_in(lib, inv8), "merged").tool == "char");
        const std::string text = liberty::write(lib);
        CHECK_THAT(text, ContainsSubstring(
                             std::string("the header comment above is that of ") +
                             (scale_first ? "merge_scale_nand3.lib" : "merge_char_inv8_inside.lib") +
                             ", and each cell's origin comment says which command wrote it */"));
    }
}

TEST_CASE("merge: a cell that differs between two files fails naming both files and the cell", "[libops][merge]") {
    for (bool swap : {false, true}) {
        std::vector<MergeInput> in;
        in.push_back(input("merge_hot_a.lib"));
        in.push_back(input("merge_hot_conflict.lib"));  // nand2_1's A&B state 0.5 against 0.4
        if (swap) std::swap(in[0], in[1]);
        std::string e = merge_error(in);
        CHECK_THAT(e, ContainsSubstring(case_path("merge_hot_a.lib")));
        CHECK_THAT(e, ContainsSubstring(case_path("merge_hot_conflict.lib")));
        CHECK_THAT(e, ContainsSubstring(kNand2));
    }
}

TEST_CASE("merge: --prefer picks the named file's cell in either input order", "[libops][merge]") {
    for (bool swap : {false, true}) {
        std::vector<MergeInput> in;
        in.push_back(input("merge_hot_a.lib"));
        in.push_back(input("merge_hot_conflict.lib"));
        if (swap) std::swap(in[0], in[1]);
        for (int prefer : {0, 1}) {
            auto outs = merge(in, "/tmp/x/hot.lib", prefer);
            REQUIRE(outs.size() == 1);
            CHECK(cell_in(outs[0].lib, kNand2) == cell_in(in[prefer].lib, kNand2));
            CHECK(cell_in(outs[0].lib, kNand2) != cell_in(in[1 - prefer].lib, kNand2));
        }
    }
}

TEST_CASE("merge: --prefer wins even when it comes after two differing files", "[libops][merge]") {
    std::vector<MergeInput> in;
    in.push_back(input("merge_hot_a.lib"));
    in.push_back(input("merge_hot_conflict.lib"));
    in.push_back(edited("merge_hot_a.lib", {{"value : 0.4;", "value : 0.7;"}}, "third.lib"));
    CHECK_THAT(merge_error(in), ContainsSubstring(kNand2));
    auto outs = merge(in, "/tmp/x/hot.lib", 2);
    CHECK(cell_in(outs[0].lib, kNand2) == cell_in(in[2].lib, kNand2));
    // A preferred file that lacks the cell does not settle a difference between two others.
    std::vector<MergeInput> in2;
    in2.push_back(input("merge_hot_a.lib"));
    in2.push_back(input("merge_hot_conflict.lib"));
    in2.push_back(input("merge_hot_b.lib"));
    in2.push_back(edited("merge_hot_b.lib", {{"sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_2"}}, "fourth.lib"));
    CHECK_THAT(merge_error(in2, 3), ContainsSubstring(kNand2));
}

TEST_CASE("merge command: corners go one file each with -o the hottest and the rest beside it", "[libops][merge]") {
    TempDir t;
    MergeOptions o;
    o.inputs = {case_path("merge_cold.lib"), case_path("merge_hot_a.lib"), case_path("merge_warm.lib"),
                case_path("merge_hot_b.lib")};
    o.out = (t.path / "hot.lib").string();
    std::ostringstream out, err;
    REQUIRE(merge_command(o, out, err) == 0);
    CHECK(err.str().empty());
    std::string warm = (t.path / "sileak_sky130_fd_sc_hd__tt_085C_1v80.lib").string();
    std::string cold = (t.path / "sileak_sky130_fd_sc_hd__tt_025C_1v80.lib").string();
    CHECK(out.str() == o.out + "\n" + warm + "\n" + cold + "\n");  // hottest first
    CHECK(t.count() == 3);

    // Each output reads back equal to the union of its corner's cells.
    auto hot = liberty::parse_file(o.out);
    auto a = liberty::parse_file(case_path("merge_hot_a.lib")), b = liberty::parse_file(case_path("merge_hot_b.lib"));
    CHECK(corner_of(hot, o.out).temperature == 125);
    CHECK(cell_names(hot) == std::vector<std::string>{kInv, kNand2, kNor2});
    CHECK(cell_in(hot, kInv) == cell_in(a, kInv));
    CHECK(cell_in(hot, kNand2) == cell_in(a, kNand2));
    CHECK(cell_in(hot, kNor2) == cell_in(b, kNor2));
    auto w = liberty::parse_file(warm), wi = liberty::parse_file(case_path("merge_warm.lib"));
    CHECK(library_name(w, warm) == "sileak_sky130_fd_sc_hd__tt_085C_1v80");
    CHECK(corner_of(w, warm).temperature == 85);
    CHECK(cell_names(w) == std::vector<std::string>{kInv});
    CHECK(cell_in(w, kInv) == cell_in(wi, kInv));
    auto c = liberty::parse_file(cold), ci = liberty::parse_file(case_path("merge_cold.lib"));
    CHECK(corner_of(c, cold).temperature == 25);
    CHECK(cell_names(c) == std::vector<std::string>{kInv, kNand2});
    CHECK(cell_in(c, kNand2) == cell_in(ci, kNand2));
}

TEST_CASE("merge: different units fail naming both files and the attribute in either order", "[libops][merge]") {
    for (bool swap : {false, true}) {
        std::vector<MergeInput> in;
        in.push_back(input("merge_hot_a.lib"));
        in.push_back(input("merge_hot_ps.lib"));  // time_unit "1ps"
        if (swap) std::swap(in[0], in[1]);
        std::string e = merge_error(in);
        CHECK_THAT(e, ContainsSubstring("time_unit"));
        CHECK_THAT(e, ContainsSubstring(case_path("merge_hot_a.lib")));
        CHECK_THAT(e, ContainsSubstring(case_path("merge_hot_ps.lib")));
    }
    // Units must agree across all inputs, not just within a corner: the 25 C file against the 1ps one.
    std::vector<MergeInput> in;
    in.push_back(input("merge_cold.lib"));
    in.push_back(input("merge_hot_ps.lib"));
    CHECK_THAT(merge_error(in), ContainsSubstring("time_unit"));
    // Each unit attribute is compared.
    for (const char* u : kMergeUnits) {
        std::vector<MergeInput> v;
        v.push_back(input("merge_hot_a.lib"));
        v.push_back(edited("merge_hot_a.lib", {{std::string(u) + " ", std::string(u) + "_x "}}, "nounit.lib"));
        CHECK_THAT(merge_error(v), ContainsSubstring(u));
    }
}

TEST_CASE("merge: voltage_map is compared as a set", "[libops][merge]") {
    std::vector<MergeInput> in;
    in.push_back(input("merge_hot_a.lib"));
    in.push_back(input("merge_hot_vmap.lib"));  // VPWR 1.6 against 1.8
    std::string e = merge_error(in);
    CHECK_THAT(e, ContainsSubstring("voltage_map"));
    CHECK_THAT(e, ContainsSubstring(case_path("merge_hot_vmap.lib")));
    // The same set in another order merges (merge_hot_b lists VPWR first).
    std::vector<MergeInput> ok;
    ok.push_back(input("merge_hot_a.lib"));
    ok.push_back(input("merge_hot_b.lib"));
    CHECK(merge(ok, "/tmp/x/hot.lib").size() == 1);
}

TEST_CASE("merge: two corners tied for hottest fail and a lower tie is kept in input order", "[libops][merge]") {
    auto ss125 = edited("merge_hot_b.lib", {{"tt_125C_1v80", "ss_125C_1v60"}, {"voltage : 1.8", "voltage : 1.6"}},
                        "ss125.lib");
    std::vector<MergeInput> in;
    in.push_back(input("merge_hot_a.lib"));
    in.push_back(std::move(ss125));
    std::string e = merge_error(in);
    CHECK_THAT(e, ContainsSubstring("hottest"));
    CHECK_THAT(e, ContainsSubstring("ss125.lib"));

    std::vector<MergeInput> low;
    low.push_back(input("merge_warm.lib"));
    low.push_back(edited("merge_warm.lib", {{"tt_085C_1v80", "ss_085C_1v60"}, {"voltage : 1.8", "voltage : 1.6"}},
                         "ss085.lib"));
    low.push_back(input("merge_hot_a.lib"));
    auto outs = merge(low, "/tmp/x/hot.lib");
    REQUIRE(outs.size() == 3);
    CHECK(outs[0].corner.name == "tt_125C_1v80");
    CHECK(outs[1].corner.name == "tt_085C_1v80");
    CHECK(outs[2].corner.name == "ss_085C_1v60");
    CHECK(outs[2].path == "/tmp/x/sileak_sky130_fd_sc_hd__ss_085C_1v60.lib");
}

TEST_CASE("merge: a corner name standing for two conditions fails", "[libops][merge]") {
    std::vector<MergeInput> in;
    in.push_back(input("merge_hot_a.lib"));
    in.push_back(edited("merge_hot_b.lib", {{"temperature : 125", "temperature : 126"}}, "t126.lib"));
    CHECK_THAT(merge_error(in), ContainsSubstring("two conditions"));
}

TEST_CASE("merge: a library name without its corner fails", "[libops][merge]") {
    std::vector<MergeInput> in;
    in.push_back(edited("merge_hot_a.lib", {{"sileak_sky130_fd_sc_hd__tt_125C_1v80", "mylib"}}, "plain_name.lib"));
    CHECK_THAT(merge_error(in), ContainsSubstring("__tt_125C_1v80"));
    std::vector<MergeInput> two;
    two.push_back(input("merge_hot_a.lib"));
    two.push_back(edited("merge_hot_b.lib", {{"sileak_sky130", "other_sky130"}}, "other.lib"));
    CHECK_THAT(merge_error(two), ContainsSubstring("base"));
}

TEST_CASE("merge: no default_operating_conditions fails naming the file", "[libops][merge]") {
    std::vector<MergeInput> in;
    in.push_back(edited("merge_hot_a.lib", {{"default_operating_conditions", "default_wire_load"}}, "nocorner.lib"));
    CHECK_THAT(merge_error(in), ContainsSubstring("nocorner.lib"));
}

TEST_CASE("merge command: every error exits 2 and writes nothing", "[libops][merge]") {
    auto fails = [](MergeOptions o, const TempDir& t, const std::string& expect) {
        std::ostringstream out, err;
        CHECK(merge_command(o, out, err) == 2);
        CHECK(out.str().empty());
        CHECK_THAT(err.str(), ContainsSubstring(expect));
        CHECK(t.count() == 0);
    };
    TempDir t;
    std::string hot = (t.path / "hot.lib").string();
    // A unit conflict found after two corners were already grouped: no file of any corner is written.
    fails({{case_path("merge_cold.lib"), case_path("merge_warm.lib"), case_path("merge_hot_a.lib"),
            case_path("merge_hot_ps.lib")}, hot, ""},
          t, "time_unit");
    fails({{case_path("merge_cold.lib"), case_path("merge_hot_a.lib"), case_path("merge_hot_conflict.lib")}, hot, ""},
          t, "sky130_fd_sc_hd__nand2_1");
    fails({{case_path("merge_hot_a.lib"), case_path("merge_hot_conflict.lib")}, hot, case_path("merge_cold.lib")}, t,
          "--prefer");
    fails({{case_path("merge_hot_a.lib"), std::string(SILEAK_SOURCE_DIR) + "/tests/cases/liberty/bad_truncated.lib"},
           hot, ""},
          t, "bad_truncated.lib:");
    fails({{case_path("merge_hot_a.lib"), case_path("merge_missing.lib")}, hot, ""}, t, "merge_missing.lib");
    // A folder among the inputs, first or last: refused before it is read.
    const std::string folder = std::string(SILEAK_SOURCE_DIR) + "/tests/cases/libops";
    fails({{case_path("merge_hot_a.lib"), folder}, hot, ""}, t, folder + ":1:1: not a regular file (a folder?)");
    fails({{folder, case_path("merge_hot_a.lib")}, hot, ""}, t, folder + ":1:1: not a regular file (a folder?)");
    // -o naming an input.
    fails({{case_path("merge_cold.lib"), case_path("merge_hot_a.lib")}, case_path("merge_hot_a.lib"), ""}, t,
          "overwrite");
    // A folder that does not exist: nothing written anywhere.
    fails({{case_path("merge_hot_a.lib")}, (t.path / "no_such_folder" / "hot.lib").string(), ""}, t, "cannot write");
}

TEST_CASE("merge command: --prefer names the winner by path", "[libops][merge]") {
    TempDir t;
    MergeOptions o{{case_path("merge_hot_a.lib"), case_path("merge_hot_conflict.lib")}, (t.path / "hot.lib").string(),
                   case_path("merge_hot_conflict.lib")};
    std::ostringstream out, err;
    REQUIRE(merge_command(o, out, err) == 0);
    auto hot = liberty::parse_file(o.out);
    CHECK(cell_in(hot, kNand2) == cell_in(liberty::parse_file(case_path("merge_hot_conflict.lib")), kNand2));
    CHECK(cell_names(hot) == std::vector<std::string>{kInv, kNand2});
}

// The README's sentence for merge: -o names the hottest corner's file; each other corner is written beside
// it, in the same folder, to a file named after its library, <base>__<corner>.lib, and all are listed,
// hottest first.
TEST_CASE("merge command: the other corners' files are named after their libraries beside -o", "[libops][merge]") {
    TempDir in_dir, out_dir;
    // Inputs named as char names them, with the netlist kind in the base (sileak_sky130_fd_sc_hd_plain).
    std::vector<std::string> inputs;
    for (const char* name : {"merge_cold.lib", "merge_hot_a.lib", "merge_warm.lib"}) {
        std::ifstream f(case_path(name));
        std::string t((std::istreambuf_iterator<char>(f)), std::istreambuf_iterator<char>());
        for (size_t k; (k = t.find("sileak_sky130_fd_sc_hd__")) != std::string::npos;)
            t.replace(k, 24, "sileak_sky130_fd_sc_hd_plain__");
        inputs.push_back((in_dir.path / name).string());
        std::ofstream(inputs.back()) << t;
    }
    MergeOptions o{inputs, (out_dir.path / "hot.lib").string(), ""};
    std::ostringstream out, err;
    REQUIRE(merge_command(o, out, err) == 0);
    const std::string warm = (out_dir.path / "sileak_sky130_fd_sc_hd_plain__tt_085C_1v80.lib").string();
    const std::string cold = (out_dir.path / "sileak_sky130_fd_sc_hd_plain__tt_025C_1v80.lib").string();
    CHECK(out.str() == o.out + "\n" + warm + "\n" + cold + "\n");
    CHECK(out_dir.count() == 3);
    // Each other corner's file is its library's name and .lib; -o keeps the name given.
    for (const std::string& f : {warm, cold})
        CHECK(library_name(liberty::parse_file(f), f) + ".lib" == fs::path(f).filename().string());
    CHECK(library_name(liberty::parse_file(o.out), o.out) == "sileak_sky130_fd_sc_hd_plain__tt_125C_1v80");
    // Nothing is written beside the inputs.
    CHECK(in_dir.count() == 3);
}

TEST_CASE("merge: units are read by the one unit reader and compared in SI", "[libops][merge]") {
    auto merged = [](const std::string& cap_a, const std::string& cap_b) {
        std::vector<MergeInput> in;
        in.push_back(edited("merge_hot_a.lib", {{"capacitive_load_unit (1.0000000000, \"pf\")", cap_a}}, "a.lib"));
        in.push_back(edited("merge_hot_b.lib", {{"capacitive_load_unit (1, \"pf\")", cap_b}}, "b.lib"));
        return merge_error(in);
    };
    // The same farad, written three ways, in both orders.
    CHECK(merged("capacitive_load_unit (1, ff)", "capacitive_load_unit (0.001, pf)") == "no error");
    CHECK(merged("capacitive_load_unit (0.001, pf)", "capacitive_load_unit (1, ff)") == "no error");
    CHECK(merged("capacitive_load_unit (1000, FF)", "capacitive_load_unit (1, pf)") == "no error");
    // Just past: 1 % apart, in both orders.
    CHECK_THAT(merged("capacitive_load_unit (1.01, ff)", "capacitive_load_unit (1, ff)"),
               ContainsSubstring("capacitive_load_unit differs: a.lib has (1.01, ff), b.lib has (1, ff)"));
    CHECK_THAT(merged("capacitive_load_unit (1, ff)", "capacitive_load_unit (1.01, ff)"),
               ContainsSubstring("capacitive_load_unit differs"));
    // A unit that does not read fails at FILE:LINE:COL, first input or second.
    for (bool second : {false, true}) {
        std::vector<MergeInput> in;
        in.push_back(input("merge_hot_a.lib"));
        in.push_back(edited("merge_hot_b.lib", {{"\"1nW\"", "\"1nw\""}}, "nw.lib"));
        if (!second) std::swap(in[0], in[1]);
        CHECK_THROWS_WITH(merge(in, "/tmp/never_written/hot.lib"),
                          ContainsSubstring("nw.lib:7:27: leakage_power_unit \"1nw\": '1nw' is not"));
    }
}
