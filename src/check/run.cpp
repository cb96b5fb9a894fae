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
#include <optional>
#include <set>

#include "char/kit.h"
#include "char/library.h"
#include "char/options.h"
#include "char/states.h"
#include "check/bound.h"
#include "check/direct.h"
#include "liberty/reader.h"
#include "liberty/units.h"
#include "liberty/writer.h"
#include "libops/cell_values.h"
#include "libops/corner.h"
#include "libops/origin.h"
#include "sim/files.h"
#include "sim/hash.h"
#include "sim/models.h"
#include "sim/ngspice.h"
#include "sim/pool.h"
#include "sim/progress.h"
#include "version/version.h"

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
    std::map<std::string, Writer> writers;  // each cell's, from its origin comment (DR18)
};

// What the run checks against: the netlist kind and where it was given, the corner and its temperature.
struct Target {
    std::string kind, kind_from;
    std::string corner;
    double temp = 0, vdd = 0;
};

// A number as the library writer prints it, so 25 and 25.000 agree and 25.5 does not.
bool same_written(double a, double b) { return liberty::fmt_number(a) == liberty::fmt_number(b); }

double header_number(const liberty::Group& lib, const char* name, const std::string& file) {
    const auto* a = lib.attr(name);
    if (!a || a->complex || a->values.size() != 1) throw chr::InputError(file + ": no " + name);
    try {
        return liberty::number(a->values[0]);
    } catch (const std::invalid_argument&) {
        throw chr::InputError(file + ": " + name + " is not a number: '" + a->values[0].text + "'");
    }
}

// A library of another netlist kind or another corner than the run names is refused, not compared: its
// values would be held to the wrong netlist or temperature and could pass by luck.
void check_library_facts(CornerLib& cl, const Target& want) {
    const std::string& f = cl.file;
    const libops::Corner c = libops::corner_of(cl.lib, f);
    const std::string name = libops::library_name(cl.lib, f);
    const std::string name_kind = libops::kind_in_name(libops::library_base(cl.lib, c, f));
    if (name_kind.empty())
        throw chr::InputError(f + ": library name " + name + " names no netlist kind (_plain__ or _extracted__)");
    if (name_kind != want.kind)
        throw chr::InputError(f + ": library " + name + " is of the " + name_kind + " netlist, and " + want.kind_from);
    const std::string header_kind = libops::netlist_kind_of(cl.lib, f);
    if (header_kind != want.kind)
        throw chr::InputError(f + ": its header comment says the " + header_kind + " netlist, and " + want.kind_from);
    const std::string corner_text = "--temp " + liberty::fmt_number(want.temp) + " names corner " + want.corner +
                                    " at " + liberty::fmt_number(want.temp) + " C, " + liberty::fmt_number(want.vdd) + " V";
    const double nom_temp = header_number(cl.lib, "nom_temperature", f);
    if (!same_written(nom_temp, want.temp))
        throw chr::InputError(f + ": nom_temperature is " + liberty::fmt_number(nom_temp) + " C, and " + corner_text);
    if (!same_written(c.temperature, want.temp))
        throw chr::InputError(f + ": operating_conditions " + c.name + " has temperature " +
                              liberty::fmt_number(c.temperature) + " C, and " + corner_text);
    const double nom_volt = header_number(cl.lib, "nom_voltage", f);
    if (!same_written(nom_volt, want.vdd))
        throw chr::InputError(f + ": nom_voltage is " + liberty::fmt_number(nom_volt) + " V, and " + corner_text);
    if (!same_written(c.voltage, want.vdd))
        throw chr::InputError(f + ": operating_conditions " + c.name + " has voltage " + liberty::fmt_number(c.voltage) +
                              " V, and " + corner_text);
    writer_of(cl.lib, f);  // the header must still say which command wrote it

    // every cell's origin, whether listed or not
    for (const liberty::Group* g : libops::cells_of(cl.lib)) {
        const std::string cell = libops::cell_name(*g);
        const libops::Origin o = libops::origin_of(*g, f);
        if (o.netlist_kind != want.kind)
            throw chr::InputError(f + ": cell " + cell + "'s origin comment says the " + o.netlist_kind + " netlist, and " +
                                  want.kind_from);
        if (!same_written(o.temp, want.temp))
            throw chr::InputError(f + ": cell " + cell + "'s origin comment is at " + liberty::fmt_number(o.temp) +
                                  " C, and " + corner_text);
        cl.writers[cell] = o.tool == "scale" ? Writer::Scale : Writer::Char;
    }
}

