// ============================================================================
// prbs.hpp   PRBS-7 generator, x^7 + x^6 + 1
// ============================================================================
#pragma once

namespace miyori {

// Bit n is b(n-6) XOR b(n-7). The state holds the last seven bits sent,
// the newest in bit 0, and must not be zero.
class Prbs7 {
public:
    explicit Prbs7(unsigned state);
    int next();
    unsigned state() const { return state_; }

private:
    unsigned state_;
};

constexpr int prbs7_period = 127;

unsigned prbs7_state_from_seed(long seed);

}  // namespace miyori
