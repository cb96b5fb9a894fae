#include "model/channel.h"

#include <cmath>
#include <sstream>

namespace sileak::model {

double ChannelLaw::eval(double temp_c) const {
    const double vt = thermal_voltage(kelvin(temp_c));
    return sign * a * vt * vt * std::exp(-vth / (n * vt));
}

ChannelLaw fit_channel(const std::vector<Point>& points, double n, double vth_low, double vth_high) {
    if (!(n >= 1) || !std::isfinite(n)) {
        std::ostringstream os;
        os << "channel: N " << n << " is below 1";
        throw FitError(os.str());
    }
    ChannelLaw law;
    law.n = n;
    std::vector<double> x, y;
    int sign = 0;
    for (auto& p : points) {
        if (!(p.current != 0) || !std::isfinite(p.current)) throw FitError("channel: a current of zero or not finite");
        int s = p.current > 0 ? 1 : -1;
        if (sign && s != sign) throw FitError("channel: the current changes sign with temperature");
        sign = s;
        const double vt = thermal_voltage(kelvin(p.temp_c));
        // ln|I| - 2 ln(kT/q) = ln A - Vth * (1 / (N kT/q))
        x.push_back(1.0 / (n * vt));
        y.push_back(std::log(std::fabs(p.current)) - 2 * std::log(vt));
    }
    const std::vector<double> w = own_size_weights(points);
    Line l = weighted_line(x, y, w);
    law.a = std::exp(l.a);
    law.vth = -l.b;
    law.sign = sign;
    if (!(vth_low <= vth_high) || !std::isfinite(vth_low) || !std::isfinite(vth_high)) {
        std::ostringstream os;
        os << "channel: the stage's Vth window " << vth_low << ".." << vth_high << " V is empty";
        throw FitError(os.str());
    }
    // A bounded fit (DR7, DR15): Vth outside the stage's window is held at its nearer end and ln A fitted
    // again, so no fit can absorb a sign error by returning -Vth; how well the held fit predicts is P1's.
    if (law.vth < vth_low || law.vth > vth_high) {
        law.vth = law.vth < vth_low ? vth_low : vth_high;
        law.at_bound = true;
        double sw = 0, sy = 0;
        for (size_t i = 0; i < x.size(); ++i) sw += w[i], sy += w[i] * (y[i] + law.vth * x[i]);
        law.a = std::exp(sy / sw);
    }
    return law;
}

}  // namespace sileak::model
