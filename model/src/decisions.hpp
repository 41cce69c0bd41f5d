// ============================================================================
// decisions.hpp   slicer decision counts and their probit fit
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace miyori {

struct DecisionCount {
    int decisions = 0;
    int ones = 0;
};

// Decision k is q at three quarters of a clock period after the k-th rising
// crossing of clk at vdd/2, the first 'skip' of them left out. Exactly
// 'count' decisions must follow, each with q clear of the middle half of the
// supply.
DecisionCount count_decisions(const WaveTable& table, double vdd, int skip, int count);

struct DecisionLevel {
    double input_mv = 0;
    int ones = 0;
    int decisions = 0;
};

// 'input_mv ones decisions' lines, any order
std::vector<DecisionLevel> read_levels(const std::string& path);

struct ProbitFit {
    double trip_mv = 0;
    double sigma_mv = 0;
    double trip_error_mv = 0;   // standard errors from the Fisher information
    double sigma_error_mv = 0;
    int decisions = 0;
    int iterations = 0;
};

// Maximum likelihood of P(one) = Phi((x - trip) / sigma). Ones must rise with
// the input, and at least two levels must hold both decisions, because
// otherwise a step at any sigma down to zero fits as well.
ProbitFit fit_probit(const std::vector<DecisionLevel>& levels);

double normal_cdf(double z);

}  // namespace miyori
