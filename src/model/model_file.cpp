#include "model/model_file.h"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>

#include "version/version.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace sileak::model {
namespace {

json component_json(const Component& c) {
    json j = {{"name", c.name}, {"law", law_name(c.law)}, {"stage", c.stage}, {"significant", c.significant},
              {"largest_share", c.largest_share}};
    if (c.significant) {
        if (c.law == Law::Channel)
            j["params"] = {{"a", c.channel.a}, {"vth_v", c.channel.vth}, {"n", c.channel.n}, {"sign", c.channel.sign},
                           {"vth_at_bound", c.channel.at_bound}};
        else if (c.law == Law::Junction)
            j["params"] = {{"j_a", c.junction.j}, {"eg_ev", c.junction.eg}, {"sign", c.junction.sign}, {"t0_k", kT0},
                           {"eg_at_bound", c.junction.at_bound}};
        else
            j["params"] = {{"g_a", c.linear.g0}, {"slope_per_k", c.linear.slope}, {"t0_k", kT0}};
        j["residual_a"] = c.residual;
    }
    if (!c.note.empty()) j["note"] = c.note;
    return j;
}

// Reading: every field is required; a wrong type or a missing field names where it was.
struct Reader {
    std::string file;
    const json& at(const json& j, const char* key, const std::string& where) const {
        if (!j.is_object() || !j.contains(key)) throw std::runtime_error(file + ": " + where + " has no " + key);
        return j.at(key);
    }
    double num(const json& j, const char* key, const std::string& where) const {
        const json& v = at(j, key, where);
        if (!v.is_number() || !std::isfinite(v.get<double>()))
            throw std::runtime_error(file + ": " + where + "." + key + " is not a finite number");
        return v.get<double>();
    }
    std::string str(const json& j, const char* key, const std::string& where) const {
        const json& v = at(j, key, where);
        if (!v.is_string()) throw std::runtime_error(file + ": " + where + "." + key + " is not text");
        return v.get<std::string>();
    }
    std::vector<double> nums(const json& j, const char* key, const std::string& where) const {
        const json& v = at(j, key, where);
        if (!v.is_array()) throw std::runtime_error(file + ": " + where + "." + key + " is not a list");
        std::vector<double> out;
        for (auto& x : v) {
            if (!x.is_number() || !std::isfinite(x.get<double>()))
                throw std::runtime_error(file + ": " + where + "." + key + " holds a value that is not a finite number");
            out.push_back(x.get<double>());
        }
        return out;
    }
};

}  // namespace

std::string path_from_folder(const std::string& file, const std::string& folder) {
    const fs::path f = fs::weakly_canonical(fs::absolute(file));
    const fs::path d = fs::weakly_canonical(fs::absolute(folder));
    const fs::path rel = f.lexically_relative(d);
    return rel.empty() ? f.string() : rel.string();
}

std::string model_file_text(const ModelFile& m, const std::string& /*path*/) {
    json j = {{"generator", m.generator}, {"command", m.command}, {"kit", m.kit}, {"netlist_kind", m.netlist_kind},
              {"library_base", m.library_base},
              {"models", {{"lib", m.models_lib}, {"section", m.models_section}, {"sha256", m.models_sha256}}},
              {"corner", m.corner}, {"vdd", m.vdd}, {"temps", m.temps}, {"cells", json::array()},
              {"sileak", sileak::version::stamp()}};
    for (auto& c : m.cells) {
        json cj = {{"name", c.name}, {"netlist", c.netlist}, {"netlist_sha256", c.netlist_sha256}, {"ok", c.ok},
                   {"error", c.error}, {"inputs", c.inputs}, {"stages", json::array()}, {"states", json::array()},
                   {"capacitance", json::object()}};
        for (auto& s : c.stages) cj["stages"].push_back({{"n", s.n}, {"vth_low_v", s.vth_low}, {"vth_high_v", s.vth_high}});
        for (auto& s : c.states) {
            json sj = {{"state", s.state}, {"when", s.when}, {"holder_level", s.holder_level}, {"temps", s.model.temps},
                       {"measured_a", s.model.measured}, {"residual_a", s.model.residual}, {"components", json::array()}};
            for (auto& comp : s.model.components) sj["components"].push_back(component_json(comp));
            cj["states"].push_back(sj);
        }
        for (auto& [pin, p] : c.capacitance) cj["capacitance"][pin] = {{"rise_f", p.rise}, {"fall_f", p.fall}, {"capacitance_f", p.capacitance}};
        j["cells"].push_back(cj);
    }
    return j.dump(1) + "\n";
}

