#include "char/library.h"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <stdexcept>

#include "char/states.h"
#include "liberty/units.h"
#include "liberty/writer.h"

namespace sileak::chr {
namespace {

using liberty::Group;
using liberty::quoted;
using liberty::Value;
using liberty::word;

std::string text_of(const Group& g, const std::string& name) {
    auto* a = g.attr(name);
    return a && !a->values.empty() ? a->values[0].text : "";
}

const Group& kit_cell(const Group& kit_lib, const std::string& full) {
    const Group* c = kit_lib.group("cell", full);
    if (!c) throw KitError("unknown cell " + full + ": the kit's Liberty has no such cell");
    return *c;
}

Value num(double v) { return word(liberty::fmt_number(v)); }

// Attributes copied as they are: the non-numeric structure of the kit's Liberty (section 6).
const char* kHeaderCopied[] = {"delay_model", "time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
                               "pulling_resistance_unit", "input_threshold_pct_fall", "input_threshold_pct_rise",
                               "output_threshold_pct_fall", "output_threshold_pct_rise",
                               "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                               "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                               "slew_derate_from_library", "in_place_swap_mode"};
const char* kPinCopied[] = {"direction", "function", "three_state", "power_down_function", "related_power_pin",
                            "related_ground_pin"};
const char* kPgCopied[] = {"pg_type", "physical_connection", "related_bias_pin", "voltage_name"};

// Four significant digits, for comments.
std::string short_number(double x) {
    char b[32];
    std::snprintf(b, sizeof b, "%.4g", x);
    return b;
}

// Text inside a /* */ comment: a "*/" in a reason (a path, an ngspice line) would close it early, and a
// newline would break the one-line comment the writer expects.
std::string comment_safe(std::string s) {
    for (size_t k; (k = s.find("*/")) != std::string::npos;) s.replace(k, 2, "* /");
    for (auto& c : s)
        if (c == '\n' || c == '\r') c = ' ';
    return s;
}

}  // namespace

CellSpec cell_from_kit(const Group& kit_lib, const Kit& kit, const std::string& full) {
    const Group& c = kit_cell(kit_lib, full);
    CellSpec s;
    s.name = full;
    std::map<std::string, double> vmap;
    for (auto* a : kit_lib.attrs("voltage_map"))
        if (a->values.size() == 2) vmap[a->values[0].text] = liberty::number(a->values[1]);
    for (auto* g : c.groups("pg_pin")) {
        PgPin p;
        p.name = g->args.at(0).text;
        p.pg_type = text_of(*g, "pg_type");
        p.voltage_name = text_of(*g, "voltage_name");
        auto it = vmap.find(p.voltage_name);
        if (it == vmap.end()) throw KitError(full + ": pg_pin " + p.name + " has no voltage_map entry");
        p.voltage = it->second;
        s.pg_pins.push_back(p);
    }
    if (s.pg_pins.empty()) throw KitError(full + ": no pg_pin groups in the kit's Liberty");
    for (auto* g : c.groups("pin")) {
        std::string dir = text_of(*g, "direction");
        std::string name = g->args.at(0).text;
        if (dir == "input") s.inputs.push_back(name);
        else if (dir == "output" || dir == "inout") s.outputs.push_back({name, text_of(*g, "function"), text_of(*g, "three_state")});
        else throw KitError(full + ": pin " + name + " has direction '" + dir + "'");
    }
    if (s.inputs.empty()) throw KitError(full + ": no input pins");
    s.area = lef_area(kit.lef, full);
    return s;
}

Dominant dominant_states(const LeakageResult& r, double temp) {
    std::vector<unsigned> states;
    std::vector<double> power;
    for (auto& st : r.states)
        if (st.temp == temp) {
            states.push_back(st.state);
            power.push_back(st.power);
        }
    if (power.empty()) throw std::runtime_error("no states at " + std::to_string(temp) + " C");
    Dominant d;
    size_t lo = lowest_state(power), hi = highest_state(power);
    d.lowest = states[lo];
    d.highest = states[hi];
    d.lowest_w = power[lo];
    d.highest_w = power[hi];
    return d;
}

double mean_state_power(const LeakageResult& r, double temp) {
    double sum = 0;
    int n = 0;
    for (auto& st : r.states)
        if (st.temp == temp) { sum += st.power; ++n; }
    if (n == 0) throw std::runtime_error("no states at " + std::to_string(temp) + " C");
    return sum / n;
}

Group corner_library(const Group& kit_lib, const std::string& library_name, const CornerData& cd,
                     const std::vector<CellData>& cells) {
    if (cd.written_by.rfind("sileak " + cd.origin.tool + " ", 0) != 0)
        throw std::invalid_argument("corner_library: written by '" + cd.written_by + "', origin sileak " + cd.origin.tool);
    libops::Origin origin = cd.origin;
    origin.temp = cd.temp;
    const std::string origin_text = libops::origin_comment(origin);
    Group lib("library", {quoted(library_name)});
    lib.add_comment("/* Leakage and pin capacitance written by " + cd.written_by +
                    "; no value is copied from a shipped library. Run: " + cd.run + " */");
    lib.add_comment(libops::netlist_kind_comment(origin.netlist_kind));
    if (cd.temp > cd.models_max_temp)
        lib.add_comment("/* EXTRAPOLATED: " + liberty::fmt_number(cd.temp) +
                        " C lies above 125 C, beyond the temperature range of the device models. */");
    if (!cd.models.empty()) lib.add_comment("/* Device models: " + comment_safe(cd.models) + " */");
    for (auto& [cell, why] : cd.left_out)
        lib.add_comment("/* Left out, " + cd.left_out_why + ": " + cell + ": " + comment_safe(why) + " */");
    for (auto& [cell, row] : cd.excused)
        lib.add_comment("/* Left out, named on the list of unmet figures: " + cell + ": " + comment_safe(row) + " */");
    for (auto& note : cd.notes) lib.add_comment("/* " + comment_safe(note) + " */");
    if (auto* t = kit_lib.attr("technology")) lib.add_complex("technology", t->values);
    for (auto* name : kHeaderCopied)
        if (auto* a = kit_lib.attr(name)) lib.add_attr(name, a->values.at(0));
    auto* cap_unit = kit_lib.attr("capacitive_load_unit");
    if (!cap_unit || cap_unit->values.size() != 2) throw KitError("kit Liberty has no capacitive_load_unit");
    lib.add_complex("capacitive_load_unit", cap_unit->values);
    auto* leak_unit = kit_lib.attr("leakage_power_unit");
    if (!leak_unit) throw KitError("kit Liberty has no leakage_power_unit");
    const double leak_scale = liberty::library_unit_si(kit_lib, "leakage_power_unit", "the kit's Liberty");
    const double cap_scale = liberty::library_unit_si(kit_lib, "capacitive_load_unit", "the kit's Liberty");
    lib.add_attr("nom_process", num(1.0));
    lib.add_attr("nom_temperature", num(cd.temp));
    lib.add_attr("nom_voltage", num(cd.vdd));
    for (auto* a : kit_lib.attrs("voltage_map")) {
        double v = liberty::number(a->values.at(1));
        lib.add_complex("voltage_map", {a->values.at(0), num(v != 0 ? cd.vdd : 0.0)});
    }
    auto& oc = lib.add_group("operating_conditions", {quoted(cd.corner)});
    oc.add_attr("process", num(1.0));
    oc.add_attr("temperature", num(cd.temp));
    oc.add_attr("voltage", num(cd.vdd));
    lib.add_attr("default_operating_conditions", quoted(cd.corner));

    for (auto& c : cells) {
        const Group& kc = kit_cell(kit_lib, c.spec.name);
        auto& cell = lib.add_group("cell", {quoted(c.spec.name)});
        cell.add_comment(origin_text);
        cell.add_comment("/* netlist: " + c.netlist_kind + "; leakage = power delivered by all sources, per state */");
        {
            // P4: which state dominates, the fact the kit's tables do not say
            const Dominant d = dominant_states(*c.leakage, cd.temp);
            cell.add_comment("/* highest-leakage state " + when_string(d.highest, c.spec.inputs) + " (" +
                             short_number(d.highest_w * 1e12) + " pW), lowest " + when_string(d.lowest, c.spec.inputs) +
                             " (" + short_number(d.lowest_w * 1e12) + " pW), ratio " + short_number(d.ratio()) + " */");
        }
        bool held = false;
        for (auto& st : c.leakage->states) held |= st.written_level >= 0;
        if (held)
            cell.add_comment("/* a disabled three-state state is the larger of its output held at 0 and at vdd, "
                             "the holder's power counted */");
        for (auto& note : c.notes) cell.add_comment("/* " + comment_safe(note) + " */");
        cell.add_attr("area", num(c.spec.area));
        cell.add_attr("cell_leakage_power", num(mean_state_power(*c.leakage, cd.temp) / leak_scale));
        const unsigned n = state_count(c.spec.inputs.size());
        for (unsigned s = 0; s < n; ++s) {
            const StateResult* st = nullptr;
            for (auto& x : c.leakage->states)
                if (x.state == s && x.temp == cd.temp) st = &x;
            if (!st) throw std::runtime_error(c.spec.name + ": no result for state " + std::to_string(s));
            auto& lp = cell.add_group("leakage_power");
            lp.add_attr("value", num(st->power / leak_scale));
            lp.add_attr("when", quoted(when_string(s, c.spec.inputs)));
        }
        for (auto* g : kc.groups("pg_pin")) {
            auto& pg = cell.add_group("pg_pin", g->args);
            for (auto* name : kPgCopied)
                if (auto* a = g->attr(name)) pg.add_attr(name, a->values.at(0));
        }
        auto tcaps = c.caps->by_temp.find(cd.temp);
        if (tcaps == c.caps->by_temp.end()) throw std::runtime_error(c.spec.name + ": no capacitance at this corner");
        for (auto* g : kc.groups("pin")) {
            auto& pin = cell.add_group("pin", g->args);
            const std::string name = g->args.at(0).text;
            for (auto* key : kPinCopied)
                if (auto* a = g->attr(key)) pin.add_attr(key, a->values.at(0));
            auto pc = tcaps->second.find(name);
            if (pc != tcaps->second.end()) {
                pin.add_attr("capacitance", num(pc->second.capacitance / cap_scale));
                pin.add_attr("rise_capacitance", num(pc->second.rise / cap_scale));
                pin.add_attr("fall_capacitance", num(pc->second.fall / cap_scale));
            }
        }
    }
    return lib;
}

}  // namespace sileak::chr
