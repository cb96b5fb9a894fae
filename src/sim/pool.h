#pragma once
#include <cstddef>
#include <functional>
#include <string>
#include <vector>

#include "sim/cache.h"
#include "sim/ngspice.h"
#include "sim/run_root.h"

namespace sileak::sim {

struct Job {
    std::string name;
    std::string deck;

    // op checks, from several workers
    std::function<std::string(const std::string& stdout_text)> judge;
    std::vector<RunFile> files;
    // what the deck covers, for its progress line
    size_t states = 0;
    size_t temps = 0;
};

struct JobResult {
    bool ok = false;
    bool from_cache = false;
    std::string out;
    std::string error;
    std::string key;
    std::string cache_note;
    std::string warning;
    std::string kept;
    int runs = 0;
};

struct PoolOptions {
    int workers = 2;
    int retries = 1;       // for runs killed by a signal
    std::string run_root;  // "": a RunRoot for the call
    std::string ngspice = "ngspice";
    // Called once a deck is finished (served, run or failed), from the worker that finished it. Calls
    // never overlap, and `done` counts them from 1. Decks a stop leaves unrun are not reported.
    std::function<void(const Job& job, const JobResult& result, size_t done, size_t total, double seconds)> finished;
};

// lines quoted in a failure
constexpr size_t message_lines = 12;

// stderr lines that fail
std::string stderr_failures(const std::string& err);

std::string first_lines(const std::string& text, const std::string& file, size_t max_lines = message_lines);

std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolOptions& opt, const Cache& cache,
                                const std::string& ngspice_version);

}  // namespace sileak::sim
