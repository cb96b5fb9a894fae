#include "sim/files.h"

#include <fcntl.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>
#include <set>
#include <stdexcept>

#include "sim/ngspice.h"

namespace fs = std::filesystem;

namespace sileak::sim {
namespace {

std::function<void(WriteStep, size_t)>& write_hook() {
    static std::function<void(WriteStep, size_t)> hook;
    return hook;
}

// changes so far, for undo
struct Journal {
    std::vector<fs::path> made;
    std::vector<fs::path> temporaries;
    std::vector<std::pair<fs::path, fs::path>> aside;
    std::vector<fs::path> placed;
    bool closed = false;

    void undo() {
        if (closed) return;
        closed = true;
        std::error_code ec;
        std::set<fs::path> restored;
        // remove the aside name after renaming it back: rename does nothing when both link one file
        for (auto it = aside.rbegin(); it != aside.rend(); ++it) {
            fs::rename(it->second, it->first, ec);
            fs::remove(it->second, ec);
            restored.insert(it->first);
        }
        for (auto it = placed.rbegin(); it != placed.rend(); ++it)
            if (!restored.count(*it)) fs::remove(*it, ec);
        for (auto& t : temporaries) fs::remove(t, ec);
        for (auto it = made.rbegin(); it != made.rend(); ++it) fs::remove(*it, ec);
    }
};

std::string why_not(const std::string& what, const fs::path& p, int err = errno) {
    return "cannot " + what + " " + p.string() + ": " + std::strerror(err);
}

void write_all(int fd, const std::string& text, const fs::path& tmp) {
    size_t done = 0;
    while (done < text.size()) {
        const ssize_t n = ::write(fd, text.data() + done, text.size() - done);
        if (n < 0 && errno == EINTR) continue;
        if (n <= 0) {
            const std::string why = why_not("write", tmp);
            ::close(fd);
            throw std::runtime_error(why);
        }
        done += static_cast<size_t>(n);
    }
    if (::close(fd) != 0) throw std::runtime_error(why_not("write", tmp));
}

// absolute, normal, no trailing separator
fs::path plain_name(const fs::path& p) {
    fs::path a = fs::absolute(p).lexically_normal();
    if (!a.has_filename() && a != a.root_path()) a = a.parent_path();
    return a;
}

}  // namespace

void set_write_hook(std::function<void(WriteStep, size_t)> hook) { write_hook() = std::move(hook); }

void write_by_rename(const std::vector<std::pair<fs::path, std::string>>& files, const std::vector<fs::path>& folders) {
    // every name checked first
    std::set<fs::path> names, made_here;
    for (auto& f : folders) made_here.insert(plain_name(f));
    for (auto& [file, text] : files) {
        std::error_code ec;
        const fs::path abs = plain_name(file);
        if (!names.insert(abs).second) throw std::runtime_error("cannot write " + file.string() + " twice in one run");
        if (fs::is_directory(file, ec)) throw std::runtime_error("cannot write " + file.string() + ": it is a folder");
        if (!made_here.count(abs.parent_path()) && !fs::is_directory(abs.parent_path(), ec))
            throw std::runtime_error("cannot write " + file.string() + ": no folder " + abs.parent_path().string());
    }
    const std::string pid = std::to_string(::getpid());
    auto hook = [&](WriteStep step, size_t i) {
        if (write_hook()) write_hook()(step, i);
    };

    // each step runs under the stop lock, so a stop finds the journal between two steps and puts the
    // folders back itself while this thread waits
    Journal j;
    const int undo_id = at_stop([&j] { j.undo(); });
    auto step = [](const std::function<void()>& f) {
        if (!unless_stopping(f)) wait_for_stop();
    };
    try {
        // missing folders
        for (auto& folder : made_here) {
            std::vector<fs::path> missing;
            for (fs::path p = folder; p != p.parent_path(); p = p.parent_path()) {
                std::error_code ec;
                if (fs::exists(fs::symlink_status(p, ec))) break;
                missing.push_back(p);
            }
            for (auto it = missing.rbegin(); it != missing.rend(); ++it)
                step([&] {
                    std::error_code ec;
                    if (fs::create_directory(*it, ec)) j.made.push_back(*it);
                    else if (ec) throw std::runtime_error("cannot make " + it->string() + ": " + ec.message());
                });
        }

        // write temporaries
        std::vector<fs::path> temporaries;
        for (size_t i = 0; i < files.size(); ++i) {
            fs::path tmp = files[i].first;
            tmp += ".tmp." + pid;
            int fd = -1, err = 0;
            step([&] {
                fd = ::open(tmp.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0666);
                if (fd >= 0) j.temporaries.push_back(tmp);
                else err = errno;
            });
            if (fd < 0) throw std::runtime_error(why_not("write", tmp, err));
            // outside the lock: a stop meanwhile removes the file, and the write goes nowhere
            write_all(fd, files[i].second, tmp);
            temporaries.push_back(tmp);
            hook(WriteStep::temporary, i);
        }

        // renames into place
        for (size_t i = 0; i < files.size(); ++i) {
            const fs::path& file = files[i].first;
            step([&] {
                std::error_code ec;
                const fs::file_status was = fs::symlink_status(file, ec);
                if (fs::is_directory(was)) throw std::runtime_error("cannot rename " + temporaries[i].string() + " to " +
                                                                    file.string() + ": it is a folder");
                if (fs::exists(was)) {
                    // keep the earlier file aside
                    fs::path aside = file;
                    aside += ".old." + pid;
                    fs::remove(aside, ec);
                    if (::link(file.c_str(), aside.c_str()) != 0 && ::rename(file.c_str(), aside.c_str()) != 0)
                        throw std::runtime_error(why_not("keep aside", file));
                    j.aside.emplace_back(file, aside);
                }
                if (::rename(temporaries[i].c_str(), file.c_str()) != 0)
                    throw std::runtime_error("cannot rename " + temporaries[i].string() + " to " + file.string() + ": " +
                                             std::strerror(errno));
                j.placed.push_back(file);
            });
            hook(WriteStep::placed, i);
        }
        // drop the aside files, under the lock so that a stop never leaves one behind
        step([&] {
            j.closed = true;
            std::error_code ec;
            for (auto& [file, aside] : j.aside) fs::remove(aside, ec);
        });
    } catch (...) {
        step([&] { j.undo(); });
        drop_at_stop(undo_id);
        throw;
    }
    drop_at_stop(undo_id);
}

}  // namespace sileak::sim
