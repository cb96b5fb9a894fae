#include "chain/cells.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

#include "char/states.h"
#include "liberty/expr.h"

namespace sileak::chain {

CellName resolve_cell_name(const chr::Kit& kit, const std::string& given) {
    CellName c;
    c.full = kit.full_name(given);
    const auto us = c.full.rfind('_');
    const bool has_drive = us != std::string::npos && us + 1 < c.full.size() &&
                           c.full.find_first_not_of("0123456789", us + 1) == std::string::npos &&
                           c.full[us - 1] != '_';
    if (!has_drive) {
        c.full += "_1";
        c.note = given + " is a family without a drive strength, so its drive 1: " + c.full;
    }
    return c;
}

std::string not_combinational(const chr::CellSpec& cell) {
    std::vector<std::string> sequential;
    std::string first;
    for (auto& o : cell.outputs) {
        if (o.function.empty()) continue;
        const auto f = liberty::parse_expr(o.function, cell.name + " pin " + o.name + " function");
        for (auto& p : liberty::pins(f))
            if (std::find(cell.inputs.begin(), cell.inputs.end(), p) == cell.inputs.end()) {
                if (first.empty()) first = o.name + "'s function \"" + o.function + "\" names " + p + ", which is no input";
                sequential.push_back(o.name);
                break;
            }
    }
    if (sequential.empty()) return "";
    const std::string why = first + " (a sequential cell); a chain is built of combinational cells";
    if (sequential.size() == cell.outputs.size()) return cell.name + " has no combinational output: " + why;
    return cell.name + " has an output that is not combinational: " + why;
}

const chr::OutputPin& driver_output(const chr::CellSpec& driver) {
    if (driver.outputs.empty()) throw std::runtime_error(driver.name + " has no output to drive the DUT with");
    for (auto& o : driver.outputs)
        if (o.three_state.empty()) return o;
    return driver.outputs.front();
}

unsigned driver_state(const chr::CellSpec& driver, bool level) {
    const auto& out = driver_output(driver);
    if (out.function.empty())
        throw std::runtime_error(driver.name + " pin " + out.name + " has no function in the kit's Liberty");
    const auto f = liberty::parse_expr(out.function, driver.name + " pin " + out.name + " function");
    liberty::Expr off;
    if (!out.three_state.empty()) off = liberty::parse_expr(out.three_state, driver.name + " pin " + out.name + " three_state");
    const unsigned n = chr::state_count(driver.inputs.size());
    int first = -1;
    for (unsigned s = 0; s < n; ++s) {
        const auto a = chr::assignment(s, driver.inputs);
        if (!out.three_state.empty() && liberty::eval(off, a)) continue;
        if (liberty::eval(f, a) != level) continue;
        if (s == 0 || s == n - 1) return s;  // every input equal
        if (first < 0) first = static_cast<int>(s);
    }
    if (first < 0)
        throw std::runtime_error(driver.name + " cannot drive " + out.name + " to " + (level ? "1" : "0") +
                                 " with the output enabled");
    return static_cast<unsigned>(first);
}

}  // namespace sileak::chain
