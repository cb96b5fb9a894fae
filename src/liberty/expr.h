#pragma once
#include <cstdint>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "liberty/error.h"

namespace sileak::liberty {

struct Expr {
    enum class Op { False, True, Pin, Not, And, Xor, Or };
    Op op = Op::False;
    std::string name;
    std::vector<Expr> args;
};

Expr parse_expr(const std::string& text, const std::string& source = "expression");

bool eval(const Expr& e, const std::map<std::string, bool>& values);

std::set<std::string> pins(const Expr& e);

// canonical, e.g. "(A|B)&!C"
std::string print(const Expr& e);

// bit k (word k/64, bit k%64) is the value when pin order[i] takes bit i of k
constexpr size_t kMaxTablePins = 20;
std::vector<std::uint64_t> truth_table(const Expr& e, const std::vector<std::string>& order);

constexpr size_t kMaxEquivalencePins = 16;
bool equivalent(const Expr& a, const Expr& b);

}  // namespace sileak::liberty
