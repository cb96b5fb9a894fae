#include "char/capacitance.h"

#include <cctype>
#include <cmath>
#include <sstream>

#include "char/deck_common.h"
#include "char/states.h"
#include "liberty/expr.h"
#include "sim/deck.h"

namespace sileak::chr {

std::map<std::string, bool> sensitizing_state(const CellSpec& cell, const std::string& pin) {
    std::vector<std::string> others;
    for (auto& i : cell.inputs)
        if (i != pin) others.push_back(i);
    std::map<std::string, bool> all_low;
    for (auto& o : others) all_low[o] = false;
    if (cell.outputs.empty() || cell.outputs[0].function.empty()) return all_low;
    auto f = liberty::parse_expr(cell.outputs[0].function);
    const unsigned n = others.empty() ? 1u : state_count(others.size());
    for (unsigned s = 0; s < n; ++s) {
        auto a = others.empty() ? std::map<std::string, bool>{} : assignment(s, others);
        auto a0 = a, a1 = a;
        a0[pin] = false;
        a1[pin] = true;
        if (liberty::eval(f, a0) != liberty::eval(f, a1)) return a;
    }
    return all_low;
}

std::map<std::string, bool> disabling_state(const CellSpec& cell, const OutputPin& out) {
    auto e = liberty::parse_expr(out.three_state, cell.name + " pin " + out.name + " three_state");
    const unsigned n = state_count(cell.inputs.size());
    for (unsigned s = 0; s < n; ++s) {
        auto a = assignment(s, cell.inputs);
        if (liberty::eval(e, a)) return a;
    }
    throw std::runtime_error(cell.name + ": three_state \"" + out.three_state + "\" of " + out.name +
                             " is true in no state, so its driver is never off");
}

std::vector<CapPin> capacitance_pins(const CellSpec& cell) {
    std::vector<CapPin> pins;
    for (auto& in : cell.inputs) pins.push_back({in, sensitizing_state(cell, in), false});
    for (auto& o : cell.outputs)
        if (!o.three_state.empty()) pins.push_back({o.name, disabling_state(cell, o), true});
    return pins;
}

PinCap measured_cap(double rise, double fall) { return {rise, fall, 0.5 * (rise + fall)}; }

std::string capacitance_deck(const CellSpec& cell, const spice::Subckt& net, const DeckContext& ctx,
                             const CapTiming& tm) {
    if (ctx.temps.empty()) throw std::runtime_error("no temperatures to characterise");
    std::ostringstream body;
    // one instance per input pin, each with its own nets; the supplies are shared
    for (auto& g : cell.pg_pins) body << "v" << g.name << " " << g.name << " 0 " << num(g.voltage) << "\n";
    const auto pins = capacitance_pins(cell);
    for (auto& cp : pins) {
        const std::string& pin = cp.pin;
        const auto& side = cp.side;
        std::string tag = "_" + pin;
        body << "* " << pin << (cp.output ? " (three-state output, driver off)" : "") << " ramped; "
             << (cp.output ? "inputs:" : "other inputs:");
        for (auto& [o, v] : side) body << " " << o << "=" << v;
        body << "\n";
        body << "vcap" << tag << " " << pin << tag << " 0 pwl(0 0 " << num(tm.rise_at) << " 0 "
             << num(tm.rise_at + tm.ramp) << " " << num(ctx.vdd) << " " << num(tm.fall_at) << " " << num(ctx.vdd)
             << " " << num(tm.fall_at + tm.ramp) << " 0)\n";
        for (auto& [o, v] : side)
            body << "vside" << tag << "_" << o << " " << o << tag << " 0 " << (v ? num(ctx.vdd) : "0") << "\n";
        body << "x" << tag;
        for (auto& p : net.ports) body << " " << (pg_of(cell, p) ? p : p + tag);
        body << " " << net.name << "\n";
    }
    std::ostringstream solves;
    const double mid = 0.5 * (tm.rise_at + tm.ramp + tm.fall_at);
    for (double t : ctx.temps) {
        solves << "option temp=" << num(t) << "\ndestroy all\necho @@cap " << num(t) << "\n";
        solves << "tran " << num(tm.step) << " " << num(tm.stop) << " 0 " << num(tm.step) << "\n";
        for (auto& cp : pins) {
            const std::string& pin = cp.pin;
            std::string v = "vcap_" + lower(pin);
            solves << "meas tran qrise_" << lower(pin) << " integ i(" << v << ") from=" << num(0.5 * tm.rise_at)
                   << " to=" << num(mid) << "\n";
            solves << "meas tran qfall_" << lower(pin) << " integ i(" << v << ") from=" << num(mid)
                   << " to=" << num(tm.stop) << "\n";
            solves << "print qrise_" << lower(pin) << " qfall_" << lower(pin) << "\n";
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
    auto blocks = read_blocks(out, "cap", nullptr);
    for (double t : ctx.temps) {
        auto it = blocks.find(num(t));
        if (it == blocks.end()) { r.error = cell.name + " capacitance at " + num(t) + " C: no result"; return r; }
        for (auto& cp : capacitance_pins(cell)) {
            const std::string& pin = cp.pin;
            auto qr = it->second.find("qrise_" + lower(pin));
            auto qf = it->second.find("qfall_" + lower(pin));
            if (qr == it->second.end() || qf == it->second.end()) {
                r.error = cell.name + " capacitance of " + pin + " at " + num(t) + " C: no charge printed";
                return r;
            }
            // the source delivers charge on the rising edge (negative current) and takes it back on the fall
            PinCap c = measured_cap(-qr->second / ctx.vdd, qf->second / ctx.vdd);
            if (!(c.rise > 0) || !(c.fall > 0)) {
                r.error = cell.name + " capacitance of " + pin + " at " + num(t) + " C: non-positive charge (rise " +
                          num(c.rise) + " F, fall " + num(c.fall) + " F)";
                return r;
            }
            r.by_temp[t][pin] = c;
        }
    }
    r.ok = true;
    return r;
}

}  // namespace sileak::chr
