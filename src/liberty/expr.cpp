#include "liberty/expr.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace sileak::liberty {

namespace {

bool pin_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']';
}

Expr node(Expr::Op op, Expr a, Expr b) {
    Expr e;
    e.op = op;
    // flatten same-operator chains
    for (Expr* x : {&a, &b}) {
        if (x->op == op)
            for (auto& y : x->args) e.args.push_back(std::move(y));
        else
            e.args.push_back(std::move(*x));
    }
    return e;
}

Expr negate(Expr a) {
    Expr e;
    e.op = Expr::Op::Not;
    e.args.push_back(std::move(a));
    return e;
}

// or := xor {('|'|'+') xor}; xor := and {'^' and}; and := unary {['&'|'*'] unary};
// unary := '!' unary | primary {'\''}; primary := pin | 0 | 1 | '(' or ')'
class ExprParser {
public:
    ExprParser(const std::string& t, const std::string& src) : t_(t), src_(src) {}

    Expr parse() {
        skip();
        if (p_ == t_.size()) fail("empty expression");
        Expr e = parse_or();
        skip();
        if (p_ != t_.size()) fail(std::string("stray '") + t_[p_] + "'");
        return e;
    }

private:
    [[noreturn]] void fail(const std::string& msg) const {
        throw ParseError(src_, 1, static_cast<int>(p_) + 1, msg + " in \"" + t_ + "\"");
    }
    // blanks and backslash-newlines
    void skip() {
        while (p_ < t_.size()) {
            if (std::isspace(static_cast<unsigned char>(t_[p_])))
                ++p_;
            else if (t_[p_] == '\\' && t_.compare(p_ + 1, 1, "\n") == 0)
                p_ += 2;
            else if (t_[p_] == '\\' && t_.compare(p_ + 1, 2, "\r\n") == 0)
                p_ += 3;
            else
                break;
        }
    }
    char peek() {
        skip();
        return p_ < t_.size() ? t_[p_] : '\0';
    }

    Expr parse_or() {
        Expr e = parse_xor();
        while (peek() == '|' || peek() == '+') {
            ++p_;
            e = node(Expr::Op::Or, std::move(e), parse_xor());
        }
        return e;
    }
    Expr parse_xor() {
        Expr e = parse_and();
        while (peek() == '^') {
            ++p_;
            e = node(Expr::Op::Xor, std::move(e), parse_and());
        }
        return e;
    }
    Expr parse_and() {
        Expr e = parse_unary();
        while (true) {
            char c = peek();
            if (c == '&' || c == '*') {
                ++p_;
            } else if (!(c == '!' || c == '(' || pin_char(c))) {
                break;  // juxtaposition only when a term follows
            }
            e = node(Expr::Op::And, std::move(e), parse_unary());
        }
        return e;
    }
    Expr parse_unary() {
        if (peek() == '!') {
            ++p_;
            return negate(parse_unary());
        }
        Expr e = parse_primary();
        while (peek() == '\'') {
            ++p_;
            e = negate(std::move(e));
        }
        return e;
    }
    Expr parse_primary() {
        char c = peek();
        if (c == '(') {
            ++p_;
            Expr e = parse_or();
            if (peek() != ')') fail(p_ == t_.size() ? "missing ')'" : std::string("expected ')' at '") + t_[p_] + "'");
            ++p_;
            return e;
        }
        if (!pin_char(c)) {
            if (c == '\0') fail("expected a pin, 0, 1, '!' or '(' at end");
            fail(std::string("expected a pin, 0, 1, '!' or '(' at '") + c + "'");
        }
        size_t b = p_;
        while (p_ < t_.size() && pin_char(t_[p_])) ++p_;
        std::string w = t_.substr(b, p_ - b);
        Expr e;
        if (w == "0" || w == "1") {
            e.op = w == "1" ? Expr::Op::True : Expr::Op::False;
            return e;
        }
        if (!(std::isalpha(static_cast<unsigned char>(w[0])) || w[0] == '_')) {
            p_ = b;
            fail("pin name '" + w + "' does not start with a letter or '_'");
        }
        e.op = Expr::Op::Pin;
        e.name = std::move(w);
        return e;
    }

    const std::string& t_;
    const std::string& src_;
    size_t p_ = 0;
};

// printing with least parentheses
int prec(Expr::Op op) {
    switch (op) {
    case Expr::Op::Or: return 1;
    case Expr::Op::Xor: return 2;
    case Expr::Op::And: return 3;
    case Expr::Op::Not: return 4;
    default: return 5;
    }
}

void print_to(const Expr& e, std::string& out) {
    auto sub = [&out](const Expr& x, int min_prec) {
        bool paren = prec(x.op) < min_prec;
        if (paren) out += '(';
        print_to(x, out);
        if (paren) out += ')';
    };
    switch (e.op) {
    case Expr::Op::False: out += '0'; return;
    case Expr::Op::True: out += '1'; return;
    case Expr::Op::Pin: out += e.name; return;
    case Expr::Op::Not:
        out += '!';
        sub(e.args.at(0), prec(Expr::Op::Not));
        return;
    default: {
        const char sym = e.op == Expr::Op::And ? '&' : e.op == Expr::Op::Xor ? '^' : '|';
        for (size_t i = 0; i < e.args.size(); ++i) {
            if (i) out += sym;
            sub(e.args[i], prec(e.op));
        }
    }
    }
}