ModelFile read_model_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot read the model file");
    std::stringstream ss;
    ss << in.rdbuf();
    json j = json::parse(ss.str(), nullptr, false);
    if (j.is_discarded() || !j.is_object()) throw std::runtime_error(path + ": not a JSON object (a garbled model file)");
    Reader r{path};
    ModelFile m;
    m.generator = r.str(j, "generator", "the file");
    m.command = r.str(j, "command", "the file");
    m.kit = r.str(j, "kit", "the file");
    m.netlist_kind = r.str(j, "netlist_kind", "the file");
    m.library_base = r.str(j, "library_base", "the file");
    const json& mo = r.at(j, "models", "the file");
    m.models_lib = r.str(mo, "lib", "models");
    m.models_section = r.str(mo, "section", "models");
    m.models_sha256 = r.str(mo, "sha256", "models");
    m.corner = r.str(j, "corner", "the file");
    m.vdd = r.num(j, "vdd", "the file");
    m.temps = r.nums(j, "temps", "the file");
    if (m.temps.size() < 2) throw std::runtime_error(path + ": a model needs two characterised temperatures or more");
    const json& cells = r.at(j, "cells", "the file");
    if (!cells.is_array()) throw std::runtime_error(path + ": cells is not a list");
    for (auto& cj : cells) {
        CellModel c;
        c.name = r.str(cj, "name", "a cell");
        const std::string w = "cell " + c.name;
        c.netlist = r.str(cj, "netlist", w);
        c.netlist_sha256 = r.str(cj, "netlist_sha256", w);
        const json& ok = r.at(cj, "ok", w);
        if (!ok.is_boolean()) throw std::runtime_error(path + ": " + w + ".ok is not true or false");
        c.ok = ok.get<bool>();
        c.error = r.str(cj, "error", w);
        for (auto& i : r.at(cj, "inputs", w)) c.inputs.push_back(i.get<std::string>());
        for (auto& sj : r.at(cj, "stages", w))
            c.stages.push_back({r.num(sj, "n", w + " stage"), r.num(sj, "vth_low_v", w + " stage"), r.num(sj, "vth_high_v", w + " stage")});
        for (auto& sj : r.at(cj, "states", w)) {
            StateEntry s;
            s.state = static_cast<unsigned>(r.num(sj, "state", w + " state"));
            s.when = r.str(sj, "when", w + " state");
            const std::string sw = w + " state " + s.when;
            s.holder_level = static_cast<int>(r.num(sj, "holder_level", sw));
            s.model.temps = r.nums(sj, "temps", sw);
            s.model.measured = r.nums(sj, "measured_a", sw);
            s.model.residual = r.nums(sj, "residual_a", sw);
            for (auto& kj : r.at(sj, "components", sw)) {
                Component k;
                k.name = r.str(kj, "name", sw + " component");
                const std::string kw = sw + " " + k.name;
                std::string law = r.str(kj, "law", kw);
                k.law = law == "channel" ? Law::Channel : law == "junction" ? Law::Junction : Law::Linear;
                if (law != "channel" && law != "junction" && law != "linear")
                    throw std::runtime_error(path + ": " + kw + ": unknown law '" + law + "'");
                k.stage = static_cast<int>(r.num(kj, "stage", kw));
                const json& sig = r.at(kj, "significant", kw);
                if (!sig.is_boolean()) throw std::runtime_error(path + ": " + kw + ".significant is not true or false");
                k.significant = sig.get<bool>();
                k.largest_share = r.num(kj, "largest_share", kw);
                if (k.significant) {
                    const json& p = r.at(kj, "params", kw);
                    // vth_at_bound, eg_at_bound and note say how a fit was made; evaluation does not need them
                    if (k.law == Law::Channel) {
                        k.channel = {r.num(p, "a", kw), r.num(p, "vth_v", kw), r.num(p, "n", kw), r.num(p, "sign", kw)};
                        k.channel.at_bound = p.value("vth_at_bound", false);
                    } else if (k.law == Law::Junction) {
                        k.junction = {r.num(p, "j_a", kw), r.num(p, "eg_ev", kw), r.num(p, "sign", kw)};
                        k.junction.at_bound = p.value("eg_at_bound", false);
                    }
                    else
                        k.linear = {r.num(p, "g_a", kw), r.num(p, "slope_per_k", kw)};
                    k.residual = r.nums(kj, "residual_a", kw);
                }
                k.note = kj.value("note", std::string());
                s.model.components.push_back(k);
            }
            c.states.push_back(s);
        }
        const json& caps = r.at(cj, "capacitance", w);
        if (!caps.is_object()) throw std::runtime_error(path + ": " + w + ".capacitance is not an object");
        for (auto& [pin, pj] : caps.items())
            c.capacitance[pin] = {r.nums(pj, "rise_f", w + " pin " + pin), r.nums(pj, "fall_f", w + " pin " + pin),
                                  r.nums(pj, "capacitance_f", w + " pin " + pin)};
        m.cells.push_back(c);
    }
    return m;
}

}  // namespace sileak::model
