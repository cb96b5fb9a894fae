// EstimateError: every refusal of estimate, an input error (exit status 2); the message names what failed.
#pragma once
#include <stdexcept>

namespace sileak::estimate {

struct EstimateError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}  // namespace sileak::estimate
