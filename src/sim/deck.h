#pragma once
#include <map>
#include <string>

namespace sileak::sim {

// decks/*.sp, compiled in
const std::string& deck_template(const std::string& name);
std::string fill_template(const std::string& tmpl, const std::map<std::string, std::string>& values);

std::string first_error_line(const std::string& ngspice_stdout);

// "name = value" lines
bool parse_assignment(const std::string& line, std::string& name, double& value);

}  // namespace sileak::sim
