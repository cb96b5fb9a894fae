#pragma once
#include <cstddef>
#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace sileak::sim {

// all or nothing
void write_by_rename(const std::vector<std::pair<std::filesystem::path, std::string>>& files,
                     const std::vector<std::filesystem::path>& folders = {});

// test hook, unset in sileak
enum class WriteStep { temporary, placed };
void set_write_hook(std::function<void(WriteStep step, size_t index)> hook);

}  // namespace sileak::sim
