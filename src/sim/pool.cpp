#include "sim/pool.h"

#include <algorithm>
#include <atomic>
#include <chrono>
#include <filesystem>
#include <fstream>
#include <memory>
#include <mutex>
#include <sstream>
#include <thread>

#include "sim/deck.h"
#include "sim/hash.h"
#include "sim/ngspice.h"

namespace fs = std::filesystem;

namespace sileak::sim {

namespace {

std::vector<std::string> nonempty_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream is(text);
    std::string line;
    while (std::getline(is, line)) {
        while (!line.empty() && (line.back() == '\r' || line.back() == ' ')) line.pop_back();
        if (!line.empty()) lines.push_back(line);
    }
    return lines;
}

// errors on stdout too
std::string stdout_error(const std::string& out) {
    const std::string first = first_error_line(out);
    if (first.empty()) return "";
    auto at = out.find(first);
    return at == std::string::npos ? first : out.substr(at);
}

std::string run_failure(const RunResult& run, const std::string& bad_stderr, int runs, std::string& detail,
                        std::string& detail_file) {
    if (run.stopped) return "ngspice stopped: sileak is stopping";
    if (run.exit_code == -1) {
        detail = run.err;
        return "ngspice did not run";
    }
    std::string why;
    if (run.signal != 0)
        why = "ngspice killed by signal " + std::to_string(run.signal) + " (" + std::to_string(runs) +
              (runs == 1 ? " run)" : " runs)");
    else if (run.exit_code != 0)
        why = "ngspice exit status " + std::to_string(run.exit_code);
    else if (!bad_stderr.empty())
        why = "ngspice wrote to stderr";
    else
        return "";
    if (!bad_stderr.empty()) {
        detail = bad_stderr;
        detail_file = "stderr.txt";
    } else if (!run.err.empty()) {
        detail = run.err;
        detail_file = "stderr.txt";
    } else {
        detail = stdout_error(run.out);
        detail_file = "stdout.txt";
    }
    return why;
}

}  // namespace

std::string stderr_failures(const std::string& err) {
    // convergence notes say how an op was reached, not that it failed: the solved state is still judged
    // by gmin independence and KCL
    std::string rest;
    const auto lines = nonempty_lines(err);
    for (size_t i = 0; i < lines.size(); ++i) {
        const std::string& line = lines[i];
        static const char* notes[] = {"Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed",
                                      "Note: Starting true gmin stepping",    "Note: True gmin stepping completed",
                                      "Note: Starting source stepping",       "Note: Source stepping completed"};
        bool note = false;
        for (auto* n : notes) note |= line == n;  // the whole line, so "... failed" is never taken for a note

        // a failed dynamic gmin stepping passes only when true gmin stepping completes next, not source
        // stepping: in ngspice 45 that leaves its gmin on every node for the later ops of the deck
        if (!note && line == "Warning: Dynamic gmin stepping failed") {
            size_t j = i + 1;
            while (j < lines.size() && (lines[j] == "Note: Starting true gmin stepping" || lines[j] == "Note: Starting source stepping")) ++j;
            note = j < lines.size() && lines[j] == "Note: True gmin stepping completed";
        }
        if (!note) rest += line + "\n";
    }
    return rest;
}

std::string first_lines(const std::string& text, const std::string& file, size_t max_lines) {
    const auto lines = nonempty_lines(text);
    std::string s;
    for (size_t i = 0; i < lines.size() && i < max_lines; ++i) s += "\n    " + lines[i];
    if (lines.size() > max_lines)
        s += "\n    (" + std::to_string(lines.size() - max_lines) + " more lines in " + file + ")";
    return s;
}

