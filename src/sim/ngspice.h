// Runs ngspice in batch mode on one deck in one run folder, with sileak's own .spiceinit, and the other
// programs sileak starts; ends every one of them when sileak is stopped (SIGINT, SIGTERM).
#pragma once
#include <sys/types.h>

#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace sileak::sim {

// sileak's .spiceinit, written into every run folder (no user or kit .spiceinit is read).
const std::string& spiceinit_text();

struct RunResult {
    int exit_code = -1;        // -1: could not start (err says why); 128+N: killed by signal N
    int signal = 0;            // the signal that killed ngspice (0: it exited)
    bool stopped = false;      // killed by end_children (sileak is stopping): never run again
    std::string out;           // stdout
    std::string err;           // stderr
};

// Another program, started and ended as ngspice is (below): its own process group, tracked, so that a
// stop ends it and whatever it started.
struct ChildRun {
    std::string what;                // named when a stop ends it: "the extraction step"
    std::vector<std::string> argv;   // argv[0] is searched on PATH when it holds no '/'
    std::string folder;              // where it starts; "" = sileak's own folder
    std::string log;                 // file for its stdout and stderr; "" = sileak's stderr
    bool capture = false;            // stdout and stderr into RunResult::out instead
};
// Blocks until the program ends. stdin is /dev/null. Once sileak is stopping, returns exit_code -1 and
// stopped without starting it.
RunResult run_child(const ChildRun& run);

// The first line ngspice prints for `-v` (e.g. "ngspice-45 : Circuit level simulation program"), asked
// as a tracked child. Throws std::runtime_error when ngspice cannot be run.
std::string ngspice_version(const std::string& ngspice = "ngspice");

// A file that the deck reads from its run folder by a plain name (check's netlist), so that the deck text,
// the cache key, names no folder of the machine. The deck names the file's SHA-256 in its place.
struct RunFile {
    std::string name;                         // no '/', and none of the run's own files (deck.sp, ...)
    std::shared_ptr<const std::string> text;
    // A file that lies apart (the derived device models): the pool reads it from `path` before each run
    // and runs the deck only when its SHA-256 is the one the deck header names.
    std::string path;
    std::string sha256;
};

// Writes deck.sp, .spiceinit and `files` into `folder` (created) and runs `ngspice -b deck.sp` there: its
// own process group, stdin /dev/null, stdout and stderr to stdout.txt and stderr.txt in the folder,
// HOME=. (no user .spiceinit) and OMP_NUM_THREADS=1. Blocks until ngspice ends. Once sileak is
// stopping, returns exit_code -1 and stopped without starting ngspice.
RunResult run_ngspice(const std::string& deck_text, const std::string& folder, const std::string& ngspice = "ngspice",
                      const std::vector<RunFile>& files = {});

// The children running now, ngspice and the others (their pids; each is its own process group's leader).
std::vector<pid_t> live_children();

// Ends every running child: SIGKILL to its process group, and returns once all of them are reaped.
// Their RunResults say `stopped`. Returns how many were running, and adds what each was to `what`. New
// runs may still start afterwards (see begin_stop).
int end_children(std::vector<std::string>* what = nullptr);

// From now on run_ngspice starts nothing; true once called (the signal thread calls it).
void begin_stop();
bool stopping();
// Called by a thread that would go on with its work once a stop has begun: it waits, never returning,
// while the signal thread ends the children, removes the run folders and ends sileak. So nothing is
// written (results, libraries) and no folder is half removed after a stop.
[[noreturn]] void wait_for_stop();

// Call once, first thing in main, before any thread starts: blocks SIGINT and SIGTERM in this thread
// (and so in every thread started later) and starts a thread that waits for them. On either it calls
// begin_stop and end_children, runs the undo steps given to at_stop, removes the folders given to
// remove_at_stop, and ends sileak with that signal (exit status 128+signal). Without it a signal ends
// sileak with its children left running.
void install_signal_handlers();

// Folders removed when a signal stops sileak (run roots); forget_at_stop takes one back off the list.
void remove_at_stop(const std::string& folder);
void forget_at_stop(const std::string& folder);

// A step that puts back what a half-finished write changed, run by the signal thread under the stop lock
// when a signal stops sileak; drop_at_stop takes it back off the list. Returns its id.
int at_stop(std::function<void()> undo);
void drop_at_stop(int id);
// Runs `step` under the stop lock and returns true, unless sileak is stopping: then false, and the step
// is not run. A step must not call the functions of this file.
bool unless_stopping(const std::function<void()>& step);

}  // namespace sileak::sim
