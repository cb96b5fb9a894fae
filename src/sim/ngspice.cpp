#include "sim/ngspice.h"

#include <fcntl.h>
#include <pthread.h>
#include <signal.h>
#include <spawn.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <array>
#include <cerrno>
#include <chrono>
#include <condition_variable>
#include <csignal>
#include <cstdio>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

extern char** environ;

namespace fs = std::filesystem;

namespace sileak::sim {
namespace {

std::string slurp(const fs::path& p) {
    std::ifstream in(p, std::ios::binary);
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

std::string shell_quote(const std::string& s) {
    std::string q = "'";
    for (char c : s) {
        if (c == '\'') q += "'\\''";
        else q += c;
    }
    return q + "'";
}

// The live ngspice children. A child leaves `live` (under the lock) before it is reaped, so
// end_children never signals a pid that the system may already have given to another process.
struct Children {
    std::mutex m;
    std::condition_variable cv;
    std::set<pid_t> live;
    std::set<pid_t> ended;                 // signalled by end_children
    bool stopping = false;
    std::vector<std::string> stop_folders; // removed when a signal stops sileak
};

Children& children() {
    static Children c;
    return c;
}


bool write_text(const fs::path& p, const std::string& text) {
    std::ofstream out(p, std::ios::binary);
    out << text;
    out.close();
    return static_cast<bool>(out);
}

}  // namespace

const std::string& spiceinit_text() {
    // hsa: the kit's BSIM compatibility mode; one thread a run (the pool runs runs side by side).
    static const std::string text =
        "* sileak .spiceinit (written into each run folder)\n"
        "set ngbehavior=hsa\n"
        "set ng_nomodcheck\n"
        "set num_threads=1\n"
        "set noaskquit\n";
    return text;
}

std::string ngspice_version(const std::string& ngspice) {
    std::string cmd = shell_quote(ngspice) + " -v 2>&1";
    FILE* p = popen(cmd.c_str(), "r");
    if (!p) throw std::runtime_error("cannot run " + ngspice);
    std::array<char, 512> buf{};
    std::string text;
    while (fgets(buf.data(), buf.size(), p)) text += buf.data();
    int st = pclose(p);
    std::istringstream is(text);
    std::string line;
    while (std::getline(is, line)) {
        auto at = line.find("ngspice-");
        if (at != std::string::npos) {
            while (!line.empty() && (line.back() == ' ' || line.back() == '\r')) line.pop_back();
            return line.substr(at);
        }
    }
    throw std::runtime_error("ngspice did not print its version (" + ngspice + " -v, status " + std::to_string(st) + ")");
}

RunResult run_ngspice(const std::string& deck_text, const std::string& folder, const std::string& ngspice,
                      const std::vector<RunFile>& files) {
    RunResult r;
    for (auto& f : files)
        if (!f.text || f.name.empty() || f.name.find('/') != std::string::npos || f.name == "deck.sp" ||
            f.name == ".spiceinit" || f.name == "stdout.txt" || f.name == "stderr.txt") {
            r.err = "the deck's file '" + f.name + "' cannot go into a run folder\n";
            return r;
        }
    std::error_code ec;
    const fs::path dir = fs::absolute(folder, ec);
    if (ec) {
        r.err = "cannot make run folder " + folder + ": " + ec.message() + "\n";
        return r;
    }
    // Everything the child needs is made before it starts: a program path with a '/' is taken from
    // sileak's own folder (ngspice starts in the run folder); a bare name is searched on PATH.
    const bool has_slash = ngspice.find('/') != std::string::npos;
    const std::string program = has_slash ? fs::absolute(ngspice, ec).string() : ngspice;
    std::vector<std::string> args = {program, "-b", "deck.sp"};
    std::vector<std::string> env;
    for (char** e = environ; e && *e; ++e) {
        std::string s(*e);
        if (s.rfind("HOME=", 0) == 0 || s.rfind("OMP_NUM_THREADS=", 0) == 0) continue;
        env.push_back(std::move(s));
    }
    env.push_back("HOME=.");  // the run folder: no user .spiceinit is read
    env.push_back("OMP_NUM_THREADS=1");
    std::vector<char*> argv, envp;
    for (auto& a : args) argv.push_back(a.data());
    argv.push_back(nullptr);
    for (auto& e : env) envp.push_back(e.data());
    envp.push_back(nullptr);
    const std::string out_path = (dir / "stdout.txt").string(), err_path = (dir / "stderr.txt").string();

    posix_spawn_file_actions_t fa;
    posix_spawnattr_t attr;
    posix_spawn_file_actions_init(&fa);
    posix_spawnattr_init(&attr);
    posix_spawn_file_actions_addchdir_np(&fa, dir.c_str());
    posix_spawn_file_actions_addopen(&fa, 0, "/dev/null", O_RDONLY, 0);
    posix_spawn_file_actions_addopen(&fa, 1, out_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_addopen(&fa, 2, err_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    // Its own process group (a terminal's Ctrl-C reaches sileak only, which ends its children itself);
    // no signal blocked, and the stop signals at their default action.
    sigset_t none, dfl;
    sigemptyset(&none);
    sigemptyset(&dfl);
    for (int s : {SIGINT, SIGTERM, SIGHUP, SIGQUIT, SIGPIPE}) sigaddset(&dfl, s);
    posix_spawnattr_setflags(&attr, POSIX_SPAWN_SETPGROUP | POSIX_SPAWN_SETSIGMASK | POSIX_SPAWN_SETSIGDEF);
    posix_spawnattr_setpgroup(&attr, 0);
    posix_spawnattr_setsigmask(&attr, &none);
    posix_spawnattr_setsigdefault(&attr, &dfl);

    Children& c = children();
    pid_t pid = -1;
    int spawn_err = 0;
    {
        // The folder is written and the child started under the lock, so a stop either sees this child
        // or keeps it from starting, and never races a run folder being written while it removes them.
        std::lock_guard<std::mutex> lk(c.m);
        if (c.stopping) {
            r.stopped = true;
            r.err = "not started: sileak is stopping\n";
        } else if (fs::create_directories(dir, ec); ec) {
            r.err = "cannot make run folder " + dir.string() + ": " + ec.message() + "\n";
        } else if (!write_text(dir / "deck.sp", deck_text) || !write_text(dir / ".spiceinit", spiceinit_text()) ||
                   std::any_of(files.begin(), files.end(), [&](const RunFile& f) { return !write_text(dir / f.name, *f.text); })) {
            r.err = "cannot write deck.sp, .spiceinit and the deck's files in " + dir.string() + "\n";
        } else {
            fs::remove(dir / "stdout.txt", ec);
            fs::remove(dir / "stderr.txt", ec);
            spawn_err = has_slash ? posix_spawn(&pid, program.c_str(), &fa, &attr, argv.data(), envp.data())
                                  : posix_spawnp(&pid, program.c_str(), &fa, &attr, argv.data(), envp.data());
            if (spawn_err == 0) c.live.insert(pid);
            else r.err = "cannot start " + ngspice + ": " + std::strerror(spawn_err) + "\n";
        }
    }
    posix_spawn_file_actions_destroy(&fa);
    posix_spawnattr_destroy(&attr);
    if (spawn_err != 0 || pid <= 0) return r;

    // Wait without reaping, take the child off the list, then reap it.
    siginfo_t info{};
    while (waitid(P_PID, static_cast<id_t>(pid), &info, WEXITED | WNOWAIT) != 0 && errno == EINTR) {
    }
    int st = 0;
    {
        std::lock_guard<std::mutex> lk(c.m);
        c.live.erase(pid);
        r.stopped = c.ended.erase(pid) > 0;
        while (waitpid(pid, &st, 0) < 0 && errno == EINTR) {
        }
    }
    c.cv.notify_all();
    if (WIFEXITED(st)) {
        r.exit_code = WEXITSTATUS(st);
    } else if (WIFSIGNALED(st)) {
        r.signal = WTERMSIG(st);
        r.exit_code = 128 + r.signal;
    }
    r.out = slurp(dir / "stdout.txt");
    r.err = slurp(dir / "stderr.txt");
    return r;
}

std::vector<pid_t> live_children() {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    return {c.live.begin(), c.live.end()};
}

int end_children() {
    Children& c = children();
    std::unique_lock<std::mutex> lk(c.m);
    const std::vector<pid_t> pids(c.live.begin(), c.live.end());
    for (pid_t p : pids) {
        c.ended.insert(p);
        // SIGKILL at once: a batch run keeps nothing worth saving, and no timed grace is needed (limits
        // are counts, not seconds); its run folder goes with the stop.
        ::kill(-p, SIGKILL);
    }
    auto all_gone = [&] {
        return std::none_of(pids.begin(), pids.end(), [&](pid_t p) { return c.live.count(p) > 0; });
    };
    c.cv.wait(lk, all_gone);
    return static_cast<int>(pids.size());
}

void begin_stop() {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    c.stopping = true;
}

void wait_for_stop() {
    static std::mutex m;
    static std::condition_variable never;
    std::unique_lock<std::mutex> lk(m);
    for (;;) never.wait(lk);
}

bool stopping() {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    return c.stopping;
}

void remove_at_stop(const std::string& folder) {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    c.stop_folders.push_back(folder);
}

void forget_at_stop(const std::string& folder) {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    auto& v = c.stop_folders;
    v.erase(std::remove(v.begin(), v.end(), folder), v.end());
}

void install_signal_handlers() {
    static std::once_flag once;
    std::call_once(once, [] {
        sigset_t set;
        sigemptyset(&set);
        sigaddset(&set, SIGINT);
        sigaddset(&set, SIGTERM);
        // Blocked here and so in every thread started later; only the thread below takes them, as
        // ordinary code (no async-signal-safety limits on what it does).
        pthread_sigmask(SIG_BLOCK, &set, nullptr);
        std::thread([set] {
            int sig = 0;
            while (sigwait(&set, &sig) != 0) {
            }
            begin_stop();
            const int n = end_children();
            {
                // Under the lock: no run folder is being written meanwhile, and none is after (stopping).
                Children& c = children();
                std::lock_guard<std::mutex> lk(c.m);
                for (auto& f : c.stop_folders) {
                    std::error_code ec;
                    fs::remove_all(f, ec);
                }
            }
            std::fprintf(stderr, "sileak: stopped by %s; %d ngspice run(s) ended\n",
                         sig == SIGINT ? "SIGINT" : "SIGTERM", n);
            std::fflush(stderr);
            // Ends sileak by the same signal, so its parent sees 128+signal.
            std::signal(sig, SIG_DFL);
            sigset_t one;
            sigemptyset(&one);
            sigaddset(&one, sig);
            pthread_sigmask(SIG_UNBLOCK, &one, nullptr);
            ::raise(sig);
            std::_Exit(128 + sig);
        }).detach();
    });
}

}  // namespace sileak::sim
