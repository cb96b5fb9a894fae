#include "libops/origin.h"

#include <regex>
#include <stdexcept>
#include <variant>

#include "libops/corner.h"
#include "libops/error.h"
#include "liberty/writer.h"

namespace sileak::libops {

using liberty::Comment;
using liberty::Group;

namespace {

const std::string kNumber = R"(-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?)";

bool known_kind(const std::string& k) { return k == "plain" || k == "extracted"; }

// A "*/" in a path would close the comment early, and a newline would break the one-line comment.
std::string comment_safe(std::string s) {
    for (size_t k; (k = s.find("*/")) != std::string::npos;) s.replace(k, 2, "* /");
    for (auto& c : s)
        if (c == '\n' || c == '\r') c = ' ';
    return s;
}

std::vector<double> number_list(const std::string& text) {
    std::vector<double> out;
    static const std::regex one(kNumber);
    for (auto it = std::sregex_iterator(text.begin(), text.end(), one); it != std::sregex_iterator(); ++it)
        out.push_back(std::stod(it->str()));
    return out;
}

// The comment's text after its marker starts with `word`, as "/* origin: ..." does.
bool opens_with(const Comment& c, const std::string& word) {
    size_t at = c.text.find_first_not_of("/* ");
    return at != std::string::npos && c.text.compare(at, word.size(), word) == 0;
}

std::string where(const std::string& source, int line) {
    return line > 0 ? source + ":" + std::to_string(line) : source;
}

}  // namespace

std::string origin_comment(const Origin& o) {
    if (!known_kind(o.netlist_kind)) throw std::invalid_argument("origin: netlist kind '" + o.netlist_kind + "'");
    const std::string head = "/* origin: sileak " + o.tool + "; " + o.netlist_kind + " netlist; ";
    if (o.tool == "char") return head + "ngspice runs at " + liberty::fmt_number(o.temp) + " C */";
    if (o.tool != "scale") throw std::invalid_argument("origin: tool '" + o.tool + "'");
    if (o.model.empty() || o.fitted.empty()) throw std::invalid_argument("origin: scale without its model");
    std::string fitted;
    for (double t : o.fitted) fitted += (fitted.empty() ? "" : ", ") + liberty::fmt_number(t);
    return head + "model " + comment_safe(o.model) + ", fitted at " + fitted + " C; written at " +
           liberty::fmt_number(o.temp) + " C */";
}

Origin origin_of(const Group& cell, const std::string& source) {
    static const std::regex by_char("^/\\* origin: sileak char; (plain|extracted) netlist; ngspice runs at (" + kNumber +
                                    ") C \\*/$");
    static const std::regex by_scale("^/\\* origin: sileak scale; (plain|extracted) netlist; model (.+), fitted at (" +
                                     kNumber + "(?:, " + kNumber + ")*) C; written at (" + kNumber + ") C \\*/$");
    const std::string name = "cell " + cell_name(cell);
    const Comment* found = nullptr;
    for (auto& it : cell.items)
        if (auto* c = std::get_if<Comment>(&it); c && opens_with(*c, "origin")) {
            if (found)
                throw LibopsError(where(source, c->line) + ": " + name + " has a second origin comment (the first at line " +
                                  std::to_string(found->line) + ")");
            found = c;
        }
    if (!found)
        throw LibopsError(where(source, cell.line) + ": " + name +
                          " has no origin comment, so whether sileak char or sileak scale wrote it is not known");
    Origin o;
    std::smatch m;
    if (std::regex_match(found->text, m, by_char)) {
        o.tool = "char";
        o.netlist_kind = m[1];
        o.temp = std::stod(m[2]);
    } else if (std::regex_match(found->text, m, by_scale)) {
        o.tool = "scale";
        o.netlist_kind = m[1];
        o.model = m[2];
        o.fitted = number_list(m[3]);
        o.temp = std::stod(m[4]);
    } else {
        throw LibopsError(where(source, found->line) + ": " + name + ": its origin comment does not read: " + found->text);
    }
    return o;
}

std::string netlist_kind_comment(const std::string& kind) {
    if (!known_kind(kind)) throw std::invalid_argument("netlist kind '" + kind + "'");
    return "/* Netlist kind: " + kind + " */";
}

std::string netlist_kind_of(const Group& lib, const std::string& source) {
    static const std::regex line(R"(^/\* Netlist kind: (\S+) \*/$)");
    std::string kind;
    int at = 0;
    for (auto& it : lib.items) {
        auto* c = std::get_if<Comment>(&it);
        std::smatch m;
        if (!c || !opens_with(*c, "Netlist kind")) continue;
        if (!std::regex_match(c->text, m, line) || !known_kind(m[1]))
            throw LibopsError(where(source, c->line) + ": the header's netlist kind does not read: " + c->text);
        if (!kind.empty())
            throw LibopsError(where(source, c->line) + ": a second netlist kind in the header (the first at line " +
                              std::to_string(at) + ")");
        kind = m[1];
        at = c->line;
    }
    if (kind.empty()) throw LibopsError(source + ": its header comment names no netlist kind (Netlist kind: plain or extracted)");
    return kind;
}

std::string kind_in_name(const std::string& base) {
    for (const std::string k : {"plain", "extracted"})
        if (base.size() > k.size() + 1 && base.compare(base.size() - k.size() - 1, std::string::npos, "_" + k) == 0)
            return k;
    return "";
}

}  // namespace sileak::libops
