// The job pool: which of ngspice's stderr fails a run, the caller's judge on cached and fresh results,
// run folders of its own per run, and failure messages in whole lines that name the kept folder.
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <iterator>
#include <set>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include "sim/cache.h"
#include "sim/hash.h"
#include "sim/pool.h"

#include "support.h"

namespace fs = std::filesystem;
using namespace sileak::sim;
using Catch::Matchers::ContainsSubstring;

namespace {

using sileak::testing::fresh;

// A resistor divider with one op: ngspice runs it in well under a second.
std::string divider(int r2_ohm) {
    return "* divider for the pool tests\n"
           "v1 a 0 1.8\n"
           "r1 a b 1k\n"
           "r2 b 0 " + std::to_string(r2_ohm) + "\n"
           ".control\n"
           "op\n"
           "print v(b) i(v1)\n"
           ".endc\n"
           ".end\n";
}

// A stand-in for ngspice: a shell script with the given body (it is called as `PROGRAM -b deck.sp`).
std::string fake_ngspice(const std::string& folder, const std::string& body) {
    fs::path p = fs::path(folder) / "fake-ngspice.sh";
    std::ofstream(p) << "#!/bin/sh\n" << body;
    fs::permissions(p, fs::perms::owner_all, fs::perm_options::add);
    return p.string();
}

const std::string version = "ngspice-45";

// Runs the jobs as char does: in a RunRoot of their own under `parent`, gone when this returns.
std::vector<JobResult> run_in(const std::string& parent, const std::vector<Job>& jobs, PoolOptions o,
                              const Cache& cache) {
    fs::create_directories(parent);
    RunRoot root(parent);
    o.run_root = root.path();
    return run_jobs(jobs, o, cache, version);
}

bool empty_folder(const std::string& p) { return fs::is_directory(p) && fs::is_empty(p); }

}  // namespace

TEST_CASE("pool: gmin and source stepping notes on stderr do not fail a run") {
    CHECK(stderr_failures("").empty());
    CHECK(stderr_failures("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n").empty());
    CHECK(stderr_failures("Note: Starting source stepping\nNote: Source stepping completed\n").empty());
}

TEST_CASE("pool: any other stderr line fails - before or after the notes") {
    const std::string notes = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n";
    const std::string bad = "Warning: singular matrix:  check node x1.a_109_47#\n";
    CHECK(stderr_failures(notes + bad) == bad);
    CHECK(stderr_failures(bad + notes) == bad);
    CHECK_FALSE(stderr_failures("Note: Starting dynamic gmin stepping failed\n").empty());
    CHECK_FALSE(stderr_failures("Error: gmin stepping failed\n").empty());
    CHECK_FALSE(stderr_failures("Note: something else\n").empty());
}

TEST_CASE("pool: first_lines keeps whole lines up to the count - then names the rest and the file") {
    std::string twelve, thirteen;
    for (int i = 1; i <= 12; ++i) twelve += "line " + std::to_string(i) + "\n";
    thirteen = twelve + "line 13\n";
    CHECK(first_lines(twelve, "F/stderr.txt").find("more lines") == std::string::npos);
    const std::string t = first_lines(thirteen, "F/stderr.txt");
    CHECK_THAT(t, ContainsSubstring("line 12\n    (1 more lines in F/stderr.txt)"));
    CHECK(t.find("line 13") == std::string::npos);
    const std::string long_line(500, 'x');
    CHECK_THAT(first_lines(long_line + "\n", "F"), ContainsSubstring(long_line));
    CHECK(first_lines("", "F").empty());
}

TEST_CASE("pool: a good run is cached; the run folder is removed at the end") {
    const std::string base = fresh("pool-good");
    Cache cache(base + "/cache");
    std::vector<Job> jobs = {{"divider 2k", divider(2000), {}}, {"divider 1k", divider(1000), {}}};
    auto res = run_in(base + "/tmp", jobs, PoolOptions{}, cache);
    REQUIRE(res.size() == 2);
    for (auto& r : res) {
        CHECK(r.ok);
        CHECK(r.error.empty());
        CHECK(r.runs == 1);
        CHECK(r.kept.empty());
        CHECK(cache.lookup(r.key, version).hit());
    }
    CHECK_THAT(res[0].out, ContainsSubstring("v(b) = 1.200000e+00"));
    CHECK(empty_folder(base + "/tmp"));
    auto again = run_in(base + "/tmp", jobs, PoolOptions{}, cache);
    CHECK(again[0].from_cache);
    CHECK(again[0].runs == 0);
    CHECK(again[0].out == res[0].out);
    CHECK(empty_folder(base + "/tmp"));
}

