#pragma once
#include <cstring>
#include <deque>
#include <iterator>
#include <memory>
#include <string>
#include <vector>

#include "liberty/model.h"

namespace sileak::liberty {

// byte offsets into the buffer
struct Span {
    long begin = 0, end = 0;
};

// token text in the buffer
struct Tok {
    long off = 0;
    long len = 0;
    bool quoted = false;
};

struct Driver {
    explicit Driver(std::string source_) : source(std::move(source_)) {}

    std::string source;

    // buffer scanned in place
    const char* base = nullptr;
    long size = 0;

    // separator rule
    bool need_sep = false;
    bool newline_seen = false;

    // comments queued by the scanner
    struct Pending {
        Comment comment;
        long off;
    };
    std::deque<Pending> pending;

    std::string text(const Tok& t) const { return std::string(base + t.off, static_cast<size_t>(t.len)); }

    // values of the open list
    std::vector<Value> args;
    long first_arg = -1;
    void add_arg(const Tok& t) {
        if (args.empty()) first_arg = t.off;
        args.push_back(Value{text(t), t.quoted});
    }
    std::vector<Value> take_args() {
        std::vector<Value> v(std::make_move_iterator(args.begin()), std::make_move_iterator(args.end()));
        args.clear();
        return v;
    }

    // parser's lookahead and grown stacks
    const Tok* lookahead = nullptr;
    std::unique_ptr<char[]> parser_stacks[3];

    Group root;
    bool have_root = false;

    // open groups and their headers
    std::vector<Group*> open;
    std::vector<long> open_at;

    // items of the open groups
    std::vector<Item> items;
    std::vector<size_t> items_from;

    // line cursor
    long line_off = 0;
    int line_no = 1;
    long line_start = 0;

    struct LineCol {
        int line, col;
    };

    // positions are counted only for stored items and errors. Calls come in nearly rising order, so a
    // cursor steps over the newlines in between; it moves back only for a comment queued inside an item
    LineCol at(long off) {
        if (off >= line_off) {
            const char* end = base + off;
            for (const char* p = base + line_off;
                 (p = static_cast<const char*>(std::memchr(p, '\n', static_cast<size_t>(end - p)))); ++p) {
                ++line_no;
                line_start = p - base + 1;
            }
        } else {
            line_no -= newlines(off, line_off);
            if (line_start > off) {
                const char* p = base + off;
                while (p > base && p[-1] != '\n') --p;
                line_start = p - base;
            }
        }
        line_off = off;
        return LineCol{line_no, static_cast<int>(off - line_start + 1)};
    }
    int line_at(long off) { return at(off).line; }

    int newlines(long from, long to) const {
        int n = 0;
        const char* end = base + to;
        for (const char* p = base + from;
             (p = static_cast<const char*>(std::memchr(p, '\n', static_cast<size_t>(end - p)))); ++p)
            ++n;
        return n;
    }

    // from the start, errors only
    LineCol line_col(long off) const {
        int line = 1;
        long last_nl = -1;
        for (long i = 0; i < off; ++i)
            if (base[i] == '\n') {
                ++line;
                last_nl = i;
            }
        return LineCol{line, static_cast<int>(off - last_nl)};
    }

    [[noreturn]] void fail(long off, const std::string& message) const {
        LineCol at = line_col(off);
        throw ParseError(source, at.line, at.col, message);
    }

    void queue_comment(std::string text, long off) {
        pending.push_back(Pending{Comment{std::move(text), line_at(off)}, off});
    }

    void flush(long off) {
        while (!pending.empty() && pending.front().off < off) {
            if (open.empty())
                (have_root ? root.after : root.before).push_back(std::move(pending.front().comment));
            else
                items.emplace_back(std::move(pending.front().comment));
            pending.pop_front();
        }
    }

    void open_group(const Tok& name, const Span& head, const Span& brace) {
        flush(head.begin);
        flush(brace.begin);
        Group* g;
        if (open.empty()) {
            root.type = text(name);
            root.args = take_args();
            g = &root;
            have_root = true;
        } else {
            auto child = std::make_unique<Group>(text(name), take_args());
            g = child.get();
            items.emplace_back(std::move(child));
        }
        LineCol lc = at(head.begin);
        g->line = lc.line;
        g->column = lc.col;
        open.push_back(g);
        open_at.push_back(head.begin);
        items_from.push_back(items.size());
    }

    void close_group(const Span& rbrace) {
        flush(rbrace.begin);
        auto from = items.begin() + static_cast<long>(items_from.back());
        std::vector<Item>& own = open.back()->items;
        own.reserve(own.size() + static_cast<size_t>(items.end() - from));
        own.insert(own.end(), std::make_move_iterator(from), std::make_move_iterator(items.end()));
        items.erase(from, items.end());
        items_from.pop_back();
        open.pop_back();
        open_at.pop_back();
    }

    // `name : value ;`
    void add_simple(const Tok& name, const Tok& value, const Span& s) {
        std::vector<Value> v;
        v.reserve(1);
        v.push_back(Value{text(value), value.quoted});
        add_attribute(name, false, std::move(v), s, value.off);
    }
    // `name (args) ;`
    void add_complex(const Tok& name, const Span& s) {
        long first = args.empty() ? -1 : first_arg;
        add_attribute(name, true, take_args(), s, first);
    }

    void add_attribute(const Tok& name, bool complex, std::vector<Value> values, const Span& s, long value_off) {
        flush(s.begin);
        LineCol n = at(s.begin);
        LineCol v = value_off < 0 ? LineCol{0, 0} : at(value_off);
        items.emplace_back(Attribute{text(name), complex, std::move(values), n.line, n.col, v.line, v.col});
        flush(s.end);
    }

    void finish() { flush(size + 1); }
};

}  // namespace sileak::liberty

namespace sileak::liberty {
// text must be followed by two NULs after its n bytes: flex scans it in place and writes into it
void scan_and_parse(Driver& drv, char* text, size_t n);
}  // namespace sileak::liberty
