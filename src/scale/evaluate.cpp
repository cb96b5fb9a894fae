#include "scale/evaluate.h"

#include <algorithm>
#include <cmath>

#include "char/states.h"
#include "liberty/writer.h"
#include "model/thermal.h"

namespace sileak::scale {

std::vector<std::vector<const model::StateEntry*>> state_entries(const model::CellModel& c) {
    const unsigned n = chr::state_count(c.inputs.size());
    std::vector<std::vector<const model::StateEntry*>> by_state(n);
    for (auto& e : c.states) {
        if (e.state >= n)
            throw ModelError("cell " + c.name + ": state " + std::to_string(e.state) + " lies beyond its " +
                             std::to_string(n) + " states");
        if (e.when != chr::when_string(e.state, c.inputs))
            throw ModelError("cell " + c.name + ": state " + std::to_string(e.state) + " has when '" + e.when +
                             "', not '" + chr::when_string(e.state, c.inputs) + "'");
        by_state[e.state].push_back(&e);
    }
    for (unsigned s = 0; s < n; ++s) {
        auto& v = by_state[s];
        const std::string what = "cell " + c.name + " state " + chr::when_string(s, c.inputs);
        if (v.empty()) throw ModelError(what + " has no model");
        if (v.size() == 1 && v[0]->holder_level == -1) continue;
        // a disabled three-state state: fitted once per holder level, 0 V then vdd (DR2)
        if (v.size() != 2 || v[0]->holder_level != 0 || v[1]->holder_level != 1)
            throw ModelError(what + " has " + std::to_string(v.size()) +
                             " entries; a state has one (holder_level -1) or two (holder_level 0, then 1)");
    }
    return by_state;
}

double line_at(const std::vector<double>& t, const std::vector<double>& v, double temp) {
    const model::Line l = model::weighted_line(t, v, std::vector<double>(t.size(), 1.0));
    return l.a + l.b * temp;
}

EntryValue evaluate_entry(const model::StateEntry& e, double vdd, double temp) {
    EntryValue v;
    for (auto& c : e.model.components) {
        v.components.push_back({c.name, vdd * c.eval(temp)});
        v.power_w += v.components.back().power_w;
    }
    return v;
}

CellAtTemp evaluate_cell(const model::CellModel& c, double vdd, const std::vector<double>& char_temps, double temp) {
    CellAtTemp out;
    out.temp = temp;
    const auto by_state = state_entries(c);
    double sum = 0;
    for (unsigned s = 0; s < by_state.size(); ++s) {
        StateValue sv;
        sv.state = s;
        sv.when = chr::when_string(s, c.inputs);
        for (auto* e : by_state[s]) {
            EntryValue ev = evaluate_entry(*e, vdd, temp);
            const double w = ev.power_w;
            if (!std::isfinite(w) || w < 0)
                throw model::FitError("state " + sv.when + (e->holder_level >= 0 ? " (holder level " +
                                      std::to_string(e->holder_level) + ")" : std::string()) + ": the model gives " +
                                      liberty::fmt_number(w) + " W at " + liberty::fmt_number(temp) +
                                      " C, not a leakage power");
            if (e->holder_level >= 0) {
                sv.held_w.push_back(w);
                sv.held_components.push_back(ev.components);
            }
            // the larger holder level is written; a tie goes to the first (0 V), as char decides (DR2)
            if (e == by_state[s].front() || w > sv.power_w) {
                sv.power_w = w;
                sv.holder_level = e->holder_level;
                sv.components = std::move(ev.components);
            }
        }
        sum += sv.power_w;
        out.states.push_back(sv);
    }
    out.mean_w = sum / static_cast<double>(out.states.size());
    for (auto& [pin, p] : c.capacitance) {
        if (p.rise.size() != char_temps.size() || p.fall.size() != char_temps.size() ||
            p.capacitance.size() != char_temps.size())
            throw ModelError("cell " + c.name + " pin " + pin + ": capacitance points do not match the " +
                             std::to_string(char_temps.size()) + " characterised temperatures");
        out.caps[pin] = {line_at(char_temps, p.rise, temp), line_at(char_temps, p.fall, temp),
                         line_at(char_temps, p.capacitance, temp)};
    }
    return out;
}

std::string temps_list(const std::vector<double>& temps) {
    std::string s;
    for (double t : temps) s += (s.empty() ? "" : ", ") + liberty::fmt_number(t);
    return s;
}

std::string temps_range(const std::vector<double>& temps) {
    auto [lo, hi] = std::minmax_element(temps.begin(), temps.end());
    return liberty::fmt_number(*lo) + ".." + liberty::fmt_number(*hi);
}

Extrapolation extrapolation(double temp, const std::vector<double>& char_temps, double models_max) {
    Extrapolation x;
    const std::string t = liberty::fmt_number(temp);
    if (temp > models_max) {
        x.device_models = true;
        x.notes.push_back("the device models are extrapolated: " + t + " C lies above " +
                          liberty::fmt_number(models_max) + " C");
    }
    auto [lo, hi] = std::minmax_element(char_temps.begin(), char_temps.end());
    if (temp < *lo || temp > *hi) {
        x.fit = true;
        x.notes.push_back("the fit is extrapolated: " + t + " C lies outside the characterised " +
                          temps_range(char_temps) + " C");
    }
    return x;
}

}  // namespace sileak::scale
