// ============================================================================
// host_measure.hpp   scan, pin and PRBS measurements of the harness
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <stdexcept>
#include <vector>

#include "link.hpp"

namespace host {

struct MeasureError : std::invalid_argument {
    using std::invalid_argument::invalid_argument;
};

// Codes nearest the trained code, below and above it around the 64-code
// circle, at which the bathtub counts errors. -1 where no code errs.
struct Walls {
    int left = -1;
    int right = -1;
};

Walls find_walls(const std::vector<long>& errors, int trained_code);

// One threshold point of a vertical scan, in DAC steps from the trained
// thresholds.
struct ThresholdPoint {
    int steps = 0;
    long errors = 0;
    bool saturated = false;
};

// Edges of the error-free span around zero, in DAC steps. An edge found by
// errors lies half a step past the last clean point. An edge that the scan
// could not reach (saturation) stays on the last clean point and is flagged.
struct Opening {
    double low_steps = 0;
    double high_steps = 0;
    bool low_limited = false;
    bool high_limited = false;
    double span_steps() const { return high_steps - low_steps; }
};

Opening vertical_opening(std::vector<ThresholdPoint> points);

double opening_mv(const Opening& opening, double step_mv);

// h1 that the pulse holds one UI after the cursor that phase 0 samples at
// its code, without jitter. The logic's h1 search must find this value,
// which differs from the pulse's h1 one UI after its peak.
double h1_at_phase_mv(const miyori::LinkFit& fit, int code);

// h1 of the pulse one UI after its largest sample
double h1_after_peak_mv(const miyori::LinkFit& fit);

// Decodes the four interpolators' pins each cycle and counts what breaks
// their interface. A pattern that is not thermometer keeps the last code.
class PinCheck {
public:
    // qi and qq hold interpolator k in bit k; check off decodes only
    void add(const std::array<unsigned, 4>& enables, unsigned qi, unsigned qq, bool check);
    const std::array<int, 4>& codes() const { return codes_; }

    long non_thermometer() const { return non_thermometer_; }
    long multi_bit_steps() const { return multi_bit_steps_; }
    long phase_offset_errors() const { return phase_offset_errors_; }

private:
    std::array<int, 4> codes_{};
    std::array<std::uint32_t, 4> pins_{};    // enables in bits 0 to 15, qi in 16, qq in 17
    bool pins_known_ = false;
    long non_thermometer_ = 0;
    long multi_bit_steps_ = 0;
    long phase_offset_errors_ = 0;    // cycles with a phase off code0 + 16k
};

// Self-synchronising PRBS-7 count, bit n against b(n-6) xor b(n-7), with an
// error for every seven zeros in a row so that all-zeros data never passes.
// The first seven bits only fill the history.
class PrbsCount {
public:
    void add(std::uint16_t data);    // data[0] oldest
    long errors() const { return errors_; }
    void clear() { errors_ = 0; }

private:
    std::uint32_t history_ = 0;    // newest in bit 0
    int filled_ = 0;
    long errors_ = 0;
};

}  // namespace host