CornerLib find_library(const std::string& dir, const Target& want) {
    const std::string& corner = want.corner;
    const std::string& kind = want.kind;
    std::vector<std::pair<std::string, liberty::Group>> hits;
    for (auto& e : fs::directory_iterator(dir)) {
        if (e.path().extension() != ".lib" || !e.is_regular_file()) continue;
        auto lib = liberty::parse_file(e.path().string());
        for (auto& n : lib.notes) std::cerr << "sileak check: note: " << n << "\n";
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
    check_library_facts(cl, want);
    return cl;
}

struct CellCheck {
    std::string cell;
    double temp = 0;
    Writer writer = Writer::Char;      // from the cell's origin comment, when the library holds it
    std::vector<StateRow> rows;
    std::optional<StateRow> own_mean, direct_mean;  // cell_leakage_power against each mean of the states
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
    sim::DeviceModels device_models = chr::open_device_models(kit.model_lib, models);

    // The libraries, one a temperature. A missing one fails every listed cell there, unless excused.
    std::map<double, CornerLib> libs;
    std::vector<std::string> failures;
    const std::string kind_from = !opt.netlist_kind.empty()
                                      ? "--netlist-kind is " + kind
                                      : "--netlist " + opt.netlist + " is of the " + kind + " kind (a " +
                                            (kind == "extracted" ? "folder" : "file") + ")";
    for (double t : opt.temps) {
        const Target want{kind, kind_from, chr::corner_name(opt.corner, t, opt.vdd), t, opt.vdd};
        libs[t] = find_library(opt.dir, want);
        if (libs[t].file.empty()) failures.push_back("no " + kind + " library of corner " + want.corner + " in " + opt.dir);
    }
    sim::Cache cache = chr::open_cache(opt.cache, opt.no_cache);
    sim::RunRoot runs;
    device_models.set_folder(chr::models_folder(cache, runs.path()));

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
        ctx[i] = {kind, fs::absolute(file).lexically_normal().string(), chr::shown_path(kit.model_lib), opt.corner,
                  models.sha256, opt.vdd, temps};
        const chr::CellSpec* sp = &specs[i];
        const DirectDeck* dk = &decks[i];
        const DirectContext* cx = &ctx[i];
        sim::Job job;
        try {
            if (!fs::is_regular_file(file)) throw std::runtime_error("check: netlist not found for " + specs[i].name + ": " + file.string());
            decks[i] = direct_deck(specs[i], ctx[i]);
            job = {specs[i].name + " direct check (" + kind + ")", decks[i].text,
                   [sp, dk, cx](const std::string& out) { return read_direct(out, *sp, *dk, *cx).error; }, decks[i].files};
            // a device the models lack fails the cell here, before any simulation
            device_models.bind(job);
        } catch (const std::exception& e) {
            no_netlist[i] = e.what();
            continue;
        }
        job.states = chr::state_count(specs[i].inputs.size());
        job.temps = temps.size();
        job_of[i] = static_cast<int>(jobs.size());
        jobs.push_back(std::move(job));
    }
    sim::PoolOptions po;
    po.workers = opt.workers;
    po.run_root = runs.path();
    if (!opt.quiet) po.finished = sim::deck_printer("check");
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
            cc.writer = cl.writers.at(cell.name);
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
                cc.rows.push_back(compare_state(when, it->second->value * cl.leak_unit, ds.power, cc.writer, opt.vdd));
                cc.rows.back().held_w = ds.held_power;
                if (!cc.rows.back().ok())
                    cc.misses.push_back(cell.name + " state " + when + " at " + num(t) + " C: library " +
                                        pw(cc.rows.back().library_w) + " pW, direct " + pw(ds.power) + " pW, " +
                                        num(cc.rows.back().ratio) + " x its bound (" + bound_of(cc.writer).name + ")");
            }

            // cell_leakage_power: the mean of the library's own states (R2, equiprobable) within the
            // deck-hygiene bound, since both come from one library, and the mean of the direct states within
            // the cell's own bound
            const std::string at = cell.name + " at " + num(t) + " C: ";
            const size_t n_states = chr::state_count(cell.inputs.size());
            double direct_sum = 0;
            size_t n_direct = 0;
            for (auto& ds : direct.states)
                if (ds.temp == t) direct_sum += ds.power, ++n_direct;
            auto held_to = [&](std::optional<StateRow>& slot, const char* what, double written, double mean, Writer w) {
                slot = compare_state(what, written, mean, w, opt.vdd);
                if (!slot->ok())
                    cc.misses.push_back(at + "cell_leakage_power " + pw(written) + " pW, the " + what + " " + pw(mean) +
                                        " pW, " + num(slot->ratio) + " x its bound (" + bound_of(w).name + ")");
            };
            if (!values.has_cell_leakage) {
                cc.misses.push_back(at + "no cell_leakage_power in " + cl.file);
            } else {
                const double written = values.cell_leakage_power * cl.leak_unit;
                // a missing state is a miss above, and leaves no mean of the library's own
                if (by_state.size() == n_states) {
                    double sum = 0;
                    for (auto& [s, st] : by_state) sum += st->value * cl.leak_unit;
                    held_to(cc.own_mean, "mean of the library's states", written, sum / n_states, Writer::Char);
                }
                if (n_direct == n_states)
                    held_to(cc.direct_mean, "mean of the direct states", written, direct_sum / n_states, cc.writer);
                else
                    cc.misses.push_back(at + "the direct deck gave " + std::to_string(n_direct) + " of " +
                                        std::to_string(n_states) + " states, so cell_leakage_power is not checked");
            }
            checks.push_back(cc);
        }
    }
    for (double t : opt.temps)
        if (!libs[t].file.empty() && held_cells[t] == 0)
            failures.push_back(libs[t].file + " holds none of the listed cells (DR16)");

    // The report: a table per cell and temperature, its worst state, and a summary.
    nlohmann::json js;
    js["sileak"] = sileak::version::stamp();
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
        if (!cl.file.empty()) std::cout << ", " << fs::path(cl.file).filename().string();
        if (cl.writers.count(cc.cell)) std::cout << ", bound " << bound_of(cc.writer).name;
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
            for (auto* r : {&cc.own_mean, &cc.direct_mean}) {
                if (!*r) continue;
                const StateRow& m = **r;
                std::printf("  cell_leakage_power %s pW, the %s %s pW: %.3g of its bound%s\n", pw(m.library_w).c_str(),
                            m.when.c_str(), pw(m.direct_w).c_str(), m.ratio, m.ok() ? "" : "  MISS");
                cj["cell_leakage_power"].push_back({{"against", m.when}, {"library_w", m.library_w}, {"mean_w", m.direct_w},
                                                    {"error_w", m.error_w}, {"bound_w", m.bound_w}, {"ratio", m.ratio}});
            }
            std::fflush(stdout);
            const int w = worst_state(cc.rows);
            const StateRow& wr = cc.rows[static_cast<size_t>(w)];
            std::cout << "  worst: " << wr.when << ", " << num(wr.ratio) << " of its bound\n";
            cj["worst"] = {{"when", wr.when}, {"ratio", wr.ratio}, {"bound", bound_of(cc.writer).name}};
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
    } else {
        std::cout << n_miss << " miss(es)\n";
    }
    std::cout.flush();
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    if (!opt.quiet) sim::print_line(sim::summary_line("check", results.size(), hits, wall));
    return n_miss == 0 ? 0 : 1;
}

}  // namespace sileak::check
