#include "char/options.h"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>

#include <fcntl.h>
#include <unistd.h>

#include <cerrno>
#include <cstring>

#include <filesystem>
#include <fstream>

#include "char/kit.h"

namespace sileak::chr {
namespace {

std::string trim(const std::string& s) {
    size_t a = s.find_first_not_of(" \t"), b = s.find_last_not_of(" \t");
    return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

std::string show(double v) {
    std::ostringstream os;
    os.precision(12);
    os << v;
    return os.str();
}

}  // namespace

double parse_decimal(const std::string& text, const std::string& what) {
    const std::string t = trim(text);
    size_t i = 0;
    if (i < t.size() && (t[i] == '+' || t[i] == '-')) ++i;
    size_t digits = 0;
    while (i < t.size() && std::isdigit(static_cast<unsigned char>(t[i]))) ++i, ++digits;
    if (i < t.size() && t[i] == '.') {
        ++i;
        while (i < t.size() && std::isdigit(static_cast<unsigned char>(t[i]))) ++i, ++digits;
    }
    bool ok = digits > 0;
    if (ok && i < t.size() && (t[i] == 'e' || t[i] == 'E')) {
        ++i;
        if (i < t.size() && (t[i] == '+' || t[i] == '-')) ++i;
        size_t exp = 0;
        while (i < t.size() && std::isdigit(static_cast<unsigned char>(t[i]))) ++i, ++exp;
        ok = exp > 0;
    }
    if (!ok || i != t.size())
        throw InputError(what + " '" + text + "' is not a number");
    double v = std::strtod(t.c_str(), nullptr);
    if (!std::isfinite(v)) throw InputError(what + " '" + text + "' is not finite");
    return v;
}

void check_vdd(double vdd) {
    if (!std::isfinite(vdd) || !(vdd > 0))
        throw InputError("--vdd " + show(vdd) + ": the supply must be a positive voltage");
}

void check_library_set(const std::string& name) {
    if (name.empty()) throw InputError("--library-set names no library set");
    for (unsigned char c : name)
        if (!std::isalnum(c) && c != '_')
            throw InputError("--library-set '" + name + "': a library set is letters, digits and underscores");
}

void check_temperatures(const std::vector<double>& temps, const std::string& process, double vdd) {
    if (temps.empty()) throw InputError("--temp names no temperature");
    std::map<std::string, double> corners;
    for (double t : temps) {
        if (!std::isfinite(t)) throw InputError("temperature " + show(t) + " C is not finite");
        if (t < kTempMin || t > kTempMax)
            throw InputError("temperature " + show(t) + " C lies outside " + show(kTempMin) + ".." + show(kTempMax) +
                             " C");
        auto name = corner_name(process, t, vdd);
        auto [it, fresh] = corners.emplace(name, t);
        if (!fresh) {
            if (it->second == t) throw InputError("temperature " + show(t) + " C is named twice");
            throw InputError("temperatures " + show(it->second) + " C and " + show(t) + " C would both write corner " +
                             name);
        }
    }
}

std::vector<double> parse_temperatures(const std::string& text, const std::string& process, double vdd) {
    std::vector<double> temps;
    std::string field;
    std::stringstream ss(text);
    size_t n = 0;
    // getline drops a trailing empty field, so count the commas to catch "25,85,"
    for (char c : text) n += c == ',';
    while (std::getline(ss, field, ',')) {
        if (trim(field).empty()) throw InputError("--temp '" + text + "' has an empty temperature");
        temps.push_back(parse_decimal(field, "temperature"));
    }
    if (text.empty() || temps.size() != n + 1) throw InputError("--temp '" + text + "' has an empty temperature");
    check_temperatures(temps, process, vdd);
    return temps;
}

void check_distinct_cells(const std::vector<std::string>& given, const std::vector<std::string>& full) {
    std::map<std::string, size_t> first;
    for (size_t i = 0; i < full.size(); ++i) {
        auto [it, fresh] = first.emplace(full[i], i);
        if (!fresh)
            throw InputError("cell " + full[i] + " is named twice in the cell list (as '" + given[it->second] +
                             "' and as '" + given[i] + "')");
    }
}

namespace {

// "" when a file can be made in `dir` (a probe file is made and removed), else why not.
std::string cannot_write_in(const std::filesystem::path& dir) {
    const std::filesystem::path probe = dir / (".sileak-probe." + std::to_string(::getpid()));
    const int fd = ::open(probe.c_str(), O_WRONLY | O_CREAT | O_EXCL | O_CLOEXEC, 0600);
    if (fd < 0) return std::strerror(errno);
    ::close(fd);
    ::unlink(probe.c_str());
    return "";
}

}  // namespace

void check_out_folder(const std::string& dir, const std::string& option) {
    namespace fs = std::filesystem;
    if (dir.empty()) throw InputError(option + " names no folder");
    std::error_code ec;
    const fs::path want = fs::absolute(dir).lexically_normal();
    fs::path have = want;
    while (!fs::exists(have, ec) && have != have.parent_path()) have = have.parent_path();
    if (!fs::is_directory(have, ec)) {
        if (have == want || (!want.has_filename() && have == want.parent_path()))
            throw InputError(option + " " + dir + " is a file, not a folder");
        throw InputError(option + " " + dir + " cannot be made: " + have.string() + " is a file, not a folder");
    }
    const std::string why = cannot_write_in(have);
    if (why.empty()) return;
    if (have == want || (!want.has_filename() && have == want.parent_path()))
        throw InputError(option + " " + dir + " cannot be written: " + why);
    throw InputError(option + " " + dir + " cannot be made in " + have.string() + ": " + why);
}

void check_out_file(const std::string& file, const std::string& option) {
    namespace fs = std::filesystem;
    if (file.empty()) return;
    std::error_code ec;
    const fs::path p = fs::absolute(file);
    const fs::file_status st = fs::status(p, ec);
    if (fs::is_directory(st)) throw InputError(option + " " + file + " is a folder; it must name a file");
    if (fs::exists(st) && !fs::is_regular_file(st)) throw InputError(option + " " + file + " is not a regular file");
    const fs::path parent = p.parent_path();
    if (!fs::exists(parent, ec)) throw InputError(option + " " + file + ": no folder " + parent.string());
    if (!fs::is_directory(parent, ec)) throw InputError(option + " " + file + ": " + parent.string() + " is not a folder");
    const std::string why = cannot_write_in(parent);
    if (!why.empty()) throw InputError(option + " " + file + ": its folder " + parent.string() + " cannot be written: " + why);
}

void check_out_names(const std::string& dir, const std::vector<std::string>& names, const std::string& option) {
    namespace fs = std::filesystem;
    std::error_code ec;
    for (auto& n : names)
        if (fs::is_directory(fs::path(dir) / n, ec))
            throw InputError(option + " " + dir + " holds a folder " + n + " where this run writes a file of that name");
}

sim::Cache open_cache(const std::string& cache_option, bool no_cache) {
    if (no_cache) return sim::Cache();
    std::string dir = cache_option.empty() ? sim::default_cache_folder() : cache_option;
    if (dir.empty()) throw InputError("no cache folder: set --cache, XDG_CACHE_HOME or HOME, or pass --no-cache");
    sim::Cache cache(dir);
    try {
        cache.check_writable();
    } catch (const std::exception& e) {
        throw InputError(std::string("--cache: ") + e.what());
    }
    return cache;
}

sim::DeviceModels open_device_models(const std::string& model_lib, const sim::ModelTree& tree) {
    return sim::DeviceModels(tree, shown_path(model_lib));
}

std::string models_folder(const sim::Cache& cache, const std::string& run_root) {
    return cache.enabled() ? (std::filesystem::path(cache.folder()) / "models").string() : run_root;
}

std::string shown_path(const std::string& p) {
    const char* root = std::getenv("PDK_ROOT");
    std::string r = root ? root : "";
    while (!r.empty() && r.back() == '/') r.pop_back();
    if (!r.empty() && p.rfind(r + "/", 0) == 0) return "$PDK_ROOT" + p.substr(r.size());
    return p;
}

}  // namespace sileak::chr
