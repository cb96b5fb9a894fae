// The sileak side of the Liberty speed benchmark (bench/liberty_speed.sh times it from outside, with
// start-up, as it times Yosys and OpenSTA). MODE parse: read and parse FILE. MODE parse-write: parse and
// write the text back (to memory). Prints one line with its own in-process times, so the start-up
// share can be seen; exit 1 on any parse or write error.
#include <chrono>
#include <cstring>
#include <iostream>
#include <string>

#include "liberty/reader.h"
#include "liberty/writer.h"
#include "version/version.h"

namespace {

long count_groups(const sileak::liberty::Group& g) {
    long n = 1;
    for (const auto& it : g.items)
        if (auto* sub = std::get_if<std::unique_ptr<sileak::liberty::Group>>(&it)) n += count_groups(**sub);
    return n;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc == 2 && std::strcmp(argv[1], "--version") == 0) {
        std::cout << sileak::version::text();
        return 0;
    }
    if (argc != 3 || (std::strcmp(argv[1], "parse") != 0 && std::strcmp(argv[1], "parse-write") != 0)) {
        std::cerr << "usage: liberty_bench parse|parse-write FILE, or liberty_bench --version\n";
        return 2;
    }
    bool do_write = std::strcmp(argv[1], "parse-write") == 0;
    try {
        auto t0 = std::chrono::steady_clock::now();
        sileak::liberty::Group lib = sileak::liberty::parse_file(argv[2]);
        auto t1 = std::chrono::steady_clock::now();
        size_t written = 0;
        if (do_write) written = sileak::liberty::write(lib).size();
        auto t2 = std::chrono::steady_clock::now();
        std::cout << "liberty_bench " << argv[1] << ": " << count_groups(lib) << " groups, parse "
                  << std::chrono::duration<double>(t1 - t0).count() << " s";
        if (do_write)
            std::cout << ", write " << std::chrono::duration<double>(t2 - t1).count() << " s, " << written
                      << " bytes written";
        std::cout << "\n";
    } catch (const std::exception& e) {
        std::cerr << "liberty_bench: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
