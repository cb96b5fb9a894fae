// estimate --spice: the design as the whole netlist reads it.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <string>

#include "estimate/error.h"
#include "estimate/spice.h"

using namespace sileak;
using namespace sileak::estimate;
using Catch::Matchers::ContainsSubstring;

namespace {

// u1 drives the named net y from a and the unnamed net 5 from b; u2 reads net 5 and the constant 1 and
// leaves its output on x; u3 reads the constant 0 and drives port z
const std::string design_json = R"({"modules": {"top3": {"attributes": {"top": 1},
  "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
            "y": {"direction": "output", "bits": [4]}, "z": {"direction": "output", "bits": [6]}},
  "cells": {"u1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [4]}},
            "u2": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [4], "B": ["1"], "Y": ["x"]}},
            "u3": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": ["0"], "Y": [6]}}},
  "netnames": {"a": {"bits": [2]}, "b": {"bits": [3]}, "y": {"bits": [4]}, "z": {"bits": [6]}}}}})";

std::string mapped_error(const Netlist& n) {
    try {
        mapped_design(n);
    } catch (const EstimateError& e) {
        return e.what();
    }
    return "no error";
}

}  // namespace

TEST_CASE("estimate --spice: mapped_design keeps the instances, pins, port order and constants", "[estimate]") {
    const auto d = mapped_design(parse_netlist(design_json, "t.json"));
    CHECK(d.name == "top3");
    CHECK(d.inputs == std::vector<std::string>{"a", "b"});
    CHECK(d.outputs == std::vector<std::string>{"y", "z"});
    CHECK(d.constants == std::map<std::string, bool>{{"constant 0", false}, {"constant 1", true}});
    REQUIRE(d.instances.size() == 3);
    CHECK(d.instances[0].name == "u1");
    CHECK(d.instances[0].cell == "sky130_fd_sc_hd__nand2_1");
    CHECK(d.instances[0].pins == std::map<std::string, std::string>{{"A", "a"}, {"B", "b"}, {"Y", "y"}});
    // an output on x is left open
    CHECK(d.instances[1].pins == std::map<std::string, std::string>{{"A", "y"}, {"B", "constant 1"}});
    CHECK(d.instances[2].pins == std::map<std::string, std::string>{{"A", "constant 0"}, {"Y", "z"}});
}

TEST_CASE("estimate --spice: mapped_design names an unnamed net by its number and refuses two nets of one name", "[estimate]") {
    std::string unnamed = design_json;
    unnamed.replace(unnamed.find(R"("y": {"bits": [4]}, )"), 20, "");
    const auto d = mapped_design(parse_netlist(unnamed, "t.json"));
    CHECK(d.instances[0].pins.at("Y") == "net 4");
    CHECK(d.instances[1].pins.at("A") == "net 4");
    CHECK(d.outputs[0] == "net 4");

    Netlist twice = parse_netlist(design_json, "t.json");
    twice.net_names[3] = "a";
    CHECK_THAT(mapped_error(twice), ContainsSubstring("nets 2 and 3 are both named a"));
}
