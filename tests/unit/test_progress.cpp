#include <catch2/catch_test_macros.hpp>

#include <iostream>
#include <sstream>
#include <thread>
#include <vector>

#include "sim/pool.h"
#include "sim/progress.h"

using namespace sileak::sim;

namespace {

Job leakage_job() {
    Job job{"sky130_fd_sc_hd__inv_8 leakage (plain)", "* deck\n", {}};
    job.states = 2;
    job.temps = 3;
    return job;
}

JobResult result(bool ok, bool from_cache) {
    JobResult r;
    r.ok = ok;
    r.from_cache = from_cache;
    return r;
}

}  // namespace

TEST_CASE("progress: a deck's line names count, deck, states x temperatures, seconds and where it came from") {
    const Job job = leakage_job();
    CHECK(deck_line("char", job, result(true, true), 3, 12, 0.004) ==
          "sileak char: 3/12 sky130_fd_sc_hd__inv_8 leakage (plain), 2 states x 3 temperatures, 0.00 s, from cache");
    CHECK(deck_line("char", job, result(true, false), 12, 12, 6.126) ==
          "sileak char: 12/12 sky130_fd_sc_hd__inv_8 leakage (plain), 2 states x 3 temperatures, 6.13 s, simulated");
    CHECK(deck_line("char", job, result(false, false), 1, 12, 61) ==
          "sileak char: 1/12 sky130_fd_sc_hd__inv_8 leakage (plain), 2 states x 3 temperatures, 61.00 s, failed");
    Job one{"sky130_fd_sc_hd__inv_8 capacitance (plain)", "* deck\n", {}};
    one.states = 1;
    one.temps = 1;
    CHECK(deck_line("check", one, result(true, false), 1, 1, 1.5) ==
          "sileak check: 1/1 sky130_fd_sc_hd__inv_8 capacitance (plain), 1 state x 1 temperature, 1.50 s, simulated");
}

TEST_CASE("progress: the summary gives decks, from cache and wall seconds") {
    CHECK(summary_line("char", 12, 10, 35.24) == "sileak char: 12 decks, 10 from cache, 35.2 s wall");
    CHECK(summary_line("check", 1, 0, 0.06) == "sileak check: 1 deck, 0 from cache, 0.1 s wall");
    CHECK(library_line("scale", "lib_tt_150C_1v80.lib", "plain", 6, 150, 1, 2, 0.021) ==
          "sileak scale: 1/2 lib_tt_150C_1v80.lib (plain), 6 cells at 150 C, 0.02 s");
    CHECK(libraries_summary_line("scale", 1, 1, "m.json", 0.12) ==
          "sileak scale: 1 library, 1 cell of m.json, no ngspice run, 0.1 s wall");
}

TEST_CASE("progress: lines printed from eight threads at once come out whole") {
    std::ostringstream captured;
    auto* old = std::cerr.rdbuf(captured.rdbuf());
    const std::string line(300, 'x');
    std::vector<std::thread> threads;
    for (int t = 0; t < 8; ++t)
        threads.emplace_back([&] {
            for (int k = 0; k < 200; ++k) print_line(line);
        });
    for (auto& t : threads) t.join();
    std::cerr.rdbuf(old);
    std::istringstream lines(captured.str());
    std::string got;
    int n = 0;
    while (std::getline(lines, got)) {
        ++n;
        CHECK(got == line);
    }
    CHECK(n == 8 * 200);
}
