// ============================================================================
// test_transmitter.cpp   PRBS, Gaussian source and bench transmitter
// ============================================================================
#include <cmath>
#include <set>
#include <sstream>

#include "check.hpp"
#include "prbs.hpp"
#include "random.hpp"
#include "transmitter.hpp"

using namespace miyori;

namespace {

// PWL points of one leg as written in the subcircuit
std::vector<std::pair<double, double>> pwl_points(const std::string& netlist, const std::string& source)
{
    std::vector<std::pair<double, double>> points;
    std::istringstream in(netlist);
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        if (line.rfind(source + " ", 0) == 0) {
            inside = true;
            continue;
        }
        if (!inside)
            continue;
        if (line.rfind("+", 0) != 0)
            break;
        std::istringstream row(line.substr(1));
        std::string word;
        std::vector<double> values;
        while (row >> word)
            if (word != ")")
                values.push_back(std::stod(word));
        for (std::size_t i = 0; i + 1 < values.size(); i += 2)
            points.push_back({values[i], values[i + 1]});
        if (line.find(')') != std::string::npos)
            break;
    }
    return points;
}

}  // namespace

// ----------------------------------------------------------------------------
// PRBS-7
// ----------------------------------------------------------------------------

TEST_CASE(prbs7_has_period_127_and_64_ones)
{
    Prbs7 prbs(1);
    std::vector<int> bits;
    for (int i = 0; i < 254; ++i)
        bits.push_back(prbs.next());
    int ones = 0;
    for (int i = 0; i < 127; ++i) {
        ones += bits[i];
        check::expect(bits[i] == bits[i + 127], "period 127");
    }
    check::near(ones, 64, 0, "ones in a period");
    std::set<unsigned> states;
    Prbs7 walk(5);
    for (int i = 0; i < 127; ++i) {
        states.insert(walk.state());
        walk.next();
    }
    check::near(double(states.size()), 127, 0, "every nonzero state once");
}

TEST_CASE(prbs7_follows_x7_x6_recurrence)
{
    Prbs7 prbs(0x55);
    std::vector<int> bits;
    for (int i = 0; i < 300; ++i)
        bits.push_back(prbs.next());
    for (int n = 7; n < 300; ++n)
        check::expect(bits[n] == (bits[n - 6] ^ bits[n - 7]), "b(n) = b(n-6) xor b(n-7)");
}

TEST_CASE(prbs7_state_from_any_seed_is_nonzero)
{
    for (long seed : {0L, 1L, 126L, 127L, -1L, 1000000L})
        check::expect(prbs7_state_from_seed(seed) >= 1 && prbs7_state_from_seed(seed) <= 127, "state in 1..127");
    bool refused = false;
    try {
        Prbs7 zero(0);
    } catch (const std::invalid_argument&) {
        refused = true;
    }
    check::expect(refused, "zero state refused");
}

// ----------------------------------------------------------------------------
// Gaussian source
// ----------------------------------------------------------------------------

TEST_CASE(gaussian_source_has_unit_variance_and_repeats)
{
    GaussianSource first(7), second(7), other(8);
    double sum = 0, squares = 0;
    bool differs = false;
    const int count = 200000;
    for (int i = 0; i < count; ++i) {
        const double value = first.next();
        check::expect(value == second.next(), "same seed, same values");
        differs = differs || value != other.next();
        sum += value;
        squares += value * value;
    }
    check::expect(differs, "another seed gives other values");
    check::near(sum / count, 0.0, 0.01, "mean");
    check::near(std::sqrt(squares / count), 1.0, 0.01, "standard deviation");
}

// ----------------------------------------------------------------------------
// stimulus
// ----------------------------------------------------------------------------

TEST_CASE(random_jitter_rms_for_a_fixed_seed)
{
    TransmitterSettings settings;
    settings.bits = 20000;
    settings.sinusoidal_jitter_ui = 0;
    const Stimulus stimulus = make_stimulus(settings);
    double squares = 0, largest = 0;
    for (std::size_t n = 0; n < stimulus.edges.size(); ++n) {
        const double jitter = stimulus.edges[n] - stimulus.nominal_edges[n];
        squares += jitter * jitter;
        largest = std::max(largest, std::fabs(jitter));
    }
    const double rms = std::sqrt(squares / stimulus.edges.size());
    check::near(rms, 0.5e-12, 0.02e-12, "0.01 UI rms");
    check::expect(largest > 3 * 0.5e-12 && largest < 6 * 0.5e-12, "peak of 20000 Gaussian edges 3 to 6 sigma");
}

