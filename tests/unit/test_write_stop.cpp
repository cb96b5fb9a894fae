// All or nothing: a write that fails or is stopped part-way leaves the output folders exactly as they
// were. The stops are driven from write_by_rename's step hook, which sileak itself never sets: in a child
// process standing for sileak (signal handlers installed), the hook sends the child SIGTERM or SIGINT at
// the chosen step and waits until the stop has begun, so the stop lands at that step and no later. The
// signal takes the same path as one from outside (the signal thread); only its moment is fixed.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <fcntl.h>
#include <signal.h>
#include <sys/wait.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>

#include "char/run.h"
#include "libops/commands.h"
#include "scale/run.h"
#include "sim/files.h"
#include "sim/ngspice.h"

#include "support.h"

namespace fs = std::filesystem;
using namespace sileak;
using Catch::Matchers::ContainsSubstring;
using sileak::testing::case_path;
using sileak::testing::fresh;
using sim::WriteStep;

namespace {

std::string read_text(const fs::path& p) {
    std::ifstream in(p, std::ios::binary);
    std::ostringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

void write_text(const fs::path& p, const std::string& text) {
    std::ofstream o(p, std::ios::binary);
    o << text;
}

// Every entry under `dir` by its relative name: a file's bytes, or "<folder>".
std::map<std::string, std::string> snapshot(const fs::path& dir) {
    std::map<std::string, std::string> s;
    if (!fs::exists(dir)) return s;
    for (auto& e : fs::recursive_directory_iterator(dir)) {
        const std::string name = fs::relative(e.path(), dir).string();
        s[name] = e.is_directory() ? "<folder>" : read_text(e.path());
    }
    return s;
}

// Runs `body` in a child process standing for sileak; the write hook stops it with `sig` at step `at` of
// the write's first file. Returns the child's wait status; its stdout and stderr go to `log`.
int stopped_at(int sig, WriteStep at, const fs::path& log, const std::function<void()>& body) {
    const pid_t child = ::fork();
    REQUIRE(child >= 0);
    if (child == 0) {
        // never returns to Catch2
        const int fd = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd >= 0) ::dup2(fd, 1), ::dup2(fd, 2);
        sim::install_signal_handlers();
        sim::set_write_hook([sig, at](WriteStep step, size_t index) {
            if (step != at || index != 0) return;
            ::kill(::getpid(), sig);
            for (int n = 0; n < 5000 && !sim::stopping(); ++n) ::usleep(1000);
        });
        try {
            body();
        } catch (const std::exception& e) {
            std::cerr << "stopped_at: the body threw: " << e.what() << std::endl;
            ::_exit(4);
        }
        // The signal thread ends the process; a count of waits, then a status the test refuses.
        for (int n = 0; n < 1000; ++n) ::usleep(10000);
        ::_exit(3);
    }
    int st = 0;
    REQUIRE(::waitpid(child, &st, 0) == child);
    return st;
}

void stopped_by(int st, int sig, const fs::path& log) {
    INFO("the child said: " << read_text(log));
    REQUIRE(WIFSIGNALED(st));
    CHECK(WTERMSIG(st) == sig);
    CHECK_THAT(read_text(log), ContainsSubstring(sig == SIGINT ? "sileak: stopped by SIGINT" : "sileak: stopped by SIGTERM"));
}

scale::ScaleOptions scale_options(const fs::path& out, const fs::path& plot = {}) {
    scale::ScaleOptions o;
    o.dir = std::string(SILEAK_SOURCE_DIR) + "/tests/cases/model/ebufn_2";
    o.temps = {100, 150};
    o.out = out.string();
    o.plot = plot.string();
    o.command_line = "sileak scale (test_write_stop.cpp)";
    const char* root = std::getenv("PDK_ROOT");
    o.pdk_root = root ? root : "";
    return o;
}

// inv_1 of the test inverters at 25 C, through the tree's simulation cache
chr::CharOptions char_options(const fs::path& out) {
    chr::CharOptions o;
    o.cells = "inv_1";
    o.netlist = std::string(SILEAK_SOURCE_DIR) + "/tests/cases/chain/zero_load";
    o.netlist_kind = "extracted";
    o.temps = {25};
    o.out = out.string();
    o.cache = "build/simcache";
    o.command_line = "sileak char (test_write_stop.cpp)";
    return o;
}

const std::string kScaleLib = "sileak_sky130_fd_sc_hd_extracted__tt_100C_1v80.lib";
const std::string kCharLib = "sileak_sky130_fd_sc_hd_extracted__tt_025C_1v80.lib";

// An --out folder from an earlier run: a library of a name this run writes, and a file it does not.
void earlier_run(const fs::path& out, const std::string& library) {
    fs::create_directories(out);
    write_text(out / library, "earlier library, kept byte for byte\n");
    write_text(out / "notes.txt", "not written by sileak\n");
}

}  // namespace

