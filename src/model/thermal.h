// Shared by the temperature laws (R4; architecture, section 5, "Laws"): kT/q, kelvin, and the weighted
// two-parameter least squares every law's fit reduces to.
#pragma once
#include <stdexcept>
#include <string>
#include <vector>

namespace sileak::model {

constexpr double kBoltzmannEv = 8.617333262e-5;  // k/q, V/K (eV/K)
constexpr double kKelvin = 273.15;
constexpr double kT0 = 298.15;                   // K, 25 C: the laws' reference temperature
constexpr double kSignificantShare = 0.01;       // a component is fitted when above 1 % of the total somewhere

inline double kelvin(double celsius) { return celsius + kKelvin; }
inline double thermal_voltage(double kelvin_t) { return kBoltzmannEv * kelvin_t; }  // kT/q, V

// An unphysical or impossible fit: the cell's model fails, naming why.
struct FitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One characterised point of a component: temperature (C), current (A, power-equivalent: P = vdd x I) and
// its share of the state's total at that temperature (which decides whether the point is fitted).
struct Point {
    double temp_c = 0;
    double current = 0;
    double share = 0;
};

// y = a + b x, least squares weighted by w (each residual times sqrt(w)). Needs two distinct x with
// positive weight; throws FitError otherwise.
struct Line {
    double a = 0, b = 0;
};
Line weighted_line(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& w);

// The fit's weights: each point's current over the largest of the component's points. The laws are fitted
// in log space, where a point of small current would otherwise pull as hard as the largest; weighting by
// share of the total instead let a stack's 25 C point tilt the line and put every state above its direct
// value at 150 C. Throws FitError for a current that is not finite.
std::vector<double> own_size_weights(const std::vector<Point>& points);

}  // namespace sileak::model
