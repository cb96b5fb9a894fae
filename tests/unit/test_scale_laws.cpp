// The temperature laws (architecture, section 5, "Laws") against hand calculations, and the fit's bounds
// just inside and just past each limit (DR7, DR15) and the significance rule, on synthetic points made
// with known parameters.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <vector>

#include "model/channel.h"
#include "model/junction.h"
#include "model/linear.h"
#include "model/state_model.h"

using namespace sileak::model;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

const double kQ = 8.617333262e-5;  // k/q, V/K, written out here rather than taken from thermal.h
const std::vector<double> kTemps = {25, 85, 125};

// I = A (kT/q)^2 exp(-Vth / (N kT/q))
double channel_by_hand(double a, double vth, double n, double tc) {
    const double vt = kQ * (tc + 273.15);
    return a * vt * vt * std::exp(-vth / (n * vt));
}
// I = J (T/T0)^3 exp(-(Eg/k) (1/T - 1/T0)), T0 = 298.15 K
double junction_by_hand(double j, double eg, double tc) {
    const double t = tc + 273.15;
    return j * std::pow(t / 298.15, 3) * std::exp(-(eg / kQ) * (1 / t - 1 / 298.15));
}

std::vector<Point> points(double (*f)(double, double, double, double), double p1, double p2, double p3) {
    std::vector<Point> v;
    for (double t : kTemps) v.push_back({t, f(p1, p2, p3, t), 1.0});
    return v;
}
double channel4(double a, double vth, double n, double t) { return channel_by_hand(a, vth, n, t); }
double junction4(double j, double eg, double, double t) { return junction_by_hand(j, eg, t); }

// y = a + b x weighted by w, from the normal equations
Line normal_equations(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& w) {
    double sw = 0, swx = 0, swy = 0, swxx = 0, swxy = 0;
    for (size_t i = 0; i < x.size(); ++i) {
        sw += w[i];
        swx += w[i] * x[i];
        swy += w[i] * y[i];
        swxx += w[i] * x[i] * x[i];
        swxy += w[i] * x[i] * y[i];
    }
    Line l;
    l.b = (sw * swxy - swx * swy) / (sw * swxx - swx * swx);
    l.a = (swy - l.b * swx) / sw;
    return l;
}

// sum w (y + slope x) / sum w: the intercept of a line whose slope is held
double held_intercept(const std::vector<double>& x, const std::vector<double>& y, const std::vector<double>& w,
                      double slope) {
    double sw = 0, s = 0;
    for (size_t i = 0; i < x.size(); ++i) sw += w[i], s += w[i] * (y[i] + slope * x[i]);
    return s / sw;
}

}  // namespace

TEST_CASE("scale laws: channel, eq. (3), at 100 C against a hand calculation") {
    // kT/q = 8.617333262e-5 x 373.15 = 0.032155579067 V; (kT/q)^2 = 1.0339812651e-3 V^2;
    // -Vth/(N kT/q) = -1.1 / (1.3 x 0.032155579067) = -26.314371276; exp of it = 3.7309013019e-12;
    // I = 1000 x 1.0339812651e-3 x 3.7309013019e-12 = 3.8576820483e-12 A
    ChannelLaw law{1000, 1.1, 1.3, 1};
    CHECK_THAT(law.eval(100), WithinRel(3.8576820483e-12, 1e-9));
    law.sign = -1;  // a current measured negative stays negative
    CHECK_THAT(law.eval(100), WithinRel(-3.8576820483e-12, 1e-9));
}

TEST_CASE("scale laws: junction at 150 C against a hand calculation") {
    // (T/T0)^3 = (423.15 / 298.15)^3 = 2.8587659098; -(Eg/k)(1/T - 1/T0) = -(1.12 / 8.617333262e-5)
    // x (1/423.15 - 1/298.15) = 12.877334821; exp of it = 391341.09372;
    // I = 1e-15 x 2.8587659098 x 391341.09372 = 1.1187525778e-9 A
    JunctionLaw law{1e-15, 1.12, 1};
    CHECK_THAT(law.eval(150), WithinRel(1.1187525778e-9, 1e-9));
    CHECK_THAT(law.eval(25), WithinRel(1e-15, 1e-12));  // at T0 the law is J
}

