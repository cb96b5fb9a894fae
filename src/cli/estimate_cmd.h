// The estimate subcommand (N1) on sileak's command line.
#pragma once
#include <CLI/CLI.hpp>

#include <functional>
#include <string>

namespace sileak::cli {

// Registers `estimate DESIGN.json --lib DIR|FILE... (--vector BITS | --vectors FILE | --random N --seed S)
// [--json OUT]`. When chosen, parsing sets `run` to the command, which returns its exit status.
void add_estimate_command(CLI::App& app, std::function<int()>& run, const std::string& command_line);

}  // namespace sileak::cli
