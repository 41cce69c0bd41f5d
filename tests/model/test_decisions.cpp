// ============================================================================
// test_decisions.cpp   known answers for decision counts and the probit fit
// ============================================================================
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "cli.hpp"
#include "decisions.hpp"
#include "random.hpp"

using namespace miyori;

namespace {

constexpr double vdd = 0.7;

template <typename Body>
bool fails(Body body)
{
    try {
        body();
    } catch (const Failure&) {
        return true;
    }
    return false;
}

// Expected counts at trip + z sigma, exact to one decision in a million
std::vector<DecisionLevel> expected_levels(double trip_mv, double sigma_mv, const std::vector<double>& z, int each)
{
    std::vector<DecisionLevel> levels;
    for (double step : z) {
        const double input = trip_mv + step * 4.29;
        levels.push_back({input, int(std::lround(each * normal_cdf((input - trip_mv) / sigma_mv))), each});
    }
    return levels;
}

// clk at 200 ps from 100 ps with 20 ps edges, q following pattern[k] from
// 40 ps after edge k
std::string decision_wave(const std::string& pattern, double q_high = vdd, double stop_s = -1)
{
    std::ostringstream text;
    text << "time clk q\n";
    const double stop = stop_s > 0 ? stop_s : 100e-12 + 200e-12 * pattern.size();
    double q = 0;
    for (double t = 0; t <= stop + 1e-15; t += 1e-12) {
        const double age = std::fmod(t + 200e-12 - 100e-12, 200e-12);
        const double clock = age < 20e-12 ? vdd * age / 20e-12 : age < 100e-12 ? vdd
                           : age < 120e-12 ? vdd * (1 - (age - 100e-12) / 20e-12) : 0.0;
        const int k = int(std::floor((t - 140e-12) / 200e-12));
        if (t >= 140e-12 && k >= 0 && k < int(pattern.size()))
            q = pattern[std::size_t(k)] == '1' ? q_high : 0.0;
        text << t << " " << (t < 100e-12 ? 0.0 : clock) << " " << q << "\n";
    }
    return text.str();
}

}  // namespace

TEST_CASE(probit_recovers_trip_and_sigma)
{
    const std::vector<double> z = {-2, -1, 0, 1, 2};
    const ProbitFit fit = fit_probit(expected_levels(-7.3, 4.29, z, 1000000));
    check::count(std::fabs(fit.sigma_mv - 4.29) < 0.005, "sigma 4.29 mV from exact counts");
    check::count(std::fabs(fit.trip_mv + 7.3) < 0.005, "trip -7.3 mV from exact counts");
    check::count(fit.decisions == 5000000, "every decision counted");

    // Fisher's answer for symmetric levels: (se/sigma)^2 = 1 / (n sum w z^2)
    double information = 0;
    for (double step : z) {
        const double p = normal_cdf(step), density = std::exp(-0.5 * step * step) / std::sqrt(2 * 3.14159265358979);
        information += density * density / (p * (1 - p)) * step * step;
    }
    check::count(std::fabs(fit.sigma_error_mv / 4.29 - 1 / std::sqrt(1000000 * information)) < 1e-5,
                 "standard error of sigma from the Fisher information");

    const ProbitFit doubled = fit_probit(expected_levels(-7.3, 8.58, z, 1000000));
    check::count(std::fabs(doubled.sigma_mv - 8.58) < 0.01, "twice the sigma fits as twice");
    check::count(std::fabs(doubled.sigma_mv - fit.sigma_mv) > 4, "a factor of 2 in sigma is seen");
}

