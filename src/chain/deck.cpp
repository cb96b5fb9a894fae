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

// sources a print line
constexpr size_t kPrintChunk = 16;

int index_of(const std::vector<std::string>& names, const std::string& name) {
    for (size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == lower(name)) return static_cast<int>(i);
    return -1;
}

// ports against pins, as check's direct deck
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

template <class F>
std::string instance(const std::string& name, const chr::CellSpec& cell, const std::vector<std::string>& ports, F net_of) {
    std::string line = name;
    for (auto& p : ports) line += " " + net_of(p);
    return line + " " + cell.name + "\n";
}

std::string key_of(unsigned s, double t, double g, int level) {
    return std::to_string(s) + " " + num(t) + " " + num(g) + (level >= 0 ? " hold" + std::to_string(level) : "");
}

void add_chain(ChainDeck& d, const chr::CellSpec& dut, const chr::CellSpec& driver, const ChainContext& ctx,
               std::ostringstream& src, std::ostringstream& inst) {
    const size_t n = dut.inputs.size();
    const std::string& tag = d.tag;
    const auto& drv_out = driver_output(driver);
    auto grounded = [&](const std::string& name, const std::string& node, const std::string& value) {
        src << name << tag << " " << node << tag << " 0 " << value << "\n";
        d.grounded.push_back(name + tag);
    };
    // the DUT's own pg sources
    for (auto& g : dut.pg_pins) {
        grounded("vdut_" + lower(g.name), "dut_" + lower(g.name), num(g.voltage));
        d.dut_pg.emplace_back("vdut_" + lower(g.name) + tag, g.voltage);
    }
    // drivers' and loads' pg sources
    for (auto& g : dut.pg_pins) grounded("voth_" + lower(g.name), "oth_" + lower(g.name), num(g.voltage));
    auto pg_net = [&](const chr::CellSpec& c, const std::string& port, const std::string& prefix) -> std::string {
        const chr::PgPin* g = chr::pg_of(c, port);
        return g ? prefix + lower(g->name) + tag : "";
    };
    // load pins no driver reaches
    auto state_net = [&](size_t j) {
        d.state_sources = true;
        return "st" + std::to_string(j) + tag;
    };
    // DUT and its ammeters
    inst << instance("xdut" + tag, dut, ctx.dut_ports, [&](const std::string& p) {
        if (auto net = pg_net(dut, p, "dut_"); !net.empty()) return net;
        if (int i = index_of(dut.inputs, p); i >= 0) return "dut_in" + std::to_string(i) + tag;
        for (size_t o = 0; o < dut.outputs.size(); ++o)
            if (lower(dut.outputs[o].name) == lower(p)) return "dut_out" + std::to_string(o) + tag;
        throw std::runtime_error("chain: port " + p + " of " + dut.name);
    });
    for (size_t i = 0; i < n; ++i) {
        src << "vam_in" << i << tag << " drv" << i << "_out" << tag << " dut_in" << i << tag << " dc 0\n";
        d.into_dut.push_back("vam_in" + std::to_string(i) + tag);
    }
    for (size_t o = 0; o < dut.outputs.size(); ++o) {
        src << "vam_out" << o << tag << " dut_out" << o << tag << " fan" << o << tag << " dc 0\n";
        d.out_of_dut.push_back("vam_out" + std::to_string(o) + tag);
    }
    d.cells = 1;
    // a driver an input
    for (size_t i = 0; i < n; ++i) {
        const std::string drv = "drv" + std::to_string(i);
        for (size_t j = 0; j < driver.inputs.size(); ++j)
            grounded("v" + drv + "_in" + std::to_string(j), drv + "_in" + std::to_string(j), "dc 0");
        inst << instance("x" + drv + tag, driver, ctx.driver_ports, [&](const std::string& p) {
            if (auto net = pg_net(driver, p, "oth_"); !net.empty()) return net;
            if (int j = index_of(driver.inputs, p); j >= 0) return drv + "_in" + std::to_string(j) + tag;
            if (lower(p) == lower(drv_out.name)) return drv + "_out" + tag;
            return drv + "_nc_" + lower(p) + tag;
        });
        ++d.cells;
        // k - 1 driver loads
        for (int c = 1; c < d.k; ++c) {
            const std::string x = "ld" + std::to_string(i) + "_" + std::to_string(c);
            inst << instance("x" + x + tag, dut, ctx.dut_ports, [&](const std::string& p) {
                if (auto net = pg_net(dut, p, "oth_"); !net.empty()) return net;
                if (int j = index_of(dut.inputs, p); j >= 0)
                    return static_cast<size_t>(j) == i ? drv + "_out" + tag : state_net(static_cast<size_t>(j));
                return x + "_" + lower(p) + tag;
            });
            ++d.cells;
        }
    }
    // m fanout loads, by their first input
    for (size_t o = 0; o < dut.outputs.size(); ++o)
        for (int c = 1; c <= d.m; ++c) {
            const std::string x = "fo" + std::to_string(o) + "_" + std::to_string(c);
            inst << instance("x" + x + tag, dut, ctx.dut_ports, [&](const std::string& p) {
                if (auto net = pg_net(dut, p, "oth_"); !net.empty()) return net;
                if (int j = index_of(dut.inputs, p); j >= 0)
                    return j == 0 ? "fan" + std::to_string(o) + tag : state_net(static_cast<size_t>(j));
                return x + "_" + lower(p) + tag;
            });
            ++d.cells;
        }
    if (d.state_sources)
        for (size_t j = 0; j < n; ++j) grounded("vst" + std::to_string(j), "st" + std::to_string(j), "dc 0");
    if (d.held) {
        size_t o = 0;
        while (dut.outputs[o].name != d.held_output) ++o;
        d.holder = "vhold" + tag;
        grounded("vhold", "fan" + std::to_string(o), "dc 0");
    }
}

}  // namespace

