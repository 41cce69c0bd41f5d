// ============================================================================
// host_test.cpp   tests of the harness measurements
// ============================================================================
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <limits>
#include <string>
#include <vector>

#include "host_measure.hpp"

namespace {

using host::MeasureError;
using host::ThresholdPoint;

int passed = 0, failed = 0;

void check(bool condition, const std::string& what)
{
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

template <typename Body>
void check_throws(Body body, const std::string& what)
{
    try {
        body();
    } catch (const MeasureError&) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL %s: no error raised\n", what.c_str());
}

// errors outside [open_first, open_last], counted around the circle
std::vector<long> bathtub(int open_first, int open_last)
{
    std::vector<long> errors(64, 0);
    for (int code = 0; code < 64; ++code) {
        const bool open = open_first <= open_last ? code >= open_first && code <= open_last
                                                  : code >= open_first || code <= open_last;
        errors[code] = open ? 0 : 100 + code;
    }
    return errors;
}

// clean from low to high steps, errors on the scanned points outside
std::vector<ThresholdPoint> column(int first, int last, int clean_low, int clean_high)
{
    std::vector<ThresholdPoint> points;
    for (int steps = first; steps <= last; ++steps)
        points.push_back({steps, steps < clean_low || steps > clean_high ? 40L : 0L, false});
    return points;
}

// ----------------------------------------------------------------------------
// Bathtub walls
// ----------------------------------------------------------------------------

void walls()
{
    host::Walls found = host::find_walls(bathtub(21, 34), 27);
    check(found.left == 20 && found.right == 35, "walls of an eye 21 to 34 from code 27");

    // unequal distances, left nearer then right nearer
    found = host::find_walls(bathtub(25, 40), 27);
    check(found.left == 24 && found.right == 41, "walls with the left one nearer");
    found = host::find_walls(bathtub(14, 29), 27);
    check(found.left == 13 && found.right == 30, "walls with the right one nearer");

    // eye across the 63 to 0 wrap
    found = host::find_walls(bathtub(56, 9), 2);
    check(found.left == 55 && found.right == 10, "walls across the code wrap");

    // closed at the trained code, and no error anywhere
    found = host::find_walls(bathtub(30, 34), 27);
    check(found.left == 27 && found.right == 27, "trained code inside the errors");
    found = host::find_walls(std::vector<long>(64, 0), 5);
    check(found.left == -1 && found.right == -1, "no wall in an error-free bathtub");

    check_throws([] { host::find_walls(std::vector<long>(63, 0), 5); }, "63-code bathtub");
    check_throws([] { host::find_walls(bathtub(21, 34), 64); }, "trained code 64");
    check_throws([] { host::find_walls(bathtub(21, 34), -1); }, "trained code -1");
    check_throws(
        [] {
            std::vector<long> errors = bathtub(21, 34);
            errors[40] = -1;
            host::find_walls(errors, 27);
        },
        "negative error count");
}

// ----------------------------------------------------------------------------
// Vertical opening
// ----------------------------------------------------------------------------

void opening()
{
    // clean from -3 to +5: edges at -3.5 and +5.5, 9 steps
    host::Opening found = host::vertical_opening(column(-10, 10, -3, 5));
    check(found.low_steps == -3.5 && found.high_steps == 5.5 && !found.low_limited && !found.high_limited,
          "edges of a column clean from -3 to +5");
    check(std::fabs(host::opening_mv(found, 3.0) - 27.0) < 1e-12, "9 steps at 3 mV is 27 mV");
    check(std::fabs(host::opening_mv(found, 2.85) - 25.65) < 1e-12, "9 steps at 2.85 mV");

    // mirrored eye gives mirrored edges
    found = host::vertical_opening(column(-10, 10, -5, 3));
    check(found.low_steps == -5.5 && found.high_steps == 3.5, "edges of a column clean from -5 to +3");

    // points in any order
    std::vector<ThresholdPoint> points = column(-10, 10, -2, 6);
    std::vector<ThresholdPoint> reversed(points.rbegin(), points.rend());
    found = host::vertical_opening(reversed);
    check(found.low_steps == -2.5 && found.high_steps == 6.5, "reversed points");

    // upward scan first, then downward, as the scan runs
    points.clear();
    for (int steps = 0; steps <= 10; ++steps)
        points.push_back({steps, steps > 4 ? 9L : 0L, false});
    for (int steps = -1; steps >= -10; --steps)
        points.push_back({steps, steps < -1 ? 9L : 0L, false});
    found = host::vertical_opening(points);
    check(found.low_steps == -1.5 && found.high_steps == 4.5, "scan order up then down");

    // saturation ends an edge on the last clean point
    points = column(-6, 7, -20, 20);
    points.back().saturated = true;
    points.front().saturated = true;
    found = host::vertical_opening(points);
    check(found.high_steps == 6 && found.low_steps == -5 && found.high_limited && found.low_limited,
          "saturated ends");

    // a saturated point that errs still marks the edge
    points = column(-6, 7, -20, 4);
    points[points.size() - 3].saturated = true;    // +5, erring
    found = host::vertical_opening(points);
    check(found.high_steps == 4.5 && !found.high_limited, "saturated erring point is an edge");

    // closed at the trained threshold
    found = host::vertical_opening(column(-5, 5, 1, 4));
    check(found.span_steps() == 0 && host::opening_mv(found, 3.0) == 0, "errors at the trained threshold");

    check_throws([] { host::vertical_opening({}); }, "empty column");
    check_throws(
        [] {
            std::vector<ThresholdPoint> points = column(-5, 5, -2, 2);
            points.erase(points.begin() + 8);
            host::vertical_opening(points);
        },
        "gap in the thresholds");
    check_throws(
        [] {
            std::vector<ThresholdPoint> points = column(-5, 5, -2, 2);
            points.push_back(points[3]);
            host::vertical_opening(points);
        },
        "repeated threshold");
    check_throws([] { host::vertical_opening(column(1, 6, 1, 6)); }, "column without the trained threshold");
    check_throws(
        [] {
            std::vector<ThresholdPoint> points = column(-5, 5, -2, 2);
            points[2].errors = -3;
            host::vertical_opening(points);
        },
        "negative errors in the column");
    const host::Opening some = host::vertical_opening(column(-5, 5, -2, 2));
    check_throws([&] { host::opening_mv(some, 0); }, "zero DAC step");
    check_throws([&] { host::opening_mv(some, -3); }, "negative DAC step");
    check_throws([&] { host::opening_mv(some, std::numeric_limits<double>::quiet_NaN()); }, "DAC step nan");
}

// ----------------------------------------------------------------------------
// PRBS count
// ----------------------------------------------------------------------------

// PRBS-7 words, data[0] oldest, with bit flips at the given stream positions
std::vector<std::uint16_t> prbs_words(int count, const std::vector<int>& flips = {})
{
    std::vector<int> bits = {1, 0, 0, 0, 0, 0, 0};
    while (int(bits.size()) < 16 * count)
        bits.push_back(bits[bits.size() - 6] ^ bits[bits.size() - 7]);
    for (int position : flips)
        bits[position] ^= 1;
    std::vector<std::uint16_t> words(count, 0);
    for (int i = 0; i < 16 * count; ++i)
        words[i / 16] |= std::uint16_t(bits[i] << (i % 16));
    return words;
}

long count_errors(const std::vector<std::uint16_t>& words)
{
    host::PrbsCount counter;
    for (std::uint16_t word : words)
        counter.add(word);
    return counter.errors();
}

void prbs()
{
    check(count_errors(prbs_words(100)) == 0, "clean PRBS-7 counts no error");
    check(count_errors(prbs_words(100, {500})) == 3, "one flipped bit counts three errors");
    check(count_errors(prbs_words(100, {500, 900})) == 6, "two flipped bits count six errors");

    // every bit after the first seven errs on all-zeros and inverted data
    check(count_errors(std::vector<std::uint16_t>(10, 0)) == 153, "all-zeros data counts 153 errors in 160 bits");
    std::vector<std::uint16_t> inverted = prbs_words(100);
    for (std::uint16_t& word : inverted)
        word = std::uint16_t(~word);
    check(count_errors(inverted) == 1593, "inverted PRBS-7 errs on every checked bit");

    // bit 15 taken as the oldest breaks the stream
    std::vector<std::uint16_t> reversed = prbs_words(100);
    for (std::uint16_t& word : reversed) {
        std::uint16_t flipped = 0;
        for (int i = 0; i < 16; ++i)
            flipped |= std::uint16_t(((word >> i) & 1u) << (15 - i));
        word = flipped;
    }
    check(count_errors(reversed) > 100, "bit order reversed within a word counts errors");

    host::PrbsCount counter;
    counter.add(0);
    counter.add(0);
    counter.clear();
    check(counter.errors() == 0, "clear empties the count");
    for (std::uint16_t word : prbs_words(3))
        counter.add(word);
    check(counter.errors() > 0, "history is kept across a clear");
}

// ----------------------------------------------------------------------------
// Interpolator pins
// ----------------------------------------------------------------------------

// pins of one interpolator at a code, as the interpolator's interface lays them out
struct Pins {
    unsigned en16 = 0;
    bool qi = false, qq = false;
};

Pins pins_of(int code)
{
    const int quadrant = code >> 4, step = code & 15;
    const int count = quadrant % 2 == 0 ? step : 16 - step;
    Pins pins;
    pins.en16 = (1u << count) - 1u;
    pins.qi = quadrant == 1 || quadrant == 2;
    pins.qq = quadrant == 2 || quadrant == 3;
    return pins;
}

// one step up, two cycles at a quadrant boundary with the enables first
std::vector<Pins> step_up(int code)
{
    const Pins from = pins_of(code), to = pins_of((code + 1) % 64);
    if ((code + 1) % 16 != 0)
        return {to};
    Pins between = from;
    between.en16 = to.en16;
    return {between, to};
}

void add_all(host::PinCheck& checker, const std::array<Pins, 4>& pins, bool check_steps = true)
{
    std::array<unsigned, 4> enables{};
    unsigned qi = 0, qq = 0;
    for (int phase = 0; phase < 4; ++phase) {
        enables[phase] = pins[phase].en16;
        qi |= unsigned(pins[phase].qi) << phase;
        qq |= unsigned(pins[phase].qq) << phase;
    }
    checker.add(enables, qi, qq, check_steps);
}

std::array<Pins, 4> in_step(int code)
{
    std::array<Pins, 4> pins;
    for (int phase = 0; phase < 4; ++phase)
        pins[phase] = pins_of((code + 16 * phase) % 64);
    return pins;
}

// the four phases walk together from codes start + 16k, up or down
void walk(host::PinCheck& checker, int start, int steps, bool up = true)
{
    add_all(checker, in_step(start));
    for (int step = 0; step < steps; ++step) {
        std::array<std::vector<Pins>, 4> moves;
        for (int phase = 0; phase < 4; ++phase) {
            const int code = (start + 16 * phase + (up ? step : -step) + 128) % 64;
            if (up) {
                moves[phase] = step_up(code);
            } else {
                // the step up from code - 1, run backwards
                moves[phase] = step_up((code + 63) % 64);
                moves[phase].back() = pins_of((code + 63) % 64);
            }
        }
        for (std::size_t cycle = 0; cycle < moves[0].size(); ++cycle) {
            std::array<Pins, 4> pins;
            for (int phase = 0; phase < 4; ++phase)
                pins[phase] = moves[phase][cycle];
            add_all(checker, pins);
        }
    }
}

void pin_check()
{
    // in step, one bit a cycle
    host::PinCheck turns;
    walk(turns, 0, 128);
    check(turns.non_thermometer() == 0 && turns.multi_bit_steps() == 0 && turns.phase_offset_errors() == 0,
          "two turns up of the four phases, one bit a cycle");
    check(turns.codes() == std::array<int, 4>{0, 16, 32, 48}, "codes after two turns up");

    host::PinCheck short_walk;
    walk(short_walk, 7, 10);
    check(short_walk.codes() == std::array<int, 4>{17, 33, 49, 1}, "codes after 7 up to 17");
    check(short_walk.multi_bit_steps() == 0 && short_walk.phase_offset_errors() == 0, "clean walk across 15 to 16");

    host::PinCheck down;
    walk(down, 20, 70, false);
    check(down.codes() == std::array<int, 4>{14, 30, 46, 62}, "codes after 20 down by 70");
    check(down.non_thermometer() == 0 && down.multi_bit_steps() == 0 && down.phase_offset_errors() == 0,
          "walk down, one bit a cycle");

    // 15 to 16 on phase 0 in one cycle, enable and select together
    host::PinCheck jump;
    add_all(jump, in_step(15));
    add_all(jump, {pins_of(16), pins_of(31), pins_of(47), pins_of(63)});
    check(jump.multi_bit_steps() == 1, "15 to 16 in one cycle is one step of two bits");
    check(jump.codes()[0] == 16, "code after the two-bit step");

    // a gap in the enables keeps the last code
    host::PinCheck gap;
    add_all(gap, in_step(3));
    std::array<Pins, 4> broken = in_step(3);
    broken[2].en16 = 0x0005;
    add_all(gap, broken);
    check(gap.non_thermometer() == 1, "enables 0x0005 are not thermometer");
    check(gap.codes()[2] == 35, "phase 2 keeps code 35");

    // phase 3 one code late, then two late, every cycle counted once
    host::PinCheck offset;
    std::array<Pins, 4> late = in_step(5);
    late[3] = pins_of(52);
    add_all(offset, late);
    late[3] = pins_of(51);
    add_all(offset, late);
    check(offset.phase_offset_errors() == 2, "two cycles with phase 3 off");
    host::PinCheck early;
    std::array<Pins, 4> ahead = in_step(60);
    ahead[1] = pins_of(13);
    add_all(early, ahead);
    check(early.phase_offset_errors() == 1, "phase 1 ahead across the wrap");

    // with checking off only the pattern is judged
    host::PinCheck reset;
    add_all(reset, in_step(0), false);
    add_all(reset, {pins_of(9), pins_of(40), pins_of(2), pins_of(50)}, false);
    check(reset.multi_bit_steps() == 0 && reset.phase_offset_errors() == 0, "no step or offset counted in reset");
    check(reset.codes() == std::array<int, 4>{9, 40, 2, 50}, "codes decoded in reset");
}

// ----------------------------------------------------------------------------
// h1 at the trained phase
// ----------------------------------------------------------------------------

// Triangle of 50 mV peaking at 300 ps and a triangle of h1 one UI later,
// both 50 ps wide each side; code c samples at 190 + 3.125 c + 10 ps.
miyori::LinkFit triangle_fit(double h1_mv)
{
    miyori::LinkFit fit{};
    fit.ui_ps = 50;
    fit.period_ps = 200;
    fit.clock_to_bit_ps = 190;
    fit.pulse_start_ps = 0;
    fit.pulse_step_ps = 1;
    auto triangle = [](double x) { return std::max(0.0, 1 - std::fabs(x)); };
    for (int t = 0; t <= 800; ++t)
        fit.pulse_mv.push_back(50 * triangle((t - 300) / 50.0) + h1_mv * triangle((t - 350) / 50.0));
    for (int code = 0; code < 64; ++code)
        fit.phase_ps[std::size_t(code)] = 3.125 * code;
    for (auto& slicer : fit.slicers)
        slicer = {"", 0, 3, 10};
    return fit;
}

void h1_at_phase()
{
    auto near = [](double value, double expected) { return std::fabs(value - expected) < 1e-9; };

    // on the peak, a quarter UI after it and a quarter UI before it
    check(near(host::h1_at_phase_mv(triangle_fit(-4), 32), -4), "h1 of -4 mV sampled on the peak");
    check(near(host::h1_at_phase_mv(triangle_fit(8), 32), 8), "h1 of +8 mV sampled on the peak");
    check(near(host::h1_at_phase_mv(triangle_fit(-4), 36), -3), "a quarter UI late sees three quarters of h1");
    check(near(host::h1_at_phase_mv(triangle_fit(8), 36), 6), "a quarter UI late, positive h1");
    check(near(host::h1_at_phase_mv(triangle_fit(-4), 28), 9.5), "a quarter UI early sees the main cursor's tail");

    // the aperture delay moves the instant
    miyori::LinkFit late = triangle_fit(-4);
    late.slicers[0].aperture_ps = 22.5;
    check(near(host::h1_at_phase_mv(late, 32), -3), "aperture delay of up0 counted");

    // the pulse's own h1 does not follow the sampling phase
    check(near(host::h1_after_peak_mv(triangle_fit(-4)), -4), "h1 of -4 mV one UI after the peak");
    check(near(host::h1_after_peak_mv(triangle_fit(8)), 8), "h1 of +8 mV one UI after the peak");
    check_throws([] { host::h1_after_peak_mv(miyori::LinkFit{}); }, "peak h1 of a fit without a pulse");

    check_throws([] { host::h1_at_phase_mv(triangle_fit(-4), 64); }, "code 64");
    check_throws([] { host::h1_at_phase_mv(triangle_fit(-4), -1); }, "code -1");
    check_throws([] { host::h1_at_phase_mv(miyori::LinkFit{}, 32); }, "fit without a pulse");
}

}  // namespace

int main()
{
    walls();
    opening();
    prbs();
    pin_check();
    h1_at_phase();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}