TEST_CASE("pool: each finished deck is reported once, counted 1 to N in turn, never two reports at once") {
    const std::string base = fresh("pool-finished");
    Cache cache(base + "/cache");
    std::vector<Job> jobs;
    for (int r2 : {1000, 2000, 3000, 4000, 5000, 6000}) jobs.push_back({"divider " + std::to_string(r2), divider(r2), {}});
    jobs[4].judge = [](const std::string&) { return std::string("refused"); };
    struct Report {
        std::string name;
        size_t done, total;
        bool ok, from_cache;
        double seconds;
    };
    std::vector<Report> reports;
    std::atomic<int> inside{0};
    std::atomic<bool> overlapped{false};
    PoolOptions o;
    o.workers = 3;
    o.finished = [&](const Job& job, const JobResult& r, size_t done, size_t total, double seconds) {
        if (++inside > 1) overlapped = true;
        reports.push_back({job.name, done, total, r.ok, r.from_cache, seconds});
        std::this_thread::sleep_for(std::chrono::milliseconds(20));
        --inside;
    };
    for (int pass = 0; pass < 2; ++pass) {
        reports.clear();
        auto res = run_in(base + "/tmp", jobs, o, cache);
        CHECK_FALSE(overlapped);
        REQUIRE(reports.size() == jobs.size());
        std::set<std::string> names;
        for (size_t k = 0; k < reports.size(); ++k) {
            CHECK(reports[k].done == k + 1);
            CHECK(reports[k].total == jobs.size());
            CHECK(reports[k].seconds >= 0);
            names.insert(reports[k].name);
            const bool refused = reports[k].name == "divider 5000";
            CHECK(reports[k].ok == !refused);
            // the refused deck is never cached, so it runs on each pass
            CHECK(reports[k].from_cache == (pass == 1 && !refused));
        }
        CHECK(names.size() == jobs.size());
        CHECK_FALSE(res[4].ok);
    }
}

TEST_CASE("pool: a cache hit the judge refuses is deleted and the deck runs exactly once more") {
    const std::string base = fresh("pool-judge-hit");
    Cache cache(base + "/cache");
    const std::string deck = divider(2000);
    const std::string key = sha256_hex(deck);
    cache.store({key, version, "v(b) = 9.9e+00\n"});  // whole, but not what this deck gives
    std::atomic<int> judged{0};
    Job job{"divider", deck, [&](const std::string& out) -> std::string {
                ++judged;
                return out.find("v(b) = 1.200000e+00") == std::string::npos ? "v(b) is not 1.2 V" : "";
            }};
    auto r = run_in(base + "/tmp", {job}, PoolOptions{}, cache).at(0);
    CHECK(r.ok);
    CHECK_FALSE(r.from_cache);
    CHECK(r.runs == 1);
    CHECK(judged == 2);
    CHECK(r.cache_note == "cache entry " + cache.path_for(key) +
                              " rejected: v(b) is not 1.2 V; deleted, deck runs again");
    auto now = cache.lookup(key, version);
    REQUIRE(now.hit());
    CHECK(now.entry.out == r.out);
    CHECK(empty_folder(base + "/tmp"));
}

TEST_CASE("pool: a judge refusing both the hit and the fresh run fails the job after one run") {
    const std::string base = fresh("pool-judge-both");
    Cache cache(base + "/cache");
    const std::string deck = divider(2000);
    cache.store({sha256_hex(deck), version, "anything\n"});
    Job job{"divider", deck, [](const std::string&) { return std::string("KCL off by 5 pA"); }};
    auto r = run_in(base + "/tmp", {job}, PoolOptions{}, cache).at(0);
    CHECK_FALSE(r.ok);
    CHECK(r.runs == 1);
    CHECK_THAT(r.cache_note, ContainsSubstring("rejected: KCL off by 5 pA"));
    CHECK_THAT(r.error, ContainsSubstring("divider: KCL off by 5 pA"));
    CHECK(cache.lookup(sha256_hex(deck), version).status == CacheLookup::Status::miss);
    CHECK(fs::exists(fs::path(r.kept) / "deck.sp"));
}

