#include "estimate/vectors.h"

#include <filesystem>
#include <fstream>
#include <random>
#include <sstream>

#include "estimate/error.h"

namespace sileak::estimate {

namespace {

std::string trimmed(const std::string& s) {
    const char* blank = " \t\r\n";
    const size_t b = s.find_first_not_of(blank);
    if (b == std::string::npos) return "";
    return s.substr(b, s.find_last_not_of(blank) - b + 1);
}

}  // namespace

std::vector<Vector> read_vectors(const std::string& path, const std::vector<std::string>& inputs) {
    std::error_code ec;
    if (std::filesystem::is_directory(path, ec)) throw EstimateError("--vectors " + path + ": a folder, not a file");
    std::ifstream in(path, std::ios::binary);
    if (!in) throw EstimateError("--vectors " + path + ": cannot be read");
    std::vector<Vector> out;
    std::string line;
    size_t number = 0;
    bool first = true;
    while (std::getline(in, line)) {
        ++number;
        const std::string text = trimmed(line);
        if (text.empty()) continue;
        const std::string where = "line " + std::to_string(number) + " of " + path;
        if (first && text[0] == '#') {
            std::istringstream names(text.substr(1));
            std::string name;
            size_t k = 0;
            while (names >> name) {
                if (k >= inputs.size())
                    throw EstimateError(where + " names " + name + " after all " + std::to_string(inputs.size()) +
                                        " inputs of the design");
                if (name != inputs[k])
                    throw EstimateError(where + " names " + name + " as input " + std::to_string(k + 1) +
                                        ", where the design has " + inputs[k]);
                ++k;
            }
            if (k < inputs.size())
                throw EstimateError(where + " names " + std::to_string(k) + " inputs; the design has " +
                                    std::to_string(inputs.size()) + ", the next being " + inputs[k]);
            first = false;
            continue;
        }
        first = false;
        out.push_back({text, where});
    }
    if (in.bad()) throw EstimateError("--vectors " + path + ": cannot be read");
    if (out.empty()) throw EstimateError("--vectors " + path + " holds no vector");
    return out;
}

std::vector<Vector> random_vectors(std::uint64_t count, std::uint64_t seed, size_t width) {
    std::mt19937_64 draw(seed);
    std::vector<Vector> out;
    for (std::uint64_t v = 0; v < count; ++v) {
        std::string bits(width, '0');
        for (auto& b : bits) b = (draw() >> 63) ? '1' : '0';
        out.push_back({bits, "--random vector " + std::to_string(v + 1) + " of " + std::to_string(count)});
    }
    return out;
}

}  // namespace sileak::estimate
