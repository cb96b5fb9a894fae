#include "estimate/spice.h"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>

#include "char/kit.h"
#include "char/library.h"
#include "char/options.h"
#include "estimate/error.h"
#include "estimate/run.h"
#include "liberty/reader.h"

namespace fs = std::filesystem;

namespace sileak::estimate {

namespace {

std::string signal_name(const Netlist& n, int bit) {
    if (bit == kBitZero) return "constant 0";
    if (bit == kBitOne) return "constant 1";
    return n.net_name(bit);
}

bool is_net_or_constant(int bit) { return bit >= 0 || bit == kBitZero || bit == kBitOne; }

std::string text_of(const char* format, double v) {
    char b[48];
    std::snprintf(b, sizeof b, format, v);
    return b;
}

std::string power_text(double w) {
    static const std::pair<double, const char*> units[] = {{1, "W"}, {1e-3, "mW"}, {1e-6, "uW"},
                                                           {1e-9, "nW"}, {1e-12, "pW"}, {1e-15, "fW"}};
    if (w == 0) return "0 W";
    for (const auto& [scale, name] : units)
        if (std::fabs(w) >= scale || scale == 1e-15) return text_of("%.4g", w / scale) + " " + name;
    return "";
}

std::string padded(const std::string& s, size_t width) { return s.size() >= width ? s + " " : s + std::string(width - s.size(), ' '); }

}  // namespace

design::MappedDesign mapped_design(const Netlist& netlist) {
    design::MappedDesign d;
    d.name = netlist.top;

    // The whole netlist knows a net by its name only, so two nets of one name would be shorted there.
    std::map<std::string, int> bit_of;
    for (const auto& [bit, name] : netlist.net_names) {
        auto [it, fresh] = bit_of.emplace(name, bit);
        if (!fresh)
            throw EstimateError("nets " + std::to_string(it->second) + " and " + std::to_string(bit) + " are both named " + name);
    }
    auto note_constant = [&](int bit) {
        if (bit == kBitZero || bit == kBitOne) d.constants[signal_name(netlist, bit)] = bit == kBitOne;
    };

    // ports
    for (const auto& p : netlist.inputs)
        for (int bit : p.bits) d.inputs.push_back(signal_name(netlist, bit));
    for (const auto& p : netlist.outputs)
        for (int bit : p.bits)
            if (is_net_or_constant(bit)) {
                d.outputs.push_back(signal_name(netlist, bit));
                note_constant(bit);
            }

    // instances
    for (const auto& inst : netlist.instances) {
        design::MappedInstance mi{inst.name, inst.type, {}};
        for (const auto& [pin, bits] : inst.connections) {
            if (bits.size() != 1)
                throw EstimateError("instance " + inst.name + " pin " + pin + " has " + std::to_string(bits.size()) +
                                    " bits; the whole netlist takes one a pin");
            if (!is_net_or_constant(bits[0])) continue;
            mi.pins[pin] = signal_name(netlist, bits[0]);
            note_constant(bits[0]);
        }
        d.instances.push_back(std::move(mi));
    }
    return d;
}

SpiceComparison compare_spice(const Design& d, const std::vector<Evaluation>& results, const SpiceOptions& opt) {
    SpiceComparison c;
    const libops::Corner& corner = d.cells.corner();
    c.temperature = corner.temperature;
    c.process = corner.name.substr(0, corner.name.find('_'));
    if (c.process.empty() || c.process == corner.name)
        throw EstimateError("corner " + corner.name + " names no process section before '_' (tt_125C_1v80)");
    if (opt.netlist_kind != "plain" && opt.netlist_kind != "extracted")
        throw EstimateError("--netlist-kind '" + opt.netlist_kind + "': plain or extracted");
    if (opt.netlist.empty()) throw EstimateError("--spice needs --netlist");
    if (!fs::exists(opt.netlist)) throw EstimateError("--netlist " + opt.netlist + " does not exist");
    if (opt.netlist_kind == "plain" && !fs::is_regular_file(opt.netlist))
        throw EstimateError("--netlist " + opt.netlist + ": plain takes the kit's SPICE file");
    if (opt.netlist_kind == "extracted" && !fs::is_directory(opt.netlist))
        throw EstimateError("--netlist " + opt.netlist + ": extracted takes the folder of <cell>.spice files");
    c.netlist = opt.netlist;

    // the design and its cells' pins from the kit
    const design::MappedDesign mapped = mapped_design(d.netlist);
    std::map<std::string, chr::CellSpec> cells;
    std::vector<std::vector<bool>> vectors;
    design::WholeOptions wo;
    try {
        chr::check_temperatures({c.temperature}, c.process, corner.voltage);
        const chr::Kit kit = chr::resolve_kit(opt.kit);
        const liberty::Group kit_lib = liberty::parse_file(kit.header_liberty);
        for (const auto& inst : mapped.instances)
            if (!cells.count(inst.cell)) cells[inst.cell] = chr::cell_from_kit(kit_lib, kit, inst.cell);
        for (const auto& e : results) {
            std::vector<bool> v;
            for (char b : e.vector) v.push_back(b == '1');
            vectors.push_back(v);
        }

        // the deck once before any run, for its refusals
        design::WholeContext ctx;
        ctx.netlist_kind = opt.netlist_kind;
        ctx.netlist = opt.netlist;
        ctx.corner = c.process;
        ctx.vdd = corner.voltage;
        ctx.temps = {c.temperature};
        design::whole_deck(mapped, cells, vectors, ctx);
    } catch (const EstimateError&) {
        throw;
    } catch (const std::exception& e) {
        throw EstimateError(e.what());
    }

    wo.kit = opt.kit;
    wo.corner = c.process;
    wo.netlist_kind = opt.netlist_kind;
    wo.netlist = opt.netlist;
    wo.vdd = corner.voltage;
    wo.temps = {c.temperature};
    wo.workers = opt.workers;
    wo.cache = opt.cache;
    wo.no_cache = opt.no_cache;
    design::WholeSimulation s;
    try {
        s = design::simulate_whole(mapped, cells, vectors, wo);
    } catch (const std::exception& e) {
        c.failures.push_back(e.what());
        return c;
    }
    c.ngspice = s.ngspice;
    c.runs = s.runs;
    if (!s.ok) {
        c.failures = s.failures;
        if (c.failures.empty()) c.failures.push_back("the whole netlist gave no result");
        return c;
    }

    // one point a vector, at the one temperature
    if (s.points.size() != results.size()) {
        c.failures.push_back("the whole netlist gave " + std::to_string(s.points.size()) + " points for " +
                             std::to_string(results.size()) + " vectors");
        return c;
    }
    for (size_t i = 0; i < s.points.size(); ++i) {
        SpiceRow r;
        r.vector = results[s.points[i].vector].vector;
        r.estimate_w = results[s.points[i].vector].total_w;
        r.whole = s.points[i];
        r.retried = s.retried[i];
        r.n1 = design::n1_compare(r.estimate_w, r.whole.power_w);
        if (!r.n1.ok) ++c.misses;
        c.rows.push_back(r);
    }
    c.ok = true;
    return c;
}

void print_spice(std::ostream& out, const SpiceComparison& c) {
    out << "\nwhole netlist  " << c.netlist << " at " << text_of("%g", c.temperature) << " C, " << c.process << " models, "
        << c.ngspice << "\n";
    const size_t width = c.rows.empty() ? 8 : std::max<size_t>(8, c.rows[0].vector.size() + 2);
    out << padded("vector", width) << padded("estimate", 12) << padded("whole netlist", 15) << padded("error", 10)
        << padded("KCL residual", 14) << "N1\n";
    for (const auto& r : c.rows) {
        out << padded(r.vector, width) << padded(power_text(r.estimate_w), 12) << padded(power_text(r.whole.power_w), 15)
            << padded(text_of("%+.2f %%", 100 * r.n1.relative), 10) << padded(text_of("%.3g A", r.whole.kcl_a), 14)
            << (r.n1.ok ? "within" : "MISS") << (r.retried ? " (solved alone after its deck failed)" : "") << "\n";
        if (!r.n1.ok) out << "  vector " << r.vector << " misses N1's bound: " << r.n1.reason << "\n";
    }

    // verdict, with the worst vector
    std::vector<design::N1Point> points;
    for (const auto& r : c.rows) points.push_back({"", r.vector, c.temperature, r.estimate_w, r.whole.power_w});
    const int worst = design::n1_worst(points);
    out << "\nN1 (the estimate within 5 % of the whole netlist): ";
    if (c.misses == 0) out << "every vector within";
    else out << c.misses << " of " << c.rows.size() << " vectors miss";
    if (worst >= 0) {
        const SpiceRow& w = c.rows[static_cast<size_t>(worst)];
        out << ", worst " << w.vector << " at " << text_of("%+.2f %%", 100 * w.n1.relative) << " ("
            << text_of("%.2f", w.n1.of_bound) << " of the bound)";
    }
    out << "\n";
}

}  // namespace sileak::estimate
