// ============================================================================
// dac_steps.hpp   single-code steps of the offset DACs
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace miyori {

// trimp - trimn in V at every code from first to last
struct TrimLevels {
    int first = 0;
    std::vector<double> volts;
};

// 'code volts' lines, codes rising by exactly one from first to last
TrimLevels read_trim_levels(const std::string& path, int first, int last);

// trip points of one slicer at rising codes, in mV at the slicer input
struct SlicerTrips {
    std::string slicer;
    std::vector<int> codes;
    std::vector<double> mv;
};

// 'slicer code mv code mv ...' lines of two codes or more, each named slicer
// exactly once, in any order
std::vector<SlicerTrips> read_slicer_trips(const std::string& path, const std::vector<std::string>& slicers);

// step from code to code + 1, in mV at the slicer input
struct CodeStep {
    std::string slicer;
    int code = 0;
    double mv = 0;
};

struct SlicerSteps {
    std::string slicer;
    std::vector<int> codes;     // trip codes, the ends of the segments
    std::vector<double> gains;  // mV at the slicer input per V of trimp - trimn, a segment each
    CodeStep min;
    CodeStep max;
};

struct DacSteps {
    std::vector<SlicerSteps> slicers;
    CodeStep min;
    CodeStep max;
    double trim_min_mv = 0;  // at the trim nodes
    double trim_max_mv = 0;
};

// Between two adjacent trip codes a slicer's gain is the rise of its trip
// point over the rise of the trim level. Every adjacent pair of levels,
// scaled by the gain of the segment that holds it, is one step. Steps below
// the first trip code or above the last take the nearest segment. The first
// of equal steps is kept.
DacSteps dac_steps(const TrimLevels& levels, const std::vector<SlicerTrips>& trips);

}  // namespace miyori
