#include "estimate/cells.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>

#include "estimate/error.h"
#include "liberty/expr.h"
#include "liberty/reader.h"
#include "liberty/units.h"
#include "liberty/writer.h"
#include "libops/cell_values.h"
#include "libops/error.h"

namespace sileak::estimate {

namespace fs = std::filesystem;
using liberty::Expr;
using liberty::Group;

namespace {

std::string quoted(const std::string& s) { return "\"" + s + "\""; }

std::string one_text(const Group& g, const char* name) {
    const auto* a = g.attr(name);
    return a && !a->complex && a->values.size() == 1 ? a->values[0].text : std::string();
}

Expr pin_expr(const std::string& text, const std::string& what, const std::vector<std::string>& inputs) {
    Expr e;
    try {
        e = liberty::parse_expr(text, what);
    } catch (const liberty::ParseError& ex) {
        throw EstimateError(what + " " + quoted(text) + " does not read: " + ex.message());
    }
    for (const auto& p : liberty::pins(e))
        if (std::find(inputs.begin(), inputs.end(), p) == inputs.end())
            throw EstimateError(what + " " + quoted(text) + " names " + p + ", which is no input of the cell");
    return e;
}

// equal to the written ten digits
bool same_written(double a, double b) { return liberty::fmt_number(a) == liberty::fmt_number(b); }

struct Results {
    std::string path;
    bool from_scale = false;
    nlohmann::json doc;
};

// the results file listing the library
Results results_for(const LibraryFile& lib, const std::string& cell) {
    const fs::path folder = fs::path(lib.path).parent_path();
    const std::string file = fs::path(lib.path).filename().string();
    std::vector<std::string> seen;
    for (const char* name : {"char_results.json", "scale_results.json"}) {
        const fs::path p = folder / name;
        std::error_code ec;
        if (!fs::is_regular_file(p, ec)) continue;
        seen.push_back(p.string());
        std::ifstream in(p, std::ios::binary);
        std::stringstream ss;
        ss << in.rdbuf();
        Results r{p.string(), std::string(name) == "scale_results.json", {}};
        try {
            r.doc = nlohmann::json::parse(ss.str());
        } catch (const nlohmann::json::parse_error& e) {
            throw EstimateError(p.string() + ": not JSON (" + e.what() + "), so the holder levels of " + cell +
                                " are unknown");
        }
        if (!r.doc.is_object() || !r.doc.contains("libraries") || !r.doc["libraries"].is_array()) continue;
        for (const auto& l : r.doc["libraries"])
            if (l.is_string() && fs::path(l.get<std::string>()).filename().string() == file) return r;
    }
    if (seen.empty())
        throw EstimateError(lib.path + ": " + cell + " has a three-state output, and a disabled instance takes the "
                            "value at the level its net is driven to, which char_results.json or scale_results.json "
                            "beside the library gives; neither is in " + folder.string());
    std::string names;
    for (auto& s : seen) names += (names.empty() ? "" : " and ") + s;
    throw EstimateError(lib.path + ": " + names + " do not list " + file + ", so they are of another run and cannot "
                        "give the holder levels of " + cell);
}

double number_of(const nlohmann::json& j, const char* key, const std::string& where) {
    if (!j.is_object() || !j.contains(key) || !j[key].is_number()) throw EstimateError(where + " has no number " + key);
    return j[key].get<double>();
}

std::string string_of(const nlohmann::json& j, const char* key, const std::string& where) {
    if (!j.is_object() || !j.contains(key) || !j[key].is_string()) throw EstimateError(where + " has no text " + key);
    return j[key].get<std::string>();
}

// one state of a results file
struct ResultState {
    std::string when;
    double power_w = 0;
    bool held = false;
    double held_w[2] = {0, 0};
};

std::vector<ResultState> result_states(const Results& r, const std::string& cell, double temp) {
    const std::string where = r.path + ": cell " + cell;
    const auto& cells = r.doc.contains("cells") ? r.doc["cells"] : nlohmann::json();
    if (!cells.is_object() || !cells.contains(cell)) throw EstimateError(r.path + " holds no cell " + cell);
    const auto& c = cells[cell];
    std::vector<ResultState> out;
    auto temp_matches = [&](const nlohmann::json& j, const std::string& w) {
        return std::fabs(number_of(j, "temp", w) - temp) < 1e-9;
    };
    if (!r.from_scale) {
        if (!c.contains("states") || !c["states"].is_array()) throw EstimateError(where + " has no states");
        for (const auto& s : c["states"]) {
            if (!temp_matches(s, where + " state")) continue;
            ResultState rs;
            rs.when = string_of(s, "when", where + " state");
            const std::string sw = where + " state " + rs.when;
            rs.power_w = number_of(s, "power_w", sw);
            if (s.contains("held")) {
                if (!s["held"].is_array() || s["held"].size() != 2)
                    throw EstimateError(sw + ": \"held\" is not its two holder levels");
                bool got[2] = {false, false};
                for (const auto& h : s["held"]) {
                    const int level = number_of(h, "holder_v", sw + " held") == 0 ? 0 : 1;
                    rs.held_w[level] = number_of(h, "power_w", sw + " held");
                    got[level] = true;
                }
                if (!got[0] || !got[1]) throw EstimateError(sw + ": \"held\" does not give both holder levels");
                rs.held = true;
            }
            out.push_back(rs);
        }
    } else {
        if (!c.contains("temps") || !c["temps"].is_array()) throw EstimateError(where + " has no temps");
        for (const auto& t : c["temps"]) {
            if (!temp_matches(t, where)) continue;
            if (!t.contains("states") || !t["states"].is_array()) throw EstimateError(where + " has no states");
            for (const auto& s : t["states"]) {
                ResultState rs;
                rs.when = string_of(s, "when", where + " state");
                const std::string sw = where + " state " + rs.when;
                rs.power_w = number_of(s, "power_w", sw);
                if (s.contains("held_w")) {
                    const auto& h = s["held_w"];
                    if (!h.is_array() || h.size() != 2 || !h[0].is_number() || !h[1].is_number())
                        throw EstimateError(sw + ": \"held_w\" is not its two holder levels");
                    rs.held_w[0] = h[0].get<double>();
                    rs.held_w[1] = h[1].get<double>();
                    rs.held = true;
                }
                out.push_back(rs);
            }
        }
    }
    if (out.empty()) throw EstimateError(where + " has no state at " + liberty::fmt_number(temp) + " C");
    return out;
}

// holder levels from the library's own run
void read_held(CellModel& m, LibraryFile& lib) {
    const Results r = results_for(lib, m.name);
    const auto found = result_states(r, m.name, lib.corner.temperature);
    std::vector<Expr> exprs;
    for (const auto& rs : found) exprs.push_back(pin_expr(rs.when, r.path + ": cell " + m.name + " state", m.inputs));
    for (auto& st : m.states) {
        const Expr mine = liberty::parse_expr(st.when, lib.path);
        size_t k = 0;
        while (k < found.size() && !liberty::equivalent(mine, exprs[k])) ++k;
        if (k == found.size())
            throw EstimateError(r.path + ": cell " + m.name + " has no state " + st.when + " at " +
                                liberty::fmt_number(lib.corner.temperature) + " C, so it is of another run than " +
                                lib.path);
        if (!same_written(found[k].power_w / lib.unit_w, st.value_w / lib.unit_w))
            throw EstimateError(r.path + ": cell " + m.name + " state " + st.when + " is " +
                                liberty::fmt_number(found[k].power_w / lib.unit_w) + " there but " +
                                liberty::fmt_number(st.value_w / lib.unit_w) + " in " + lib.path +
                                ", so it is of another run");
        st.held = found[k].held;
        st.held_w[0] = found[k].held_w[0];
        st.held_w[1] = found[k].held_w[1];
    }
    lib.results = r.path;
    for (size_t row = 0; row < m.rows.size(); ++row) {
        const CellRow& cr = m.rows[row];
        const bool disabled = !(cr.enabled >> m.three_state_output & 1u);
        if (disabled && cr.state >= 0 && !m.states[static_cast<size_t>(cr.state)].held)
            throw EstimateError(r.path + ": cell " + m.name + " state " + m.states[static_cast<size_t>(cr.state)].when +
                                " disables " + m.outputs[static_cast<size_t>(m.three_state_output)] +
                                " but has no value at each holder level");
    }
}

CellModel build_cell(const Group& cell, const LibraryFile& lib, size_t index) {
    CellModel m;
    m.name = libops::cell_name(cell);
    m.library = index;
    const std::string where = lib.path + ": cell " + m.name;
    if (!cell.groups("bus").empty() || !cell.groups("bundle").empty())
        throw EstimateError(where + " has a bus or bundle, which estimate does not take");

    libops::CellValues values;
    try {
        values = libops::read_cell_values(cell, lib.path);
    } catch (const liberty::ParseError& e) {
        throw EstimateError(e.what());
    }

    struct OutputPin {
        std::string name, function, three_state;
    };
    std::vector<OutputPin> outs;
    for (const Group* p : cell.groups("pin")) {
        const std::string dir = one_text(*p, "direction");
        for (const auto& name : p->args) {
            if (dir == "input") m.inputs.push_back(name.text);
            else if (dir == "output") outs.push_back({name.text, one_text(*p, "function"), one_text(*p, "three_state")});
            else if (dir == "internal") continue;
            else throw EstimateError(where + ": pin " + name.text + " has direction " + quoted(dir) +
                                     "; estimate takes input and output pins");
        }
    }
    if (m.inputs.size() > kMaxCellInputs)
        throw EstimateError(where + " has " + std::to_string(m.inputs.size()) + " inputs; estimate takes " +
                            std::to_string(kMaxCellInputs) + " at most");
    if (outs.empty()) throw EstimateError(where + " has no output pin");
    if (outs.size() > 32) throw EstimateError(where + " has more than 32 outputs");

    std::vector<Expr> functions, enables;
    for (size_t k = 0; k < outs.size(); ++k) {
        m.outputs.push_back(outs[k].name);
        if (outs[k].function.empty()) throw EstimateError(where + ": output " + outs[k].name + " has no function");
        functions.push_back(pin_expr(outs[k].function, where + ": output " + outs[k].name + " function", m.inputs));
        if (!outs[k].three_state.empty()) {
            if (m.three_state_output >= 0)
                throw EstimateError(where + " has two three-state outputs, " + m.outputs[static_cast<size_t>(m.three_state_output)] +
                                    " and " + outs[k].name + "; estimate takes one");
            m.three_state_output = static_cast<int>(k);
            enables.push_back(pin_expr(outs[k].three_state, where + ": output " + outs[k].name + " three_state", m.inputs));
        }
    }

    std::vector<const libops::LeakageState*> whens;
    for (const auto& st : values.states)
        if (st.has_when) {
            whens.push_back(&st);
            m.states.push_back({st.when, st.value * lib.unit_w});
        }

    // every input combination
    m.rows.resize(size_t{1} << m.inputs.size());
    for (size_t row = 0; row < m.rows.size(); ++row) {
        CellRow& r = m.rows[row];
        std::map<std::string, bool> at;
        for (size_t i = 0; i < m.inputs.size(); ++i) at[m.inputs[i]] = (row >> i) & 1u;
        const bool disabled = m.three_state_output >= 0 && liberty::eval(enables[0], at);
        std::map<std::string, bool> pins = at;
        for (size_t k = 0; k < m.outputs.size(); ++k) {
            const bool v = liberty::eval(functions[k], at);
            const bool drives = !(disabled && static_cast<int>(k) == m.three_state_output);
            if (v) r.values |= 1u << k;
            if (drives) r.enabled |= 1u << k, pins[m.outputs[k]] = v;
        }
        std::vector<size_t> holding;
        for (size_t s = 0; s < whens.size(); ++s) {
            try {
                if (liberty::eval(whens[s]->expr, pins)) holding.push_back(s);
            } catch (const std::invalid_argument&) {
                r.error = "when " + quoted(whens[s]->when) + " names the disabled output " +
                          m.outputs[static_cast<size_t>(m.three_state_output)];
            }
        }
        if (!r.error.empty()) continue;
        if (holding.size() == 1) r.state = static_cast<int>(holding[0]);
        else if (holding.empty()) r.error = "no leakage_power when holds";
        else r.error = "two leakage_power whens hold, " + quoted(whens[holding[0]]->when) + " and " +
                       quoted(whens[holding[1]]->when);
    }
    return m;
}

}  // namespace

std::string CellModel::describe_row(size_t row) const {
    std::string s;
    for (size_t i = 0; i < inputs.size(); ++i) s += (i ? " " : "") + inputs[i] + "=" + ((row >> i & 1u) ? "1" : "0");
    return s;
}

std::vector<std::string> library_files(const std::vector<std::string>& args) {
    std::vector<std::string> files;
    for (const auto& a : args) {
        std::error_code ec;
        if (fs::is_directory(a, ec)) {
            std::vector<std::string> here;
            for (const auto& e : fs::directory_iterator(a, ec))
                if (e.path().extension() == ".lib" && e.is_regular_file(ec)) here.push_back(e.path().string());
            if (ec) throw EstimateError("--lib " + a + ": the folder cannot be read: " + ec.message());
            if (here.empty()) throw EstimateError("--lib " + a + ": the folder holds no .lib file");
            std::sort(here.begin(), here.end());
            files.insert(files.end(), here.begin(), here.end());
        } else if (fs::exists(a, ec)) {
            if (!fs::is_regular_file(a, ec)) throw EstimateError("--lib " + a + ": not a regular file");
            files.push_back(a);
        } else {
            throw EstimateError("--lib " + a + ": no such file or folder");
        }
    }
    return files;
}

CellSet load_cells(const std::vector<std::string>& lib_args, const std::map<std::string, std::string>& types) {
    CellSet set;
    std::vector<Group> groups;
    for (const auto& path : library_files(lib_args)) {
        LibraryFile lib;
        lib.path = path;
        try {
            groups.push_back(liberty::parse_file(path));
            lib.name = libops::library_name(groups.back(), path);
            lib.corner = libops::corner_of(groups.back(), path);
            lib.unit_w = liberty::library_unit_si(groups.back(), "leakage_power_unit", path);
        } catch (const std::exception& e) {
            throw EstimateError(e.what());
        }
        if (!set.libraries.empty() && !libops::same_corner(set.libraries.front().corner, lib.corner))
            throw EstimateError(path + " is at corner " + libops::describe(lib.corner) + " but " +
                                set.libraries.front().path + " at " + libops::describe(set.libraries.front().corner) +
                                "; a design is estimated at one corner");
        set.libraries.push_back(lib);
    }

    for (const auto& [type, instance] : types) {
        const Group* found = nullptr;
        size_t where = 0;
        for (size_t i = 0; i < groups.size(); ++i)
            for (const Group* c : libops::cells_of(groups[i]))
                if (libops::cell_name(*c) == type) {
                    if (found)
                        throw EstimateError("cell " + type + " is in both " + set.libraries[where].path + " and " +
                                            set.libraries[i].path + "; give one of them");
                    found = c;
                    where = i;
                }
        if (!found) {
            std::string names;
            for (const auto& l : set.libraries) names += (names.empty() ? "" : ", ") + l.path;
            throw EstimateError("cell type " + type + " of instance " + instance + " is in no given library (" + names + ")");
        }
        CellModel m = build_cell(*found, set.libraries[where], where);
        if (m.three_state_output >= 0) read_held(m, set.libraries[where]);
        set.cells.emplace(type, std::move(m));
    }
    return set;
}

}  // namespace sileak::estimate
