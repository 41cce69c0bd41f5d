// ============================================================================
// test_dac_steps.cpp   known answers for the DAC code steps
// ============================================================================
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "cli.hpp"
#include "dac_steps.hpp"

using namespace miyori;

namespace {

constexpr double vdd = 0.7;
constexpr double unit_r = 80e3;
constexpr double pull_up = 31.6e3;

// ----------------------------------------------------------------------------
// Loaded R-2R ladders of the offset DAC
// ----------------------------------------------------------------------------

// Output of one ladder with ideal drivers, legs in ohms for bits 0 to 5,
// loaded by the pull-up to vdd. The sink current adds a level common to
// every code and is left out. Nodes 0 to 4 are the ladder's inner nodes and
// node 5 its output.
double ladder(int code, const std::vector<double>& legs, bool complement)
{
    double g[6][6] = {};
    double i[6] = {};
    auto source = [&](int node, double ohms, double volts) {
        g[node][node] += 1 / ohms;
        i[node] += volts / ohms;
    };
    auto resistor = [&](int a, int b, double ohms) {
        g[a][a] += 1 / ohms;
        g[b][b] += 1 / ohms;
        g[a][b] -= 1 / ohms;
        g[b][a] -= 1 / ohms;
    };

    source(0, 2 * unit_r, complement ? vdd : 0);
    for (int bit = 0; bit < 6; ++bit) {
        const bool high = ((code >> bit) & 1) != complement;
        source(bit, legs[bit], high ? vdd : 0);
        if (bit < 5)
            resistor(bit, bit + 1, unit_r);
    }
    source(5, pull_up, vdd);

    // Gaussian elimination, the matrix is diagonally dominant
    for (int pivot = 0; pivot < 6; ++pivot)
        for (int row = pivot + 1; row < 6; ++row) {
            const double factor = g[row][pivot] / g[pivot][pivot];
            for (int column = pivot; column < 6; ++column)
                g[row][column] -= factor * g[pivot][column];
            i[row] -= factor * i[pivot];
        }
    double v[6];
    for (int row = 5; row >= 0; --row) {
        double sum = i[row];
        for (int column = row + 1; column < 6; ++column)
            sum -= g[row][column] * v[column];
        v[row] = sum / g[row][row];
    }
    return v[5];
}

// trimp - trimn at every code, with the true ladder's legs given
TrimLevels ladder_levels(const std::vector<double>& true_legs)
{
    const std::vector<double> ideal(6, 2 * unit_r);
    TrimLevels levels;
    for (int code = 0; code < 64; ++code)
        levels.volts.push_back(ladder(code, true_legs, false) - ladder(code, ideal, true));
    return levels;
}

// Thevenin resistance R against the pull-up leaves 0.2832 of vdd/64 a side
const double ideal_step_v = 2 * vdd / 64 * pull_up / (pull_up + unit_r);

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

std::string level_lines(const TrimLevels& levels)
{
    std::ostringstream text;
    text.precision(12);
    for (std::size_t i = 0; i < levels.volts.size(); ++i)
        text << levels.first + int(i) << " " << levels.volts[i] << "\n";
    return text.str();
}

// trip points of a slicer of the given gain and offset at codes 16 and 48
SlicerTrips trip_pair(const std::string& slicer, const TrimLevels& levels, double gain, double offset_mv)
{
    return {slicer, {16, 48}, {offset_mv + 1e3 * gain * levels.volts[16], offset_mv + 1e3 * gain * levels.volts[48]}};
}

std::string trip_line(const SlicerTrips& trips)
{
    std::ostringstream text;
    text.precision(12);
    text << trips.slicer;
    for (std::size_t i = 0; i < trips.codes.size(); ++i)
        text << " " << trips.codes[i] << " " << trips.mv[i];
    text << "\n";
    return text.str();
}

// 6 mV a code, except 4 mV from code 10 and 9 mV from code 40, or mirrored
TrimLevels uneven_levels(bool mirrored)
{
    TrimLevels levels;
    double volts = -0.2;
    for (int code = 0; code < 64; ++code) {
        levels.volts.push_back(volts);
        double step = 6e-3;
        if (code == 10)
            step = mirrored ? 9e-3 : 4e-3;
        if (code == 40)
            step = mirrored ? 4e-3 : 9e-3;
        volts += step;
    }
    return levels;
}

}  // namespace

// ----------------------------------------------------------------------------
// Known answers
// ----------------------------------------------------------------------------

TEST_CASE(dac_steps_ideal_ladder_is_even)
{
    const TrimLevels levels = ladder_levels(std::vector<double>(6, 2 * unit_r));
    check::near(levels.volts[1] - levels.volts[0], ideal_step_v, 1e-9, "unit step of the loaded ladder");
    const DacSteps steps = dac_steps(levels, {trip_pair("up0", levels, 0.48, -7)});
    check::near(steps.slicers[0].gains.at(0), 480, 1e-6, "gain in mV per V");
    check::near(steps.min.mv, 0.48e3 * ideal_step_v, 1e-6, "smallest step");
    check::near(steps.max.mv, 0.48e3 * ideal_step_v, 1e-6, "largest step");
    check::near(steps.trim_min_mv, 1e3 * ideal_step_v, 1e-6, "smallest step at the trim nodes");
}

