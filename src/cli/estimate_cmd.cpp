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
    auto* spice = e->add_flag("--spice", eo->spice,
                              "simulate the whole transistor netlist at the libraries' corner and compare each vector (N1)");
    auto& so = eo->spice_options;
    auto* netlist = e->add_option("--netlist", so.netlist, "with --spice: the kit's SPICE file (plain) or the folder of <cell>.spice (extracted)");
    auto* kind = e->add_option("--netlist-kind", so.netlist_kind, "plain or extracted")
                     ->check(CLI::IsMember({"plain", "extracted"}))->capture_default_str();
    auto* jobs = e->add_option("-j,--jobs", so.workers, "ngspice workers")->check(CLI::Range(1, 64))->capture_default_str();
    auto* cache = e->add_option("--cache", so.cache, "result cache folder (default ${XDG_CACHE_HOME:-$HOME/.cache}/sileak)");
    auto* no_cache = e->add_flag("--no-cache", so.no_cache, "run every deck, read and write no cache");
    cache->excludes(no_cache);
    spice->needs(netlist);
    for (auto* o : {netlist, kind, jobs, cache, no_cache}) o->needs(spice);
    e->footer("Exit status: 0 done (with --spice: every vector within N1's bound), 1 a vector's estimate outside N1's "
              "bound of 5 % of the whole netlist, 2 a usage or input error, 3 a whole-netlist run that failed its own "
              "checks or could not run.");
    e->callback([eo, vector, random, seed, command_line, &run] {
        eo->has_vector = vector->count() > 0;
        eo->has_random = random->count() > 0;
        eo->has_seed = seed->count() > 0;
        eo->command_line = command_line;
        run = [eo] { return estimate::run_estimate(*eo, std::cout, std::cerr); };
    });
}

}  // namespace sileak::cli
