#pragma once
#include <memory>
#include <string>
#include <variant>
#include <vector>

#include "liberty/error.h"

namespace sileak::liberty {

// unquoted text, escapes as written
struct Value {
    std::string text;
    bool quoted = false;
};
bool operator==(const Value& a, const Value& b);
inline bool operator!=(const Value& a, const Value& b) { return !(a == b); }
Value quoted(std::string text);
Value word(std::string text);

// simple, complex or define
struct Attribute {
    std::string name;
    bool complex = false;
    std::vector<Value> values;

    // 1-based, columns in bytes
    int line = 0, column = 0;
    int value_line = 0, value_column = 0;
};

struct Position {
    int line = 0, column = 0;
};
// position of a value byte
Position value_position(const Attribute& a, size_t index = 0);

// text with its markers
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
    int line = 0, column = 0;

    // comments around the top group
    std::vector<Comment> before, after;

    // notes, never compared or written
    std::vector<std::string> notes;

    Group() = default;
    Group(std::string type_, std::vector<Value> args_) : type(std::move(type_)), args(std::move(args_)) {}
    Group(Group&&) = default;
    Group& operator=(Group&&) = default;
    Group clone() const;

    // attributes by name
    const Attribute* attr(const std::string& name) const;
    Attribute* attr(const std::string& name);
    std::vector<const Attribute*> attrs(const std::string& name) const;
    // child groups by type
    const Group* group(const std::string& type, const std::string& arg0 = "") const;
    Group* group(const std::string& type, const std::string& arg0 = "");
    std::vector<const Group*> groups(const std::string& type) const;
    std::vector<Group*> groups(const std::string& type);

    // adding items
    Group& add_group(std::string type, std::vector<Value> args = {});
    void add_attr(std::string name, Value value);
    void add_complex(std::string name, std::vector<Value> values);
    void add_comment(std::string text);
    void set_attr(const std::string& name, Value value);

    // positions and notes left out
    bool operator==(const Group& other) const;
    bool operator!=(const Group& other) const { return !(*this == other); }
};

// value text as numbers
double number(const Value& v);
std::vector<double> numbers(const Value& v);

}  // namespace sileak::liberty