TEST_CASE("scale laws: linear at 150 C against a hand calculation") {
    // I = 2e-12 x (1 + 3e-3 x (423.15 - 298.15)) = 2e-12 x 1.375 = 2.75e-12 A
    LinearLaw law{2e-12, 3e-3};
    CHECK_THAT(law.eval(150), WithinRel(2.75e-12, 1e-12));
    CHECK_THAT(law.eval(25), WithinRel(2e-12, 1e-12));
}

TEST_CASE("scale laws: the channel fit returns the parameters its points were made with") {
    auto p = points(channel4, 820, 1.06, 1.25);
    auto law = fit_channel(p, 1.25, 0.6, 1.5);
    CHECK_THAT(law.a, WithinRel(820.0, 1e-9));
    CHECK_THAT(law.vth, WithinRel(1.06, 1e-9));
    CHECK(law.sign == 1);
}

TEST_CASE("scale laws: the Vth window, just inside and just past either end, a bounded fit (DR7, DR15)") {
    auto p = points(channel4, 500, 0.8, 1.3);
    // inside: the points' own Vth, unheld
    auto in_low = fit_channel(p, 1.3, 0.799, 1.0);
    CHECK_THAT(in_low.vth, WithinRel(0.8, 1e-9));
    CHECK_FALSE(in_low.at_bound);
    auto in_high = fit_channel(p, 1.3, 0.5, 0.801);
    CHECK_THAT(in_high.vth, WithinRel(0.8, 1e-9));
    CHECK_FALSE(in_high.at_bound);
    // past either end: Vth held at that end, A fitted again, so the law no longer passes through the points
    auto past_low = fit_channel(p, 1.3, 0.801, 1.0);
    CHECK(past_low.vth == 0.801);
    CHECK(past_low.at_bound);
    auto past_high = fit_channel(p, 1.3, 0.5, 0.799);
    CHECK(past_high.vth == 0.799);
    CHECK(past_high.at_bound);
    CHECK(std::fabs(past_high.eval(125) / channel4(500, 0.8, 1.3, 125) - 1) > 1e-4);
    // a -Vth (DR7's sign error) can never come out of a bounded fit
    CHECK(fit_channel(points(channel4, 500, -0.8, 1.3), 1.3, 0.5, 1.0).vth == 0.5);
    CHECK_THROWS_WITH(fit_channel(p, 1.3, 1.0, 0.5), ContainsSubstring("is empty"));
}

TEST_CASE("scale laws: N >= 1, 0.999 fails and 1 passes (DR7)") {
    auto p = points(channel4, 500, 0.8, 1.0);
    CHECK_NOTHROW(fit_channel(p, 1.0, 0.5, 1.0));
    CHECK_THROWS_WITH(fit_channel(p, 0.999, 0.5, 1.0), ContainsSubstring("below 1"));
}

TEST_CASE("scale laws: Eg within 0.6..1.4 eV: 0.601 and 1.399 fit free, 0.599 is not diffusion, 1.401 is held (DR7)") {
    for (double eg : {0.601, 1.399}) {
        auto law = fit_junction(points(junction4, 3e-16, eg, 0));
        CHECK_THAT(law.eg, WithinRel(eg, 1e-9));
        CHECK_FALSE(law.at_bound);
    }
    // below 0.6 eV the current does not rise like diffusion: fit_state fits it with the linear law
    CHECK_THROWS_AS(fit_junction(points(junction4, 3e-16, 0.599, 0)), NotActivated);
    CHECK_THROWS_WITH(fit_junction(points(junction4, 3e-16, 0.599, 0)), ContainsSubstring("lies below 0.6 eV"));
    auto held = fit_junction(points(junction4, 3e-16, 1.401, 0));
    CHECK(held.eg == 1.4);
    CHECK(held.at_bound);
}

TEST_CASE("scale laws: a junction current flat in temperature is fitted by the linear law, with a note") {
    std::vector<Point> flat = {{25, 3.0e-14, 0.9}, {85, 3.1e-14, 0.1}, {125, 3.2e-14, 0.02}};
    auto m = fit_state({{"junction_0", Law::Junction, 0, flat}}, {3.3e-14, 3.1e-13, 1.6e-12}, {StageFacts{1.3, 0.5, 1.0}});
    REQUIRE(m.components.size() == 1);
    CHECK(m.components[0].law == Law::Linear);
    CHECK_THAT(m.components[0].note, ContainsSubstring("not a diffusion current"));
    CHECK_THAT(m.components[0].eval(85), WithinRel(3.1e-14, 0.02));
}

