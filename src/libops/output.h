// Writing result files all or nothing: an error leaves no partial output behind.
#pragma once
#include <string>
#include <utility>
#include <vector>

namespace sileak::libops {

// Writes each (path, text) to a temporary file beside its path, then renames them all into place
// (sim::write_by_rename). A failure leaves the folders as they were and throws LibopsError.
void write_all_or_nothing(const std::vector<std::pair<std::string, std::string>>& files);

// True when both paths name the same file (compared as absolute, normalised paths; the files need
// not exist).
bool same_path(const std::string& a, const std::string& b);

}  // namespace sileak::libops
