#include "model/junction.h"

#include <cmath>
#include <sstream>

namespace sileak::model {

double JunctionLaw::eval(double temp_c) const {
    const double t = kelvin(temp_c);
    return sign * j * std::pow(t / kT0, 3) * std::exp(-(eg / kBoltzmannEv) * (1 / t - 1 / kT0));
}

JunctionLaw fit_junction(const std::vector<Point>& points) {
    std::vector<double> x, y;
    int sign = 0;
    for (auto& p : points) {
        if (!(p.current != 0) || !std::isfinite(p.current)) throw FitError("junction: a current of zero or not finite");
        int s = p.current > 0 ? 1 : -1;
        if (sign && s != sign) throw FitError("junction: the current changes sign with temperature");
        sign = s;
        const double t = kelvin(p.temp_c);
        // ln|I| - 3 ln(T/T0) = ln J - (Eg/k) (1/T - 1/T0)
        x.push_back(1 / t - 1 / kT0);
        y.push_back(std::log(std::fabs(p.current)) - 3 * std::log(t / kT0));
    }
    const std::vector<double> w = own_size_weights(points);
    Line l = weighted_line(x, y, w);
    JunctionLaw law;
    law.j = std::exp(l.a);
    law.eg = -l.b * kBoltzmannEv;
    law.sign = sign;
    if (law.eg < kEgLow) {
        std::ostringstream os;
        os << "junction: fitted Eg " << law.eg << " eV lies below " << kEgLow << " eV: not a diffusion current";
        throw NotActivated(os.str());
    }
    if (law.eg > kEgHigh) {
        // a bounded fit (DR7): Eg held at its upper end, ln J fitted again
        law.eg = kEgHigh;
        law.at_bound = true;
        double sw = 0, sy = 0;
        for (size_t i = 0; i < x.size(); ++i) sw += w[i], sy += w[i] * (y[i] + (law.eg / kBoltzmannEv) * x[i]);
        law.j = std::exp(sy / sw);
    }
    return law;
}

}  // namespace sileak::model