TEST_CASE("scale laws: a component measured negative fits with its sign") {
    // a junction current that flows against the total: its share is negative, its weight its size
    std::vector<Point> p;
    for (double t : kTemps) p.push_back({t, -junction_by_hand(2e-16, 1.1, t), -0.05});
    auto law = fit_junction(p);
    CHECK(law.sign == -1);
    CHECK_THAT(law.eg, WithinRel(1.1, 1e-9));
    CHECK_THAT(law.eval(105), WithinRel(-junction_by_hand(2e-16, 1.1, 105), 1e-9));
}

TEST_CASE("scale laws: significance, a component at 0.99 % of the total is listed, at 1.01 % fitted") {
    StageFacts stage{1.3, 0.5, 1.5};
    for (double share : {0.0099, 0.0101}) {
        // the channel carries the rest; the linear component's largest share, at 25 C, is `share`
        Series chan{"channel_0", Law::Channel, 0, {}};
        Series gidl{"gidl_0", Law::Linear, 0, {}};
        std::vector<double> total;
        for (double t : kTemps) {
            const double c = channel_by_hand(900, 1.0, 1.3, t);
            const double g = (t == 25 ? share / (1 - share) : share / 4) * channel_by_hand(900, 1.0, 1.3, 25) *
                             (1 + 1e-3 * (t - 25));
            total.push_back(c + g);
            chan.points.push_back({t, c, c / (c + g)});
            gidl.points.push_back({t, g, g / (c + g)});
        }
        StateModel m = fit_state({chan, gidl}, total, {stage});
        REQUIRE(m.components.size() == 2);
        CHECK_THAT(m.components[1].largest_share, WithinRel(share, 1e-9));
        CHECK(m.components[1].significant == (share > 0.01));
        CHECK(m.components[0].significant);
    }
}

TEST_CASE("scale laws: own-size weights, each |current| over the largest in either order - all-zero currents weigh nothing") {
    // the shares play no part
    const std::vector<Point> largest_last = {{25, 2e-12, 0.9}, {85, 3e-12, 0.5}, {125, -8e-12, -0.1}};
    const std::vector<Point> largest_first = {{25, -8e-12, -0.1}, {85, 3e-12, 0.5}, {125, 2e-12, 0.9}};
    const std::vector<double> last = own_size_weights(largest_last), first = own_size_weights(largest_first);
    REQUIRE(last.size() == 3);
    REQUIRE(first.size() == 3);
    CHECK_THAT(last[0], WithinRel(0.25, 1e-15));
    CHECK_THAT(last[1], WithinRel(0.375, 1e-15));
    CHECK(last[2] == 1.0);
    CHECK(first[0] == 1.0);
    CHECK_THAT(first[1], WithinRel(0.375, 1e-15));
    CHECK_THAT(first[2], WithinRel(0.25, 1e-15));

    const std::vector<Point> zero = {{25, 0, 0.5}, {85, 0, 0.5}, {125, 0, 0.5}};
    CHECK(own_size_weights(zero) == std::vector<double>{0, 0, 0});
    CHECK_THROWS_WITH(fit_linear(zero), ContainsSubstring("fewer than two weighted points"));
}

TEST_CASE("scale laws: a current that is not finite fails each law's fit") {
    for (double bad : {std::nan(""), HUGE_VAL}) {
        INFO("current " << bad);
        const std::vector<Point> p = {{25, 1e-12, 0.5}, {85, bad, 0.5}, {125, 2e-12, 0.5}};
        CHECK_THROWS_AS(fit_channel(p, 1.3, 0.5, 1.5), FitError);
        CHECK_THROWS_AS(fit_junction(p), FitError);
        CHECK_THROWS_AS(fit_linear(p), FitError);
    }
}

