// One run's own run folders, outside --out: two runs never share a worker's folder.
#pragma once
#include <string>
#include <vector>

namespace sileak::sim {

// Makes a fresh folder PARENT/sileak-run.XXXXXX (mkdtemp; PARENT is ${TMPDIR:-/tmp} unless given) that
// holds w0, w1, ... (one a worker). On destruction everything in it is removed except the folders of
// failed decks (failed-*); the root itself goes too when nothing failed. A signal that stops sileak
// removes it whole (see remove_at_stop in sim/ngspice.h).
class RunRoot {
public:
    explicit RunRoot(const std::string& parent = "");  // throws std::runtime_error naming the folder
    ~RunRoot();
    RunRoot(const RunRoot&) = delete;
    RunRoot& operator=(const RunRoot&) = delete;
    const std::string& path() const { return path_; }

private:
    std::string path_;
};

// A worker's folder in a run root: ROOT/wK.
std::string worker_folder(const std::string& root, int k);

// Moves a failed deck's deck.sp, stdout.txt, stderr.txt, .spiceinit and the run files it reads (`files`,
// its netlist copy and derived device models) from `from` (a worker's folder) into ROOT/failed-<job name,
// sanitised> (-2, -3, ... when that name is taken), so the deck runs there again by hand, and returns that
// folder. Thread-safe. Throws std::runtime_error when the folder cannot be made.
std::string keep_failed(const std::string& root, const std::string& from, const std::string& job_name,
                        const std::vector<std::string>& files = {});

}  // namespace sileak::sim
