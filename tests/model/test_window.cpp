// ============================================================================
// test_window.cpp   known answers for the four-phase window measurement
// ============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

#include "check.hpp"
#include "cli.hpp"
#include "window.hpp"

using namespace miyori;

namespace {

constexpr double vdd = 0.7;

double ramp(double t, double edge)
{
    const double x = (t - edge) / 4 + 0.5;
    return x < 0 ? 0 : (x > 1 ? 1 : x);
}

// clock k rises at 50k + 200m ps with 4 ps ramps, high for 100 ps
double clock(double t, int k)
{
    double p = t - 50 * k + 100;
    p = p - 200 * std::trunc(p / 200);
    if (p < 0)
        p += 200;
    p -= 100;
    if (p >= 50)
        return (1 - ramp(p, 100)) * vdd;
    if (p >= -50)
        return ramp(p, 0) * vdd;
    return (1 - ramp(p, -100)) * vdd;
}

int bit(int n) { return (n / 4 + (n % 4 == 1) + (n % 4 == 3) * (n / 8)) % 2; }

// d[k] moves to bit 4m + k a fixed delay after its own clock edge m
double data(double t, int k, double delay)
{
    const int m = int(std::trunc((t - 50 * k - delay) / 200 + 100.5)) - 100;
    const int before = m < 1 ? 0 : bit(4 * (m - 1) + k);
    const int after = m < 0 ? 0 : bit(4 * m + k);
    const double edge = 50 * k + 200 * m + delay;
    return (before + (after - before) * ramp(t, edge)) * vdd;
}

// The delays 40, 30, 70 and 20 ps give these setup and hold times at the
// capture edges:
//   d0 on ck0 fall  60 / 140     d1 on ck0 rise  120 / 80
//   d2 on ck0 rise  30 / 170     d3 on ck0 fall  130 / 70
std::string known_waves(const std::string& header = "time v(ck0) v(ck1) v(ck2) v(ck3) v(d0) v(d1) v(d2) v(d3)")
{
    std::string text = header + "\n";
    for (int t = 0; t <= 2400; ++t) {
        char line[200];
        std::snprintf(line, sizeof line, "%.6e %.5f %.5f %.5f %.5f %.5f %.5f %.5f %.5f\n", t * 1e-12, clock(t, 0),
                      clock(t, 1), clock(t, 2), clock(t, 3), data(t, 0, 40), data(t, 1, 30), data(t, 2, 70),
                      data(t, 3, 20));
        text += line;
    }
    return text;
}

std::string known_bits()
{
    std::string bits;
    for (int n = 0; n < 60; ++n)
        bits += char('0' + bit(n));
    return bits;
}

WindowResult measured(const std::string& waves, const std::string& bits)
{
    return measure_windows(WaveTable::parse(waves, "waves"), bits, vdd, -10e-12, 50e-12, 250e-12);
}

std::string replace_line(const std::string& text, int number, const std::string& line)
{
    std::istringstream in(text);
    std::string result, current;
    for (int n = 1; std::getline(in, current); ++n)
        result += (n == number ? line : current) + "\n";
    return result;
}

std::string keep_columns(const std::string& text, std::size_t count)
{
    std::istringstream in(text);
    std::string result, line;
    while (std::getline(in, line)) {
        std::istringstream row(line);
        std::string field, kept;
        for (std::size_t i = 0; i < count && row >> field; ++i)
            kept += (i ? " " : "") + field;
        result += kept + "\n";
    }
    return result;
}

}  // namespace

