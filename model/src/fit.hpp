// ============================================================================
// fit.hpp   least squares with non-negative branch weights
// ============================================================================
#pragma once

#include <vector>

namespace miyori {

// rows of the design matrix, one per residual; columns marked free may go negative
std::vector<double> solve_normal_equations(std::vector<std::vector<double>> matrix,
                                           std::vector<double> right);

std::vector<double> fit_non_negative(const std::vector<std::vector<double>>& rows,
                                     const std::vector<double>& target,
                                     const std::vector<bool>& free_column);

std::vector<double> log_spaced(double first, double last, int count);

}  // namespace miyori
