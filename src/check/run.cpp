#include "check/run.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>

#include "char/kit.h"
#include "char/library.h"
#include "char/options.h"
#include "char/states.h"
#include "check/bound.h"
#include "check/direct.h"
#include "liberty/reader.h"
#include "liberty/units.h"
#include "libops/cell_values.h"
#include "libops/corner.h"
#include "sim/files.h"
#include "sim/hash.h"
#include "sim/models.h"
#include "sim/ngspice.h"
#include "sim/pool.h"

namespace fs = std::filesystem;

namespace sileak::check {
namespace {

std::string short_name(const std::string& full) {
    auto at = full.find("__");
    return at == std::string::npos ? full : full.substr(at + 2);
}

std::string pw(double w) {
    char b[32];
    std::snprintf(b, sizeof b, "%.4g", w * 1e12);
    return b;
}

std::string num(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%g", v);
    return b;
}

// The written library of one corner in DIR: the .lib whose default operating conditions are that
// corner. Several (both netlist kinds in one folder) are told apart by the kind in the library's name.
struct CornerLib {
    std::string file;          // "" when DIR has none
    liberty::Group lib;
    double leak_unit = 0;      // W per leakage_power_unit
    Writer writer = Writer::Char;
};

CornerLib find_library(const std::string& dir, const std::string& corner, const std::string& kind) {
    std::vector<std::pair<std::string, liberty::Group>> hits;
    for (auto& e : fs::directory_iterator(dir)) {
        if (e.path().extension() != ".lib" || !e.is_regular_file()) continue;
        auto lib = liberty::parse_file(e.path().string());
        libops::read_library_values(lib, e.path().string());  // a garbled value or when is refused before simulating
        auto c = libops::corner_of(lib, e.path().string());
        if (c.name == corner) hits.emplace_back(e.path().string(), std::move(lib));
    }
    if (hits.size() > 1) {
        std::vector<std::pair<std::string, liberty::Group>> same_kind;
        for (auto& h : hits)
            if (libops::library_name(h.second, h.first).find("_" + kind + "__") != std::string::npos)
                same_kind.push_back(std::move(h));
        hits = std::move(same_kind);
        if (hits.size() != 1)
            throw chr::InputError(dir + " holds " + std::to_string(hits.size()) + " " + kind + " libraries of corner " +
                                  corner + ": name one folder a run");
    }
    CornerLib cl;
    if (hits.empty()) return cl;
    cl.file = hits[0].first;
    cl.lib = std::move(hits[0].second);
    cl.leak_unit = liberty::library_unit_si(cl.lib, "leakage_power_unit", cl.file);
    cl.writer = writer_of(cl.lib, cl.file);
    return cl;
}

struct CellCheck {
    std::string cell;
    double temp = 0;
    std::vector<StateRow> rows;
    std::vector<std::string> misses;   // why the cell fails at this temperature (empty: passes)
    std::string excused;               // the left-out row that excuses a missing cell
};

}  // namespace

int run_check(const CheckOptions& opt) {
    auto t0 = std::chrono::steady_clock::now();
    // Everything given is read and checked before any simulation (exit 2 on a refusal).
    chr::check_vdd(opt.vdd);
    chr::check_temperatures(opt.temps, opt.corner, opt.vdd);
    if (opt.dir.empty() || !fs::is_directory(opt.dir)) throw chr::InputError("check: no library folder " + opt.dir);
    chr::check_out_file(opt.json, "--json");
    if (!fs::exists(opt.netlist)) throw chr::InputError("check: netlist not found: " + opt.netlist);
    const std::string kind =
        !opt.netlist_kind.empty() ? opt.netlist_kind : (fs::is_directory(opt.netlist) ? "extracted" : "plain");
    if (kind != "plain" && kind != "extracted") throw chr::InputError("--netlist-kind " + kind + ": plain or extracted");
    chr::Kit kit = chr::resolve_kit(opt.kit);
    liberty::Group kit_lib = liberty::parse_file(kit.header_liberty);
    const auto given = chr::read_cell_list(opt.cells);
    std::vector<std::string> cells;
    for (auto& c : given) cells.push_back(kit.full_name(c));
    chr::check_distinct_cells(given, cells);
    std::vector<chr::CellSpec> specs;
    for (auto& c : cells) specs.push_back(chr::cell_from_kit(kit_lib, kit, c));
    std::vector<LeftOut> left_out;
    if (!opt.pending.empty()) left_out = read_left_out(opt.pending);
    auto excuse = [&](const std::string& cell) -> const LeftOut* {
        for (auto& r : left_out)
            if (r.kind == kind && (r.cell == cell || kit.full_name(r.cell) == cell)) return &r;
        return nullptr;
    };
    sim::ModelTree models = sim::resolve_models(kit.model_lib, opt.corner);
    sim::Cache cache = chr::open_cache(opt.cache, opt.no_cache);

    // The libraries, one a temperature. A missing one fails every listed cell there, unless excused.
    std::map<double, CornerLib> libs;
    std::vector<std::string> failures;
    for (double t : opt.temps) {
        const std::string corner = chr::corner_name(opt.corner, t, opt.vdd);
        libs[t] = find_library(opt.dir, corner, kind);
        if (libs[t].file.empty()) failures.push_back("no " + kind + " library of corner " + corner + " in " + opt.dir);
    }

    // One direct deck a cell, every temperature whose library is there.
    std::vector<double> temps;
    for (double t : opt.temps)
        if (!libs[t].file.empty()) temps.push_back(t);
    std::vector<DirectContext> ctx(specs.size());
    std::vector<DirectDeck> decks(specs.size());
    std::vector<std::string> no_netlist(specs.size());
    std::vector<sim::Job> jobs;
    std::vector<int> job_of(specs.size(), -1);
    for (size_t i = 0; i < specs.size() && !temps.empty(); ++i) {
        fs::path file = fs::is_directory(opt.netlist) ? fs::path(opt.netlist) / (specs[i].name + ".spice") : fs::path(opt.netlist);
        ctx[i] = {kind, fs::absolute(file).lexically_normal().string(), "", kit.model_lib, opt.corner, models.sha256,
                  opt.vdd, temps};
        try {
            if (!fs::is_regular_file(file)) throw std::runtime_error("check: netlist not found for " + specs[i].name + ": " + file.string());
            ctx[i].netlist_sha256 = sim::sha256_file(file.string());
            decks[i] = direct_deck(specs[i], ctx[i]);
        } catch (const std::exception& e) {
            no_netlist[i] = e.what();
            continue;
        }
        job_of[i] = static_cast<int>(jobs.size());
        const chr::CellSpec* sp = &specs[i];
        const DirectDeck* dk = &decks[i];
        const DirectContext* cx = &ctx[i];
        jobs.push_back({specs[i].name + " direct check (" + kind + ")", decks[i].text,
                        [sp, dk, cx](const std::string& out) { return read_direct(out, *sp, *dk, *cx).error; }});
    }
    sim::PoolOptions po;
    po.workers = opt.workers;
    sim::RunRoot runs;
    po.run_root = runs.path();
    const std::string version = jobs.empty() ? "" : sim::ngspice_version();
    auto results = sim::run_jobs(jobs, po, cache, version);
    for (auto& r : results)
        if (!r.cache_note.empty()) std::cerr << "sileak check: " << r.cache_note << "\n";

    // Compare, cell by cell and temperature by temperature.
    std::vector<CellCheck> checks;
    std::map<double, int> held_cells;  // cells each library holds, of the listed ones
    for (size_t i = 0; i < specs.size(); ++i) {
        const auto& cell = specs[i];
        DirectResult direct;
        std::string direct_error = no_netlist[i];
        if (job_of[i] >= 0) {
            auto& r = results[static_cast<size_t>(job_of[i])];
            if (!r.ok) direct_error = r.error;
            else direct = read_direct(r.out, cell, decks[i], ctx[i]);
        }
        for (double t : opt.temps) {
            CellCheck cc;
            cc.cell = cell.name;
            cc.temp = t;
            const CornerLib& cl = libs[t];
            const liberty::Group* g = cl.file.empty() ? nullptr : cl.lib.group("cell", cell.name);
            if (g) ++held_cells[t];
            const LeftOut* ex = excuse(cell.name);
            if (cl.file.empty() || !g) {
                std::string why = cl.file.empty() ? "no library at " + num(t) + " C" : "missing from " + cl.file;
                if (ex) cc.excused = "left out (" + opt.pending + ":" + std::to_string(ex->line) + ": " + ex->reason + ")";
                else cc.misses.push_back(cell.name + " at " + num(t) + " C: " + why);
                checks.push_back(cc);
                continue;
            }
            if (ex) {
                // DR16: a row may not stand for a cell that the library holds
                cc.misses.push_back(cell.name + " at " + num(t) + " C: " + opt.pending + ":" + std::to_string(ex->line) +
                                    " names it left out, but " + cl.file + " holds it");
            }
            if (!direct_error.empty()) {
                cc.misses.push_back(cell.name + " at " + num(t) + " C: " + direct_error);
                checks.push_back(cc);
                continue;
            }
            auto values = libops::read_cell_values(*g, cl.file);
            std::map<unsigned, const libops::LeakageState*> by_state;
            for (auto& st : values.states) {
                int s = st.has_when ? state_of_when(st.when, cell.inputs) : -1;
                if (s < 0) {
                    cc.misses.push_back(cell.name + " at " + num(t) + " C: leakage_power when \"" + st.when +
                                        "\" is not one input state of the cell");
                    continue;
                }
                if (by_state.count(static_cast<unsigned>(s)))
                    cc.misses.push_back(cell.name + " at " + num(t) + " C: state " + chr::when_string(s, cell.inputs) +
                                        " is given twice");
                by_state[static_cast<unsigned>(s)] = &st;
            }
            for (auto& ds : direct.states) {
                if (ds.temp != t) continue;
                const std::string when = chr::when_string(ds.state, cell.inputs);
                auto it = by_state.find(ds.state);
                if (it == by_state.end()) {
                    cc.misses.push_back(cell.name + " state " + when + " at " + num(t) + " C: missing from " + cl.file);
                    continue;
                }
                cc.rows.push_back(compare_state(when, it->second->value * cl.leak_unit, ds.power, cl.writer, opt.vdd));
                cc.rows.back().held_w = ds.held_power;
                if (!cc.rows.back().ok())
                    cc.misses.push_back(cell.name + " state " + when + " at " + num(t) + " C: library " +
                                        pw(cc.rows.back().library_w) + " pW, direct " + pw(ds.power) + " pW, " +
                                        num(cc.rows.back().ratio) + " x its bound (" + bound_of(cl.writer).name + ")");
            }
            checks.push_back(cc);
        }
    }
    for (double t : opt.temps)
        if (!libs[t].file.empty() && held_cells[t] == 0)
            failures.push_back(libs[t].file + " holds none of the listed cells (DR16)");

    // The report: a table per cell and temperature, its worst state, and a summary.
    nlohmann::json js;
    js["command"] = opt.command_line;
    js["netlist_kind"] = kind;
    js["ngspice"] = version;
    js["models"] = {{"lib", chr::shown_path(kit.model_lib)}, {"section", opt.corner}, {"sha256", models.sha256}};
    size_t n_states = 0, n_miss = failures.size();
    double worst_ratio = -1;
    std::string worst_what;
    for (auto& cc : checks) {
        const CornerLib& cl = libs[cc.temp];
        nlohmann::json cj = {{"cell", cc.cell}, {"temp", cc.temp}, {"library", cl.file}, {"misses", cc.misses}};
        std::cout << "== " << cc.cell << " at " << num(cc.temp) << " C (" << kind << ")";
        if (!cc.excused.empty()) {
            std::cout << ": " << cc.excused << "\n";
            cj["excused"] = cc.excused;
            js["cells"].push_back(cj);
            continue;
        }
        if (!cl.file.empty()) std::cout << ", " << fs::path(cl.file).filename().string() << ", bound " << bound_of(cl.writer).name;
        std::cout << "\n";
        if (!cc.rows.empty()) {
            std::printf("  %-24s %14s %14s %12s %10s\n", "state", "library (pW)", "direct (pW)", "error (pW)", "/ bound");
            for (auto& r : cc.rows) {
                std::printf("  %-24s %14s %14s %12s %10.3g%s\n", r.when.c_str(), pw(r.library_w).c_str(),
                            pw(r.direct_w).c_str(), pw(r.error_w).c_str(), r.ratio, r.ok() ? "" : "  MISS");
                cj["states"].push_back({{"when", r.when}, {"library_w", r.library_w}, {"direct_w", r.direct_w},
                                        {"error_w", r.error_w}, {"bound_w", r.bound_w}, {"ratio", r.ratio}});
                // a disabled three-state state: both holder levels are reported, the larger compared (DR2)
                if (!r.held_w.empty()) cj["states"].back()["held_w"] = r.held_w;
            }
            std::fflush(stdout);
            const int w = worst_state(cc.rows);
            const StateRow& wr = cc.rows[static_cast<size_t>(w)];
            std::cout << "  worst: " << wr.when << ", " << num(wr.ratio) << " of its bound\n";
            cj["worst"] = {{"when", wr.when}, {"ratio", wr.ratio}, {"bound", bound_of(cl.writer).name}};
            if (wr.ratio > worst_ratio) {
                worst_ratio = wr.ratio;
                worst_what = short_name(cc.cell) + " " + wr.when + " at " + num(cc.temp) + " C";
            }
            n_states += cc.rows.size();
        }
        for (auto& m : cc.misses) std::cout << "  MISS " << m << "\n";
        n_miss += cc.misses.size();
        js["cells"].push_back(cj);
    }
    for (auto& f : failures) std::cout << "MISS " << f << "\n";
    double secs = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    size_t hits = 0;
    for (auto& r : results) hits += r.from_cache;
    js["failures"] = failures;
    js["seconds"] = secs;
    js["decks"] = results.size();
    js["decks_from_cache"] = hits;
    js["states"] = n_states;
    js["misses"] = n_miss;
    if (!opt.json.empty()) sim::write_by_rename({{fs::path(opt.json), js.dump(1) + "\n"}});
    std::cout << "check (" << kind << "): " << specs.size() << " cells at " << opt.temps.size() << " temperature(s), "
              << n_states << " states compared, " << results.size() << " decks (" << hits << " from cache), "
              << num(secs) << " s; ";
    if (n_miss == 0) {
        std::cout << "all within their bounds";
        if (worst_ratio >= 0) std::cout << "; worst " << num(worst_ratio) << " of its bound (" << worst_what << ")";
        std::cout << "\n";
        return 0;
    }
    std::cout << n_miss << " miss(es)\n";
    return 1;
}

}  // namespace sileak::check
