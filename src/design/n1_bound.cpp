#include "design/n1_bound.h"

#include <cmath>
#include <limits>
#include <sstream>

#include "char/states.h"

namespace sileak::design {

N1Row n1_compare(double estimate_w, double whole_w) {
    N1Row r;
    std::ostringstream why;
    if (!std::isfinite(whole_w) || whole_w <= 0) {
        why << "the whole netlist's leakage " << whole_w << " W is no positive number";
    } else if (!std::isfinite(estimate_w) || estimate_w < 0) {
        why << "the estimate " << estimate_w << " W is no number of 0 or more";
    } else {
        r.error_w = estimate_w - whole_w;
        r.bound_w = kN1Share * whole_w;
        r.relative = r.error_w / whole_w;
        r.of_bound = std::fabs(r.error_w) / r.bound_w;
        if (std::fabs(r.error_w) > r.bound_w)
            why << "the estimate is " << r.relative * 100 << " % off the whole netlist, outside 5 %";
    }
    r.reason = why.str();
    r.ok = r.reason.empty();
    if (!r.ok && r.bound_w == 0) r.of_bound = std::numeric_limits<double>::infinity();
    return r;
}

int n1_worst(const std::vector<N1Point>& points) {
    if (points.empty()) return -1;
    std::vector<double> of_bound;
    for (auto& p : points) of_bound.push_back(n1_compare(p.estimate_w, p.whole_w).of_bound);
    return static_cast<int>(chr::highest_state(of_bound));
}

}  // namespace sileak::design
