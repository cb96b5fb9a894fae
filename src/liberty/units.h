#pragma once
#include <string>

#include "liberty/model.h"

namespace sileak::liberty {

// <1|10|100><prefix><base>, no blank
double unit_si(const std::string& text, const std::string& base);

double library_unit_si(const Group& lib, const std::string& attribute, const std::string& source);

}  // namespace sileak::liberty
