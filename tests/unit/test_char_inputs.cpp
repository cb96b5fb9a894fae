// char's inputs checked before anything runs (architecture, section 5, "Inputs, outputs and failures";
// issue 7, items 5, 6, 9): each limit just inside and just past it.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <limits>

#include "char/options.h"

using namespace sileak::chr;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("inputs: temperatures at the ends of -40..175 C pass - just past them fail") {
    CHECK(parse_temperatures("-40,175") == std::vector<double>{-40, 175});
    CHECK(parse_temperatures(" 25 , 85 ,125") == std::vector<double>{25, 85, 125});
    CHECK(parse_temperatures("-39.999,174.999") == std::vector<double>{-39.999, 174.999});
    CHECK_THROWS_WITH(parse_temperatures("-40.001"), ContainsSubstring("temperature -40.001 C lies outside -40..175 C"));
    CHECK_THROWS_WITH(parse_temperatures("175.001"), ContainsSubstring("temperature 175.001 C lies outside -40..175 C"));
    CHECK_THROWS_AS(parse_temperatures("25,175.001"), InputError);
}

TEST_CASE("inputs: a temperature that is no plain decimal fails - naming it") {
    for (const char* t : {"abc", "0x19", "nan", "inf", "-inf", "25C", "1e", "1e+", ".", "+", "2 5", "25..85", "--25"})
        CHECK_THROWS_WITH(parse_temperatures(t), ContainsSubstring(std::string("temperature '") + t));
    CHECK_THROWS_WITH(parse_temperatures("1e999"), ContainsSubstring("'1e999' is not finite"));
    CHECK(parse_temperatures("2.5e1,.5,3.") == std::vector<double>{25, 0.5, 3});
}

TEST_CASE("inputs: an empty temperature fails - in any place") {
    for (const char* t : {"", ",", "25,,85", ",25", "25,", " , 25"})
        CHECK_THROWS_WITH(parse_temperatures(t), ContainsSubstring("has an empty temperature"));
}

TEST_CASE("inputs: temperatures must be distinct - also in their corner name") {
    CHECK_THROWS_WITH(parse_temperatures("85,85"), ContainsSubstring("temperature 85 C is named twice"));
    CHECK_THROWS_WITH(parse_temperatures("85,25,85"), ContainsSubstring("temperature 85 C is named twice"));
    // 25 and 25.4 both round to tt_025C_1v80, in either order
    CHECK_THROWS_WITH(parse_temperatures("25,25.4"), ContainsSubstring("25 C and 25.4 C would both write corner tt_025C_1v80"));
    CHECK_THROWS_WITH(parse_temperatures("25.4,25"), ContainsSubstring("25.4 C and 25 C would both write corner tt_025C_1v80"));
    CHECK(parse_temperatures("25,25.6") == std::vector<double>{25, 25.6});  // tt_025C and tt_026C
    CHECK_THROWS_AS(check_temperatures({}, "tt", 1.8), InputError);
}

TEST_CASE("inputs: vdd must be positive and finite") {
    CHECK_NOTHROW(check_vdd(1.8));
    CHECK_NOTHROW(check_vdd(1e-6));
    CHECK_THROWS_WITH(check_vdd(0), ContainsSubstring("--vdd 0: the supply must be a positive voltage"));
    CHECK_THROWS_WITH(check_vdd(-1.8), ContainsSubstring("--vdd -1.8"));
    CHECK_THROWS_WITH(check_vdd(-1e-6), ContainsSubstring("--vdd -1e-06"));
    CHECK_THROWS_AS(check_vdd(std::numeric_limits<double>::quiet_NaN()), InputError);
    CHECK_THROWS_AS(check_vdd(std::numeric_limits<double>::infinity()), InputError);
}

TEST_CASE("inputs: a cell named twice fails - naming both spellings in either order") {
    const std::string inv = "sky130_fd_sc_hd__inv_8", nand = "sky130_fd_sc_hd__nand3_1";
    CHECK_NOTHROW(check_distinct_cells({"inv_8", "nand3_1"}, {inv, nand}));
    CHECK_THROWS_WITH(check_distinct_cells({"inv_8", inv}, {inv, inv}),
                      ContainsSubstring("cell sky130_fd_sc_hd__inv_8 is named twice in the cell list (as 'inv_8' and as 'sky130_fd_sc_hd__inv_8')"));
    CHECK_THROWS_WITH(check_distinct_cells({inv, "nand3_1", "inv_8"}, {inv, nand, inv}),
                      ContainsSubstring("(as 'sky130_fd_sc_hd__inv_8' and as 'inv_8')"));
}

TEST_CASE("inputs: a library set of letters, digits and underscores passes - a hyphen or an empty name fails") {
    for (const char* name : {"map", "map_2", "M", "_", "0"}) CHECK_NOTHROW(check_library_set(name));
    CHECK_THROWS_WITH(check_library_set("map-2"), ContainsSubstring("--library-set 'map-2': a library set is letters, digits and underscores"));
    CHECK_THROWS_WITH(check_library_set("-"), ContainsSubstring("--library-set '-'"));
    CHECK_THROWS_WITH(check_library_set(""), ContainsSubstring("--library-set names no library set"));
    for (const char* name : {"map.2", "map 2", "map/2", "map\xc3\xa9"}) CHECK_THROWS_AS(check_library_set(name), InputError);
}