TEST_CASE(probit_reads_levels_in_any_order)
{
    const std::string folder = check::scratch("probit");
    check::write_file(folder + "/up.txt", "-8 3 32\n-4 9 32\n0 17 32\n4 25 32\n8 30 32\n");
    check::write_file(folder + "/down.txt", "8 30 32\n4 25 32\n0 17 32\n-4 9 32\n-8 3 32\n");
    const ProbitFit up = fit_probit(read_levels(folder + "/up.txt"));
    const ProbitFit down = fit_probit(read_levels(folder + "/down.txt"));
    check::count(std::fabs(up.sigma_mv - down.sigma_mv) < 1e-9 && std::fabs(up.trip_mv - down.trip_mv) < 1e-9,
                 "ascending and descending levels fit alike");
    check::count(up.sigma_mv > 3 && up.sigma_mv < 9 && std::fabs(up.trip_mv) < 2, "32 decisions a level fit near");

    // ones that fall as the input rises, as from a swapped input
    check::write_file(folder + "/swapped.txt", "-8 30 32\n-4 25 32\n0 17 32\n4 9 32\n8 3 32\n");
    check::count(fails([&] { fit_probit(read_levels(folder + "/swapped.txt")); }), "a swapped sign fails");
    // levels written against the wrong counts, the same counts in reverse
    check::write_file(folder + "/relabelled.txt", "8 3 32\n4 9 32\n0 17 32\n-4 25 32\n-8 30 32\n");
    check::count(fails([&] { fit_probit(read_levels(folder + "/relabelled.txt")); }), "a reversed level order fails");
}

TEST_CASE(probit_refuses_what_cannot_be_fit)
{
    const std::string folder = check::scratch("probit_bad");
    auto refused = [&](const std::string& name, const std::string& text) {
        check::write_file(folder + "/" + name, text);
        return fails([&] { fit_probit(read_levels(folder + "/" + name)); });
    };
    check::count(refused("ones.txt", "-8 32 32\n0 32 32\n8 32 32\n"), "all ones at every level fails");
    check::count(refused("zeros.txt", "-8 0 32\n0 0 32\n8 0 32\n"), "all zeros at every level fails");
    check::count(refused("step.txt", "-8 0 32\n-4 0 32\n0 16 32\n4 32 32\n8 32 32\n"), "a step with one mixed level fails");
    check::count(refused("two.txt", "-4 9 32\n4 25 32\n"), "two levels fail");
    check::count(refused("twice.txt", "-4 9 32\n-4 12 32\n4 25 32\n"), "a level given twice fails");
    check::count(refused("garbled.txt", "-8 3 32\n-4 nine 32\n0 17 32\n4 25 32\n"), "a garbled count fails");
    check::count(refused("short.txt", "-8 3 32\n-4 9\n0 17 32\n4 25 32\n"), "a short line fails");
    check::count(refused("over.txt", "-8 3 32\n-4 33 32\n0 17 32\n4 25 32\n"), "more ones than decisions fails");
    check::count(refused("empty.txt", ""), "an empty file fails");
    check::count(fails([&] { read_levels(folder + "/missing.txt"); }), "a missing file fails");
}

TEST_CASE(decisions_counted_from_q)
{
    const WaveTable wave = WaveTable::parse(decision_wave("0011010111"), "pattern");
    const DecisionCount all = count_decisions(wave, vdd, 0, 10);
    check::count(all.decisions == 10 && all.ones == 6, "six ones in ten decisions");
    const DecisionCount later = count_decisions(wave, vdd, 2, 8);
    check::count(later.decisions == 8 && later.ones == 6, "the first two left out");
    const DecisionCount zeros = count_decisions(WaveTable::parse(decision_wave("1100000000"), "zeros"), vdd, 2, 8);
    check::count(zeros.ones == 0, "ones before the skip are not counted");

    check::count(fails([&] { count_decisions(wave, vdd, 0, 11); }), "fewer decisions than asked fails");
    check::count(fails([&] { count_decisions(WaveTable::parse(decision_wave("0011010111", vdd / 2), "mid"), vdd, 0, 10); }),
                 "q in the middle of the supply fails");
    check::count(fails([&] { count_decisions(WaveTable::parse("time clk\n0 0\n1e-10 0.7\n", "no q"), vdd, 0, 1); }),
                 "a run without q fails");
    check::count(fails([&] { count_decisions(WaveTable::parse("time clk q\n0 0 0\n1e-10 0 0\n", "flat"), vdd, 0, 1); }),
                 "a run without clock edges fails");
}
