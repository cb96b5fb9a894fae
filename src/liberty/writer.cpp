#include "liberty/writer.h"

#include <cctype>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace sileak::liberty {

namespace {

// wider lists break per value
constexpr size_t kLineWidth = 120;

bool name_ok(const std::string& n) {
    if (n.empty() || !(std::isalpha(static_cast<unsigned char>(n[0])) || n[0] == '_')) return false;
    for (char c : n)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '.')) return false;
    return true;
}

[[noreturn]] void bad(const std::string& what, const std::string& where) {
    throw std::invalid_argument("liberty write: " + what + " (in " + where + ")");
}

// mirrors the scanner's strings
void check_quoted(const std::string& t, const std::string& where) {
    for (size_t i = 0; i < t.size(); ++i) {
        if (t[i] == '\\') {
            if (i + 1 == t.size()) bad("quoted value ends in a lone backslash", where);
            if (t[i + 1] == '\r' && i + 2 < t.size() && t[i + 2] == '\n') ++i;
            ++i;
        } else if (t[i] == '"') {
            bad("quoted value holds a bare '\"'", where);
        } else if (t[i] == '\n') {
            bad("quoted value holds a newline without a backslash", where);
        }
    }
}

// in a list ',' and parentheses end a value and ':' may appear (bus ranges); after ':' it is the reverse
// (expressions)
void check_raw(const std::string& t, bool in_list, const std::string& where) {
    if (t.empty()) bad("empty unquoted value", where);
    auto blank = [](char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; };
    if (blank(t.front()) || blank(t.back())) bad("unquoted value starts or ends with a blank", where);
    if (t.front() == '/') bad("unquoted value starts with '/'", where);
    for (size_t i = 0; i < t.size(); ++i) {
        char c = t[i];
        bool stop = c == '\n' || c == '\r' || c == ';' || c == '{' || c == '}' || c == '"' || c == '\\' ||
                    (in_list ? (c == ',' || c == '(' || c == ')') : c == ':');
        if (stop) bad(std::string("unquoted value holds '") + c + "'", where);
        // the scanner takes '/' inside a value only before a character that is not blank, '/' or '*'
        if (c == '/' && (i + 1 == t.size() || t[i + 1] == '/' || t[i + 1] == '*' || blank(t[i + 1])))
            bad("unquoted value holds '/' before a blank, a comment start or its end", where);
    }
}

void check_comment(const std::string& t, const std::string& where) {
    bool block = t.size() >= 4 && t.compare(0, 2, "/*") == 0 && t.compare(t.size() - 2, 2, "*/") == 0 &&
                 t.find("*/", 2) == t.size() - 2;
    bool line = t.size() >= 2 && t.compare(0, 2, "//") == 0 && t.find_first_of("\r\n") == std::string::npos;
    if (!block && !line) bad("comment is neither /* ... */ nor // without a newline", where);
}

class Writer {
public:
    explicit Writer(std::string& out) : out_(out) {}

    void group(const Group& g, int depth) {
        std::string where = g.type + " (" + (g.args.empty() ? "" : g.args[0].text) + ")";
        if (!name_ok(g.type)) bad("group type '" + g.type + "' is not a name", where);
        indent(depth);
        out_ += g.type;
        list(g.args, depth, where);
        out_ += " {\n";
        for (const auto& it : g.items) {
            if (auto* a = std::get_if<Attribute>(&it))
                attribute(*a, depth + 1, where);
            else if (auto* c = std::get_if<Comment>(&it))
                comment(*c, depth + 1, where);
            else
                group(*std::get<std::unique_ptr<Group>>(it), depth + 1);
        }
        indent(depth);
        out_ += "}\n";
    }

    void comment(const Comment& c, int depth, const std::string& where) {
        check_comment(c.text, where);
        indent(depth);
        out_ += c.text;
        out_ += '\n';
    }

private:
    void indent(int depth) { out_.append(static_cast<size_t>(depth) * 4, ' '); }

    void value(const Value& v, bool in_list, const std::string& where) {
        if (v.quoted) {
            check_quoted(v.text, where);
            out_ += '"';
            out_ += v.text;
            out_ += '"';
        } else {
            check_raw(v.text, in_list, where);
            out_ += v.text;
        }
    }

    void list(const std::vector<Value>& vs, int depth, const std::string& where) {
        size_t width = static_cast<size_t>(depth) * 4;
        for (const auto& v : vs) width += v.text.size() + 4;
        bool split = vs.size() > 1 && width > kLineWidth;
        out_ += " (";
        for (size_t i = 0; i < vs.size(); ++i) {
            if (i) {
                out_ += ",";
                if (split) {
                    out_ += " \\\n";
                    indent(depth + 1);
                } else {
                    out_ += ' ';
                }
            }
            value(vs[i], true, where);
        }
        out_ += ')';
    }

    void attribute(const Attribute& a, int depth, const std::string& where) {
        std::string at = a.name + " in " + where;
        if (!name_ok(a.name)) bad("attribute name '" + a.name + "' is not a name", where);
        indent(depth);
        out_ += a.name;
        if (a.complex) {
            list(a.values, depth, at);
        } else {
            if (a.values.size() != 1) bad("simple attribute needs exactly one value", at);
            out_ += " : ";
            value(a.values[0], false, at);
        }
        out_ += ";\n";
    }

    std::string& out_;
};

}  // namespace

std::string write(const Group& lib) {
    std::string out;
    Writer w(out);
    for (const auto& c : lib.before) w.comment(c, 0, "file header");
    w.group(lib, 0);
    for (const auto& c : lib.after) w.comment(c, 0, "file end");
    return out;
}

std::string fmt_number(double x) {
    if (!std::isfinite(x)) throw std::invalid_argument("fmt_number: not a finite number");
    if (x == 0) return "0";  // also -0
    char buf[32];
    std::snprintf(buf, sizeof buf, "%.10g", x);
    return buf;
}

}  // namespace sileak::liberty
