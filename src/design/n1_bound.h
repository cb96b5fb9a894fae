// N1's bound: |estimate - whole netlist| <= 5 % of the whole netlist's leakage, per design, vector and
// temperature (the reference paper's claim, IV, Table 2).
#pragma once
#include <string>
#include <vector>

namespace sileak::design {

constexpr double kN1Share = 0.05;

struct N1Row {
    double error_w = 0;    // estimate - whole
    double bound_w = 0;    // 5 % of the whole
    double relative = 0;   // error / whole, signed
    double of_bound = 0;   // |error| / bound; a miss above 1
    bool ok = false;
    std::string reason;    // empty when ok
};

// A whole-netlist value that is not a positive finite number, or an estimate that is not a finite number
// of 0 or more, fails with its reason and counts as infinitely far outside.
N1Row n1_compare(double estimate_w, double whole_w);

struct N1Point {
    std::string design;
    std::string vector;
    double temp = 0;
    double estimate_w = 0;
    double whole_w = 0;
};

// The point farthest outside the bound, or least inside it; ties go to the first; -1 with no points.
int n1_worst(const std::vector<N1Point>& points);

}  // namespace sileak::design
