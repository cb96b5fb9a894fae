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
#include <functional>
#include <map>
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

// a child leaves `live` under the lock before it is reaped, so end_children never signals a pid that
// the system may have given to another process
struct Children {
    std::mutex m;
    std::condition_variable cv;
    std::map<pid_t, std::string> live;
    std::set<pid_t> ended;

    // stop state
    bool stopping = false;
    std::vector<std::string> stop_folders;
    std::map<int, std::function<void()>> stop_undo;
    int next_undo = 0;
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
    static const std::string text =
        "* sileak .spiceinit (written into each run folder)\n"
        "set ngbehavior=hsa\n"
        "set ng_nomodcheck\n"
        "set num_threads=1\n"
        "set noaskquit\n";
    return text;
}

namespace {

// prepare runs under the lock
RunResult start_and_wait(const std::string& what, const std::vector<std::string>& args, const std::string& folder,
                         const std::string& out_path, const std::string& err_path, bool capture,
                         const std::vector<std::string>& env, const std::function<std::string()>& prepare) {
    // argv and environment
    RunResult r;
    std::vector<std::string> a = args, e = env;
    std::vector<char*> argv, envp;
    for (auto& x : a) argv.push_back(x.data());
    argv.push_back(nullptr);
    for (auto& x : e) envp.push_back(x.data());
    envp.push_back(nullptr);
    const std::string& program = args.at(0);
    const bool has_slash = program.find('/') != std::string::npos;

    // file actions
    int pipe_fds[2] = {-1, -1};
    if (capture && ::pipe2(pipe_fds, O_CLOEXEC) != 0) {
        r.err = "cannot start " + what + ": " + std::strerror(errno) + "\n";
        return r;
    }
    posix_spawn_file_actions_t fa;
    posix_spawnattr_t attr;
    posix_spawn_file_actions_init(&fa);
    posix_spawnattr_init(&attr);
    if (!folder.empty()) posix_spawn_file_actions_addchdir_np(&fa, folder.c_str());
    posix_spawn_file_actions_addopen(&fa, 0, "/dev/null", O_RDONLY, 0);
    if (capture) {
        posix_spawn_file_actions_adddup2(&fa, pipe_fds[1], 1);
        posix_spawn_file_actions_adddup2(&fa, pipe_fds[1], 2);
    } else {
        // no file given: sileak's stderr, so nothing the child says mixes into sileak's stdout
        if (out_path.empty()) posix_spawn_file_actions_adddup2(&fa, 2, 1);
        else posix_spawn_file_actions_addopen(&fa, 1, out_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (err_path == out_path && !out_path.empty()) posix_spawn_file_actions_adddup2(&fa, 1, 2);
        else if (!err_path.empty())
            posix_spawn_file_actions_addopen(&fa, 2, err_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    }
    // a process group of its own, so a terminal's Ctrl-C reaches sileak alone, which ends the children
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
        // prepared and started under the lock, so a stop either sees this child or keeps it from starting,
        // and never races a run folder being written while it removes them
        std::lock_guard<std::mutex> lk(c.m);
        if (c.stopping) {
            r.stopped = true;
            r.err = "not started: sileak is stopping\n";
        } else if (std::string why = prepare ? prepare() : std::string(); !why.empty()) {
            r.err = why;
        } else {
            spawn_err = has_slash ? posix_spawn(&pid, program.c_str(), &fa, &attr, argv.data(), envp.data())
                                  : posix_spawnp(&pid, program.c_str(), &fa, &attr, argv.data(), envp.data());
            if (spawn_err == 0) c.live.emplace(pid, what);
            else r.err = "cannot start " + program + ": " + std::strerror(spawn_err) + "\n";
        }
    }
    posix_spawn_file_actions_destroy(&fa);
    posix_spawnattr_destroy(&attr);

    // captured output
    if (capture) {
        ::close(pipe_fds[1]);
        if (pid > 0) {
            // read to the end: a stop kills the whole group, so every writer goes
            std::array<char, 4096> buf{};
            for (;;) {
                const ssize_t n = ::read(pipe_fds[0], buf.data(), buf.size());
                if (n > 0) r.out.append(buf.data(), static_cast<size_t>(n));
                else if (n == 0 || errno != EINTR) break;
            }
        }
        ::close(pipe_fds[0]);
    }
    if (spawn_err != 0 || pid <= 0) return r;

    // wait, unlist, then reap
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

    // exit status
    if (WIFEXITED(st)) {
        r.exit_code = WEXITSTATUS(st);
    } else if (WIFSIGNALED(st)) {
        r.signal = WTERMSIG(st);
        r.exit_code = 128 + r.signal;
    }
    return r;
}

// this process's environment with each NAME=VALUE of `set` in place of the variable NAME
std::vector<std::string> environment_with(const std::vector<std::string>& set) {
    std::vector<std::string> env;
    for (char** e = environ; e && *e; ++e) {
        const std::string var(*e);
        bool replaced = false;
        for (auto& s : set) replaced |= var.compare(0, s.find('=') + 1, s, 0, s.find('=') + 1) == 0;
        if (!replaced) env.push_back(var);
    }
    env.insert(env.end(), set.begin(), set.end());
    return env;
}

}  // namespace

RunResult run_child(const ChildRun& run) {
    if (run.argv.empty()) throw std::invalid_argument("run_child: no program");
    std::string log;
    if (!run.log.empty()) log = fs::absolute(run.log).string();
    return start_and_wait(run.what, run.argv, run.folder, log, log, run.capture, environment_with(run.env_set), nullptr);
}

std::string ngspice_version(const std::string& ngspice) {
    const RunResult r = run_child({"the ngspice version query", {ngspice, "-v"}, "", "", true});
    if (r.stopped) wait_for_stop();
    if (r.exit_code < 0) throw std::runtime_error("cannot run " + ngspice + " -v: " + r.err);
    std::istringstream is(r.out);
    std::string line;
    while (std::getline(is, line)) {
        auto at = line.find("ngspice-");
        if (at != std::string::npos) {
            while (!line.empty() && (line.back() == ' ' || line.back() == '\r')) line.pop_back();
            return line.substr(at);
        }
    }
    throw std::runtime_error("ngspice did not print its version (" + ngspice + " -v, status " +
                             std::to_string(r.exit_code) + ")");
}

RunResult run_ngspice(const std::string& deck_text, const std::string& folder, const std::string& ngspice,
                      const std::vector<RunFile>& files) {
    // run file names
    for (auto& f : files)
        if (!f.text || f.name.empty() || f.name.find('/') != std::string::npos || f.name == "deck.sp" ||
            f.name == ".spiceinit" || f.name == "stdout.txt" || f.name == "stderr.txt") {
            RunResult r;
            r.err = "the deck's file '" + f.name + "' cannot go into a run folder\n";
            return r;
        }
    std::error_code ec;
    const fs::path dir = fs::absolute(folder, ec);
    if (ec) {
        RunResult r;
        r.err = "cannot make run folder " + folder + ": " + ec.message() + "\n";
        return r;
    }
    // make a path with a '/' absolute: ngspice starts in the run folder
    const bool has_slash = ngspice.find('/') != std::string::npos;
    const std::string program = has_slash ? fs::absolute(ngspice, ec).string() : ngspice;

    // child environment: HOME in the run folder, so no user .spiceinit is read
    const std::vector<std::string> env = environment_with({"HOME=.", "OMP_NUM_THREADS=1"});
    const std::string out_path = (dir / "stdout.txt").string(), err_path = (dir / "stderr.txt").string();
    auto prepare = [&]() -> std::string {
        std::error_code e;
        if (fs::create_directories(dir, e); e) return "cannot make run folder " + dir.string() + ": " + e.message() + "\n";
        if (!write_text(dir / "deck.sp", deck_text) || !write_text(dir / ".spiceinit", spiceinit_text()) ||
            std::any_of(files.begin(), files.end(), [&](const RunFile& f) { return !write_text(dir / f.name, *f.text); }))
            return "cannot write deck.sp, .spiceinit and the deck's files in " + dir.string() + "\n";
        fs::remove(dir / "stdout.txt", e);
        fs::remove(dir / "stderr.txt", e);
        return "";
    };
    RunResult r = start_and_wait("ngspice run", {program, "-b", "deck.sp"}, dir.string(), out_path, err_path, false,
                                 env, prepare);
    if (r.exit_code != -1) {
        r.out = slurp(dir / "stdout.txt");
        r.err = slurp(dir / "stderr.txt");
    }
    return r;
}

std::vector<pid_t> live_children() {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    std::vector<pid_t> pids;
    for (auto& [p, what] : c.live) pids.push_back(p);
    return pids;
}

int end_children(std::vector<std::string>* what) {
    Children& c = children();
    std::unique_lock<std::mutex> lk(c.m);
    std::vector<pid_t> pids;
    for (auto& [p, name] : c.live) {
        pids.push_back(p);
        if (what) what->push_back(name);
    }
    for (pid_t p : pids) {
        c.ended.insert(p);
        // SIGKILL, nothing worth saving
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

int at_stop(std::function<void()> undo) {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    c.stop_undo.emplace(c.next_undo, std::move(undo));
    return c.next_undo++;
}

void drop_at_stop(int id) {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    c.stop_undo.erase(id);
}

bool unless_stopping(const std::function<void()>& step) {
    Children& c = children();
    std::lock_guard<std::mutex> lk(c.m);
    if (c.stopping) return false;
    step();
    return true;
}

void install_signal_handlers() {
    static std::once_flag once;
    std::call_once(once, [] {
        sigset_t set;
        sigemptyset(&set);
        sigaddset(&set, SIGINT);
        sigaddset(&set, SIGTERM);
        // blocked in every thread, so the thread below takes them as ordinary code, free of the limits
        // of a signal handler
        pthread_sigmask(SIG_BLOCK, &set, nullptr);
        std::thread([set] {
            int sig = 0;
            while (sigwait(&set, &sig) != 0) {
            }
            begin_stop();
            std::vector<std::string> ended;
            end_children(&ended);
            {
                // outputs back, then folders
                Children& c = children();
                std::lock_guard<std::mutex> lk(c.m);
                for (auto& [id, undo] : c.stop_undo) undo();
                c.stop_undo.clear();
                for (auto& f : c.stop_folders) {
                    std::error_code ec;
                    fs::remove_all(f, ec);
                }
            }

            // stop message
            const auto runs = std::count(ended.begin(), ended.end(), std::string("ngspice run"));
            std::string said = runs ? std::to_string(runs) + " ngspice run(s) ended" : "";
            for (auto& w : ended)
                if (w != "ngspice run") said += (said.empty() ? "" : ", ") + w + " ended";
            if (said.empty()) said = "no child was running";
            std::fprintf(stderr, "sileak: stopped by %s; %s\n", sig == SIGINT ? "SIGINT" : "SIGTERM", said.c_str());
            std::fflush(stderr);
            // end by the same signal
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
