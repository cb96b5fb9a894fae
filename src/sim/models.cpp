#include "sim/models.h"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "sim/hash.h"

namespace fs = std::filesystem;

namespace sileak::sim {
namespace {

std::string unquote(std::string s) {
    if (s.size() >= 2 && (s.front() == '"' || s.front() == '\'')) s = s.substr(1, s.size() - 2);
    return s;
}

void walk(const fs::path& file, std::set<std::string>& seen, std::vector<std::string>& order) {
    auto canon = fs::weakly_canonical(file).string();
    if (seen.count(canon)) return;
    if (!fs::is_regular_file(file)) throw std::runtime_error("model file not found: " + file.string());
    seen.insert(canon);
    order.push_back(canon);
    std::ifstream in(file);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream is(line);
        std::string card, arg;
        if (!(is >> card)) continue;
        std::transform(card.begin(), card.end(), card.begin(), [](unsigned char c) { return std::tolower(c); });
        if (card != ".lib" && card != ".include" && card != ".inc") continue;
        if (!(is >> arg)) continue;
        std::string rest;
        is >> rest;
        // `.lib NAME` alone opens a section; `.lib FILE SECTION` and `.include FILE` pull a file in
        if (card == ".lib" && rest.empty()) continue;
        fs::path p = unquote(arg);
        if (p.is_relative()) p = file.parent_path() / p;
        walk(p, seen, order);
    }
}

}  // namespace

std::vector<std::string> lib_sections(const std::string& lib_file) {
    std::ifstream in(lib_file);
    if (!in) throw std::runtime_error("model file not found: " + lib_file);
    std::vector<std::string> names;
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream is(line);
        std::string card, name, rest;
        if (!(is >> card >> name) || (is >> rest)) continue;
        std::transform(card.begin(), card.end(), card.begin(), [](unsigned char c) { return std::tolower(c); });
        if (card == ".lib") names.push_back(name);
    }
    return names;
}

ModelTree resolve_models(const std::string& lib_file, const std::string& section) {
    auto sections = lib_sections(lib_file);
    if (std::find(sections.begin(), sections.end(), section) == sections.end()) {
        std::string all;
        for (auto& s : sections) all += (all.empty() ? "" : ", ") + s;
        throw std::runtime_error("process corner '" + section + "' is not a section of the model file " + lib_file +
                                 " (its sections: " + (all.empty() ? "none" : all) + ")");
    }
    ModelTree t;
    t.top = lib_file;
    t.section = section;
    std::set<std::string> seen;
    walk(fs::path(lib_file), seen, t.files);
    auto base = fs::weakly_canonical(fs::path(lib_file)).parent_path();
    std::string all = "section " + section + "\n";
    for (auto& f : t.files) all += fs::relative(f, base).string() + " " + sha256_file(f) + "\n";
    t.sha256 = sha256_hex(all);
    return t;
}

}  // namespace sileak::sim
