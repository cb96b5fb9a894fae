#include "chain/deck.h"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>

#include "chain/cells.h"
#include "char/deck_common.h"
#include "char/states.h"
#include "sim/deck.h"
#include "sim/hash.h"
#include "sim/ngspice.h"

namespace sileak::chain {
namespace {

using chr::lower;
using chr::num;

// A chain's hundred sources are printed 16 to a print line, which keeps each control line short.
constexpr size_t kPrintChunk = 16;

int index_of(const std::vector<std::string>& names, const std::string& name) {
    for (size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == lower(name)) return static_cast<int>(i);
    return -1;
}

// Every port of the subckt is a pin of the cell and every pin a port (as check's direct deck requires).
void check_ports(const chr::CellSpec& cell, const std::vector<std::string>& ports) {
    std::vector<std::string> pins;
    for (auto& g : cell.pg_pins) pins.push_back(g.name);
    for (auto& i : cell.inputs) pins.push_back(i);
    for (auto& o : cell.outputs) pins.push_back(o.name);
    for (auto& pin : pins)
        if (index_of(ports, pin) < 0) throw std::runtime_error("chain: subckt " + cell.name + " has no port " + pin);
    if (ports.size() != pins.size())
        throw std::runtime_error("chain: subckt " + cell.name + " has " + std::to_string(ports.size()) +
                                 " ports, the cell " + std::to_string(pins.size()) + " pins");
}

// An instance line: each port of the subckt, in its order, on the net `net_of` gives for that pin.
template <class F>
std::string instance(const std::string& name, const chr::CellSpec& cell, const std::vector<std::string>& ports, F net_of) {
    std::string line = name;
    for (auto& p : ports) line += " " + net_of(p);
    return line + " " + cell.name + "\n";
}

std::string key_of(unsigned s, double t, double g, int level) {
    return std::to_string(s) + " " + num(t) + " " + num(g) + (level >= 0 ? " hold" + std::to_string(level) : "");
}

}  // namespace

ChainDeck chain_deck(const chr::CellSpec& dut, const chr::CellSpec& driver, int k, int m, bool held,
                     const std::vector<unsigned>& states, const ChainContext& ctx) {
    if (states.empty()) throw std::runtime_error("chain: no states to solve");
    if (ctx.temps.empty()) throw std::runtime_error("chain: no temperatures");
    if (k < 1 || m < 1) throw std::runtime_error("chain: k and m must be at least 1");
    check_ports(dut, ctx.dut_ports);
    check_ports(driver, ctx.driver_ports);
    ChainDeck d;
    d.k = k;
    d.m = m;
    d.held = held;
    d.states = states;
    const size_t n = dut.inputs.size();
    for (auto& o : dut.outputs)
        if (!o.three_state.empty()) d.held_output = o.name;
    if (held && d.held_output.empty()) throw std::runtime_error("chain: " + dut.name + " has no three-state output to hold");
    d.driver_for_level = {driver_state(driver, false), driver_state(driver, true)};
    const auto& drv_out = driver_output(driver);

    std::ostringstream src, inst;
    auto grounded = [&](const std::string& name, const std::string& node, const std::string& value) {
        src << name << " " << node << " 0 " << value << "\n";
        d.grounded.push_back(name);
    };
    // The DUT's own pg sources: its leakage is the power they deliver.
    for (auto& g : dut.pg_pins) {
        grounded("vdut_" + lower(g.name), "dut_" + lower(g.name), num(g.voltage));
        d.dut_pg.emplace_back("vdut_" + lower(g.name), g.voltage);
    }
    // The drivers' and loads' pg sources, one set for all of them.
    for (auto& g : dut.pg_pins) grounded("voth_" + lower(g.name), "oth_" + lower(g.name), num(g.voltage));
    if (driver.pg_pins.size() != dut.pg_pins.size() ||
        std::any_of(driver.pg_pins.begin(), driver.pg_pins.end(),
                    [&](const chr::PgPin& g) { return !chr::pg_of(dut, g.name); }))
        throw std::runtime_error("chain: the driver " + driver.name + " has other pg pins than " + dut.name);
    auto pg_net = [&](const chr::CellSpec& c, const std::string& port, const std::string& prefix) -> std::string {
        const chr::PgPin* g = chr::pg_of(c, port);
        return g ? prefix + lower(g->name) : "";
    };
    // The state's levels for the pins of load copies that no driver or DUT output reaches.
    bool need_state = false;
    auto state_net = [&](size_t j) {
        need_state = true;
        return "st" + std::to_string(j);
    };
    // The DUT: inputs through 0 V ammeters from the drivers, outputs through 0 V ammeters to the loads.
    inst << instance("xdut", dut, ctx.dut_ports, [&](const std::string& p) {
        if (auto net = pg_net(dut, p, "dut_"); !net.empty()) return net;
        if (int i = index_of(dut.inputs, p); i >= 0) return "dut_in" + std::to_string(i);
        for (size_t o = 0; o < dut.outputs.size(); ++o)
            if (lower(dut.outputs[o].name) == lower(p)) return "dut_out" + std::to_string(o);
        throw std::runtime_error("chain: port " + p + " of " + dut.name);
    });
    for (size_t i = 0; i < n; ++i) {
        src << "vam_in" << i << " drv" << i << "_out dut_in" << i << " dc 0\n";
        d.into_dut.push_back("vam_in" + std::to_string(i));
    }
    for (size_t o = 0; o < dut.outputs.size(); ++o) {
        src << "vam_out" << o << " dut_out" << o << " fan" << o << " dc 0\n";
        d.out_of_dut.push_back("vam_out" + std::to_string(o));
    }
    d.cells = 1;
    // One driver per input of the DUT, fed by ideal sources set per state; its other outputs are open.
    for (size_t i = 0; i < n; ++i) {
        for (size_t j = 0; j < driver.inputs.size(); ++j)
            grounded("vdrv" + std::to_string(i) + "_in" + std::to_string(j), "drv" + std::to_string(i) + "_in" + std::to_string(j), "dc 0");
        inst << instance("xdrv" + std::to_string(i), driver, ctx.driver_ports, [&](const std::string& p) {
            if (auto net = pg_net(driver, p, "oth_"); !net.empty()) return net;
            if (int j = index_of(driver.inputs, p); j >= 0) return "drv" + std::to_string(i) + "_in" + std::to_string(j);
            if (lower(p) == lower(drv_out.name)) return "drv" + std::to_string(i) + "_out";
            return "drv" + std::to_string(i) + "_nc_" + lower(p);
        });
        ++d.cells;
        // k - 1 further copies of the DUT on the driver's output, by the same input pin, in the DUT's state.
        for (int c = 1; c < k; ++c) {
            const std::string x = "ld" + std::to_string(i) + "_" + std::to_string(c);
            inst << instance("x" + x, dut, ctx.dut_ports, [&](const std::string& p) {
                if (auto net = pg_net(dut, p, "oth_"); !net.empty()) return net;
                if (int j = index_of(dut.inputs, p); j >= 0)
                    return static_cast<size_t>(j) == i ? "drv" + std::to_string(i) + "_out" : state_net(static_cast<size_t>(j));
                return x + "_" + lower(p);
            });
            ++d.cells;
        }
    }
    // m copies of the DUT on each of its outputs, by their first input; their other inputs at the state's
    // levels, their outputs open.
    for (size_t o = 0; o < dut.outputs.size(); ++o)
        for (int c = 1; c <= m; ++c) {
            const std::string x = "fo" + std::to_string(o) + "_" + std::to_string(c);
            inst << instance("x" + x, dut, ctx.dut_ports, [&](const std::string& p) {
                if (auto net = pg_net(dut, p, "oth_"); !net.empty()) return net;
                if (int j = index_of(dut.inputs, p); j >= 0)
                    return j == 0 ? "fan" + std::to_string(o) : state_net(static_cast<size_t>(j));
                return x + "_" + lower(p);
            });
            ++d.cells;
        }
    if (need_state)
        for (size_t j = 0; j < n; ++j) grounded("vst" + std::to_string(j), "st" + std::to_string(j), "dc 0");
    if (held) {
        size_t o = 0;
        while (dut.outputs[o].name != d.held_output) ++o;
        d.holder = "vhold";
        grounded(d.holder, "fan" + std::to_string(o), "dc 0");
    }

    // What each solve prints: every source's current.
    std::vector<std::string> printed = d.grounded;
    printed.insert(printed.end(), d.into_dut.begin(), d.into_dut.end());
    printed.insert(printed.end(), d.out_of_dut.begin(), d.out_of_dut.end());
    std::string print;
    for (size_t i = 0; i < printed.size(); ++i)
        print += (i % kPrintChunk == 0 ? (i ? "\nprint" : "print") : "") + std::string(" i(") + printed[i] + ")";
    // Every solve at gmin 1e-18 first, then every solve at 1e-15. ngspice 45's source stepping leaves its gmin
    // on every node's diagonal for the ops that follow (until a gmin stepping resets it): a stepping at
    // 1e-15 would put 1e-15 S from every node to ground into the later 1e-18 solves, and the gmin check
    // would compare two solves that both carry it.
    std::ostringstream solves;
    std::string state_list;
    for (unsigned s : states) state_list += (state_list.empty() ? "" : ",") + chr::state_bits(s, n);
    for (double g : {chr::kGminLow, chr::kGminHigh})
        for (unsigned s : states) {
            for (size_t i = 0; i < n; ++i) {
                const unsigned ds = d.driver_for_level[chr::input_value(s, i, n) ? 1 : 0];
                for (size_t j = 0; j < driver.inputs.size(); ++j)
                    solves << "alter vdrv" << i << "_in" << j << " dc="
                           << (chr::input_value(ds, j, driver.inputs.size()) ? num(ctx.vdd) : "0") << "\n";
                if (need_state)
                    solves << "alter vst" << i << " dc=" << (chr::input_value(s, i, n) ? num(ctx.vdd) : "0") << "\n";
            }
            for (double t : ctx.temps) {
                solves << "option temp=" << num(t) << "\n";
                for (int level = held ? 0 : -1; level < (held ? 2 : 0); ++level) {
                    if (held) solves << "alter " << d.holder << " dc=" << (level ? num(ctx.vdd) : "0") << "\n";
                    solves << "option gmin=" << num(g) << "\ndestroy all\necho @@chain " << key_of(s, t, g, level)
                           << "\nop\n" << print << "\necho @@end\n";
                }
            }
        }
    // Each netlist file goes into the run folder under a plain name, so the deck names no folder of the machine.
    std::string netlists, includes, temps;
    for (auto& [file, sha] : ctx.files) {
        std::ifstream in(file, std::ios::binary);
        std::ostringstream text;
        text << in.rdbuf();
        if (!in) throw std::runtime_error("chain: cannot read netlist " + file);
        const std::string copy = "netlist" + std::to_string(d.files.size() + 1) + ".spice";
        d.files.push_back({copy, std::make_shared<const std::string>(text.str())});
        netlists += "* netlist " + std::filesystem::path(file).filename().string() + " sha256 " +
                    sim::sha256_hex(*d.files.back().text) + ", copied into the run folder as " + copy + "\n";
        includes += ".include " + copy + "\n";
    }
    for (size_t i = 0; i < ctx.temps.size(); ++i) temps += (i ? "," : "") + num(ctx.temps[i]);
    std::map<std::string, std::string> values = {
        {"cell", dut.name},
        {"driver", driver.name},
        {"driver_states", chr::when_string(d.driver_for_level[0], driver.inputs) + " for 0, " +
                              chr::when_string(d.driver_for_level[1], driver.inputs) + " for 1"},
        {"k", std::to_string(k)},
        {"m", std::to_string(m)},
        {"cells", std::to_string(d.cells)},
        {"held", held ? "the DUT's three-state output " + d.held_output + " disabled and held at 0 and at vdd by " +
                            d.holder + ", whose power is the DUT's (DR17)"
                      : "the DUT's outputs driven by the DUT"},
        {"netlist_kind", ctx.netlist_kind},
        {"netlists", netlists},
        {"includes", includes},
        {"model_lib", ctx.model_lib},
        {"corner", ctx.corner},
        {"model_sha256", ctx.model_sha256},
        {"spiceinit_sha256", sim::sha256_hex(sim::spiceinit_text())},
        {"states", state_list},
        {"temps", temps},
        {"sources", src.str()},
        {"instances", inst.str()},
        {"solves", solves.str()}};
    d.text = sim::fill_template(sim::deck_template("chain"), values);
    return d;
}

ChainResult read_chain(const std::string& out, const chr::CellSpec& dut, const ChainDeck& deck, const ChainContext& ctx) {
    ChainResult r;
    const std::string name = dut.name + " (" + ctx.netlist_kind + ", chain k " + std::to_string(deck.k) + ", m " +
                             std::to_string(deck.m) + ")";
    if (auto bad = sim::first_error_line(out); !bad.empty()) {
        r.error = name + ": ngspice: " + bad;
        return r;
    }
    std::string twice;
    const auto blocks = chr::read_blocks(out, "chain", &twice);
    if (!twice.empty()) {
        r.error = name + ": solve " + twice + " printed twice";
        return r;
    }
    for (unsigned s : deck.states)
        for (double t : ctx.temps) {
            ChainPoint pt;
            pt.state = s;
            pt.temp = t;
            const std::string what = name + " state " + chr::when_string(s, dut.inputs) + " at " + num(t) + " C";
            for (int level = deck.held ? 0 : -1; level < (deck.held ? 2 : 0); ++level) {
                const double hold_v = level > 0 ? ctx.vdd : 0.0;
                ChainSolve so;
                double p[2] = {0, 0};
                int gi = 0;
                for (double g : {chr::kGminLow, chr::kGminHigh}) {
                    const std::string key = key_of(s, t, g, level);
                    auto it = blocks.find(key);
                    if (it == blocks.end()) {
                        r.error = what + ": no result for solve " + key;
                        return r;
                    }
                    auto cur = [&](const std::string& src) {
                        auto c = it->second.find("i(" + src + ")");
                        if (c == it->second.end()) throw std::runtime_error(what + ": no current for " + src);
                        return c->second;
                    };
                    try {
                        // a source delivering power carries a negative current
                        for (auto& [src, v] : deck.dut_pg) p[gi] += -v * cur(src);
                        if (deck.held) p[gi] += -hold_v * cur(deck.holder);
                        if (gi == 0) {
                            if (deck.held) so.holder_power = -hold_v * cur(deck.holder);
                            for (auto& src : deck.grounded) so.kcl += cur(src);
                            for (auto& [src, v] : deck.dut_pg) so.kcl_dut += -cur(src);
                            for (auto& src : deck.into_dut) so.input_current += cur(src);
                            for (auto& src : deck.out_of_dut) so.output_current += cur(src);
                            so.kcl_dut += so.input_current - so.output_current;
                        }
                    } catch (const std::runtime_error& e) {
                        r.error = e.what();
                        return r;
                    }
                    ++gi;
                }
                so.power = p[0];
                so.power_gmin_high = p[1];
                // char's op checks, with KCL over every source of the deck and again over the DUT's pins
                so.verdict = chr::judge_state(p[0], p[1], so.kcl, ctx.vdd);
                if (so.verdict.ok) {
                    so.verdict = chr::judge_state(p[0], p[1], so.kcl_dut, ctx.vdd);
                    if (!so.verdict.ok) so.verdict.reason = "at the DUT's pins: " + so.verdict.reason;
                }
                if (!so.verdict.ok && r.error.empty())
                    r.error = what + (deck.held ? " with " + deck.held_output + " held at " + num(hold_v) + " V" : "") +
                              ": " + so.verdict.reason;
                if (deck.held) pt.levels.push_back(so);
                else static_cast<ChainSolve&>(pt) = so;
            }
            if (deck.held) {
                std::vector<double> w;
                for (auto& l : pt.levels) w.push_back(l.power);
                pt.compared_level = static_cast<int>(chr::highest_state(w));  // the larger; ties go to 0 V
                static_cast<ChainSolve&>(pt) = pt.levels[static_cast<size_t>(pt.compared_level)];
                // the point passes only when both holder levels do
                for (auto& l : pt.levels)
                    if (!l.verdict.ok) pt.verdict = l.verdict;
            }
            r.points.push_back(pt);
        }
    r.ok = r.error.empty();
    return r;
}

}  // namespace sileak::chain
