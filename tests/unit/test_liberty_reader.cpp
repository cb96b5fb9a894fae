// Liberty grammar and model: round trip of each construct (tests/cases/liberty), garbled files fail with
// FILE:LINE:COL, comments kept in order, two parses in two threads.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <zlib.h>

#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <future>
#include <iterator>
#include <string>

#include "liberty/reader.h"
#include "liberty/writer.h"

using namespace sileak::liberty;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

namespace {

std::string case_path(const std::string& name) { return std::string(SILEAK_SOURCE_DIR) + "/tests/cases/liberty/" + name; }

// parse(write(parse(x))) == parse(x), and write is stable on its own output.
Group round_trip(const std::string& name) {
    Group m = parse_file(case_path(name));
    std::string text = write(m);
    Group again = parse_string(text, name + " (written)");
    CHECK(again == m);
    CHECK(write(again) == text);
    return m;
}

const Comment& comment_at(const Group& g, size_t i) { return std::get<Comment>(g.items.at(i)); }
const Attribute& attr_at(const Group& g, size_t i) { return std::get<Attribute>(g.items.at(i)); }

std::string error_of(const std::string& path) {
    try {
        parse_file(path);
    } catch (const ParseError& e) {
        return e.what();
    }
    return "no error";
}

std::string error_of_text(const std::string& text) {
    try {
        parse_string(text, "t.lib");
    } catch (const ParseError& e) {
        return e.what();
    }
    return "no error";
}

}  // namespace

TEST_CASE("define and simple attributes round-trip", "[liberty]") {
    Group m = round_trip("define.lib");
    CHECK(m.type == "library");
    REQUIRE(m.args.size() == 1);
    CHECK(m.args[0] == word("define_case"));
    auto defs = m.attrs("define");
    REQUIRE(defs.size() == 3);
    CHECK(defs[1]->complex);
    CHECK(defs[1]->values == std::vector<Value>{word("leakage_sim_opt"), word("library"), word("string")});
    CHECK(defs[2]->values[2] == word("float"));
    const Attribute* t = m.attr("technology");
    REQUIRE(t);
    CHECK(t->complex);
    CHECK(t->values == std::vector<Value>{quoted("cmos")});
    REQUIRE(m.attr("def_sim_opt"));
    CHECK(m.attr("def_sim_opt")->values[0] == quoted("-gmin 1e-18"));
    CHECK(m.attr("def_sim_opt")->line == 7);
    CHECK_FALSE(m.attr("delay_model")->complex);
}

TEST_CASE("complex attributes with several lists round-trip", "[liberty]") {
    Group m = round_trip("complex_lists.lib");
    const Attribute* clu = m.attr("capacitive_load_unit");
    REQUIRE(clu);
    CHECK(clu->values == std::vector<Value>{word("1.0000000000"), quoted("pf")});
    CHECK(number(clu->values[0]) == 1.0);
    const Group* cr = m.group("cell", "lists")->group("pin", "Y")->group("timing")->group("cell_rise");
    REQUIRE(cr);
    const Attribute* values = cr->attr("values");
    REQUIRE(values->values.size() == 3);
    CHECK(values->values[2] == quoted("0.0144236000, -0.0134912000"));
    CHECK(numbers(values->values[2]) == std::vector<double>{0.0144236, -0.0134912});
    CHECK(numbers(cr->attr("index_1")->values[0]).size() == 3);
    auto fl = m.group("wire_load", "Small")->attrs("fanout_length");
    REQUIRE(fl.size() == 2);
    CHECK(fl[1]->values == std::vector<Value>{word("2"), word("32.1136")});
    // a bus range keeps its colon inside a list value
    CHECK(m.group("cell")->attr("bus_range")->values[0] == word("A[3:0]"));
}

TEST_CASE("escaped quotes and backslash-newline continuations are kept as written", "[liberty]") {
    Group m = round_trip("strings.lib");
    CHECK(m.attr("comment")->values[0].text == "the \\\"quoted\\\" word and a backslash \\\\ pair");
    CHECK(m.attr("date")->values[0].text == "one line \\\ncontinued on the next");
    const Group* c = m.group("cell", "s");
    CHECK(c->attr("cell_footprint")->values[0] == quoted(""));
    const Attribute* v = c->attr("values");
    REQUIRE(v->values.size() == 2);
    CHECK(v->values[0].text == "0.1, 0.2, \\\n            0.3");
    CHECK(numbers(v->values[0]) == std::vector<double>{0.1, 0.2, 0.3});
    CHECK(v->values[1].text == "4, \\\"5\\\"");
}

