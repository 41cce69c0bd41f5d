// ============================================================================
// decisions.cpp   slicer decision counts and their probit fit
// ============================================================================
#include "decisions.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>

#include "cli.hpp"
#include "commands.hpp"

namespace miyori {

namespace {

constexpr double pi = 3.14159265358979323846;

double normal_density(double z) { return std::exp(-0.5 * z * z) / std::sqrt(2 * pi); }

// Phi^-1 by bisection, for the starting line only
double normal_quantile(double p)
{
    double low = -40, high = 40;
    for (int i = 0; i < 200; ++i) {
        const double mid = 0.5 * (low + high);
        (normal_cdf(mid) < p ? low : high) = mid;
    }
    return 0.5 * (low + high);
}

std::string describe(double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

}  // namespace

double normal_cdf(double z) { return 0.5 * std::erfc(-z / std::sqrt(2.0)); }

// ----------------------------------------------------------------------------
// decisions of one run
// ----------------------------------------------------------------------------

DecisionCount count_decisions(const WaveTable& table, double vdd, int skip, int count)
{
    if (!(vdd > 0) || skip < 0 || count < 1)
        throw Failure("--vdd must be positive, --skip not negative and --count at least 1");
    const auto& time = table.time();
    const auto edges = crossings(time, table.column("clk"), vdd / 2, true);
    if (edges.size() < 2)
        throw Failure("fewer than two clock edges");
    const double period = (edges.back() - edges.front()) / double(edges.size() - 1);

    DecisionCount result;
    const auto& q = table.column("q");
    for (std::size_t k = std::size_t(skip); k < edges.size(); ++k) {
        const double at = edges[k] + 0.75 * period;
        if (at > time.back())
            break;
        const double level = value_at(time, q, at);
        if (std::fabs(level - vdd / 2) < vdd / 4)
            throw Failure("q is " + describe(level) + " V at " + describe(at) + " s, within the middle half");
        ++result.decisions;
        result.ones += level > vdd / 2;
    }
    if (result.decisions != count)
        throw Failure("found " + std::to_string(result.decisions) + " decisions after the first " +
                      std::to_string(skip) + ", expected " + std::to_string(count));
    return result;
}

// ----------------------------------------------------------------------------
// probit fit
// ----------------------------------------------------------------------------

std::vector<DecisionLevel> read_levels(const std::string& path)
{
    std::istringstream in(read_text(path));
    std::vector<DecisionLevel> levels;
    std::string line;
    for (int number = 1; std::getline(in, line); ++number) {
        const auto fields = words_of(line);
        if (fields.empty())
            continue;
        const std::string where = path + " line " + std::to_string(number);
        if (fields.size() != 3)
            throw Failure(where + ": expected 'input_mv ones decisions'");
        DecisionLevel level;
        level.input_mv = parse_number(fields[0], where);
        level.ones = int(parse_integer(fields[1], where));
        level.decisions = int(parse_integer(fields[2], where));
        if (level.decisions < 1 || level.ones < 0 || level.ones > level.decisions)
            throw Failure(where + ": ones must lie from 0 to decisions, and decisions be at least 1");
        levels.push_back(level);
    }
    return levels;
}

ProbitFit fit_probit(const std::vector<DecisionLevel>& input)
{
    std::vector<DecisionLevel> levels = input;
    std::sort(levels.begin(), levels.end(),
              [](const DecisionLevel& a, const DecisionLevel& b) { return a.input_mv < b.input_mv; });
    if (levels.size() < 3)
        throw Failure("fewer than three input levels");
    int mixed = 0;
    ProbitFit fit;
    for (std::size_t i = 0; i < levels.size(); ++i) {
        if (i > 0 && !(levels[i].input_mv > levels[i - 1].input_mv))
            throw Failure("input level " + describe(levels[i].input_mv) + " mV is given twice");
        mixed += levels[i].ones > 0 && levels[i].ones < levels[i].decisions;
        fit.decisions += levels[i].decisions;
    }
    if (mixed < 2)
        throw Failure("fewer than two levels hold both decisions, so no spread can be fit");

    // Starting line through the clipped probits, weighted by the decisions.
    // The line is eta = a + b x, so b = 1 / sigma and a = -trip / sigma.
    double sw = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (const auto& level : levels) {
        const double n = level.decisions;
        const double fraction = std::clamp(level.ones / n, 0.5 / n, 1 - 0.5 / n);
        const double y = normal_quantile(fraction);
        sw += n;
        sx += n * level.input_mv;
        sy += n * y;
        sxx += n * level.input_mv * level.input_mv;
        sxy += n * level.input_mv * y;
    }
    double b = (sw * sxy - sx * sy) / (sw * sxx - sx * sx);
    double a = (sy - b * sx) / sw;

    // Fisher scoring, whose step halves while the likelihood falls
    auto likelihood = [&](double a0, double b0) {
        double sum = 0;
        for (const auto& level : levels) {
            const double eta = a0 + b0 * level.input_mv;
            const double p = std::clamp(normal_cdf(eta), 1e-300, 1.0), q = std::clamp(normal_cdf(-eta), 1e-300, 1.0);
            sum += level.ones * std::log(p) + (level.decisions - level.ones) * std::log(q);
        }
        return sum;
    };
    double info_aa = 0, info_ab = 0, info_bb = 0;
    bool converged = false;
    for (fit.iterations = 1; fit.iterations <= 100; ++fit.iterations) {
        double grad_a = 0, grad_b = 0;
        info_aa = info_ab = info_bb = 0;
        for (const auto& level : levels) {
            const double x = level.input_mv, eta = a + b * x;
            const double p = normal_cdf(eta), q = normal_cdf(-eta), density = normal_density(eta);
            if (!(p > 0) || !(q > 0))
                continue;
            const double score = density * (level.ones / p - (level.decisions - level.ones) / q);
            const double weight = level.decisions * density * density / (p * q);
            grad_a += score;
            grad_b += score * x;
            info_aa += weight;
            info_ab += weight * x;
            info_bb += weight * x * x;
        }
        const double det = info_aa * info_bb - info_ab * info_ab;
        if (!(det > 0))
            throw Failure("the fit lost its information matrix");
        double step_a = (info_bb * grad_a - info_ab * grad_b) / det;
        double step_b = (info_aa * grad_b - info_ab * grad_a) / det;
        const double before = likelihood(a, b);
        double scale = 1;
        while (likelihood(a + scale * step_a, b + scale * step_b) < before - 1e-12 && scale > 1e-6)
            scale /= 2;
        a += scale * step_a;
        b += scale * step_b;
        if (std::fabs(scale * step_a) < 1e-10 * (1 + std::fabs(a)) && std::fabs(scale * step_b) < 1e-10 * std::fabs(b)) {
            converged = true;
            break;
        }
    }
    if (!converged)
        throw Failure("the fit did not converge in 100 steps");
    if (!(b > 0))
        throw Failure("ones fall as the input rises; check the input's sign and the level order");

    const double det = info_aa * info_bb - info_ab * info_ab;
    const double var_a = info_bb / det, var_b = info_aa / det, cov_ab = -info_ab / det;
    fit.sigma_mv = 1 / b;
    fit.trip_mv = -a / b;
    fit.sigma_error_mv = std::sqrt(var_b) / (b * b);
    // trip = -a/b: gradient (-1/b, a/b^2)
    const double ga = -1 / b, gb = a / (b * b);
    fit.trip_error_mv = std::sqrt(ga * ga * var_a + 2 * ga * gb * cov_ab + gb * gb * var_b);
    return fit;
}

// ----------------------------------------------------------------------------
// subcommands
// ----------------------------------------------------------------------------

int run_decisions(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"wave", "vdd", "skip", "count"});
    const DecisionCount result = count_decisions(WaveTable::read(arguments.text("wave")), arguments.number("vdd"),
                                                 int(arguments.integer("skip", 0)), int(arguments.integer("count")));
    std::printf("decisions = %d\n", result.decisions);
    std::printf("ones = %d\n", result.ones);
    return 0;
}

int run_probit(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"levels"});
    const ProbitFit fit = fit_probit(read_levels(arguments.text("levels")));
    std::printf("sigma_mv = %.4g\n", fit.sigma_mv);
    std::printf("sigma_error_mv = %.4g\n", fit.sigma_error_mv);
    std::printf("trip_mv = %.4g\n", fit.trip_mv);
    std::printf("trip_error_mv = %.4g\n", fit.trip_error_mv);
    std::printf("decisions = %d\n", fit.decisions);
    return 0;
}

}  // namespace miyori
