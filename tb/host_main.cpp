// ============================================================================
// host_main.cpp   miyori-link, the logic trained on the link model
// ============================================================================
#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <fstream>
#include <optional>
#include <string>
#include <vector>

#include "host.hpp"
#include "host_measure.hpp"
#include "link.hpp"
#include "transmitter.hpp"

namespace {

using miyori::Failure;

constexpr long training_cap = 400000;

void figure(const char* name, double value) { std::printf("%s = %.6g\n", name, value); }

void figure(const std::string& name, double value) { figure(name.c_str(), value); }

void figure_missing(const char* name) { std::printf("%s = nan\n", name); }

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------

// SLICER=MV, several joined by commas
void apply_offsets(miyori::LinkModel& model, const std::string& text)
{
    std::size_t start = 0;
    while (start <= text.size()) {
        const std::size_t comma = text.find(',', start);
        const std::string item = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        const std::size_t equals = item.find('=');
        if (equals == std::string::npos)
            throw Failure("--offset-mv wants SLICER=MV, got '" + item + "'");
        int slicer = 0;
        try {
            slicer = host::slicer_index(item.substr(0, equals));
        } catch (const std::invalid_argument& error) {
            throw Failure(std::string("--offset-mv: ") + error.what());
        }
        model.set_offset_mv(slicer, miyori::parse_number(item.substr(equals + 1), "--offset-mv"));
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
}

// ----------------------------------------------------------------------------
// Margin scan
// ----------------------------------------------------------------------------

struct Margins {
    host::Walls walls;
    host::Opening opening;
    double centre_mv = 0;
    long words = 0;
};

Margins scan_margins(host::Host& logic, const miyori::LinkFit& fit, const std::string& fit_path,
                     const std::string& folder)
{
    Margins margins;
    const int trained = logic.read(host::PI_CODE) & 63;
    const double step_mv = host::mean_step_mv(fit);
    margins.words = 1L << std::min(logic.read(host::WORDS_LOG2), 30);

    // bathtub
    std::vector<long> errors(64);
    for (int code = 0; code < 64; ++code)
        errors[code] = logic.scan(code, 0).errors;
    margins.walls = host::find_walls(errors, trained);

    std::ofstream bathtub(folder + "/bathtub.txt");
    bathtub << "# bathtub of phase 0, margin scan of rx_logic on the link model\n"
            << "# fit " << fit_path << ", SCAN_THRESH 0, " << margins.words << " words of 16 bits a point\n"
            << "# trained code " << trained << ", walls " << margins.walls.left << " and "
            << margins.walls.right << "\n"
            << "# code errors\n";
    for (int code = 0; code < 64; ++code)
        bathtub << code << " " << errors[code] << "\n";
    if (!bathtub)
        throw Failure("cannot write " + folder + "/bathtub.txt");

    // codes across the eye, the whole period where a wall is missing
    int first = 0, count = 64;
    if (margins.walls.left >= 0 && margins.walls.right >= 0) {
        first = margins.walls.left;
        count = (margins.walls.right - margins.walls.left + 64) % 64 + 1;
    }

    std::ofstream eye(folder + "/eye2d.txt");
    eye << "# two-dimensional eye, margin scan of rx_logic on the link model\n"
        << "# fit " << fit_path << ", " << margins.words << " words of 16 bits a point, " << step_mv
        << " mV a DAC step (mean of the eight slicers)\n"
        << "# thresholds run up and down to saturation, saturated points are left out\n"
        << "# code threshold_mv errors\n";
    for (int index = 0; index < count; ++index) {
        const int code = (first + index) % 64;
        std::vector<host::ThresholdPoint> column;
        for (int direction : {+1, -1})
            for (int steps = direction > 0 ? 0 : -1; std::abs(steps) <= 127; steps += direction) {
                const host::ScanPoint point = logic.scan(code, steps);
                column.push_back({steps, point.errors, point.saturated});
                if (point.saturated)
                    break;
            }
        std::sort(column.begin(), column.end(),
                  [](const host::ThresholdPoint& a, const host::ThresholdPoint& b) { return a.steps < b.steps; });
        for (const auto& point : column)
            if (!point.saturated)
                eye << code << " " << point.steps * step_mv << " " << point.errors << "\n";
        eye << "\n";
        if (code == trained)
            margins.opening = host::vertical_opening(column);
    }
    if (!eye)
        throw Failure("cannot write " + folder + "/eye2d.txt");
    margins.centre_mv = host::opening_mv(margins.opening, step_mv);
    return margins;
}

// ----------------------------------------------------------------------------
// Training trace
// ----------------------------------------------------------------------------

// STEP, the four interpolator codes, up0..up3, dn0..dn3 and h1
using TracedCodes = std::array<int, 14>;

TracedCodes traced_codes(host::Host& logic)
{
    TracedCodes codes{};
    codes[0] = logic.read(host::STEP) & 7;
    for (int phase = 0; phase < 4; ++phase) {
        codes[1 + phase] = logic.read(host::PI_CODE + phase);
        codes[5 + phase] = logic.read(host::DAC + miyori::up_slicer(phase));
        codes[9 + phase] = logic.read(host::DAC + miyori::dn_slicer(phase));
    }
    codes[13] = host::signed_byte(logic.read(host::H1));
    return codes;
}

class Trace {
public:
    Trace(host::Host& logic, const std::string& path, const std::string& fit_path, long seed)
        : logic_(logic), path_(path), file_(path)
    {
        file_ << "# training trace of rx_logic on the link model, written by miyori-link train --trace\n"
              << "# fit " << fit_path << ", seed " << seed << ", a line at the first and last word and at every change\n"
              << "# step is the STEP register: 0 reset, 1 up slicer calibration, 2 dn slicer calibration,\n"
              << "#   3 coarse phase, 4 h1 search, 5 fine phase, 6 done, 7 fail\n"
              << "# pi0..pi3 from PI_CODE, up0..dn3 from the DAC registers, h1 from H1 in DAC steps\n"
              << "# time_us step pi0 pi1 pi2 pi3 up0 up1 up2 up3 dn0 dn1 dn2 dn3 h1\n";
        if (!file_)
            throw Failure("cannot write " + path_);
    }

    void operator()(long cycles)
    {
        const TracedCodes codes = traced_codes(logic_);
        if (written_ < 0 || codes != last_)
            write(cycles, codes);
        last_ = codes;
        last_cycles_ = cycles;
    }

    void close()
    {
        if (written_ != last_cycles_)
            write(last_cycles_, last_);
        file_.close();
        if (!file_)
            throw Failure("cannot write " + path_);
    }

private:
    void write(long cycles, const TracedCodes& codes)
    {
        char time[32];
        std::snprintf(time, sizeof time, "%.4f", cycles * host::word_period_ns * 1e-3);
        file_ << time;
        for (int code : codes)
            file_ << " " << code;
        file_ << "\n";
        written_ = cycles;
    }

    host::Host& logic_;
    std::string path_;
    std::ofstream file_;
    TracedCodes last_{};
    long last_cycles_ = 0;
    long written_ = -1;
};

// ----------------------------------------------------------------------------
// Statistical eye
// ----------------------------------------------------------------------------

// The eye needs trained codes, so a training that failed prints its figures as nan.
void print_statistical_eye(host::Host& logic, bool done)
{
    std::optional<miyori::StatisticalEye> eye;
    if (done) {
        miyori::TrainedCodes codes;
        for (int phase = 0; phase < 4; ++phase) {
            codes.pi_code[phase] = logic.read(host::PI_CODE + phase);
            codes.dac_up[phase] = logic.read(host::DAC + miyori::up_slicer(phase));
            codes.dac_dn[phase] = logic.read(host::DAC + miyori::dn_slicer(phase));
        }
        eye = miyori::statistical_eye(logic.model().fit(), codes);
    }
    auto print = [&](const std::string& name, double value) {
        if (eye)
            figure(name, value);
        else
            figure_missing(name.c_str());
    };

    print("opening_ui", eye ? eye->opening_ui : 0);
    print("opening_phase", eye ? eye->worst_phase : 0);
    for (int phase = 0; phase < 4; ++phase) {
        const miyori::PhaseEye terms = eye ? eye->phases[phase] : miyori::PhaseEye{};
        const std::string prefix = "phase" + std::to_string(phase) + "_";
        print(prefix + "up_threshold_mv", terms.up_threshold_mv);
        print(prefix + "dn_threshold_mv", terms.dn_threshold_mv);
        print(prefix + "span_ui", terms.span_ui);
        print(prefix + "centre_ps", terms.centre_ps);
        print(prefix + "sampling_ps", terms.sampling_ps);
        print(prefix + "distance_ps", terms.distance_ps);
        print(prefix + "step_ps", terms.step_ps);
        print(prefix + "reduction_ui", terms.reduction_ui);
        print(prefix + "opening_ui", terms.opening_ui);
    }
    print("rj_ui_rms", eye ? eye->rj_ui_rms : 0);
    print("sj_ui_pp", eye ? eye->sj_ui_pp : 0);
    print("sj_hz", eye ? eye->sj_hz : 0);
    print("clock_jitter_ps_rms", eye ? eye->clock_jitter_ps_rms : 0);
    print("noise_mv_rms", eye ? eye->noise_mv_rms : 0);
    print("window_ps", eye ? eye->window_ps : 0);
}

// ----------------------------------------------------------------------------
// train
// ----------------------------------------------------------------------------

int run_train(const std::vector<std::string>& words)
{
    const miyori::Arguments arguments(words, {"fit", "out", "seed", "bits", "h1-mv", "offset-mv"},
                                      {"no-input", "quiet-scan", "trace"});
    const std::string fit_path = arguments.text("fit");
    const miyori::LinkFit fit = miyori::LinkFit::read(fit_path);
    const std::string folder = arguments.text("out");
    const long seed = arguments.integer("seed", 1);
    if (seed < 0)
        throw Failure("--seed must not be negative");
    std::filesystem::create_directories(folder);

    // a scan or trace left from an earlier run must not pass for this one
    std::filesystem::remove(folder + "/bathtub.txt");
    std::filesystem::remove(folder + "/eye2d.txt");
    std::filesystem::remove(folder + "/training.txt");

    // model eye on the given bits, or on the bench transmitter's own PRBS
    std::string bits_path = arguments.text("bits", "");
    if (bits_path.empty()) {
        miyori::TransmitterSettings settings;
        settings.seed = seed;
        bits_path = folder + "/tx.bits";
        std::ofstream bits(bits_path);
        miyori::write_bits(bits, settings, miyori::make_stimulus(settings));
        if (!bits)
            throw Failure("cannot write " + bits_path);
    }
    const miyori::ModelEyeInput eye_input = miyori::regenerate_transmitter(bits_path);

    host::Host logic(fit, std::uint64_t(seed), !arguments.has("no-input"));
    if (arguments.has("h1-mv"))
        logic.model().set_h1_mv(arguments.number("h1-mv"));
    if (arguments.has("offset-mv"))
        apply_offsets(logic.model(), arguments.text("offset-mv"));

    // training from reset
    std::optional<Trace> trace;
    if (arguments.has("trace"))
        trace.emplace(logic, folder + "/training.txt", fit_path, seed);
    host::WordWatch watch;
    if (trace)
        watch = [&trace](long cycles) { (*trace)(cycles); };
    const host::Outcome outcome = logic.train(training_cap, watch);
    if (trace)
        trace->close();
    if (outcome.capped) {
        std::fprintf(stderr, "miyori-link train: neither done nor fail after %ld cycles, step %d\n",
                     training_cap, logic.read(host::STEP));
        return 1;
    }
    figure("done", outcome.done);
    figure("fail", outcome.fail);
    figure("cause", outcome.cause);
    figure("cause_index", outcome.cause_index);
    figure("train_cycles", outcome.cycles);
    if (outcome.done)
        figure("train_us", outcome.cycles * host::word_period_ns * 1e-3);
    else
        figure_missing("train_us");

    // codes
    for (int phase = 0; phase < 4; ++phase)
        figure("pi_code" + std::to_string(phase), logic.read(host::PI_CODE + phase));
    for (int phase = 0; phase < 4; ++phase)
        figure("pi_en" + std::to_string(phase), logic.enables(phase));
    for (int phase = 0; phase < 4; ++phase)
        figure("pi_qi" + std::to_string(phase), logic.select_i(phase));
    for (int phase = 0; phase < 4; ++phase)
        figure("pi_qq" + std::to_string(phase), logic.select_q(phase));
    for (int phase = 0; phase < 4; ++phase)
        figure("dac_up" + std::to_string(phase), logic.read(host::DAC + miyori::up_slicer(phase)));
    for (int phase = 0; phase < 4; ++phase)
        figure("dac_dn" + std::to_string(phase), logic.read(host::DAC + miyori::dn_slicer(phase)));
    for (int phase = 0; phase < 4; ++phase)
        figure("trim_up" + std::to_string(phase), logic.read(host::TRIM + miyori::up_slicer(phase)));
    for (int phase = 0; phase < 4; ++phase)
        figure("trim_dn" + std::to_string(phase), logic.read(host::TRIM + miyori::dn_slicer(phase)));
    figure("h1_code", host::signed_byte(logic.read(host::H1)));

    // gain search, the heights of the codes tried in DAC steps
    const int gain_steps = logic.read(host::GAIN_STEPS);
    figure("gain_code", logic.read(host::GAIN_CODE));
    figure("gain_steps", gain_steps & 15);
    figure("gain_codes_tried", gain_steps >> 4);
    figure("gain_held", (logic.read(host::GAIN_CTRL) & host::gain_hold_bit) != 0);
    figure("gain_limit", logic.read(host::GAIN_LIMIT));
    for (int code = 0; code < std::min(gain_steps >> 4, host::gain_codes); ++code)
        figure("gain_height_steps_" + std::to_string(code), logic.read(host::GAIN_HEIGHT + code));

    // h1 that the trained phase sees, which the search aims at, beside the
    // pulse's h1 one UI after its peak
    if (outcome.done)
        figure("h1_trained_phase_mv", host::h1_at_phase_mv(logic.model().fit(), logic.read(host::PI_CODE)));
    else
        figure_missing("h1_trained_phase_mv");
    figure("h1_pulse_mv", host::h1_after_peak_mv(logic.model().fit()));

    // statistical eye on the trained codes, and the stacked bound beside it
    print_statistical_eye(logic, outcome.done);
    const miyori::StackedEye stacked = miyori::stacked_eye(logic.model().fit());
    figure("opening_stacked_ui", stacked.opening_ui);
    figure("stacked_eye_width_isi_ui", stacked.eye_width_isi_ui);
    figure("stacked_rj_ui", stacked.rj_ui);
    figure("stacked_sj_ui_pp", stacked.sj_ui_pp);
    figure("stacked_quantisation_ui", stacked.quantisation_ui);
    figure("stacked_centring_ui", stacked.centring_ui);
    figure("stacked_inl_ps", stacked.inl_ps);
    figure("stacked_step_max_ps", stacked.step_max_ps);
    figure("stacked_centre_ps", stacked.centre_ps);
    figure("stacked_centre_code", stacked.centre_code);

    // model eye, with the trained h1 applied per branch as on the transistor
    // eye, in steps of the eight slicers' mean DAC step
    miyori::LinkFit eye_fit = logic.model().fit();
    if (outcome.done) {
        double step_mv = 0;
        for (const auto& slicer : eye_fit.slicers)
            step_mv += slicer.step_mv / double(eye_fit.slicers.size());
        eye_fit.h1_mv = host::signed_byte(logic.read(host::H1)) * step_mv;
    }
    figure("eye_h1_mv", eye_fit.h1_mv);
    const miyori::ModelEye eye = miyori::model_eye(eye_fit, eye_input);
    figure("eye_height_mv", eye.height_mv);
    figure("eye_width_ui", eye.width_ui);
    figure("eye_bits", eye.samples);

    // margin scan after done
    // The transistor lane is silent in transient, so the scan that is
    // compared with it runs without the model's noise.
    if (arguments.has("quiet-scan"))
        logic.model().set_noise(false);
    figure("scan_noise", arguments.has("quiet-scan") ? 0 : 1);
    if (outcome.done) {
        const Margins margins = scan_margins(logic, fit, fit_path, folder);
        figure("scan_centre_code", logic.read(host::PI_CODE));
        figure("scan_centre_mv", margins.centre_mv);
        figure("scan_centre_saturated", margins.opening.low_limited || margins.opening.high_limited);
        figure("scan_left_code", margins.walls.left);
        figure("scan_right_code", margins.walls.right);
        figure("scan_words", margins.words);
    } else {
        for (const char* name : {"scan_centre_code", "scan_centre_mv", "scan_centre_saturated", "scan_left_code",
                                 "scan_right_code", "scan_words"})
            figure_missing(name);
    }

    // interface checks of the logic
    figure("pi_pattern_errors", logic.non_thermometer());
    figure("pi_step_errors", logic.multi_bit_steps());
    figure("pi_offset_errors", logic.phase_offset_errors());
    figure("gain_select_errors", logic.gain_select_errors());
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2 || std::string(argv[1]) != "train") {
        std::fprintf(stderr, "usage: miyori-link train --fit FIT --out DIR [--seed N] [--bits TX.bits] "
                             "[--h1-mv X] [--offset-mv SLICER=X] [--no-input] [--quiet-scan] [--trace]\n");
        return 2;
    }
    try {
        return run_train(std::vector<std::string>(argv + 2, argv + argc));
    } catch (const host::LogicError& error) {
        std::fprintf(stderr, "miyori-link train: logic error: %s\n", error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "miyori-link train: %s\n", error.what());
        return 1;
    }
}
