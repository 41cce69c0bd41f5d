// ============================================================================
// link.hpp   bit-by-bit lane model and its fit
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <string>
#include <vector>

#include "cli.hpp"
#include "measure.hpp"
#include "prbs.hpp"
#include "random.hpp"

namespace miyori {

// ----------------------------------------------------------------------------
// fit file
// ----------------------------------------------------------------------------

struct SlicerFit {
    std::string name;
    double offset_mv, step_mv, aperture_ps;
};

// a change added flat over [from_ps, to_ps) of the pulse
struct FlatChange {
    double from_ps = 0, to_ps = 0, mv = 0;

    double at(double t_ps) const { return t_ps >= from_ps && t_ps < to_ps ? mv : 0.0; }
    double summed_at(double t_ps, double ui_ps) const;  // over copies 0, 1, 2 ... UI later
};

struct LinkFit {
    std::string corner;
    double ui_ps, period_ps, clock_to_bit_ps, pulse_start_ps, pulse_step_ps;
    std::vector<double> pulse_mv;
    std::array<double, 64> phase_ps;
    std::array<SlicerFit, 8> slicers;  // up0 dn0 up1 dn1 up2 dn2 up3 dn3
    double noise_mv_rms, slicer_noise_mv_rms, h0_mv, h1_mv;
    double integration_ps;  // slicer's integration window
    double clock_jitter_ps;  // receiver clock path, rms
    FlatChange h1_change;    // set by LinkModel::set_h1_mv, no record of the file

    // front-end gain codes, each pulse on the grid of pulse_mv
    int gain_reference = -1;  // code whose pulse is pulse_mv, -1 without gain codes
    std::array<std::vector<double>, 8> gain_pulse_mv;

    static LinkFit read(const std::string& path);
    static LinkFit parse(const std::string& text, const std::string& origin);
    double pulse_at(double t_ps) const;  // samples and h1_change

    double pulse_end_ps() const;
    double peak_ps() const;                   // time of the largest pulse sample
    double total_noise_mv_rms() const;
    std::array<double, 64> unwrapped_phase_ps() const;

    // A copy on that code's pulse. Its h0 and h1 are this fit's own moved by
    // the change of the largest sample, and of the sample one UI after it,
    // from this fit's pulse to the code's, so the reference code keeps the
    // figures that the bench measured on the finer wave. A fit without gain
    // codes is the same at every code.
    bool has_gain_codes() const { return gain_reference >= 0; }
    LinkFit at_gain_code(int code) const;
};

constexpr int gain_codes = 8;

// slicer index in the fit's order
constexpr int up_slicer(int phase) { return 2 * phase; }
constexpr int dn_slicer(int phase) { return 2 * phase + 1; }

// ----------------------------------------------------------------------------
// interpolator codes
// ----------------------------------------------------------------------------

int code_from_enables(unsigned en16, bool qi, bool qq);

struct Enables {
    unsigned en16 = 0;
    bool qi = false, qq = false;
    bool operator==(const Enables& other) const
    {
        return en16 == other.en16 && qi == other.qi && qq == other.qq;
    }
};

Enables enables_from_code(int code);

// levels of en0 to en15, qi and qq, one line
std::string pin_levels(int code);

// ----------------------------------------------------------------------------
// transmit jitter
// ----------------------------------------------------------------------------

struct TransmitJitter {
    bool enabled = true;
    double random_ui_rms = 0.01;
    double sinusoidal_ui_pp = 0.05;
    double sinusoidal_hz = 100e6;
};

// ----------------------------------------------------------------------------
// step response
// ----------------------------------------------------------------------------

// Response to a 0 to +1 step at launch, the pulse summed one UI apart. Past the
// record it repeats every UI.
class StepResponse {
public:
    explicit StepResponse(const LinkFit& fit);
    double at(double t_ps) const;

private:
    double start_ps_, end_ps_, step_ps_, ui_ps_;
    std::vector<double> values_mv_;  // samples only
    FlatChange change_;
};

// ----------------------------------------------------------------------------
// lane model
// ----------------------------------------------------------------------------

struct LaneInputs {
    bool cal_short = false, force_up = false, force_dn = false;
    std::array<int, 4> pi_code{};
    std::array<int, 4> dac_up{}, dac_dn{};
};

class LinkModel {
public:
    LinkModel(const LinkFit& fit, std::uint64_t seed, bool input_signal = true);

    std::array<int, 16> word(const LaneInputs& in);  // data[4j+k] = phase k in cycle j, [0] oldest
    void set_offset_mv(int slicer, double mv);
    void set_h1_mv(double mv);  // h1 one UI after the peak becomes mv, h0 and h2 stay

