#include "model/thermal.h"

#include <algorithm>
#include <cmath>

namespace sileak::model {

Line weighted_line(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& w) {
    if (x.size() != y.size() || x.size() != w.size()) throw FitError("fit: points and weights differ in number");
    double sw = 0, sx = 0, sy = 0;
    size_t used = 0;
    for (size_t i = 0; i < x.size(); ++i) {
        if (!(w[i] > 0)) continue;
        if (!std::isfinite(x[i]) || !std::isfinite(y[i])) throw FitError("fit: a point is not finite");
        sw += w[i], sx += w[i] * x[i], sy += w[i] * y[i], ++used;
    }
    if (used < 2) throw FitError("fit: fewer than two weighted points");
    const double mx = sx / sw, my = sy / sw;
    double sxx = 0, sxy = 0;
    for (size_t i = 0; i < x.size(); ++i) {
        if (!(w[i] > 0)) continue;
        sxx += w[i] * (x[i] - mx) * (x[i] - mx);
        sxy += w[i] * (x[i] - mx) * (y[i] - my);
    }
    if (!(sxx > 0)) throw FitError("fit: the points share one abscissa");
    Line l;
    l.b = sxy / sxx;
    l.a = my - l.b * mx;
    return l;
}

std::vector<double> own_size_weights(const std::vector<Point>& points) {
    double largest = 0;
    for (auto& p : points) {
        if (!std::isfinite(p.current)) throw FitError("fit: a point is not finite");
        largest = std::max(largest, std::fabs(p.current));
    }
    std::vector<double> w;
    for (auto& p : points) w.push_back(largest > 0 ? std::fabs(p.current) / largest : 0.0);
    return w;
}

}  // namespace sileak::model