TEST_CASE("pool: a fresh run the judge refuses is not cached; the job fails naming its kept folder") {
    const std::string base = fresh("pool-judge-fresh");
    Cache cache(base + "/cache");
    Job job{"nand3_1 leakage (plain)", divider(2000),
            [](const std::string&) { return std::string("state 101 at 125 C: gmin share 3 %"); }};
    auto r = run_in(base + "/tmp", {job}, PoolOptions{}, cache).at(0);
    CHECK_FALSE(r.ok);
    CHECK(r.runs == 1);
    CHECK_THAT(r.out, ContainsSubstring("v(b) = 1.200000e+00"));  // kept for the caller's report
    CHECK_THAT(r.error, ContainsSubstring("nand3_1 leakage (plain): state 101 at 125 C: gmin share 3 %"));
    CHECK_THAT(r.error, ContainsSubstring("kept in " + r.kept));
    CHECK(cache.lookup(r.key, version).status == CacheLookup::Status::miss);
    REQUIRE_FALSE(r.kept.empty());
    CHECK(fs::path(r.kept).filename() == "failed-nand3_1_leakage__plain_");
    for (auto* f : {"deck.sp", "stdout.txt", "stderr.txt", ".spiceinit"}) CHECK(fs::exists(fs::path(r.kept) / f));
    // only the failed deck's folder is left of the run root
    const fs::path root = fs::path(r.kept).parent_path();
    CHECK(std::distance(fs::directory_iterator(root), fs::directory_iterator()) == 1);
}

TEST_CASE("pool: two failed decks of one name get two kept folders") {
    const std::string base = fresh("pool-two-failed");
    auto refuse = [](const std::string&) { return std::string("refused"); };
    std::vector<Job> jobs = {{"inv/8", divider(2000), refuse}, {"inv 8", divider(1000), refuse}};
    auto res = run_in(base + "/tmp", jobs, PoolOptions{}, Cache());
    REQUIRE_FALSE(res[0].kept.empty());
    REQUIRE_FALSE(res[1].kept.empty());
    CHECK(res[0].kept != res[1].kept);
    CHECK(fs::exists(fs::path(res[0].kept) / "deck.sp"));
    CHECK(fs::exists(fs::path(res[1].kept) / "deck.sp"));
}

TEST_CASE("pool: two run_jobs at once on the same decks and cache both succeed") {
    const std::string base = fresh("pool-two-runs");
    Cache cache(base + "/cache");
    std::vector<Job> jobs;
    for (int r2 : {1000, 2000, 3000, 4000}) jobs.push_back({"divider " + std::to_string(r2), divider(r2), {}});
    std::vector<JobResult> a, b;
    std::thread ta([&] { a = run_in(base + "/tmp", jobs, PoolOptions{}, cache); });
    std::thread tb([&] { b = run_in(base + "/tmp", jobs, PoolOptions{}, cache); });
    ta.join();
    tb.join();
    REQUIRE(a.size() == jobs.size());
    REQUIRE(b.size() == jobs.size());
    for (size_t i = 0; i < jobs.size(); ++i) {
        CHECK(a[i].ok);
        CHECK(b[i].ok);
        CHECK(a[i].out == b[i].out);
        CHECK(a[i].cache_note.empty());
        CHECK(b[i].cache_note.empty());
        CHECK(cache.lookup(a[i].key, version).hit());
    }
    CHECK(empty_folder(base + "/tmp"));
}

