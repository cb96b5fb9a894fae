// The channel law of one channel-connected stage: the reference paper's eq. (3) (II.B),
//   I = A (kT/q)^2 exp(-Vth / (N kT/q)),
// with N measured by the gate nudge (DR8) and held fixed, so the fit gives A and Vth (eq. (3)'s Vth is the
// 0 K intercept; DR15 bounds it by the stage's devices' own @m[vth]).
#pragma once
#include <vector>

#include "model/thermal.h"

namespace sileak::model {

struct ChannelLaw {
    double a = 0;     // A / V^2
    double vth = 0;   // V
    double n = 1;     // slope factor, >= 1
    double sign = 1;  // the measured current's sign
    bool at_bound = false;  // Vth held at an end of the stage's window
    double eval(double temp_c) const;
};

// Fits A and Vth with N given, in log space weighted by own size; a Vth outside [vth_low, vth_high] is held at
// the nearer end (at_bound) and A fitted again. Throws FitError for N < 1, mixed signs, a zero current or
// an empty window.
ChannelLaw fit_channel(const std::vector<Point>& points, double n, double vth_low, double vth_high);

}  // namespace sileak::model
