// Job pool: N workers, one run folder a worker, one ngspice thread a run; whole decks are the jobs.
//
// What the caller does: call install_signal_handlers() (sim/ngspice.h) before any thread starts; call
// cache.check_writable() before run_jobs so an unwritable cache fails before any run; give each Job a
// `judge` holding its op checks; hold a RunRoot (sim/run_root.h) for the run and pass its path as
// PoolOptions::run_root. At the RunRoot's end its folders are removed, except the folders of failed
// decks, which each failed result names (JobResult::kept).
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
    std::string name;   // for messages: cell, netlist kind, deck kind
    std::string deck;   // the whole deck text (the cache key is its SHA-256)
    // The caller's op checks on ngspice's stdout: "" when the result may be used, else why not. Called
    // from worker threads, several at once. A cached result it refuses is deleted and the deck runs
    // once more; a fresh result it refuses is not cached and fails the job. Empty: every result is used.
    std::function<std::string(const std::string& stdout_text)> judge;
    // Files the deck reads from its run folder (RunFile); the deck names their SHA-256, since the cache
    // key is the deck's alone.
    std::vector<RunFile> files;
    // what the deck covers, for its progress line
    size_t states = 0;
    size_t temps = 0;
};

struct JobResult {
    bool ok = false;
    bool from_cache = false;
    std::string out;         // ngspice's stdout (kept on a failed run too, for the caller's report)
    std::string error;       // why the job failed (empty when ok); names the kept folder after a run
    std::string key;         // SHA-256 of the deck
    std::string cache_note;  // a cache entry was rejected: "cache entry PATH rejected: WHY; deleted, ..."
    std::string warning;     // the result is usable but something went wrong (e.g. it could not be cached)
    std::string kept;        // the failed deck's kept folder (deck.sp, stdout.txt, stderr.txt, .spiceinit)
    int runs = 0;            // ngspice runs made for this job (0: served from the cache)
};

struct PoolOptions {
    int workers = 2;
    int retries = 1;             // a run killed by a signal is run again this many times (a count, not a time)
    // A RunRoot's path (run folders ROOT/w0, ROOT/w1, ...; failed decks kept in ROOT/failed-<job>). The
    // caller's RunRoot removes it. Empty: run_jobs holds a RunRoot of its own for the call, in ${TMPDIR:-/tmp}.
    std::string run_root;
    std::string ngspice = "ngspice";
    // Called once a deck is finished (served, run or failed), from the worker that finished it. Calls
    // never overlap, and `done` counts them from 1. Decks a stop leaves unrun are not reported.
    std::function<void(const Job& job, const JobResult& result, size_t done, size_t total, double seconds)> finished;
};

// How many lines of ngspice's stderr (or stdout) a failure message holds in full.
constexpr size_t message_lines = 12;

// What of ngspice's stderr fails a run: everything but its convergence notes (gmin and source stepping
// started and completed). Returns those lines; empty when stderr holds nothing else.
std::string stderr_failures(const std::string& err);

// The first `max_lines` non-empty lines of `text`, each whole and indented, then
// "(N more lines in FILE)" when there are more.
std::string first_lines(const std::string& text, const std::string& file, size_t max_lines = message_lines);

// Runs every job (cache first). Results are in the order of `jobs`. No exception leaves a worker: a
// failed cache store is a warning, anything else thrown fails that job. Throws std::runtime_error only
// when run_root is empty and a run folder cannot be made (before any run).
std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolOptions& opt, const Cache& cache,
                                const std::string& ngspice_version);

}  // namespace sileak::sim