// Bit 4's leg at R in place of 2R: 31 to 32 steps back 2.22 codes, 15 to 16
// and 47 to 48 jump 7.11 codes, while the mean of 16 to 48 moves by -1.4 %.
TEST_CASE(dac_steps_wrong_bit4_leg)
{
    std::vector<double> legs(6, 2 * unit_r);
    legs[4] = unit_r;
    const TrimLevels levels = ladder_levels(legs);
    const double mean = (levels.volts[48] - levels.volts[16]) / 32;
    check::near(mean / ideal_step_v - 1, -0.0138, 0.0005, "mean step of codes 16 to 48");

    const double gain = 0.5;
    const DacSteps steps = dac_steps(levels, {trip_pair("dn1", levels, gain, 3)});
    check::near(steps.slicers[0].gains.at(0), 1e3 * gain, 1e-6, "gain in mV per V");
    check::near(steps.min.mv / (1e3 * gain * ideal_step_v), -2.223, 0.002, "step of 31 to 32 in ideal steps");
    check::expect(steps.min.code == 31 && steps.min.slicer == "dn1", "smallest step at 31 to 32 of dn1");
    check::near(steps.max.mv / (1e3 * gain * ideal_step_v), 7.113, 0.002, "step of 15 to 16 in ideal steps");
    check::expect(steps.max.code == 15, "first of the equal largest steps, 15 to 16");
}

TEST_CASE(dac_steps_worst_slicer_in_both_orders)
{
    const TrimLevels levels = uneven_levels(false);
    const SlicerTrips low = trip_pair("up2", levels, 0.4, 12);
    const SlicerTrips high = trip_pair("dn3", levels, 0.6, -20);
    for (const auto& order : {std::vector<SlicerTrips>{low, high}, std::vector<SlicerTrips>{high, low}}) {
        const DacSteps steps = dac_steps(levels, order);
        check::near(steps.min.mv, 0.4 * 4, 1e-9, "4 mV at a gain of 0.4");
        check::expect(steps.min.slicer == "up2" && steps.min.code == 10, "smallest at up2, 10 to 11");
        check::near(steps.max.mv, 0.6 * 9, 1e-9, "9 mV at a gain of 0.6");
        check::expect(steps.max.slicer == "dn3" && steps.max.code == 40, "largest at dn3, 40 to 41");
    }
}

TEST_CASE(dac_steps_worst_code_in_both_orders)
{
    const TrimLevels levels = uneven_levels(true);
    const DacSteps steps = dac_steps(levels, {trip_pair("up0", levels, 0.5, 0)});
    check::near(steps.min.mv, 2.0, 1e-9, "smallest step");
    check::expect(steps.min.code == 40, "smallest at 40 to 41");
    check::near(steps.max.mv, 4.5, 1e-9, "largest step");
    check::expect(steps.max.code == 10, "largest at 10 to 11");
}

TEST_CASE(dac_steps_falling_trip_is_negative)
{
    const TrimLevels levels = uneven_levels(false);
    SlicerTrips pair = trip_pair("up0", levels, 0.5, 0);
    std::swap(pair.mv[0], pair.mv[1]);
    const DacSteps steps = dac_steps(levels, {pair});
    check::expect(steps.max.mv < 0, "a trip point that falls with the code gives negative steps");
}

// Gain 0.5 up to code 32 and 0.4 above it, trip points at 0, 32 and 63. Each
// step takes the gain of its own segment, and a step outside the trip codes
// of a second slicer takes the nearest segment.
TEST_CASE(dac_steps_gain_by_segment)
{
    const TrimLevels levels = uneven_levels(false);
    auto trip_at = [&](int code) {
        if (code <= 32)
            return 0.5e3 * levels.volts[code];
        return 0.5e3 * levels.volts[32] + 0.4e3 * (levels.volts[code] - levels.volts[32]);
    };
    const SlicerTrips whole{"up0", {0, 32, 63}, {trip_at(0), trip_at(32), trip_at(63)}};
    const DacSteps steps = dac_steps(levels, {whole});
    check::near(steps.slicers[0].gains.at(0), 500, 1e-6, "gain of codes 0 to 32");
    check::near(steps.slicers[0].gains.at(1), 400, 1e-6, "gain of codes 32 to 63");
    check::near(steps.min.mv, 0.5 * 4, 1e-9, "4 mV at a gain of 0.5");
    check::expect(steps.min.code == 10, "smallest at 10 to 11");
    check::near(steps.max.mv, 0.4 * 9, 1e-9, "9 mV at a gain of 0.4");
    check::expect(steps.max.code == 40, "largest at 40 to 41");

    const SlicerTrips inner{"dn0", {16, 32, 48}, {trip_at(16), trip_at(32), trip_at(48)}};
    const DacSteps nearest = dac_steps(levels, {inner});
    check::near(nearest.max.mv, 0.4 * 9, 1e-9, "40 to 41 on the upper segment");
    check::near(nearest.min.mv, 0.5 * 4, 1e-9, "10 to 11 below the first trip code on the lower segment");
    check::expect(nearest.min.code == 10, "smallest at 10 to 11");
}

