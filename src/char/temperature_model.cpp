#include "char/temperature_model.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include "char/states.h"
#include "model/thermal.h"

namespace sileak::chr {

Components components_of(const Solve& s, double vdd) {
    Components c;
    for (size_t k = 0; k < s.stage_power.size(); ++k) {
        const double body = s.stage_body[k], gidl = s.stage_gidl.at(k);
        const double fed = k < s.stage_fed.size() ? s.stage_fed[k] : 0.0;
        c.channel.push_back(s.stage_power[k] / vdd - body);
        c.junction.push_back(body - gidl - fed);
        c.fed.push_back(fed);
        c.gidl.push_back(gidl);
    }
    c.gate = s.input_power / vdd;
    c.other = s.rest_power / vdd;
    return c;
}

namespace {

// Every solve of a result: a state's only one, or each holder level's.
std::vector<const Solve*> solves_of(const StateResult& st) {
    std::vector<const Solve*> v;
    if (st.held.empty()) v.push_back(&st);
    else for (auto& h : st.held) v.push_back(&h);
    return v;
}

}  // namespace

bool fed_with_channel(const std::vector<model::Point>& fed) {
    std::vector<model::Point> pts;
    for (auto& p : fed)
        if (p.current > 0 && p.share > model::kSignificantShare) pts.push_back(p);
    if (pts.size() < 2) return false;
    try {
        model::fit_junction(pts);
        return true;
    } catch (const model::FitError&) {
        return false;
    }
}

double solve_n(const Solve& so, int k, double temp_c, double vdd) {
    const size_t i = static_cast<size_t>(k);
    if (so.nudged_stage_power.size() <= i || so.stage_power.size() <= i) return 0;
    const double total = so.power / vdd;
    const double ch = so.stage_power[i] / vdd - so.stage_body[i];
    const double chn = so.nudged_stage_power[i] / vdd - so.nudged_stage_body[i];
    if (!(total > 0) || !(ch > model::kSignificantShare * total) || !(chn > ch)) return 0;
    return kNudge / (model::thermal_voltage(model::kelvin(temp_c)) * std::log(chn / ch));
}

std::vector<double> stage_n(const LeakageResult& r, int stages, double vdd) {
    std::vector<double> sum(static_cast<size_t>(stages), 0.0);
    std::vector<int> count(static_cast<size_t>(stages), 0);
    for (auto& st : r.states)
        for (const Solve* so : solves_of(st)) {
            if (so->nudged_stage_power.size() != static_cast<size_t>(stages)) continue;
            for (int k = 0; k < stages; ++k) {
                const double n = solve_n(*so, k, st.temp, vdd);
                if (n == 0) continue;
                sum[k] += n;
                ++count[k];
            }
        }
    std::vector<double> n(static_cast<size_t>(stages), 0.0);
    for (int k = 0; k < stages; ++k)
        if (count[k]) n[k] = sum[k] / count[k];
    return n;
}

model::CellModel cell_model(const CellSpec& cell, const LeakageDeck& deck, const LeakageResult& leak,
                            const CapResult& caps, const std::vector<double>& temps, double vdd) {
    model::CellModel m;
    m.name = cell.name;
    m.inputs = cell.inputs;
    for (auto& [t, pins] : caps.by_temp)
        for (auto& [pin, c] : pins) {
            m.capacitance[pin].rise.push_back(c.rise);
            m.capacitance[pin].fall.push_back(c.fall);
            m.capacitance[pin].capacitance.push_back(c.capacitance);
        }
    if (!leak.ok) {
        m.error = "char failed: " + leak.error;
        return m;
    }
    if (temps.size() < 2) {
        m.error = "one characterised temperature: a temperature model needs two or more";
        return m;
    }
    const int stages = deck.stage_count;
    // Each stage's facts: N from the nudge (one N a stage, DR8, DR15) and its Vth window: from the lowest
    // @m[vth] of its devices at the hottest characterised temperature to the highest 0 K extrapolation.
    const auto n = stage_n(leak, stages, vdd);
    const double hottest = *std::max_element(temps.begin(), temps.end());
    std::vector<model::StageFacts> facts(static_cast<size_t>(stages));
    for (int k = 0; k < stages; ++k) {
        double lo = std::numeric_limits<double>::infinity(), hi = -lo;
        for (auto& d : deck.devices) {
            if (d.stage != k) continue;
            // per state and holder level: vth against T, each device
            std::map<std::pair<unsigned, int>, std::vector<std::pair<double, double>>> lines;
            for (auto& st : leak.states) {
                auto solves = solves_of(st);
                for (size_t l = 0; l < solves.size(); ++l) {
                    auto it = solves[l]->vth.find(d.name);
                    if (it == solves[l]->vth.end()) continue;
                    lines[{st.state, static_cast<int>(l)}].push_back({model::kelvin(st.temp), it->second});
                    if (st.temp == hottest) lo = std::min(lo, it->second);
                }
            }
            for (auto& [key, pts] : lines) {
                std::vector<double> x, y, w;
                for (auto& [tk, v] : pts) x.push_back(tk), y.push_back(v), w.push_back(1);
                try {
                    hi = std::max(hi, model::weighted_line(x, y, w).a);  // the value at 0 K
                } catch (const model::FitError&) {
                }
            }
        }
        facts[static_cast<size_t>(k)] = {n[static_cast<size_t>(k)], lo, hi};
    }
    m.stages = facts;
    // Each state (each holder level of a disabled one): its components at each temperature, fitted.
    const unsigned n_states = state_count(cell.inputs.size());
    for (unsigned s = 0; s < n_states; ++s) {
        std::vector<const StateResult*> at;
        for (double t : temps)
            for (auto& st : leak.states)
                if (st.state == s && st.temp == t) at.push_back(&st);
        if (at.size() != temps.size()) {
            m.error = "state " + when_string(s, cell.inputs) + ": not at every characterised temperature";
            return m;
        }
        const int levels = at[0]->held.empty() ? 1 : static_cast<int>(at[0]->held.size());
        for (int level = 0; level < levels; ++level) {
            std::vector<model::Series> series;
            for (int k = 0; k < stages; ++k) {
                const std::string ks = std::to_string(k);
                series.push_back({"channel_" + ks, model::Law::Channel, k, {}});
                series.push_back({"junction_" + ks, model::Law::Junction, k, {}});
                series.push_back({"fed_junction_" + ks, model::Law::Junction, k, {}});
                series.push_back({"gidl_" + ks, model::Law::Linear, k, {}});
            }
            series.push_back({"gate", model::Law::Linear, -1, {}});
            series.push_back({"other", model::Law::Linear, -1, {}});
            std::vector<double> totals;
            for (size_t i = 0; i < temps.size(); ++i) {
                const Solve& so = at[i]->held.empty() ? *at[i] : at[i]->held[static_cast<size_t>(level)];
                const double total = so.power / vdd;
                totals.push_back(total);
                Components c = components_of(so, vdd);
                std::vector<double> values;
                for (int k = 0; k < stages; ++k) {
                    const size_t u = static_cast<size_t>(k);
                    values.insert(values.end(), {c.channel[u], c.junction[u], c.fed[u], c.gidl[u]});
                }
                values.push_back(c.gate);
                values.push_back(c.other);
                for (size_t j = 0; j < series.size(); ++j)
                    series[j].points.push_back({temps[i], values[j], total > 0 ? std::fabs(values[j]) / total : 0.0});
            }
            // a fed junction that rises like diffusion current moves into its stage's channel
            std::vector<bool> merged(static_cast<size_t>(stages), false);
            for (int k = 0; k < stages; ++k) {
                const size_t u = static_cast<size_t>(k);
                auto& channel = series[4 * u].points;
                auto& fed = series[4 * u + 2].points;
                if (!fed_with_channel(fed)) continue;
                merged[u] = true;
                for (size_t i = 0; i < temps.size(); ++i) {
                    channel[i].current += fed[i].current;
                    channel[i].share = totals[i] > 0 ? std::fabs(channel[i].current) / totals[i] : 0.0;
                    fed[i].current = fed[i].share = 0;
                }
            }
            // One N per stage for this state: the mean of its nudged values over the characterised temperatures
            // (DR15: N from 125 C alone missed inv_8 A at 150 C by 7.6 %); the stage's Vth window is shared.
            std::vector<model::StageFacts> state_facts = facts;
            for (int k = 0; k < stages; ++k) {
                double sum = 0;
                int count = 0;
                for (size_t i = 0; i < temps.size(); ++i) {
                    const Solve& so = at[i]->held.empty() ? *at[i] : at[i]->held[static_cast<size_t>(level)];
                    if (so.nudged_stage_power.size() != static_cast<size_t>(stages)) continue;
                    const double one = solve_n(so, k, temps[i], vdd);
                    if (one == 0) continue;
                    sum += one;
                    ++count;
                }
                // a stack of off devices all nudged together can show less than 1; N is held at 1 there
                state_facts[static_cast<size_t>(k)].n = count ? std::max(1.0, sum / count) : 0.0;
            }
            model::StateEntry e;
            e.state = s;
            e.when = when_string(s, cell.inputs);
            e.holder_level = at[0]->held.empty() ? -1 : level;
            try {
                // a channel whose stage had no nudge sample cannot be fitted with a measured N
                for (auto& se : series)
                    if (se.law == model::Law::Channel && state_facts[static_cast<size_t>(se.stage)].n == 0)
                        for (auto& p : se.points)
                            if (p.share > model::kSignificantShare)
                                throw model::FitError(se.name + ": its stage has no nudge sample to give N");
                e.model = model::fit_state(series, totals, state_facts);
                for (int k = 0; k < stages; ++k)
                    if (merged[static_cast<size_t>(k)])
                        for (auto& c : e.model.components)
                            if (c.name == "channel_" + std::to_string(k))
                                c.note += std::string(c.note.empty() ? "" : "; ") + kFedNote;
            } catch (const model::FitError& x) {
                m.error = "state " + e.when + (e.holder_level >= 0 ? (e.holder_level ? " (output held at vdd)" : " (output held at 0 V)") : "") +
                          ": " + x.what();
                return m;
            }
            m.states.push_back(e);
        }
    }
    m.ok = true;
    return m;
}

}  // namespace sileak::chr
