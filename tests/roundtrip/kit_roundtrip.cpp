#include <sched.h>
#include <zlib.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include "liberty/error.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;
using sileak::liberty::Comment;
using sileak::liberty::Group;

namespace {

struct Entry {
    fs::path path;
    std::string shown;   // $PDK_ROOT/...
    std::string folder;  // the kit folder it was found under, for the per-folder counts
    std::uintmax_t bytes = 0;
};

enum class Status { Proven, LeftOut, Failed, Refused };

// a kit file that is not Liberty and the place where the parser must refuse it
struct Refusal {
    std::string file;  // relative to $PDK_ROOT
    int line = 0, column = 0;
    bool found = false;
    std::string at() const { return std::to_string(line) + ":" + std::to_string(column); }
};

struct Result {
    Status status = Status::Failed;
    std::string detail;
    long groups = 0, comments = 0;
    double seconds = 0;
    int refused_line = 0, refused_column = 0;  // the parser's refusal of the file itself; 0 when none
};

std::string shown_path(const fs::path& p, const fs::path& root) {
    return "$PDK_ROOT/" + fs::relative(p, root).generic_string();
}

bool ends_with(const std::string& s, const std::string& tail) {
    return s.size() >= tail.size() && s.compare(s.size() - tail.size(), tail.size(), tail) == 0;
}

// files under dir whose name ends in one of exts, sorted
void collect(const fs::path& dir, const fs::path& root, const std::vector<std::string>& exts, std::vector<Entry>& out) {
    std::vector<Entry> found;
    for (auto it = fs::recursive_directory_iterator(dir, fs::directory_options::follow_directory_symlink);
         it != fs::recursive_directory_iterator(); ++it) {
        if (!it->is_regular_file()) continue;
        std::string name = it->path().filename().string();
        if (std::none_of(exts.begin(), exts.end(), [&](const std::string& e) { return ends_with(name, e); }))
            continue;
        found.push_back(Entry{it->path(), shown_path(it->path(), root), shown_path(dir, root), it->file_size()});
    }
    std::sort(found.begin(), found.end(), [](const Entry& a, const Entry& b) { return a.path < b.path; });
    out.insert(out.end(), found.begin(), found.end());
}

std::vector<fs::path> sorted_dirs(const fs::path& dir) {
    std::vector<fs::path> out;
    for (const auto& e : fs::directory_iterator(dir))
        if (e.is_directory()) out.push_back(e.path());
    std::sort(out.begin(), out.end());
    return out;
}

std::vector<Entry> population(const fs::path& root) {
    std::vector<Entry> files;
    for (const auto& kit : sorted_dirs(root)) {
        if (!fs::is_directory(kit / "libs.ref")) continue;
        for (const auto& lib : sorted_dirs(kit / "libs.ref"))
            if (fs::is_directory(lib / "lib")) collect(lib / "lib", root, {".lib", ".lib.gz"}, files);
    }
    // R1 names this folder, which holds its Liberty as .lib.gz outside libs.ref. Every file in it is taken
    // and its header decides.
    fs::path hdll = root / "sky130_fd_sc_hdll" / "nldm";
    if (!fs::is_directory(hdll))
        throw std::runtime_error("the sky130_fd_sc_hdll nldm folder named by R1 is missing: " + hdll.string());
    collect(hdll, root, {""}, files);
    return files;
}

// the whole text, gzip inflated
std::string read_text(const fs::path& p) {
    gzFile f = gzopen(p.c_str(), "rb");
    if (!f) throw std::runtime_error("cannot open");
    std::string text;
    char buf[1 << 16];
    int n;
    while ((n = gzread(f, buf, sizeof buf)) > 0) text.append(buf, static_cast<size_t>(n));
    int err = Z_OK;
    const char* msg = gzerror(f, &err);
    std::string why = (n < 0 || err != Z_OK) ? std::string(msg ? msg : "read error") : "";
    gzclose(f);
    if (!why.empty()) throw std::runtime_error("cannot read: " + why);
    return text;
}

struct Cursor {
    const std::string& t;
    size_t i = 0;
    int line = 1, col = 1;
    bool end() const { return i >= t.size(); }
    void step() {
        if (t[i] == '\n') {
            ++line;
            col = 1;
        } else {
            ++col;
        }
        ++i;
    }
    std::string at() const { return std::to_string(line) + ":" + std::to_string(col); }
    // blanks, continuations and comments; false at an unclosed comment
    bool skip_blank() {
        while (!end()) {
            char c = t[i];
            if (c == ' ' || c == '\t' || c == '\r' || c == '\n' || c == '\f' || c == '\v') {
                step();
            } else if (c == '\\' && (t.compare(i + 1, 1, "\n") == 0 || t.compare(i + 1, 2, "\r\n") == 0)) {
                step();  // a backslash-newline continuation, as the scanner skips it
            } else if (t.compare(i, 2, "/*") == 0) {
                size_t close = t.find("*/", i + 2);
                if (close == std::string::npos) return false;
                while (i < close + 2) step();
            } else if (t.compare(i, 2, "//") == 0) {
                while (!end() && t[i] != '\n') step();
            } else {
                return true;
            }
        }
        return true;
    }
};

bool name_start(char c) { return (c >= 'A' && c <= 'Z') || (c >= 'a' && c <= 'z') || c == '_'; }
bool name_char(char c) { return name_start(c) || (c >= '0' && c <= '9') || c == '.'; }

// the first `library (` header at the start of a line
std::string library_header_after(const std::string& t, size_t from) {
    Cursor c{t};
    while (!c.end()) {
        if (c.i >= from && (c.i == 0 || t[c.i - 1] == '\n') && t.compare(c.i, 7, "library") == 0) {
            size_t j = c.i + 7;
            while (j < t.size() && (t[j] == ' ' || t[j] == '\t')) ++j;
            if (j < t.size() && t[j] == '(') return c.at();
        }
        c.step();
    }
    return "";
}

// why the first group is not `library (...) {`, or "" when it is
std::string first_group_not_library(const std::string& t) {
    Cursor c{t};
    if (!c.skip_blank()) throw std::runtime_error("a comment is not closed before the first group");
    if (c.end()) throw std::runtime_error("no group: the file is empty or holds only comments");
    if (!name_start(t[c.i])) {
        // Stray text before a `library (` header keeps the file in the population. The parser must then
        // read it or refuse it.
        if (!library_header_after(t, c.i).empty()) return "";
        std::string where = c.at();
        std::string stray = t.substr(c.i, std::min<size_t>(20, t.find_first_of("\r\n", c.i) - c.i));
        return "text '" + stray + "' at " + where + " where the first group header was expected";
    }
    size_t b = c.i;
    while (!c.end() && name_char(t[c.i])) c.step();
    std::string name = t.substr(b, c.i - b);
    if (!c.skip_blank() || c.end()) throw std::runtime_error("end of file inside the first group header");
    if (t[c.i] != '(') return "first item '" + name + "' at " + c.at() + " is not a group header";
    while (!c.end() && t[c.i] != ')') {
        if (t[c.i] == '"') {
            c.step();
            while (!c.end() && t[c.i] != '"') {
                if (t[c.i] == '\\' && c.i + 1 < t.size()) c.step();
                c.step();
            }
        }
        if (!c.end()) c.step();
    }
    if (c.end()) throw std::runtime_error("end of file inside the first group header");
    c.step();
    if (!c.skip_blank() || c.end()) throw std::runtime_error("end of file after the first group header");
    if (t[c.i] != '{') return "first item '" + name + " (...)' is an attribute, not a group";
    if (name != "library") return "first group is '" + name + "', not library";
    return "";
}

// '{' and comments outside quoted strings, counted apart from the parser
void count_text(const std::string& t, long& braces, long& comments) {
    braces = comments = 0;
    size_t i = 0, n = t.size();
    while (i < n) {
        char c = t[i];
        if (c == '"') {
            for (++i; i < n && t[i] != '"'; ++i)
                if (t[i] == '\\') ++i;
            ++i;
        } else if (c == '/' && i + 1 < n && t[i + 1] == '*') {
            size_t close = t.find("*/", i + 2);
            ++comments;
            i = close == std::string::npos ? n : close + 2;
        } else if (c == '/' && i + 1 < n && t[i + 1] == '/') {
            ++comments;
            while (i < n && t[i] != '\n') ++i;
        } else {
            if (c == '{') ++braces;
            ++i;
        }
    }
}

void count_model(const Group& g, long& groups, long& comments) {
    ++groups;
    comments += static_cast<long>(g.before.size() + g.after.size());
    for (const auto& it : g.items) {
        if (std::get_if<Comment>(&it))
            ++comments;
        else if (auto* sub = std::get_if<std::unique_ptr<Group>>(&it))
            count_model(**sub, groups, comments);
    }
}

// the proof of one file
Result prove(const Entry& e) {
    Result r;
    auto t0 = std::chrono::steady_clock::now();
    try {
        long braces = 0, text_comments = 0;
        {
            std::string text = read_text(e.path);
            std::string why = first_group_not_library(text);
            if (!why.empty()) {
                r.status = Status::LeftOut;
                r.detail = "not Liberty: " + why;
                return r;
            }
            count_text(text, braces, text_comments);
        }
        Group m = sileak::liberty::parse_file(e.path.string());
        std::string written = sileak::liberty::write(m);
        Group back = sileak::liberty::parse_string(written, e.shown + " (as written)");
        if (!(back == m)) throw std::runtime_error("parse(write(parse(x))) differs from parse(x)");
        if (sileak::liberty::write(back) != written) throw std::runtime_error("write(parse(write(m))) differs from write(m)");
        count_model(m, r.groups, r.comments);
        if (r.groups != braces)
            throw std::runtime_error("the model holds " + std::to_string(r.groups) + " groups, the text has " +
                                     std::to_string(braces) + " '{'");
        if (r.comments != text_comments)
            throw std::runtime_error("the model holds " + std::to_string(r.comments) + " comments, the text has " +
                                     std::to_string(text_comments));
        r.status = Status::Proven;
    } catch (const sileak::liberty::ParseError& ex) {
        r.status = Status::Failed;
        r.detail = ex.what();
        // an error in the text as written back is a fault of the writer, never the file's refusal
        if (ex.source() == e.path.string()) r.refused_line = ex.line(), r.refused_column = ex.column();
    } catch (const std::exception& ex) {
        r.status = Status::Failed;
        r.detail = ex.what();
    }
    r.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    return r;
}

// the CPUs this process may run on, as nproc counts them
unsigned cpus_allowed() {
    cpu_set_t set;
    if (sched_getaffinity(0, sizeof set, &set) == 0 && CPU_COUNT(&set) > 0) return static_cast<unsigned>(CPU_COUNT(&set));
    return std::max(1u, std::thread::hardware_concurrency());
}

std::string fixed(double x, int digits) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.*f", digits, x);
    return buf;
}

