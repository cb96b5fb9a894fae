/* the C skeleton compiled as C++, with buffer offsets for values: its stacks hold plain values, so a
   shift is two stores (callgrind over the kit's tt_025C_1v80 library: 333 M instructions, 366 M with
   lalr1.cc) */
%require "3.6"
%define api.pure full
%define api.prefix {sileak_liberty_}
%define api.token.prefix {TOK_}
%define api.value.type {sileak::liberty::Tok}
%define api.location.type {sileak::liberty::Span}
%define parse.error custom
%locations
%param {yyscan_t yyscanner} {sileak::liberty::Driver& drv}

%code requires {
#include <string>
#include <vector>
#include "liberty/driver.h"
typedef void* yyscan_t;
}

%code provides {
int sileak_liberty_lex(SILEAK_LIBERTY_STYPE* yylval, SILEAK_LIBERTY_LTYPE* yylloc, yyscan_t yyscanner,
                       sileak::liberty::Driver& drv);
void sileak_liberty_error(SILEAK_LIBERTY_LTYPE* loc, yyscan_t yyscanner, sileak::liberty::Driver& drv,
                          const char* msg);
}

%code {
#include <cstring>
#include <memory>

// bison's default, for offsets
#define YYLLOC_DEFAULT(Current, Rhs, N)                                 \
    do {                                                                \
        if (N) {                                                        \
            (Current).begin = YYRHSLOC(Rhs, 1).begin;                   \
            (Current).end = YYRHSLOC(Rhs, N).end;                       \
        } else {                                                        \
            (Current).begin = (Current).end = YYRHSLOC(Rhs, 0).end;     \
        }                                                               \
    } while (0)

namespace {

// compiled as C++, the C skeleton cannot move its stacks and stops at YYINITDEPTH (200) entries, so
// yyoverflow doubles each one into storage the Driver owns
template <class T>
void grow_stack(std::unique_ptr<char[]>& store, T** stack, long used, long size) {
    std::unique_ptr<char[]> bigger(new char[static_cast<size_t>(size) * sizeof(T)]);
    std::memcpy(bigger.get(), *stack, static_cast<size_t>(used) * sizeof(T));
    store = std::move(bigger);
    *stack = reinterpret_cast<T*>(store.get());
}

}  // namespace

#define yyoverflow(msg, ss, ss_bytes, vs, vs_bytes, ls, ls_bytes, size)  \
    do {                                                                 \
        long used_ = static_cast<long>((ss_bytes) / sizeof(**(ss)));     \
        *(size) *= 2;                                                    \
        grow_stack(drv.parser_stacks[0], ss, used_, *(size));            \
        grow_stack(drv.parser_stacks[1], vs, used_, *(size));            \
        grow_stack(drv.parser_stacks[2], ls, used_, *(size));            \
    } while (0)

#define yylex sileak_liberty_lex
}

%token END 0 "end of file"
%token LPAREN "(" RPAREN ")" LBRACE "{" RBRACE "}" COLON ":" SEMI ";" COMMA ","
%token NAME "name"
%token VALUE "value"

%%

file:
    head "{" { drv.open_group($1, @1, @2); } items "}" { drv.close_group(@5); } "end of file"
    ;

/* items built in this rule */
items:
    %empty
  | items NAME ":" VALUE { drv.add_simple($2, $4, sileak::liberty::Span{@2.begin, @4.end}); }
  | items NAME ":" VALUE ";" { drv.add_simple($2, $4, sileak::liberty::Span{@2.begin, @5.end}); }
  | items head { drv.add_complex($2, @2); }
  | items head ";" { drv.add_complex($2, sileak::liberty::Span{@2.begin, @3.end}); }
  | items head "{" { drv.open_group($2, @2, @3); } items "}" { drv.close_group(@6); }
  ;

/* the name, values in drv.args */
head:
    NAME "(" list ")" { $$ = $1; }
  ;

list:
    %empty { drv.args.clear(); }
  | values
  ;

values:
    VALUE { drv.args.clear(); drv.add_arg($1); }
  | values "," VALUE { drv.add_arg($3); }
  ;

%%

namespace {

// lookahead as messages show it
std::string describe(yysymbol_kind_t kind, const sileak::liberty::Driver& drv) {
    switch (kind) {
    case YYSYMBOL_NAME:
        return "'" + drv.text(*drv.lookahead) + "'";
    case YYSYMBOL_VALUE: {
        std::string v = drv.text(*drv.lookahead);
        std::string t = v.size() > 40 ? v.substr(0, 40) + "..." : v;
        return drv.lookahead->quoted ? "\"" + t + "\"" : "'" + t + "'";
    }
    default:
        return std::string("'") + yysymbol_name(kind) + "'";
    }
}

}  // namespace

static int yyreport_syntax_error(const yypcontext_t* ctx, yyscan_t, sileak::liberty::Driver& drv) {
    using sileak::liberty::Driver;
    using sileak::liberty::Group;
    yysymbol_kind_t la = yypcontext_token(ctx);
    yysymbol_kind_t expected[YYNTOKENS];
    int n = yypcontext_expected_tokens(ctx, expected, YYNTOKENS);
    bool wants_close = false;
    std::string want;
    for (int i = 0; i < n; ++i) {
        if (expected[i] == YYSYMBOL_RBRACE) wants_close = true;
        want += (i ? (i + 1 == n ? " or " : ", ") : "") + std::string(yysymbol_name(expected[i]));
    }
    const long at = yypcontext_location(ctx)->begin;
    if (la == YYSYMBOL_YYEOF) {
        if (!drv.have_root) drv.fail(at, "empty file: no library group (only comments)");
        if (wants_close && !drv.open.empty()) {
            const Group& g = *drv.open.back();
            std::string name = g.type + " (" + (g.args.empty() ? "" : g.args[0].text) + ")";
            Driver::LineCol eof = drv.line_col(at);
            drv.fail(drv.open_at.back(), "unclosed group " + name + ": end of file at " + std::to_string(eof.line) +
                                             ":" + std::to_string(eof.col) + " before its '}'");
        }
        drv.fail(at, "truncated file: end of file where " + want + " was expected");
    }
    drv.fail(at, "stray token " + describe(la, drv) + (n ? " (expected " + want + ")" : ""));
}

void sileak_liberty_error(SILEAK_LIBERTY_LTYPE* loc, yyscan_t, sileak::liberty::Driver& drv, const char* msg) {
    drv.fail(loc->begin, msg);
}
