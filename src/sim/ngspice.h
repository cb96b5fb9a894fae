#pragma once
#include <sys/types.h>

#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace sileak::sim {

const std::string& spiceinit_text();

struct RunResult {
    int exit_code = -1;    // -1 when it could not start, 128+N when killed by signal N
    int signal = 0;
    bool stopped = false;  // ended by a stop, never run again
    std::string out;
    std::string err;
};

// another tracked program
struct ChildRun {
    std::string what;
    std::vector<std::string> argv;
    std::string folder;
    std::string log;
    bool capture = false;
    std::vector<std::string> env_set;  // NAME=VALUE, each in place of the variable NAME of this process
};
RunResult run_child(const ChildRun& run);

// first line of ngspice -v
std::string ngspice_version(const std::string& ngspice = "ngspice");

// read by the deck under a bare name, so the deck text (the cache key) names no folder of the machine;
// the deck names the file's SHA-256 instead
struct RunFile {
    std::string name;
    std::shared_ptr<const std::string> text;

    // file apart, checked per run
    std::string path;
    std::string sha256;
};

RunResult run_ngspice(const std::string& deck_text, const std::string& folder, const std::string& ngspice = "ngspice",
                      const std::vector<RunFile>& files = {});

std::vector<pid_t> live_children();

// new runs can still start afterwards, until begin_stop
int end_children(std::vector<std::string>* what = nullptr);

// stop state
void begin_stop();
bool stopping();
// never returns after a stop
[[noreturn]] void wait_for_stop();

// call first in main, before any thread starts: the threads inherit the blocked SIGINT and SIGTERM
void install_signal_handlers();

// folders removed at a stop
void remove_at_stop(const std::string& folder);
void forget_at_stop(const std::string& folder);

// undo steps for a stop
int at_stop(std::function<void()> undo);
void drop_at_stop(int id);
// the step runs under the stop lock, so it must not call the functions of this file
bool unless_stopping(const std::function<void()>& step);

}  // namespace sileak::sim
