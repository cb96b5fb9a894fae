// SPICE netlist reading and channel-connected stages (R3, section 5).
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "spice/netlist.h"
#include "support.h"

using namespace sileak::spice;
using sileak::testing::slurp;

static const char* kNand2 = R"(* a two-stage test cell
.subckt t2 A B VGND VNB VPB VPWR Y
X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
X2 n1 A s1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u ad=1.7e+11p
X3 s1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
C0 n1 VGND 0.5f
.ends
)";

TEST_CASE("netlist: ports - devices - continuation lines - parameters") {
    auto s = parse_cell(kNand2, "T2", "mem");
    CHECK(s.name == "t2");
    CHECK(s.ports == std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"});
    REQUIRE(s.elements.size() == 7);
    CHECK(s.elements[1].params.at("l") == "150000u");
    CHECK(s.elements[2].params.at("ad") == "1.7e+11p");
    CHECK(s.elements[0].is_mosfet());
    CHECK_FALSE(s.elements[6].is_mosfet());
    CHECK(s.elements[6].plain == std::vector<std::string>{"0.5f"});
}

TEST_CASE("netlist: channel-connected stages - rails excluded") {
    auto s = parse_cell(kNand2, "t2", "mem");
    int n = 0;
    auto st = channel_stages(s, {"VGND", "VNB", "VPB", "VPWR"}, &n);
    CHECK(n == 2);
    CHECK(st[0] == st[1]);
    CHECK(st[0] == st[2]);
    CHECK(st[0] == st[3]);
    CHECK(st[4] == st[5]);
    CHECK(st[4] != st[0]);
    CHECK(st[6] == -1);
}

TEST_CASE("netlist: the kit's inv_8 and nand3_1 are one stage each") {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    std::string kit = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    for (auto* cell : {"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"}) {
        auto s = read_cell(kit, cell);
        int n = 0;
        channel_stages(s, {"VGND", "VNB", "VPB", "VPWR"}, &n);
        CHECK(n == 1);
    }
}

TEST_CASE("netlist: a missing file - a missing cell and a garbled subckt fail with their names") {
    CHECK_THROWS_WITH(read_cell("tests/cases/netlists/no-such.spice", "x"),
                      Catch::Matchers::ContainsSubstring("not found"));
    CHECK_THROWS_WITH(parse_cell(kNand2, "sky130_fd_sc_hd__nand9_1", "mem"),
                      Catch::Matchers::ContainsSubstring("no subckt sky130_fd_sc_hd__nand9_1"));
    CHECK_THROWS_WITH(parse_cell(".subckt t A Y\nX0 A\n.ends\n", "t", "mem"),
                      Catch::Matchers::ContainsSubstring("mem:2"));
    CHECK_THROWS_WITH(parse_cell(".subckt t A Y\nR1 A Y 1k\n", "t", "mem"),
                      Catch::Matchers::ContainsSubstring("no .ends"));
    CHECK_THROWS_WITH(parse_cell(".subckt t A Y\nQ1 A Y Y npn\n.ends\n", "t", "mem"),
                      Catch::Matchers::ContainsSubstring("unsupported element"));
}

// The number rule (architecture, section 5, "Inputs, outputs and failures"; ngspice User's Manual, Circuit
// Description, "Some naming conventions"): one value of each suffix class, with the value it reads as.
TEST_CASE("netlist: SPICE numbers of every suffix class read with their scale") {
    using Catch::Matchers::WithinRel;
    const std::vector<std::pair<const char*, double>> good = {
        {"0", 0.0},           {"12", 12.0},          {"-44", -44.0},       {"+3", 3.0},
        {"3.14159", 3.14159}, {".5", 0.5},           {"1.", 1.0},          {"1e-14", 1e-14},
        {"2.65E3", 2.65e3},   {"1e+06u", 1.0},       {"1.7e+11p", 0.17},   {"2t", 2e12},
        {"2G", 2e9},          {"2meg", 2e6},         {"2MEG", 2e6},        {"2Meg", 2e6},
        {"2k", 2e3},          {"2K", 2e3},           {"2m", 2e-3},         {"2M", 2e-3},
        {"2mil", 50.8e-6},    {"2MIL", 50.8e-6},     {"2u", 2e-6},         {"2U", 2e-6},
        {"2n", 2e-9},         {"2p", 2e-12},         {"2f", 2e-15},        {"2F", 2e-15},
        {"2a", 2e-18},        {"1.5uF", 1.5e-6},     {"10pF", 10e-12},     {"6MegHz", 6e6},
        {"3me", 3e-3},        {"5V", 5.0},           {"10Hz", 10.0},       {"1e3k", 1e6},
        {"-1.5e-3meg", -1.5e3}, {"650000u", 0.65},   {"0.08228f", 0.08228e-15},
    };
    for (auto& [text, value] : good) {
        INFO(text);
        auto v = read_spice_number(text);
        REQUIRE(v.has_value());
        if (value == 0.0) CHECK(*v == 0.0);
        else CHECK_THAT(*v, WithinRel(value, 1e-12));
    }
}

TEST_CASE("netlist: values just past the number rule do not read") {
    for (auto* text : {"1.5.2u", "abc", "1e", "u", "--1", "", "1e+", "1E-", ".", "+", "-.", "e3", "1u2",
                       "2meg5", "1e3.5", "1_u", "1u-", "1,5u", "{w*2}", "'l*2'", "wn", "1 u", "+-1"}) {
        INFO("'" << text << "'");
        CHECK_FALSE(read_spice_number(text).has_value());
    }
}

namespace {
// inv_8's shape with one value to put in place; line 3 holds X0's w and line 4 continues X1.
std::string inv_with(const std::string& x0_params, const std::string& c0_value = "0.5f") {
    return "* written for the test\n"
           ".subckt t A VGND VNB VPB VPWR Y\n"
           "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 " + x0_params + "\n"
           "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u\n"
           "+ l=150000u\n"
           "C0 Y VGND " + c0_value + "\n"
           ".ends\n";
}
}  // namespace

TEST_CASE("netlist: a device value that is not a number names file - line and device") {
    using Catch::Matchers::Equals;
    for (auto* v : {"1.5.2u", "abc", "1e", "u", "--1"}) {
        INFO(v);
        CHECK_THROWS_WITH(parse_cell(inv_with(std::string("w=") + v + " l=150000u"), "t", "mem.spice"),
                          Equals(std::string("mem.spice:3: device X0: w=") + v + " is not a number"));
    }
    // just inside: the same places with numbers read
    for (auto* v : {"1.5u", "650000u", "1e-6", "0.65", "1.5uM"}) {
        INFO(v);
        CHECK_NOTHROW(parse_cell(inv_with(std::string("w=") + v + " l=150000u"), "t", "mem.spice"));
    }
    // an empty value, at the line's end and before another parameter
    CHECK_THROWS_WITH(parse_cell(inv_with("l=150000u w="), "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: w= is not a number"));
    CHECK_THROWS_WITH(parse_cell(inv_with("w= l=150000u"), "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: w= is not a number"));
    // every key, not only w and l
    for (auto* k : {"ad", "as", "pd", "ps", "nf", "mult", "m", "sa", "sb", "sd", "nrd", "nrs"}) {
        INFO(k);
        CHECK_THROWS_WITH(parse_cell(inv_with(std::string("w=1u l=150000u ") + k + "=x1"), "t", "mem.spice"),
                          Equals(std::string("mem.spice:3: device X0: ") + k + "=x1 is not a number"));
        CHECK_NOTHROW(parse_cell(inv_with(std::string("w=1u l=150000u ") + k + "=1"), "t", "mem.spice"));
    }
    // the positional value of a C, and of an R
    CHECK_THROWS_WITH(parse_cell(inv_with("w=1u l=150000u", "0..5f"), "t", "mem.spice"),
                      Equals("mem.spice:6: device C0: 0..5f is not a number"));
    CHECK_THROWS_WITH(parse_cell(".subckt t A Y\nR1 A Y 1k\nR2 A Y abc\n.ends\n", "t", "mem.spice"),
                      Equals("mem.spice:3: device R2: abc is not a number"));
    // a MOSFET needs w and l: a line cut short (Magic's output truncated) reads otherwise
    CHECK_THROWS_WITH(parse_cell(inv_with("w=1u"), "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: MOSFET has no l="));
    CHECK_THROWS_WITH(parse_cell(inv_with("l=150000u"), "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: MOSFET has no w="));
    CHECK_THROWS_WITH(parse_cell(".subckt t A Y VGND VNB\nX3 Y A VGND VNB sky130_fd_pr__nfet_\n.ends\n", "t", "mem.spice"),
                      Equals("mem.spice:2: device X3: MOSFET has no w="));
    // a value on a '+' line is named by that line
    CHECK_THROWS_WITH(parse_cell(".subckt t A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1u\n+ l=abc\n.ends\n",
                                 "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: l=abc is not a number"));
}

// Decided: sileak evaluates no expression, so braces, quotes and .param names fail in the reader
// (neither the kit's SPICE nor Magic's extraction writes them).
TEST_CASE("netlist: expressions and param names are refused before simulation") {
    using Catch::Matchers::Equals;
    CHECK_THROWS_WITH(parse_cell(inv_with("w={w0*2} l=150000u"), "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: w={w0*2} is not a number (sileak reads no expressions)"));
    CHECK_THROWS_WITH(parse_cell(inv_with("w=1u l='l0*2'"), "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: l='l0*2' is not a number (sileak reads no expressions)"));
    CHECK_THROWS_WITH(parse_cell(".param w0=1u\n" + inv_with("w=w0 l=150000u"), "t", "mem.spice"),
                      Equals("mem.spice:4: device X0: w=w0 is not a number"));
}

TEST_CASE("netlist: spaces around = join into one parameter - a stray word fails") {
    using Catch::Matchers::Equals;
    auto s = parse_cell(inv_with("w = 650000u l= 150000u ad =1.7e+11p"), "t", "mem.spice");
    CHECK(s.elements[0].model == "sky130_fd_pr__nfet_01v8");
    CHECK(s.elements[0].nodes.size() == 4);
    CHECK(s.elements[0].params.at("w") == "650000u");
    CHECK(s.elements[0].params.at("l") == "150000u");
    CHECK(s.elements[0].params.at("ad") == "1.7e+11p");
    CHECK_THROWS_WITH(parse_cell(inv_with("w=1u l=150000u 2"), "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: 2 is not a key=value parameter"));
    CHECK_THROWS_WITH(parse_cell(inv_with("w=1u =2"), "t", "mem.spice"),
                      Equals("mem.spice:3: device X0: =2 has no parameter name"));
}

// Magic's ext2spice form, as magic/extract.tcl writes it (w, l, ps, pd in um; as, ad in um^2; C lines,
// a zero C among them): written for the test in that form.
TEST_CASE("netlist: the Magic-extracted form reads") {
    const char* magic = R"(* NGSPICE file created from t.ext - technology: sky130A
.subckt t A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15
C0 A VGND 0.01002f
C1 A Y 0
C2 VNB VPB 0.42757f
.ends
)";
    auto s = parse_cell(magic, "t", "mem.spice");
    REQUIRE(s.elements.size() == 5);
    CHECK(*read_spice_number(s.elements[1].params.at("ad")) == 0.10725);
    CHECK(*read_spice_number(s.elements[3].plain.at(0)) == 0.0);
}

