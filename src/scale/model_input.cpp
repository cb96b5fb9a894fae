#include "scale/model_input.h"

#include <filesystem>

#include "scale/evaluate.h"
#include "sim/hash.h"

namespace fs = std::filesystem;

namespace sileak::scale {

std::string expand_pdk_root(const std::string& path, const std::string& pdk_root) {
    for (const std::string var : {"$PDK_ROOT", "${PDK_ROOT}"}) {
        if (path.rfind(var, 0) != 0) continue;
        const std::string rest = path.substr(var.size());
        if (!rest.empty() && rest[0] != '/') continue;  // $PDK_ROOTS is another name
        if (pdk_root.empty()) throw InputError(path + " names $PDK_ROOT, which is not set");
        return pdk_root + rest;
    }
    return path;
}

std::string netlist_of(const model::CellModel& cell, const std::string& model_folder, const std::string& pdk_root) {
    const fs::path net = expand_pdk_root(cell.netlist, pdk_root);
    return net.is_absolute() ? net.string() : (fs::path(model_folder) / net).lexically_normal().string();
}

model::ModelFile read_checked_model(const std::string& dir, const std::string& pdk_root) {
    const std::string file = (fs::path(dir) / kModelFileName).string();
    std::error_code ec;
    if (!fs::exists(file, ec))
        throw InputError(file + ": no model file (sileak char writes it beside its libraries)");
    if (!fs::is_regular_file(file, ec)) throw InputError(file + ": not a regular file");
    model::ModelFile m;
    try {
        m = model::read_model_file(file);
    } catch (const std::exception& e) {
        // the reader names the file; nlohmann's own type errors (a list of numbers where text belongs) do not
        const std::string what = e.what();
        throw InputError(what.rfind(file, 0) == 0 ? what : file + ": " + what);
    }
    for (auto& c : m.cells) {
        const std::string where = file + ": cell " + c.name;
        if (c.netlist.empty()) throw InputError(where + " names no netlist");
        const std::string net = netlist_of(c, dir, pdk_root);
        const std::string named = net == c.netlist ? net : c.netlist + " (read as " + net + ")";
        std::string sha;
        try {
            sha = sim::sha256_file(net);
        } catch (const std::exception&) {
            throw InputError(where + ": its netlist " + named + " cannot be read");
        }
        if (sha != c.netlist_sha256)
            throw InputError(where + ": its netlist " + named + " has SHA-256 " + sha + ", not " + c.netlist_sha256 +
                             " as when the model was fitted; run sileak char again");
        if (!c.ok) continue;
        try {
            state_entries(c);
        } catch (const std::exception& e) {
            throw InputError(file + ": " + e.what());
        }
        for (auto& [pin, p] : c.capacitance)
            if (p.rise.size() != m.temps.size() || p.fall.size() != m.temps.size() ||
                p.capacitance.size() != m.temps.size())
                throw InputError(where + " pin " + pin + ": capacitance points do not match the " +
                                 std::to_string(m.temps.size()) + " characterised temperatures");
    }
    return m;
}

}  // namespace sileak::scale
