// Header facts (R1): every fact a written library takes from the kit is compared with the kit's own
// Liberty, and area with the kit's LEF; nothing is assumed.
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdlib>

#include "char/kit.h"
#include "char/library.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

using namespace sileak;
using liberty::Group;

namespace {

std::string text(const Group& g, const std::string& name) {
    auto* a = g.attr(name);
    return a && !a->values.empty() ? a->values[0].text : "<none>";
}

Group written_library(const Group& kit_lib, const chr::Kit& kit, std::vector<chr::LeakageResult>& lr,
                      std::vector<chr::CapResult>& cr) {
    std::vector<chr::CellData> cells;
    const char* names[] = {"sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_1"};
    lr.resize(2);
    cr.resize(2);
    for (int k = 0; k < 2; ++k) {
        auto spec = chr::cell_from_kit(kit_lib, kit, names[k]);
        lr[k].ok = cr[k].ok = true;
        for (unsigned s = 0; s < (1u << spec.inputs.size()); ++s) {
            chr::StateResult st;
            st.state = s;
            st.temp = 125;
            st.power = 1e-12 * (s + 1);
            lr[k].states.push_back(st);
        }
        for (auto& p : spec.inputs) cr[k].by_temp[125][p] = chr::measured_cap(1e-15, 1.1e-15);
        cells.push_back({spec, &lr[k], &cr[k], "plain"});
    }
    chr::CornerData cd;
    cd.corner = "tt_125C_1v80";
    cd.process = "tt";
    cd.temp = 125;
    cd.run = "test";
    cd.origin.netlist_kind = "plain";
    // through text and back, as a reader of the written file sees it
    return liberty::parse_string(liberty::write(chr::corner_library(kit_lib, "t", cd, cells)), "written");
}

}  // namespace

TEST_CASE("header facts: units - thresholds - voltage_map - pg_pin - pins and function match the kit") {
    REQUIRE(std::getenv("PDK_ROOT") != nullptr);
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    std::vector<chr::LeakageResult> lr;
    std::vector<chr::CapResult> cr;
    auto lib = written_library(kit_lib, kit, lr, cr);

    for (auto* name : {"time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit",
                       "input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
                       "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                       "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library"}) {
        INFO(name);
        REQUIRE(kit_lib.attr(name));
        CHECK(text(lib, name) == text(kit_lib, name));
    }
    auto* cu = lib.attr("capacitive_load_unit");
    auto* kcu = kit_lib.attr("capacitive_load_unit");
    REQUIRE(cu);
    REQUIRE(kcu);
    CHECK(liberty::number(cu->values[0]) == liberty::number(kcu->values[0]));
    CHECK(cu->values[1].text == kcu->values[1].text);

    auto vm = lib.attrs("voltage_map");
    auto kvm = kit_lib.attrs("voltage_map");
    REQUIRE(vm.size() == kvm.size());
    for (size_t i = 0; i < vm.size(); ++i) {
        CHECK(vm[i]->values[0].text == kvm[i]->values[0].text);
        CHECK(liberty::number(vm[i]->values[1]) == liberty::number(kvm[i]->values[1]));  // both at 1.8 V
    }
    auto* oc = lib.group("operating_conditions", "tt_125C_1v80");
    REQUIRE(oc);
    CHECK(liberty::number(oc->attr("temperature")->values[0]) == 125);
    CHECK(liberty::number(oc->attr("voltage")->values[0]) == 1.8);

    // areas from the LEF's SIZE: inv_8 4.14 x 2.72, nand3_1 1.84 x 2.72
    const std::pair<const char*, double> area[] = {{"sky130_fd_sc_hd__inv_8", 4.14 * 2.72},
                                                   {"sky130_fd_sc_hd__nand3_1", 1.84 * 2.72}};
    for (auto& [name, a] : area) {
        INFO(name);
        auto* c = lib.group("cell", name);
        auto* kc = kit_lib.group("cell", name);
        REQUIRE(c);
        REQUIRE(kc);
        CHECK(std::fabs(liberty::number(c->attr("area")->values[0]) - a) < 1e-9);
        auto pg = c->groups("pg_pin");
        auto kpg = kc->groups("pg_pin");
        REQUIRE(pg.size() == kpg.size());
        for (size_t i = 0; i < pg.size(); ++i) {
            CHECK(pg[i]->args[0].text == kpg[i]->args[0].text);
            for (auto* f : {"pg_type", "voltage_name", "related_bias_pin", "physical_connection"})
                CHECK(text(*pg[i], f) == text(*kpg[i], f));
        }
        auto pins = c->groups("pin");
        auto kpins = kc->groups("pin");
        REQUIRE(pins.size() == kpins.size());
        for (size_t i = 0; i < pins.size(); ++i) {
            CHECK(pins[i]->args[0].text == kpins[i]->args[0].text);
            for (auto* f : {"direction", "related_power_pin", "related_ground_pin", "function", "three_state"})
                CHECK(text(*pins[i], f) == text(*kpins[i], f));
            if (text(*pins[i], "direction") == "input") {
                CHECK(pins[i]->attr("capacitance"));
                CHECK(pins[i]->attr("rise_capacitance"));
                CHECK(pins[i]->attr("fall_capacitance"));
            }
        }
    }
}

TEST_CASE("header facts: a corner above 125 C says it is extrapolated (DR5)") {
    auto kit = chr::resolve_kit("sky130hd");
    auto kit_lib = liberty::parse_file(kit.header_liberty);
    chr::CornerData cd;
    cd.corner = "tt_150C_1v80";
    cd.process = "tt";
    cd.temp = 150;
    cd.run = "test";
    cd.origin.netlist_kind = "plain";
    auto hot = liberty::write(chr::corner_library(kit_lib, "t", cd, {}));
    CHECK(hot.find("EXTRAPOLATED") != std::string::npos);
    cd.temp = 125;
    cd.corner = "tt_125C_1v80";
    auto edge = liberty::write(chr::corner_library(kit_lib, "t", cd, {}));
    CHECK(edge.find("EXTRAPOLATED") == std::string::npos);
}
