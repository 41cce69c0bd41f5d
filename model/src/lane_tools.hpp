// ============================================================================
// lane_tools.hpp   lane bench fit, comparisons and timing
// ============================================================================
#pragma once

#include <array>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "link.hpp"
#include "wave.hpp"

namespace miyori {

// ----------------------------------------------------------------------------
// bench files
// ----------------------------------------------------------------------------

// 'name = number' lines of a log, the last value of a name wins
using Figures = std::map<std::string, double>;

Figures read_figures(const std::string& path);
double figure_of(const Figures& figures, const std::string& name, const std::string& origin);

// 'code delay_ps' lines of the pi bench, all 64 codes
std::vector<double> read_phase_curve(const std::string& path);

// 'name offset_mv step_mv aperture_ps' lines, slicers up0 dn0 ... dn3 in order
std::vector<SlicerFit> read_trips(const std::string& path);

// ----------------------------------------------------------------------------
// pulse, clock path and fit
// ----------------------------------------------------------------------------

// Half the difference of two runs of opposite polarity, on the first run's
// time points. What the slicers' clocks and kickback add to both cancels,
// and the pulse remains.
std::vector<double> half_difference(const WaveTable& plus, const WaveTable& minus, const std::string& column);

struct ClockShift {
    double mean_ps = 0;
    double spread_ps = 0;
    std::vector<double> delay_ps;  // lane delay of each phase after ck0's source crossing
};

// Phase k runs code phase_codes[k]. Its rising edges after 'from', taken
// against the ck0 source crossings at clock_edge + n * 200 ps, give the lane's
// delay. The shift is that delay less the phase curve's, wrapped into one
// period.
ClockShift clock_shift(const WaveTable& table, const std::vector<double>& curve_ps,
                       const std::vector<int>& phase_codes, double vdd, double clock_edge, double from);

// pulse on a 1 ps grid from the launch of the bit to the end of the run, baseline removed
std::vector<double> pulse_samples(const WaveTable& table, const std::string& column, double launch,
                                  double baseline_mv);

// Pulse of each gain code on the lane pulse's grid: the lane's own pulse at
// the reference code plus the change of the front end's pulse from that code.
// Each front-end run is read from the launch, less its mean over the ten UI
// before it, and all must share one time base.
std::array<std::vector<double>, 8> gain_code_pulses(const std::vector<double>& lane_mv,
                                                    const std::vector<WaveTable>& runs, const std::string& column,
                                                    double launch, int reference);

void write_fit(std::ostream& out, const LinkFit& fit);

// ----------------------------------------------------------------------------
// superposition and noise
// ----------------------------------------------------------------------------

struct Superposition {
    double error_max_mv = 0;
    double error_rms_mv = 0;
    int points = 0;
};

// Bit m (+1 or -1) is launched half a UI before its centre. The PRBS run's
// baseline is its mean over the last ten UI before the first launch, and the
// comparison ends with the last bit, after which the transmitter idles.
Superposition superpose(const std::vector<double>& pulse_time, const std::vector<double>& pulse_value,
                        double pulse_launch, const std::vector<double>& prbs_time,
                        const std::vector<double>& prbs_value, const SentBits& bits, double from);

// rms of a noise density (V/sqrt(Hz)) over [from, to], weighted by the
// slicer's integration window of window_s (|sinc(pi f T)|^2, none for 0)
double integrate_noise(const std::vector<double>& frequency, const std::vector<double>& density, double from,
                       double to, double window_s);

struct SlicerNoise {
    double sigma_mv = 0;
    double reset_mv = 0;
    double thermal_mv = 0;
};

// StrongARM input-referred noise from its integration phase. Each integrating
// node holds kT/C when precharge ends, and the pair's drain current noise
// (4kT gamma gm a device, the trim pair adding trim_ratio of it) is
// integrated on C until the latch takes over. With the integration gain
// A = gm T / C both refer to the input, and T drops out:
//   sigma^2 = 2kT / (C A^2) + 4kT gamma (1 + trim_ratio) / (A C)
SlicerNoise slicer_noise(double cap_f, double gain, double temp_c, double gamma, double trim_ratio);

struct Integration {
    double gain = 0;
    double time_s = 0;  // from the clock's 50 % crossing to the largest gain
    double drop_v = 0;
    double cap_f = 0;
};

// A is the first peak of the gain of dp - dn over two runs at opposite
// inputs, where the pair hands over to the latch. The split that the latch
// regenerates later is not integration gain. C is the charge that the
// slicer's ground (column isl) takes up to then over twice the common-mode
// drop.
Integration integration_of(const WaveTable& plus, const WaveTable& minus, double input_v, double vdd);

// ----------------------------------------------------------------------------
// threshold reach and model agreement
// ----------------------------------------------------------------------------

// Reach |offset| + |h1| + H/2 bounds the DAC excursion from code 32 that the
// vertical scan needs on either branch. The spare is the smaller end of the
// DAC's range, 31 steps up, less that reach.
struct Reach {
    double max_mv = 0;
    double spare_mv = 0;
    double step_min_mv = 0;
    double step_max_mv = 0;
    std::string worst;
    std::string tightest;
};

Reach reach_of(const std::vector<SlicerFit>& slicers, double h1_mv, double height_mv);

// Offsets before trim of the slicer bench's seeded slicers, from the lines
// 'slicer N code C before_mv B after_mv A' of offsets.sh, or 'slicer N
// before_mv B' where it ran with OFFSET_STAGE=before. Each becomes a
// slicer named seedN with the given DAC step, so that the reach holds for
// every slicer that calibration can meet and not only for the lane's eight.
std::vector<SlicerFit> read_seed_offsets(const std::string& path, double step_mv);

// opening curve of 'miyori eye --dump': delay from the eye centre (ps), opening (mV)
struct OpeningCurve {
    std::vector<double> delay_ps;
    std::vector<double> opening_mv;
};

OpeningCurve read_opening(const std::string& path);

struct EyeWalls {
    double left_ps = 0;
    double right_ps = 0;
};

// where the opening first falls to zero on each side of the centre
EyeWalls walls_of(const OpeningCurve& curve);

struct Agreement {
    double height_error_pct = 0;
    double width_error_pct = 0;
    double scan_centre_pct = 0;
    double scan_left_pct = 0;
    double scan_right_pct = 0;
    double scan_error_pct = 0;
    double phase_offset_ps = 0;
    double phase_offset_max_ps = 0;
    double wall_left_ps = 0;
    double wall_right_ps = 0;
    double scan_left_ps = 0;
    double scan_right_ps = 0;
};

// model figures of 'miyori-link train' against the transistor eye and its opening curve
Agreement agree(const Figures& model, const Figures& eye, const OpeningCurve& opening, const LinkFit& fit);

// ----------------------------------------------------------------------------
// timing of the outputs
// ----------------------------------------------------------------------------

struct Launch {
    double min_s = 0;
    double max_s = 0;
    int transitions = 0;
};

// delay of every data transition after the latest falling clk_word edge
Launch launch_delays(const WaveTable& table, double vdd, double from);

struct EdgeAgreement {
    double edge_max_ps = 0;
    double period_max_ps = 0;
    int edges = 0;
};

// Every rising and falling edge of each named column after 'from' in two
// runs of one deck, paired in order, and the periods of the last column's
// rising edges
EdgeAgreement edge_agreement(const WaveTable& first, const WaveTable& second, const std::vector<std::string>& names,
                             double vdd, double from);

}  // namespace miyori