TEST_CASE(window_of_known_waveforms)
{
    const WindowResult result = measured(known_waves(), known_bits());
    auto window = [&](int k) { return 1e12 * std::fmin(result.phases[k].setup_s, result.phases[k].hold_s); };
    check::count_near(1e12 * result.phases[0].setup_s, 60, 0.5, "setup_d0_ps");
    check::count_near(1e12 * result.phases[0].hold_s, 140, 0.5, "hold_d0_ps");
    check::count_near(window(0), 60, 0.5, "window_d0_ps");
    check::count_near(1e12 * result.phases[1].setup_s, 120, 0.5, "setup_d1_ps");
    check::count_near(1e12 * result.phases[1].hold_s, 80, 0.5, "hold_d1_ps");
    check::count_near(window(1), 80, 0.5, "window_d1_ps");
    check::count_near(window(2), 30, 0.5, "window_d2_ps");
    check::count_near(window(3), 70, 0.5, "window_d3_ps");
    check::count_near(1e12 * result.shortest_s, 30, 0.5, "window_min_ps");
    check::count_near(result.wrong_decisions, 0, 0, "wrong_decisions");

    // one wrong bit in the expected list is one wrong decision
    std::string flipped = known_bits();
    flipped[21] = flipped[21] == '0' ? '1' : '0';
    check::count_near(measured(known_waves(), flipped).wrong_decisions, 1, 0, "a flipped bit is one wrong decision");
}

TEST_CASE(window_stimulus_of_prbs7)
{
    StimulusSettings settings;
    settings.bits = 254;
    settings.t0 = 0;
    settings.ui = 1;
    settings.rise = 0.1;
    settings.h0 = 0.045;
    settings.h1 = 0.02;
    settings.cm = 0.5;
    const Stimulus stimulus = make_stimulus(settings);
    std::string sequence;
    for (int value : stimulus.bits)
        sequence += char('0' + value);
    check::count(sequence.substr(0, 127) == sequence.substr(127, 127), "PRBS-7 repeats after 127 bits");
    check::count(std::count(sequence.begin(), sequence.begin() + 127, '1') == 64, "64 ones in 127 bits");
    check::count(sequence.find("10100") != std::string::npos, "holds 1,0,1,0,0");

    // bit 6 is 1 after bit 5 is 0: +45 mV - 20 mV, split over the two sides
    std::istringstream lines(stimulus.positive);
    std::string line;
    for (int n = 0; n < 15; ++n)
        std::getline(lines, line);
    std::istringstream row(line);
    double time = 0, level = 0;
    row >> time >> level;
    check::count(level > 0.51249 && level < 0.51251, "level h0 - h1 after 0, 1");
}

TEST_CASE(window_refuses_bad_input)
{
    const std::string waves = known_waves();
    const std::string bits = known_bits();
    const std::string folder = check::scratch("window");
    check::count_refusal([&] { WaveTable::read(folder + "/none.txt"); }, "a missing file");
    check::count_refusal([&] { measured(replace_line(waves, 5, "1e-12 0.1 abc 0 0 0 0 0 0"), bits); },
                         "a garbled row");
    check::count_refusal([&] { measured(known_waves("t v(ck0) v(ck1) v(ck2) v(ck3) v(d0) v(d1) v(d2) v(d3)"), bits); },
                         "a missing header");
    check::count_refusal([&] { measured(keep_columns(waves, 8), bits); }, "a missing d3");

    std::istringstream in(waves);
    std::string line, stuck;
    for (int n = 1; std::getline(in, line); ++n) {
        std::istringstream row(line);
        std::vector<std::string> fields;
        for (std::string field; row >> field;)
            fields.push_back(field);
        if (n > 1)
            fields[5] = "0";
        for (std::size_t i = 0; i < fields.size(); ++i)
            stuck += (i ? " " : "") + fields[i];
        stuck += "\n";
    }
    check::count_refusal([&] { measured(stuck, bits); }, "a stuck d0");

    check::write_file(folder + "/bad_bits.txt", "0120\n");
    check::count_refusal([&] { read_bit_word(folder + "/bad_bits.txt"); }, "a bad bit list");

    check::write_file(folder + "/waves.txt", waves);
    check::write_file(folder + "/bits.txt", bits + "\n");
    const int status = check::run(check::binary() + " measure --waves " + folder + "/waves.txt --bits " + folder +
                                  "/bits.txt --vdd 0.7");
    check::count(status != 0, "a missing option");
}