    // The fit moves to that code's pulse for every sample taken after the call.
    // Offsets and an h1 set before it are kept.
    void set_gain_code(int code);
    int gain_code() const { return gain_code_; }

    // test and bench controls, effective for bits not yet generated
    void set_jitter(bool enabled) { jitter_.enabled = enabled; }
    void set_jitter(const TransmitJitter& jitter) { jitter_ = jitter; }
    void set_noise(bool enabled) { noise_enabled_ = enabled; }

    const LinkFit& fit() const { return fit_; }
    double threshold_mv(int slicer, int code) const;
    double last_sample_ps(int phase) const { return last_sample_ps_[phase]; }

private:
    void extend_bits(long last);
    double signal_at(double t_ps);

    LinkFit fit_;
    LinkFit every_code_;  // as given
    int gain_code_;
    bool h1_set_ = false;
    double h1_set_mv_ = 0;
    bool input_signal_;
    bool noise_enabled_ = true;
    TransmitJitter jitter_;
    GaussianSource jitter_source_, noise_source_;
    Prbs7 prbs_;

    StepResponse step_;

    // bits from first_bit_ on with their jittered edges, older bits as one settled level
    std::deque<int> levels_;
    std::deque<double> edges_ps_;
    long first_bit_ = 0;
    long settled_bit_ = -1;
    int settled_level_ = 0;

    long cycle_ = 0;
    int phase0_code_ = -1;
    double phase0_ps_ = 0;
    int previous_decision_ = 0;
    std::array<double, 4> last_sample_ps_{};
};

// ----------------------------------------------------------------------------
// eyes
// ----------------------------------------------------------------------------

// codes of a trained lane, as the logic drives them
struct TrainedCodes {
    std::array<int, 4> pi_code{};
    std::array<int, 4> dac_up{}, dac_dn{};
};

struct PhaseEye {
    double up_threshold_mv = 0, dn_threshold_mv = 0;
    double span_ui = 0;       // open at 1e-12 with jitter, noise and window
    double centre_ps = 0;     // middle of that span after the launch
    double sampling_ps = 0;   // trained code's sampling time, same origin
    double distance_ps = 0;   // sampling time against the centre, folded into one UI
    double step_ps = 0;       // largest interpolator step within two codes
    double reduction_ui = 0;  // larger of twice the distance and the step
    double opening_ui = 0;
};

struct StatisticalEye {
    double opening_ui = 0;  // worst phase
    int worst_phase = 0;
    std::array<PhaseEye, 4> phases;
    double rj_ui_rms = 0;
    double sj_ui_pp = 0;
    double sj_hz = 0;
    double clock_jitter_ps_rms = 0;  // receiver's, convolved with the transmit random jitter
    double noise_mv_rms = 0;
    double window_ps = 0;
};

// span at 1e-12 of ISI and noise alone, less dual-Dirac jitter and interpolator terms
struct StackedEye {
    double opening_ui = 0;
    double eye_width_isi_ui = 0;
    double rj_ui_rms = 0;
    double clock_jitter_ps_rms = 0;
    double rj_ui = 0;  // both sides at Q = 7.03, transmit and receiver summed in power
    double sj_ui_pp = 0;
    double quantisation_ui = 0;
    double centring_ui = 0;
    double noise_mv_rms = 0;
    double inl_ps = 0;
    double step_max_ps = 0;
    double centre_ps = 0;  // eye centre after the launch
    int centre_code = 0;   // phase 0
};

constexpr double q_1e12 = 7.03;

StatisticalEye statistical_eye(const LinkFit& fit, const TrainedCodes& codes, const TransmitJitter& jitter = {});
StackedEye stacked_eye(const LinkFit& fit, const TransmitJitter& jitter = {});

// pulse averaged over a box of width_ps centred on each sampling time
LinkFit windowed_fit(const LinkFit& fit, double width_ps);

// sent bits with their levels (+1, -1 or 0) and jittered launch edges in seconds
struct ModelEyeInput {
    SentBits sent;
    std::vector<int> levels;
    std::vector<double> edges_s;
};

struct ModelEye {
    double height_mv = 0;
    double width_ui = 0;
    double centre_delay_s = 0;
    int samples = 0;
};

ModelEyeInput regenerate_transmitter(const std::string& bits_path);
ModelEye model_eye(const LinkFit& fit, const ModelEyeInput& input, double from_s = 0);

}  // namespace miyori
