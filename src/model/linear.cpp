#include "model/linear.h"

#include <cmath>

namespace sileak::model {

double LinearLaw::eval(double temp_c) const { return g0 * (1 + slope * (kelvin(temp_c) - kT0)); }

LinearLaw fit_linear(const std::vector<Point>& points) {
    std::vector<double> x, y;
    for (auto& p : points) {
        x.push_back(kelvin(p.temp_c) - kT0);
        y.push_back(p.current);
    }
    const std::vector<double> w = own_size_weights(points);
    Line l = weighted_line(x, y, w);
    if (l.a == 0) throw FitError("linear: the current at T0 is zero");
    return LinearLaw{l.a, l.b / l.a};
}

}  // namespace sileak::model
