#include "libops/merge.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iterator>
#include <map>
#include <set>
#include <stdexcept>
#include <utility>

#include "libops/cell_values.h"
#include "libops/error.h"
#include "libops/output.h"
#include "liberty/units.h"

namespace fs = std::filesystem;

namespace sileak::libops {

using liberty::Attribute;
using liberty::Group;

const char* const kMergeUnits[6] = {"time_unit",           "voltage_unit",           "leakage_power_unit",
                                    "current_unit",        "capacitive_load_unit",   "pulling_resistance_unit"};

namespace {

// A unit attribute as merge compares it: by its SI value as liberty::library_unit_si reads it (so
// (1.0000000000, "pf") equals (1, "pf") and (1000, ff)), with its text for the message; absent equals
// only absent. SI values agree within 1e-9 of their size: (0.001, pf) times 1e-12 is not 1e-15 exactly.
struct UnitSeen {
    bool present = false;
    double si = 0;
    std::string text = "(absent)";
    bool operator==(const UnitSeen& o) const {
        return present == o.present && std::fabs(si - o.si) <= 1e-9 * std::max(std::fabs(si), std::fabs(o.si));
    }
};

UnitSeen unit_of(const Group& lib, const char* name, const std::string& source) {
    const Attribute* a = lib.attr(name);
    if (!a) return UnitSeen{};
    std::string t;
    for (size_t i = 0; i < a->values.size(); ++i) t += (i ? ", " : "") + a->values[i].text;
    if (a->complex) t = "(" + t + ")";
    return UnitSeen{true, liberty::library_unit_si(lib, name, source), t};
}

using VoltageMap = std::set<std::pair<std::string, double>>;

VoltageMap voltage_map(const Group& lib, const std::string& source) {
    VoltageMap m;
    for (const Attribute* a : lib.attrs("voltage_map")) {
        if (a->values.size() != 2) throw LibopsError(source + ": voltage_map is not (name, voltage)");
        try {
            m.insert({a->values[0].text, liberty::number(a->values[1])});
        } catch (const std::invalid_argument&) {
            throw LibopsError(source + ": voltage_map (" + a->values[0].text + ", " + a->values[1].text +
                              ") voltage is not a number");
        }
    }
    return m;
}

std::string show(const VoltageMap& m) {
    std::string s;
    for (const auto& [n, v] : m) {
        char b[32];
        std::snprintf(b, sizeof b, "%g", v);
        s += (s.empty() ? "" : " ") + n + "=" + b;
    }
    return s.empty() ? "(none)" : s;
}

// Which command the header comment says wrote the library: "char", "scale", or "" for neither.
std::string writer_line(const Group& lib) {
    for (const auto& it : lib.items)
        if (auto* c = std::get_if<liberty::Comment>(&it)) {
            if (c->text.find("written by sileak char") != std::string::npos) return "char";
            if (c->text.find("written by sileak scale") != std::string::npos) return "scale";
        }
    return "";
}

struct CornerGroup {
    Corner corner;
    std::vector<size_t> members;  // input indices, in input order
};

}  // namespace

std::vector<MergeOutput> merge(const std::vector<MergeInput>& inputs, const std::string& out_path, int prefer) {
    if (inputs.empty()) throw LibopsError("no input libraries");
    if (prefer >= static_cast<int>(inputs.size())) throw LibopsError("--prefer index out of range");

    // Header agreement across all inputs, against the first.
    const MergeInput& first = inputs[0];
    std::vector<Corner> corners;
    std::vector<std::string> bases;
    VoltageMap vm0 = voltage_map(first.lib, first.path);
    std::vector<UnitSeen> units0;
    for (const char* u : kMergeUnits) units0.push_back(unit_of(first.lib, u, first.path));
    for (size_t i = 0; i < inputs.size(); ++i) {
        const MergeInput& in = inputs[i];
        // Every cell's values and `when` must read (section 5), so what is written reads too.
        read_library_values(in.lib, in.path);
        corners.push_back(corner_of(in.lib, in.path));
        bases.push_back(library_base(in.lib, corners.back(), in.path));
        if (i == 0) continue;
        for (size_t k = 0; k < std::size(kMergeUnits); ++k) {
            UnitSeen b = unit_of(in.lib, kMergeUnits[k], in.path);
            if (!(b == units0[k]))
                throw LibopsError(std::string(kMergeUnits[k]) + " differs: " + first.path + " has " + units0[k].text +
                                  ", " + in.path + " has " + b.text);
        }
        VoltageMap vm = voltage_map(in.lib, in.path);
        if (vm != vm0)
            throw LibopsError("voltage_map differs: " + first.path + " has {" + show(vm0) + "}, " + in.path +
                              " has {" + show(vm) + "}");
        if (bases[i] != bases[0])
            throw LibopsError("library names differ in their base: " + first.path + " is '" + bases[0] +
                              "__...', " + in.path + " is '" + bases[i] + "__...'");
    }

    // Group by corner, in order of first appearance.
    std::vector<CornerGroup> groups;
    for (size_t i = 0; i < inputs.size(); ++i) {
        auto it = std::find_if(groups.begin(), groups.end(),
                               [&](const CornerGroup& g) { return same_corner(g.corner, corners[i]); });
        if (it != groups.end()) {
            it->members.push_back(i);
            continue;
        }
        for (const auto& g : groups)
            if (g.corner.name == corners[i].name)
                throw LibopsError("corner name " + corners[i].name + " stands for two conditions: " +
                                  inputs[g.members[0]].path + " has " + describe(g.corner) + ", " + inputs[i].path +
                                  " has " + describe(corners[i]));
        groups.push_back(CornerGroup{corners[i], {i}});
    }
    std::stable_sort(groups.begin(), groups.end(), [](const CornerGroup& a, const CornerGroup& b) {
        return a.corner.temperature > b.corner.temperature;
    });
    if (groups.size() > 1 && groups[0].corner.temperature == groups[1].corner.temperature)
        throw LibopsError("two corners are the hottest, so -o cannot name one: " + describe(groups[0].corner) +
                          " (" + inputs[groups[0].members[0]].path + ") and " + describe(groups[1].corner) + " (" +
                          inputs[groups[1].members[0]].path + ")");

    std::vector<MergeOutput> outs;
    fs::path folder = fs::path(out_path).parent_path();
    for (size_t gi = 0; gi < groups.size(); ++gi) {
        const CornerGroup& g = groups[gi];
        std::string path = gi == 0 ? out_path : (folder / (bases[0] + "__" + g.corner.name + ".lib")).string();
        for (size_t i = 0; i < inputs.size(); ++i)
            if (same_path(path, inputs[i].path))
                throw LibopsError("the output for " + g.corner.name + " would overwrite the input " +
                                  inputs[i].path);
        for (const auto& o : outs)
            if (same_path(path, o.path))
                throw LibopsError("corners " + o.corner.name + " and " + g.corner.name + " would both be written to " +
                                  path);

        // Cells in order of first appearance; each name's winner and the file it came from. A cell the
        // preferred input holds wins outright; any other must be equal in every input that holds it.
        std::map<std::string, const Group*> preferred;
        if (prefer >= 0 && std::find(g.members.begin(), g.members.end(), static_cast<size_t>(prefer)) != g.members.end())
            for (const Group* c : cells_of(inputs[prefer].lib)) preferred[cell_name(*c)] = c;
        std::vector<std::string> order;
        std::map<std::string, std::pair<const Group*, size_t>> chosen;
        for (size_t m : g.members) {
            std::set<std::string> seen;
            for (const Group* c : cells_of(inputs[m].lib)) {
                std::string name = cell_name(*c);
                if (!seen.insert(name).second)
                    throw LibopsError("" + inputs[m].path + " holds cell " + name + " twice");
                auto it = chosen.find(name);
                if (it == chosen.end()) {
                    order.push_back(name);
                    auto p = preferred.find(name);
                    chosen[name] = p != preferred.end() ? std::make_pair(p->second, static_cast<size_t>(prefer))
                                                        : std::make_pair(c, m);
                    continue;
                }
                auto& [held, from] = it->second;
                if (static_cast<int>(from) == prefer || *held == *c) continue;
                throw LibopsError("cell " + name + " differs between " + inputs[from].path + " and " +
                                  inputs[m].path + " (--prefer FILE names the one that wins)");
            }
        }

        // The first input's header, with the merged cells where its first cell stood.
        const Group& head = inputs[g.members[0]].lib;
        Group lib(head.type, head.args);
        lib.args[0].text = bases[0] + "__" + g.corner.name;
        lib.before = head.before;
        lib.after = head.after;
        std::string from_files;
        for (size_t m : g.members)
            from_files += (from_files.empty() ? "" : ", ") + fs::path(inputs[m].path).filename().string();
        // The header comment is the first input's, so its "written by" line need not hold for every cell:
        // say so when the inputs name different writers. Each cell keeps its own origin comment (DR18).
        std::set<std::string> writers;
        for (size_t m : g.members) writers.insert(writer_line(inputs[m].lib));
        std::string note = "Cells merged by sileak merge from " + from_files;
        if (writers.size() > 1)
            note += "; the header comment above is that of " + fs::path(inputs[g.members[0]].path).filename().string() +
                    ", and each cell's origin comment says which command wrote it";
        for (size_t k; (k = note.find("*/")) != std::string::npos;) note.replace(k, 2, "* /");
        note = "/* " + note + " */";
        bool placed = false, noted = false;
        auto place_cells = [&] {
            for (const auto& n : order) lib.items.emplace_back(std::make_unique<Group>(chosen[n].first->clone()));
            placed = true;
        };
        for (const auto& it : head.items) {
            bool is_comment = std::holds_alternative<liberty::Comment>(it);
            if (!noted && !is_comment) {
                lib.add_comment(note);
                noted = true;
            }
            if (auto* gp = std::get_if<std::unique_ptr<Group>>(&it); gp && (*gp)->type == "cell") {
                if (!placed) place_cells();
                continue;
            }
            if (auto* a = std::get_if<Attribute>(&it))
                lib.items.emplace_back(*a);
            else if (auto* c = std::get_if<liberty::Comment>(&it))
                lib.items.emplace_back(*c);
            else
                lib.items.emplace_back(std::make_unique<Group>(std::get<std::unique_ptr<Group>>(it)->clone()));
        }
        if (!noted) lib.add_comment(note);
        if (!placed) place_cells();
        outs.push_back(MergeOutput{path, g.corner, std::move(lib)});
    }
    return outs;
}

}  // namespace sileak::libops