GridDeck grid_deck(const chr::CellSpec& dut, const chr::CellSpec& driver, const std::vector<std::pair<int, int>>& counts,
                   bool held, const std::vector<unsigned>& states, const ChainContext& ctx) {
    if (states.empty()) throw std::runtime_error("chain: no states to solve");
    if (ctx.temps.empty()) throw std::runtime_error("chain: no temperatures");
    if (counts.empty()) throw std::runtime_error("chain: no (k, m) to solve");
    for (auto [k, m] : counts)
        if (k < 1 || m < 1) throw std::runtime_error("chain: k and m must be at least 1");
    check_ports(dut, ctx.dut_ports);
    check_ports(driver, ctx.driver_ports);
    if (driver.pg_pins.size() != dut.pg_pins.size() ||
        std::any_of(driver.pg_pins.begin(), driver.pg_pins.end(),
                    [&](const chr::PgPin& g) { return !chr::pg_of(dut, g.name); }))
        throw std::runtime_error("chain: the driver " + driver.name + " has other pg pins than " + dut.name);
    const size_t n = dut.inputs.size();
    std::string held_output;
    for (auto& o : dut.outputs)
        if (!o.three_state.empty()) held_output = o.name;
    if (held && held_output.empty()) throw std::runtime_error("chain: " + dut.name + " has no three-state output to hold");
    const std::vector<unsigned> driver_for_level = {driver_state(driver, false), driver_state(driver, true)};

    GridDeck grid;
    grid.held = held;
    std::ostringstream src, inst;
    const bool one = counts.size() == 1;
    std::string listed;
    for (auto [k, m] : counts) {
        ChainDeck d;
        d.k = k;
        d.m = m;
        d.tag = one ? "" : "_k" + std::to_string(k) + "m" + std::to_string(m);
        if (std::any_of(grid.chains.begin(), grid.chains.end(), [&](const ChainDeck& c) { return c.tag == d.tag; }))
            throw std::runtime_error("chain: (k, m) = (" + std::to_string(k) + ", " + std::to_string(m) + ") named twice");
        d.held = held;
        d.held_output = held_output;
        d.states = states;
        d.driver_for_level = driver_for_level;
        add_chain(d, dut, driver, ctx, src, inst);
        grid.cells += d.cells;
        listed += (listed.empty() ? "" : ", ") + std::to_string(k) + " " + std::to_string(m);
        grid.chains.push_back(std::move(d));
    }

    // every chain's sources
    std::vector<std::string> printed;
    for (auto& d : grid.chains) {
        printed.insert(printed.end(), d.grounded.begin(), d.grounded.end());
        printed.insert(printed.end(), d.into_dut.begin(), d.into_dut.end());
        printed.insert(printed.end(), d.out_of_dut.begin(), d.out_of_dut.end());
    }
    std::string print;
    for (size_t i = 0; i < printed.size(); ++i)
        print += (i % kPrintChunk == 0 ? (i ? "\nprint" : "print") : "") + std::string(" i(") + printed[i] + ")";
    // ngspice 45's source stepping leaves its gmin on every node for the ops after it, so every solve at
    // 1e-18 comes before any at 1e-15.
    std::ostringstream solves;
    std::string state_list;
    for (unsigned s : states) state_list += (state_list.empty() ? "" : ",") + chr::state_bits(s, n);
    for (double g : {chr::kGminLow, chr::kGminHigh})
        for (unsigned s : states) {
            for (auto& d : grid.chains)
                for (size_t i = 0; i < n; ++i) {
                    const unsigned ds = driver_for_level[chr::input_value(s, i, n) ? 1 : 0];
                    for (size_t j = 0; j < driver.inputs.size(); ++j)
                        solves << "alter vdrv" << i << "_in" << j << d.tag << " dc="
                               << (chr::input_value(ds, j, driver.inputs.size()) ? num(ctx.vdd) : "0") << "\n";
                    if (d.state_sources)
                        solves << "alter vst" << i << d.tag << " dc=" << (chr::input_value(s, i, n) ? num(ctx.vdd) : "0") << "\n";
                }
            for (double t : ctx.temps) {
                solves << "option temp=" << num(t) << "\n";
                for (int level = held ? 0 : -1; level < (held ? 2 : 0); ++level) {
                    if (held)
                        for (auto& d : grid.chains) solves << "alter " << d.holder << " dc=" << (level ? num(ctx.vdd) : "0") << "\n";
                    solves << "option gmin=" << num(g) << "\ndestroy all\necho @@chain " << key_of(s, t, g, level)
                           << "\nop\n" << print << "\necho @@end\n";
                }
            }
        }
    // netlists copied into the run folder
    std::string netlists, includes, temps;
    for (auto& [file, sha] : ctx.files) {
        std::ifstream in(file, std::ios::binary);
        std::ostringstream text;
        text << in.rdbuf();
        if (!in) throw std::runtime_error("chain: cannot read netlist " + file);
        const std::string copy = "netlist" + std::to_string(grid.files.size() + 1) + ".spice";
        grid.files.push_back({copy, std::make_shared<const std::string>(text.str())});
        netlists += "* netlist " + std::filesystem::path(file).filename().string() + " sha256 " +
                    sim::sha256_hex(*grid.files.back().text) + ", copied into the run folder as " + copy + "\n";
        includes += ".include " + copy + "\n";
    }
    for (size_t i = 0; i < ctx.temps.size(); ++i) temps += (i ? "," : "") + num(ctx.temps[i]);
    std::map<std::string, std::string> values = {
        {"cell", dut.name},
        {"driver", driver.name},
        {"driver_states", chr::when_string(driver_for_level[0], driver.inputs) + " for 0, " +
                              chr::when_string(driver_for_level[1], driver.inputs) + " for 1"},
        {"counts", one ? "fanin-fanout k = " + std::to_string(counts[0].first) + ", fanout m = " +
                             std::to_string(counts[0].second)
                       : std::to_string(counts.size()) + " chains of fanin-fanout k and fanout m"},
        {"cells", std::to_string(grid.cells)},
        {"grid", one ? "" : "* Every (k, m) is a chain of its own, on its own nets with its own sources, their names ending in\n"
                            "* _k<k>m<m>; ground alone is shared, and one op solves every chain. (k, m): " + listed + ".\n"},
        {"held", held ? "the DUT's three-state output " + held_output + " disabled and held at 0 and at vdd by " +
                            (one ? grid.chains[0].holder : "vhold_k<k>m<m>") + ", whose power is the DUT's (DR17)"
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
    grid.text = sim::fill_template(sim::deck_template("chain"), values);
    return grid;
}

size_t chain_transistors(const chr::CellSpec& dut, size_t dut_transistors, size_t driver_transistors, int k, int m) {
    const size_t n = dut.inputs.size();
    const size_t copies = 1 + n * static_cast<size_t>(k - 1) + dut.outputs.size() * static_cast<size_t>(m);
    return copies * dut_transistors + n * driver_transistors;
}

std::vector<std::vector<std::pair<int, int>>> deck_groups(const std::vector<std::pair<int, int>>& counts,
                                                          const std::vector<size_t>& sizes, size_t budget) {
    if (sizes.size() != counts.size()) throw std::runtime_error("chain: a size for every (k, m)");
    std::vector<std::vector<std::pair<int, int>>> groups;
    size_t used = 0;
    for (size_t i = 0; i < counts.size(); ++i) {
        if (groups.empty() || used + sizes[i] > budget) {
            groups.emplace_back();
            used = 0;
        }
        groups.back().push_back(counts[i]);
        used += sizes[i];
    }
    return groups;
}

ChainDeck chain_deck(const chr::CellSpec& dut, const chr::CellSpec& driver, int k, int m, bool held,
                     const std::vector<unsigned>& states, const ChainContext& ctx) {
    GridDeck grid = grid_deck(dut, driver, {{k, m}}, held, states, ctx);
    ChainDeck d = std::move(grid.chains[0]);
    d.text = std::move(grid.text);
    d.files = std::move(grid.files);
    return d;
}

namespace {

using Blocks = std::map<std::string, std::map<std::string, double>>;

std::string chain_name(const chr::CellSpec& dut, const ChainDeck& deck, const ChainContext& ctx) {
    return dut.name + " (" + ctx.netlist_kind + ", chain k " + std::to_string(deck.k) + ", m " + std::to_string(deck.m) + ")";
}

std::string read_solves(const std::string& out, Blocks& blocks) {
    if (auto bad = sim::first_error_line(out); !bad.empty()) return "ngspice: " + bad;
    std::string twice;
    blocks = chr::read_blocks(out, "chain", &twice);
    if (!twice.empty()) return "solve " + twice + " printed twice";
    return "";
}

ChainResult read_points(const Blocks& blocks, const chr::CellSpec& dut, const ChainDeck& deck, const ChainContext& ctx) {
    ChainResult r;
    const std::string name = chain_name(dut, deck, ctx);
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
                        // a delivering source carries negative current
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
                // char's op checks, then KCL at the DUT's pins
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
                pt.compared_level = static_cast<int>(chr::highest_state(w));
                static_cast<ChainSolve&>(pt) = pt.levels[static_cast<size_t>(pt.compared_level)];
                // both levels must pass
                for (auto& l : pt.levels)
                    if (!l.verdict.ok) pt.verdict = l.verdict;
            }
            r.points.push_back(pt);
        }
    r.ok = r.error.empty();
    return r;
}

}  // namespace

ChainResult read_chain(const std::string& out, const chr::CellSpec& dut, const ChainDeck& deck, const ChainContext& ctx) {
    Blocks blocks;
    if (const std::string why = read_solves(out, blocks); !why.empty()) {
        ChainResult r;
        r.error = chain_name(dut, deck, ctx) + ": " + why;
        return r;
    }
    return read_points(blocks, dut, deck, ctx);
}

std::vector<ChainResult> read_grid(const std::string& out, const chr::CellSpec& dut, const GridDeck& grid,
                                   const ChainContext& ctx) {
    std::vector<ChainResult> results(grid.chains.size());
    Blocks blocks;
    const std::string why = read_solves(out, blocks);
    for (size_t c = 0; c < grid.chains.size(); ++c) {
        if (why.empty()) results[c] = read_points(blocks, dut, grid.chains[c], ctx);
        else results[c].error = chain_name(dut, grid.chains[c], ctx) + ": " + why;
    }
    return results;
}

}  // namespace sileak::chain
