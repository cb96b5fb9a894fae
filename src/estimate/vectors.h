// Input vectors for estimate: given on the command line, read from a file, or drawn at random.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

namespace sileak::estimate {

struct Vector {
    std::string bits;  // one character a bit, in the order of Netlist::input_bit_names
    std::string from;  // "line 3 of FILE", "--random vector 2 of 10", or empty for --vector
};

// One vector a line. The first line may name the input bits instead: "# N1 N2 N3 N6 N7", which must be
// the design's input bits in the design's order. Blank lines are skipped; anything else is a vector, and
// checked as one by estimate. Throws EstimateError for a file that cannot be read, a header that differs
// from `inputs` (naming the first difference), and a file without a vector.
std::vector<Vector> read_vectors(const std::string& path, const std::vector<std::string>& inputs);

// `count` vectors of `width` bits from std::mt19937_64 seeded with `seed`: each bit is the top bit of one
// draw, the bits of a vector in order, then the next vector.
std::vector<Vector> random_vectors(std::uint64_t count, std::uint64_t seed, size_t width);

}  // namespace sileak::estimate
