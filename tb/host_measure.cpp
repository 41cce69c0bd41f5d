// ============================================================================
// host_measure.cpp   scan, pin and PRBS measurements of the harness
// ============================================================================
#include "host_measure.hpp"

#include <algorithm>
#include <bitset>
#include <cmath>
#include <limits>
#include <string>

namespace host {

Walls find_walls(const std::vector<long>& errors, int trained_code)
{
    if (errors.size() != 64)
        throw MeasureError("bathtub has " + std::to_string(errors.size()) + " codes, not 64");
    if (trained_code < 0 || trained_code > 63)
        throw MeasureError("trained code " + std::to_string(trained_code) + " outside 0 to 63");
    for (long count : errors)
        if (count < 0)
            throw MeasureError("negative error count in the bathtub");

    Walls walls;
    for (int distance = 0; distance < 64 && walls.left < 0; ++distance) {
        const int code = (trained_code - distance + 64) % 64;
        if (errors[code] > 0)
            walls.left = code;
    }
    for (int distance = 0; distance < 64 && walls.right < 0; ++distance) {
        const int code = (trained_code + distance) % 64;
        if (errors[code] > 0)
            walls.right = code;
    }
    return walls;
}

Opening vertical_opening(std::vector<ThresholdPoint> points)
{
    if (points.empty())
        throw MeasureError("threshold scan has no points");
    std::sort(points.begin(), points.end(),
              [](const ThresholdPoint& a, const ThresholdPoint& b) { return a.steps < b.steps; });
    for (std::size_t i = 0; i < points.size(); ++i) {
        if (points[i].errors < 0)
            throw MeasureError("negative error count at threshold " + std::to_string(points[i].steps));
        if (i > 0 && points[i].steps != points[i - 1].steps + 1)
            throw MeasureError("threshold scan is not one step at a time near " + std::to_string(points[i].steps));
    }
    if (points.front().steps > 0 || points.back().steps < 0)
        throw MeasureError("threshold scan misses the trained threshold");

    const long zero = -points.front().steps;
    const long last = long(points.size()) - 1;
    auto clean = [&](long i) { return points[i].errors == 0 && !points[i].saturated; };

    Opening opening;
    if (!clean(zero)) {
        opening.low_limited = opening.high_limited = points[zero].saturated;
        return opening;
    }

    long high = zero;
    while (high < last && clean(high + 1))
        ++high;
    opening.high_steps = points[high].steps;
    if (high < last && points[high + 1].errors > 0)
        opening.high_steps += 0.5;
    else
        opening.high_limited = true;

    long low = zero;
    while (low > 0 && clean(low - 1))
        --low;
    opening.low_steps = points[low].steps;
    if (low > 0 && points[low - 1].errors > 0)
        opening.low_steps -= 0.5;
    else
        opening.low_limited = true;
    return opening;
}

double opening_mv(const Opening& opening, double step_mv)
{
    if (!(std::isfinite(step_mv) && step_mv > 0))
        throw MeasureError("DAC step must be a positive number of mV");
    return opening.span_steps() * step_mv;
}

static void check_pulse(const miyori::LinkFit& fit)
{
    if (!(fit.ui_ps > 0) || fit.pulse_mv.size() < 2)
        throw MeasureError("fit has no pulse to read h1 from");
}

double h1_at_phase_mv(const miyori::LinkFit& fit, int code)
{
    if (code < 0 || code > 63)
        throw MeasureError("interpolator code " + std::to_string(code) + " outside 0 to 63");
    check_pulse(fit);

    const double instant = fit.clock_to_bit_ps + fit.phase_ps[std::size_t(code)] +
                           fit.slicers[std::size_t(miyori::up_slicer(0))].aperture_ps;
    const double first = instant - fit.ui_ps * std::floor((instant - fit.pulse_start_ps) / fit.ui_ps);
    double cursor = first, best = -std::numeric_limits<double>::infinity();
    for (double t = first; t <= fit.pulse_end_ps(); t += fit.ui_ps)
        if (fit.pulse_at(t) > best) {
            best = fit.pulse_at(t);
            cursor = t;
        }
    return fit.pulse_at(cursor + fit.ui_ps);
}

double h1_after_peak_mv(const miyori::LinkFit& fit)
{
    check_pulse(fit);
    return fit.pulse_at(fit.peak_ps() + fit.ui_ps);
}

void PinCheck::add(const std::array<unsigned, 4>& enables, unsigned qi, unsigned qq, bool check)
{
    for (int phase = 0; phase < 4; ++phase) {
        const unsigned en16 = enables[phase] & 0xFFFFu;
        const bool select_i = (qi >> phase) & 1u;
        const bool select_q = (qq >> phase) & 1u;
        const std::uint32_t pins = en16 | (std::uint32_t(select_i) << 16) | (std::uint32_t(select_q) << 17);
        if (check && pins_known_ && std::bitset<18>(pins ^ pins_[phase]).count() > 1)
            ++multi_bit_steps_;
        pins_[phase] = pins;

        try {
            codes_[phase] = miyori::code_from_enables(en16, select_i, select_q);
        } catch (const std::exception&) {
            ++non_thermometer_;
        }
    }
    pins_known_ = true;

    if (check)
        for (int phase = 1; phase < 4; ++phase)
            if (((codes_[phase] - codes_[0] - 16 * phase) % 64 + 64) % 64 != 0) {
                ++phase_offset_errors_;
                break;
            }
}

void PrbsCount::add(std::uint16_t data)
{
    for (int position = 0; position < 16; ++position) {
        const std::uint32_t bit = (data >> position) & 1u;
        if (filled_ >= 7) {
            const std::uint32_t predicted = ((history_ >> 5) ^ (history_ >> 6)) & 1u;
            const bool seven_zeros = bit == 0 && (history_ & 0x3Fu) == 0;
            if (bit != predicted || seven_zeros)
                ++errors_;
        } else {
            ++filled_;
        }
        history_ = ((history_ << 1) | bit) & 0x7Fu;
    }
}

}  // namespace host