namespace {
std::vector<std::string> subckt_names(const std::string& text) {
    std::vector<std::string> names;
    static const std::regex head(R"(^\s*\.subckt\s+(\S+))", std::regex::icase);
    std::istringstream is(text);
    std::string line;
    std::smatch m;
    while (std::getline(is, line))
        if (std::regex_search(line, m, head)) names.push_back(m[1]);
    return names;
}
}  // namespace

TEST_CASE("netlist: every subckt of the kit's plain SPICE reads with numeric values") {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    const std::string kit = std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    const std::string text = slurp(kit);
    const auto names = subckt_names(text);
    REQUIRE(!names.empty());
    size_t read = 0, values = 0;
    for (auto& name : names) {
        INFO(name);
        try {
            auto s = parse_cell(text, name, kit);
            ++read;
            for (auto& e : s.elements) {
                for (auto& [k, v] : e.params) {
                    REQUIRE(read_spice_number(v).has_value());
                    ++values;
                }
                if (e.is_mosfet()) {
                    CHECK(*read_spice_number(e.params.at("w")) > 0);
                    CHECK(*read_spice_number(e.params.at("l")) > 0);
                }
            }
        } catch (const NetlistError& err) {
            // fill and tap cells hold no device; that is the only refusal the kit may meet
            CHECK_THAT(err.what(), Catch::Matchers::EndsWith("has no devices"));
            CHECK((name.find("__fill_") != std::string::npos || name.find("__tap") != std::string::npos));
        }
    }
    CHECK(read > 400);
    CHECK(values > 16000);
}

TEST_CASE("netlist: the own and fixture netlists read - the bad_value case names its line") {
    namespace fs = std::filesystem;
    size_t subckts = 0;
    for (auto* dir : {"tests/cases/netlists", "tests/fixtures/netlists"}) {
        REQUIRE(fs::is_directory(dir));
        for (auto& f : fs::recursive_directory_iterator(dir)) {
            if (f.path().extension() != ".spice") continue;
            const std::string path = f.path().generic_string();
            const std::string text = slurp(path);
            for (auto& name : subckt_names(text)) {
                INFO(path << " " << name);
                ++subckts;
                if (path.find("/bad_value/") != std::string::npos)
                    CHECK_THROWS_WITH(read_cell(path, name),
                                      Catch::Matchers::Equals(path + ":4: device X1: w=abc is not a number"));
                else
                    CHECK_NOTHROW(read_cell(path, name));
            }
        }
    }
    CHECK(subckts >= 4);
    CHECK_THROWS_WITH(read_cell("tests/cases/netlists/bad_value", "sky130_fd_sc_hd__inv_8"),
                      Catch::Matchers::Equals(
                          "tests/cases/netlists/bad_value/sky130_fd_sc_hd__inv_8.spice:4: device X1: w=abc is not a number"));
}
