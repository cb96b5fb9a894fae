// estimate (N1): a mapped design's leakage from its instances' states. Inputs: tests/cases/estimate.
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "estimate/error.h"
#include "estimate/run.h"
#include "liberty/reader.h"

#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using namespace sileak::estimate;
using Catch::Matchers::ContainsSubstring;

namespace {

const std::string cases = "tests/cases/estimate/";

std::string kit_liberty() {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    return std::string(root) + "/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib";
}

std::string load_error(const std::string& design, const std::vector<std::string>& libs) {
    try {
        load_design(design, libs);
    } catch (const EstimateError& e) {
        return e.what();
    }
    return "no error";
}

std::string evaluate_error(const Design& d, const std::string& vector) {
    try {
        evaluate(d.circuit, vector);
    } catch (const EstimateError& e) {
        return e.what();
    }
    return "no error";
}

size_t instance_index(const Design& d, const std::string& name) {
    for (size_t i = 0; i < d.netlist.instances.size(); ++i)
        if (d.netlist.instances[i].name == name) return i;
    FAIL("no instance " << name);
    return 0;
}

// a copy of the three-state case folder, for variants of its results file
std::string tri_copy(const std::string& name) {
    const std::string dir = sileak::testing::fresh("estimate/" + name);
    for (const auto& e : fs::directory_iterator(cases + "tri")) fs::copy_file(e.path(), fs::path(dir) / e.path().filename());
    return dir;
}

void replace_in(const std::string& path, const std::string& from, const std::string& to) {
    std::string text = sileak::testing::slurp(path);
    const size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    std::ofstream(path, std::ios::binary) << text;
}

}  // namespace

TEST_CASE("estimate: c17 on the kit's nand2_1 equals the sum of the states read from the library by hand, three vectors",
          "[estimate]") {
    // the states worked out by hand from c17's six NAND gates: nets n9 = !(N1 & N3), n10 = !(N3 & N6),
    // n11 = !(N2 & n10), n12 = !(N7 & n10), N22 = !(n9 & n11), N23 = !(n11 & n12)
    struct Gate {
        std::string suffix;
        std::vector<std::string> when;  // per vector
    };
    const std::vector<std::string> vectors = {"00000", "11111", "10110"};  // N1 N2 N3 N6 N7
    const std::vector<Gate> gates = {
        {"$112", {"!A&!B", "A&B", "A&B"}},    // A N1, B N3
        {"$113", {"!A&!B", "A&B", "A&B"}},    // A N3, B N6
        {"$114", {"!A&B", "A&!B", "!A&!B"}},  // A N2, B n10
        {"$115", {"A&B", "!A&B", "!A&B"}},    // A n9, B n11
        {"$116", {"!A&B", "A&!B", "!A&!B"}},  // A N7, B n10
        {"$117", {"A&B", "A&B", "A&B"}},      // A n11, B n12
    };
    const std::vector<std::string> outputs = {"00", "10", "10"};

    // the values, read here from the kit's Liberty text
    const auto kit = liberty::parse_file(kit_liberty());
    const auto* unit = kit.attr("leakage_power_unit");
    REQUIRE(unit);
    REQUIRE(unit->values[0].text == "1nW");
    const liberty::Group* nand2 = kit.group("cell", "sky130_fd_sc_hd__nand2_1");
    REQUIRE(nand2);
    std::map<std::string, double> value_w;
    for (const auto* lp : nand2->groups("leakage_power"))
        if (lp->attr("when")) value_w[lp->attr("when")->values[0].text] = liberty::number(lp->attr("value")->values[0]) * 1e-9;
    REQUIRE(value_w.size() == 4);

    auto d = load_design(cases + "c17_nand2.json", {kit_liberty()});
    REQUIRE(d->netlist.top == "c17");
    REQUIRE(d->netlist.instances.size() == gates.size());
    for (size_t v = 0; v < vectors.size(); ++v) {
        double hand = 0;
        for (const auto& g : gates) hand += value_w.at(g.when[v]);
        const Evaluation e = evaluate(d->circuit, vectors[v]);
        INFO("vector " << vectors[v]);
        CHECK(e.total_w == Catch::Approx(hand).epsilon(1e-12));
        CHECK(e.outputs == outputs[v]);
        for (const auto& g : gates)
            for (size_t i = 0; i < d->netlist.instances.size(); ++i) {
                const std::string& name = d->netlist.instances[i].name;
                if (name.size() < g.suffix.size() || name.compare(name.size() - g.suffix.size(), g.suffix.size(), g.suffix) != 0)
                    continue;
                const auto& m = *d->circuit.nodes[i].model;
                CHECK(m.states[static_cast<size_t>(e.instances[i].state)].when == g.when[v]);
            }
    }
}

