// ============================================================================
// random.cpp   Box-Muller transform
// ============================================================================
#include "random.hpp"

#include <cmath>

namespace miyori {

double GaussianSource::uniform()
{
    // 53 random bits, offset by half a step so the value is never 0
    return (double(engine_() >> 11) + 0.5) * 0x1.0p-53;
}

double GaussianSource::next()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    const double radius = std::sqrt(-2.0 * std::log(uniform()));
    const double angle = 2.0 * 3.14159265358979323846 * uniform();
    spare_ = radius * std::sin(angle);
    has_spare_ = true;
    return radius * std::cos(angle);
}

}  // namespace miyori
