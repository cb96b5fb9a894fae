#pragma once
#include <string>

#include "liberty/model.h"

namespace sileak::liberty {

// parse_string(write(g)) == g
std::string write(const Group& lib);

// %.10g, -0 as 0
std::string fmt_number(double x);

}  // namespace sileak::liberty
