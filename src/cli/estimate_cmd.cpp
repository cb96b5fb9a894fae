#include "cli/estimate_cmd.h"

#include <iostream>
#include <memory>

#include "estimate/run.h"

namespace sileak::cli {

void add_estimate_command(CLI::App& app, std::function<int()>& run, const std::string& command_line) {
    auto eo = std::make_shared<estimate::EstimateOptions>();
    auto* e = app.add_subcommand("estimate", "a mapped design's leakage for input vectors, from the libraries' states");
    e->add_option("design", eo->design, "Yosys' JSON netlist of the mapped design (write_json)")->required();
    e->add_option("--lib", eo->libs, "Liberty files, or folders whose .lib files are read; one corner")->required();
    auto* vector = e->add_option("--vector", eo->vector, "one vector: a 0 or 1 for each input bit, in the order printed");
    auto* file = e->add_option("--vectors", eo->vectors_file,
                               "a file of vectors, one a line, with an optional first line '# NAME...' naming the inputs");
    auto* random = e->add_option("--random", eo->random_count, "draw N vectors from std::mt19937_64 seeded with --seed");
    auto* seed = e->add_option("--seed", eo->seed, "the seed of --random");
    vector->excludes(file)->excludes(random);
    file->excludes(random);
    random->needs(seed);
    seed->needs(random);
    e->add_option("--json", eo->json, "write every vector's total and instance states as JSON too");
    e->callback([eo, vector, random, seed, command_line, &run] {
        eo->has_vector = vector->count() > 0;
        eo->has_random = random->count() > 0;
        eo->has_seed = seed->count() > 0;
        eo->command_line = command_line;
        run = [eo] { return estimate::run_estimate(*eo, std::cout, std::cerr); };
    });
}

}  // namespace sileak::cli
