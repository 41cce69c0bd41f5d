// ============================================================================
// prbs.cpp   PRBS-7 generator
// ============================================================================
#include "prbs.hpp"

#include <stdexcept>

namespace miyori {

Prbs7::Prbs7(unsigned state) : state_(state & 0x7Fu)
{
    if (state_ == 0)
        throw std::invalid_argument("PRBS-7 state must be nonzero");
}

int Prbs7::next()
{
    const unsigned bit = ((state_ >> 5) ^ (state_ >> 6)) & 1u;
    state_ = ((state_ << 1) | bit) & 0x7Fu;
    return int(bit);
}

unsigned prbs7_state_from_seed(long seed)
{
    const long remainder = seed % prbs7_period;
    return unsigned(remainder < 0 ? remainder + prbs7_period : remainder) + 1u;
}

}  // namespace miyori
