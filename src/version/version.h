#pragma once

#include <nlohmann/json.hpp>
#include <string>

namespace sileak::version {

std::string number();
// the commit sileak was built from, with -dirty for uncommitted changes, or unknown outside a git tree
std::string commit();
std::string build_type();

// the three lines of --version
std::string text();

// {"version", "commit"}, under the key "sileak" of every JSON file sileak writes
nlohmann::json stamp();

}  // namespace sileak::version
