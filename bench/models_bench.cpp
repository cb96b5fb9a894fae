// The model-load benchmark's own program (bench/models_load.sh runs it; not a test).
//   models_bench flatten LIB SECTION OUT          the whole section, flattened, into OUT
//   models_bench derive LIB SECTION DECK DIR [FILE...]
//                                                  the derived include of DECK's devices into DIR (each FILE
//                                                  a run file the deck includes by its file name); prints its path
#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <memory>
#include <sstream>

#include "sim/derived_models.h"
#include "sim/models.h"

namespace fs = std::filesystem;
using namespace sileak;

namespace {

std::string slurp(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

int usage() {
    std::cerr << "usage: models_bench flatten LIB SECTION OUT | derive LIB SECTION DECK DIR [FILE...]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 5) return usage();
    const std::string what = argv[1], lib = argv[2], section = argv[3];
    try {
        const auto t0 = std::chrono::steady_clock::now();
        if (what == "flatten" && argc == 5) {
            sim::FlatModels flat(lib, section);
            std::ofstream(argv[4], std::ios::binary) << flat.flat_text();
            std::map<std::string, size_t> kinds;
            for (auto& u : flat.units())
                ++kinds[u.kind == sim::Unit::Kind::subckt ? "subckt" : u.kind == sim::Unit::Kind::model ? "model"
                        : u.kind == sim::Unit::Kind::param ? "param" : "other"];
            std::cerr << "models_bench: " << flat.cards().size() << " cards, " << flat.units().size() << " units (";
            for (auto& [k, n] : kinds) std::cerr << k << " " << n << " ";
            std::cerr << "), scale " << flat.scale() << ", "
                      << std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count() << " s\n";
            return 0;
        }
        if (what == "derive" && argc >= 6) {
            sim::Job job{"bench", slurp(argv[4]), nullptr, {}};
            for (int i = 6; i < argc; ++i)
                job.files.push_back({fs::path(argv[i]).filename().string(), std::make_shared<const std::string>(slurp(argv[i]))});
            const auto tree = sim::resolve_models(lib, section);
            sim::DeviceModels models(tree, lib, argv[5]);
            const auto devices = sim::deck_devices(job.deck, job.files);
            const auto f = models.derive(devices);
            const auto cut = models.flat().cut(devices);
            std::cerr << "models_bench: " << devices.size() << " device uses, " << cut.kept.size() << " units kept of "
                      << models.flat().units().size() << ", "
                      << std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count() << " s\n";
            for (auto& k : cut.kept)
                if (k.rfind("subckt", 0) == 0 || k.rfind("model", 0) == 0) std::cerr << "  " << k << "\n";
            std::cout << f.path << "\n";
            return 0;
        }
    } catch (const std::exception& e) {
        std::cerr << "models_bench: " << e.what() << "\n";
        return 1;
    }
    return usage();
}