TEST_CASE("pool: a cache entry with an altered stdout is rejected in run_jobs and the deck runs") {
    const std::string base = fresh("pool-sha");
    Cache cache(base + "/cache");
    const std::string deck = divider(2000);
    const std::string key = sha256_hex(deck);
    cache.store({key, version, "v(b) = 1.200000e+00\n"});
    {
        std::ifstream in(cache.path_for(key));
        std::stringstream ss;
        ss << in.rdbuf();
        std::string t = ss.str();
        t.replace(t.find("1.200000e+00"), 12, "1.300000e+00");
        in.close();
        std::ofstream(cache.path_for(key)) << t;
    }
    auto r = run_in(base + "/tmp", {{"divider", deck, {}}}, PoolOptions{}, cache).at(0);
    CHECK(r.ok);
    CHECK(r.runs == 1);
    CHECK(r.cache_note == "cache entry " + cache.path_for(key) +
                              " rejected: stdout SHA-256 mismatch; deleted, deck runs again");
    CHECK(cache.lookup(key, version).hit());
}

TEST_CASE("pool: stderr of 30 lines - one over 400 characters - is reported in whole lines with the rest named") {
    const std::string base = fresh("pool-long-stderr");
    const std::string long_line = "Error: " + std::string(450, 'n') + " end of the long line";
    std::string body = "echo 'Circuit: fake'\necho '" + long_line + "' >&2\n";
    for (int i = 2; i <= 30; ++i) body += "echo 'stderr line " + std::to_string(i) + "' >&2\n";
    body += "exit 1\n";
    PoolOptions o;
    o.ngspice = fake_ngspice(base, body);
    auto r = run_in(base + "/tmp", {{"inv_8 leakage (plain)", divider(2000), {}}}, o, Cache()).at(0);
    CHECK_FALSE(r.ok);
    CHECK(r.runs == 1);  // an exit status is not retried
    CHECK_THAT(r.error, ContainsSubstring("inv_8 leakage (plain): ngspice exit status 1"));
    CHECK_THAT(r.error, ContainsSubstring("\n    " + long_line + "\n"));
    CHECK_THAT(r.error, ContainsSubstring("\n    stderr line 12\n"));
    CHECK(r.error.find("stderr line 13") == std::string::npos);
    CHECK_THAT(r.error, ContainsSubstring("(18 more lines in " + r.kept + "/stderr.txt)"));
    CHECK_THAT(r.error, ContainsSubstring("kept in " + r.kept));
    CHECK(fs::exists(fs::path(r.kept) / "stderr.txt"));
}

TEST_CASE("pool: stderr of exactly 12 lines has no tail") {
    const std::string base = fresh("pool-12-lines");
    std::string body;
    for (int i = 1; i <= 12; ++i) body += "echo 'stderr line " + std::to_string(i) + "' >&2\n";
    body += "exit 2\n";
    PoolOptions o;
    o.ngspice = fake_ngspice(base, body);
    auto r = run_in(base + "/tmp", {{"d", divider(2000), {}}}, o, Cache()).at(0);
    CHECK_FALSE(r.ok);
    CHECK_THAT(r.error, ContainsSubstring("stderr line 12"));
    CHECK(r.error.find("more lines") == std::string::npos);
}

TEST_CASE("pool: an error on stdout only is reported from that line") {
    const std::string base = fresh("pool-stdout-error");
    PoolOptions o;
    o.ngspice = fake_ngspice(base, "echo 'Circuit: x'\necho 'Error: unknown subckt: x1 a b inv'\nexit 1\n");
    auto r = run_in(base + "/tmp", {{"d", divider(2000), {}}}, o, Cache()).at(0);
    CHECK_FALSE(r.ok);
    CHECK_THAT(r.error, ContainsSubstring("; stdout:\n    Error: unknown subckt: x1 a b inv"));
    CHECK(r.error.find("Circuit: x") == std::string::npos);
}

TEST_CASE("pool: only a run killed by a signal runs again - as many times as retries says") {
    const std::string base = fresh("pool-retries");
    PoolOptions o;
    o.ngspice = fake_ngspice(base, "kill -9 $$\n");
    o.retries = 1;
    auto r = run_in(base + "/tmp", {{"d", divider(2000), {}}}, o, Cache()).at(0);
    CHECK_FALSE(r.ok);
    CHECK(r.runs == 2);
    CHECK_THAT(r.error, ContainsSubstring("ngspice killed by signal 9 (2 runs)"));
    o.retries = 0;
    CHECK(run_in(base + "/tmp", {{"d", divider(2000), {}}}, o, Cache()).at(0).runs == 1);
    o.retries = 2;
    CHECK(run_in(base + "/tmp", {{"d", divider(2000), {}}}, o, Cache()).at(0).runs == 3);
}

