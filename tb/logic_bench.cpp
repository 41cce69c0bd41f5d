// ============================================================================
// logic_bench.cpp   closed-loop rx_logic cases on the link model
// ============================================================================
#include <algorithm>
#include <array>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <exception>
#include <filesystem>
#include <fstream>
#include <functional>
#include <optional>
#include <sstream>
#include <string>
#include <thread>
#include <vector>

#include <unistd.h>

#include "host.hpp"
#include "link.hpp"
#include "transmitter.hpp"

namespace {

constexpr long training_cap = 400000;
constexpr long check_words = 10000;    // 32-bit words after training
constexpr long spec_cycles = 250000;   // 200 us from reset to done

// The training of WORDS_LOG2 15 that tries every gain code counts about
// 25 million cycles.
constexpr int largest_words_log2 = 15;
constexpr long largest_training_cap = 30000000;
constexpr long full_scale = 0xFFFF;

// Threshold reach at the chosen gain code, the slicer bench's largest
// offset before trim + |h1| + half the noise-free eye, against the
// threshold_reach row. The plan's 82 mV of eye is printed beside it.
constexpr double seed_offset_mv = 38.7;
constexpr double reach_limit_mv = 85.0;
constexpr double gain_eye_target_mv = 82.0;

std::string fit_folder = "tests/cases/link";
std::string gain_fit_folder = "tests/cases/link_gain";

// a case that could not be run, as against one that ran and missed
struct Unrunnable : std::runtime_error {
    using std::runtime_error::runtime_error;
};

miyori::LinkFit load_fit(const std::string& corner, const std::string& folder = fit_folder)
{
    const std::string path = folder + "/fit_" + corner + ".fit";
    try {
        return miyori::LinkFit::read(path);
    } catch (const std::exception& error) {
        throw Unrunnable(path + ": " + error.what());
    }
}

std::string describe(const host::Outcome& outcome)
{
    std::ostringstream text;
    if (outcome.capped)
        text << "neither done nor fail after " << outcome.cycles << " cycles";
    else
        text << (outcome.done ? "done" : "fail") << " after " << outcome.cycles << " cycles, cause "
             << outcome.cause << " index " << outcome.cause_index;
    return text.str();
}

// joins two reasons, either of which may be empty
std::string join(const std::string& first, const std::string& second)
{
    return first.empty() || second.empty() ? first + second : first + "; " + second;
}

// every interpolator pattern thermometer, every step one bit
std::string step_misses(const host::Host& logic)
{
    std::string miss;
    if (logic.non_thermometer())
        miss = std::to_string(logic.non_thermometer()) + " interpolator patterns not thermometer";
    if (logic.multi_bit_steps())
        miss = join(miss, std::to_string(logic.multi_bit_steps()) + " interpolator steps of more than one bit");
    if (logic.gain_select_errors())
        miss = join(miss, std::to_string(logic.gain_select_errors()) + " cycles with gain_sel not one-hot");
    return miss;
}

// H1 against the h1 that phase 0 sees at its trained code, empty when
// within one mean DAC step
std::string h1_miss(host::Host& logic)
{
    const miyori::LinkFit& fit = logic.model().fit();
    const double step = host::mean_step_mv(fit);
    const int code = host::signed_byte(logic.read(host::H1));
    const double seen = host::h1_at_phase_mv(fit, logic.read(host::PI_CODE));
    if (std::fabs(code * step - seen) <= step + 1e-9)
        return "";
    char text[160];
    std::snprintf(text, sizeof text, "H1 of %d codes (%+.1f mV) is more than one DAC step (%.2f mV) from %+.1f mV",
                  code, code * step, step, seen);
    return text;
}

// ----------------------------------------------------------------------------
// Cases, each returning an empty string when met
// ----------------------------------------------------------------------------

std::string expect_fail(host::Host& logic, int cause, int index)
{
    const host::Outcome outcome = logic.train(training_cap);
    std::printf("  %s\n", describe(outcome).c_str());
    std::string miss;
    if (!outcome.fail || outcome.cause != cause || (index >= 0 && outcome.cause_index != index)) {
        miss = "expected fail with cause " + std::to_string(cause);
        if (index >= 0)
            miss += " index " + std::to_string(index);
        miss += ", got " + describe(outcome);
    }
    return join(miss, step_misses(logic));
}

std::string train_fit(const std::string& corner, const miyori::LinkFit& fit,
                      const std::function<std::string(host::Host&)>& after = nullptr)
{
    host::Host logic(fit, 1);
    const host::Outcome outcome = logic.train(training_cap);
    if (!outcome.done)
        return join("expected done, got " + describe(outcome), step_misses(logic));
    std::string gain_miss = after ? after(logic) : "";

    logic.write(host::PRBS_CTRL, 1);
    logic.clear_prbs_errors();
    logic.run(2 * check_words);
    const long counted = logic.read16(host::PRBS_ERR_LO);
    std::string miss;
    if (counted != 0 || logic.prbs_errors() != 0)
        miss = std::to_string(counted) + " PRBS errors counted by the logic and " +
               std::to_string(logic.prbs_errors()) + " by the host over " + std::to_string(check_words) + " words";
    std::printf("  %s fit: done after %ld cycles (%.1f us) at code %d with h1 %d codes, %+.1f mV at the trained "
                "phase\n",
                corner.c_str(), outcome.cycles, outcome.cycles * host::word_period_ns * 1e-3,
                logic.read(host::PI_CODE), host::signed_byte(logic.read(host::H1)),
                host::h1_at_phase_mv(logic.model().fit(), logic.read(host::PI_CODE)));
    if (outcome.cycles > spec_cycles)
        miss = join(miss, "training took " + std::to_string(outcome.cycles) + " cycles, more than " +
                              std::to_string(spec_cycles));
    miss = join(miss, h1_miss(logic));
    miss = join(miss, gain_miss);
    return join(miss, step_misses(logic));
}

std::string gain_search_miss(host::Host& logic);

// A fit without gain codes has one pulse at every code, so only the rule and
// the code that the model runs at are judged.
std::string train_corner(const std::string& corner) { return train_fit(corner, load_fit(corner), gain_search_miss); }

// A quieter slicer must never make training fail.
std::string train_quiet_slicer(const std::string& corner)
{
    miyori::LinkFit fit = load_fit(corner);
    fit.slicer_noise_mv_rms = 0.1;
    return train_fit(corner, fit);
}

// Phase k's code must stay phase 0's plus 16k from the release of rst_n on.
std::string phase_offsets_from_reset()
{
    host::Host logic(load_fit("tt"), 1);
    const host::Outcome outcome = logic.train(training_cap);
    std::string miss;
    if (!outcome.done)
        miss = "expected done, got " + describe(outcome);
    if (logic.phase_offset_errors())
        miss = join(miss, std::to_string(logic.phase_offset_errors()) +
                              " cycles with a phase off code0 + 16k after the release of rst_n");
    return miss;
}

std::string offset_beyond_range(const std::string& slicer, double offset_mv)
{
    host::Host logic(load_fit("tt"), 1);
    logic.model().set_offset_mv(host::slicer_index(slicer), offset_mv);
    return expect_fail(logic, 1, host::slicer_index(slicer));
}

// With no input the coarse phase scan finds no window.
std::string no_input_signal()
{
    host::Host logic(load_fit("tt"), 1, false);
    return expect_fail(logic, 3, 3);
}

// An offset of -84 mV trims to about code 60 at a step of 2.8 mV, so +h1
// of 10 codes lands beyond 63.
std::string trim_plus_h1_beyond_range()
{
    host::Host logic(load_fit("tt"), 1);
    logic.model().set_offset_mv(host::slicer_index("up1"), -84);
    logic.model().set_h1_mv(30);
    return expect_fail(logic, 2, host::slicer_index("up1"));
}

// The same with the offset set from the fit's own step of up1, so that the
// trim lands at code 60 whatever the step.
std::string trim_60_plus_h1_beyond_range()
{
    const miyori::LinkFit fit = load_fit("tt");
    const int up1 = host::slicer_index("up1");
    host::Host logic(fit, 1);
    logic.model().set_offset_mv(up1, -28 * fit.slicers[std::size_t(up1)].step_mv);
    logic.model().set_h1_mv(30);
    return expect_fail(logic, 2, up1);
}

std::string step_time_out()
{
    host::Host logic(load_fit("tt"), 1);
    logic.reset();
    logic.write(host::TIMEOUT, 1);
    logic.write(host::CTRL, 1);
    const host::Outcome outcome = logic.wait_training(training_cap);
    std::printf("  %s\n", describe(outcome).c_str());
    std::string miss;
    if (!outcome.fail || outcome.cause != 4)
        miss = "expected fail with cause 4, got " + describe(outcome);
    return join(miss, step_misses(logic));
}

// The largest count length must train to done within the reset time-out.
std::string train_largest_count_length()
{
    host::Host logic(load_fit("tt"), 1);
    logic.reset();
    logic.write(host::WORDS_LOG2, largest_words_log2);
    logic.write(host::CTRL, 1);
    const host::Outcome outcome = logic.wait_training(largest_training_cap);
    std::printf("  WORDS_LOG2 %d: %s (%.0f us), %d gain codes tried\n", largest_words_log2,
                describe(outcome).c_str(), outcome.cycles * host::word_period_ns * 1e-3,
                logic.read(host::GAIN_STEPS) >> 4);
    std::string miss;
    if (!outcome.done)
        miss = "expected done at WORDS_LOG2 " + std::to_string(largest_words_log2) + ", got " + describe(outcome);
    return join(miss, step_misses(logic));
}

// A refused scan point must read full-scale errors and saturated.
std::string refused_point(host::Host& logic, int code, int steps)
{
    const host::ScanPoint point = logic.scan(code, steps);
    if (point.errors == full_scale && point.saturated)
        return "";
    return "point at code " + std::to_string(code) + ", " + std::to_string(steps) + " steps read " +
           std::to_string(point.errors) + " errors" + (point.saturated ? ", saturated" : ", not saturated");
}

// Scans on a lane that failed to train with no input, at five codes and
// at thresholds far above and below the trims
std::string scan_after_failed_training()
{
    host::Host logic(load_fit("tt"), 1, false);
    const host::Outcome outcome = logic.train(training_cap);
    std::printf("  %s\n", describe(outcome).c_str());
    std::string miss;
    if (!outcome.fail || outcome.cause != 3)
        miss = "expected fail with cause 3, got " + describe(outcome);
    for (const int code : {0, 13, 26, 39, 52})
        miss = join(miss, refused_point(logic, code, 0));
    miss = join(miss, refused_point(logic, 0, 100));
    miss = join(miss, refused_point(logic, 0, -100));
    return join(miss, step_misses(logic));
}

// A point half a UI off counts errors on a trained lane, and after a
// restart that times out the same point must read full scale.
std::string scan_after_time_out()
{
    host::Host logic(load_fit("tt"), 1);
    const host::Outcome outcome = logic.train(training_cap);
    if (!outcome.done)
        return join("expected done before the scan, got " + describe(outcome), step_misses(logic));

    const int code = (logic.read(host::PI_CODE) + 8) % 64;
    const host::ScanPoint trained = logic.scan(code, 0);
    std::printf("  trained lane, code %d: %ld errors%s\n", code, trained.errors,
                trained.saturated ? ", saturated" : "");
    std::string miss;
    if (trained.errors <= 0 || trained.errors == full_scale || trained.saturated)
        miss = "half a UI off on the trained lane read " + std::to_string(trained.errors) + " errors" +
               (trained.saturated ? ", saturated" : "");

    logic.write(host::TIMEOUT, 1);
    logic.write(host::CTRL, 1);
    const host::Outcome restarted = logic.wait_training(training_cap);
    std::printf("  after the restart: %s\n", describe(restarted).c_str());
    if (!restarted.fail || restarted.cause != 4)
        miss = join(miss, "expected fail with cause 4 after the restart, got " + describe(restarted));
    miss = join(miss, refused_point(logic, code, 0));
    return join(miss, step_misses(logic));
}

// H1 with h1 set at the pulse's peak, and one slicer's offset where given.
// An upper slicer whose trim lies far above 32 has an h1 window reaching
// past code 63, and a centre that fits must still train.
std::string h1_found(double h1_mv, const std::string& slicer = "", double offset_mv = 0)
{
    host::Host logic(load_fit("tt"), 1);
    logic.model().set_h1_mv(h1_mv);
    if (!slicer.empty())
        logic.model().set_offset_mv(host::slicer_index(slicer), offset_mv);
    const host::Outcome outcome = logic.train(training_cap);
    if (!outcome.done)
        return join("expected done, got " + describe(outcome), step_misses(logic));
    std::printf("  %s, H1 %d codes\n", describe(outcome).c_str(), host::signed_byte(logic.read(host::H1)));
    if (!slicer.empty())
        std::printf("  %s offset %+.1f mV, trim %d\n", slicer.c_str(), offset_mv,
                    logic.read(host::TRIM + host::slicer_index(slicer)));
    std::printf("  h1 set at the pulse peak %+.1f mV, seen at the trained phase %+.1f mV\n", h1_mv,
                host::h1_at_phase_mv(logic.model().fit(), logic.read(host::PI_CODE)));
    return join(h1_miss(logic), step_misses(logic));
}

// From 20 steps (about 60 mV) above the trained thresholds up to saturation
// every point must count errors. The top points see only zeros, which the
// checker must never pass. On all-zeros data the scan starts at the trained
// thresholds.
std::string scan_above_eye(bool all_zeros)
{
    host::Host logic(load_fit("tt"), 1);
    const host::Outcome outcome = logic.train(training_cap);
    if (!outcome.done)
        return join("expected done before the scan, got " + describe(outcome), step_misses(logic));
    if (all_zeros)
        logic.force_data(0);

    const int code = logic.read(host::PI_CODE);
    std::string miss;
    const int first = all_zeros ? 0 : 20;
    int clean = 0, points = 0;
    for (int steps = first; steps <= 127; ++steps) {
        const host::ScanPoint point = logic.scan(code, steps);
        if (point.saturated)
            break;
        ++points;
        if (point.errors <= 0)
            ++clean;
    }
    if (points == 0 || clean > 0)
        miss = std::to_string(clean) + " of " + std::to_string(points) + " points from " + std::to_string(first) +
               " steps up to saturation at code " + std::to_string(code) + " counted no error";
    if (all_zeros) {
        logic.write(host::PRBS_CTRL, 1);
        logic.run(1000);
        if (logic.read16(host::PRBS_ERR_LO) <= 0)
            miss = join(miss, "running PRBS count stayed 0 on all-zeros data");
    }
    return join(miss, step_misses(logic));
}

// ----------------------------------------------------------------------------
// Gain code
// ----------------------------------------------------------------------------

struct GainSearch {
    int code = 0;
    int steps = 0;
    int tried = 0;
    int limit = 0;
    bool held = false;
    std::array<int, host::gain_codes> heights{};
};

GainSearch read_gain(host::Host& logic)
{
    GainSearch search;
    search.code = logic.read(host::GAIN_CODE);
    const int steps = logic.read(host::GAIN_STEPS);
    search.steps = steps & 15;
    search.tried = steps >> 4;
    search.limit = logic.read(host::GAIN_LIMIT);
    search.held = logic.read(host::GAIN_CTRL) & host::gain_hold_bit;
    for (int code = 0; code < host::gain_codes; ++code)
        search.heights[std::size_t(code)] = logic.read(host::GAIN_HEIGHT + code);
    return search;
}

std::string describe(const GainSearch& search)
{
    std::string text = "code " + std::to_string(search.code) + ", " + std::to_string(search.steps) + " steps, " +
                       std::to_string(search.tried) + " codes tried, heights";
    for (int height : search.heights)
        text += " " + std::to_string(height);
    return text;
}

// The search compares each window's length plus twice its centre's distance
// from zero with the limit, and no register holds that reach, so the rule is
// judged as far as the heights allow. The reach is never below the height, so
// every code below the last one measured has a height within the limit. The
// last code measured either passed, where the search went back one (code 0
// stays), or is code 7 within the limit. A height past the limit or at 63
// means the code passed.
std::string gain_rule_miss(const GainSearch& search)
{
    const int last = search.tried - 1;
    std::string miss;
    if (last < 0 || last >= host::gain_codes)
        return "gain search read " + describe(search) + ", no code measured";
    for (int code = 0; code < host::gain_codes; ++code) {
        const int height = search.heights[std::size_t(code)];
        const bool within = height != host::gain_height_full && height <= search.limit;
        if (code < last && !within)
            miss = join(miss, "code " + std::to_string(code) + " passed the limit but the search went on");
        if (code > last && height != 0)
            miss = join(miss, "code " + std::to_string(code) + " has a height but was not measured");
    }
    const int height = search.heights[std::size_t(last)];
    const bool last_within = height != host::gain_height_full && height <= search.limit;
    const bool kept_top = last == host::gain_codes - 1 && search.code == last && search.steps == last;
    const bool went_back = search.code == std::max(last - 1, 0) && search.steps == last + (last > 0 ? 1 : 0);
    if (!(went_back || (kept_top && last_within)))
        miss = join(miss, "code " + std::to_string(search.code) + " after " + std::to_string(search.steps) +
                              " steps does not follow from the last code measured, " + std::to_string(last));
    return miss.empty() ? "" : "gain search read " + describe(search) + ": " + miss;
}

std::string gain_search_miss(host::Host& logic)
{
    const GainSearch search = read_gain(logic);
    std::printf("  gain %s, limit %d\n", describe(search).c_str(), search.limit);
    std::string miss = gain_rule_miss(search);
    if (logic.gain_code() != search.code)
        miss = join(miss, "the model runs at code " + std::to_string(logic.gain_code()) + ", GAIN_CODE reads " +
                              std::to_string(search.code));
    return miss;
}

// the bench transmitter's own PRBS, regenerated once for every eye
const miyori::ModelEyeInput& transmitter_input()
{
    static const miyori::ModelEyeInput input = [] {
        miyori::TransmitterSettings settings;
        const std::filesystem::path bits =
            std::filesystem::temp_directory_path() / ("logic_bench_" + std::to_string(::getpid()) + "_tx.bits");
        {
            std::ofstream out(bits);
            miyori::write_bits(out, settings, miyori::make_stimulus(settings));
            if (!out)
                throw Unrunnable("cannot write " + bits.string());
        }
        miyori::ModelEyeInput regenerated = miyori::regenerate_transmitter(bits.string());
        std::filesystem::remove(bits);
        return regenerated;
    }();
    return input;
}

// noise-free model eye at the trained codes of the applied gain code
double trained_eye_mv(host::Host& logic)
{
    miyori::LinkFit fit = logic.model().fit();
    fit.h1_mv = host::signed_byte(logic.read(host::H1)) * host::mean_step_mv(fit);
    return miyori::model_eye(fit, transmitter_input()).height_mv;
}

// After done: the rule on the heights, the model at the applied code, the
// eye within the reach, and the code itself where one is expected.
double seed_reach_mv(host::Host& logic, double eye_mv)
{
    const double h1_mv = host::signed_byte(logic.read(host::H1)) * host::mean_step_mv(logic.model().fit());
    return seed_offset_mv + std::fabs(h1_mv) + eye_mv / 2;
}

std::string gain_checks(host::Host& logic, bool straddle)
{
    const GainSearch search = read_gain(logic);
    std::string miss = gain_search_miss(logic);
    const double eye_mv = trained_eye_mv(logic);
    const double reach_mv = seed_reach_mv(logic, eye_mv);
    std::printf("  code %d: noise-free eye %.1f mV (plan's target %.0f mV), reach %.1f mV with the %.1f mV seed\n",
                search.code, eye_mv, gain_eye_target_mv, reach_mv, seed_offset_mv);
    if (reach_mv > reach_limit_mv)
        miss = join(miss, "threshold reach at the chosen code is " + std::to_string(reach_mv) + " mV, more than " +
                              std::to_string(reach_limit_mv));

    // the chosen code within the limit and the next one past it
    if (straddle) {
        const std::size_t code = std::size_t(search.code);
        if (code + 1 >= search.heights.size() || search.heights[code] > search.limit ||
            search.heights[code + 1] <= search.limit || search.tried != search.code + 2)
            miss = join(miss, "heights do not straddle the limit at the chosen code, " + describe(search));
    }
    return miss;
}

std::string train_gain_fit(const std::string& name, bool straddle = false)
{
    return train_fit(name, load_fit(name, gain_fit_folder),
                     [straddle](host::Host& logic) { return gain_checks(logic, straddle); });
}

// On a fit with a large h1 the far edge passes the limit a code below the
// height, so the search keeps the code under one whose height is within it.
std::string gain_large_h1()
{
    return train_fit("large_h1", load_fit("large_h1", gain_fit_folder), [](host::Host& logic) {
        const GainSearch search = read_gain(logic);
        std::string miss = gain_checks(logic, false);
        const std::size_t above = std::size_t(search.code) + 1;
        if (above >= search.heights.size() || search.tried != search.code + 2 ||
            search.heights[above] == host::gain_height_full || search.heights[above] > search.limit)
            miss = join(miss, "the code above the one kept has no height within the limit, " + describe(search));
        return miss;
    });
}

// Every code below the limit and none open: cause 5 at the top code.
std::string gain_no_code_opens()
{
    host::Host logic(load_fit("closed", gain_fit_folder), 1);
    std::string miss = expect_fail(logic, 5, host::gain_codes - 1);
    const GainSearch search = read_gain(logic);
    std::printf("  gain %s\n", describe(search).c_str());
    if (search.tried != host::gain_codes || search.code != host::gain_codes - 1)
        miss = join(miss, "expected all eight codes tried and code 7 applied, read " + describe(search));
    return miss;
}

// A held code skips the search and reaches the model.
std::string gain_host_held(int code)
{
    host::Host logic(load_fit("tt", gain_fit_folder), 1);
    logic.reset();
    logic.write(host::GAIN_CTRL, host::gain_hold_bit | code);
    logic.write(host::CTRL, 1);
    const host::Outcome outcome = logic.wait_training(training_cap);
    std::printf("  %s\n", describe(outcome).c_str());
    const GainSearch search = read_gain(logic);
    std::printf("  gain %s\n", describe(search).c_str());
    std::string miss;
    if (!outcome.done)
        miss = "expected done, got " + describe(outcome);
    bool heights_clear = true;
    for (int height : search.heights)
        heights_clear = heights_clear && height == 0;
    if (search.code != code || search.steps != 0 || search.tried != 0 || !heights_clear || !search.held)
        miss = join(miss, "expected held code " + std::to_string(code) + " with no search, read " + describe(search));
    if (logic.gain_code() != code)
        miss = join(miss, "the model runs at code " + std::to_string(logic.gain_code()));
    return join(miss, step_misses(logic));
}

// A restart while the search measures code 1 clears its results and sets
// the middle code again, and the next training searches from code 0.
std::string gain_restart_during_search()
{
    host::Host logic(load_fit("tt", gain_fit_folder), 1);
    logic.reset();
    long cycles = 0;
    auto measuring_code_1 = [&logic] {
        return logic.read(host::STEP) == 4 && logic.read(host::GAIN_CODE) == 1 &&
               (logic.read(host::GAIN_STEPS) >> 4) == 1;
    };
    while (!measuring_code_1()) {
        if (++cycles > training_cap || logic.read(host::STEP) >= 6)
            return "the search never measured code 1, " + describe(read_gain(logic));
        logic.tick();
    }
    logic.run(2000);
    const GainSearch before = read_gain(logic);
    logic.write(host::CTRL, 1);
    logic.run(4);
    const GainSearch after = read_gain(logic);
    std::printf("  restart at cycle %ld: before %s; after %s, step %d, model at code %d\n", cycles + 2000,
                describe(before).c_str(), describe(after).c_str(), logic.read(host::STEP), logic.gain_code());
    std::string miss;
    bool heights_clear = true;
    for (int height : after.heights)
        heights_clear = heights_clear && height == 0;
    if (after.code != 3 || after.steps != 0 || after.tried != 0 || !heights_clear || logic.read(host::STEP) > 2)
        miss = "after the restart read " + describe(after) + ", step " + std::to_string(logic.read(host::STEP));
    if (logic.gain_code() != 3)
        miss = join(miss, "the model runs at code " + std::to_string(logic.gain_code()) + " after the restart");
    const host::Outcome outcome = logic.wait_training(training_cap);
    std::printf("  after the restart: %s\n", describe(outcome).c_str());
    if (!outcome.done)
        miss = join(miss, "expected done after the restart, got " + describe(outcome));
    else
        miss = join(miss, gain_checks(logic, false));
    return join(miss, step_misses(logic));
}

// An equal point STEPS codes beyond code 63 (positive) or below code 0
// (negative), from the fit's own step of the slicer.
std::string trip_beyond_range(const std::string& slicer, int steps)
{
    const miyori::LinkFit fit = load_fit("tt");
    const int index = host::slicer_index(slicer);
    const double step_mv = fit.slicers[std::size_t(index)].step_mv;
    const double equal_code = steps > 0 ? 63 + steps : steps;
    host::Host logic(fit, 1);
    logic.model().set_offset_mv(index, (32 - equal_code) * step_mv);
    return expect_fail(logic, 1, index);
}

// ----------------------------------------------------------------------------
// Seeded h1 sweep
// ----------------------------------------------------------------------------

// A group without an h1 trains on its fit's own pulse.
struct SweepGroup {
    std::string corner;
    std::optional<double> h1_mv;
    int runs;
};

const std::vector<SweepGroup> sweep_groups = {
    {"tt", 30.0, 200}, {"tt", -4.5, 200},        {"tt", 15.0, 200},
    {"tt", -15.0, 200}, {"ss", std::nullopt, 40}, {"ff", std::nullopt, 40},
};

enum class SweepResult { hit, miss, untrained };

struct SweepRun {
    std::size_t group = 0;
    int seed = 0;
    SweepResult result = SweepResult::hit;
    std::string error;    // a run that could not be run
};

// Each run has its own seed and Host, so the results do not depend on the
// thread count or order.
void sweep_run(const miyori::LinkFit& fit, SweepRun& run)
{
    host::Host logic(fit, std::uint64_t(run.seed));
    if (sweep_groups[run.group].h1_mv)
        logic.model().set_h1_mv(*sweep_groups[run.group].h1_mv);
    try {
        const host::Outcome outcome = logic.train(training_cap);
        if (!outcome.done)
            run.result = SweepResult::untrained;
        else if (!h1_miss(logic).empty())
            run.result = SweepResult::miss;
    } catch (const host::LogicError&) {
        run.result = SweepResult::untrained;
    }
}

std::string group_name(const SweepGroup& group)
{
    char text[64];
    if (group.h1_mv)
        std::snprintf(text, sizeof text, "%s fit, h1 %+.1f mV", group.corner.c_str(), *group.h1_mv);
    else
        std::snprintf(text, sizeof text, "%s fit, its own h1", group.corner.c_str());
    return text;
}

// Runs that end more than one DAC step from the h1 at the trained phase,
// or not in done. Returns false when the sweep could not run.
bool h1_sweep(int threads)
{
    std::vector<miyori::LinkFit> fits;
    std::vector<SweepRun> runs;
    std::string unrunnable;
    try {
        for (std::size_t group = 0; group < sweep_groups.size(); ++group) {
            fits.push_back(load_fit(sweep_groups[group].corner));
            for (int seed = 1; seed <= sweep_groups[group].runs; ++seed)
                runs.push_back({group, seed, SweepResult::hit, ""});
        }
    } catch (const std::exception& error) {
        unrunnable = error.what();
    }

    if (unrunnable.empty()) {
        std::atomic<std::size_t> next{0};
        auto worker = [&] {
            for (std::size_t index = next++; index < runs.size(); index = next++)
                try {
                    sweep_run(fits[runs[index].group], runs[index]);
                } catch (const std::exception& error) {
                    runs[index].error = error.what();
                }
        };
        std::vector<std::thread> pool;
        for (int thread = 0; thread < threads; ++thread)
            pool.emplace_back(worker);
        for (auto& thread : pool)
            thread.join();
        for (const SweepRun& run : runs)
            if (unrunnable.empty() && !run.error.empty())
                unrunnable = run.error;
    }
    if (!unrunnable.empty()) {
        std::printf("h1 sweep could not run: %s\n", unrunnable.c_str());
        for (const char* name : {"h1_sweep_runs", "h1_miss_runs", "h1_untrained_runs", "h1_miss_pct"})
            std::printf("%s = nan\n", name);
        return false;
    }

    // seeds of the runs that miss, a u marking those that did not train
    long misses = 0, untrained = 0;
    for (std::size_t group = 0; group < sweep_groups.size(); ++group) {
        long group_misses = 0, group_untrained = 0;
        std::string seeds;
        for (const SweepRun& run : runs)
            if (run.group == group && run.result != SweepResult::hit) {
                ++group_misses;
                group_untrained += run.result == SweepResult::untrained;
                seeds += " " + std::to_string(run.seed) + (run.result == SweepResult::untrained ? "u" : "");
            }
        std::printf("  h1 sweep, %s: %ld of %d runs miss, %ld of them untrained%s%s\n",
                    group_name(sweep_groups[group]).c_str(), group_misses, sweep_groups[group].runs,
                    group_untrained, seeds.empty() ? "" : ", seeds", seeds.c_str());
        misses += group_misses;
        untrained += group_untrained;
    }
    std::printf("h1_sweep_runs = %zu\n", runs.size());
    std::printf("h1_miss_runs = %ld\n", misses);
    std::printf("h1_untrained_runs = %ld\n", untrained);
    std::printf("h1_miss_pct = %.2f\n", 100.0 * double(misses) / double(runs.size()));
    return true;
}

// ----------------------------------------------------------------------------
// Gain limit sweep
// ----------------------------------------------------------------------------

// Per gain fit and code: the h1 windows that the search reads over many
// seeds, and the largest noise-free eye and reach and least opening at
// 1e-12 of trainings that hold the code, over the first held_seeds seeds.
// Each limit printed is the largest window that no code past that figure's
// own limit was read at.
struct GainPoint {
    int window_low = 1000;
    int window_high = -1;
    double eye_mv = 0;
    double reach_mv = 0;
    double opening_ui = 1e9;
    bool done = true;
};

constexpr int held_seeds = 4;

const std::vector<std::string> gain_sweep_fits = {"tt", "ss", "ff", "straddle"};

bool gain_sweep(int seeds, int threads)
{
    std::vector<miyori::LinkFit> fits;
    try {
        for (const std::string& name : gain_sweep_fits)
            fits.push_back(load_fit(name, gain_fit_folder));
    } catch (const std::exception& error) {
        std::printf("gain sweep could not run: %s\n", error.what());
        return false;
    }

    // windows of every code, a search that no limit stops
    const std::size_t searches = fits.size() * std::size_t(seeds);
    const std::size_t holds = std::size_t(std::min(seeds, held_seeds));
    std::vector<std::array<int, host::gain_codes>> windows(searches);
    std::vector<GainPoint> held(fits.size() * host::gain_codes * holds);
    std::atomic<std::size_t> next{0};
    std::atomic<bool> failed{false};
    auto worker = [&] {
        for (std::size_t index = next++; index < searches + held.size(); index = next++)
            try {
                if (index < searches) {
                    host::Host logic(fits[index / std::size_t(seeds)], std::uint64_t(index % std::size_t(seeds) + 1));
                    logic.reset();
                    logic.write(host::GAIN_LIMIT, host::gain_height_full - 1);
                    logic.write(host::CTRL, 1);
                    logic.wait_training(training_cap);
                    for (int code = 0; code < host::gain_codes; ++code)
                        windows[index][std::size_t(code)] = logic.read(host::GAIN_HEIGHT + code);
                    continue;
                }
                const std::size_t run = index - searches;
                const std::size_t fit = run / (host::gain_codes * holds);
                const int code = int(run / holds % host::gain_codes);
                host::Host logic(fits[fit], std::uint64_t(run % holds + 1));
                logic.reset();
                logic.write(host::GAIN_CTRL, host::gain_hold_bit | code);
                logic.write(host::CTRL, 1);
                GainPoint& point = held[run];
                point.done = logic.wait_training(training_cap).done;
                if (!point.done)
                    continue;
                miyori::TrainedCodes codes;
                for (int phase = 0; phase < 4; ++phase) {
                    codes.pi_code[std::size_t(phase)] = logic.read(host::PI_CODE + phase);
                    codes.dac_up[std::size_t(phase)] = logic.read(host::DAC + miyori::up_slicer(phase));
                    codes.dac_dn[std::size_t(phase)] = logic.read(host::DAC + miyori::dn_slicer(phase));
                }
                point.opening_ui = miyori::statistical_eye(logic.model().fit(), codes).opening_ui;
                point.eye_mv = trained_eye_mv(logic);
                point.reach_mv = seed_reach_mv(logic, point.eye_mv);
            } catch (const std::exception& error) {
                std::printf("gain sweep could not run: %s\n", error.what());
                failed = true;
            }
    };
    std::vector<std::thread> pool;
    for (int thread = 0; thread < threads; ++thread)
        pool.emplace_back(worker);
    for (auto& thread : pool)
        thread.join();
    if (failed)
        return false;

    // table and limit
    int eye_limit = host::gain_height_full;
    int reach_limit = host::gain_height_full;
    double shortfall_low = 1e9, shortfall_high = -1e9;
    std::printf("fit       code  window   eye_mv  reach_mv  opening_ui  shortfall_mv\n");
    for (std::size_t fit = 0; fit < fits.size(); ++fit) {
        const double step_mv = host::mean_step_mv(fits[fit]);
        for (int code = 0; code < host::gain_codes; ++code) {
            GainPoint point;
            for (std::size_t seed = 0; seed < holds; ++seed) {
                const GainPoint& run = held[(fit * host::gain_codes + std::size_t(code)) * holds + seed];
                point.done = point.done && run.done;
                point.eye_mv = std::max(point.eye_mv, run.eye_mv);
                point.reach_mv = std::max(point.reach_mv, run.reach_mv);
                point.opening_ui = std::min(point.opening_ui, run.opening_ui);
            }
            for (int seed = 0; seed < seeds; ++seed) {
                const int window = windows[fit * std::size_t(seeds) + std::size_t(seed)][std::size_t(code)];
                point.window_low = std::min(point.window_low, window);
                point.window_high = std::max(point.window_high, window);
            }
            if (!point.done) {
                std::printf("%-9s %4d  %2d-%-2d    untrained\n", gain_sweep_fits[fit].c_str(), code, point.window_low,
                            point.window_high);
                continue;
            }
            const double shortfall_min = point.eye_mv - point.window_high * step_mv;
            const double shortfall_max = point.eye_mv - point.window_low * step_mv;
            std::printf("%-9s %4d  %2d-%-2d  %7.1f  %8.1f  %10.3f  %5.1f-%.1f\n", gain_sweep_fits[fit].c_str(),
                        code, point.window_low, point.window_high, point.eye_mv, point.reach_mv, point.opening_ui,
                        shortfall_min, shortfall_max);
            if (point.window_high < host::gain_height_full) {
                shortfall_low = std::min(shortfall_low, shortfall_min);
                shortfall_high = std::max(shortfall_high, shortfall_max);
            }
            if (point.eye_mv > gain_eye_target_mv)
                eye_limit = std::min(eye_limit, point.window_low - 1);
            if (point.reach_mv > reach_limit_mv)
                reach_limit = std::min(reach_limit, point.window_low - 1);
        }
    }
    std::printf("gain_sweep_seeds = %d\n", seeds);
    std::printf("gain_sweep_shortfall_min_mv = %.1f\n", shortfall_low);
    std::printf("gain_sweep_shortfall_max_mv = %.1f\n", shortfall_high);
    std::printf("gain_sweep_eye_limit_steps = %d\n", eye_limit);
    std::printf("gain_sweep_reach_limit_steps = %d\n", reach_limit);
    return true;
}

}  // namespace

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

