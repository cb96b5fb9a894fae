#include "design/whole_netlist.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <deque>
#include <filesystem>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

#include "char/deck_common.h"
#include "char/judge.h"
#include "char/kit.h"
#include "char/options.h"
#include "check/direct.h"
#include "sim/deck.h"
#include "sim/derived_models.h"
#include "sim/hash.h"
#include "sim/models.h"
#include "sim/pool.h"
#include "sim/progress.h"
#include "sim/run_root.h"

namespace fs = std::filesystem;

namespace sileak::design {
namespace {

using chr::lower;
using chr::num;

constexpr size_t kPrintChunk = 16;

std::string key_of(size_t vector, double temp, double gmin) {
    return std::to_string(vector) + " " + num(temp) + " " + num(gmin);
}

std::string read_text(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    if (!in) throw std::runtime_error("whole netlist: cannot read netlist " + path);
    return text.str();
}

// the file that holds a cell's subckt
std::string cell_file(const WholeContext& ctx, const std::string& cell) {
    if (ctx.netlist_kind == "plain") return ctx.netlist;
    if (ctx.netlist_kind == "extracted") return (fs::path(ctx.netlist) / (cell + ".spice")).string();
    throw std::runtime_error("whole netlist: netlist kind '" + ctx.netlist_kind + "': plain or extracted");
}

bool is_output(const chr::CellSpec& c, const std::string& pin) {
    return std::any_of(c.outputs.begin(), c.outputs.end(), [&](const chr::OutputPin& o) { return o.name == pin; });
}

bool is_input(const chr::CellSpec& c, const std::string& pin) {
    return std::find(c.inputs.begin(), c.inputs.end(), pin) != c.inputs.end();
}

}  // namespace

std::string vector_text(const std::vector<bool>& vector) {
    std::string s;
    for (bool b : vector) s += b ? '1' : '0';
    return s;
}

WholeDeck whole_deck(const MappedDesign& design, const std::map<std::string, chr::CellSpec>& cells,
                     const std::vector<std::vector<bool>>& vectors, const WholeContext& ctx) {
    const std::string who = "whole netlist of " + design.name;
    if (vectors.empty()) throw std::runtime_error(who + ": no vector");
    if (ctx.temps.empty()) throw std::runtime_error(who + ": no temperature");
    if (design.instances.empty()) throw std::runtime_error(who + ": no instance");
    for (auto& v : vectors)
        if (v.size() != design.inputs.size())
            throw std::runtime_error(who + ": vector " + vector_text(v) + " has " + std::to_string(v.size()) +
                                     " bits for " + std::to_string(design.inputs.size()) + " primary inputs");

    // nets and their drivers
    std::map<std::string, std::string> node;  // design net -> deck node
    auto node_of = [&](const std::string& net) {
        auto it = node.find(net);
        if (it != node.end()) return it->second;
        const std::string n = "n" + std::to_string(node.size());
        node.emplace(net, n);
        return n;
    };
    std::map<std::string, std::vector<std::string>> drivers;  // net -> what drives it
    std::map<std::string, int> plain_drivers;  // net -> drivers that cannot be disabled
    for (size_t i = 0; i < design.inputs.size(); ++i) {
        const std::string& net = design.inputs[i];
        if (design.constants.count(net)) throw std::runtime_error(who + ": primary input " + net + " is also a constant");
        drivers[net].push_back("primary input " + net);
        ++plain_drivers[net];
    }
    for (auto& [net, level] : design.constants) {
        drivers[net].push_back("constant " + std::string(level ? "1" : "0"));
        ++plain_drivers[net];
    }
    std::set<std::string> names, kinds;
    for (auto& inst : design.instances) {
        if (!names.insert(inst.name).second) throw std::runtime_error(who + ": instance " + inst.name + " is named twice");
        auto c = cells.find(inst.cell);
        if (c == cells.end()) throw std::runtime_error(who + ": instance " + inst.name + ": no cell " + inst.cell);
        kinds.insert(inst.cell);
        for (auto& [pin, net] : inst.pins) {
            if (is_input(c->second, pin)) continue;
            if (!is_output(c->second, pin))
                throw std::runtime_error(who + ": instance " + inst.name + " (" + inst.cell + ") has no pin " + pin);
            bool three = false;
            for (auto& o : c->second.outputs)
                if (o.name == pin) three = !o.three_state.empty();
            if (!three) ++plain_drivers[net];
            drivers[net].push_back("instance " + inst.name + " pin " + pin);
        }
        for (auto& in : c->second.inputs)
            if (!inst.pins.count(in))
                throw std::runtime_error(who + ": instance " + inst.name + " (" + inst.cell + ") leaves input " + in +
                                         " unconnected");
    }
    for (auto& [net, from] : drivers)
        if (from.size() > 1 && plain_drivers[net] > 1) {
            std::string list;
            for (auto& f : from) list += (list.empty() ? "" : ", ") + f;
            throw std::runtime_error(who + ": net " + net + " has " + std::to_string(from.size()) + " drivers: " + list);
        }
    auto driven = [&](const std::string& net) { return drivers.count(net) > 0; };
    for (auto& inst : design.instances)
        for (auto& in : cells.at(inst.cell).inputs)
            if (!driven(inst.pins.at(in)))
                throw std::runtime_error(who + ": net " + inst.pins.at(in) + " at instance " + inst.name + " pin " + in +
                                         " is driven by nothing");
    for (auto& out : design.outputs)
        if (!driven(out)) throw std::runtime_error(who + ": primary output " + out + " is driven by nothing");

    // netlist files
    WholeDeck d;
    d.vectors = vectors;
    d.temps = ctx.temps;
    d.vdd = ctx.vdd;
    d.instances = design.instances.size();
    std::map<std::string, std::string> copy_of;  // file -> run file name
    std::string netlists, includes;
    std::map<std::string, std::vector<std::string>> ports;
    for (auto& k : kinds) {
        const std::string file = cell_file(ctx, k);
        if (!copy_of.count(file)) {
            const std::string copy = "netlist" + std::to_string(copy_of.size() + 1) + ".spice";
            copy_of[file] = copy;
            d.files.push_back({copy, std::make_shared<const std::string>(read_text(file))});
            netlists += "* netlist " + fs::path(file).filename().string() + " sha256 " + sim::sha256_hex(*d.files.back().text) +
                        ", copied into the run folder as " + copy + "\n";
            includes += ".include " + copy + "\n";
        }
        try {
            ports[k] = check::subckt_ports(file, k);
        } catch (const std::exception& e) {
            throw std::runtime_error(who + ": " + e.what());
        }
        const chr::CellSpec& c = cells.at(k);
        std::vector<std::string> pins;
        for (auto& g : c.pg_pins) pins.push_back(g.name);
        for (auto& i : c.inputs) pins.push_back(i);
        for (auto& o : c.outputs) pins.push_back(o.name);
        for (auto& pin : pins)
            if (std::none_of(ports[k].begin(), ports[k].end(), [&](const std::string& p) { return lower(p) == lower(pin); }))
                throw std::runtime_error(who + ": " + file + ": subckt " + k + " has no port " + pin);
        if (ports[k].size() != pins.size())
            throw std::runtime_error(who + ": " + file + ": subckt " + k + " has " + std::to_string(ports[k].size()) +
                                     " ports, the cell " + std::to_string(pins.size()) + " pins");
    }

    // sources: rails, primary inputs, constants
    std::ostringstream src, inst;
    std::map<std::string, double> rails;  // lower-case pg pin -> voltage
    for (auto& k : kinds)
        for (auto& g : cells.at(k).pg_pins) {
            auto [it, fresh] = rails.emplace(lower(g.name), g.voltage);
            if (!fresh && it->second != g.voltage)
                throw std::runtime_error(who + ": pg pin " + g.name + " of " + k + " is at " + num(g.voltage) + " V, of another cell at " +
                                         num(it->second) + " V");
        }
    // The rails are shared and read at their sources. Per-instance 0 V ammeters are left out: with them,
    // c432 at 25 C failed every convergence aid, also from a nodeset of the shared-rail solution.
    for (auto& [pg, v] : rails) {
        src << "vpg_" << pg << " pg_" << pg << " 0 " << num(v) << "\n";
        d.sources.push_back({"vpg_" + pg, v, -1});
    }
    for (size_t i = 0; i < design.inputs.size(); ++i) {
        src << "vin" << i << " " << node_of(design.inputs[i]) << " 0 dc 0\n";
        d.sources.push_back({"vin" + std::to_string(i), 0, static_cast<int>(i)});
    }
    size_t k_const = 0;
    for (auto& [net, level] : design.constants) {
        const std::string name = "vconst" + std::to_string(k_const++);
        src << name << " " << node_of(net) << " 0 " << (level ? num(ctx.vdd) : "0") << "\n";
        d.sources.push_back({name, level ? ctx.vdd : 0.0, -1});
    }

    // instances, outputs open
    for (size_t x = 0; x < design.instances.size(); ++x) {
        const MappedInstance& mi = design.instances[x];
        const chr::CellSpec& c = cells.at(mi.cell);
        inst << "x" << x + 1;
        for (auto& p : ports.at(mi.cell)) {
            if (const chr::PgPin* g = chr::pg_of(c, p)) {
                inst << " pg_" << lower(g->name);
                continue;
            }
            std::string pin;
            for (auto& [name, net] : mi.pins)
                if (lower(name) == lower(p)) pin = name;
            inst << " " << (pin.empty() ? "open" + std::to_string(x + 1) + "_" + lower(p) : node_of(mi.pins.at(pin)));
        }
        inst << " " << mi.cell << "\n";
    }

    // solves
    std::string print;
    for (size_t i = 0; i < d.sources.size(); ++i)
        print += (i % kPrintChunk == 0 ? (i ? "\nprint" : "print") : "") + std::string(" i(") + d.sources[i].name + ")";
    std::ostringstream solves;
    for (double g : {chr::kGminLow, chr::kGminHigh})
        for (size_t v = 0; v < vectors.size(); ++v) {
            for (size_t i = 0; i < design.inputs.size(); ++i)
                solves << "alter vin" << i << " dc=" << (vectors[v][i] ? num(ctx.vdd) : "0") << "\n";
            for (double t : ctx.temps)
                solves << "option temp=" << num(t) << "\noption gmin=" << num(g) << "\ndestroy all\necho @@design "
                       << key_of(v, t, g) << "\nop\n" << print << "\necho @@end\necho @@clock " << key_of(v, t, g)
                       << "\nrusage totalcputime\n";
        }

    std::string temps, vector_list;
    for (size_t i = 0; i < ctx.temps.size(); ++i) temps += (i ? "," : "") + num(ctx.temps[i]);
    std::map<std::string, std::string> values = {
        {"design", design.name},
        {"instance_count", std::to_string(design.instances.size())},
        {"kind_count", std::to_string(kinds.size())},
        {"netlist_kind", ctx.netlist_kind},
        {"netlists", netlists},
        {"model_lib", ctx.model_lib},
        {"corner", ctx.corner},
        {"model_sha256", ctx.model_sha256},
        {"spiceinit_sha256", sim::sha256_hex(sim::spiceinit_text())},
        {"vector_count", std::to_string(vectors.size())},
        {"temps", temps},
        {"includes", includes},
        {"sources", src.str()},
        {"instances", inst.str()},
        {"solves", solves.str()}};
    d.text = sim::fill_template(sim::deck_template("design"), values);
    return d;
}

namespace {

// "Total elapsed time (seconds) = 0.004", "Maximum ngspice program size =  388.719 MB."
bool value_after_equals(const std::string& line, const std::string& head, double& value) {
    if (line.rfind(head, 0) != 0) return false;
    auto eq = line.find('=');
    if (eq == std::string::npos) return false;
    const char* s = line.c_str() + eq + 1;
    char* end = nullptr;
    errno = 0;
    const double v = std::strtod(s, &end);
    if (end == s || errno != 0 || !std::isfinite(v)) return false;
    value = v;
    return true;
}

// a failed aid needs a completed one after it
std::string aid_failure(const std::string& err) {
    const std::string bad = sim::stderr_failures(err);
    if (bad.empty()) return "";
    const std::string first = bad.substr(0, bad.find('\n'));
    const bool aid = first.find("stepping failed") != std::string::npos || first.find("Transient op") != std::string::npos;
    return (aid ? "ngspice: a convergence aid failed and none completed after it: " : "ngspice wrote to stderr: ") + first;
}

}  // namespace

WholeResult read_whole(const std::string& out, const std::string& err, const WholeDeck& deck) {
    WholeResult r;
    if (auto why = aid_failure(err); !why.empty()) {
        r.error = why;
        return r;
    }
    if (auto bad = sim::first_error_line(out); !bad.empty()) {
        r.error = "ngspice: " + bad;
        return r;
    }
    std::string twice;
    const auto blocks = chr::read_blocks(out, "design", &twice);
    if (!twice.empty()) {
        r.error = "solve " + twice + " printed twice";
        return r;
    }

    // clock and memory lines
    std::map<std::string, double> clock;
    {
        std::istringstream is(out);
        std::string line, waiting;
        bool memory = false;
        while (std::getline(is, line)) {
            if (line.rfind("@@clock ", 0) == 0) {
                waiting = line.substr(8);
                while (!waiting.empty() && (waiting.back() == ' ' || waiting.back() == '\r')) waiting.pop_back();
                if (clock.count(waiting)) {
                    r.error = "clock " + waiting + " printed twice";
                    return r;
                }
                continue;
            }
            if (line.rfind("@@memory", 0) == 0) {
                memory = true;
                continue;
            }
            double v = 0;
            if (!waiting.empty() && value_after_equals(line, "Total elapsed time", v)) {
                clock[waiting] = v;
                waiting.clear();
            } else if (memory && value_after_equals(line, "Maximum ngspice program size", v)) {
                r.peak_mb = v;
                memory = false;
            }
        }
    }
    auto clock_of = [&](const std::string& key, double& v) {
        auto it = clock.find(key);
        if (it == clock.end()) return false;
        v = it->second;
        return true;
    };
    double load = 0;
    if (!clock_of("load", load)) {
        r.error = "no elapsed time before the first op";
        return r;
    }
    r.load_seconds = load;

    // points, in the order the deck solves them
    double last = load;
    std::map<std::string, double> op_time;
    for (double g : {chr::kGminLow, chr::kGminHigh})
        for (size_t v = 0; v < deck.vectors.size(); ++v)
            for (double t : deck.temps) {
                const std::string key = key_of(v, t, g);
                double at = 0;
                if (!clock_of(key, at)) {
                    r.error = "no elapsed time after solve " + key;
                    return r;
                }
                op_time[key] = at - last;
                last = at;
            }
    r.op_seconds = last - load;
    if (r.peak_mb < 0) {
        r.error = "no peak memory after the last op";
        return r;
    }
    for (size_t v = 0; v < deck.vectors.size(); ++v)
        for (double t : deck.temps) {
            WholePoint p;
            p.vector = v;
            p.temp = t;
            const std::string what = "vector " + vector_text(deck.vectors[v]) + " at " + num(t) + " C";
            double power[2] = {0, 0};
            int k = 0;
            for (double g : {chr::kGminLow, chr::kGminHigh}) {
                const std::string key = key_of(v, t, g);
                auto it = blocks.find(key);
                if (it == blocks.end()) {
                    r.error = what + ": no result for solve " + key;
                    return r;
                }
                for (auto& s : deck.sources) {
                    auto c = it->second.find("i(" + s.name + ")");
                    if (c == it->second.end()) {
                        r.error = what + ": solve " + key + " printed no current for " + s.name;
                        return r;
                    }
                    const double volts = s.input >= 0 ? (deck.vectors[v][static_cast<size_t>(s.input)] ? deck.vdd : 0.0) : s.voltage;
                    // a source that delivers power carries a negative current
                    power[k] += -volts * c->second;
                    if (k == 0) {
                        p.kcl_a += c->second;
                        if (s.name.rfind("vpg_", 0) != 0) p.input_power_w += -volts * c->second;
                    }
                }
                ++k;
            }
            p.power_w = power[0];
            p.power_gmin_high_w = power[1];
            p.op_seconds = op_time[key_of(v, t, chr::kGminLow)];
            p.bound_w = chr::state_bound(p.power_w, deck.vdd);
            p.checks.finite = std::isfinite(p.power_w) && std::isfinite(p.power_gmin_high_w) && std::isfinite(p.kcl_a);
            p.checks.not_negative = p.checks.finite && p.power_w >= 0;
            p.checks.gmin_independent = p.checks.finite && std::fabs(p.power_gmin_high_w - p.power_w) <= p.bound_w;
            p.checks.kcl = p.checks.finite && std::fabs(p.kcl_a) * deck.vdd <= p.bound_w;
            const chr::StateVerdict verdict = chr::judge_state(p.power_w, p.power_gmin_high_w, p.kcl_a, deck.vdd);
            p.ok = verdict.ok && p.checks.finite && p.checks.not_negative && p.checks.gmin_independent && p.checks.kcl;
            p.reason = verdict.reason;
            if (!p.ok && r.error.empty()) r.error = what + ": " + p.reason;
            r.points.push_back(p);
        }
    r.ok = r.error.empty();
    return r;
}

WholeSimulation simulate_whole(const MappedDesign& design, const std::map<std::string, chr::CellSpec>& cells,
                               const std::vector<std::vector<bool>>& vectors, const WholeOptions& opt) {
    chr::check_vdd(opt.vdd);
    chr::check_temperatures(opt.temps, opt.corner, opt.vdd);
    if (opt.workers < 1) throw std::runtime_error("whole netlist: at least one worker");
    const chr::Kit kit = chr::resolve_kit(opt.kit);
    const std::string netlist = opt.netlist.empty() && opt.netlist_kind == "plain" ? kit.spice : opt.netlist;
    if (!fs::exists(netlist)) throw std::runtime_error("whole netlist: netlist not found: " + netlist);
    const sim::ModelTree models = sim::resolve_models(kit.model_lib, opt.corner);
    sim::DeviceModels device_models = chr::open_device_models(kit.model_lib, models);

    WholeContext ctx;
    ctx.netlist_kind = opt.netlist_kind;
    ctx.netlist = netlist;
    ctx.model_lib = chr::shown_path(kit.model_lib);
    ctx.corner = opt.corner;
    ctx.model_sha256 = models.sha256;
    ctx.vdd = opt.vdd;
    ctx.temps = opt.temps;

    // one deck of every point, and one a point for the retries
    struct Planned {
        WholeDeck deck;
        std::vector<size_t> vectors;
    };
    auto plan = [&](const std::vector<size_t>& which, const std::vector<double>& temps) {
        Planned p;
        std::vector<std::vector<bool>> v;
        for (size_t i : which) v.push_back(vectors.at(i));
        WholeContext c = ctx;
        c.temps = temps;
        p.deck = whole_deck(design, cells, v, c);
        p.vectors = which;
        return p;
    };
    auto job_of = [&](const Planned& p, const std::string& name) {
        sim::Job job{name, p.deck.text, [&p](const std::string& out) { return read_whole(out, "", p.deck).error; },
                     p.deck.files};
        job.states = p.vectors.size();
        job.temps = p.deck.temps.size();
        return job;
    };
    std::vector<size_t> all(vectors.size());
    for (size_t i = 0; i < all.size(); ++i) all[i] = i;
    std::deque<Planned> planned;
    planned.push_back(plan(all, opt.temps));
    const std::string base = design.name + " whole netlist (" + opt.netlist_kind + ")";
    std::vector<sim::Job> jobs{job_of(planned[0], base)};
    device_models.check(jobs[0]);

    const sim::Cache cache = chr::open_cache(opt.cache, opt.no_cache);
    sim::RunRoot run_root;
    device_models.set_folder(chr::models_folder(cache, run_root.path()));
    device_models.bind(jobs[0]);
    WholeSimulation s;
    s.ngspice = sim::ngspice_version(opt.ngspice);
    s.model_sha256 = models.sha256;
    sim::PoolOptions po;
    po.workers = opt.workers;
    po.run_root = run_root.path();
    po.ngspice = opt.ngspice;
    if (!opt.quiet) po.finished = sim::deck_printer("estimate");
    auto results = sim::run_jobs(jobs, po, cache, s.ngspice);
    if (sim::stopping()) sim::wait_for_stop();

    // a failed deck of several points: each point again alone
    std::vector<sim::Job> again;
    const bool split = !results[0].ok && vectors.size() * opt.temps.size() > 1;
    if (split) {
        for (size_t v = 0; v < vectors.size(); ++v)
            for (double t : opt.temps) {
                planned.push_back(plan({v}, {t}));
                again.push_back(job_of(planned.back(), base + " vector " + vector_text(vectors[v]) + " at " + num(t) +
                                                           " C, alone after its deck failed"));
            }
        for (auto& j : again) device_models.bind(j);
        auto more = sim::run_jobs(again, po, cache, s.ngspice);
        if (sim::stopping()) sim::wait_for_stop();
        results.insert(results.end(), more.begin(), more.end());
    }

    // points of each deck
    std::map<std::pair<size_t, double>, std::pair<WholePoint, bool>> points;
    for (size_t j = 0; j < results.size(); ++j) {
        const Planned& p = planned[j];
        const sim::JobResult& jr = results[j];
        WholeRun run;
        run.name = j == 0 ? jobs[0].name : again[j - 1].name;
        run.retry = j > 0;
        run.from_cache = jr.from_cache;
        run.vectors = p.vectors;
        run.temps = p.deck.temps;
        run.kept = jr.kept;
        run.error = jr.error;
        if (!jr.out.empty()) {
            const WholeResult read = read_whole(jr.out, "", p.deck);
            run.load_seconds = read.load_seconds;
            run.op_seconds = read.op_seconds;
            run.peak_mb = read.peak_mb;
            if (jr.ok)
                for (auto pt : read.points) {
                    pt.vector = p.vectors[pt.vector];
                    points[{pt.vector, pt.temp}] = {pt, run.retry};
                }
        }
        run.ok = jr.ok;
        if (!jr.ok && !(j == 0 && split)) s.failures.push_back(jr.error);
        if (!jr.cache_note.empty() && !opt.quiet) sim::print_line("sileak estimate: " + jr.cache_note);
        s.runs.push_back(run);
    }
    for (size_t v = 0; v < vectors.size(); ++v)
        for (double t : opt.temps) {
            auto it = points.find({v, t});
            if (it == points.end()) {
                if (s.failures.empty())
                    s.failures.push_back(base + ": no result for vector " + vector_text(vectors[v]) + " at " + num(t) + " C");
                continue;
            }
            s.points.push_back(it->second.first);
            s.retried.push_back(it->second.second);
        }
    if (split && s.failures.empty() == false) s.failures.insert(s.failures.begin(), results[0].error);
    s.ok = s.failures.empty() && s.points.size() == vectors.size() * opt.temps.size();
    return s;
}

}  // namespace sileak::design