TEST_CASE("comments before, inside and after groups stay in place", "[liberty]") {
    Group m = round_trip("comments.lib");
    REQUIRE(m.before.size() == 2);
    CHECK(m.before[0].text == "/* Before the library: a block comment\n   over two lines. */");
    CHECK(m.before[0].line == 1);
    CHECK(m.before[1].text == "// and a line comment");
    REQUIRE(m.after.size() == 1);
    CHECK(m.after[0].text == "// after the library");

    REQUIRE(m.items.size() == 7);
    CHECK(comment_at(m, 0).text == "/* first item of the library */");
    CHECK(attr_at(m, 1).name == "time_unit");
    CHECK(comment_at(m, 2).text == "// after an attribute, same line");
    CHECK(comment_at(m, 3).text == "// between attributes");
    CHECK(comment_at(m, 3).line == 7);
    CHECK(attr_at(m, 4).name == "voltage_unit");
    CHECK(comment_at(m, 5).text == "/* before a group */");
    CHECK(std::get<std::unique_ptr<Group>>(m.items.at(6))->type == "cell");
}

TEST_CASE("comments inside a cell: opening line, trailing a value, last item, between header and brace", "[liberty]") {
    Group m = parse_file(case_path("comments.lib"));
    const Group& cell = *std::get<std::unique_ptr<Group>>(m.items.at(6));
    REQUIRE(cell.items.size() == 7);
    CHECK(comment_at(cell, 0).text == "/* inside, on the opening line */");
    CHECK(attr_at(cell, 1).name == "area");
    CHECK(comment_at(cell, 2).text == "/* after an unquoted value */");  // inside the attribute: placed after it
    CHECK(comment_at(cell, 4).text == "// between groups");
    CHECK(comment_at(cell, 5).text == "/* between the header and its brace */");  // placed before its group
    const Group* a = cell.group("pin", "A");
    REQUIRE(a->items.size() == 2);
    CHECK(comment_at(*a, 1).text == "/* last item of a group */");
}

TEST_CASE("empty groups round-trip", "[liberty]") {
    Group m = round_trip("empty_groups.lib");
    const Group* c = m.group("cell", "e");
    auto lp = c->groups("leakage_power");
    REQUIRE(lp.size() == 3);
    for (const Group* g : lp) {
        CHECK(g->args.empty());
        CHECK(g->items.empty());
    }
    CHECK(c->group("pin", "A")->items.empty());
    CHECK(c->group("timing")->items.empty());
    CHECK(write(m).find("        leakage_power () {\n        }\n") != std::string::npos);
}

TEST_CASE("unquoted values, optional ';' and a brace on the next line", "[liberty]") {
    Group m = round_trip("unquoted.lib");
    CHECK(m.args[0] == word("unquoted"));
    CHECK(m.attr("default_wire_load_mode")->values[0] == word("top"));
    CHECK(m.attr("in_place_swap_mode")->values[0] == word("match_footprint"));
    CHECK(m.attr("time_unit")->values[0] == word("1ns"));
    const Group* u = m.group("cell", "u");
    CHECK(u->attr("area")->values[0] == word("5.0048"));
    CHECK(number(u->attr("area")->values[0]) == 5.0048);
    CHECK(u->attr("dont_use")->values[0] == word("true"));
    const Group* y = u->group("pin", "Y");
    CHECK(y->attr("function")->values[0] == word("(A & B) | !C"));
    CHECK(y->attr("three_state")->values[0] == word("EN'"));
    CHECK(u->group("pin", "A[0]")->attr("direction")->values[0] == word("input"));
    const Group* ff = u->group("ff");
    REQUIRE(ff->args.size() == 2);
    CHECK(ff->args[1] == word("IQN"));
    CHECK(ff->attr("clocked_on")->values[0] == word("CLK"));
}