int main(int argc, char** argv)
{
    int threads = int(std::clamp(std::thread::hardware_concurrency(), 1u, 4u));
    int gain_sweep_seeds = 0;
    for (int i = 1; i < argc; ++i) {
        const std::string word = argv[i];
        if (word == "--fits" && i + 1 < argc) {
            fit_folder = argv[++i];
        } else if (word == "--gain-fits" && i + 1 < argc) {
            gain_fit_folder = argv[++i];
        } else if (word == "--threads" && i + 1 < argc && std::atoi(argv[i + 1]) >= 1) {
            threads = std::atoi(argv[++i]);
        } else if (word == "--gain-sweep" && i + 1 < argc && std::atoi(argv[i + 1]) >= 1) {
            gain_sweep_seeds = std::atoi(argv[++i]);
        } else {
            std::fprintf(stderr, "usage: logic_bench [--fits FOLDER] [--gain-fits FOLDER] [--threads N]"
                                 " [--gain-sweep SEEDS]\n");
            return 2;
        }
    }
    if (gain_sweep_seeds > 0)
        return gain_sweep(gain_sweep_seeds, threads) ? 0 : 1;

    const std::vector<std::pair<std::string, std::function<std::string()>>> cases = {
        {"train_tt", [] { return train_corner("tt"); }},
        {"train_ss", [] { return train_corner("ss"); }},
        {"train_ff", [] { return train_corner("ff"); }},
        {"train_tt_quiet_slicer", [] { return train_quiet_slicer("tt"); }},
        {"train_ss_quiet_slicer", [] { return train_quiet_slicer("ss"); }},
        {"train_ff_quiet_slicer", [] { return train_quiet_slicer("ff"); }},
        {"phase_offsets_from_reset", phase_offsets_from_reset},
        {"offset_above_dac_range", [] { return offset_beyond_range("up2", 120); }},
        {"offset_below_dac_range", [] { return offset_beyond_range("dn1", -120); }},
        {"no_input_signal", no_input_signal},
        {"trim_plus_h1_beyond_range", trim_plus_h1_beyond_range},
        {"trim_60_plus_h1_beyond_range", trim_60_plus_h1_beyond_range},
        {"scan_above_eye", [] { return scan_above_eye(false); }},
        {"scan_all_zeros", [] { return scan_above_eye(true); }},
        {"step_time_out", step_time_out},
        {"scan_after_failed_training", scan_after_failed_training},
        {"scan_after_time_out", scan_after_time_out},
        {"h1_plus_30_mv", [] { return h1_found(30); }},
        {"h1_minus_4p5_mv", [] { return h1_found(-4.5); }},
        {"h1_plus_30_mv_up1_offset_minus_40_mv", [] { return h1_found(30, "up1", -40); }},
        {"train_largest_count_length", train_largest_count_length},
        {"trip_1_step_above_range", [] { return trip_beyond_range("up2", 1); }},
        {"trip_2_steps_above_range", [] { return trip_beyond_range("up2", 2); }},
        {"trip_3_steps_above_range", [] { return trip_beyond_range("up2", 3); }},
        {"trip_1_step_below_range", [] { return trip_beyond_range("dn1", -1); }},
        {"trip_2_steps_below_range", [] { return trip_beyond_range("dn1", -2); }},
        {"trip_3_steps_below_range", [] { return trip_beyond_range("dn1", -3); }},
        {"gain_tt", [] { return train_gain_fit("tt"); }},
        {"gain_ss", [] { return train_gain_fit("ss"); }},
        {"gain_ff", [] { return train_gain_fit("ff"); }},
        {"gain_straddle", [] { return train_gain_fit("straddle", true); }},
        {"gain_large_h1", gain_large_h1},
        {"gain_no_code_opens", gain_no_code_opens},
        {"gain_host_held", [] { return gain_host_held(5); }},
        {"gain_restart_during_search", gain_restart_during_search},
    };

    int failures = 0, unrunnable = 0;
    for (const auto& [name, body] : cases) {
        std::string miss;
        try {
            miss = body();
        } catch (const host::LogicError& error) {
            miss = std::string("logic error: ") + error.what();
        } catch (const std::exception& error) {
            miss = std::string("could not run: ") + error.what();
            ++unrunnable;
        }
        if (miss.empty()) {
            std::printf("ok %s\n", name.c_str());
        } else {
            std::printf("MISS %s: %s\n", name.c_str(), miss.c_str());
            ++failures;
        }
        std::fflush(stdout);
    }

    std::printf("h1 sweep on %d threads\n", threads);
    const bool swept = h1_sweep(threads);

    const int count = int(cases.size());
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", count);
    std::printf("%d passed, %d failed\n", count - failures, failures);
    std::printf("bench_cpu_s = %.1f\n", double(std::clock()) / CLOCKS_PER_SEC);
    return unrunnable || !swept ? 1 : 0;
}
