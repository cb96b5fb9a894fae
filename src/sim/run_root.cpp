#include "sim/run_root.h"

#include <stdlib.h>

#include <cctype>
#include <cerrno>
#include <cstring>
#include <filesystem>
#include <iterator>
#include <mutex>
#include <stdexcept>
#include <vector>

#include "sim/ngspice.h"

namespace fs = std::filesystem;

namespace sileak::sim {

namespace {
const std::string failed_prefix = "failed-";
}

RunRoot::RunRoot(const std::string& parent) {
    std::string base = parent;
    if (base.empty()) {
        const char* t = std::getenv("TMPDIR");
        base = (t && *t) ? t : "/tmp";
    }
    std::string tmpl = (fs::path(base) / "sileak-run.XXXXXX").string();
    if (!::mkdtemp(tmpl.data()))
        throw std::runtime_error("cannot make a run folder in " + base + ": " + std::strerror(errno));
    path_ = fs::absolute(tmpl).string();
    remove_at_stop(path_);
}

RunRoot::~RunRoot() {
    forget_at_stop(path_);
    std::error_code ec;
    std::vector<fs::path> drop;
    for (auto& e : fs::directory_iterator(path_, ec))
        if (e.path().filename().string().rfind(failed_prefix, 0) != 0) drop.push_back(e.path());
    for (auto& p : drop) fs::remove_all(p, ec);
    if (fs::is_empty(path_, ec)) fs::remove(path_, ec);
}

std::string worker_folder(const std::string& root, int k) {
    return (fs::path(root) / ("w" + std::to_string(k))).string();
}

std::string keep_failed(const std::string& root, const std::string& from, const std::string& job_name,
                        const std::vector<std::string>& files) {
    static std::mutex m;
    // sanitised job name
    std::string name;
    for (char c : job_name) name += (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-') ? c : '_';
    if (name.empty()) name = "job";
    std::lock_guard<std::mutex> lk(m);
    std::error_code ec;
    // each entry of the root takes at most one name, so one more try than it has entries finds a free one
    const auto entries = std::distance(fs::directory_iterator(root, ec), fs::directory_iterator());
    if (ec) throw std::runtime_error("cannot read run folder " + root + ": " + ec.message());
    fs::path dst;
    for (long n = 1; n <= entries + 1; ++n) {
        fs::path p = fs::path(root) / (failed_prefix + name + (n == 1 ? "" : "-" + std::to_string(n)));
        if (fs::create_directory(p, ec)) {
            dst = p;
            break;
        }
        if (ec) throw std::runtime_error("cannot make " + p.string() + ": " + ec.message());
    }
    if (dst.empty()) throw std::runtime_error("no free " + failed_prefix + name + " folder in " + root);

    // move the deck's files
    std::vector<std::string> names{"deck.sp", "stdout.txt", "stderr.txt", ".spiceinit"};
    names.insert(names.end(), files.begin(), files.end());
    for (auto& f : names) {
        fs::path src = fs::path(from) / f;
        if (!fs::exists(src, ec)) continue;
        fs::rename(src, dst / f, ec);
        if (ec) fs::copy_file(src, dst / f, fs::copy_options::overwrite_existing, ec);
    }
    return dst.string();
}

}  // namespace sileak::sim