// ----------------------------------------------------------------------------
// Command and bad input
// ----------------------------------------------------------------------------

TEST_CASE(dac_steps_command)
{
    const std::string folder = check::scratch("dac_steps");
    const TrimLevels levels = uneven_levels(false);
    check::write_file(folder + "/levels.txt", level_lines(levels));
    check::write_file(folder + "/trips.txt",
                      trip_line(trip_pair("dn0", levels, 0.6, 5)) + trip_line(trip_pair("up0", levels, 0.4, -5)));
    const std::string base = check::binary() + " dac-steps --levels " + folder + "/levels.txt --trips ";
    std::string output;
    check::expect(check::run(base + folder + "/trips.txt --slicers up0,dn0", &output) == 0, output);
    check::near(check::figure(output, "code_step_min_mv"), 1.6, 1e-4, "smallest step");
    check::near(check::figure(output, "code_step_max_mv"), 5.4, 1e-4, "largest step");
    check::near(check::figure(output, "slicer_up0_trip_gain_16_48"), 0.4, 1e-4, "gain of up0");
    check::expect(output.find("code_step_min_slicer up0\n") != std::string::npos, "smallest step's slicer");
    check::expect(output.find("code_step_min_codes 10 11\n") != std::string::npos, "smallest step's codes");
    check::expect(output.find("code_step_max_slicer dn0\n") != std::string::npos, "largest step's slicer");
    check::expect(output.find("code_step_max_codes 40 41\n") != std::string::npos, "largest step's codes");

    check::count(check::run(base + folder + "/trips.txt --slicers up0,dn0,up1") != 0, "a missing slicer fails");
    check::count(check::run(base + folder + "/none.txt --slicers up0,dn0") != 0, "a missing file fails");
}

TEST_CASE(dac_steps_bad_levels)
{
    const std::string folder = check::scratch("dac_steps_bad");
    const std::string path = folder + "/levels.txt";
    std::string lines = level_lines(uneven_levels(false));
    auto refused = [&](const std::string& text, const std::string& what) {
        check::write_file(path, text);
        check::count_refusal([&] { read_trim_levels(path, 0, 63); }, what);
    };

    const std::size_t code_20 = lines.find("\n20 ") + 1;
    const std::size_t code_21 = lines.find("\n21 ") + 1;
    const std::size_t code_22 = lines.find("\n22 ") + 1;
    refused(lines.substr(0, code_20) + lines.substr(code_21), "a missing code");
    refused(lines.substr(0, code_20) + lines.substr(code_21, code_22 - code_21) +
                lines.substr(code_20, code_21 - code_20) + lines.substr(code_22),
            "codes out of order");
    refused(lines.substr(0, code_21) + lines.substr(code_20), "a repeated code");
    refused(lines.substr(0, lines.rfind("\n63 ") + 1), "a missing last code");
    refused(lines + "64 0.2\n", "a code beyond the range");
    refused(lines.substr(0, code_20) + "20 0.1 0.2\n" + lines.substr(code_21), "a line of three words");
    refused(lines.substr(0, code_20) + "20 nan\n" + lines.substr(code_21), "a level that is not a number");
    refused("", "an empty file");

    check::write_file(path, lines);
    check::count(read_trim_levels(path, 0, 63).volts.size() == 64, "the whole list is read");
}

TEST_CASE(dac_steps_bad_trips)
{
    const std::string folder = check::scratch("dac_steps_bad");
    const std::string path = folder + "/trips.txt";
    const std::vector<std::string> slicers = {"up0", "dn0"};
    auto refused = [&](const std::string& text, const std::string& what) {
        check::write_file(path, text);
        check::count_refusal([&] { read_slicer_trips(path, slicers); }, what);
    };
    refused("up0 16 -40 48 50\n", "a missing slicer");
    refused("up0 16 -40 48 50\ndn0 16 -40 48 50\nup1 16 -40 48 50\n", "an unknown slicer");
    refused("up0 16 -40 48 50\nup0 16 -40 48 50\n", "a repeated slicer");
    refused("up0 16 -40 48\ndn0 16 -40 48 50\n", "a code without its trip point");
    refused("up0 16 -40\ndn0 16 -40 48 50\n", "a single trip point");
    refused("up0 16 -40 48 5O\ndn0 16 -40 48 50\n", "a garbled trip point");

    const TrimLevels levels = uneven_levels(false);
    check::count_refusal([&] { dac_steps(levels, {{"up0", {16, 16}, {-40, 50}}}); }, "both trip points at one code");
    check::count_refusal([&] { dac_steps(levels, {{"up0", {16, 48, 32}, {-40, 50, 5}}}); }, "falling trip codes");
    check::count_refusal([&] { dac_steps(levels, {{"up0", {16, 64}, {-40, 50}}}); }, "a trip code without a level");
    check::count_refusal([&] { dac_steps(levels, {}); }, "no slicer");
}