TEST_CASE("CRLF line ends read like LF", "[liberty]") {
    std::string lf = "library (crlf) {\n    a : 1\n    b : \"x\";\n    c (1, \\\n       2);\n    // note\n}\n";
    std::string crlf;
    for (char c : lf) crlf += c == '\n' ? std::string("\r\n") : std::string(1, c);
    Group a = parse_string(lf, "lf.lib");
    Group b = parse_string(crlf, "crlf.lib");
    CHECK(a == b);
    CHECK(b.attr("a")->values[0] == word("1"));
    CHECK(std::get<Comment>(b.items.back()).text == "// note");
}

TEST_CASE("a UTF-8 byte-order mark at the start is the encoding: skipped, noted, places unchanged", "[liberty]") {
    const std::string text = "library (marked) {\n  a : 1 ;\n}\n";
    Group plain = parse_string(text, "plain.lib");
    Group marked = parse_string("\xEF\xBB\xBF" + text, "marked.lib");
    CHECK(marked == plain);
    CHECK(plain.notes.empty());
    REQUIRE(marked.notes.size() == 1);
    CHECK(marked.notes[0] == "marked.lib: starts with a UTF-8 byte-order mark, read as the file's encoding");
    CHECK(marked.line == 1);
    CHECK(marked.column == 1);
    CHECK(marked.attr("a")->line == 2);
    CHECK(write(marked) == write(plain));
    CHECK_THROWS_WITH(parse_string("\xEF\xBB\xBF  \n", "blank.lib"), StartsWith("blank.lib:1:1: empty file"));
    CHECK_THROWS_WITH(parse_string("library (x) {\n\xEF\xBB\xBF}\n", "inside.lib"), StartsWith("inside.lib:2:1: stray token"));
}

TEST_CASE("model equality sees every difference", "[liberty]") {
    Group m = parse_file(case_path("complex_lists.lib"));
    Group c = m.clone();
    CHECK(c == m);
    SECTION("quoted versus unquoted") {
        c.attr("capacitive_load_unit")->values[1].quoted = false;
        CHECK_FALSE(c == m);
    }
    SECTION("one value's text") {
        c.group("cell")->group("pin")->group("timing")->group("cell_rise")->attr("values")->values[1].text += "1";
        CHECK_FALSE(c == m);
    }
    SECTION("a comment added") {
        c.group("wire_load")->add_comment("/* x */");
        CHECK_FALSE(c == m);
    }
    SECTION("order of two items swapped") {
        std::swap(c.items[0], c.items[1]);
        CHECK_FALSE(c == m);
    }
    SECTION("simple versus complex") {
        c.attr("voltage_map")->complex = false;
        CHECK_FALSE(c == m);
    }
}

TEST_CASE("garbled files fail with FILE:LINE:COL", "[liberty][errors]") {
    SECTION("unclosed group: the innermost group open at end of file") {
        std::string e = error_of(case_path("bad_unclosed_group.lib"));
        CHECK_THAT(e, StartsWith(case_path("bad_unclosed_group.lib") + ":4:9: unclosed group pin (A)"));
    }
    SECTION("bad string: no closing quote on its line") {
        CHECK_THAT(error_of(case_path("bad_string.lib")),
                   StartsWith(case_path("bad_string.lib") + ":3:26: bad string"));
    }
    SECTION("stray token") {
        CHECK_THAT(error_of(case_path("bad_stray_token.lib")),
                   StartsWith(case_path("bad_stray_token.lib") + ":3:5: stray token ')'"));
    }
    SECTION("truncated file: ends inside a list") {
        CHECK_THAT(error_of(case_path("bad_truncated.lib")),
                   StartsWith(case_path("bad_truncated.lib") + ":7:1: truncated file"));
    }
    SECTION("empty file") {
        CHECK(error_of(case_path("bad_empty.lib")) == case_path("bad_empty.lib") + ":1:1: empty file");
    }
    SECTION("missing file") {
        CHECK_THAT(error_of(case_path("bad_missing.lib")),
                   StartsWith(case_path("bad_missing.lib") + ":1:1: cannot open file"));
    }
}

