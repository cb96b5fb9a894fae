#include "sim/derived_models.h"

#include <unistd.h>

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <deque>
#include <filesystem>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <stdexcept>

#include "sim/hash.h"
#include "spice/netlist.h"

namespace fs = std::filesystem;

namespace sileak::sim {
namespace {

// bump with every change of the cut: the text enters each derived file's name
constexpr const char* kRule = "sileak derived models, rule 1";

std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

bool blank(char c) { return c == ' ' || c == '\t'; }

std::string trim(const std::string& s) {
    size_t a = 0, b = s.size();
    while (a < b && (blank(s[a]) || s[a] == '\r' || s[a] == '\n')) ++a;
    while (b > a && (blank(s[b - 1]) || s[b - 1] == '\r' || s[b - 1] == '\n')) --b;
    return s.substr(a, b - a);
}

std::string read_file(const fs::path& p) {
    std::ifstream in(p, std::ios::binary);
    if (!in) throw std::runtime_error("model file not found: " + p.string());
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

std::string unquote(std::string s) {
    if (s.size() >= 2 && (s.front() == '"' || s.front() == '\'') && s.back() == s.front()) s = s.substr(1, s.size() - 2);
    return s;
}

bool name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.'; }

// "k = v" is the one word "k=v", since ngspice reads '=' as a separator; blanks inside braces,
// parentheses and quotes split nothing
std::vector<std::string> words(const std::string& t) {
    std::vector<std::string> raw;
    std::string cur;
    int depth = 0;
    char quote = 0;
    for (char c : t) {
        if (quote) {
            cur += c;
            if (c == quote) quote = 0;
            continue;
        }
        if (c == '\'' || c == '"') quote = c;
        if (c == '{' || c == '(') ++depth;
        if ((c == '}' || c == ')') && depth > 0) --depth;
        if (depth == 0 && (blank(c) || c == '\n' || c == '\r')) {
            if (!cur.empty()) raw.push_back(cur), cur.clear();
            continue;
        }
        cur += c;
    }
    if (!cur.empty()) raw.push_back(cur);
    std::vector<std::string> out;
    for (size_t i = 0; i < raw.size(); ++i) {
        if (raw[i].front() == '=' && !out.empty() && out.back().find('=') == std::string::npos) out.back() += raw[i];
        else out.push_back(raw[i]);
        if (out.back().back() == '=' && i + 1 < raw.size() && raw[i + 1].find('=') == std::string::npos) out.back() += raw[++i];
    }
    return out;
}

std::string head_of(const std::string& text) {
    size_t j = 0;
    while (j < text.size() && !blank(text[j])) ++j;
    return lower(text.substr(0, j));
}

// key=value, keys lower case
std::map<std::string, std::string> params_of(const std::vector<std::string>& w, size_t from) {
    std::map<std::string, std::string> p;
    for (size_t i = from; i < w.size(); ++i) {
        auto eq = w[i].find('=');
        if (eq == std::string::npos || eq == 0) continue;
        p[lower(w[i].substr(0, eq))] = w[i].substr(eq + 1);
    }
    return p;
}

// top-level assignments, or none
std::vector<std::pair<std::string, std::string>> assignments(const std::string& s) {
    std::vector<size_t> eqs;
    int depth = 0;
    char quote = 0;
    for (size_t i = 0; i < s.size(); ++i) {
        char c = s[i];
        if (quote) {
            if (c == quote) quote = 0;
            continue;
        }
        if (c == '\'' || c == '"') { quote = c; continue; }
        if (c == '{' || c == '(') ++depth;
        if ((c == '}' || c == ')') && depth > 0) --depth;
        if (c != '=' || depth > 0) continue;
        const char before = i ? s[i - 1] : ' ', after = i + 1 < s.size() ? s[i + 1] : ' ';
        if (before == '=' || before == '!' || before == '<' || before == '>' || after == '=') continue;
        eqs.push_back(i);
    }
    std::vector<std::pair<size_t, size_t>> names;
    for (size_t eq : eqs) {
        size_t e = eq;
        while (e > 0 && blank(s[e - 1])) --e;
        size_t b = e;
        while (b > 0 && name_char(s[b - 1])) --b;
        if (b == e) return {};
        names.emplace_back(b, e);
    }
    std::vector<std::pair<std::string, std::string>> out;
    if (names.empty() || !trim(s.substr(0, names[0].first)).empty()) return {};
    for (size_t k = 0; k < names.size(); ++k) {
        const size_t from = eqs[k] + 1, to = k + 1 < names.size() ? names[k + 1].first : s.size();
        if (to < from) return {};
        std::string value = trim(s.substr(from, to - from));
        if (value.empty()) return {};
        out.emplace_back(s.substr(names[k].first, names[k].second - names[k].first), value);
    }
    return out;
}

// names and their dotted prefixes
void names_used(const std::string& t, std::set<std::string>& out) {
    for (size_t i = 0; i < t.size();) {
        if (!name_char(t[i])) { ++i; continue; }
        size_t j = i;
        while (j < t.size() && name_char(t[j])) ++j;
        if (std::isalpha(static_cast<unsigned char>(t[i])) || t[i] == '_') {
            std::string n = lower(t.substr(i, j - i));
            while (!n.empty() && n.back() == '.') n.pop_back();
            out.insert(n);
            for (size_t d = n.find('.'); d != std::string::npos; d = n.find('.', d + 1)) out.insert(n.substr(0, d));
        }
        i = j;
    }
}

// nshort_model.12 -> nshort_model
std::string bin_base(const std::string& name) {
    auto dot = name.rfind('.');
    if (dot == std::string::npos || dot + 1 == name.size()) return name;
    for (size_t i = dot + 1; i < name.size(); ++i)
        if (!std::isdigit(static_cast<unsigned char>(name[i]))) return name;
    return name.substr(0, dot);
}

// SPICE expressions, or no value
class Expression {
public:
    using Lookup = std::function<std::optional<double>(const std::string&)>;
    Expression(std::string text, Lookup look) : s_(std::move(text)), look_(std::move(look)) {}

    std::optional<double> value() {
        std::string t = trim(s_);
        if (t.size() >= 2 && ((t.front() == '{' && t.back() == '}') || (t.front() == '\'' && t.back() == '\'')))
            t = t.substr(1, t.size() - 2);
        s_ = t;
        i_ = 0;
        ok_ = true;
        double v = sum();
        skip();
        if (!ok_ || i_ != s_.size() || !std::isfinite(v)) return std::nullopt;
        return v;
    }

private:
    std::string s_;
    Lookup look_;
    size_t i_ = 0;
    bool ok_ = true;

    void skip() {
        while (i_ < s_.size() && blank(s_[i_])) ++i_;
    }
    bool eat(char c) {
        skip();
        if (i_ < s_.size() && s_[i_] == c) { ++i_; return true; }
        return false;
    }
    double fail() {
        ok_ = false;
        return 0;
    }
    double sum() {
        double v = product();
        for (;;) {
            if (eat('+')) v += product();
            else if (eat('-')) v -= product();
            else return v;
        }
    }
    double product() {
        double v = power();
        for (;;) {
            skip();
            if (i_ + 1 < s_.size() && s_[i_] == '*' && s_[i_ + 1] == '*') return v;
            if (eat('*')) v *= power();
            else if (eat('/')) v /= power();
            else return v;
        }
    }
    double power() {
        double v = unary();
        skip();
        if (i_ + 1 < s_.size() && s_[i_] == '*' && s_[i_ + 1] == '*') {
            i_ += 2;
            return std::pow(v, power());
        }
        if (eat('^')) return std::pow(v, power());
        return v;
    }
    double unary() {
        if (eat('-')) return -unary();
        if (eat('+')) return unary();
        return primary();
    }
    double primary() {
        skip();
        if (i_ >= s_.size()) return fail();
        if (eat('(')) {
            double v = sum();
            return eat(')') ? v : fail();
        }
        const char c = s_[i_];
        if (std::isdigit(static_cast<unsigned char>(c)) || c == '.') {
            size_t j = i_;
            while (j < s_.size() && (std::isdigit(static_cast<unsigned char>(s_[j])) || s_[j] == '.')) ++j;
            if (j < s_.size() && (s_[j] == 'e' || s_[j] == 'E')) {
                size_t k = j + 1;
                if (k < s_.size() && (s_[k] == '+' || s_[k] == '-')) ++k;
                if (k < s_.size() && std::isdigit(static_cast<unsigned char>(s_[k]))) {
                    j = k;
                    while (j < s_.size() && std::isdigit(static_cast<unsigned char>(s_[j]))) ++j;
                }
            }
            while (j < s_.size() && std::isalpha(static_cast<unsigned char>(s_[j]))) ++j;
            auto v = spice::read_spice_number(s_.substr(i_, j - i_));
            i_ = j;
            return v ? *v : fail();
        }
        if (!std::isalpha(static_cast<unsigned char>(c)) && c != '_') return fail();
        size_t j = i_;
        while (j < s_.size() && name_char(s_[j])) ++j;
        const std::string name = lower(s_.substr(i_, j - i_));
        i_ = j;
        if (eat('(')) {
            std::vector<double> args;
            if (!eat(')')) {
                do args.push_back(sum());
                while (eat(','));
                if (!eat(')')) return fail();
            }
            if (name == "min" && args.size() == 2) return std::min(args[0], args[1]);
            if (name == "max" && args.size() == 2) return std::max(args[0], args[1]);
            if (name == "pow" && args.size() == 2) return std::pow(args[0], args[1]);
            if (name == "abs" && args.size() == 1) return std::fabs(args[0]);
            if (name == "sqrt" && args.size() == 1) return std::sqrt(args[0]);
            if (name == "exp" && args.size() == 1) return std::exp(args[0]);
            if (name == "log" && args.size() == 1) return std::log(args[0]);
            return fail();
        }
        auto v = look_(name);
        return v ? *v : fail();
    }
};

// includes and nested sections
class Flattener {
public:
    std::vector<Card> out;

    void section(const fs::path& file, const std::string& name, int depth) {
        guard(file, depth);
        const auto& cards = cards_of(file);
        size_t i = 0;
        for (; i < cards.size(); ++i) {
            const auto w = words(cards[i].text);
            if (w.size() == 2 && lower(w[0]) == ".lib" && lower(w[1]) == lower(name)) break;
        }
        if (i == cards.size()) throw std::runtime_error("model file " + file.string() + " has no section " + name);
        for (++i; i < cards.size(); ++i) {
            if (head_of(cards[i].text) == ".endl") return;
            card(cards[i], file, depth);
        }
        throw std::runtime_error("model file " + file.string() + ": section " + name + " has no .endl");
    }

    void whole(const fs::path& file, int depth) {
        guard(file, depth);
        const auto& cards = cards_of(file);
        for (size_t i = 0; i < cards.size(); ++i) {
            const auto w = words(cards[i].text);
            // skip a section definition in an included file, as ngspice does: only a .lib reads it
            if (w.size() == 2 && lower(w[0]) == ".lib") {
                while (i < cards.size() && head_of(cards[i].text) != ".endl") ++i;
                continue;
            }
            card(cards[i], file, depth);
        }
    }

private:
    std::map<std::string, std::vector<Card>> read_;

    static void guard(const fs::path& file, int depth) {
        if (depth > 64) throw std::runtime_error("model files include each other more than 64 deep at " + file.string());
    }

    const std::vector<Card>& cards_of(const fs::path& file) {
        const std::string key = file.lexically_normal().string();
        auto it = read_.find(key);
        if (it != read_.end()) return it->second;
        if (!fs::is_regular_file(file)) throw std::runtime_error("model file not found: " + file.string());
        return read_[key] = read_cards(read_file(file), file.string());
    }

    void card(const Card& c, const fs::path& file, int depth) {
        const std::string head = head_of(c.text);
        if (head == ".include" || head == ".inc" || head == ".lib") {
            const auto w = words(c.text);
            if (w.size() < 2) throw std::runtime_error(c.file + ":" + std::to_string(c.line) + ": " + head + " names no file");
            fs::path p = unquote(w[1]);
            if (p.is_relative()) p = file.parent_path() / p;
            if (head == ".lib") {
                if (w.size() < 3) throw std::runtime_error(c.file + ":" + std::to_string(c.line) + ": .lib names no section");
                section(p, w[2], depth + 1);
            } else {
                whole(p, depth + 1);
            }
            return;
        }
        if (head == ".endl" || head == ".end") return;
        out.push_back(c);
    }
};

std::string num(double v) {
    std::ostringstream os;
    os.precision(12);
    os << v;
    return os.str();
}

// subckt defaults
std::map<std::string, std::string> subckt_defaults(const std::vector<Card>& cards, const Unit& u) {
    auto d = params_of(words(cards[u.first].text), 2);
    int depth = 0;
    for (size_t i = u.first + 1; i < u.last; ++i) {
        const std::string head = head_of(cards[i].text);
        if (head == ".subckt") ++depth;
        else if (head == ".ends") --depth;
        else if (depth == 0 && head == ".param")
            for (auto& [k, v] : assignments(cards[i].text.substr(6))) d[lower(k)] = v;
    }
    return d;
}

// lmin, lmax, wmin and wmax
std::optional<std::array<double, 4>> bin_bounds(const std::string& card) {
    std::string t = card;
    for (auto& c : t)
        if (c == '(' || c == ')') c = ' ';
    const auto p = params_of(words(t), 3);
    std::array<double, 4> b{};
    const char* keys[] = {"lmin", "lmax", "wmin", "wmax"};
    for (int k = 0; k < 4; ++k) {
        auto it = p.find(keys[k]);
        if (it == p.end()) return std::nullopt;
        auto v = Expression(it->second, [](const std::string&) { return std::nullopt; }).value();
        if (!v) return std::nullopt;
        b[static_cast<size_t>(k)] = *v;
    }
    return b;
}

std::string devices_line(const std::vector<DeviceUse>& devices) {
    std::set<std::string> lines;
    for (auto& d : devices) {
        std::string s = d.name;
        for (auto& [k, v] : d.params) s += " " + k + "=" + v;
        lines.insert(s);
    }
    std::string all;
    for (auto& l : lines) all += (all.empty() ? "" : "; ") + l;
    return all;
}

}  // namespace

// comments as ngspice 45 takes them, each tried there with a .param behind it: a line starting with '*',
// '$', ';' or '#', or blank, ends no card, and within a line ';' and '//' start a comment anywhere, '$'
// only after a blank or a tab
std::vector<Card> read_cards(const std::string& text, const std::string& file) {
    std::vector<Card> out;
    int n = 0;
    for (size_t at = 0; at <= text.size();) {
        size_t eol = text.find('\n', at);
        if (eol == std::string::npos) eol = text.size();
        std::string line = text.substr(at, eol - at);
        at = eol + 1;
        ++n;
        size_t a = 0;
        while (a < line.size() && (blank(line[a]) || line[a] == '\r')) ++a;
        if (a == line.size()) continue;
        const char first = line[a];
        if (first == '*' || first == '$' || first == ';' || first == '#') continue;
        for (size_t k = a; k < line.size(); ++k) {
            const bool semicolon = line[k] == ';';
            const bool slashes = line[k] == '/' && k + 1 < line.size() && line[k + 1] == '/';
            const bool dollar = line[k] == '$' && k > a && blank(line[k - 1]);
            if (semicolon || slashes || dollar) {
                line.erase(k);
                break;
            }
        }
        line = trim(line.substr(a));
        if (line.empty()) continue;
        // '+' continues the card
        if (line[0] == '+') {
            if (out.empty()) throw std::runtime_error(file + ":" + std::to_string(n) + ": a '+' line with no card before it");
            const std::string rest = trim(line.substr(1));
            if (!rest.empty()) out.back().text += " " + rest;
            continue;
        }
        out.push_back({line, file, n});
    }
    return out;
}

std::vector<Card> flatten_section(const std::string& lib_file, const std::string& section) {
    Flattener f;
    f.section(fs::path(lib_file), section, 0);
    return std::move(f.out);
}

std::vector<Unit> split_units(const std::vector<Card>& cards) {
    std::vector<Unit> units;
    for (size_t i = 0; i < cards.size(); ++i) {
        const std::string head = head_of(cards[i].text);
        Unit u;
        u.first = u.last = i;
        if (head == ".subckt") {
            const auto w = words(cards[i].text);
            int depth = 1;
            size_t j = i + 1;
            for (; j < cards.size(); ++j) {
                const std::string h = head_of(cards[j].text);
                if (h == ".subckt") ++depth;
                if (h == ".ends" && --depth == 0) break;
            }
            if (j == cards.size())
                throw std::runtime_error(cards[i].file + ":" + std::to_string(cards[i].line) + ": .subckt with no .ends");
            u.kind = Unit::Kind::subckt;
            if (w.size() > 1) u.names.push_back(lower(w[1]));
            u.last = j;
            i = j;
        } else if (head == ".model") {
            const auto w = words(cards[i].text);
            u.kind = Unit::Kind::model;
            if (w.size() > 1) {
                const std::string name = lower(w[1]), base = bin_base(name);
                u.names.push_back(base);
                if (base != name) u.names.push_back(name);
            }
        } else if (head == ".param") {
            const auto as = assignments(cards[i].text.substr(head.size()));
            if (!as.empty()) {
                for (auto& [name, value] : as) {
                    Unit p = u;
                    p.kind = Unit::Kind::param;
                    p.names = {lower(name)};
                    p.text = ".param " + name + " = " + value;
                    units.push_back(p);
                }
                continue;
            }
        }
        if (u.kind != Unit::Kind::param)
            for (size_t k = u.first; k <= u.last; ++k) u.text += cards[k].text + "\n";
        units.push_back(std::move(u));
    }
    return units;
}

std::vector<DeviceUse> deck_devices(const std::string& deck, const std::vector<RunFile>& files) {
    // cards, run files included
    const auto eol = deck.find('\n');
    std::vector<Card> cards;
    std::function<void(const std::vector<Card>&, int)> add = [&](const std::vector<Card>& in, int depth) {
        bool control = false;
        for (auto& c : in) {
            const std::string head = head_of(c.text);
            if (head == ".control") control = true;
            if (control) {
                if (head == ".endc") control = false;
                continue;
            }
            if (head == ".end") return;
            if (head == ".include" || head == ".inc") {
                const auto w = words(c.text);
                const std::string name = w.size() > 1 ? unquote(w[1]) : "";
                auto f = std::find_if(files.begin(), files.end(), [&](const RunFile& r) { return r.name == name; });
                if (f == files.end() || !f->text)
                    throw std::runtime_error("the deck includes '" + name + "', which is none of its run files");
                if (depth > 16) throw std::runtime_error("the deck's run files include each other too deep");
                add(read_cards(*f->text, name), depth + 1);
                continue;
            }
            cards.push_back(c);
        }
    };
    add(read_cards(eol == std::string::npos ? "" : deck.substr(eol + 1), "deck"), 0);

    // own subckts and models
    std::map<std::string, std::pair<size_t, size_t>> subckts;
    std::set<std::string> models;
    std::vector<size_t> top;
    std::vector<size_t> open;
    for (size_t i = 0; i < cards.size(); ++i) {
        const std::string head = head_of(cards[i].text);
        if (head == ".subckt") {
            open.push_back(i);
            continue;
        }
        if (head == ".ends") {
            if (open.empty()) throw std::runtime_error("the deck has an .ends with no .subckt");
            const auto w = words(cards[open.back()].text);
            if (w.size() > 1) subckts[lower(w[1])] = {open.back() + 1, i};
            open.pop_back();
            continue;
        }
        if (head == ".model") {
            const auto w = words(cards[i].text);
            if (w.size() > 1) models.insert(bin_base(lower(w[1]))), models.insert(lower(w[1]));
            continue;
        }
        if (open.empty() && !head.empty() && head[0] != '.') top.push_back(i);
    }

    // devices from outside
    std::vector<DeviceUse> uses;
    std::set<std::string> seen_use, walked;
    std::function<void(size_t, const std::string&)> element = [&](size_t i, const std::string& in) {
        const auto w = words(cards[i].text);
        const char k = static_cast<char>(std::tolower(static_cast<unsigned char>(w[0][0])));
        DeviceUse u;
        u.kind = k;
        u.where = w[0] + " in " + in;
        if (k == 'x') {
            size_t first_kv = w.size();
            for (size_t j = 1; j < w.size(); ++j)
                if (w[j].find('=') != std::string::npos) { first_kv = j; break; }
            if (first_kv < 2) return;
            u.name = lower(w[first_kv - 1]);
            u.params = params_of(w, first_kv);
            auto local = subckts.find(u.name);
            if (local != subckts.end()) {
                // deck subckts walked once
                if (!walked.insert(u.name).second) return;
                int depth = 0;
                for (size_t j = local->second.first; j < local->second.second; ++j) {
                    const std::string head = head_of(cards[j].text);
                    if (head == ".subckt") ++depth;
                    else if (head == ".ends") --depth;
                    else if (depth == 0 && !head.empty() && head[0] != '.') element(j, w[first_kv - 1]);
                }
                return;
            }
        } else if (k == 'm' && w.size() > 5) {
            u.name = lower(w[5]);
            u.params = params_of(w, 6);
        } else if (k == 'd' && w.size() > 3) {
            u.name = lower(w[3]);
            u.params = params_of(w, 4);
        } else {
            return;
        }
        if (k != 'x' && (models.count(u.name) || models.count(bin_base(u.name)))) return;
        if (seen_use.insert(devices_line({u})).second) uses.push_back(std::move(u));
    };
    for (size_t i : top) element(i, "the deck");
    return uses;
}

// lo <= v < hi as ngspice 45 bins, widened by a millionth of v both ways because ngspice rounds a size it
// substitutes: a size at a bound keeps the bins on both sides, and ngspice picks between them
bool bin_holds(double lo, double hi, double v) {
    const double slack = 1e-6 * std::fabs(v);
    return v >= lo - slack && v < hi + slack;
}

FlatModels::FlatModels(const std::string& lib_file, const std::string& section, const std::string& shown_lib)
    : section_(section), lib_(shown_lib.empty() ? lib_file : shown_lib), cards_(flatten_section(lib_file, section)),
      units_(split_units(cards_)) {
    // units by name
    for (size_t u = 0; u < units_.size(); ++u)
        for (auto& n : units_[u].names) defines_[n].push_back(u);

    // globals and scale
    for (auto& u : units_) {
        if (u.kind == Unit::Kind::param) globals_[u.names[0]] = trim(u.text.substr(u.text.find('=') + 1));
        if (u.kind != Unit::Kind::other) continue;
        const std::string head = head_of(u.text);
        if (head != ".option" && head != ".options") continue;
        const auto p = params_of(words(u.text), 1);
        auto it = p.find("scale");
        if (it == p.end()) continue;
        auto v = spice::read_spice_number(it->second);
        if (!v || !(*v > 0))
            throw std::runtime_error("section " + section + " of " + lib_ + ": .option scale=" + it->second +
                                     " does not read as a positive number");
        scale_ = *v;
    }
    // refuse a section that draws at random: no cut of it can be shown equal, and a cache entry would
    // freeze one draw (DR28)
    for (const char* sw : {"mc_mm_switch", "mc_pr_switch"}) {
        auto it = globals_.find(sw);
        if (it == globals_.end()) continue;
        auto v = Expression(it->second, [](const std::string&) { return std::nullopt; }).value();
        if (!v || *v != 0)
            throw std::runtime_error("section " + section + " of " + lib_ + " draws at random (" +
                                     std::string(sw == std::string("mc_mm_switch") ? "MC_MM_SWITCH" : "MC_PR_SWITCH") +
                                     " = " + it->second + "): its values differ from run to run, so no deck can use it");
    }
}

std::string FlatModels::flat_text() const {
    std::string t;
    for (auto& c : cards_) t += c.text + "\n";
    return t;
}

Cut FlatModels::cut(const std::vector<DeviceUse>& devices) const {
    // every device defined
    std::vector<std::string> missing;
    for (auto& d : devices) {
        bool ok = false;
        auto it = defines_.find(d.name);
        if (it != defines_.end())
            for (size_t u : it->second) {
                const auto kind = units_[u].kind;
                ok |= kind == Unit::Kind::subckt || (d.kind != 'x' && kind == Unit::Kind::model);
            }
        if (!ok) missing.push_back(d.name + " (device " + d.where + ")");
    }
    if (!missing.empty()) {
        std::string all;
        for (auto& m : missing) all += (all.empty() ? "" : ", ") + m;
        throw std::runtime_error("the device models (" + lib_ + ", section " + section_ + ") define no " + all);
    }

    // units the devices reach
    std::vector<bool> kept(units_.size(), false);
    std::set<std::string> from_units;
    std::deque<std::string> todo;
    std::set<std::string> queued;
    for (auto& d : devices)
        if (queued.insert(d.name).second) todo.push_back(d.name);
    // other cards kept, names reached
    for (auto& unit : units_) {
        if (unit.kind != Unit::Kind::other) continue;
        std::set<std::string> used;
        names_used(unit.text.substr(std::min(unit.text.size(), unit.text.find_first_of(" \t"))), used);
        for (auto& m : used) {
            from_units.insert(m);
            if (queued.insert(m).second) todo.push_back(m);
        }
    }
    while (!todo.empty()) {
        const std::string n = todo.front();
        todo.pop_front();
        auto it = defines_.find(n);
        if (it == defines_.end()) continue;
        for (size_t u : it->second) {
            if (kept[u]) continue;
            kept[u] = true;
            std::set<std::string> used;
            const Unit& unit = units_[u];
            names_used(unit.kind == Unit::Kind::param ? unit.text.substr(unit.text.find('=') + 1) : unit.text, used);
            for (auto& m : unit.names) used.erase(m);
            for (auto& m : used) {
                from_units.insert(m);
                if (queued.insert(m).second) todo.push_back(m);
            }
        }
    }

    // bins holding the called sizes
    std::map<size_t, std::map<std::string, std::vector<std::pair<double, double>>>> points;  // unit -> family -> (L, W)
    std::map<size_t, std::set<std::string>> every_bin;
    for (size_t u = 0; u < units_.size(); ++u) {
        const Unit& unit = units_[u];
        if (!kept[u] || unit.kind != Unit::Kind::subckt || from_units.count(unit.names[0])) continue;
        std::set<std::string> families;
        std::vector<size_t> mosfets;
        int depth = 0;
        for (size_t i = unit.first + 1; i < unit.last; ++i) {
            const std::string head = head_of(cards_[i].text);
            if (head == ".subckt") ++depth;
            else if (head == ".ends") --depth;
            else if (depth == 0 && head == ".model") {
                const auto w = words(cards_[i].text);
                if (w.size() > 1) families.insert(bin_base(lower(w[1])));
            } else if (depth == 0 && !head.empty() && head[0] == 'm') {
                mosfets.push_back(i);
            }
        }
        if (families.empty()) continue;
        const auto defaults = subckt_defaults(cards_, unit);
        for (size_t i : mosfets) {
            const auto w = words(cards_[i].text);
            if (w.size() < 6 || !families.count(bin_base(lower(w[5])))) continue;
            const std::string family = bin_base(lower(w[5]));
            const auto own = params_of(w, 6);
            for (auto& d : devices) {
                if (d.kind != 'x' || d.name != unit.names[0]) continue;
                // call value, subckt default, global
                std::function<std::optional<double>(const std::string&, int)> look;
                look = [&](const std::string& n, int deep) -> std::optional<double> {
                    if (deep > 32) return std::nullopt;
                    auto next = [&](const std::string& m) { return look(m, deep + 1); };
                    if (auto c = d.params.find(n); c != d.params.end()) return Expression(c->second, next).value();
                    if (auto c = defaults.find(n); c != defaults.end()) return Expression(c->second, next).value();
                    if (auto g = globals_.find(n); g != globals_.end()) return Expression(g->second, next).value();
                    return std::nullopt;
                };
                auto value = [&](const char* key, std::optional<double> none) -> std::optional<double> {
                    auto it = own.find(key);
                    if (it == own.end()) return none;
                    return Expression(it->second, [&](const std::string& n) { return look(n, 0); }).value();
                };
                const auto l = value("l", std::nullopt), wv = value("w", std::nullopt), nf = value("nf", 1.0);
                if (!l || !wv || !nf || !(*nf > 0)) {
                    every_bin[u].insert(family);
                    continue;
                }
                // ngspice 45 under ngbehavior=hsa bins by the width of one finger
                points[u][family].emplace_back(*l * scale_, *wv / *nf * scale_);
                // ngspice 45 also drops the bins that do not hold the call's own l and w (a call of l=0.5 whose
                // MOSFET line gives l=0.55, across a bin edge, finds no model under `.lib`), so those are kept too
                const bool call_l = d.params.count("l"), call_w = d.params.count("w");
                if (!call_l && !call_w) continue;
                const auto cl = call_l ? look("l", 0) : std::nullopt, cw = call_w ? look("w", 0) : std::nullopt;
                const auto cnf = d.params.count("nf") ? look("nf", 0) : std::optional<double>(1.0);
                if (!cl || !cw || !cnf || !(*cnf > 0)) {
                    every_bin[u].insert(family);
                    continue;
                }
                points[u][family].emplace_back(*cl * scale_, *cw / *cnf * scale_);
            }
        }
    }

    // kept cards in section order
    Cut c;
    for (size_t u = 0; u < units_.size(); ++u) {
        const Unit& unit = units_[u];
        if (unit.kind == Unit::Kind::other) {
            c.text += unit.text;
            c.kept.push_back("card " + trim(unit.text).substr(0, 60));
            continue;
        }
        if (!kept[u]) continue;
        if (unit.kind == Unit::Kind::param) {
            c.text += unit.text + "\n";
            c.kept.push_back("param " + unit.names[0]);
            continue;
        }
        if (unit.kind == Unit::Kind::model) {
            c.text += unit.text;
            c.kept.push_back("model " + lower(words(unit.text).at(1)));
            continue;
        }
        size_t bins = 0, bins_kept = 0;
        int depth = 0;
        for (size_t i = unit.first; i <= unit.last; ++i) {
            const std::string& t = cards_[i].text;
            const std::string head = head_of(t);
            if (i > unit.first && head == ".subckt") ++depth;
            if (head == ".ends") --depth;
            if (depth == 0 && head == ".model" && i > unit.first) {
                const auto w = words(t);
                const std::string family = w.size() > 1 ? bin_base(lower(w[1])) : "";
                const auto b = bin_bounds(t);
                auto pf = points.find(u);
                const bool cut_family = b && pf != points.end() && pf->second.count(family) && !every_bin[u].count(family);
                if (b) ++bins;
                if (cut_family) {
                    bool hold = false;
                    for (auto& [l, wd] : pf->second.at(family)) hold |= bin_holds((*b)[0], (*b)[1], l) && bin_holds((*b)[2], (*b)[3], wd);
                    if (!hold) continue;
                }
                if (b) ++bins_kept;
            }
            c.text += t + "\n";
        }
        c.kept.push_back("subckt " + unit.names[0] + (bins ? " (bins " + std::to_string(bins_kept) + " of " + std::to_string(bins) + ")" : ""));
    }
    return c;
}

DeviceModels::DeviceModels(const ModelTree& tree, std::string shown_lib, std::string folder)
    : tree_(tree), shown_lib_(std::move(shown_lib)), folder_(std::move(folder)), flat_(tree.top, tree.section, shown_lib_) {}

DerivedFile DeviceModels::derive(const std::vector<DeviceUse>& devices) const {
    if (folder_.empty()) throw std::runtime_error("the derived device models have no folder to go to");
    const Cut c = flat_.cut(devices);
    const std::string set = devices_line(devices);
    const std::string set_sha = sha256_hex(set);

    // name and header
    DerivedFile f;
    f.name = "models-" + sha256_hex(std::string(kRule) + "\n" + tree_.section + "\n" + tree_.sha256 + "\n" + set_sha).substr(0, 24) + ".spice";
    f.path = (fs::path(folder_) / f.name).string();
    std::string text = "* sileak device models: " + shown_lib_ + " section " + tree_.section +
                       ", flattened, then cut to the units the devices below reach and the bins that hold their sizes (" +
                       kRule + ")\n* include tree sha256 " + tree_.sha256 + "\n* device set sha256 " + set_sha + ": " + set +
                       "\n* scale " + num(flat_.scale()) + "\n" + c.text;
    f.sha256 = sha256_hex(text);
    f.text = std::make_shared<const std::string>(std::move(text));

    // written again whenever its text differs, because the kit's files carry no useful times (DR29)
    std::error_code ec;
    if (fs::is_regular_file(f.path, ec)) {
        try {
            if (read_file(f.path) == *f.text) return f;
        } catch (const std::exception&) {
        }
    }

    // temporary name, then rename
    fs::create_directories(folder_, ec);
    if (ec) throw std::runtime_error("cannot make the models folder " + folder_ + ": " + ec.message());
    const fs::path tmp = f.path + ".tmp." + std::to_string(::getpid());
    {
        std::ofstream out(tmp, std::ios::binary);
        out << *f.text;
        out.close();
        if (!out) {
            fs::remove(tmp, ec);
            throw std::runtime_error("cannot write " + tmp.string());
        }
    }
    fs::rename(tmp, f.path, ec);
    if (ec) {
        std::error_code ignore;
        fs::remove(tmp, ignore);
        throw std::runtime_error("cannot rename " + tmp.string() + " to " + f.path + ": " + ec.message());
    }
    f.written = true;
    return f;
}

namespace {

// the deck's model mark
size_t mark_of(const Job& job, const ModelTree& tree) {
    const std::string mark = std::string(kModelsMark) + "\n";
    const auto at = job.deck.find(mark);
    if (at == std::string::npos || (at > 0 && job.deck[at - 1] != '\n'))
        throw std::runtime_error(job.name + ": the deck has no line " + kModelsMark + " for its device models");
    if (job.deck.find("include tree sha256 " + tree.sha256) == std::string::npos)
        throw std::runtime_error(job.name + ": the deck header does not name the include tree sha256 " + tree.sha256);
    return at;
}

}  // namespace

void DeviceModels::check(const Job& job) const {
    mark_of(job, tree_);
    try {
        flat_.cut(deck_devices(job.deck, job.files));
    } catch (const std::exception& e) {
        throw std::runtime_error(job.name + ": " + e.what());
    }
}

void DeviceModels::bind(Job& job) const {
    const std::string mark = std::string(kModelsMark) + "\n";
    const size_t at = mark_of(job, tree_);
    DerivedFile f;
    try {
        f = derive(deck_devices(job.deck, job.files));
    } catch (const std::exception& e) {
        throw std::runtime_error(job.name + ": " + e.what());
    }
    job.deck.replace(at, mark.size(),
                     "* derived include " + f.name + " sha256 " + f.sha256 + "\n.include " + f.name + "\n");
    job.files.push_back({f.name, f.text, f.path, f.sha256});
}

}  // namespace sileak::sim
