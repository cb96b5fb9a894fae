#include "liberty/model.h"

#include <charconv>
#include <stdexcept>

namespace sileak::liberty {

bool operator==(const Value& a, const Value& b) { return a.quoted == b.quoted && a.text == b.text; }

Value quoted(std::string text) { return Value{std::move(text), true}; }
Value word(std::string text) { return Value{std::move(text), false}; }

namespace {

bool same_item(const Item& a, const Item& b) {
    if (a.index() != b.index()) return false;
    if (auto* x = std::get_if<Attribute>(&a)) {
        const auto& y = std::get<Attribute>(b);
        return x->name == y.name && x->complex == y.complex && x->values == y.values;
    }
    if (auto* x = std::get_if<Comment>(&a)) return x->text == std::get<Comment>(b).text;
    const auto& x = std::get<std::unique_ptr<Group>>(a);
    const auto& y = std::get<std::unique_ptr<Group>>(b);
    return *x == *y;
}

bool same_comments(const std::vector<Comment>& a, const std::vector<Comment>& b) {
    if (a.size() != b.size()) return false;
    for (size_t i = 0; i < a.size(); ++i)
        if (a[i].text != b[i].text) return false;
    return true;
}

}  // namespace

Group Group::clone() const {
    Group g(type, args);
    g.line = line;
    g.column = column;
    g.before = before;
    g.after = after;
    g.notes = notes;
    g.items.reserve(items.size());
    for (const auto& it : items) {
        if (auto* a = std::get_if<Attribute>(&it))
            g.items.emplace_back(*a);
        else if (auto* c = std::get_if<Comment>(&it))
            g.items.emplace_back(*c);
        else
            g.items.emplace_back(std::make_unique<Group>(std::get<std::unique_ptr<Group>>(it)->clone()));
    }
    return g;
}

const Attribute* Group::attr(const std::string& name) const {
    for (const auto& it : items)
        if (auto* a = std::get_if<Attribute>(&it); a && a->name == name) return a;
    return nullptr;
}

Attribute* Group::attr(const std::string& name) {
    return const_cast<Attribute*>(static_cast<const Group*>(this)->attr(name));
}

std::vector<const Attribute*> Group::attrs(const std::string& name) const {
    std::vector<const Attribute*> out;
    for (const auto& it : items)
        if (auto* a = std::get_if<Attribute>(&it); a && a->name == name) out.push_back(a);
    return out;
}

const Group* Group::group(const std::string& t, const std::string& arg0) const {
    for (const auto& it : items) {
        auto* g = std::get_if<std::unique_ptr<Group>>(&it);
        if (!g || (*g)->type != t) continue;
        if (arg0.empty() || (!(*g)->args.empty() && (*g)->args[0].text == arg0)) return g->get();
    }
    return nullptr;
}

Group* Group::group(const std::string& t, const std::string& arg0) {
    return const_cast<Group*>(static_cast<const Group*>(this)->group(t, arg0));
}

std::vector<const Group*> Group::groups(const std::string& t) const {
    std::vector<const Group*> out;
    for (const auto& it : items)
        if (auto* g = std::get_if<std::unique_ptr<Group>>(&it); g && (*g)->type == t) out.push_back(g->get());
    return out;
}

std::vector<Group*> Group::groups(const std::string& t) {
    std::vector<Group*> out;
    for (auto& it : items)
        if (auto* g = std::get_if<std::unique_ptr<Group>>(&it); g && (*g)->type == t) out.push_back(g->get());
    return out;
}

Group& Group::add_group(std::string t, std::vector<Value> a) {
    auto g = std::make_unique<Group>(std::move(t), std::move(a));
    Group& ref = *g;
    items.emplace_back(std::move(g));
    return ref;
}

void Group::add_attr(std::string name, Value value) {
    items.emplace_back(Attribute{std::move(name), false, {std::move(value)}});
}

void Group::add_complex(std::string name, std::vector<Value> values) {
    items.emplace_back(Attribute{std::move(name), true, std::move(values)});
}

void Group::add_comment(std::string text) { items.emplace_back(Comment{std::move(text), 0}); }

void Group::set_attr(const std::string& name, Value value) {
    for (auto& it : items)
        if (auto* a = std::get_if<Attribute>(&it); a && a->name == name && !a->complex) {
            a->values = {std::move(value)};
            return;
        }
    add_attr(name, std::move(value));
}

Position value_position(const Attribute& a, size_t index) {
    if (a.value_line == 0 || a.values.empty()) return Position{a.line, a.column};
    const std::string& t = a.values[0].text;
    Position p{a.value_line, a.value_column};
    size_t from = 0;
    for (size_t i = 0; i < index && i < t.size(); ++i)
        if (t[i] == '\n') {
            ++p.line;
            from = i + 1;
        }
    p.column = from == 0 ? a.value_column + static_cast<int>(index) : static_cast<int>(index - from) + 1;
    return p;
}

bool Group::operator==(const Group& o) const {
    if (type != o.type || args != o.args || items.size() != o.items.size()) return false;
    if (!same_comments(before, o.before) || !same_comments(after, o.after)) return false;
    for (size_t i = 0; i < items.size(); ++i)
        if (!same_item(items[i], o.items[i])) return false;
    return true;
}

namespace {

// one number, blanks trimmed
double parse_number(const char* b, const char* e, const std::string& whole) {
    while (b < e && (*b == ' ' || *b == '\t')) ++b;
    while (e > b && (e[-1] == ' ' || e[-1] == '\t')) --e;
    if (b < e && *b == '+') ++b;  // from_chars takes no leading '+'
    double v = 0;
    auto r = std::from_chars(b, e, v);
    if (b == e || r.ec != std::errc() || r.ptr != e)
        throw std::invalid_argument("not a number: \"" + whole + "\"");
    return v;
}

}  // namespace

double number(const Value& v) {
    const std::string& t = v.text;
    return parse_number(t.data(), t.data() + t.size(), t);
}

std::vector<double> numbers(const Value& v) {
    // continuations become blanks
    std::string t;
    t.reserve(v.text.size());
    for (size_t i = 0; i < v.text.size(); ++i) {
        if (v.text[i] == '\\' && i + 1 < v.text.size() && (v.text[i + 1] == '\n' || v.text[i + 1] == '\r')) {
            t += ' ';
            ++i;
            if (v.text[i] == '\r' && i + 1 < v.text.size() && v.text[i + 1] == '\n') ++i;
            continue;
        }
        char c = v.text[i];
        t += (c == '\n' || c == '\r') ? ' ' : c;
    }

    // split at commas
    std::vector<double> out;
    const char* p = t.data();
    const char* end = p + t.size();
    while (true) {
        const char* comma = p;
        while (comma < end && *comma != ',') ++comma;
        out.push_back(parse_number(p, comma, v.text));
        if (comma == end) break;
        p = comma + 1;
    }
    return out;
}

}  // namespace sileak::liberty
