// scale's input: DIR/leakage_model.json as char wrote it, read and checked before anything is written
// (architecture, section 5, "Inputs, outputs and failures"). A refusal is an InputError (exit status 2)
// naming the file.
#pragma once
#include <stdexcept>
#include <string>

#include "model/model_file.h"

namespace sileak::scale {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr const char* kModelFileName = "leakage_model.json";

// A path as the model file records it, made usable: a leading $PDK_ROOT or ${PDK_ROOT} becomes
// `pdk_root` (throws InputError when that is empty); any other path is returned as it is.
std::string expand_pdk_root(const std::string& path, const std::string& pdk_root);

// The netlist file a cell's model names: $PDK_ROOT expanded, and a relative path taken from `model_folder`
// (char writes it relative to the model file), never from the folder scale runs in.
std::string netlist_of(const model::CellModel& cell, const std::string& model_folder, const std::string& pdk_root);

// Reads DIR/leakage_model.json (model::read_model_file) and checks that each cell's netlist file still
// has the SHA-256 the model was fitted on, and that each ok cell's states cover its inputs and its
// capacitance points the characterised temperatures. Throws InputError naming the model file (and the
// netlist) for a missing or garbled file, a field of the wrong type, or a netlist missing or changed.
model::ModelFile read_checked_model(const std::string& dir, const std::string& pdk_root);

}  // namespace sileak::scale
