#include "char/deck_common.h"

#include <cctype>
#include <filesystem>
#include <sstream>

#include "sim/deck.h"
#include "sim/hash.h"
#include "sim/ngspice.h"

namespace sileak::chr {

std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

std::string num(double v) {
    std::ostringstream os;
    os.precision(12);
    os << v;
    return os.str();
}

const PgPin* pg_of(const CellSpec& cell, const std::string& net) {
    for (auto& p : cell.pg_pins)
        if (lower(p.name) == lower(net)) return &p;
    return nullptr;
}

std::map<std::string, std::string> deck_header_values(const CellSpec& cell, const spice::Subckt& net,
                                                      const DeckContext& ctx) {
    std::string preamble;
    for (auto& p : net.preamble) preamble += p + "\n";
    return {{"cell", cell.name},
            {"netlist_kind", ctx.netlist_kind},
            {"netlist_name", std::filesystem::path(ctx.netlist_path).filename().string()},
            {"netlist_sha256", ctx.netlist_sha256},
            {"model_lib", ctx.model_lib},
            {"corner", ctx.corner},
            {"model_sha256", ctx.model_sha256},
            {"spiceinit_sha256", sim::sha256_hex(sim::spiceinit_text())},
            {"preamble", preamble}};
}

std::map<std::string, std::map<std::string, double>> read_blocks(const std::string& out, const std::string& tag,
                                                                 std::string* twice) {
    std::map<std::string, std::map<std::string, double>> blocks;
    const std::string open = "@@" + tag + " ";
    std::istringstream is(out);
    std::string line, key;
    bool inside = false;
    while (std::getline(is, line)) {
        if (line.rfind(open, 0) == 0) {
            key = line.substr(open.size());
            while (!key.empty() && (key.back() == ' ' || key.back() == '\r')) key.pop_back();
            if (blocks.count(key) && twice && twice->empty()) *twice = key;
            blocks[key];
            inside = true;
            continue;
        }
        if (line.rfind("@@end", 0) == 0) {
            inside = false;
            continue;
        }
        std::string name;
        double v;
        if (inside && sim::parse_assignment(line, name, v)) blocks[key][name] = v;
    }
    return blocks;
}

}  // namespace sileak::chr
