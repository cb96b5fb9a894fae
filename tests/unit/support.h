// What several unit test files share. Tests run from the repository's root.
#pragma once
#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "sim/deck.h"
#include "sim/derived_models.h"
#include "sim/models.h"
#include "sim/ngspice.h"

namespace sileak::testing {

// a file's bytes, whole
inline std::string slurp(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    REQUIRE(in.good());
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

// "name = value" lines of an ngspice stdout, as printed
inline std::vector<std::string> printed_lines(const std::string& out) {
    std::vector<std::string> v;
    std::istringstream is(out);
    std::string line, name;
    double x;
    while (std::getline(is, line))
        if (sim::parse_assignment(line, name, x)) v.push_back(line);
    return v;
}

// build/unit-tests/NAME, emptied and made again.
inline std::string fresh(const std::string& name) {
    std::filesystem::path p = std::filesystem::path("build/unit-tests") / name;
    std::filesystem::remove_all(p);
    std::filesystem::create_directories(p);
    return p.string();
}

// A Liberty case of the library edits: tests/cases/libops/NAME in the source tree.
inline std::string case_path(const std::string& name) {
    return std::string(SILEAK_SOURCE_DIR) + "/tests/cases/libops/" + name;
}

// The value a second deck printed as "name = value" (print or .meas); fails the test when absent.
inline double printed(const std::string& out, const std::string& want) {
    std::istringstream is(out);
    std::string line, name;
    double v = 0;
    while (std::getline(is, line))
        if (sim::parse_assignment(line, name, v) && name == want) return v;
    FAIL("the second deck printed no " << want);
    return 0;
}

// The kit's model library ($PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice).
inline std::string kit_model_lib() {
    const char* root = std::getenv("PDK_ROOT");
    REQUIRE(root != nullptr);
    return std::string(root) + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

// Its tt section as the commands read it, once a test process; derived includes go to build/unit-tests/models.
inline const sim::DeviceModels& kit_models() {
    static const sim::DeviceModels models(sim::resolve_models(kit_model_lib(), "tt"),
                                          "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice", "build/unit-tests/models");
    return models;
}

// A deck of char, check or chain run once in `folder`, its device models bound as the commands bind them.
inline sim::RunResult run_deck(const std::string& deck, const std::string& folder, std::vector<sim::RunFile> files = {}) {
    sim::Job job{"test deck", deck, nullptr, std::move(files)};
    kit_models().bind(job);
    return sim::run_ngspice(job.deck, folder, "ngspice", job.files);
}

}  // namespace sileak::testing