TEST_CASE("files: a rename that fails part-way puts back the earlier file, the temporaries and the folders made") {
    const fs::path base = fresh("write-stop-rename");
    const fs::path out = base / "out";
    earlier_run(out, "b.txt");
    const auto before = snapshot(base);
    // After b.txt is in place, a folder takes c.txt's name, so c.txt's rename fails.
    struct Unhook {
        ~Unhook() { sim::set_write_hook(nullptr); }
    } unhook;
    sim::set_write_hook([&](WriteStep step, size_t index) {
        if (step == WriteStep::placed && index == 1) fs::create_directory(out / "c.txt");
    });
    try {
        sim::write_by_rename({{out / "new" / "a.txt", "a\n"}, {out / "b.txt", "b\n"}, {out / "c.txt", "c\n"}},
                             {out / "new"});
        FAIL("write_by_rename did not fail");
    } catch (const std::runtime_error& e) {
        CHECK_THAT(e.what(), ContainsSubstring("cannot rename"));
        CHECK_THAT(e.what(), ContainsSubstring("c.txt"));
    }
    fs::remove(out / "c.txt");  // the hook's folder
    CHECK(snapshot(base) == before);
}

TEST_CASE("files: a name that is a folder fails before anything is made") {
    const fs::path base = fresh("write-stop-folder-name");
    const fs::path out = base / "out";
    earlier_run(out, "a.txt");
    fs::create_directory(out / "b.txt");
    const auto before = snapshot(base);
    try {
        sim::write_by_rename({{out / "a.txt", "a\n"}, {base / "made" / "c.txt", "c\n"}, {out / "b.txt", "b\n"}},
                             {base / "made"});
        FAIL("write_by_rename did not fail");
    } catch (const std::runtime_error& e) {
        CHECK_THAT(e.what(), ContainsSubstring("b.txt: it is a folder"));
    }
    CHECK(snapshot(base) == before);
}

TEST_CASE("files: every file in place, the earlier one replaced, nothing else left") {
    const fs::path base = fresh("write-stop-done");
    const fs::path out = base / "out";
    earlier_run(out, "a.txt");
    sim::write_by_rename({{out / "a.txt", "new a\n"}, {base / "more" / "deeper" / "b.txt", "b\n"}}, {base / "more" / "deeper"});
    auto after = snapshot(base);
    CHECK(after == std::map<std::string, std::string>{{"out", "<folder>"},
                                                      {"out/a.txt", "new a\n"},
                                                      {"out/notes.txt", "not written by sileak\n"},
                                                      {"more", "<folder>"},
                                                      {"more/deeper", "<folder>"},
                                                      {"more/deeper/b.txt", "b\n"}});
}

TEST_CASE("stop: scale stopped by SIGTERM at its first temporary file leaves --out as it was") {
    const fs::path base = fresh("write-stop-scale-temporary"), log = fresh("write-stop-scale-temporary-log") + "/log";
    earlier_run(base / "out", kScaleLib);
    const auto before = snapshot(base);
    const int st = stopped_at(SIGTERM, WriteStep::temporary, log, [&] { scale::run_scale(scale_options(base / "out")); });
    stopped_by(st, SIGTERM, log);
    CHECK(snapshot(base) == before);
}

