#pragma once
#include <string>
#include <vector>

namespace sileak::sim {

struct ModelTree {
    std::string top;
    std::string section;
    std::vector<std::string> files;
    std::string sha256;
};

std::vector<std::string> lib_sections(const std::string& lib_file);

// every file that .lib, .include and .inc reach, nested and of every section, goes into the hash: the
// cache key once missed nested model files (DR4)
ModelTree resolve_models(const std::string& lib_file, const std::string& section);

}  // namespace sileak::sim
