#pragma once
#include <string>

namespace sileak::sim {
// lower-case hex
std::string sha256_hex(const std::string& data);
std::string sha256_file(const std::string& path);
}  // namespace sileak::sim