// rows of FILE:LINE:COL, FILE relative to $PDK_ROOT
std::vector<Refusal> read_refusals(const std::string& path) {
    std::vector<Refusal> out;
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read the list of refusals " + path);
    std::set<std::string> seen;
    std::string line;
    for (int row = 1; std::getline(in, line); ++row) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (line.find_first_not_of(" \t") == std::string::npos || line[0] == '#') continue;
        const std::string where = path + ":" + std::to_string(row) + ": ";
        const size_t c2 = line.rfind(':');
        const size_t c1 = c2 == std::string::npos || c2 == 0 ? std::string::npos : line.rfind(':', c2 - 1);
        if (c1 == std::string::npos || c1 == 0) throw std::runtime_error(where + "not FILE:LINE:COL: " + line);
        auto number = [&](const std::string& text) {
            if (text.empty() || text.size() > 9 || text.find_first_not_of("0123456789") != std::string::npos || std::stoi(text) < 1)
                throw std::runtime_error(where + "'" + text + "' is not a line or column number: " + line);
            return std::stoi(text);
        };
        Refusal r;
        r.file = line.substr(0, c1);
        r.line = number(line.substr(c1 + 1, c2 - c1 - 1));
        r.column = number(line.substr(c2 + 1));
        if (!seen.insert(r.file).second) throw std::runtime_error(where + r.file + " is listed twice");
        out.push_back(r);
    }
    return out;
}

}  // namespace