TEST_CASE("estimate: a disabled ebufn_2 takes char's value at the level the enabled driver puts on its bus, both levels",
          "[estimate][three-state]") {
    auto d = load_design(cases + "tri_bus.json", {cases + "tri"});
    REQUIRE(d->cells.libraries.front().results == cases + "tri/char_results.json");
    const size_t u1 = instance_index(*d, "u1"), u2 = instance_index(*d, "u2");

    // a1 a2 te1 te2; u1 drives the bus from a1 unless te1, u2 from a2 unless te2; the bus feeds inv_1 u3
    // and nand2_1 u4 (with a1). Values in nW from the case library and its char_results.json
    struct Row {
        std::string vector;
        double total_nw;
        int held_u1, held_u2;
        std::string outputs;
    };
    const std::vector<Row> rows = {
        {"0001", 256 + 768 + 1 + 16, -1, 0, "11"},      // u2 !A&TE_B held at 0
        {"1001", 512 + 1024 + 2 + 128, -1, 1, "00"},    // u2 !A&TE_B held at 1
        {"1010", 2048 + 256 + 1 + 32, 0, -1, "11"},     // u1 A&TE_B held at 0
        {"1110", 1536 + 512 + 2 + 128, 1, -1, "00"},    // u1 A&TE_B held at 1
    };
    for (const auto& r : rows) {
        INFO("vector " << r.vector);
        const Evaluation e = evaluate(d->circuit, r.vector);
        CHECK(e.total_w == Catch::Approx(r.total_nw * 1e-9).epsilon(1e-12));
        CHECK(e.instances[u1].held_at == r.held_u1);
        CHECK(e.instances[u2].held_at == r.held_u2);
        CHECK(e.outputs == r.outputs);
    }
}

TEST_CASE("estimate: a bus whose drivers are all disabled, or two enabled, is refused naming the net", "[estimate][three-state]") {
    auto d = load_design(cases + "tri_bus.json", {cases + "tri"});
    CHECK_THAT(evaluate_error(*d, "0011"), ContainsSubstring("vector 0011: net bus floats: every driver is disabled (u1"));
    CHECK_THAT(evaluate_error(*d, "0000"), ContainsSubstring("vector 0000: net bus has two enabled drivers, u1"));
    auto b = load_design(cases + "tri_and_buffer.json", {cases + "tri"});
    CHECK_THAT(evaluate_error(*b, "0000"), ContainsSubstring("net bus has two enabled drivers, u1 (sky130_fd_sc_hd__ebufn_2, Z) "
                                                             "and u2 (sky130_fd_sc_hd__buf_1, X)"));
    // te1 = 1: the buffer alone drives the bus to a2 = 1, and u1 (!A&TE_B) is held there
    const Evaluation e = evaluate(b->circuit, "0110");
    CHECK(e.instances[instance_index(*b, "u1")].held_at == 1);
    CHECK(e.total_w == Catch::Approx((1024 + 8 + 2 + 64) * 1e-9).epsilon(1e-12));
}

TEST_CASE("estimate: scale's library takes its holder levels from scale_results.json", "[estimate][three-state]") {
    auto d = load_design(cases + "tri_bus.json", {cases + "tri150"});
    REQUIRE(d->cells.libraries.front().results == cases + "tri150/scale_results.json");
    CHECK(evaluate(d->circuit, "0001").total_w == Catch::Approx((256 + 640 + 1 + 16) * 1e-9).epsilon(1e-12));
    CHECK(evaluate(d->circuit, "1110").total_w == Catch::Approx((1280 + 512 + 2 + 128) * 1e-9).epsilon(1e-12));
}

