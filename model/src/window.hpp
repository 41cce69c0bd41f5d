// ============================================================================
// window.hpp   four-phase stimulus and latch window measurement
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace miyori {

struct StimulusSettings {
    int bits = 0;
    double t0 = 0;    // s, start of the first bit
    double ui = 0;    // s
    double rise = 0;  // s
    double h0 = 0;    // V
    double h1 = 0;    // V
    double cm = 0;    // V
};

struct Stimulus {
    std::vector<int> bits;   // PRBS-7 from the all-ones state
    std::string positive;    // PWL pairs of each side
    std::string negative;
};

// differential PWL of h0 a(n) + h1 a(n-1), one side each, around the common mode
Stimulus make_stimulus(const StimulusSettings& settings);

struct PhaseWindow {
    std::string name;     // d0 to d3
    double setup_s = 0;
    double hold_s = 0;
    int captures = 0;
};

struct WindowResult {
    std::vector<PhaseWindow> phases;
    double shortest_s = 0;
    int captures = 0;
    int wrong_decisions = 0;
};

// d0 and d3 are taken on the falling edge of ck0, d1 and d2 on its rising
// edge. The bit behind a capture is the one sampled at the latest rising
// edge of the phase's own clock before the capture.
WindowResult measure_windows(const WaveTable& waves, const std::string& bits, double vdd, double t0, double ui,
                             double skip);

// bit list of the stimulus, one word of 0 and 1
std::string read_bit_word(const std::string& path);

}  // namespace miyori