TEST_CASE("stop: scale stopped by SIGTERM at its first finished library leaves --out as it was") {
    const fs::path base = fresh("write-stop-scale-placed"), log = fresh("write-stop-scale-placed-log") + "/log";
    earlier_run(base / "out", kScaleLib);
    const auto before = snapshot(base);
    const int st = stopped_at(SIGTERM, WriteStep::placed, log, [&] { scale::run_scale(scale_options(base / "out")); });
    stopped_by(st, SIGTERM, log);
    CHECK(snapshot(base) == before);
}

TEST_CASE("stop: scale stopped by SIGINT at its first finished library makes neither --out nor --plot") {
    const fs::path base = fresh("write-stop-scale-int"), log = fresh("write-stop-scale-int-log") + "/log";
    const int st = stopped_at(SIGINT, WriteStep::placed, log,
                              [&] { scale::run_scale(scale_options(base / "new" / "out", base / "new" / "plot")); });
    stopped_by(st, SIGINT, log);
    CHECK(fs::is_empty(base));
}

TEST_CASE("stop: char stopped by SIGTERM at its first temporary file leaves --out as it was") {
    const fs::path base = fresh("write-stop-char-temporary"), log = fresh("write-stop-char-temporary-log") + "/log";
    earlier_run(base / "out", kCharLib);
    const auto before = snapshot(base);
    const int st = stopped_at(SIGTERM, WriteStep::temporary, log, [&] { chr::run_char(char_options(base / "out")); });
    stopped_by(st, SIGTERM, log);
    CHECK(snapshot(base) == before);
}

TEST_CASE("stop: char stopped by SIGTERM at its first finished library leaves --out as it was") {
    const fs::path base = fresh("write-stop-char-placed"), log = fresh("write-stop-char-placed-log") + "/log";
    earlier_run(base / "out", kCharLib);
    const auto before = snapshot(base);
    const int st = stopped_at(SIGTERM, WriteStep::placed, log, [&] { chr::run_char(char_options(base / "out")); });
    stopped_by(st, SIGTERM, log);
    CHECK(snapshot(base) == before);
}

TEST_CASE("stop: char stopped by SIGINT at its first finished library makes no --out") {
    const fs::path base = fresh("write-stop-char-int"), log = fresh("write-stop-char-int-log") + "/log";
    const int st = stopped_at(SIGINT, WriteStep::placed, log, [&] { chr::run_char(char_options(base / "new" / "out")); });
    stopped_by(st, SIGINT, log);
    CHECK(fs::is_empty(base));
}

TEST_CASE("stop: merge stopped by SIGTERM at its first finished file leaves -o's folder as it was") {
    const fs::path base = fresh("write-stop-merge"), log = fresh("write-stop-merge-log") + "/log";
    earlier_run(base, "hot.lib");
    const auto before = snapshot(base);
    libops::MergeOptions o;
    o.inputs = {case_path("merge_cold.lib"), case_path("merge_hot_a.lib"), case_path("merge_warm.lib"),
                case_path("merge_hot_b.lib")};
    o.out = (base / "hot.lib").string();
    const int st = stopped_at(SIGTERM, WriteStep::placed, log, [&] { libops::merge_command(o, std::cout, std::cerr); });
    stopped_by(st, SIGTERM, log);
    CHECK(snapshot(base) == before);
}

TEST_CASE("stop: subset stopped by SIGINT at its temporary file leaves -o's folder as it was") {
    const fs::path base = fresh("write-stop-subset"), log = fresh("write-stop-subset-log") + "/log";
    earlier_run(base, "s.lib");
    const auto before = snapshot(base);
    libops::SubsetOptions o{case_path("merge_hot_a.lib"), "inv_1", (base / "s.lib").string()};
    const int st = stopped_at(SIGINT, WriteStep::temporary, log, [&] { libops::subset_command(o, std::cout, std::cerr); });
    stopped_by(st, SIGINT, log);
    CHECK(snapshot(base) == before);
}
