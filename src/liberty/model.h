// The Liberty model: groups, attributes (simple, complex, define) and comments, in file order.
#pragma once
#include <memory>
#include <string>
#include <variant>
#include <vector>

#include "liberty/error.h"

namespace sileak::liberty {

// text is as written, without the quotes; escapes (\" and backslash-newline) are kept as written.
struct Value {
    std::string text;
    bool quoted = false;
};
bool operator==(const Value& a, const Value& b);
inline bool operator!=(const Value& a, const Value& b) { return !(a == b); }
Value quoted(std::string text);  // "text"
Value word(std::string text);    // text, unquoted (a number, true, an expression)

// `name : value ;` (complex = false, one value) or `name (v1, v2, ...) ;` (complex = true).
// define(a,b,c) is a complex attribute named "define".
// Positions are 1-based, columns in bytes; 0 for attributes the project creates.
struct Attribute {
    std::string name;
    bool complex = false;
    std::vector<Value> values;
    int line = 0, column = 0;              // where its name was read
    int value_line = 0, value_column = 0;  // where its first value's text starts (inside a quote); 0 with none
};

// A place in a file, 1-based; {0, 0} when unknown (an item the project made).
struct Position {
    int line = 0, column = 0;
};
// Where byte `index` of the attribute's first value's text lies in its file: a message about a `when`
// or a number points into the value. A newline inside the text (after a backslash) starts a new line.
Position value_position(const Attribute& a, size_t index = 0);

// text includes its markers: "/* ... */" or "// ..." (no newline).
struct Comment {
    std::string text;
    int line = 0;
};

struct Group;
using Item = std::variant<Attribute, Comment, std::unique_ptr<Group>>;

struct Group {
    std::string type;
    std::vector<Value> args;
    std::vector<Item> items;
    int line = 0, column = 0;  // where its type name was read; 0 for groups the project creates
    // Comments of the file before and after its one top-level group; empty on inner groups.
    std::vector<Comment> before, after;
    // What the reader noted on the way, for the command to print: a UTF-8 byte-order mark it took as the
    // file's encoding. Not compared and never written.
    std::vector<std::string> notes;

    Group() = default;
    Group(std::string type_, std::vector<Value> args_) : type(std::move(type_)), args(std::move(args_)) {}
    Group(Group&&) = default;
    Group& operator=(Group&&) = default;
    Group clone() const;  // deep copy (Group holds unique_ptrs, so it is not copyable)

    // First attribute (simple or complex) of that name, or nullptr.
    const Attribute* attr(const std::string& name) const;
    Attribute* attr(const std::string& name);
    std::vector<const Attribute*> attrs(const std::string& name) const;
    // First child group of that type (and, if arg0 is given, whose first argument's text is arg0).
    const Group* group(const std::string& type, const std::string& arg0 = "") const;
    Group* group(const std::string& type, const std::string& arg0 = "");
    std::vector<const Group*> groups(const std::string& type) const;
    std::vector<Group*> groups(const std::string& type);

    Group& add_group(std::string type, std::vector<Value> args = {});
    void add_attr(std::string name, Value value);
    void add_complex(std::string name, std::vector<Value> values);
    void add_comment(std::string text);
    // Sets the first simple attribute of that name, or appends one.
    void set_attr(const std::string& name, Value value);

    // Deep, in order: type, args, items, before/after comments. Positions are not compared.
    bool operator==(const Group& other) const;
    bool operator!=(const Group& other) const { return !(*this == other); }
};

// A value's text as a number (quoted or not), e.g. "1.8000000000" or "1e-05".
// Throws std::invalid_argument when the whole text is not one number.
double number(const Value& v);
// A quoted list of numbers, e.g. index_1("0.01, 0.023, 0.053"); throws like number().
std::vector<double> numbers(const Value& v);

}  // namespace sileak::liberty
