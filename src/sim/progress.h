#pragma once
#include <cstddef>
#include <functional>
#include <string>

#include "sim/pool.h"

namespace sileak::sim {

// "sileak char: 3/12 sky130_fd_sc_hd__inv_8 leakage (plain), 2 states x 3 temperatures, 4.21 s, simulated";
// the last word is "from cache", "simulated" or "failed"
std::string deck_line(const std::string& command, const Job& job, const JobResult& result, size_t done, size_t total,
                      double seconds);

// "sileak char: 12 decks, 10 from cache, 35.2 s wall"
std::string summary_line(const std::string& command, size_t decks, size_t from_cache, double seconds);

// "sileak scale: 1/2 NAME.lib (plain), 6 cells at 150 C, 0.02 s"
std::string library_line(const std::string& command, const std::string& library, const std::string& netlist_kind,
                         size_t cells, double temp, size_t done, size_t total, double seconds);

// "sileak scale: 2 libraries, 6 cells of FILE, no ngspice run, 0.1 s wall"
std::string libraries_summary_line(const std::string& command, size_t libraries, size_t cells, const std::string& source,
                                   double seconds);

// One whole line on stderr in a single write, so that lines of several threads never mix.
void print_line(const std::string& line);

// a PoolOptions::finished that prints each deck's line
std::function<void(const Job&, const JobResult&, size_t, size_t, double)> deck_printer(const std::string& command);

}  // namespace sileak::sim