TEST_CASE("garbled text: each message names its place", "[liberty][errors]") {
    CHECK(error_of_text("  \n\t\n") == "t.lib:1:1: empty file");
    CHECK_THAT(error_of_text("/* only */\n// comments\n"), StartsWith("t.lib:3:1: empty file: no library group"));
    CHECK_THAT(error_of_text("library (a) {\n    a : 1;;\n}\n"), StartsWith("t.lib:2:11: stray token ';'"));
    CHECK_THAT(error_of_text("library (a) {\n}\n}\n"), StartsWith("t.lib:3:1: stray token '}'"));
    CHECK_THAT(error_of_text("library (a) {\n}\nlibrary (b) {\n}\n"), StartsWith("t.lib:3:1: stray token 'library'"));
    CHECK_THAT(error_of_text("library (a) {\n  a : \"x\" b : 2;\n}\n"), StartsWith("t.lib:2:11: missing ';' before 'b'"));
    CHECK_THAT(error_of_text("library (a) {\n  a (1) b (2);\n}\n"), StartsWith("t.lib:2:9: missing ';' before 'b'"));
    CHECK_THAT(error_of_text("library (a) {\n  a : ;\n}\n"), StartsWith("t.lib:2:7: missing value after ':'"));
    CHECK_THAT(error_of_text("library (a) {\n  a : 1 : 2;\n}\n"), StartsWith("t.lib:2:9: stray token ':'"));
    CHECK_THAT(error_of_text("library (a) {\n  a (1,, 2);\n}\n"), StartsWith("t.lib:2:8: stray token ','"));
    CHECK_THAT(error_of_text("library (a) {\n  a (1, 2,);\n}\n"), StartsWith("t.lib:2:11: stray token ')'"));
    CHECK_THAT(error_of_text("library (a) {\n  a : 1;\n  /* never closed\n}\n"), StartsWith("t.lib:3:3: truncated file: comment"));
    CHECK_THAT(error_of_text("library (a) {\n  a : \"x"), StartsWith("t.lib:2:7: bad string"));
    CHECK_THAT(error_of_text("library (a) {\n  a :"), StartsWith("t.lib:2:6: truncated file"));
    CHECK_THAT(error_of_text("library (a) {\n  pin (A) {\n  }\n"), StartsWith("t.lib:1:1: unclosed group library (a)"));
    CHECK_THAT(error_of_text("library (a) {\n  a : 1;\n  @\n}\n"), StartsWith("t.lib:3:3: stray token '@'"));
    CHECK_THAT(error_of_text("a : 1;\n"), StartsWith("t.lib:1:3: stray token ':'"));
}

TEST_CASE("gzip input is read by its magic, and a cut gzip fails", "[liberty]") {
    // The hdll kit ships .lib.gz; zlib's gzwrite makes a small one here.
    std::string text = "library (gz) {\n    area : 1.5;\n}\n";
    char tmpl[] = "/tmp/sileak_gz_XXXXXX";
    int fd = mkstemp(tmpl);
    REQUIRE(fd >= 0);
    gzFile gz = gzdopen(fd, "wb");
    REQUIRE(gz);
    REQUIRE(gzwrite(gz, text.data(), static_cast<unsigned>(text.size())) == static_cast<int>(text.size()));
    REQUIRE(gzclose(gz) == Z_OK);
    Group m = parse_file(tmpl);
    CHECK(m == parse_string(text, "plain"));
    // cut the gzip stream in half
    std::string raw;
    {
        std::ifstream in(tmpl, std::ios::binary);
        raw.assign(std::istreambuf_iterator<char>(in), {});
    }
    {
        std::ofstream out(tmpl, std::ios::binary | std::ios::trunc);
        out.write(raw.data(), static_cast<std::streamsize>(raw.size() / 2));
    }
    CHECK_THAT(error_of(tmpl), StartsWith(std::string(tmpl) + ":1:1: truncated file"));
    std::remove(tmpl);
}

TEST_CASE("two parses in two threads give the same model", "[liberty]") {
    std::string text = write(parse_file(case_path("complex_lists.lib")));
    auto job = [&text] {
        Group last;
        for (int i = 0; i < 200; ++i) last = parse_string(text, "thread");
        return last;
    };
    auto a = std::async(std::launch::async, job);
    auto b = std::async(std::launch::async, job);
    Group ga = a.get(), gb = b.get();
    CHECK(ga == gb);
    CHECK(ga == parse_string(text, "main"));
}
