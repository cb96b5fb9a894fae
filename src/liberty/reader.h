#pragma once
#include <string>

#include "liberty/model.h"

namespace sileak::liberty {

// a file is inflated when it starts with the gzip magic, whatever its name. A comment written inside an
// attribute goes just after it, and one inside a group's header just before the group
Group parse_file(const std::string& path);
Group parse_string(const std::string& text, const std::string& source_name);

}  // namespace sileak::liberty
