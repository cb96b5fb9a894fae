#include "char/leakage.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

#include "char/deck_common.h"
#include "char/states.h"
#include "liberty/expr.h"
#include "model/thermal.h"
#include "sim/deck.h"

namespace sileak::chr {
namespace {

void check_ports(const CellSpec& cell, const spice::Subckt& net) {
    std::set<std::string> ports;
    for (auto& p : net.ports) ports.insert(lower(p));
    auto need = [&](const std::string& pin) {
        if (!ports.count(lower(pin)))
            throw spice::NetlistError(net.source + ": subckt " + net.name + " has no port " + pin);
    };
    for (auto& i : cell.inputs) need(i);
    for (auto& o : cell.outputs) need(o.name);
    for (auto& g : cell.pg_pins) need(g.name);
    for (auto& p : net.ports) {
        bool known = pg_of(cell, p) != nullptr;
        for (auto& i : cell.inputs) known |= lower(i) == lower(p);
        for (auto& o : cell.outputs) known |= lower(o.name) == lower(p);
        if (!known) throw spice::NetlistError(net.source + ": port " + p + " of " + net.name + " is not a pin of the cell");
    }
}

std::string temps_text(const std::vector<double>& t) {
    std::string s;
    for (size_t i = 0; i < t.size(); ++i) s += (i ? "," : "") + num(t[i]);
    return s;
}

}  // namespace

std::vector<bool> disabled_states(const CellSpec& cell) {
    const unsigned n = state_count(cell.inputs.size());
    std::vector<bool> off(n, false);
    const OutputPin* tri = nullptr;
    for (auto& o : cell.outputs)
        if (!o.three_state.empty()) {
            if (tri) throw std::runtime_error(cell.name + ": more than one three-state output (" + tri->name + ", " +
                                              o.name + ") is not handled");
            tri = &o;
        }
    if (!tri) return off;
    auto e = liberty::parse_expr(tri->three_state, cell.name + " pin " + tri->name + " three_state");
    for (unsigned s = 0; s < n; ++s) off[s] = liberty::eval(e, assignment(s, cell.inputs));
    return off;
}

LeakageDeck leakage_deck(const CellSpec& cell, const spice::Subckt& net, const DeckContext& ctx) {
    check_ports(cell, net);
    if (ctx.temps.empty()) throw std::runtime_error("no temperatures to characterise");
    LeakageDeck deck;
    std::vector<std::string> rails;
    for (auto& g : cell.pg_pins) rails.push_back(g.name);
    std::vector<int> stage = spice::channel_stages(net, rails, &deck.stage_count);
    deck.disabled = disabled_states(cell);
    for (auto& o : cell.outputs)
        if (!o.three_state.empty()) deck.held_output = o.name;

    // The split subckt: every MOSFET's rail terminals move to its stage's own rail nets.
    spice::Subckt split = net;
    split.name = "sileak_split";
    std::vector<std::set<std::string>> stage_rails(static_cast<size_t>(deck.stage_count));
    for (size_t i = 0; i < split.elements.size(); ++i) {
        if (stage[i] < 0) continue;
        for (auto& n : split.elements[i].nodes) {
            if (const PgPin* g = pg_of(cell, n)) {
                n = g->name + "_s" + std::to_string(stage[i]);
                stage_rails[static_cast<size_t>(stage[i])].insert(g->name);
            }
        }
    }
    std::vector<std::string> extra;
    for (int k = 0; k < deck.stage_count; ++k)
        for (auto& g : cell.pg_pins)
            if (stage_rails[static_cast<size_t>(k)].count(g.name)) extra.push_back(g.name + "_s" + std::to_string(k));
    for (auto& e : extra) split.ports.push_back(e);

    // Each MOSFET's gate through its own 0 V source inside the split subckt, which the nudge solve moves
    // 20 mV toward conduction (DR8); its device vectors give GIDL and @m[vth] per device.
    const size_t n_elements = split.elements.size();
    for (size_t i = 0; i < n_elements; ++i) {
        if (stage[i] < 0) continue;
        auto& e = split.elements[i];
        Device d;
        d.name = e.name;
        d.stage = stage[i];
        d.pfet = lower(e.model).find("pfet") != std::string::npos;
        d.vector = "." + lower(e.name) + (lower(e.name)[0] == 'x' ? ".m" + lower(e.model) : "");
        d.drain = lower(e.nodes[0]);
        d.source = lower(e.nodes[2]);
        const PgPin* body = pg_of(cell, net.elements[i].nodes[3]);
        d.body_voltage = body ? body->voltage : std::nan("");
        if (!deck.held_output.empty() && (lower(e.nodes[0]) == lower(deck.held_output) || lower(e.nodes[2]) == lower(deck.held_output)))
            deck.held_stage = stage[i];
        const std::string gate = e.nodes[1], inner = "sileak_g" + std::to_string(deck.devices.size());
        e.nodes[1] = inner;
        spice::Element src;
        src.name = "vng_" + std::to_string(deck.devices.size());
        src.nodes = {inner, gate};
        src.plain = {"dc", "0"};
        split.elements.push_back(src);
        deck.devices.push_back(d);
    }

    // inner nodes: source and drain nets that are neither pins nor rails
    std::set<std::string> outer;
    for (auto& port : split.ports) outer.insert(lower(port));
    std::set<std::string> inner;
    for (auto& d : deck.devices)
        for (auto* n : {&d.drain, &d.source})
            if (!outer.count(*n)) inner.insert(*n);
    deck.inner_nodes.assign(inner.begin(), inner.end());

    // One instance of the split subckt with its own sources; `p` prefixes its nets and source names.
    std::ostringstream supplies, inputs, inst;
    auto instance = [&](const std::string& x, const std::string& p, std::vector<Source>& sources) {
        for (auto& g : cell.pg_pins) {
            sources.push_back({lower("v" + p + g.name), "", g.voltage});
            supplies << "v" << p << g.name << " " << p << g.name << " 0 " << num(g.voltage) << "\n";
        }
        for (int k = 0; k < deck.stage_count; ++k)
            for (auto& g : cell.pg_pins) {
                if (!stage_rails[static_cast<size_t>(k)].count(g.name)) continue;
                std::string node = p + g.name + "_s" + std::to_string(k);
                const bool body = g.pg_type == "nwell" || g.pg_type == "pwell";
                sources.push_back({lower("v" + node), "", g.voltage, false, k, body});
                supplies << "v" << node << " " << node << " 0 " << num(g.voltage) << "\n";
            }
        for (auto& in : cell.inputs) {
            sources.push_back({lower("v" + p + "in_" + in), in, 0});
            inputs << "v" << p << "in_" << in << " " << p << in << " 0 dc 0\n";
        }
        inst << x;
        for (auto& port : split.ports) inst << ' ' << p << port;
        inst << " sileak_split\n";
    };
    instance("x1", "", deck.sources);
    if (!deck.held_output.empty()) {
        // The held instance: its output tied to an ideal source, set per solve to 0 or vdd (DR2).
        instance("x2", "h_", deck.held_sources);
        deck.held_sources.push_back({lower("vhold_" + deck.held_output), "", 0, true});
        supplies << "vhold_" << deck.held_output << " h_" << deck.held_output << " 0 dc 0\n";
    }

    auto print_of = [](const std::vector<Source>& sources) {
        std::string print = "print";
        for (auto& s : sources) print += " i(" + s.name + ")";
        return print;
    };
    const std::string print = print_of(deck.sources), print_held = print_of(deck.held_sources);
    // The device vectors of one instance, printed after the gmin 1e-18 solve.
    auto vectors_of = [&](const std::string& x) {
        std::string v;
        for (auto& d : deck.devices)
            for (const char* q : {"igidl", "igisl", "vth", "ibd", "ibs"}) v += (v.empty() ? "print" : "") + std::string(" @m.") + x + d.vector + "[" + q + "]";
        for (auto& n : deck.inner_nodes) v += (v.empty() ? "print" : "") + std::string(" v(") + x + "." + n + ")";
        return v.empty() ? v : v + "\n";
    };
    const std::string vectors = vectors_of("x1"), vectors_held = vectors_of("x2");
    // The nudge: every gate of the instance 20 mV toward conduction, and back.
    auto nudge_of = [&](const std::string& x, bool on) {
        std::string v;
        for (size_t i = 0; i < deck.devices.size(); ++i)
            v += "alter v." + x + ".vng_" + std::to_string(i) + " dc=" +
                 (on ? num(deck.devices[i].pfet ? -kNudge : kNudge) : "0") + "\n";
        return v;
    };
    const unsigned n_states = state_count(cell.inputs.size());
    std::ostringstream solves;
    for (unsigned s = 0; s < n_states; ++s) {
        const bool held = deck.disabled[s];
        const std::string p = held ? "h_" : "";
        for (size_t i = 0; i < cell.inputs.size(); ++i)
            solves << "alter v" << p << "in_" << lower(cell.inputs[i]) << " dc="
                   << (input_value(s, i, cell.inputs.size()) ? num(ctx.vdd) : "0") << "\n";
        for (double t : ctx.temps) {
            solves << "option temp=" << num(t) << "\n";
            for (int level = 0; level < (held ? kHolderLevels : 1); ++level) {
                if (held) solves << "alter vhold_" << lower(deck.held_output) << " dc=" << (level ? num(ctx.vdd) : "0") << "\n";
                const std::string hold_key = held ? " hold" + std::to_string(level) : "";
                for (double g : {kGminLow, kGminHigh}) {
                    // destroy all: a failed op then leaves nothing to print, never the last state's vectors
                    solves << "option gmin=" << num(g) << "\ndestroy all\necho @@op " << s << " " << num(t) << " "
                           << num(g) << hold_key << "\nop\n" << (held ? print_held : print) << "\n"
                           << (g == kGminLow ? (held ? vectors_held : vectors) : "") << "echo @@end\n";
                }
                if (!deck.devices.empty())
                    solves << "option gmin=" << num(kGminLow) << "\n" << nudge_of(held ? "x2" : "x1", true)
                           << "destroy all\necho @@nudge " << s << " " << num(t) << hold_key << "\nop\n"
                           << (held ? print_held : print) << "\necho @@end\n" << nudge_of(held ? "x2" : "x1", false);
            }
        }
    }
    auto values = deck_header_values(cell, net, ctx);
    values["state_count"] = std::to_string(n_states);
    values["temps"] = temps_text(ctx.temps);
    values["subckt"] = spice::write_subckt(split);
    values["supplies"] = supplies.str();
    values["inputs"] = inputs.str();
    values["instance"] = inst.str();
    values["solves"] = solves.str();
    deck.text = sim::fill_template(sim::deck_template("leakage"), values);
    return deck;
}

double delivered_power(const std::map<std::string, double>& currents, const std::vector<Source>& sources,
                       unsigned state, size_t n, const std::vector<std::string>& inputs, double vdd,
                       double hold_voltage) {
    double p = 0;
    for (auto& s : sources) {
        auto it = currents.find("i(" + s.name + ")");
        if (it == currents.end()) throw std::runtime_error("no current for source " + s.name);
        double v = s.holder ? hold_voltage : s.voltage;
        if (!s.input.empty()) {
            auto k = std::find(inputs.begin(), inputs.end(), s.input) - inputs.begin();
            v = input_value(state, static_cast<size_t>(k), n) ? vdd : 0.0;
        }
        p += -v * it->second;  // ngspice: a source delivering power carries a negative current
    }
    return p;
}

namespace {

// Power per stage and body current per stage from one solve's source currents (architecture, section 5,
// "Instrumented deck"); the holder's power goes to the stage that drives the output, else to the rest.
void split_by_stage(const std::map<std::string, double>& cur, const std::vector<Source>& sources, const LeakageDeck& deck,
                    unsigned state, const CellSpec& cell, double vdd, double hold_v, std::vector<double>& stage_power,
                    std::vector<double>& stage_body, double* input_power, double* rest_power) {
    stage_power.assign(static_cast<size_t>(deck.stage_count), 0.0);
    stage_body.assign(static_cast<size_t>(deck.stage_count), 0.0);
    double in_p = 0, rest = 0;
    for (auto& src : sources) {
        const double i = cur.at("i(" + src.name + ")");
        double v = src.holder ? hold_v : src.voltage;
        if (!src.input.empty()) {
            auto k = std::find(cell.inputs.begin(), cell.inputs.end(), src.input) - cell.inputs.begin();
            v = input_value(state, static_cast<size_t>(k), cell.inputs.size()) ? vdd : 0.0;
        }
        const double p = -v * i;
        if (src.stage >= 0) {
            stage_power[static_cast<size_t>(src.stage)] += p;
            // current into the bodies: what an nwell rail delivers, what a pwell rail takes back
            if (src.body) stage_body[static_cast<size_t>(src.stage)] += src.voltage > 0 ? -i : i;
        } else if (src.holder && deck.held_stage >= 0) {
            stage_power[static_cast<size_t>(deck.held_stage)] += p;
        } else if (!src.input.empty()) {
            in_p += p;
        } else {
            rest += p;
        }
    }
    if (input_power) *input_power = in_p;
    if (rest_power) *rest_power = rest;
}

// Junction current into the bodies at each inner node, from the devices' @m[ibd] and @m[ibs]. ngspice gives
// them in the nfet's sense for both kinds, so a reverse-biased junction reads negative in an nfet and a pfet.
bool node_junctions(const std::map<std::string, double>& cur, const std::string& inst, const LeakageDeck& deck,
                    std::map<std::string, double>& out) {
    out.clear();
    for (auto& n : deck.inner_nodes) out[n] = 0;
    for (auto& d : deck.devices)
        for (auto [net, q] : {std::pair{&d.drain, "ibd"}, std::pair{&d.source, "ibs"}}) {
            auto it = cur.find("@m." + inst + d.vector + "[" + q + "]");
            if (it == cur.end()) return false;
            if (out.count(*net)) out[*net] -= it->second;
        }
    return true;
}

bool node_voltages(const std::map<std::string, double>& cur, const std::string& inst, const LeakageDeck& deck,
                   std::map<std::string, double>& out) {
    out.clear();
    for (auto& n : deck.inner_nodes) {
        auto it = cur.find("v(" + inst + "." + n + ")");
        if (it == cur.end()) return false;
        out[n] = it->second;
    }
    return true;
}

std::vector<double> fed_by_stage(const std::map<std::string, double>& junction, const std::set<std::string>& fed,
                                 const LeakageDeck& deck) {
    std::vector<double> by_stage(static_cast<size_t>(deck.stage_count), 0.0);
    for (auto& n : fed) {
        auto it = junction.find(n);
        if (it == junction.end()) continue;
        for (auto& d : deck.devices)
            if (d.drain == n || d.source == n) {
                by_stage[static_cast<size_t>(d.stage)] += it->second;
                break;
            }
    }
    return by_stage;
}

}  // namespace

std::set<std::string> fed_nodes(const Solve& hottest, const LeakageDeck& deck, double temp_c) {
    const double limit = kFedBias * model::thermal_voltage(model::kelvin(temp_c));
    std::set<std::string> fed;
    for (auto& n : deck.inner_nodes) {
        auto v = hottest.node_v.find(n);
        if (v == hottest.node_v.end()) throw std::runtime_error("no voltage of the inner node " + n);
        bool all = true;
        for (auto& d : deck.devices)
            if (d.drain == n || d.source == n) all &= std::fabs(v->second - d.body_voltage) < limit;
        if (all) fed.insert(n);
    }
    return fed;
}

int written_holder_level(const std::vector<Solve>& held) {
    if (held.empty()) throw std::invalid_argument("no holder levels to pick from");
    std::vector<double> p;
    for (auto& h : held) p.push_back(h.power);
    return static_cast<int>(highest_state(p));
}

LeakageResult read_leakage(const std::string& out, const CellSpec& cell, const LeakageDeck& deck,
                           const DeckContext& ctx) {
    LeakageResult r;
    if (auto bad = sim::first_error_line(out); !bad.empty()) {
        r.error = cell.name + " (" + ctx.netlist_kind + "): ngspice: " + bad;
        return r;
    }
    // solve key "state temp gmin" (and " holdK" for a held state) -> currents
    std::string twice;
    auto solves = read_blocks(out, "op", &twice);
    auto nudges = read_blocks(out, "nudge", &twice);
    if (!twice.empty()) {
        r.error = cell.name + ": solve " + twice + " printed twice";
        return r;
    }
    const unsigned n_states = state_count(cell.inputs.size());
    if (deck.disabled.size() != n_states) {
        r.error = cell.name + ": the deck does not say which states are disabled";
        return r;
    }
    for (unsigned s = 0; s < n_states; ++s)
        for (double t : ctx.temps) {
            StateResult sr;
            sr.state = s;
            sr.temp = t;
            const bool held = deck.disabled[s];
            const auto& sources = held ? deck.held_sources : deck.sources;
            std::vector<Solve> levels;
            for (int level = 0; level < (held ? kHolderLevels : 1); ++level) {
                const double hold_v = level ? ctx.vdd : 0.0;
                std::string what = cell.name + " (" + ctx.netlist_kind + ") state " + when_string(s, cell.inputs) +
                                   " at " + num(t) + " C";
                if (held) what += " with " + deck.held_output + " held at " + num(hold_v) + " V";
                std::map<std::string, double> cur[2];
                int k = 0;
                for (double g : {kGminLow, kGminHigh}) {
                    std::string want = std::to_string(s) + " " + num(t) + " " + num(g) +
                                       (held ? " hold" + std::to_string(level) : "");
                    auto it = solves.find(want);
                    if (it == solves.end()) { r.error = what + ", gmin " + num(g) + ": no result"; return r; }
                    for (auto& src : sources)
                        if (!it->second.count("i(" + src.name + ")")) {
                            r.error = what + ", gmin " + num(g) + ": no current for " + src.name;
                            return r;
                        }
                    cur[k++] = it->second;
                }
                Solve so;
                so.currents = cur[0];
                so.power = delivered_power(cur[0], sources, s, cell.inputs.size(), cell.inputs, ctx.vdd, hold_v);
                so.power_gmin_high = delivered_power(cur[1], sources, s, cell.inputs.size(), cell.inputs, ctx.vdd, hold_v);
                for (auto& src : sources) so.kcl += cur[0].at("i(" + src.name + ")");
                if (held && hold_v != 0) so.holder_power = -hold_v * cur[0].at("i(" + sources.back().name + ")");
                so.verdict = judge_state(so.power, so.power_gmin_high, so.kcl, ctx.vdd);
                if (!so.verdict.ok && r.error.empty()) r.error = what + ": " + so.verdict.reason;
                // the split by stage, the devices' GIDL and Vth, and the nudged solve
                const std::string inst = held ? "x2" : "x1";
                split_by_stage(cur[0], sources, deck, s, cell, ctx.vdd, hold_v, so.stage_power, so.stage_body,
                               &so.input_power, &so.rest_power);
                so.stage_gidl.assign(static_cast<size_t>(deck.stage_count), 0.0);
                for (auto& d : deck.devices) {
                    const std::string v = "@m." + inst + d.vector;
                    auto gi = cur[0].find(v + "[igidl]"), gs = cur[0].find(v + "[igisl]"), vt = cur[0].find(v + "[vth]");
                    if (gi == cur[0].end() || gs == cur[0].end() || vt == cur[0].end()) {
                        r.error = what + ": no device vectors for " + d.name;
                        return r;
                    }
                    so.stage_gidl[static_cast<size_t>(d.stage)] += gi->second + gs->second;
                    so.vth[d.name] = vt->second;
                }
                if (!node_junctions(cur[0], inst, deck, so.node_junction) || !node_voltages(cur[0], inst, deck, so.node_v)) {
                    r.error = what + ": no junction currents or voltages of the inner nodes";
                    return r;
                }
                // the parts must add up to the total (section 5): a source left out of the split shows here
                double parts = so.input_power + so.rest_power;
                for (double p : so.stage_power) parts += p;
                if (std::fabs(parts - so.power) > 0.01 * std::fabs(so.power) && r.error.empty())
                    r.error = what + ": the components add up to " + num(parts) + " W, not the total " + num(so.power) + " W";
                if (!deck.devices.empty()) {
                    auto nu = nudges.find(std::to_string(s) + " " + num(t) + (held ? " hold" + std::to_string(level) : ""));
                    if (nu == nudges.end()) { r.error = what + ": no nudge solve"; return r; }
                    for (auto& src : sources)
                        if (!nu->second.count("i(" + src.name + ")")) { r.error = what + ", nudged: no current for " + src.name; return r; }
                    split_by_stage(nu->second, sources, deck, s, cell, ctx.vdd, hold_v, so.nudged_stage_power,
                                   so.nudged_stage_body, nullptr, nullptr);
                }
                levels.push_back(so);
            }
            if (held) {
                sr.written_level = written_holder_level(levels);
                static_cast<Solve&>(sr) = levels[static_cast<size_t>(sr.written_level)];
                sr.held = levels;
                // the written value stands only if both holder levels pass the op checks
                for (auto& l : levels)
                    if (!l.verdict.ok) sr.verdict = l.verdict;
            } else {
                static_cast<Solve&>(sr) = levels[0];
            }
            r.states.push_back(sr);
        }
    // the fed junctions of each state, classified at its hottest temperature
    if (r.error.empty() && !ctx.temps.empty()) {
        const double hottest = *std::max_element(ctx.temps.begin(), ctx.temps.end());
        for (unsigned s = 0; s < n_states; ++s) {
            auto at = [&](double t) -> StateResult& {
                for (auto& st : r.states)
                    if (st.state == s && st.temp == t) return st;
                throw std::logic_error("a state's temperature went missing");
            };
            StateResult& hot = at(hottest);
            const size_t levels = hot.held.empty() ? 1 : hot.held.size();
            for (size_t level = 0; level < levels; ++level) {
                const auto fed = fed_nodes(hot.held.empty() ? hot : hot.held[level], deck, hottest);
                for (double t : ctx.temps) {
                    StateResult& st = at(t);
                    Solve& so = st.held.empty() ? st : st.held[level];
                    so.stage_fed = fed_by_stage(so.node_junction, fed, deck);
                }
            }
            if (!hot.held.empty())
                for (double t : ctx.temps) {
                    StateResult& st = at(t);
                    static_cast<Solve&>(st) = st.held[static_cast<size_t>(st.written_level)];
                }
        }
    }
    r.ok = r.error.empty();
    return r;
}

}  // namespace sileak::chr
