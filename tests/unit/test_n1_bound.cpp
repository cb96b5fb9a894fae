// N1's bound (architecture, section 1, N1): the estimate against the whole netlist per design, vector and
// temperature.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <limits>

#include "design/n1_bound.h"

using namespace sileak;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("N1 bound: 4.99 % passes and 5.01 % fails, above and below, on values that all differ") {
    for (double whole : {3.17e-9, 241.3e-12}) {
        for (int sign : {+1, -1}) {
            INFO("whole " << whole << " W, sign " << sign);
            auto in = design::n1_compare(whole * (1 + sign * 0.0499), whole);
            auto past = design::n1_compare(whole * (1 + sign * 0.0501), whole);
            CHECK(in.ok);
            CHECK(std::fabs(in.relative - sign * 0.0499) < 1e-9);
            CHECK(std::fabs(in.of_bound - 0.998) < 1e-9);
            CHECK(std::fabs(in.bound_w - 0.05 * whole) < 1e-12 * whole);
            CHECK_FALSE(past.ok);
            CHECK(std::fabs(past.of_bound - 1.002) < 1e-9);
            CHECK_THAT(past.reason, ContainsSubstring("outside 5 %"));
        }
    }
}

TEST_CASE("N1 bound: a whole-netlist value that is missing, zero, negative or garbled fails, and so does a garbled estimate") {
    const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
    for (double whole : {0.0, -1e-12, nan, inf}) {
        auto r = design::n1_compare(1e-12, whole);
        CHECK_FALSE(r.ok);
        CHECK(std::isinf(r.of_bound));
        CHECK_THAT(r.reason, ContainsSubstring("no positive number"));
    }
    for (double estimate : {-1e-12, nan, inf}) {
        auto r = design::n1_compare(estimate, 1e-12);
        CHECK_FALSE(r.ok);
        CHECK_THAT(r.reason, ContainsSubstring("the estimate"));
    }
}

TEST_CASE("N1 bound: n1_worst picks the worst design and vector, unequal errors in both orders, a failed value first") {
    const design::N1Point c17_a{"c17", "10110", 125, 101.2e-12, 100e-12};   // +1.2 %
    const design::N1Point c17_b{"c17", "01001", 125, 96.9e-12, 100.3e-12};  // -3.39 %
    const design::N1Point c432{"c432", "0110", 125, 5.21e-9, 5.02e-9};      // +3.78 %
    CHECK(design::n1_worst({c17_a, c17_b}) == 1);
    CHECK(design::n1_worst({c17_b, c17_a}) == 0);
    CHECK(design::n1_worst({c17_b, c432, c17_a}) == 1);
    CHECK(design::n1_worst({c432, c17_b}) == 0);
    CHECK(design::n1_worst({c17_a, {"c17", "11111", 125, 1e-12, 0}, c432}) == 1);
    CHECK(design::n1_worst({}) == -1);
}
