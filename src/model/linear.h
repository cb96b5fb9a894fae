// The linear law of GIDL, gate and the rest (architecture, section 5, "Laws"): I = G (1 + g (T - T0)),
// T0 = 298.15 K.
#pragma once
#include <vector>

#include "model/thermal.h"

namespace sileak::model {

struct LinearLaw {
    double g0 = 0;     // A at T0
    double slope = 0;  // 1/K
    double eval(double temp_c) const;
};

// Least squares weighted by own size. Throws FitError with fewer than two points or G = 0.
LinearLaw fit_linear(const std::vector<Point>& points);

}  // namespace sileak::model