TEST_CASE("pool: an ngspice that cannot start fails the job") {
    const std::string base = fresh("pool-no-ngspice");
    PoolOptions o;
    o.ngspice = base + "/no-such-ngspice";
    auto r = run_in(base + "/tmp", {{"d", divider(2000), {}}}, o, Cache()).at(0);
    CHECK_FALSE(r.ok);
    CHECK_THAT(r.error, ContainsSubstring("cannot start"));
    CHECK(r.runs == 1);
}

TEST_CASE("pool: a cache that cannot store leaves a usable result with a warning") {
    const std::string base = fresh("pool-store-fails");
    std::ofstream(base + "/file") << "a regular file\n";
    Cache cache(base + "/file/cache");
    auto r = run_in(base + "/tmp", {{"divider", divider(2000), {}}}, PoolOptions{}, cache).at(0);
    CHECK(r.ok);
    CHECK_THAT(r.warning, ContainsSubstring("divider: result used but not cached"));
    CHECK_THAT(r.warning, ContainsSubstring(base + "/file/cache"));
}

TEST_CASE("pool: a judge that throws fails its job only") {
    const std::string base = fresh("pool-judge-throws");
    std::vector<Job> jobs = {
        {"bad", divider(2000), [](const std::string&) -> std::string { throw std::runtime_error("no v(b)"); }},
        {"good", divider(1000), {}}};
    auto res = run_in(base + "/tmp", jobs, PoolOptions{}, Cache());
    CHECK_FALSE(res[0].ok);
    CHECK(res[0].error == "bad: no v(b)");
    CHECK(res[1].ok);
}

TEST_CASE("pool: a run root in a folder that cannot hold one fails naming the folder") {
    const std::string base = fresh("pool-no-tmp");
    std::ofstream(base + "/file") << "a regular file\n";
    try {
        RunRoot root(base + "/file");
        FAIL("a run root was made in a regular file: " << root.path());
    } catch (const std::runtime_error& x) {
        CHECK_THAT(x.what(), ContainsSubstring(base + "/file"));
    }
}

TEST_CASE("pool: a run root is named sileak-run.XXXXXX - holds one folder a worker - and is removed whole") {
    const std::string base = fresh("pool-root");
    std::string path;
    {
        RunRoot root(base);
        path = root.path();
        CHECK(fs::path(path).filename().string().rfind("sileak-run.", 0) == 0);
        CHECK(fs::path(path).is_absolute());
        CHECK(worker_folder(path, 1) == (fs::path(path) / "w1").string());
        fs::create_directories(worker_folder(path, 0));
        std::ofstream(worker_folder(path, 0) + "/deck.sp") << "* deck\n";
    }
    CHECK_FALSE(fs::exists(path));
    CHECK(empty_folder(base));
}

TEST_CASE("pool: without a run root run_jobs holds its own and removes it") {
    const std::string base = fresh("pool-own-root");
    setenv("TMPDIR", base.c_str(), 1);
    auto r = run_jobs({{"divider", divider(2000), {}}}, PoolOptions{}, Cache(), version).at(0);
    unsetenv("TMPDIR");
    CHECK(r.ok);
    CHECK(empty_folder(base));
}

TEST_CASE("pool: a failed dynamic gmin stepping passes only when the next aid completes") {
    const std::string failed = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n";
    // nor4_2 at -40 C (plain) wrote this: dynamic gmin stepping gave up, true gmin stepping completed
    CHECK(stderr_failures(failed + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n").empty());
    // rescued by source stepping it still fails: ngspice 45 leaves that gmin on every node for later ops
    CHECK_FALSE(stderr_failures(failed + "Note: Starting source stepping\nNote: Source stepping completed\n").empty());
    // alone, or followed by another failure, it fails
    CHECK(stderr_failures(failed) == "Warning: Dynamic gmin stepping failed\n");
    CHECK_FALSE(stderr_failures(failed + "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n").empty());
    CHECK_FALSE(stderr_failures(failed + "Note: Starting true gmin stepping\n").empty());
    // a completion of another op, after an unrelated line, does not excuse it
    CHECK_FALSE(stderr_failures(failed + "Error: something else\nNote: True gmin stepping completed\n").empty());
}

