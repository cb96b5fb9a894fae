// Writing the files of a run all or nothing (architecture, section 5: libraries are written when the run
// ends, each by rename from a temporary file).
#pragma once
#include <cstddef>
#include <filesystem>
#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace sileak::sim {

// Every file to a temporary name beside it first, then all renamed into place, each earlier file of the
// same name kept aside until the last is in place. `folders` (--out) are made first where missing; any
// other file's folder must exist. A failure at any step puts the folders back as they were (earlier
// files restored, temporaries and the folders made removed) and throws std::runtime_error naming the
// file; a name that is a folder fails before anything is made. A signal that stops sileak
// (install_signal_handlers) puts them back the same way, from any step.
void write_by_rename(const std::vector<std::pair<std::filesystem::path, std::string>>& files,
                     const std::vector<std::filesystem::path>& folders = {});

// The steps of write_by_rename, for the tests that stop or fail a write part-way: after the file at
// `index` is written to its temporary name, and after it is renamed into place. sileak sets none.
enum class WriteStep { temporary, placed };
void set_write_hook(std::function<void(WriteStep step, size_t index)> hook);

}  // namespace sileak::sim