TEST_CASE("estimate: the holder levels need the results file of the library's own run", "[estimate][three-state]") {
    SECTION("no results file beside the library") {
        const std::string dir = tri_copy("no_results");
        fs::remove(fs::path(dir) / "char_results.json");
        CHECK_THAT(load_error(cases + "tri_bus.json", {dir}),
                   ContainsSubstring("sky130_fd_sc_hd__ebufn_2 has a three-state output") &&
                       ContainsSubstring("neither is in " + dir));
    }
    SECTION("a results file that lists another library") {
        const std::string dir = tri_copy("other_library");
        replace_in(dir + "/char_results.json", "sileak_test_plain__tt_125C_1v80.lib", "sileak_test_plain__tt_085C_1v80.lib");
        CHECK_THAT(load_error(cases + "tri_bus.json", {dir}),
                   ContainsSubstring("do not list sileak_test_plain__tt_125C_1v80.lib, so they are of another run"));
    }
    SECTION("a results file whose written value differs in the last digit the library gives") {
        const std::string dir = tri_copy("other_values");
        replace_in(dir + "/char_results.json", "\"power_w\": 5.12e-07}", "\"power_w\": 5.12000001e-07}");
        CHECK_THAT(load_error(cases + "tri_bus.json", {dir}),
                   ContainsSubstring("state A&!TE_B is 512.00000")  && ContainsSubstring("so it is of another run"));
    }
    SECTION("a results file at another temperature") {
        const std::string dir = tri_copy("other_temperature");
        for (int k = 0; k < 4; ++k) replace_in(dir + "/char_results.json", "\"temp\": 125.0", "\"temp\": 85.0");
        CHECK_THAT(load_error(cases + "tri_bus.json", {dir}), ContainsSubstring("has no state at 125 C"));
    }
    SECTION("a disabled state without its two holder levels") {
        const std::string dir = tri_copy("no_held");
        replace_in(dir + "/char_results.json", ", \"held_output\": \"Z\", \"written_holder_v\": 0.0,\n     \"held\": [{\"holder_v\": 0.0, \"power_w\": 2.048e-06}, {\"holder_v\": 1.8, \"power_w\": 1.536e-06}]", "");
        CHECK_THAT(load_error(cases + "tri_bus.json", {dir}),
                   ContainsSubstring("state A&TE_B disables Z but has no value at each holder level"));
    }
    SECTION("a garbled results file") {
        const std::string dir = tri_copy("garbled");
        std::ofstream(dir + "/char_results.json") << "{\"libraries\": [";
        CHECK_THAT(load_error(cases + "tri_bus.json", {dir}), ContainsSubstring("char_results.json: not JSON"));
    }
    SECTION("a design without a three-state cell reads no results file") {
        const std::string dir = tri_copy("not_needed");
        fs::remove(fs::path(dir) / "char_results.json");
        auto d = load_design(cases + "constants.json", {dir});
        CHECK(d->cells.libraries.front().results.empty());
    }
}

TEST_CASE("estimate: the greatest and least vector and the largest instances, unequal values in both orders", "[estimate]") {
    auto d = load_design(cases + "tri_bus.json", {cases + "tri"});
    const Evaluation low = evaluate(d->circuit, "0001"), high = evaluate(d->circuit, "1010");
    for (const auto& order : {std::vector<Evaluation>{low, high}, std::vector<Evaluation>{high, low}}) {
        std::ostringstream out;
        print_results(out, *d, order);
        CHECK_THAT(out.str(), ContainsSubstring("least 1.041 uW (0001)") && ContainsSubstring("greatest 2.337 uW (1010)") &&
                                  ContainsSubstring("the greatest vector, 1010: total 2.337 uW"));
    }
    // u2 the larger at 1001, u1 at 1010: each listed first in its vector
    auto first_instance = [&](const std::string& vector) {
        std::ostringstream out;
        print_results(out, *d, {evaluate(d->circuit, vector)});
        const std::string text = out.str();
        const size_t header = text.find("largest instances");
        REQUIRE(header != std::string::npos);
        const size_t line = text.find('\n', header) + 1;
        return text.substr(line, text.find(' ', line) - line);
    };
    CHECK(first_instance("1001") == "u2");
    CHECK(first_instance("1010") == "u1");
}

