// The counts of a chain (R5): --fanin-fanout k and --fanout m, read as "1..5", "3" or "1,2,5".
#pragma once
#include <string>
#include <vector>

namespace sileak::chain {

// A chain has at least one load on the driver (the DUT itself) and one on the DUT.
constexpr int kCountMin = 1;
// Not the specification's, which names none: the reference paper's study goes to 5, and 32 bounds a chain
// at k x inputs + m x outputs + 1 cells (nand3_1 at k = m = 32: 129).
constexpr int kCountMax = 32;

// Items separated by commas, each a count N or a range A..B with A <= B; every count within
// kCountMin..kCountMax and named once. Returns the counts in ascending order. Throws chr::InputError
// (exit status 2) naming `option` and the text: 0, a reversed range, a count named twice, text,
// an empty item.
std::vector<int> parse_counts(const std::string& text, const std::string& option);

}  // namespace sileak::chain
