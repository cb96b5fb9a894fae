#include "sim/progress.h"

#include <cstdio>
#include <iostream>
#include <mutex>

namespace sileak::sim {

namespace {

std::string count(size_t n, const char* one, const char* many) { return std::to_string(n) + " " + (n == 1 ? one : many); }

std::string fixed(double x, int digits) {
    char b[64];
    std::snprintf(b, sizeof b, "%.*f", digits, x);
    return b;
}

}  // namespace

std::string deck_line(const std::string& command, const Job& job, const JobResult& result, size_t done, size_t total,
                      double seconds) {
    std::string line = "sileak " + command + ": " + std::to_string(done) + "/" + std::to_string(total) + " " + job.name;
    if (job.states > 0 || job.temps > 0)
        line += ", " + count(job.states, "state", "states") + " x " + count(job.temps, "temperature", "temperatures");
    line += ", " + fixed(seconds, 2) + " s, ";
    line += !result.ok ? "failed" : result.from_cache ? "from cache" : "simulated";
    return line;
}

std::string summary_line(const std::string& command, size_t decks, size_t from_cache, double seconds) {
    return "sileak " + command + ": " + count(decks, "deck", "decks") + ", " + std::to_string(from_cache) +
           " from cache, " + fixed(seconds, 1) + " s wall";
}

std::string library_line(const std::string& command, const std::string& library, const std::string& netlist_kind,
                         size_t cells, double temp, size_t done, size_t total, double seconds) {
    char at[32];
    std::snprintf(at, sizeof at, "%g", temp);
    return "sileak " + command + ": " + std::to_string(done) + "/" + std::to_string(total) + " " + library + " (" +
           netlist_kind + "), " + count(cells, "cell", "cells") + " at " + at + " C, " + fixed(seconds, 2) + " s";
}

std::string libraries_summary_line(const std::string& command, size_t libraries, size_t cells, const std::string& source,
                                   double seconds) {
    return "sileak " + command + ": " + count(libraries, "library", "libraries") + ", " + count(cells, "cell", "cells") +
           " of " + source + ", no ngspice run, " + fixed(seconds, 1) + " s wall";
}

void print_line(const std::string& line) {
    static std::mutex mutex;
    const std::string whole = line + "\n";
    std::lock_guard<std::mutex> lock(mutex);
    std::cerr.write(whole.data(), static_cast<std::streamsize>(whole.size()));
    std::cerr.flush();
}

std::function<void(const Job&, const JobResult&, size_t, size_t, double)> deck_printer(const std::string& command) {
    return [command](const Job& job, const JobResult& result, size_t done, size_t total, double seconds) {
        print_line(deck_line(command, job, result, done, total, seconds));
    };
}

}  // namespace sileak::sim
