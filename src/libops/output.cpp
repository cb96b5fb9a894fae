#include "libops/output.h"

#include <filesystem>
#include <fstream>
#include <system_error>

#include "libops/error.h"
#include "sim/files.h"

namespace fs = std::filesystem;

namespace sileak::libops {

bool same_path(const std::string& a, const std::string& b) {
    std::error_code ea, eb;
    fs::path pa = fs::weakly_canonical(fs::absolute(a), ea), pb = fs::weakly_canonical(fs::absolute(b), eb);
    if (ea || eb) return fs::absolute(a).lexically_normal() == fs::absolute(b).lexically_normal();
    return pa == pb;
}

void write_all_or_nothing(const std::vector<std::pair<std::string, std::string>>& files) {
    std::vector<std::pair<fs::path, std::string>> all;
    for (const auto& [path, text] : files) all.emplace_back(path, text);
    try {
        sim::write_by_rename(all);
    } catch (const std::runtime_error& e) {
        throw LibopsError(e.what());
    }
}

}  // namespace sileak::libops