int main(int argc, char** argv) {
#if !defined(__OPTIMIZE__)
    std::cout << "FAIL: R1 asks for the proof on an optimised build; this one was compiled without optimisation\n";
    return 1;
#endif
    const char* env = std::getenv("PDK_ROOT");
    if (!env || !*env) {
        std::cout << "FAIL: PDK_ROOT is not set: the kit round-trip proof cannot run\n";
        return 1;
    }
    fs::path root = env;
    std::vector<Entry> files;
    std::vector<Refusal> refusals;
    try {
        if (argc > 1) refusals = read_refusals(argv[1]);
        if (!fs::is_directory(root)) throw std::runtime_error("PDK_ROOT is not a folder: " + root.string());
        files = population(root);
    } catch (const std::exception& ex) {
        std::cout << "FAIL: " << ex.what() << "\n";
        return 1;
    }
    if (files.empty()) {
        std::cout << "FAIL: no file under $PDK_ROOT/*/libs.ref/*/lib or $PDK_ROOT/sky130_fd_sc_hdll/nldm\n";
        std::cout << "0 files proven, 0 left out (not Liberty), 0 refused as listed, 0 failed\n";
        return 1;
    }

    // largest first, so the two ~70 MB ccsnoise files do not end the run alone
    std::vector<size_t> order(files.size());
    for (size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return files[a].bytes > files[b].bytes; });

    unsigned nproc = cpus_allowed();
    unsigned workers = static_cast<unsigned>(std::min<size_t>(nproc, files.size()));
    std::cout << "kit round-trip proof: " << files.size() << " files, " << workers << " worker threads (nproc "
              << nproc << "), optimised build\n";

    std::vector<Result> results(files.size());
    std::atomic<size_t> next{0};
    auto t0 = std::chrono::steady_clock::now();
    std::vector<std::thread> pool;
    for (unsigned w = 0; w < workers; ++w)
        pool.emplace_back([&] {
            for (size_t k; (k = next.fetch_add(1)) < order.size();) results[order[k]] = prove(files[order[k]]);
        });
    for (auto& t : pool) t.join();
    double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();

    struct Tally {
        long proven = 0, left = 0, failed = 0, refused = 0;
    };

    // the listed files: refused exactly where listed, or failed
    std::map<std::string, Refusal*> listed;
    for (auto& f : refusals) listed[f.file] = &f;
    for (size_t i = 0; i < files.size(); ++i) {
        auto it = listed.find(files[i].shown.substr(std::string("$PDK_ROOT/").size()));
        if (it == listed.end()) continue;
        Refusal& want = *it->second;
        want.found = true;
        Result& r = results[i];
        const std::string listed_at = "listed to be refused at " + want.at() + ", ";
        if (r.refused_line == want.line && r.refused_column == want.column) {
            r.status = Status::Refused;
        } else if (r.status == Status::Proven) {
            r.status = Status::Failed;
            r.detail = listed_at + "but it parses and reads back";
        } else if (r.refused_line > 0) {
            r.status = Status::Failed;
            r.detail = listed_at + "but refused at " + std::to_string(r.refused_line) + ":" +
                       std::to_string(r.refused_column) + ": " + r.detail;
        } else {
            r.detail = listed_at + "but " + (r.status == Status::LeftOut ? "left out as " : "") + r.detail;
            r.status = Status::Failed;
        }
    }
    std::map<std::string, Tally> per_folder;
    Tally all;
    double mb = 0, busy = 0;
    for (size_t i = 0; i < files.size(); ++i) {
        const Entry& e = files[i];
        const Result& r = results[i];
        Tally& f = per_folder[e.folder];
        mb += static_cast<double>(e.bytes) / 1e6;
        busy += r.seconds;
        switch (r.status) {
        case Status::Proven:
            ++f.proven, ++all.proven;
            std::cout << "PASS " << e.shown << " (" << fixed(static_cast<double>(e.bytes) / 1e6, 2) << " MB, "
                      << r.groups << " groups, " << r.comments << " comments, " << fixed(r.seconds, 3) << " s)\n";
            break;
        case Status::LeftOut:
            ++f.left, ++all.left;
            std::cout << "LEFT OUT " << e.shown << ": " << r.detail << "\n";
            break;
        case Status::Failed:
            ++f.failed, ++all.failed;
            std::cout << "FAIL " << e.shown << ": " << r.detail << "\n";
            break;
        case Status::Refused:
            ++f.refused, ++all.refused;
            std::cout << "REFUSED " << e.shown << " as listed: " << r.detail << "\n";
            break;
        }
    }
    for (const auto& want : refusals)
        if (!want.found) {
            ++all.failed;
            std::cout << "FAIL $PDK_ROOT/" << want.file << " is listed to be refused at " << want.at()
                      << ", but the population holds no such file\n";
        }
    std::cout << "per folder:\n";
    for (const auto& [folder, t] : per_folder)
        std::cout << "  " << folder << ": " << (t.proven + t.left + t.failed + t.refused) << " files, " << t.proven
                  << " proven, " << t.left << " left out, " << t.refused << " refused as listed, " << t.failed
                  << " failed\n";
    std::cout << fixed(mb, 1) << " MB read in " << fixed(wall, 2) << " s wall, " << fixed(busy, 2)
              << " s summed over files, " << workers << " threads\n";
    std::cout << all.proven << " files proven, " << all.left << " left out (not Liberty), " << all.refused
              << " refused as listed, " << all.failed << " failed\n";
    return (all.failed == 0 && all.proven > 0) ? 0 : 1;
}
