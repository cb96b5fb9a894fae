#include "char/capacitance.h"

#include <cctype>
#include <cmath>
#include <sstream>
#include <stdexcept>

#include "char/deck_common.h"
#include "char/states.h"
#include "liberty/expr.h"
#include "sim/deck.h"

namespace sileak::chr {

namespace {

std::string when_of(const std::map<std::string, bool>& side, const std::vector<std::string>& order) {
    std::string w;
    for (auto& i : order) {
        auto it = side.find(i);
        if (it == side.end()) continue;
        if (!w.empty()) w += '&';
        w += (it->second ? "" : "!") + i;
    }
    return w;
}

struct OutputExprs {
    bool has_function = false, has_three_state = false;
    liberty::Expr function, three_state;
};

std::vector<OutputExprs> output_exprs(const CellSpec& cell) {
    std::vector<OutputExprs> out;
    for (auto& o : cell.outputs) {
        OutputExprs e;
        if (!o.function.empty()) {
            e.has_function = true;
            e.function = liberty::parse_expr(o.function, cell.name + " pin " + o.name + " function");
        }
        if (!o.three_state.empty()) {
            e.has_three_state = true;
            e.three_state = liberty::parse_expr(o.three_state, cell.name + " pin " + o.name + " three_state");
        }
        out.push_back(std::move(e));
    }
    return out;
}

bool moves_an_output(const std::vector<OutputExprs>& outs, const std::map<std::string, bool>& low,
                     const std::map<std::string, bool>& high) {
    for (auto& o : outs) {
        const bool off_low = o.has_three_state && liberty::eval(o.three_state, low);
        const bool off_high = o.has_three_state && liberty::eval(o.three_state, high);
        if (off_low != off_high) return true;
        if (!off_low && o.has_function && liberty::eval(o.function, low) != liberty::eval(o.function, high))
            return true;
    }
    return false;
}

}  // namespace

std::vector<std::map<std::string, bool>> sensitizing_states(const CellSpec& cell, const std::string& pin) {
    std::vector<std::string> others;
    for (auto& i : cell.inputs)
        if (i != pin) others.push_back(i);
    const auto outs = output_exprs(cell);
    std::vector<std::map<std::string, bool>> found;
    const unsigned n = others.empty() ? 1u : state_count(others.size());
    for (unsigned s = 0; s < n; ++s) {
        auto side = others.empty() ? std::map<std::string, bool>{} : assignment(s, others);
        auto low = side, high = side;
        low[pin] = false;
        high[pin] = true;
        if (moves_an_output(outs, low, high)) found.push_back(side);
    }
    return found;
}

std::vector<std::map<std::string, bool>> disabling_states(const CellSpec& cell, const OutputPin& out) {
    auto e = liberty::parse_expr(out.three_state, cell.name + " pin " + out.name + " three_state");
    std::vector<std::map<std::string, bool>> found;
    const unsigned n = state_count(cell.inputs.size());
    for (unsigned s = 0; s < n; ++s) {
        auto a = assignment(s, cell.inputs);
        if (liberty::eval(e, a)) found.push_back(a);
    }
    if (found.empty())
        throw std::runtime_error(cell.name + ": three_state \"" + out.three_state + "\" of " + out.name +
                                 " is true in no state, so its driver is never off");
    return found;
}

std::vector<CapPin> capacitance_pins(const CellSpec& cell) {
    std::vector<CapPin> pins;
    for (auto& in : cell.inputs) {
        CapPin cp{in, false, true, sensitizing_states(cell, in), {}};
        if (cp.sides.empty()) {
            // no edge of the pin moves an output: measured with the other inputs all low
            cp.sensitized = false;
            std::map<std::string, bool> low;
            for (auto& o : cell.inputs)
                if (o != in) low[o] = false;
            cp.sides.push_back(low);
        }
        pins.push_back(std::move(cp));
    }
    for (auto& o : cell.outputs)
        if (!o.three_state.empty()) pins.push_back({o.name, true, true, disabling_states(cell, o), {}});
    for (auto& cp : pins)
        for (auto& side : cp.sides) cp.whens.push_back(when_of(side, cell.inputs));
    return pins;
}

PinCap measured_cap(double rise, double fall) { return {rise, fall, 0.5 * (rise + fall)}; }

WrittenCap largest_cap(const std::vector<PinCap>& states) {
    if (states.empty()) throw std::invalid_argument("no side states to pick the largest capacitance from");
    std::vector<double> rise, fall, cap;
    for (auto& s : states) {
        rise.push_back(s.rise);
        fall.push_back(s.fall);
        cap.push_back(s.capacitance);
    }
    WrittenCap w;
    w.rise_state = highest_state(rise);
    w.fall_state = highest_state(fall);
    w.capacitance_state = highest_state(cap);
    w.value = {rise[w.rise_state], fall[w.fall_state], cap[w.capacitance_state]};
    return w;
}

std::string capacitance_deck(const CellSpec& cell, const spice::Subckt& net, const DeckContext& ctx,
                             const CapTiming& tm) {
    if (ctx.temps.empty()) throw std::runtime_error("no temperatures to characterise");
    const auto pins = capacitance_pins(cell);

    // one instance per pin and side state, each on its own nets; the supplies are shared
    std::ostringstream body;
    for (auto& g : cell.pg_pins) body << "v" << g.name << " " << g.name << " 0 " << num(g.voltage) << "\n";
    for (auto& cp : pins)
        for (size_t k = 0; k < cp.sides.size(); ++k) {
            const std::string tag = "_" + cp.pin + "_" + std::to_string(k);
            body << "* " << cp.pin << (cp.output ? " (three-state output, driver off)" : "") << " ramped, side state "
                 << k << ":";
            for (auto& [o, v] : cp.sides[k]) body << " " << o << "=" << v;
            body << "\n";
            body << "vcap" << tag << " " << cp.pin << tag << " 0 pwl(0 0 " << num(tm.rise_at) << " 0 "
                 << num(tm.rise_at + tm.ramp) << " " << num(ctx.vdd) << " " << num(tm.fall_at) << " "
                 << num(ctx.vdd) << " " << num(tm.fall_at + tm.ramp) << " 0)\n";
            for (auto& [o, v] : cp.sides[k])
                body << "vside" << tag << "_" << o << " " << o << tag << " 0 " << (v ? num(ctx.vdd) : "0") << "\n";
            body << "x" << tag;
            for (auto& p : net.ports) body << " " << (pg_of(cell, p) ? p : p + tag);
            body << " " << net.name << "\n";
        }

    // both edges' charge, each instance and temperature
    std::ostringstream solves;
    const double mid = 0.5 * (tm.rise_at + tm.ramp + tm.fall_at);
    for (double t : ctx.temps) {
        solves << "option temp=" << num(t) << "\ndestroy all\necho @@cap " << num(t) << "\n";
        solves << "tran " << num(tm.step) << " " << num(tm.stop) << " 0 " << num(tm.step) << "\n";
        for (auto& cp : pins)
            for (size_t k = 0; k < cp.sides.size(); ++k) {
                const std::string id = lower(cp.pin) + "_" + std::to_string(k);
                solves << "meas tran qrise_" << id << " integ i(vcap_" << id << ") from=" << num(0.5 * tm.rise_at)
                       << " to=" << num(mid) << "\n";
                solves << "meas tran qfall_" << id << " integ i(vcap_" << id << ") from=" << num(mid)
                       << " to=" << num(tm.stop) << "\n";
                solves << "print qrise_" << id << " qfall_" << id << "\n";
            }
        solves << "echo @@end\n";
    }
    auto values = deck_header_values(cell, net, ctx);
    values["ramp"] = num(tm.ramp);
    values["subckt"] = spice::write_subckt(net);
    values["body"] = body.str();
    values["solves"] = solves.str();
    return sim::fill_template(sim::deck_template("capacitance"), values);
}

CapResult read_capacitance(const std::string& out, const CellSpec& cell, const DeckContext& ctx) {
    CapResult r;
    if (auto bad = sim::first_error_line(out); !bad.empty()) {
        r.error = cell.name + " (" + ctx.netlist_kind + ") capacitance: ngspice: " + bad;
        return r;
    }
    const auto pins = capacitance_pins(cell);
    auto blocks = read_blocks(out, "cap", nullptr);
    for (double t : ctx.temps) {
        auto it = blocks.find(num(t));
        if (it == blocks.end()) { r.error = cell.name + " capacitance at " + num(t) + " C: no result"; return r; }
        for (auto& cp : pins) {
            PinStates ps;
            for (size_t k = 0; k < cp.sides.size(); ++k) {
                const std::string id = lower(cp.pin) + "_" + std::to_string(k);
                const std::string where = cell.name + " capacitance of " + cp.pin +
                                          (cp.whens[k].empty() ? "" : " (" + cp.whens[k] + ")") + " at " + num(t) + " C";
                auto qr = it->second.find("qrise_" + id);
                auto qf = it->second.find("qfall_" + id);
                if (qr == it->second.end() || qf == it->second.end()) {
                    r.error = where + ": no charge printed";
                    return r;
                }
                // the source delivers charge on the rising edge (negative current) and takes it back on the fall
                PinCap c = measured_cap(-qr->second / ctx.vdd, qf->second / ctx.vdd);
                if (!(c.rise > 0) || !(c.fall > 0)) {
                    r.error = where + ": non-positive charge (rise " + num(c.rise) + " F, fall " + num(c.fall) + " F)";
                    return r;
                }
                ps.states.push_back(c);
            }
            ps.written = largest_cap(ps.states);
            r.by_temp[t][cp.pin] = ps.written.value;
            r.states[t][cp.pin] = std::move(ps);
        }
    }
    r.ok = true;
    return r;
}

}  // namespace sileak::chr
