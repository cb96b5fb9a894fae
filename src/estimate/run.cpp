#include "estimate/run.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>

#include "char/options.h"
#include "estimate/error.h"
#include "sim/files.h"
#include "version/version.h"

namespace sileak::estimate {

namespace {

// four digits in a fitting unit
std::string power_text(double w) {
    static const std::pair<double, const char*> units[] = {{1, "W"}, {1e-3, "mW"}, {1e-6, "uW"},
                                                           {1e-9, "nW"}, {1e-12, "pW"}, {1e-15, "fW"}};
    if (w == 0) return "0 W";
    for (const auto& [scale, name] : units)
        if (std::fabs(w) >= scale || scale == 1e-15) {
            char b[48];
            std::snprintf(b, sizeof b, "%.4g %s", w / scale, name);
            return b;
        }
    return "";
}

std::string padded(const std::string& s, size_t width) { return s.size() >= width ? s + " " : s + std::string(width - s.size(), ' '); }

std::string state_text(const CellModel& m, const InstanceState& st) {
    std::string s = m.states[static_cast<size_t>(st.state)].when;
    if (st.held_at >= 0)
        s += ", " + m.outputs[static_cast<size_t>(m.three_state_output)] + " disabled, held at " + std::to_string(st.held_at);
    return s;
}

// first of the greatest or least total
size_t pick(const std::vector<Evaluation>& r, bool greatest) {
    size_t best = 0;
    for (size_t i = 1; i < r.size(); ++i)
        if (greatest ? r[i].total_w > r[best].total_w : r[i].total_w < r[best].total_w) best = i;
    return best;
}

void print_breakdown(std::ostream& out, const Design& d, const Evaluation& e) {
    const Netlist& n = d.netlist;
    struct Kind {
        std::string name;
        size_t count = 0;
        double w = 0;
    };
    std::map<std::string, Kind> kinds;
    for (size_t i = 0; i < n.instances.size(); ++i) {
        Kind& k = kinds[n.instances[i].type];
        k.name = n.instances[i].type;
        ++k.count;
        k.w += e.instances[i].power_w;
    }
    std::vector<Kind> sorted;
    for (auto& [name, k] : kinds) sorted.push_back(k);
    std::stable_sort(sorted.begin(), sorted.end(), [](const Kind& a, const Kind& b) { return a.w > b.w; });
    size_t wide = 10;
    for (const auto& k : sorted) wide = std::max(wide, k.name.size() + 2);
    out << "\n" << padded("cell kind", wide) << padded("instances", 11) << padded("leakage", 12) << "share\n";
    for (const auto& k : sorted) {
        char share[32];
        std::snprintf(share, sizeof share, "%.1f %%", e.total_w > 0 ? 100 * k.w / e.total_w : 0.0);
        out << padded(k.name, wide) << padded(std::to_string(k.count), 11) << padded(power_text(k.w), 12) << share << "\n";
    }

    std::vector<size_t> largest(n.instances.size());
    for (size_t i = 0; i < largest.size(); ++i) largest[i] = i;
    std::stable_sort(largest.begin(), largest.end(),
                     [&](size_t a, size_t b) { return e.instances[a].power_w > e.instances[b].power_w; });
    largest.resize(std::min<size_t>(10, largest.size()));
    size_t name_wide = 19, state_wide = 7;
    for (size_t i : largest) {
        name_wide = std::max(name_wide, n.instances[i].name.size() + 2);
        state_wide = std::max(state_wide, state_text(*d.circuit.nodes[i].model, e.instances[i]).size() + 2);
    }
    out << "\n" << padded("largest instances", name_wide)
        << padded("cell", wide) << padded("state", state_wide) << "leakage\n";
    for (size_t i : largest)
        out << padded(n.instances[i].name, name_wide) << padded(n.instances[i].type, wide)
            << padded(state_text(*d.circuit.nodes[i].model, e.instances[i]), state_wide)
            << power_text(e.instances[i].power_w) << "\n";
}

}  // namespace

std::unique_ptr<Design> load_design(const std::string& json_path, const std::vector<std::string>& libs) {
    auto d = std::make_unique<Design>();
    d->netlist = read_netlist(json_path);
    std::map<std::string, std::string> types;
    for (const auto& inst : d->netlist.instances) types.emplace(inst.type, inst.name);
    d->cells = load_cells(libs, types);
    d->circuit = prepare(d->netlist, d->cells);
    return d;
}

std::vector<Vector> option_vectors(const EstimateOptions& opt, const Design& design) {
    std::vector<Vector> v;
    const int given = int{opt.has_vector} + int{!opt.vectors_file.empty()} + int{opt.has_random};
    if (given != 1) throw EstimateError("give one of --vector BITS, --vectors FILE and --random N --seed S");
    if (opt.has_random != opt.has_seed) throw EstimateError("--random N and --seed S go together");
    if (opt.has_vector) v.push_back({opt.vector, ""});
    if (!opt.vectors_file.empty()) v = read_vectors(opt.vectors_file, design.netlist.input_bit_names());
    if (opt.has_random) {
        if (opt.random_count == 0) throw EstimateError("--random 0: draw one vector or more");
        v = random_vectors(opt.random_count, opt.seed, design.netlist.input_bit_count());
    }
    for (const auto& x : v) check_vector(design.circuit, x.bits, x.from);
    return v;
}

std::string results_json(const EstimateOptions& opt, const Design& d, const std::vector<Evaluation>& results,
                         const SpiceComparison* spice) {
    using nlohmann::ordered_json;
    ordered_json j;
    j["sileak"] = version::stamp();
    j["command"] = opt.command_line;
    j["design"] = opt.design;
    j["top"] = d.netlist.top;
    j["libraries"] = ordered_json::array();
    for (const auto& l : d.cells.libraries) {
        ordered_json lj = {{"file", l.path}, {"name", l.name}};
        if (!l.results.empty()) lj["holder_levels_from"] = l.results;
        j["libraries"].push_back(lj);
    }
    const auto& c = d.cells.corner();
    j["corner"] = {{"name", c.name}, {"process", c.process}, {"temperature", c.temperature}, {"voltage", c.voltage}};
    j["inputs"] = d.netlist.input_bit_names();
    j["outputs"] = d.netlist.output_bit_names();
    if (spice) {
        ordered_json sj = {{"netlist_kind", opt.spice_options.netlist_kind}, {"netlist", spice->netlist},
                           {"temperature", spice->temperature}, {"models", spice->process}, {"ngspice", spice->ngspice},
                           {"n1_share", design::kN1Share}, {"misses", spice->misses}};
        sj["runs"] = ordered_json::array();
        for (const auto& r : spice->runs)
            sj["runs"].push_back({{"name", r.name}, {"ok", r.ok}, {"from_cache", r.from_cache}, {"retry", r.retry},
                                  {"load_seconds", r.load_seconds}, {"op_seconds", r.op_seconds}, {"peak_mb", r.peak_mb}});
        j["spice"] = sj;
    }
    j["vectors"] = ordered_json::array();
    for (size_t k = 0; k < results.size(); ++k) {
        const Evaluation& e = results[k];
        ordered_json vj = {{"vector", e.vector}, {"total_w", e.total_w}, {"outputs", e.outputs}};
        if (spice) {
            const SpiceRow& r = spice->rows.at(k);
            const auto& ch = r.whole.checks;
            vj["spice_w"] = r.whole.power_w;
            vj["kcl_a"] = r.whole.kcl_a;
            vj["relative_error"] = r.n1.relative;
            vj["n1"] = r.n1.ok ? "within" : "miss";
            if (!r.n1.ok) vj["n1_reason"] = r.n1.reason;
            vj["checks"] = {{"finite", ch.finite}, {"not_negative", ch.not_negative},
                            {"gmin_independent", ch.gmin_independent}, {"kcl", ch.kcl},
                            {"power_gmin_high_w", r.whole.power_gmin_high_w}, {"bound_w", r.whole.bound_w}};
            vj["retried"] = r.retried;
        }
        vj["instances"] = ordered_json::array();
        for (size_t i = 0; i < e.instances.size(); ++i) {
            const auto& st = e.instances[i];
            const CellModel& m = *d.circuit.nodes[i].model;
            ordered_json ij = {{"instance", d.netlist.instances[i].name},
                               {"cell", m.name},
                               {"inputs", m.describe_row(st.row)},
                               {"state", m.states[static_cast<size_t>(st.state)].when},
                               {"power_w", st.power_w}};
            if (st.held_at >= 0) ij["held_at"] = st.held_at;
            vj["instances"].push_back(ij);
        }
        j["vectors"].push_back(vj);
    }
    return j.dump(1) + "\n";
}

void print_results(std::ostream& out, const Design& d, const std::vector<Evaluation>& results) {
    const Netlist& n = d.netlist;
    out << "design   " << n.top << " of " << n.source << ": " << n.instances.size() << " instances, "
        << n.input_bit_count() << " inputs, " << n.output_bit_names().size() << " outputs\n";
    for (const auto& l : d.cells.libraries) {
        out << "library  " << l.path << " (" << l.name << ")\n";
        if (!l.results.empty()) out << "         disabled three-state states at each holder level from " << l.results << "\n";
    }
    out << "corner   " << libops::describe(d.cells.corner()) << "\n";
    std::string names;
    for (const auto& s : n.input_bit_names()) names += (names.empty() ? "" : " ") + s;
    out << "inputs   " << names << " (a vector's bits in this order)\n";
    if (results.empty()) return;

    if (results.size() == 1) {
        out << "\nvector " << results[0].vector << ": total " << power_text(results[0].total_w) << "\n";
        print_breakdown(out, d, results[0]);
        return;
    }
    const size_t width = std::max<size_t>(8, results[0].vector.size() + 2);
    out << "\n" << padded("vector", width) << "total\n";
    double sum = 0;
    for (const auto& e : results) {
        out << padded(e.vector, width) << power_text(e.total_w) << "\n";
        sum += e.total_w;
    }
    const Evaluation& least = results[pick(results, false)];
    const Evaluation& greatest = results[pick(results, true)];
    out << "\n" << results.size() << " vectors: least " << power_text(least.total_w) << " (" << least.vector << "), mean "
        << power_text(sum / static_cast<double>(results.size())) << ", greatest " << power_text(greatest.total_w) << " ("
        << greatest.vector << ")\n";
    out << "\nthe greatest vector, " << greatest.vector << ": total " << power_text(greatest.total_w) << "\n";
    print_breakdown(out, d, greatest);
}

int run_estimate(const EstimateOptions& opt, std::ostream& out, std::ostream& err) {
    try {
        chr::check_out_file(opt.json, "--json");
        auto design = load_design(opt.design, opt.libs);
        const auto vectors = option_vectors(opt, *design);
        std::vector<Evaluation> results;
        for (const auto& v : vectors) try {
                results.push_back(evaluate(design->circuit, v.bits));
            } catch (const EstimateError& e) {
                throw EstimateError(std::string(e.what()) + (v.from.empty() ? "" : " (" + v.from + ")"));
            }
        if (!opt.spice) {
            const std::string json = opt.json.empty() ? std::string() : results_json(opt, *design, results);
            print_results(out, *design, results);
            if (!opt.json.empty()) sim::write_by_rename({{std::filesystem::path(opt.json), json}});
            return 0;
        }

        // against the whole netlist
        const SpiceComparison spice = compare_spice(*design, results, opt.spice_options);
        if (!spice.ok) {
            print_results(out, *design, results);
            err << "sileak estimate: the whole netlist failed, so N1 is not decided:\n";
            for (const auto& f : spice.failures) err << "  " << f << "\n";
            return 3;
        }
        const std::string json = opt.json.empty() ? std::string() : results_json(opt, *design, results, &spice);
        print_results(out, *design, results);
        print_spice(out, spice);
        if (!opt.json.empty()) sim::write_by_rename({{std::filesystem::path(opt.json), json}});
        if (spice.misses > 0) {
            for (const auto& r : spice.rows)
                if (!r.n1.ok) err << "sileak estimate: vector " << r.vector << " misses N1's bound: " << r.n1.reason << "\n";
            return 1;
        }
        return 0;
    } catch (const EstimateError& e) {
        err << "sileak estimate: error: " << e.what() << "\n";
        return 2;
    } catch (const chr::InputError& e) {
        err << "sileak estimate: error: " << e.what() << "\n";
        return 2;
    }
}

}  // namespace sileak::estimate
