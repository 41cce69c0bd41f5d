// ============================================================================
// fit.cpp   small dense least squares
// ============================================================================
#include "fit.hpp"

#include <cmath>
#include <stdexcept>

namespace miyori {

std::vector<double> solve_normal_equations(std::vector<std::vector<double>> a, std::vector<double> b)
{
    const std::size_t n = b.size();
    for (std::size_t col = 0; col < n; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < n; ++row)
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col]))
                pivot = row;
        if (std::fabs(a[pivot][col]) < 1e-300)
            throw std::runtime_error("singular least-squares system");
        std::swap(a[col], a[pivot]);
        std::swap(b[col], b[pivot]);
        for (std::size_t row = col + 1; row < n; ++row) {
            const double factor = a[row][col] / a[col][col];
            for (std::size_t k = col; k < n; ++k)
                a[row][k] -= factor * a[col][k];
            b[row] -= factor * b[col];
        }
    }
    std::vector<double> x(n);
    for (std::size_t row = n; row-- > 0;) {
        double sum = b[row];
        for (std::size_t k = row + 1; k < n; ++k)
            sum -= a[row][k] * x[k];
        x[row] = sum / a[row][row];
    }
    return x;
}

std::vector<double> fit_non_negative(const std::vector<std::vector<double>>& rows,
                                     const std::vector<double>& target,
                                     const std::vector<bool>& free_column)
{
    const std::size_t columns = free_column.size();
    std::vector<bool> active(columns, true);
    std::vector<double> result(columns, 0.0);

    // drop the most negative constrained column, once a column at most
    for (std::size_t pass = 0; pass <= columns; ++pass) {
        std::vector<std::size_t> used;
        for (std::size_t c = 0; c < columns; ++c)
            if (active[c])
                used.push_back(c);

        // column scaling for conditioning
        std::vector<double> norm(used.size(), 0.0);
        for (const auto& row : rows)
            for (std::size_t i = 0; i < used.size(); ++i)
                norm[i] += row[used[i]] * row[used[i]];
        for (double& value : norm)
            value = value > 0 ? std::sqrt(value) : 1.0;

        std::vector<std::vector<double>> normal(used.size(), std::vector<double>(used.size(), 0.0));
        std::vector<double> right(used.size(), 0.0);
        for (std::size_t r = 0; r < rows.size(); ++r)
            for (std::size_t i = 0; i < used.size(); ++i) {
                const double xi = rows[r][used[i]] / norm[i];
                right[i] += xi * target[r];
                for (std::size_t k = 0; k < used.size(); ++k)
                    normal[i][k] += xi * rows[r][used[k]] / norm[k];
            }
        std::vector<double> solution = solve_normal_equations(normal, right);

        std::fill(result.begin(), result.end(), 0.0);
        std::size_t worst = columns;
        double worst_value = 0;
        for (std::size_t i = 0; i < used.size(); ++i) {
            result[used[i]] = solution[i] / norm[i];
            if (!free_column[used[i]] && result[used[i]] < worst_value) {
                worst_value = result[used[i]];
                worst = used[i];
            }
        }
        if (worst == columns)
            return result;
        active[worst] = false;
    }
    throw std::runtime_error("non-negative fit did not settle");
}

std::vector<double> log_spaced(double first, double last, int count)
{
    std::vector<double> values(count);
    for (int i = 0; i < count; ++i)
        values[i] = count == 1 ? first : first * std::pow(last / first, double(i) / (count - 1));
    return values;
}

}  // namespace miyori