TEST_CASE("scale laws: the channel fit weighs by own size - A and Vth against the weighted sums by hand, free and held") {
    // three points off any one law, with shares that would weigh them otherwise
    const double n = 1.3;
    const std::vector<Point> p = {{25, 1e-12, 0.9}, {85, 6e-11, 0.5}, {125, 4e-10, 0.2}};
    const std::vector<double> w = {1e-12 / 4e-10, 6e-11 / 4e-10, 1};
    std::vector<double> x, y;
    for (auto& q : p) {
        // ln I - 2 ln(kT/q) = ln A - Vth / (N kT/q)
        const double vt = kQ * (q.temp_c + 273.15);
        x.push_back(1 / (n * vt));
        y.push_back(std::log(q.current) - 2 * std::log(vt));
    }
    const Line hand = normal_equations(x, y, w);
    const ChannelLaw law = fit_channel(p, n, 0.5, 1.5);
    CHECK_FALSE(law.at_bound);
    CHECK_THAT(law.vth, WithinRel(-hand.b, 1e-9));  // about 0.68 V
    CHECK_THAT(law.a, WithinRel(std::exp(hand.a), 1e-9));

    // Vth held at the window's upper end, 0.65 V, and ln A fitted again with the same weights
    const ChannelLaw held = fit_channel(p, n, 0.5, 0.65);
    REQUIRE(held.at_bound);
    CHECK(held.vth == 0.65);
    CHECK_THAT(held.a, WithinRel(std::exp(held_intercept(x, y, w, 0.65)), 1e-9));
}

TEST_CASE("scale laws: the junction fit weighs by own size - J and Eg against the weighted sums by hand, free and held") {
    auto line_of = [](const std::vector<Point>& p, std::vector<double>& x, std::vector<double>& y) {
        for (auto& q : p) {
            // ln I - 3 ln(T/T0) = ln J - (Eg/k) (1/T - 1/T0)
            const double t = q.temp_c + 273.15;
            x.push_back(1 / t - 1 / 298.15);
            y.push_back(std::log(q.current) - 3 * std::log(t / 298.15));
        }
    };
    const std::vector<Point> p = {{25, 1e-15, 0.05}, {85, 1.5e-13, 0.3}, {125, 3e-12, 0.6}};
    std::vector<double> x, y;
    line_of(p, x, y);
    const Line hand = normal_equations(x, y, {1e-15 / 3e-12, 1.5e-13 / 3e-12, 1});
    const JunctionLaw law = fit_junction(p);
    CHECK_FALSE(law.at_bound);
    CHECK_THAT(law.eg, WithinRel(-hand.b * kQ, 1e-9));  // about 0.82 eV
    CHECK_THAT(law.j, WithinRel(std::exp(hand.a), 1e-9));

    // steeper points: Eg about 1.69 eV free, held at 1.4 eV and ln J fitted again with the same weights
    const std::vector<Point> steep = {{25, 1e-18, 0.05}, {85, 3e-14, 0.3}, {125, 1e-11, 0.6}};
    std::vector<double> xs, ys;
    line_of(steep, xs, ys);
    const std::vector<double> ws = {1e-18 / 1e-11, 3e-14 / 1e-11, 1};
    CHECK(-normal_equations(xs, ys, ws).b * kQ > 1.6);
    const JunctionLaw held = fit_junction(steep);
    REQUIRE(held.at_bound);
    CHECK(held.eg == 1.4);
    CHECK_THAT(held.j, WithinRel(std::exp(held_intercept(xs, ys, ws, 1.4 / kQ)), 1e-9));
}

TEST_CASE("scale laws: the linear fit weighs by own size - G and g of a negative component against the weighted sums by hand") {
    // a component that flows against the total: its shares are negative, its weights its size
    const std::vector<Point> p = {{25, -2e-12, -0.5}, {85, -2.6e-12, -0.3}, {125, -2.5e-12, -0.02}};
    std::vector<double> x, y;
    for (auto& q : p) {
        x.push_back(q.temp_c + 273.15 - 298.15);
        y.push_back(q.current);
    }
    // I = G + G g (T - T0)
    const Line hand = normal_equations(x, y, {2 / 2.6, 1, 2.5 / 2.6});
    const LinearLaw law = fit_linear(p);
    CHECK_THAT(law.g0, WithinRel(hand.a, 1e-9));  // about -2.10 pA
    CHECK_THAT(law.slope, WithinRel(hand.b / hand.a, 1e-9));  // about 2.48e-3 per K
    CHECK(law.g0 < 0);
}