TEST_CASE(sinusoidal_jitter_peak_and_frequency)
{
    TransmitterSettings settings;
    settings.bits = 400;  // two periods of 100 MHz
    settings.random_jitter_ui = 0;
    const Stimulus stimulus = make_stimulus(settings);
    double highest = -1, lowest = 1;
    int sign_changes = 0;
    double previous = 0;
    for (std::size_t n = 0; n < stimulus.edges.size(); ++n) {
        const double jitter = stimulus.edges[n] - stimulus.nominal_edges[n];
        highest = std::max(highest, jitter);
        lowest = std::min(lowest, jitter);
        if (n > 0 && (jitter > 0) != (previous > 0))
            ++sign_changes;
        previous = jitter;
    }
    check::near(highest - lowest, 0.05 * 50e-12, 0.001 * 50e-12, "0.05 UI peak to peak");
    check::expect(sign_changes >= 3 && sign_changes <= 5, "two periods in 20 ns");
}

TEST_CASE(stimulus_timing_and_patterns)
{
    TransmitterSettings settings;
    settings.bits = 8;
    settings.leadin = 10;
    settings.start = 1e-9;
    settings.pattern = Pattern::clock;
    settings.jitter = false;
    const Stimulus clock = make_stimulus(settings);
    check::near(clock.bit_centres.front(), 1e-9 + 10 * 50e-12 + 25e-12, 1e-18, "first bit centre");
    check::near(clock.bit_centres[3] - clock.bit_centres[2], 50e-12, 1e-18, "20 Gb/s");
    for (int n = 0; n < 8; ++n)
        check::expect(clock.levels[n] == (n % 2 == 0 ? 1 : -1), "clock is 1010");

    settings.pattern = Pattern::pulse;
    const Stimulus pulse = make_stimulus(settings);
    check::expect(pulse.levels[0] == 1 && pulse.levels[1] == 0 && pulse.levels[7] == 0, "one pulse then zero");
    check::near(full_ramp(12e-12) * 0.6, 12e-12, 1e-18, "20 to 80 % of the ramp");
}

TEST_CASE(pwl_holds_zero_differential_in_the_lead_in)
{
    TransmitterSettings settings;
    settings.bits = 50;
    settings.leadin = 30;
    const Stimulus stimulus = make_stimulus(settings);
    std::ostringstream netlist;
    write_subcircuit(netlist, settings, stimulus);
    const auto positive = pwl_points(netlist.str(), "Vp");
    const auto negative = pwl_points(netlist.str(), "Vn");
    check::expect(positive.size() > 10 && positive.size() == negative.size(), "both legs written");

    // both legs at the common mode until the first ramp starts
    const double first_ramp = stimulus.edges.front() - 0.5 * full_ramp(12e-12);
    check::near(positive[1].first, first_ramp, 1e-17, "first ramp start");
    check::near(first_ramp, 30 * 50e-12 - 10e-12, 2e-12, "after 30 lead-in bits");
    for (std::size_t i = 0; i < 2; ++i) {
        check::near(positive[i].second, 0.35, 1e-12, "positive leg at common mode");
        check::near(negative[i].second, 0.35, 1e-12, "negative leg at common mode");
    }

    // 1.6 V differential source swing and a 20 ps full ramp
    double low = 1e9, high = -1e9;
    for (std::size_t i = 0; i < positive.size(); ++i) {
        low = std::min(low, positive[i].second - negative[i].second);
        high = std::max(high, positive[i].second - negative[i].second);
    }
    check::near(high - low, 1.6, 1e-9, "source swing");
    check::near(positive[2].first - positive[1].first, 20e-12, 1e-16, "ramp 0 to 100 %");
}

TEST_CASE(bits_file_lists_every_bit)
{
    TransmitterSettings settings;
    settings.bits = 20;
    const Stimulus stimulus = make_stimulus(settings);
    std::ostringstream bits;
    write_bits(bits, settings, stimulus);
    std::istringstream in(bits.str());
    std::string line;
    int rows = 0;
    while (std::getline(in, line))
        if (!line.empty() && line[0] != '#') {
            std::istringstream row(line);
            int index, value;
            double centre;
            row >> index >> value >> centre;
            check::expect(index == rows, "indices in order");
            check::expect(value == (stimulus.levels[rows] > 0), "value matches the level");
            check::near(centre, stimulus.bit_centres[rows], 1e-20, "centre time");
            ++rows;
        }
    check::near(rows, 20, 0, "one line a bit");
}