TEST_CASE("estimate: cell states that no when covers or two cover are refused where they occur", "[estimate]") {
    auto gap = load_design(cases + "c17_nand2.json", {cases + "gap.lib"});
    CHECK_THAT(evaluate_error(*gap, "00000"), ContainsSubstring("in state A=0 B=0: no leakage_power when holds"));
    auto overlap = load_design(cases + "c17_nand2.json", {cases + "overlap.lib"});
    CHECK_THAT(evaluate_error(*overlap, "00000"),
               ContainsSubstring("in state A=0 B=0: two leakage_power whens hold, \"!A\" and \"!A&!B\""));
    CHECK(evaluate_error(*overlap, "11111") == "no error");
}

TEST_CASE("estimate: constants on inputs and outputs, and a port of two bits LSB first", "[estimate]") {
    auto d = load_design(cases + "constants.json", {cases + "tri"});
    CHECK(d->netlist.input_bit_names() == std::vector<std::string>{"a[0]", "a[1]"});
    // u1 = nand(a[1], 1), u2 = nand(u1, a[0]) drives y[0]; y[1] is the constant 1
    CHECK(evaluate(d->circuit, "10").outputs == "01");
    CHECK(evaluate(d->circuit, "01").outputs == "11");
    CHECK(evaluate(d->circuit, "10").total_w == Catch::Approx((32 + 128 + 1) * 1e-9).epsilon(1e-12));
}

TEST_CASE("estimate: vectors - length, characters, file header, random draw", "[estimate][vectors]") {
    auto d = load_design(cases + "tri_bus.json", {cases + "tri"});
    const auto inputs = d->netlist.input_bit_names();
    CHECK_THAT(evaluate_error(*d, "000"), ContainsSubstring("vector '000' has 3 bits, but the design has 4 inputs: a1 a2 te1 te2"));
    CHECK_THAT(evaluate_error(*d, "00010"), ContainsSubstring("vector '00010' has 5 bits, but the design has 4 inputs"));
    CHECK_THAT(evaluate_error(*d, "0x01"), ContainsSubstring("has 'x' at bit 2; a vector holds only 0 and 1"));
    CHECK_THAT(evaluate_error(*d, "0 01"), ContainsSubstring("has ' ' at bit 2"));

    const std::string dir = sileak::testing::fresh("estimate/vectors");
    auto file = [&](const std::string& name, const std::string& text) {
        std::ofstream(dir + "/" + name) << text;
        return dir + "/" + name;
    };
    auto vectors_error = [&](const std::string& path) {
        try {
            read_vectors(path, inputs);
        } catch (const EstimateError& e) {
            return std::string(e.what());
        }
        return std::string("no error");
    };
    const auto good = read_vectors(file("good.txt", "# a1 a2 te1 te2\n0001\n\n1010\r\n"), inputs);
    REQUIRE(good.size() == 2);
    CHECK(good[1].bits == "1010");
    CHECK(good[1].from == "line 4 of " + dir + "/good.txt");
    CHECK(read_vectors(file("bare.txt", "0001\n"), inputs).size() == 1);
    CHECK_THAT(vectors_error(file("swapped.txt", "# a2 a1 te1 te2\n0001\n")),
               ContainsSubstring("line 1 of " + dir + "/swapped.txt names a2 as input 1, where the design has a1"));
    CHECK_THAT(vectors_error(file("short.txt", "# a1 a2 te1\n0001\n")), ContainsSubstring("names 3 inputs; the design has 4, the next being te2"));
    CHECK_THAT(vectors_error(file("long.txt", "# a1 a2 te1 te2 te3\n0001\n")), ContainsSubstring("names te3 after all 4 inputs"));
    CHECK_THAT(vectors_error(file("empty.txt", "# a1 a2 te1 te2\n\n")), ContainsSubstring("holds no vector"));
    CHECK_THAT(vectors_error(dir + "/missing.txt"), ContainsSubstring("cannot be read"));

    // the top bit of each draw of std::mt19937_64, bit after bit
    std::mt19937_64 draw(19);
    std::string first;
    for (int i = 0; i < 4; ++i) first += (draw() >> 63) ? '1' : '0';
    const auto random = random_vectors(3, 19, 4);
    REQUIRE(random.size() == 3);
    CHECK(random[0].bits == first);
    CHECK(random_vectors(3, 19, 4)[2].bits == random[2].bits);
}

