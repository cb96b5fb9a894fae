#include "sim/cache.h"

#include <fcntl.h>
#include <unistd.h>

#include <atomic>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <nlohmann/json.hpp>
#include <sstream>
#include <stdexcept>

#include "sim/hash.h"

namespace fs = std::filesystem;

namespace sileak::sim {

namespace {

std::atomic<unsigned> temp_counter{0};

// unique per process and thread
fs::path temp_name(const fs::path& p, const char* what) {
    fs::path t = p;
    t += std::string(".") + what + "." + std::to_string(::getpid()) + "." + std::to_string(temp_counter++);
    return t;
}

// open and write, for errno
void write_file(const fs::path& p, const std::string& text) {
    int fd = ::open(p.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
    if (fd < 0) throw std::runtime_error("cannot create " + p.string() + ": " + std::strerror(errno));
    size_t done = 0;
    while (done < text.size()) {
        ssize_t n = ::write(fd, text.data() + done, text.size() - done);
        if (n < 0 && errno == EINTR) continue;
        if (n <= 0) {
            std::string why = std::strerror(errno);
            ::close(fd);
            throw std::runtime_error("cannot write " + p.string() + ": " + why);
        }
        done += static_cast<size_t>(n);
    }
    if (::close(fd) != 0) throw std::runtime_error("cannot write " + p.string() + ": " + std::strerror(errno));
}

}  // namespace

std::string CacheLookup::message() const {
    if (status != Status::rejected) return "";
    return "cache entry " + path + " rejected: " + reason + "; " +
           (delete_error.empty() ? "deleted" : delete_error) + ", deck runs again";
}

Cache::Cache(std::string folder) : folder_(std::move(folder)) {
    if (folder_.empty()) throw std::runtime_error("cache folder name is empty");
}

std::string Cache::path_for(const std::string& key) const {
    return (fs::path(folder_) / key.substr(0, 2) / (key + ".json")).string();
}

CacheLookup Cache::lookup(const std::string& key, const std::string& version) const {
    CacheLookup r;
    if (!enabled()) return r;
    r.path = path_for(key);
    std::ifstream in(r.path, std::ios::binary);
    if (!in) return r;
    std::stringstream ss;
    ss << in.rdbuf();
    in.close();

    // reject and delete
    auto reject = [&](const std::string& why) {
        r.status = CacheLookup::Status::rejected;
        r.reason = why;
        r.delete_error = remove(key);
        return r;
    };
    auto j = nlohmann::json::parse(ss.str(), nullptr, false);
    if (j.is_discarded()) return reject("does not parse as JSON");
    if (!j.is_object()) return reject("not a JSON object");

    // whole entry of this key
    for (auto* f : {"key", "ngspice_version", "stdout", "stdout_sha256"})
        if (!j.contains(f) || !j[f].is_string()) return reject(std::string("no string field \"") + f + "\"");
    CacheEntry e{j["key"], j["ngspice_version"], j["stdout"]};
    if (e.key != key) return reject("holds key " + e.key + ", not " + key);
    if (j["stdout_sha256"].get<std::string>() != sha256_hex(e.out)) return reject("stdout SHA-256 mismatch");
    if (e.ngspice_version != version) return r;
    r.status = CacheLookup::Status::hit;
    r.entry = std::move(e);
    return r;
}

void Cache::store(const CacheEntry& e) const {
    if (!enabled()) return;
    fs::path p = path_for(e.key);
    std::error_code ec;
    fs::create_directories(p.parent_path(), ec);
    if (ec) throw std::runtime_error("cannot create cache folder " + p.parent_path().string() + ": " + ec.message());
    nlohmann::json j = {{"key", e.key},
                        {"ngspice_version", e.ngspice_version},
                        {"stdout_sha256", sha256_hex(e.out)},
                        {"stdout", e.out}};

    // temporary name, then rename
    fs::path tmp = temp_name(p, "tmp");
    try {
        write_file(tmp, j.dump(1) + "\n");
    } catch (...) {
        fs::remove(tmp, ec);
        throw;
    }
    fs::rename(tmp, p, ec);
    if (ec) {
        std::error_code ignore;
        fs::remove(tmp, ignore);
        throw std::runtime_error("cannot rename cache entry to " + p.string() + ": " + ec.message());
    }
}

std::string Cache::remove(const std::string& key) const {
    if (!enabled()) return "";
    std::error_code ec;
    fs::remove(path_for(key), ec);
    return ec ? "could not delete it: " + ec.message() : "";
}

void Cache::check_writable() const {
    if (!enabled()) return;
    const std::string head = "cache folder " + folder_ + " is not writable: ";
    std::error_code ec;
    fs::create_directories(folder_, ec);
    if (ec) throw std::runtime_error(head + ec.message());
    if (!fs::is_directory(folder_, ec)) throw std::runtime_error(head + "not a directory");

    // probe file
    fs::path probe = temp_name(fs::path(folder_) / ".probe", "check");
    try {
        write_file(probe, "sileak cache probe\n");
    } catch (const std::exception& x) {
        throw std::runtime_error(head + x.what());
    }
    fs::remove(probe, ec);
    if (ec) throw std::runtime_error(head + "cannot remove " + probe.string() + ": " + ec.message());
}

std::string default_cache_folder() {
    if (const char* x = std::getenv("XDG_CACHE_HOME"); x && *x) return (fs::path(x) / "sileak").string();
    if (const char* h = std::getenv("HOME"); h && *h) return (fs::path(h) / ".cache" / "sileak").string();
    return "";
}

}  // namespace sileak::sim