void collect(const Expr& e, std::set<std::string>& out) {
    if (e.op == Expr::Op::Pin) out.insert(e.name);
    for (const auto& a : e.args) collect(a, out);
}

void check_shape(const Expr& e) {
    size_t n = e.args.size();
    bool ok = (e.op == Expr::Op::Not) ? n == 1
              : (e.op == Expr::Op::And || e.op == Expr::Op::Xor || e.op == Expr::Op::Or) ? n >= 2
                                                                                            : n == 0;
    if (!ok) throw std::invalid_argument("expression node with a wrong number of operands");
}

// truth tables in 64-row words
using Table = std::vector<std::uint64_t>;

Table table_of(const Expr& e, const std::vector<std::string>& order, size_t words, std::uint64_t mask) {
    check_shape(e);
    switch (e.op) {
    case Expr::Op::False: return Table(words, 0);
    case Expr::Op::True: return Table(words, mask);
    case Expr::Op::Pin: {
        auto it = std::find(order.begin(), order.end(), e.name);
        if (it == order.end()) throw std::invalid_argument("truth_table: pin '" + e.name + "' is not in the pin order");
        size_t i = static_cast<size_t>(it - order.begin());
        Table t(words, 0);
        if (i < 6) {
            static const std::uint64_t pattern[6] = {0xAAAAAAAAAAAAAAAAull, 0xCCCCCCCCCCCCCCCCull,
                                                     0xF0F0F0F0F0F0F0F0ull, 0xFF00FF00FF00FF00ull,
                                                     0xFFFF0000FFFF0000ull, 0xFFFFFFFF00000000ull};
            for (auto& w : t) w = pattern[i] & mask;
        } else {
            for (size_t k = 0; k < words; ++k) t[k] = ((k >> (i - 6)) & 1) ? ~0ull : 0ull;
        }
        return t;
    }
    case Expr::Op::Not: {
        Table t = table_of(e.args[0], order, words, mask);
        for (auto& w : t) w = ~w & mask;
        return t;
    }
    default: {
        Table t = table_of(e.args[0], order, words, mask);
        for (size_t j = 1; j < e.args.size(); ++j) {
            Table u = table_of(e.args[j], order, words, mask);
            for (size_t k = 0; k < words; ++k) {
                if (e.op == Expr::Op::And) t[k] &= u[k];
                else if (e.op == Expr::Op::Or) t[k] |= u[k];
                else t[k] ^= u[k];
            }
        }
        return t;
    }
    }
}

}  // namespace

Expr parse_expr(const std::string& text, const std::string& source) { return ExprParser(text, source).parse(); }

bool eval(const Expr& e, const std::map<std::string, bool>& values) {
    check_shape(e);
    switch (e.op) {
    case Expr::Op::False: return false;
    case Expr::Op::True: return true;
    case Expr::Op::Pin: {
        auto it = values.find(e.name);
        if (it == values.end()) throw std::invalid_argument("eval: no value for pin '" + e.name + "'");
        return it->second;
    }
    case Expr::Op::Not: return !eval(e.args[0], values);
    case Expr::Op::And: {
        bool r = true;
        for (const auto& a : e.args) r = eval(a, values) && r;  // no short circuit, so an unbound pin throws
        return r;
    }
    case Expr::Op::Or: {
        bool r = false;
        for (const auto& a : e.args) r = eval(a, values) || r;
        return r;
    }
    case Expr::Op::Xor: {
        bool r = false;
        for (const auto& a : e.args) r = r != eval(a, values);
        return r;
    }
    }
    return false;
}

std::set<std::string> pins(const Expr& e) {
    std::set<std::string> out;
    collect(e, out);
    return out;
}

std::string print(const Expr& e) {
    std::string out;
    print_to(e, out);
    return out;
}

std::vector<std::uint64_t> truth_table(const Expr& e, const std::vector<std::string>& order) {
    if (order.size() > kMaxTablePins)
        throw std::invalid_argument("truth_table: " + std::to_string(order.size()) + " pins, at most " +
                                    std::to_string(kMaxTablePins));
    size_t n = order.size();
    size_t words = n <= 6 ? 1 : (size_t{1} << (n - 6));
    std::uint64_t mask = n >= 6 ? ~0ull : ((1ull << (size_t{1} << n)) - 1);
    return table_of(e, order, words, mask);
}

bool equivalent(const Expr& a, const Expr& b) {
    std::set<std::string> all = pins(a);
    for (const auto& p : pins(b)) all.insert(p);
    if (all.size() > kMaxEquivalencePins)
        throw std::invalid_argument("equivalent: " + std::to_string(all.size()) + " pins, at most " +
                                    std::to_string(kMaxEquivalencePins));
    std::vector<std::string> order(all.begin(), all.end());
    return truth_table(a, order) == truth_table(b, order);
}

}  // namespace sileak::liberty
