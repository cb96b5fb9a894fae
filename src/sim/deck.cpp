#include "sim/deck.h"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "decks_embedded.h"

namespace sileak::sim {

const std::string& deck_template(const std::string& name) {
    static const std::map<std::string, std::string> decks = {
        {"leakage", deck_leakage_sp},
        {"capacitance", deck_capacitance_sp},
        {"check_leakage", deck_check_leakage_sp},
        {"chain", deck_chain_sp},
        {"design", deck_design_sp},
    };
    auto it = decks.find(name);
    if (it == decks.end()) throw std::runtime_error("no deck template " + name);
    return it->second;
}

std::string fill_template(const std::string& t, const std::map<std::string, std::string>& values) {
    std::string out;
    size_t i = 0;
    while (i < t.size()) {
        auto a = t.find("{{", i);
        if (a == std::string::npos) { out += t.substr(i); break; }
        auto b = t.find("}}", a);
        if (b == std::string::npos) throw std::runtime_error("deck template: unclosed {{");
        out += t.substr(i, a - i);
        std::string key = t.substr(a + 2, b - a - 2);
        auto it = values.find(key);
        if (it == values.end()) throw std::runtime_error("deck template: no value for {{" + key + "}}");
        out += it->second;
        i = b + 2;
    }
    return out;
}

std::string first_error_line(const std::string& text) {
    static const char* bad[] = {"error", "abort", "singular", "timestep too small", "not converge",
                                "no convergence", "gmin stepping failed", "source stepping failed",
                                "no such vector", "fatal", "cannot", "can't"};
    std::istringstream is(text);
    std::string line;
    while (std::getline(is, line)) {
        std::string low = line;
        std::transform(low.begin(), low.end(), low.begin(), [](unsigned char c) { return std::tolower(c); });
        for (auto* b : bad)
            if (low.find(b) != std::string::npos) return line;
    }
    return "";
}

bool parse_assignment(const std::string& line, std::string& name, double& value) {
    auto eq = line.find('=');
    if (eq == std::string::npos) return false;
    std::string lhs = line.substr(0, eq), rhs = line.substr(eq + 1);
    auto trim = [](std::string s) {
        size_t a = s.find_first_not_of(" \t"), b = s.find_last_not_of(" \t\r");
        return a == std::string::npos ? std::string() : s.substr(a, b - a + 1);
    };
    lhs = trim(lhs);
    rhs = trim(rhs);
    if (lhs.empty() || lhs.find(' ') != std::string::npos) return false;
    std::istringstream is(rhs);
    std::string first;
    is >> first;
    // strtod, not stod: ngspice prints subnormal currents (6.2e-320), which stod refuses as out of range
    if (first.empty()) return false;
    char* end = nullptr;
    errno = 0;
    const double v = std::strtod(first.c_str(), &end);
    if (end != first.c_str() + first.size() || !std::isfinite(v)) return false;
    if (errno == ERANGE && std::fabs(v) > std::numeric_limits<double>::min()) return false;
    value = v;
    std::transform(lhs.begin(), lhs.end(), lhs.begin(), [](unsigned char c) { return std::tolower(c); });
    name = lhs;
    return true;
}

}  // namespace sileak::sim
