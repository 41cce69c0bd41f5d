// ============================================================================
// clock_tools.hpp   interpolator codes, phase curve, jitter and demux order
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "link.hpp"
#include "wave.hpp"

namespace miyori {

// ----------------------------------------------------------------------------
// figures in print order
// ----------------------------------------------------------------------------

// integers are kept apart from picoseconds, which print with fixed digits
struct FigureList {
    std::vector<std::string> names;
    std::map<std::string, double> value;
    std::map<std::string, bool> integer;

    void set(const std::string& name, double number, bool is_integer = false);
    double operator[](const std::string& name) const { return value.at(name); }
    std::string text(const std::string& name, int digits) const;
};

// 'name = value' lines
std::string figure_lines(const FigureList& figures, int digits);

// Worst over runs: faults add, monotonic steps take the least, turns the
// count furthest from one, *min_ps the least and the rest the most
void merge(FigureList& total, const FigureList& part);

// ----------------------------------------------------------------------------
// phase curve
// ----------------------------------------------------------------------------

constexpr double clock_period_ps = 200.0;
constexpr int interpolator_codes = 64;
constexpr double code_step_ps = clock_period_ps / interpolator_codes;

// x mod m with the sign of m
double floor_mod(double x, double m);

std::vector<std::string> read_lines(const std::string& path);

// "EDGE code tref t1 t2 swing" lines, times in s, one a code; the delay
// t1 - tref of each code, folded into one period
std::vector<double> read_edges(const std::vector<std::string>& lines);

// curve unwrapped from code 0 into delay, and its figures
FigureList curve_figures(const std::vector<double>& raw, std::vector<double>& delay);

// out0 and clk_word of a pi bench deck
struct ClockWave {
    std::vector<double> time, out, word;
};

ClockWave read_clock_wave(const std::string& path);

// Excursions that leave one rail band (below 20 % or above 80 % of the
// rail) and come back without reaching the other
long runts(const std::vector<double>& time, const std::vector<double>& value, double top, double after);

// faults of successive edge times against a nominal period: an extra edge,
// each missing one, and an edge off its slot by more than the tolerance
long interval_faults(const std::vector<double>& times, double period_ps);

FigureList clock_figures(const ClockWave& wave);

// writes phase.txt, the mean of both directions, and gives the figures of
// both curves and every wave
FigureList write_phase_curve(const std::string& up_edges, const std::string& down_edges, const std::string& output,
                             const std::vector<std::string>& waves);

// ----------------------------------------------------------------------------
// edge jitter against a noiseless run
// ----------------------------------------------------------------------------

// Rising vdd/2 crossings of one column in two runs of one deck: the
// noiseless run's edges after its first 'skip', 'count' of them with at least
// one more after, and the noisy run's edges in the same span, which reaches
// halfway to the noiseless edges on either side. The noisy run must hold
// exactly 'count' there, so a missing or extra edge fails.
struct EdgePairs {
    std::vector<double> noisy, quiet;
};

EdgePairs paired_rising_edges(const WaveTable& noisy, const WaveTable& quiet, const std::string& column, double vdd,
                              int skip, int count);

// Edge k of the noisy run against edge k of the noiseless one: the rms,
// mean and largest difference, the standard error of the rms for Gaussian
// differences, and the lag-1 correlation of the differences about their mean
FigureList jitter_figures(const std::vector<double>& noisy, const std::vector<double>& quiet);

// ----------------------------------------------------------------------------
// code steps and their sources
// ----------------------------------------------------------------------------

int cells_on_cq(unsigned enables);
int bits_apart(const Enables& a, const Enables& b);

// States after each bit change of one code step. A quadrant select moves
// only while no cell takes its input: qi while every cell takes cq, qq while
// none does.
std::vector<Enables> code_step(int from, int to);

struct Change {
    double time_ps;
    Enables state;
};

// "start CODE", then "step TIME_PS CODE [GAP_PS]" one code step a line; a
// step's second bit changes GAP_PS after its first
std::vector<Change> read_plan(const std::vector<std::string>& lines, Enables& start);

// PWL sources of en0 to en15, qi and qq, one a line
std::string plan_sources(const std::string& plan_path);

// ----------------------------------------------------------------------------
// demux word order and launch delay
// ----------------------------------------------------------------------------

constexpr int demux_lanes = 16;

// clk_word and data0 to data15
struct DemuxWave {
    std::vector<double> time, clock;
    std::vector<std::vector<double>> data = std::vector<std::vector<double>>(demux_lanes);
};

DemuxWave read_demux_wave(const std::string& path);

// one bit a field
std::vector<int> read_bit_list(const std::string& path);

FigureList demux_figures(const DemuxWave& wave, const std::vector<int>& bits);

}  // namespace miyori