TEST_CASE("estimate: netlist and library refusals name what failed", "[estimate]") {
    CHECK_THAT(load_error(cases + "loop.json", {cases + "tri"}), ContainsSubstring("combinational loop through 2 instances: u3 -> u2 -> u3"));
    CHECK_THAT(load_error(cases + "undriven_net.json", {cases + "tri"}),
               ContainsSubstring("net floating is undriven; it feeds input B of instance u1"));
    CHECK_THAT(load_error(cases + "unconnected_input.json", {cases + "tri"}), ContainsSubstring("input B is not connected"));
    CHECK_THAT(load_error(cases + "input_x.json", {cases + "tri"}), ContainsSubstring("input B is undriven (tied to constant x)"));
    CHECK_THAT(load_error(cases + "undriven_output.json", {cases + "tri"}), ContainsSubstring("output y is undriven"));
    CHECK_THAT(load_error(cases + "two_buffers.json", {cases + "tri"}), ContainsSubstring("net bus has two drivers, u1"));
    CHECK_THAT(load_error(cases + "unknown_cell.json", {cases + "tri"}),
               ContainsSubstring("cell type sky130_fd_sc_hd__xor3_1 of instance u1 is in no given library"));
    CHECK_THAT(load_error(cases + "garbled.json", {cases + "tri"}), ContainsSubstring("garbled.json: not a JSON netlist"));
    CHECK_THAT(load_error(cases + "missing.json", {cases + "tri"}), ContainsSubstring("missing.json: no such file"));
    CHECK_THAT(load_error(cases + "c17_nand2.json", {cases + "corner25.lib", cases + "gap.lib"}),
               ContainsSubstring("at corner tt_125C_1v80") && ContainsSubstring("a design is estimated at one corner"));
    CHECK_THAT(load_error(cases + "c17_nand2.json", {cases + "gap.lib", cases + "overlap.lib"}),
               ContainsSubstring("cell sky130_fd_sc_hd__nand2_1 is in both"));
    CHECK_THAT(load_error(cases + "c17_nand2.json", {cases + "nothing_here"}), ContainsSubstring("no such file or folder"));
}

TEST_CASE("estimate: the top module - marked top, else the one module that is no blackbox", "[estimate]") {
    auto error = [](const std::string& text) {
        try {
            parse_netlist(text, "t.json");
        } catch (const EstimateError& e) {
            return std::string(e.what());
        }
        return std::string("no error");
    };
    const std::string box = R"("inv": {"attributes": {"blackbox": "00000000000000000000000000000001"}, "ports": {}, "cells": {}})";
    const std::string plain = R"("a": {"ports": {"x": {"direction": "input", "bits": [2]}}, "cells": {}})";
    const std::string other = R"("b": {"ports": {"y": {"direction": "input", "bits": [2]}}, "cells": {}})";
    const std::string top = R"("b": {"attributes": {"top": 1}, "ports": {"y": {"direction": "input", "bits": [2]}}, "cells": {}})";
    CHECK(parse_netlist("{\"modules\": {" + box + ", " + plain + "}}", "t.json").top == "a");
    CHECK(parse_netlist("{\"modules\": {" + plain + ", " + top + "}}", "t.json").top == "b");
    CHECK(parse_netlist("{\"modules\": {" + top + ", " + plain + "}}", "t.json").top == "b");
    CHECK_THAT(error("{\"modules\": {" + plain + ", " + other + "}}"),
               ContainsSubstring("no module is marked top, and a and b are both designs"));
    CHECK_THAT(error("{\"modules\": {" + box + "}}"), ContainsSubstring("every module is a blackbox"));
    const std::string top_a = R"("a": {"attributes": {"top": "1"}, "ports": {}, "cells": {}})";
    CHECK_THAT(error("{\"modules\": {" + top_a + ", " + top + "}}"), ContainsSubstring("modules a and b are both marked top"));
    CHECK_THAT(error(R"({"modules": {"a": {"ports": {"x": {"direction": "inout", "bits": [2]}}}}})"),
               ContainsSubstring("port x: direction \"inout\""));
    CHECK_THAT(error(R"({"modules": {"a": {"ports": {"x": {"direction": "input", "bits": ["q"]}}}}})"),
               ContainsSubstring("bit \"q\" is neither a net number"));
    CHECK_THAT(error(R"({"modules": {"a": {"ports": {"x": {"direction": "input", "bits": ["1"]}}}}})"),
               ContainsSubstring("input x is tied to constant 1"));
    CHECK_THAT(error(R"({"creator": "yosys"})"), ContainsSubstring("t.json has no \"modules\""));
}