std::vector<JobResult> run_jobs(const std::vector<Job>& jobs, const PoolOptions& opt, const Cache& cache,
                                const std::string& ngspice_version) {
    std::vector<JobResult> results(jobs.size());

    // run root
    std::unique_ptr<RunRoot> own_root;
    if (opt.run_root.empty()) own_root = std::make_unique<RunRoot>();
    const std::string root = own_root ? own_root->path() : opt.run_root;
    std::atomic<size_t> next{0};
    std::mutex finished_mutex;
    size_t done = 0;

    auto one_job = [&](const Job& job, JobResult& r, const std::string& folder) {
        r.key = sha256_hex(job.deck);
        auto judge = [&](const std::string& out) { return job.judge ? job.judge(out) : std::string(); };
        if (stopping()) {
            r.error = job.name + ": not run: sileak is stopping";
            return;
        }

        // cache first
        const CacheLookup look = cache.lookup(r.key, ngspice_version);
        if (look.rejected()) {
            r.cache_note = look.message();
        } else if (look.hit()) {
            const std::string why = judge(look.entry.out);
            if (why.empty()) {
                r.ok = true;
                r.from_cache = true;
                r.out = look.entry.out;
                return;
            }
            // refused by the op checks
            const std::string del = cache.remove(r.key);
            r.cache_note = "cache entry " + look.path + " rejected: " + why + "; " +
                           (del.empty() ? "deleted" : del) + ", deck runs again";
        }

        // check files apart
        std::vector<RunFile> files = job.files;
        for (auto& f : files) {
            if (f.path.empty()) continue;
            std::ifstream in(f.path, std::ios::binary);
            std::stringstream text;
            text << in.rdbuf();
            if (!in) {
                r.error = job.name + ": cannot read " + f.path + ", which the deck includes as " + f.name;
                return;
            }
            const std::string sha = sha256_hex(text.str());
            if (!f.sha256.empty() && sha != f.sha256) {
                r.error = job.name + ": " + f.path + " has SHA-256 " + sha + ", and the deck header names " + f.sha256 +
                          ": it changed after the deck was written; the deck is not run";
                return;
            }
            f.text = std::make_shared<const std::string>(text.str());
        }

        // retry killed runs
        RunResult run;
        for (int attempt = 0;; ++attempt) {
            run = run_ngspice(job.deck, folder, opt.ngspice, files);
            ++r.runs;
            if (run.signal == 0 || run.stopped || attempt >= opt.retries) break;
        }
        r.out = run.out;

        // judge and cache
        std::string detail, detail_file;
        std::string why = run_failure(run, stderr_failures(run.err), r.runs, detail, detail_file);
        if (why.empty()) {
            why = judge(run.out);
            if (why.empty()) {
                r.ok = true;
                if (cache.enabled()) {
                    try {
                        cache.store({r.key, ngspice_version, run.out});
                    } catch (const std::exception& x) {
                        r.warning = job.name + ": result used but not cached: " + x.what();
                    }
                }
                return;
            }
        }
        r.error = job.name + ": " + why;
        if (run.stopped) return;

        // keep the failed deck
        std::string where;
        try {
            std::vector<std::string> names;
            for (auto& f : job.files) names.push_back(f.name);
            r.kept = keep_failed(root, folder, job.name, names);
            where = "\n    deck and output kept in " + r.kept;
        } catch (const std::exception& x) {
            where = "\n    deck and output not kept: " + std::string(x.what());
        }
        if (!detail_file.empty() && !detail.empty()) {
            const std::string file = r.kept.empty() ? detail_file : (fs::path(r.kept) / detail_file).string();
            r.error += "; " + detail_file.substr(0, detail_file.find('.')) + ":" + first_lines(detail, file);
        } else if (!detail.empty()) {
            r.error += ":" + first_lines(detail, "stderr");
        }
        r.error += where;
    };

    // worker threads
    auto worker = [&](int k) {
        const std::string folder = worker_folder(root, k);
        for (size_t i = next++; i < jobs.size(); i = next++) {
            JobResult& r = results[i];
            const auto start = std::chrono::steady_clock::now();
            try {
                one_job(jobs[i], r, folder);
            } catch (const std::exception& x) {
                r.ok = false;
                r.error = jobs[i].name + ": " + x.what();
            } catch (...) {
                r.ok = false;
                r.error = jobs[i].name + ": unknown exception";
            }
            if (!opt.finished || stopping()) continue;
            const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::lock_guard<std::mutex> lock(finished_mutex);
            try {
                opt.finished(jobs[i], r, ++done, jobs.size(), seconds);
            } catch (...) {
                // a progress line that cannot be written does not fail the deck
            }
        }
    };
    const int n = std::max(1, opt.workers);
    std::vector<std::thread> threads;
    for (int k = 0; k < n; ++k) threads.emplace_back(worker, k);
    for (auto& t : threads) t.join();
    // a stop ends sileak here
    if (stopping()) wait_for_stop();
    return results;
}

}  // namespace sileak::sim
