#include "liberty/units.h"

#include <cctype>
#include <cmath>
#include <stdexcept>

namespace sileak::liberty {

namespace {

struct Prefix {
    char symbol;
    int exponent;
    double scale;
};
constexpr Prefix kPrefixes[] = {{'f', -15, 1e-15}, {'p', -12, 1e-12}, {'n', -9, 1e-9}, {'u', -6, 1e-6},
                                {'m', -3, 1e-3},   {'\0', 0, 1.0},    {'k', 3, 1e3}};

double read_unit(const std::string& text, const std::string& base, int& exponent) {
    size_t i = 0;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) ++i;
    const std::string digits = text.substr(0, i);
    int mult_exp = digits == "1" ? 0 : digits == "10" ? 1 : digits == "100" ? 2 : -1;
    if (mult_exp < 0)
        throw std::invalid_argument("'" + text + "' does not start with 1, 10 or 100 (as in 1n" + base + ")");
    const std::string rest = text.substr(i);
    for (const Prefix& p : kPrefixes) {
        std::string want = p.symbol ? std::string(1, p.symbol) + base : base;
        if (rest == want) {
            exponent = mult_exp + p.exponent;
            return (mult_exp == 0 ? 1.0 : mult_exp == 1 ? 10.0 : 100.0) * p.scale;
        }
    }
    throw std::invalid_argument("'" + text + "' is not 1, 10 or 100, then f, p, n, u, m, k or nothing, then " + base +
                                ", with no blank");
}

// legal range as decimal exponents
struct UnitRow {
    const char* attribute;
    const char* base;
    int low, high;
    const char* legal;
};
// the Liberty User Guide's values, with the uW steps of leakage_power_unit taken too: its list skips them
constexpr UnitRow kUnits[] = {
    {"time_unit", "s", -12, -9, "1ps, 10ps, 100ps or 1ns"},
    {"voltage_unit", "V", -3, 0, "1mV, 10mV, 100mV or 1V"},
    {"current_unit", "A", -6, 0, "1uA, 10uA, 100uA, 1mA, 10mA, 100mA or 1A"},
    {"pulling_resistance_unit", "ohm", 0, 3, "1ohm, 10ohm, 100ohm or 1kohm"},
    {"leakage_power_unit", "W", -12, 0, "1pW, 10pW, 100pW, 1nW ... 100mW or 1W"},
};

// refusals at the value
std::string shown(const Attribute& a) {
    std::string t;
    for (size_t i = 0; i < a.values.size(); ++i)
        t += (i ? ", " : "") + (a.values[i].quoted ? "\"" + a.values[i].text + "\"" : a.values[i].text);
    return a.complex ? "(" + t + ")" : t;
}

[[noreturn]] void refuse(const Attribute& a, const std::string& source, const std::string& why) {
    Position p = value_position(a);
    throw ParseError(source, p.line, p.column, a.name + " " + shown(a) + ": " + why);
}

double capacitive_load_unit(const Attribute& a, const std::string& source) {
    if (!a.complex || a.values.size() != 2) refuse(a, source, "is not (number, ff|pf)");
    double n = 0;
    try {
        n = number(a.values[0]);
    } catch (const std::invalid_argument&) {
        refuse(a, source, "its first value is not a number");
    }
    if (!(n > 0) || !std::isfinite(n)) refuse(a, source, "its number is not a finite number above 0");
    std::string u;
    for (char c : a.values[1].text) u += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (u != "ff" && u != "pf") refuse(a, source, "its unit is not ff or pf");
    return n * (u == "pf" ? 1e-12 : 1e-15);
}

}  // namespace

double unit_si(const std::string& text, const std::string& base) {
    int exponent = 0;
    return read_unit(text, base, exponent);
}

double library_unit_si(const Group& lib, const std::string& attribute, const std::string& source) {
    const UnitRow* row = nullptr;
    for (const UnitRow& r : kUnits)
        if (attribute == r.attribute) row = &r;
    if (!row && attribute != "capacitive_load_unit")
        throw ParseError(source, lib.line, lib.column, "'" + attribute + "' is not a library unit attribute");
    std::vector<const Attribute*> found = lib.attrs(attribute);
    if (found.empty())
        throw ParseError(source, lib.line, lib.column, lib.type + " has no " + attribute);
    if (found.size() > 1) refuse(*found[1], source, "given twice");
    const Attribute& a = *found[0];
    if (!row) return capacitive_load_unit(a, source);
    if (a.complex || a.values.size() != 1) refuse(a, source, "is not a simple attribute of one value");
    int exponent = 0;
    double si = 0;
    try {
        si = read_unit(a.values[0].text, row->base, exponent);
    } catch (const std::invalid_argument& e) {
        refuse(a, source, e.what());
    }
    if (exponent < row->low || exponent > row->high) refuse(a, source, std::string("not one of ") + row->legal);
    return si;
}

}  // namespace sileak::liberty
