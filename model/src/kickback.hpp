// ============================================================================
// kickback.hpp   slicer kickback at the slicer input
// ============================================================================
#pragma once

#include <string>
#include <vector>

#include "wave.hpp"

namespace miyori {

// columns and instants of one kickback run, times in s
struct KickbackSetup {
    std::string positive;              // slp
    std::string negative;              // sln
    std::vector<std::string> clocks;   // one a phase
    std::vector<std::string> outputs;  // q of every slicer
    double reference_s = 0;
    double from_s = 0;
    double to_s = 0;
    double aperture_s = 0;
    int samples = 0;
    double vdd = 0;
};

// A small input must leave slicers deciding each way, so that both
// regeneration directions occur. A large one must be followed by every slicer.
enum class Decisions { both, sign };

Decisions decisions_of(const std::string& word);

// deviations are signed, each the one of largest magnitude
struct KickbackRun {
    double input_mv = 0;
    double kick_mv = 0;
    double next_sample_mv = 0;
    double cm_mv = 0;
    int ones = 0;
};

// Deviations from the reference instant over the window. A next sample is a
// clock's rising crossing of vdd / 2 plus the aperture, and the window must
// hold exactly setup.samples of them. Every output must be resolved at the
// end of the window.
KickbackRun measure_kickback(const WaveTable& table, const KickbackSetup& setup, Decisions decisions,
                             const std::string& origin);

struct KickbackLevel {
    std::string name;  // figure prefix, none when empty
    KickbackRun plus;
    KickbackRun minus;
};

// refuses a plus run whose input is not positive or a minus run whose input is not negative
KickbackLevel kickback_level(const std::string& name, const KickbackRun& plus, const KickbackRun& minus);

// unsigned, the largest magnitude over every run of the levels
struct KickbackWorst {
    double kick_mv = 0;
    double next_sample_mv = 0;
    double cm_mv = 0;
};

KickbackWorst worst_kickback(const std::vector<KickbackLevel>& levels);

// 'name = value' lines of each level's runs, its worst when it is named, then the worst of all
std::string kickback_lines(const std::vector<KickbackLevel>& levels);

}  // namespace miyori
