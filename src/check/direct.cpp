#include "check/direct.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>

#include "char/states.h"
#include "liberty/expr.h"
#include "sim/deck.h"
#include "sim/hash.h"
#include "sim/ngspice.h"

namespace sileak::check {
namespace {

std::string lc(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string text_of(double v) {
    std::ostringstream os;
    os.precision(12);
    os << v;
    return os.str();
}

// A source of the deck: its ngspice name and the voltage it holds in a state.
struct Src {
    std::string name;   // lower case, as ngspice prints it
    double fixed = 0;   // a pg source's voltage
    int input = -1;     // index of the input it drives, or -1
    bool holder = false;
};

// The sources of one instance: prefix "" for the unloaded cell, "h" for the held one.
std::vector<Src> sources_of(const chr::CellSpec& cell, const std::string& p, bool with_holder) {
    std::vector<Src> v;
    for (auto& g : cell.pg_pins) v.push_back({lc("v" + p + "pg_" + g.name), g.voltage, -1, false});
    for (size_t i = 0; i < cell.inputs.size(); ++i) v.push_back({lc("v" + p + "in_" + cell.inputs[i]), 0, static_cast<int>(i), false});
    if (with_holder) v.push_back({"vhold", 0, -1, true});
    return v;
}

}  // namespace

std::vector<std::string> subckt_ports(const std::string& file, const std::string& cell) {
    std::ifstream in(file);
    if (!in) throw std::runtime_error("check: cannot read netlist " + file);
    std::string line, joined;
    bool found = false, inside = false;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (inside) {
            if (!line.empty() && line[0] == '+') { joined += " " + line.substr(1); continue; }
            inside = false;  // read on: a second definition of the cell is refused below
        }
        std::istringstream is(line);
        std::string card, name;
        if (is >> card >> name && lc(card) == ".subckt" && lc(name) == lc(cell)) {
            if (found) throw std::runtime_error("check: " + file + " defines " + cell + " twice");
            found = inside = true;
            joined = line;
        }
    }
    if (!found) throw std::runtime_error("check: the netlist " + file + " has no subckt " + cell);
    std::istringstream is(joined);
    std::string w;
    std::vector<std::string> ports;
    is >> w >> w;  // .subckt NAME
    while (is >> w && w.find('=') == std::string::npos) ports.push_back(w);
    return ports;
}

DirectDeck direct_deck(const chr::CellSpec& cell, const DirectContext& ctx) {
    if (ctx.temps.empty()) throw std::runtime_error("check: no temperatures");
    DirectDeck d;
    const unsigned n = chr::state_count(cell.inputs.size());
    d.held.assign(n, false);
    for (auto& o : cell.outputs) {
        if (o.three_state.empty()) continue;
        if (!d.held_output.empty()) throw std::runtime_error(cell.name + ": more than one three-state output");
        d.held_output = o.name;
        auto e = liberty::parse_expr(o.three_state, cell.name + " " + o.name + " three_state");
        for (unsigned s = 0; s < n; ++s) d.held[s] = liberty::eval(e, chr::assignment(s, cell.inputs));
    }
    // The subckt's port order comes from the netlist file itself (its .subckt line, read here without
    // char's reader); each port must be a pin of the kit's Liberty, and every pin a port.
    const auto ports = subckt_ports(ctx.netlist_file, cell.name);
    std::vector<std::string> pins;
    for (auto& g : cell.pg_pins) pins.push_back(g.name);
    for (auto& i : cell.inputs) pins.push_back(i);
    for (auto& o : cell.outputs) pins.push_back(o.name);
    for (auto& pin : pins)
        if (std::none_of(ports.begin(), ports.end(), [&](const std::string& q) { return lc(q) == lc(pin); }))
            throw std::runtime_error("check: " + ctx.netlist_file + ": subckt " + cell.name + " has no port " + pin);
    if (ports.size() != pins.size())
        throw std::runtime_error("check: " + ctx.netlist_file + ": subckt " + cell.name + " has " +
                                 std::to_string(ports.size()) + " ports, the cell " + std::to_string(pins.size()) + " pins");
    std::ostringstream src, inst;
    auto instance = [&](const std::string& x, const std::string& p, bool holder) {
        for (auto& g : cell.pg_pins) src << "v" << p << "pg_" << g.name << " " << p << "n_" << g.name << " 0 " << text_of(g.voltage) << "\n";
        for (auto& in : cell.inputs) src << "v" << p << "in_" << in << " " << p << "n_" << in << " 0 dc 0\n";
        if (holder) src << "vhold " << p << "n_" << d.held_output << " 0 dc 0\n";
        inst << x;
        for (auto& q : ports) inst << " " << p << "n_" << q;
        inst << " " << cell.name << "\n";
    };
    instance("xdut", "", false);
    if (!d.held_output.empty()) instance("xheld", "h", true);

    const auto plain = sources_of(cell, "", false);
    const auto held = sources_of(cell, "h", !d.held_output.empty());
    auto print_of = [](const std::vector<Src>& v) {
        std::string s = "print";
        for (auto& x : v) s += " i(" + x.name + ")";
        return s;
    };
    std::ostringstream solves;
    for (unsigned s = 0; s < n; ++s) {
        const std::string p = d.held[s] ? "h" : "";
        for (size_t i = 0; i < cell.inputs.size(); ++i)
            solves << "alter v" << p << "in_" << lc(cell.inputs[i]) << " dc="
                   << (chr::input_value(s, i, cell.inputs.size()) ? text_of(ctx.vdd) : "0") << "\n";
        for (double t : ctx.temps) {
            solves << "option temp=" << text_of(t) << "\n";
            for (int level = 0; level < (d.held[s] ? 2 : 1); ++level) {
                if (d.held[s]) solves << "alter vhold dc=" << (level ? text_of(ctx.vdd) : "0") << "\n";
                for (const char* g : {"1e-18", "1e-15"})
                    solves << "option gmin=" << g << "\ndestroy all\necho @@check " << s << " " << text_of(t) << " " << g
                           << (d.held[s] ? " hold" + std::to_string(level) : "") << "\nop\n"
                           << print_of(d.held[s] ? held : plain) << "\necho @@end\n";
            }
        }
    }
    std::ifstream in(ctx.netlist_file, std::ios::binary);
    std::ostringstream netlist;
    netlist << in.rdbuf();
    if (!in) throw std::runtime_error("check: cannot read netlist " + ctx.netlist_file);
    const std::string copy = "netlist.spice";
    d.files.push_back({copy, std::make_shared<const std::string>(netlist.str())});

    std::string temps;
    for (size_t i = 0; i < ctx.temps.size(); ++i) temps += (i ? "," : "") + text_of(ctx.temps[i]);
    std::map<std::string, std::string> values = {
        {"cell", cell.name},          {"netlist_kind", ctx.netlist_kind},
        {"netlist_name", std::filesystem::path(ctx.netlist_file).filename().string()},
        {"netlist_copy", copy},       {"netlist_sha256", sim::sha256_hex(*d.files.back().text)},
        {"model_lib", ctx.model_lib}, {"corner", ctx.corner},
        {"model_sha256", ctx.model_sha256},     {"spiceinit_sha256", sim::sha256_hex(sim::spiceinit_text())},
        {"state_count", std::to_string(n)},     {"temps", temps},             {"sources", src.str()},
        {"instances", inst.str()},              {"solves", solves.str()}};
    d.text = sim::fill_template(sim::deck_template("check_leakage"), values);
    return d;
}

DirectResult read_direct(const std::string& out, const chr::CellSpec& cell, const DirectDeck& deck,
                         const DirectContext& ctx) {
    DirectResult r;
    if (auto bad = sim::first_error_line(out); !bad.empty()) {
        r.error = cell.name + " (" + ctx.netlist_kind + ", direct): ngspice: " + bad;
        return r;
    }
    // "@@check KEY" ... "@@end" blocks: KEY -> name -> value
    std::map<std::string, std::map<std::string, double>> blocks;
    {
        std::istringstream is(out);
        std::string line, key;
        bool inside = false;
        while (std::getline(is, line)) {
            if (line.rfind("@@check ", 0) == 0) {
                key = line.substr(8);
                while (!key.empty() && (key.back() == ' ' || key.back() == '\r')) key.pop_back();
                if (blocks.count(key)) {
                    r.error = cell.name + " (direct): solve " + key + " printed twice";
                    return r;
                }
                blocks[key];
                inside = true;
            } else if (line.rfind("@@end", 0) == 0) {
                inside = false;
            } else if (inside) {
                std::string name;
                double v;
                if (sim::parse_assignment(line, name, v)) blocks[key][name] = v;
            }
        }
    }
    const unsigned n = chr::state_count(cell.inputs.size());
    const auto plain = sources_of(cell, "", false);
    const auto held = sources_of(cell, "h", !deck.held_output.empty());
    for (unsigned s = 0; s < n; ++s)
        for (double t : ctx.temps) {
            DirectState ds;
            ds.state = s;
            ds.temp = t;
            const auto& srcs = deck.held[s] ? held : plain;
            std::string what = cell.name + " (" + ctx.netlist_kind + ", direct) state " + chr::when_string(s, cell.inputs) +
                               " at " + text_of(t) + " C";
            for (int level = 0; level < (deck.held[s] ? 2 : 1); ++level) {
                const double hold = level ? ctx.vdd : 0.0;
                double p[2] = {0, 0}, kcl = 0;
                int k = 0;
                for (const char* g : {"1e-18", "1e-15"}) {
                    std::string key = std::to_string(s) + " " + text_of(t) + " " + g +
                                      (deck.held[s] ? " hold" + std::to_string(level) : "");
                    auto it = blocks.find(key);
                    if (it == blocks.end()) {
                        r.error = what + ": no result for solve " + key;
                        return r;
                    }
                    for (auto& x : srcs) {
                        auto c = it->second.find("i(" + x.name + ")");
                        if (c == it->second.end()) {
                            r.error = what + ": no current for " + x.name;
                            return r;
                        }
                        double v = x.holder ? hold
                                   : x.input >= 0 ? (chr::input_value(s, static_cast<size_t>(x.input), cell.inputs.size()) ? ctx.vdd : 0.0)
                                                  : x.fixed;
                        p[k] += -v * c->second;  // a source delivering power carries a negative current
                        if (k == 0) kcl += c->second;
                    }
                    ++k;
                }
                auto verdict = chr::judge_state(p[0], p[1], kcl, ctx.vdd);
                if (!verdict.ok) {
                    ds.verdict = verdict;
                    if (r.error.empty())
                        r.error = what + (deck.held[s] ? " with " + deck.held_output + " held at " + text_of(hold) + " V" : "") +
                                  ": " + verdict.reason;
                }
                if (deck.held[s]) ds.held_power.push_back(p[0]);
                else ds.power = p[0];
            }
            if (deck.held[s]) ds.power = ds.held_power[chr::highest_state(ds.held_power)];
            r.states.push_back(ds);
        }
    r.ok = r.error.empty();
    return r;
}

int state_of_when(const std::string& when, const std::vector<std::string>& inputs) {
    auto e = liberty::parse_expr(when, "when");
    for (auto& p : liberty::pins(e))
        if (std::find(inputs.begin(), inputs.end(), p) == inputs.end()) return -1;
    const unsigned n = chr::state_count(inputs.size());
    int hit = -1;
    for (unsigned s = 0; s < n; ++s)
        if (liberty::eval(e, chr::assignment(s, inputs))) {
            if (hit >= 0) return -1;
            hit = static_cast<int>(s);
        }
    return hit;
}

}  // namespace sileak::check
