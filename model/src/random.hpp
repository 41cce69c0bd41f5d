// ============================================================================
// random.hpp   portable fixed-seed Gaussian numbers
// ============================================================================
#pragma once

#include <cstdint>
#include <random>

namespace miyori {

// Box-Muller on mt19937_64, whose output the standard fixes, so that a seed
// gives the same values with every library
class GaussianSource {
public:
    explicit GaussianSource(std::uint64_t seed) : engine_(seed) {}
    double next();

private:
    double uniform();

    std::mt19937_64 engine_;
    bool has_spare_ = false;
    double spare_ = 0;
};

}  // namespace miyori
