// ============================================================================
// test_link.cpp   fit reader, lane model and eyes
// ============================================================================
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "link.hpp"
#include "prbs.hpp"
#include "transmitter.hpp"

using namespace miyori;

namespace {

constexpr double ui = 50;
constexpr double pi = 3.14159265358979323846;

template <typename Body>
bool fails(Body body)
{
    try {
        body();
    } catch (const Failure&) {
        return true;
    }
    return false;
}

std::string synthetic_path() { return check::root() + "/tests/cases/model/synthetic.fit"; }

// ----------------------------------------------------------------------------
// fits with known pulses
// ----------------------------------------------------------------------------

LinkFit make_fit(const std::vector<double>& pulse, double step_ps, double clock_to_bit_ps = 0)
{
    LinkFit fit{};
    fit.corner = "test";
    fit.ui_ps = ui;
    fit.period_ps = 4 * ui;
    fit.clock_to_bit_ps = clock_to_bit_ps;
    fit.pulse_start_ps = 0;
    fit.pulse_step_ps = step_ps;
    fit.pulse_mv = pulse;
    for (int code = 0; code < 64; ++code)
        fit.phase_ps[std::size_t(code)] = 3.125 * code;
    for (int slicer = 0; slicer < 8; ++slicer)
        fit.slicers[std::size_t(slicer)] = {std::string(slicer % 2 ? "dn" : "up") + std::to_string(slicer / 2), 0, 3, 0};
    fit.noise_mv_rms = fit.slicer_noise_mv_rms = 0;
    fit.h0_mv = fit.pulse_at(fit.peak_ps());
    fit.h1_mv = fit.pulse_at(fit.peak_ps() + ui);
    return fit;
}

// value over [from, to) ps on a grid of step ps out to length ps
std::vector<double> rectangle(double height, double from, double to, double step, double length,
                              std::vector<double> pulse = {})
{
    const std::size_t count = std::size_t(std::lround(length / step)) + 1;
    pulse.resize(count, 0.0);
    for (std::size_t i = 0; i < count; ++i) {
        const double t = double(i) * step;
        if (t >= from - 1e-9 && t < to - 1e-9)
            pulse[i] += height;
    }
    return pulse;
}

// height at centre, zero at centre +- half_width
std::vector<double> triangle(double height, double centre, double half_width, double step, double length)
{
    std::vector<double> pulse;
    for (double t = 0; t <= length + 1e-9; t += step)
        pulse.push_back(height * std::max(0.0, 1 - std::fabs(t - centre) / half_width));
    return pulse;
}

// ----------------------------------------------------------------------------
// model runs
// ----------------------------------------------------------------------------

struct Run {
    std::vector<int> decisions;
    std::vector<double> times_ps;
};

Run run_words(LinkModel& model, const LaneInputs& in, int words)
{
    Run run;
    for (int w = 0; w < words; ++w) {
        const std::array<int, 16> data = model.word(in);
        for (int j = 0; j < 4; ++j)
            for (int k = 0; k < 4; ++k) {
                run.decisions.push_back(data[std::size_t(4 * j + k)]);
                run.times_ps.push_back(model.last_sample_ps(k) - 4 * ui * (3 - j));
            }
    }
    return run;
}

// bit m of the model's own transmitter
int sent_bit(std::uint64_t seed, long m)
{
    static std::uint64_t cached_seed = ~0ull;
    static std::vector<int> bits;
    if (seed != cached_seed) {
        bits.clear();
        cached_seed = seed;
    }
    if (long(bits.size()) <= m) {
        Prbs7 prbs(prbs7_state_from_seed(long(seed % prbs7_period)));
        bits.clear();
        for (long i = 0; i <= m + 1000; ++i)
            bits.push_back(prbs.next());
    }
    return bits[std::size_t(m)];
}

LaneInputs inputs_at(int code, int dac_up = 32, int dac_dn = 32)
{
    LaneInputs in;
    for (int k = 0; k < 4; ++k) {
        in.pi_code[std::size_t(k)] = (code + 16 * k) % 64;
        in.dac_up[std::size_t(k)] = dac_up;
        in.dac_dn[std::size_t(k)] = dac_dn;
    }
    return in;
}

double ones_fraction(const Run& run)
{
    double ones = 0;
    for (int d : run.decisions)
        ones += d;
    return ones / double(run.decisions.size());
}

// errors against the bit whose rectangle [100, 150) ps after launch holds each sample
int rectangle_errors(const Run& run, std::uint64_t seed, long* transitions = nullptr, std::size_t skip = 0)
{
    int errors = 0;
    if (transitions)
        *transitions = 0;
    for (std::size_t i = skip; i < run.decisions.size(); ++i) {
        const long bit = long(std::floor((run.times_ps[i] - 100) / ui));
        errors += run.decisions[i] != sent_bit(seed, bit);
        if (transitions)
            *transitions += sent_bit(seed, bit + 1) != sent_bit(seed, bit);
    }
    return errors;
}

std::string replace_line(const std::string& text, const std::string& start, const std::string& with)
{
    std::istringstream in(text);
    std::ostringstream out;
    bool found = false;
    for (std::string line; std::getline(in, line);) {
        if (!found && line.rfind(start, 0) == 0) {
            found = true;
            if (!with.empty())
                out << with << "\n";
            continue;
        }
        out << line << "\n";
    }
    if (!found)
        throw check::Miss("no line starts with '" + start + "'");
    return out.str();
}

// the synthetic fit's centre code 7 + 16k, thresholds at +-h1_mv less each slicer's offset
TrainedCodes synthetic_codes(const LinkFit& fit, double h1_mv)
{
    TrainedCodes codes;
    for (int k = 0; k < 4; ++k) {
        const auto& up = fit.slicers[std::size_t(up_slicer(k))];
        const auto& dn = fit.slicers[std::size_t(dn_slicer(k))];
        codes.pi_code[std::size_t(k)] = 7 + 16 * k;
        codes.dac_up[std::size_t(k)] = 32 + int(std::lround((h1_mv - up.offset_mv) / up.step_mv));
        codes.dac_dn[std::size_t(k)] = 32 + int(std::lround((-h1_mv - dn.offset_mv) / dn.step_mv));
    }
    return codes;
}

// the first line that starts with start, with a field added at its end
std::string add_field(const std::string& text, const std::string& start, const std::string& field)
{
    const std::size_t line = text.find("\n" + start) + 1;
    if (line == 0)
        throw check::Miss("no line starts with '" + start + "'");
    return text.substr(0, text.find('\n', line)) + " " + field + text.substr(text.find('\n', line));
}

}  // namespace

// ----------------------------------------------------------------------------
// fit file
// ----------------------------------------------------------------------------

TEST_CASE(fit_reader_reads_the_synthetic_fit)
{
    const LinkFit fit = LinkFit::read(synthetic_path());
    check::expect(fit.corner == "synthetic", "corner name");
    check::near(fit.ui_ps, 50, 0, "ui_ps");
    check::near(fit.period_ps, 200, 0, "period_ps");
    check::near(fit.clock_to_bit_ps, 40, 0, "clock_to_bit_ps");
    check::expect(fit.pulse_mv.size() == 1501, "1501 pulse samples");
    check::near(fit.phase_ps[10], 61.25, 1e-9, "phase of code 10");
    check::near(fit.phase_ps[63], 226.875, 1e-9, "phase of code 63");
    check::expect(fit.slicers[1].name == "dn0" && fit.slicers[6].name == "up3", "slicer order up0 dn0 ...");
    check::near(fit.slicers[1].offset_mv, -1.4, 1e-12, "dn0 offset");
    check::near(fit.slicers[6].offset_mv, -3.3, 1e-12, "up3 offset");
    check::near(fit.slicers[3].step_mv, 3.0, 0, "step");
    check::near(fit.slicers[3].aperture_ps, 8.0, 0, "aperture");
    check::near(fit.total_noise_mv_rms(), 1.0, 1e-12, "0.8 and 0.6 mV give 1.0 mV");
    check::near(fit.integration_ps, 3.5, 0, "integration window");
    check::near(fit.clock_jitter_ps, 0.3, 0, "receiver clock jitter");
    check::near(fit.h0_mv, fit.pulse_at(fit.peak_ps()), 0.001, "h0 at the peak");
    check::near(fit.h1_mv, fit.pulse_at(fit.peak_ps() + 50), 0.001, "h1 one UI after the peak");
    check::near(fit.h1_mv, -4.5, 0.1, "h1 about -4.5 mV");
    check::near(fit.peak_ps(), 700, 2, "peak about 14 UI after launch");
}

TEST_CASE(fit_reader_refuses_missing_garbled_and_short_files)
{
    check::expect(fails([] { LinkFit::read("/nonexistent/model.fit"); }), "missing file");
    const std::string good = check::read_file(synthetic_path());
    LinkFit::parse(good, "good copy");

    const std::vector<std::pair<std::string, std::string>> bad = {
        {replace_line(good, "slicer dn3", ""), "a slicer short"},
        {replace_line(good, "phase 63", ""), "a phase short"},
        {replace_line(good, "noise_mv_rms", ""), "no front-end noise"},
        {replace_line(good, "pulse ", ""), "no pulse"},
        {replace_line(good, "corner", ""), "no corner"},
        {replace_line(good, "h1_mv", "h1_mv -4.5x"), "garbled h1"},
        {replace_line(good, "pulse_step_ps", "pulse_step_ps"), "step without a value"},
        {replace_line(good, "phase 12", "phase 12 40.0 1"), "phase with three values"},
        {replace_line(good, "phase 12", "phase 11 40.0"), "phase code repeated"},
        {replace_line(good, "phase 12", "phase 64 40.0"), "phase code out of range"},
        {replace_line(good, "slicer up2", "slicer up9 0.8 3.0 8.0"), "unknown slicer"},
        {replace_line(good, "slicer up2", "slicer up2 0.8 -3.0 8.0"), "negative step"},
        {replace_line(good, "period_ps", "period_ps 100"), "period not four UI"},
        {replace_line(good, "corner", "corner tt\ncorner ss"), "corner twice"},
        {replace_line(good, "h0_mv", "h0_mv 50\nvdd 0.7"), "unknown record"},
        {replace_line(good, "integration_ps", ""), "no integration window"},
        {replace_line(good, "integration_ps", "integration_ps 3.5ps"), "garbled integration window"},
        {replace_line(good, "integration_ps", "integration_ps"), "integration window without a value"},
        {replace_line(good, "integration_ps", "integration_ps -3.5"), "negative integration window"},
        {replace_line(good, "integration_ps", "integration_ps 3.5\nintegration_ps 3.5"), "integration window twice"},
        {replace_line(good, "clock_jitter_ps", ""), "no clock jitter"},
        {replace_line(good, "clock_jitter_ps", "clock_jitter_ps 0.3ps"), "garbled clock jitter"},
        {replace_line(good, "clock_jitter_ps", "clock_jitter_ps"), "clock jitter without a value"},
        {replace_line(good, "clock_jitter_ps", "clock_jitter_ps -0.3"), "negative clock jitter"},
        {replace_line(good, "clock_jitter_ps", "clock_jitter_ps 0.3\nclock_jitter_ps 0.3"), "clock jitter twice"},
        {good.substr(0, good.size() / 2), "file cut in the pulse"},
        {"", "empty file"},
    };
    for (const auto& [text, what] : bad)
        check::expect(fails([&] { LinkFit::parse(text, what); }), what + " accepted");

    // a field too many on every record of fixed length
    for (const std::string start :
         {"corner", "ui_ps", "period_ps", "clock_to_bit_ps", "pulse_start_ps", "pulse_step_ps", "phase 12",
          "slicer up0", "noise_mv_rms", "slicer_noise_mv_rms", "h0_mv", "h1_mv", "integration_ps", "clock_jitter_ps"})
        check::expect(fails([&] { LinkFit::parse(add_field(good, start, "99"), start + " 99"); }),
                      start + " with a field too many accepted");
    LinkFit::parse(add_field(good, "slicer up0", "# a comment"), "a comment after the slicer's fields");

    // the same through a file
    const std::string folder = check::scratch("link_fit");
    check::write_file(folder + "/short.fit", replace_line(good, "slicer dn3", ""));
    check::expect(fails([&] { LinkFit::read(folder + "/short.fit"); }), "short file accepted");
}

// ----------------------------------------------------------------------------
// gain codes
// ----------------------------------------------------------------------------

namespace {

// the synthetic fit with gain lines, code k's pulse scaled by scales[k], code 3 the reference
std::string with_gain_lines(const std::string& text, const std::array<double, 8>& scales)
{
    const LinkFit fit = LinkFit::parse(text, "synthetic");
    std::ostringstream lines;
    lines << "gain_reference 3\n";
    char value[32];
    for (int code = 0; code < 8; ++code) {
        lines << "pulse_code " << code;
        for (double sample : fit.pulse_mv) {
            std::snprintf(value, sizeof value, " %.4f", code == 3 ? sample : scales[std::size_t(code)] * sample);
            lines << value;
        }
        lines << "\n";
    }
    return text + lines.str();
}

const std::array<double, 8> gain_scales = {0.5, 0.6, 0.8, 1.0, 1.2, 2.0, 2.4, 3.0};

}  // namespace

TEST_CASE(fit_reader_with_and_without_gain_codes)
{
    const std::string plain = check::read_file(synthetic_path());
    const LinkFit old = LinkFit::parse(plain, "no gain lines");
    check::expect(!old.has_gain_codes() && old.gain_reference == -1, "a fit without gain lines has no gain codes");
    for (int code = 0; code < 8; ++code) {
        const LinkFit same = old.at_gain_code(code);
        check::expect(same.pulse_mv == old.pulse_mv, "code " + std::to_string(code) + " keeps the pulse");
        check::near(same.h0_mv, old.h0_mv, 0, "code " + std::to_string(code) + " keeps h0");
    }

    const std::string text = with_gain_lines(plain, gain_scales);
    const LinkFit fit = LinkFit::parse(text, "gain lines");
    check::expect(fit.has_gain_codes() && fit.gain_reference == 3, "gain_reference 3");
    for (const auto& pulse : fit.gain_pulse_mv)
        check::expect(pulse.size() == fit.pulse_mv.size(), "every code holds the pulse's length");
    check::expect(fit.gain_pulse_mv[3] == fit.pulse_mv, "code 3 is the pulse");
    check::near(fit.gain_pulse_mv[5][700], std::stod(([&] {
                    char v[32];
                    std::snprintf(v, sizeof v, "%.4f", 2.0 * fit.pulse_mv[700]);
                    return std::string(v);
                })()),
                0, "code 5's sample at 700 ps as written");

    // incomplete or inconsistent gain lines
    const std::vector<std::pair<std::string, std::string>> bad = {
        {replace_line(text, "pulse_code 6", ""), "pulse_code 6 missing"},
        {replace_line(text, "pulse_code 0", "pulse_code 0 1.0 2.0 3.0"), "pulse_code 0 short"},
        {replace_line(text, "gain_reference", ""), "gain_reference missing"},
        {replace_line(text, "gain_reference", "gain_reference 8"), "gain_reference 8"},
        {replace_line(text, "gain_reference", "gain_reference 2"), "reference pulse not the pulse"},
        {replace_line(text, "gain_reference", "gain_reference 3\ngain_reference 3"), "gain_reference twice"},
        {replace_line(text, "pulse_code 1", "pulse_code 2 1.0 2.0"), "pulse_code 2 twice"},
        {replace_line(text, "pulse_code 7", "pulse_code 8 1.0 2.0"), "pulse_code 8"},
        {replace_line(text, "pulse_code 4", "pulse_code 4"), "pulse_code without values"},
        {add_field(text, "pulse_code 2", "1.0x"), "garbled pulse_code sample"},
        {add_field(text, "pulse_code 2", "1.0"), "pulse_code 2 one sample long"},
        {plain + "gain_reference 3\n", "gain_reference alone"},
        {plain + "pulse_code 3" + text.substr(text.find("pulse ") + 5, text.find('\n', text.find("pulse ")) -
                                                                           text.find("pulse ") - 4),
         "one pulse_code alone"},
    };
    for (const auto& [garbled, what] : bad)
        check::expect(fails([&] { LinkFit::parse(garbled, what); }), what + " accepted");
}

TEST_CASE(fit_at_gain_code_known_answer)
{
    const LinkFit fit = LinkFit::parse(with_gain_lines(check::read_file(synthetic_path()), gain_scales), "gain");
    const LinkFit reference = fit.at_gain_code(3);
    check::near(reference.h0_mv, 50, 0.01, "reference h0 at the largest sample");
    check::near(reference.h1_mv, fit.h1_mv, 0, "reference h1 that of the file");
    for (int code = 0; code < 8; ++code) {
        const LinkFit scaled = fit.at_gain_code(code);
        const double scale = gain_scales[std::size_t(code)];
        const std::string name = "code " + std::to_string(code);
        check::near(scaled.h0_mv, scale * reference.h0_mv, 0.0005 + 1e-4 * scale * 50, name + " h0 scaled");
        check::near(scaled.h1_mv, scale * reference.h1_mv, 0.0005 + 1e-4 * scale * 5, name + " h1 scaled");
        check::near(scaled.peak_ps(), reference.peak_ps(), 0, name + " peak at the same sample");
        check::expect(scaled.gain_pulse_mv == fit.gain_pulse_mv && scaled.gain_reference == 3,
                      name + " keeps every code");
        check::expect(scaled.slicers[2].offset_mv == fit.slicers[2].offset_mv, name + " keeps the slicers");
    }
    check::near(fit.at_gain_code(5).at_gain_code(3).h0_mv, reference.h0_mv, 1e-9, "back from code 5 to code 3");
    check::near(fit.at_gain_code(5).at_gain_code(3).h1_mv, fit.h1_mv, 1e-9, "h1 back from code 5 to code 3");
    check::expect(fit.at_gain_code(5).at_gain_code(3).pulse_mv == fit.pulse_mv, "pulse back from code 5 to code 3");

    // the reference keeps the figures of the file, measured on the finer wave
    const LinkFit measured = LinkFit::parse(
        replace_line(with_gain_lines(check::read_file(synthetic_path()), gain_scales), "h1_mv", "h1_mv -4.60"),
        "h1 read on a finer wave");
    check::near(measured.at_gain_code(3).h1_mv, -4.6, 1e-12, "the reference's h1 as the file gives it");
    check::near(measured.at_gain_code(5).h1_mv, -4.6 + reference.h1_mv, 1e-3, "code 5 moved by the sampled change");
    check::near(fit.at_gain_code(0).h0_mv, 25, 0.01, "code 0 half of 50 mV");

    for (int code : {-1, 8, 100}) {
        check::expect(fails([&] { fit.at_gain_code(code); }), "code " + std::to_string(code));
        check::expect(fails([&] { LinkFit::read(synthetic_path()).at_gain_code(code); }),
                      "code " + std::to_string(code) + " without gain codes");
    }
}

TEST_CASE(model_decisions_follow_the_gain_code)
{
    // 40 mV at code 3 and 10 mV at code 0 against a threshold of 21 mV (code 39)
    LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1, 2.125);
    fit.gain_reference = 3;
    for (int code = 0; code < 8; ++code)
        fit.gain_pulse_mv[std::size_t(code)] = rectangle(code == 3 ? 40 : 10 * (code + 1), 100, 150, 0.1, 400);
    fit.gain_pulse_mv[3] = fit.pulse_mv;

    LinkModel model(fit, 5);
    model.set_jitter(false);
    check::expect(model.gain_code() == 3, "the model starts at the reference code");
    check::near(model.fit().h0_mv, 40, 1e-9, "h0 at code 3");
    const LaneInputs in = inputs_at(8, 39, 39);
    check::expect(rectangle_errors(run_words(model, in, 100), 5) == 0, "code 3 passes the sent bits");

    model.set_gain_code(0);
    check::expect(model.gain_code() == 0, "code 0 set");
    check::near(model.fit().h0_mv, 10, 1e-9, "h0 at code 0");
    check::near(ones_fraction(run_words(model, in, 100)), 0.0, 0, "10 mV stays below 21 mV");

    model.set_gain_code(1);
    check::near(ones_fraction(run_words(model, in, 100)), 0.0, 0, "20 mV stays below 21 mV");
    model.set_gain_code(2);
    check::near(model.fit().h0_mv, 30, 1e-9, "h0 at code 2");
    Run run = run_words(model, in, 100);
    check::expect(rectangle_errors(run, 5) == 0, "30 mV passes 21 mV");

    // the threshold at -21 mV on the dn side: code 1 gives ones only
    model.set_gain_code(1);
    check::near(ones_fraction(run_words(model, inputs_at(8, 25, 25), 100)), 1.0, 0, "20 mV stays above -21 mV");

    // an offset set before a change stays
    model.set_offset_mv(up_slicer(0), 5.0);
    model.set_gain_code(4);
    check::near(model.threshold_mv(up_slicer(0), 32), 5.0, 0, "offset kept through the change");
    check::expect(fails([&] { model.set_gain_code(8); }) && fails([&] { model.set_gain_code(-1); }),
                  "codes 8 and -1");
    check::expect(model.gain_code() == 4, "a refused code leaves the code");

    // an h1 set before a change stays at its value
    const LinkFit scaled = LinkFit::parse(with_gain_lines(check::read_file(synthetic_path()), gain_scales), "gain");
    LinkModel held(scaled, 1);
    held.set_h1_mv(12);
    held.set_gain_code(5);
    const double peak = held.fit().peak_ps();
    check::near(held.fit().pulse_at(peak + 50), 12, 1e-9, "h1 kept at code 5");
    check::near(held.fit().pulse_at(peak), 2 * scaled.at_gain_code(3).h0_mv, 0.001, "h0 at code 5 twice code 3's");

    // a fit without gain codes starts at code 3 and keeps its pulse at every code
    LinkModel plain(make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1, 2.125), 5);
    check::expect(plain.gain_code() == 3, "code 3 without gain codes");
    plain.set_gain_code(6);
    check::near(plain.fit().h0_mv, 40, 1e-9, "the same pulse at code 6");
}

TEST_CASE(pulse_at_interpolates_and_is_zero_outside)
{
    LinkFit fit = make_fit({0, 10, 30, -20}, 2.0);
    fit.pulse_start_ps = 100;
    check::near(fit.pulse_at(100), 0, 1e-12, "first sample");
    check::near(fit.pulse_at(102), 10, 1e-12, "second sample");
    check::near(fit.pulse_at(103), 20, 1e-12, "half way up");
    check::near(fit.pulse_at(105.5), -7.5, 1e-12, "three quarters down");
    check::near(fit.pulse_at(106), -20, 1e-12, "last sample");
    check::near(fit.pulse_at(99.9), 0, 0, "before the record");
    check::near(fit.pulse_at(106.1), 0, 0, "after the record");
    check::near(fit.pulse_end_ps(), 106, 1e-12, "end of the record");
    check::near(fit.peak_ps(), 104, 1e-12, "peak sample");
}

// ----------------------------------------------------------------------------
// interpolator codes
// ----------------------------------------------------------------------------

TEST_CASE(code_from_enables_for_all_64_codes)
{
    for (int code = 0; code < 64; ++code) {
        // the logic's decode written out
        const int quadrant = code >> 4, step = code & 15;
        const int weight = quadrant % 2 == 0 ? step : 16 - step;
        unsigned en16 = 0;
        for (int k = 0; k < 16; ++k)
            en16 |= (k < weight ? 1u : 0u) << k;
        const bool qi = quadrant == 1 || quadrant == 2, qq = quadrant == 2 || quadrant == 3;
        check::expect(code_from_enables(en16, qi, qq) == code, "code " + std::to_string(code));

        const Enables enables = enables_from_code(code);
        check::expect(enables.en16 == en16 && enables.qi == qi && enables.qq == qq,
                      "enables of code " + std::to_string(code));
    }

    // the extra states at the quadrant boundaries read as the next quadrant's first code
    check::expect(code_from_enables(0xFFFFu, false, false) == 16, "15 to 16, en15 set before qi");
    check::expect(code_from_enables(0x0000u, true, false) == 32, "31 to 32, en0 cleared before qq");
    check::expect(code_from_enables(0xFFFFu, true, true) == 48, "47 to 48, en15 set before qi clears");
    check::expect(code_from_enables(0x0000u, false, true) == 0, "63 to 0, en0 cleared before qq clears");

    check::expect(fails([] { code_from_enables(0x0005u, false, false); }), "0101 pattern");
    check::expect(fails([] { code_from_enables(0x8000u, true, false); }), "top enable alone");
    check::expect(fails([] { code_from_enables(0x1FFFFu, false, false); }), "17 enables");
    check::expect(fails([] { enables_from_code(64); }), "code 64");
}

// ----------------------------------------------------------------------------
// lane model
// ----------------------------------------------------------------------------

TEST_CASE(model_returns_the_sent_bits_on_a_single_cursor)
{
    // 40 mV over [100, 150) ps, code 8 samples 127.125 ps after launch
    LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1, 2.125);
    LinkModel model(fit, 5);
    model.set_jitter(false);
    const Run run = run_words(model, inputs_at(8), 500);
    check::expect(rectangle_errors(run, 5) == 0, "errors against the sent bits");
    check::near(std::fmod(run.times_ps.front(), 50.0), 27.125, 1e-9, "sampling time on the bit grid");

    // every phase one UI after the one before
    for (std::size_t i = 1; i < 16; ++i)
        check::near(run.times_ps[i] - run.times_ps[i - 1], 50, 1e-9, "phase spacing");

    // another seed is another sequence
    LinkModel other(fit, 6);
    other.set_jitter(false);
    check::expect(rectangle_errors(run_words(other, inputs_at(8), 100), 5) > 300, "seed 6 against seed 5");
}

TEST_CASE(model_threshold_rises_with_the_dac_code)
{
    LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1, 2.125);
    fit.noise_mv_rms = 1.0;

    // input shorted: zero plus 1 mV noise against (code - 32) x 3 mV
    auto fraction = [&](int code) {
        LinkModel model(fit, 3);
        LaneInputs in = inputs_at(8, code, code);
        in.cal_short = true;
        in.force_up = true;
        return ones_fraction(run_words(model, in, 1000));
    };
    check::near(fraction(32), 0.5, 0.02, "code 32 at zero");
    check::near(fraction(33), 0.00135, 0.0015, "code 33, 3 sigma above");
    check::near(fraction(31), 0.99865, 0.0015, "code 31, 3 sigma below");

    // with the signal, codes past h0 give all zeros or all ones
    for (int code : {50, 14}) {
        LinkModel model(fit, 3);
        const double ones = ones_fraction(run_words(model, inputs_at(8, code, code), 200));
        check::near(ones, code > 32 ? 0.0 : 1.0, 0, "code " + std::to_string(code) + " beyond 40 mV");
    }
}

TEST_CASE(model_offsets_move_each_slicer)
{
    LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1, 2.125);
    fit.noise_mv_rms = 1.0;
    LinkModel model(fit, 3);
    model.set_offset_mv(up_slicer(2), 2.0);
    model.set_offset_mv(dn_slicer(2), -2.0);
    check::near(model.threshold_mv(up_slicer(2), 34), 8.0, 1e-12, "up2 threshold");
    check::near(model.threshold_mv(dn_slicer(2), 30), -8.0, 1e-12, "dn2 threshold");
    check::near(model.threshold_mv(up_slicer(0), 30), -6.0, 1e-12, "up0 untouched");
    check::expect(fails([&] { model.set_offset_mv(8, 1.0); }), "slicer 8");

    // phase 2 on its up slicer: 2 mV offset, 2 sigma of noise
    LaneInputs in = inputs_at(8);
    in.cal_short = true;
    in.force_up = true;
    const Run run = run_words(model, in, 2000);
    double ones = 0, phase2_ones = 0;
    for (std::size_t i = 0; i < run.decisions.size(); ++i) {
        ones += run.decisions[i];
        phase2_ones += i % 4 == 2 ? run.decisions[i] : 0;
    }
    check::near(phase2_ones / (run.decisions.size() / 4), 0.02275, 0.006, "phase 2 ones");
    check::near((ones - phase2_ones) / (3 * run.decisions.size() / 4), 0.5, 0.02, "other phases");
}

TEST_CASE(model_forces_and_dfe_select)
{
    const LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1, 2.125);

    // up slicer far above the input, dn slicer far below
    LaneInputs in = inputs_at(8, 63, 0);
    in.cal_short = true;
    in.force_up = true;
    LinkModel forced_up(fit, 1);
    check::near(ones_fraction(run_words(forced_up, in, 50)), 0.0, 0, "force_up takes the up slicer");

    in.force_up = false;
    in.force_dn = true;
    LinkModel forced_dn(fit, 1);
    check::near(ones_fraction(run_words(forced_dn, in, 50)), 1.0, 0, "force_dn takes the dn slicer");

    // free select: a one picks the up slicer, which gives a zero, and so on
    in.force_dn = false;
    LinkModel free(fit, 1);
    const Run run = run_words(free, in, 50);
    for (std::size_t i = 1; i < run.decisions.size(); ++i)
        check::expect(run.decisions[i] != run.decisions[i - 1], "decisions alternate through the select");

    // no input signal behaves as the short
    LinkModel silent(fit, 1, false);
    LaneInputs open = inputs_at(8, 63, 0);
    open.force_up = true;
    check::near(ones_fraction(run_words(silent, open, 50)), 0.0, 0, "no input signal");

    LaneInputs beyond = inputs_at(8);
    beyond.pi_code[2] = 64;
    check::expect(fails([&] { free.word(beyond); }), "interpolator code 64");
    check::expect(fails([&] { free.word(inputs_at(8, -1, 32)); }), "DAC code -1");
}

TEST_CASE(model_dfe_branch_survives_a_large_h1)
{
    // h0 40 mV and h1 48 mV: only thresholds at +-48 mV on their own branch open the eye.
    // The select starts on the dn slicer, so the first two words may carry errors.
    LinkFit fit = make_fit(rectangle(48, 150, 200, 0.1, 400, rectangle(40, 100, 150, 0.1, 400)), 0.1, 2.125);
    check::near(fit.pulse_at(125), 40, 1e-9, "h0 of the pulse");
    check::near(fit.pulse_at(175), 48, 1e-9, "h1 of the pulse");

    LinkModel right(fit, 9);
    right.set_jitter(false);
    check::expect(rectangle_errors(run_words(right, inputs_at(8, 48, 16), 300), 9, nullptr, 32) == 0,
                  "up at +48, dn at -48");

    LinkModel swapped(fit, 9);
    swapped.set_jitter(false);
    check::expect(rectangle_errors(run_words(swapped, inputs_at(8, 16, 48), 300), 9, nullptr, 32) > 1000,
                  "branches swapped");

    LinkModel centred(fit, 9);
    centred.set_jitter(false);
    check::expect(rectangle_errors(run_words(centred, inputs_at(8, 32, 32), 300), 9, nullptr, 32) > 500, "no DFE");
}

TEST_CASE(model_set_h1_moves_only_the_first_post_cursor)
{
    const LinkFit fit = LinkFit::read(synthetic_path());
    LinkModel model(fit, 1);
    model.set_h1_mv(20);
    const double peak = fit.peak_ps();
    check::near(model.fit().pulse_at(peak + 50), 20, 1e-9, "h1");
    check::near(model.fit().h1_mv, 20, 0, "h1 figure");
    check::near(model.fit().pulse_at(peak), fit.pulse_at(peak), 1e-9, "h0");
    check::near(model.fit().pulse_at(peak + 100), fit.pulse_at(peak + 100), 1e-9, "h2");
    check::near(model.fit().pulse_at(peak - 50), fit.pulse_at(peak - 50), 1e-9, "h-1");
}

TEST_CASE(model_set_h1_is_flat_over_the_cursor_ui)
{
    // at every sampling time within half a UI of the peak only the cursor one UI later moves
    const LinkFit fit = LinkFit::read(synthetic_path());
    const double peak = fit.peak_ps();
    const double change = 10 - fit.pulse_at(peak + ui);
    LinkModel model(fit, 1);
    model.set_h1_mv(10);
    const StepResponse before(fit), after(model.fit());
    for (double d : {-24.99, -17.3, -8.0, 0.0, 0.6, 11.5, 24.99}) {
        const double t = peak + d;
        const std::string at = " at the peak " + std::to_string(d) + " ps";
        check::near(model.fit().pulse_at(t + ui) - fit.pulse_at(t + ui), change, 1e-9, "h1" + at);
        check::near(model.fit().pulse_at(t), fit.pulse_at(t), 1e-9, "h0" + at);
        check::near(model.fit().pulse_at(t + 2 * ui), fit.pulse_at(t + 2 * ui), 1e-9, "h2" + at);
        check::near(model.fit().pulse_at(t - ui), fit.pulse_at(t - ui), 1e-9, "h-1" + at);

        // the step response that the model sums steps by h1's change from the h1 cursor on
        check::near(after.at(t) - before.at(t), 0, 1e-9, "step at h0" + at);
        check::near(after.at(t + ui) - before.at(t + ui), change, 1e-9, "step at h1" + at);
        check::near(after.at(t + 5 * ui) - before.at(t + 5 * ui), change, 1e-9, "step at h5" + at);
        check::near(after.at(t + 3000) - before.at(t + 3000), change, 1e-9, "step past the record" + at);
    }
    check::near(model.fit().h1_mv, 10, 0, "h1 figure");

    // a 10 ps window sees all of the change inside, half at its edge and none 5 ps before it
    auto windowed_change = [&](double t) {
        return windowed_fit(model.fit(), 10).pulse_at(t) - windowed_fit(fit, 10).pulse_at(t);
    };
    check::near(windowed_change(peak + ui), change, 1e-9, "window inside the change");
    check::near(windowed_change(peak + 0.5 * ui), 0.5 * change, 1e-9, "window on its edge");
    check::near(windowed_change(peak + 0.5 * ui - 5), 0, 1e-9, "window before it");

    // a second call replaces the first
    model.set_h1_mv(-3);
    check::near(model.fit().pulse_at(peak + ui + 20), fit.pulse_at(peak + ui + 20) + (-3 - fit.pulse_at(peak + ui)),
                1e-9, "h1 set twice");

    LinkFit short_record = fit;
    short_record.pulse_mv.resize(std::size_t(peak + 70));
    LinkModel cut(short_record, 1);
    check::expect(fails([&] { cut.set_h1_mv(10); }), "a record that ends within the h1 cursor's UI");
}

TEST_CASE(model_set_h1_matches_a_pulse_edited_by_hand)
{
    // +10 mV of h1 on the synthetic fit, thresholds at +-10 mV and the centre code 7
    const LinkFit fit = LinkFit::read(synthetic_path());
    const double peak = fit.peak_ps();
    LinkModel model(fit, 1);
    model.set_h1_mv(10);

    LinkFit by_hand = fit;
    for (std::size_t i = 0; i < by_hand.pulse_mv.size(); ++i) {
        const double t = fit.pulse_start_ps + double(i) * fit.pulse_step_ps;
        if (t >= peak + 0.5 * ui && t < peak + 1.5 * ui)
            by_hand.pulse_mv[i] += 10 - fit.pulse_at(peak + ui);
    }
    by_hand.h1_mv = 10;

    const TrainedCodes codes = synthetic_codes(fit, 10);
    // The grid ramps each edge of the hand edit over 1 ps, which the jitter's tails
    // reach from the eye's edges, so the two agree within 0.005 UI and not exactly.
    const StatisticalEye set = statistical_eye(model.fit(), codes);
    const StatisticalEye edited = statistical_eye(by_hand, codes);
    check::near(set.opening_ui, edited.opening_ui, 0.005, "opening against the pulse edited by hand");
    for (int k = 0; k < 4; ++k)
        check::near(set.phases[std::size_t(k)].span_ui, edited.phases[std::size_t(k)].span_ui, 0.005,
                    "span of phase " + std::to_string(k));
    check::near(stacked_eye(model.fit()).opening_ui, stacked_eye(by_hand).opening_ui, 0.011, "stacked opening");
}

TEST_CASE(model_aperture_enters_the_sampling_time_once)
{
    // 7.7 ps of aperture, as the ss fit's, and 12.3 ps of clock_to_bit: code 8 samples
    // 45 ps into each bit, 5 ps before its end, so a second aperture lands in the next bit
    LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1, 12.3);
    for (SlicerFit& slicer : fit.slicers)
        slicer.aperture_ps = 7.7;
    LinkModel model(fit, 5);
    model.set_jitter(false);
    const Run run = run_words(model, inputs_at(8), 500);
    check::near(std::fmod(run.times_ps.front(), 50.0), 45, 1e-9, "sampling time on the bit grid");
    check::expect(rectangle_errors(run, 5) == 0, "errors against the sent bits");
}

TEST_CASE(model_transmit_jitter_off_and_on)
{
    // code 15 samples 149 ps after launch, 1 ps before the bit's end
    const LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1, 2.125);
    const int words = 4000;

    LinkModel quiet(fit, 2);
    quiet.set_jitter(false);
    check::expect(rectangle_errors(run_words(quiet, inputs_at(15), words), 2) == 0, "no jitter, no errors");

    // a sample is lost when the next bit moves and its edge comes 0.95 ps or more early, because the
    // rectangle's samples put its edges half a 0.1 ps step early
    long transitions = 0;
    TransmitJitter random;
    random.sinusoidal_ui_pp = 0;
    LinkModel random_only(fit, 2);
    random_only.set_jitter(random);
    const int random_errors = rectangle_errors(run_words(random_only, inputs_at(15), words), 2, &transitions);
    const double random_expected = transitions * 0.5 * std::erfc(1.9 / std::sqrt(2.0));
    check::near(random_errors, random_expected, 0.15 * random_expected, "0.5 ps rms, 1.9 sigma");

    TransmitJitter sinusoid;
    sinusoid.random_ui_rms = 0;
    LinkModel sinusoid_only(fit, 2);
    sinusoid_only.set_jitter(sinusoid);
    const int sinusoid_errors = rectangle_errors(run_words(sinusoid_only, inputs_at(15), words), 2, &transitions);
    const double sinusoid_expected = transitions * (pi - 2 * std::asin(0.76)) / (2 * pi);
    check::near(sinusoid_errors, sinusoid_expected, 0.1 * sinusoid_expected, "1.25 ps amplitude below -0.95 ps");

    // at the centre both together lose nothing
    LinkModel centred(fit, 2);
    check::expect(rectangle_errors(run_words(centred, inputs_at(8), words), 2) == 0, "jitter at the centre");
}

TEST_CASE(model_synthetic_fit_trains_open)
{
    // trims cancel each offset, thresholds at +-h1, centre code 7
    const LinkFit fit = LinkFit::read(synthetic_path());
    LinkModel model(fit, 1);
    LaneInputs in = inputs_at(7);
    for (int k = 0; k < 4; ++k) {
        const auto& up = fit.slicers[std::size_t(up_slicer(k))];
        const auto& dn = fit.slicers[std::size_t(dn_slicer(k))];
        in.dac_up[std::size_t(k)] = 32 + int(std::lround((fit.h1_mv - up.offset_mv) / up.step_mv));
        in.dac_dn[std::size_t(k)] = 32 + int(std::lround((-fit.h1_mv - dn.offset_mv) / dn.step_mv));
    }
    const Run run = run_words(model, in, 2000);
    int errors = 0;
    for (std::size_t n = 0; n < run.decisions.size(); ++n) {
        const long bit = std::lround((run.times_ps[n] - fit.peak_ps()) / ui);
        errors += run.decisions[n] != sent_bit(1, bit);
    }
    check::expect(errors == 0, std::to_string(errors) + " errors at the centre code");
}

// ----------------------------------------------------------------------------
// stacked eye
// ----------------------------------------------------------------------------

TEST_CASE(stacked_eye_of_an_ideal_rectangle)
{
    // no ISI and no noise: the full UI less jitter and quantisation
    const LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1);
    const StackedEye eye = stacked_eye(fit);
    check::near(eye.eye_width_isi_ui, 1.0, 0.011, "width before jitter");
    check::near(eye.rj_ui_rms, 0.01, 0, "random jitter");
    check::near(eye.rj_ui, 2 * 7.03 * 0.01, 1e-12, "random jitter at 1e-12");
    check::near(eye.sj_ui_pp, 0.05, 0, "sinusoidal jitter");
    check::near(eye.quantisation_ui, 3.125 / 50, 1e-9, "one step of a linear curve");
    check::near(eye.centring_ui, 0, 1e-9, "no INL");
    check::near(eye.opening_ui, 1.0 - 0.1406 - 0.05 - 0.0625, 0.011, "opening");
    check::near(eye.centre_ps, 125, 0.5, "centre");

    const StackedEye quiet = stacked_eye(fit, TransmitJitter{false});
    check::near(quiet.opening_ui, 1.0 - 0.0625, 0.011, "opening without transmit jitter");

    // 0.5 ps of receiver jitter joins the transmit 0.01 UI in power
    LinkFit clock = fit;
    clock.clock_jitter_ps = 0.5;
    const StackedEye jittered = stacked_eye(clock);
    check::near(jittered.clock_jitter_ps_rms, 0.5, 0, "receiver jitter stated");
    check::near(jittered.rj_ui, 2 * 7.03 * 0.01 * std::sqrt(2.0), 1e-12, "random jitter at 1e-12, both");
    check::near(stacked_eye(clock, TransmitJitter{false}).rj_ui, 2 * 7.03 * 0.01, 1e-12, "receiver alone");
}

TEST_CASE(stacked_eye_noise_at_q_7_03)
{
    // 40 mV against 5 mV rms is Q = 8, against 6 mV Q = 6.7
    LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1);
    fit.noise_mv_rms = 3;
    fit.slicer_noise_mv_rms = 4;
    const StackedEye open = stacked_eye(fit);
    check::near(open.noise_mv_rms, 5, 1e-12, "noise summed in power");
    check::near(open.eye_width_isi_ui, 1.0, 0.011, "open at Q = 8");
    fit.slicer_noise_mv_rms = std::sqrt(36.0 - 9.0);
    check::near(stacked_eye(fit).eye_width_isi_ui, 0, 0, "closed at Q = 6.7");
}

TEST_CASE(stacked_eye_with_isi)
{
    // a triangle of 40 mV and 20 mV of h2: open while 40 (1 - |d| / 25) > 20 + 7.03 sigma
    std::vector<double> pulse = triangle(40, 125, 25, 0.1, 400);
    pulse = rectangle(20, 200, 250, 0.1, 400, pulse);
    LinkFit fit = make_fit(pulse, 0.1);
    check::near(stacked_eye(fit).eye_width_isi_ui, 0.5, 0.011, "no noise");
    fit.noise_mv_rms = 1;
    check::near(stacked_eye(fit).eye_width_isi_ui, 2 * 25 * (1 - 27.03 / 40) / 50, 0.011, "1 mV noise");

    // h1 is removed by the DFE at the peak only; away from it the residual counts
    std::vector<double> with_h1 = rectangle(30, 150, 200, 0.1, 400, triangle(40, 125, 25, 0.1, 400));
    const LinkFit dfe = make_fit(with_h1, 0.1);
    check::near(stacked_eye(dfe).eye_width_isi_ui, 1.0, 0.011, "flat h1 removed everywhere");
    std::vector<double> sloped = triangle(40, 125, 25, 0.1, 400);
    const std::vector<double> post = triangle(30, 175, 25, 0.1, 400);
    for (std::size_t i = 0; i < sloped.size(); ++i)
        sloped[i] += post[i];
    // residual 30 |d| / 25 against main 40 (1 - |d| / 25): open while |d| < 25 x 40 / 70
    check::near(stacked_eye(make_fit(sloped, 0.1)).eye_width_isi_ui, 2 * 25 * 40.0 / 70 / 50, 0.011,
                "sloped h1");
}

TEST_CASE(stacked_eye_interpolator_terms)
{
    const std::vector<double> pulse = rectangle(40, 100, 150, 0.1, 400);

    // one 8 ps step beside the centre code 8 counts, one far from every phase's centre does not
    LinkFit near_step = make_fit(pulse, 0.1);
    LinkFit far_step = make_fit(pulse, 0.1);
    for (int code = 1; code < 64; ++code) {
        near_step.phase_ps[std::size_t(code)] = near_step.phase_ps[std::size_t(code - 1)] + (code == 9 ? 8 : 192.0 / 63);
        far_step.phase_ps[std::size_t(code)] = far_step.phase_ps[std::size_t(code - 1)] + (code == 15 ? 8 : 192.0 / 63);
    }
    const StackedEye near_eye = stacked_eye(near_step);
    check::expect(near_eye.centre_code % 16 == 7 || near_eye.centre_code % 16 == 8,
                  "centre code " + std::to_string(near_eye.centre_code) + ", 7 or 8 on some bit");
    check::near(near_eye.step_max_ps, 8.0, 1e-9, "step near the centre");
    check::near(near_eye.quantisation_ui, 0.16, 1e-9, "quantisation");
    check::near(stacked_eye(far_step).step_max_ps, 192.0 / 63, 1e-9, "far step ignored");

    // a sine INL of 4 ps gives 0.7 x 4 ps of centring error
    LinkFit sine = make_fit(pulse, 0.1);
    for (int code = 0; code < 64; ++code)
        sine.phase_ps[std::size_t(code)] += 4 * std::sin(2 * pi * code / 16);
    const StackedEye sine_eye = stacked_eye(sine);
    check::near(sine_eye.inl_ps, 4, 0.01, "INL");
    check::near(sine_eye.centring_ui, 0.7 * 4 / 50, 0.0005, "centring");
    check::near(sine_eye.opening_ui,
                sine_eye.eye_width_isi_ui - sine_eye.rj_ui - sine_eye.sj_ui_pp - sine_eye.quantisation_ui -
                    sine_eye.centring_ui,
                1e-12, "opening is the width less every term");
}

// ----------------------------------------------------------------------------
// statistical eye
// ----------------------------------------------------------------------------

namespace {

// x at which the Gaussian tail 0.5 erfc(x / sqrt 2) falls to rate
double q_inverse(double rate)
{
    double low = 0, high = 40;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        (0.5 * std::erfc(middle / std::sqrt(2.0)) > rate ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

double tail(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// the level p at which rate(p) falls to 1e-12, rate falling with p
template <typename Rate>
double level_at_1e12(Rate rate)
{
    double low = 0, high = 200;
    for (int i = 0; i < 200; ++i) {
        const double middle = 0.5 * (low + high);
        (rate(middle) > 1e-12 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// 40 mV triangle centred 125 ps after launch, 25 ps each side
std::vector<double> centred_triangle() { return triangle(40, 125, 25, 0.1, 400); }

// span in UI of that triangle above a level in mV
double triangle_span_ui(double level_mv) { return 2 * 25 * (1 - level_mv / 40) / ui; }

// code 8 + 16k samples 25 ps into each bit on make_fit's curve, with the DACs at code 32
TrainedCodes centred_codes(int up = 32, int dn = 32)
{
    TrainedCodes codes;
    for (int k = 0; k < 4; ++k) {
        codes.pi_code[std::size_t(k)] = 8 + 16 * k;
        codes.dac_up[std::size_t(k)] = up;
        codes.dac_dn[std::size_t(k)] = dn;
    }
    return codes;
}

const TransmitJitter no_jitter{false};

// the triangle with 1 mV of noise: 0.625 ps of timing noise on its 1.6 mV/ps edges
LinkFit sloped_fit()
{
    LinkFit fit = make_fit(centred_triangle(), 0.1);
    fit.noise_mv_rms = 1;
    return fit;
}

TransmitJitter random_jitter_only()
{
    TransmitJitter random;
    random.sinusoidal_ui_pp = 0;
    return random;
}

}  // namespace

TEST_CASE(statistical_eye_single_cursor_closed_form)
{
    // Q(p / sigma) = 1e-12 on a 40 mV triangle, at 1 and 2 mV
    LinkFit fit = make_fit(centred_triangle(), 0.1);
    for (double sigma : {1.0, 2.0}) {
        fit.noise_mv_rms = sigma;
        const StatisticalEye eye = statistical_eye(fit, centred_codes(), no_jitter);
        const std::string at = " at " + std::to_string(sigma) + " mV";
        check::near(eye.noise_mv_rms, sigma, 1e-12, "noise" + at);
        for (int k = 0; k < 4; ++k) {
            const PhaseEye& phase = eye.phases[std::size_t(k)];
            check::near(phase.span_ui, triangle_span_ui(sigma * q_inverse(1e-12)), 0.002, "span" + at);
            check::near(phase.centre_ps, 125, 0.05, "centre" + at);
            check::near(std::fmod(phase.sampling_ps, ui), 25, 1e-9, "sampling time" + at);
            check::near(phase.distance_ps, 0, 0.05, "distance" + at);
            check::near(phase.step_ps, 3.125, 1e-9, "step near the code" + at);
            check::near(phase.reduction_ui, 3.125 / ui, 0.002, "one step at the centre" + at);
        }
        check::near(eye.opening_ui, triangle_span_ui(sigma * q_inverse(1e-12)) - 3.125 / ui, 0.003, "opening" + at);
    }

    // 20 mV of h2 either way: 0.5 Q((p - 20) / sigma) + 0.5 Q((p + 20) / sigma)
    fit = make_fit(rectangle(20, 200, 250, 0.1, 400, centred_triangle()), 0.1);
    fit.noise_mv_rms = 1;
    const double level = level_at_1e12([](double p) { return 0.5 * tail(p - 20) + 0.5 * tail(p + 20); });
    check::near(statistical_eye(fit, centred_codes(), no_jitter).phases[2].span_ui, triangle_span_ui(level), 0.002,
                "triangle with h2");
}

TEST_CASE(statistical_eye_jitter_on_vertical_edges_matches_the_stacked_figure)
{
    // no noise and a flat bit: only the transmit jitter closes the edges
    const LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1);
    const StatisticalEye eye = statistical_eye(fit, centred_codes());
    const StackedEye stacked = stacked_eye(fit);
    check::near(eye.rj_ui_rms, 0.01, 0, "random jitter");
    check::near(eye.sj_ui_pp, 0.05, 0, "sinusoidal jitter");
    check::near(eye.sj_hz, 100e6, 0, "sinusoidal frequency");
    check::near(eye.phases[0].span_ui, stacked.eye_width_isi_ui - stacked.rj_ui - stacked.sj_ui_pp, 0.01,
                "span against the stacked span");
    check::near(eye.opening_ui, stacked.opening_ui, 0.01, "opening against the stacked opening");
    check::near(statistical_eye(fit, centred_codes(), no_jitter).phases[0].span_ui, 1.0, 0.002, "without jitter");
}

TEST_CASE(statistical_eye_jitter_costs_less_on_a_sloped_edge)
{
    // 0.5 ps of random jitter adds in quadrature to the edge's 0.625 ps
    const LinkFit fit = sloped_fit();
    const TransmitJitter random = random_jitter_only();
    const double q = q_inverse(1e-12);
    const double quiet = statistical_eye(fit, centred_codes(), no_jitter).phases[0].span_ui;
    const double jittered = statistical_eye(fit, centred_codes(), random).phases[0].span_ui;
    check::near(jittered, 2 * (25 - q * std::hypot(1 / 1.6, 0.5)) / ui, 0.003, "quadrature");
    check::expect(quiet - jittered < 0.5 * 2 * q_1e12 * 0.01, "random jitter costs under half the stacked term");

    // both terms together still cost less than stacking them
    const StatisticalEye both = statistical_eye(fit, centred_codes());
    check::expect(both.phases[0].span_ui < jittered, "sinusoidal jitter costs something");
    check::expect(quiet - both.phases[0].span_ui < 0.5 * (2 * q_1e12 * 0.01 + 0.05),
                  "both together cost under half the stacked terms");
}

TEST_CASE(statistical_eye_receiver_clock_jitter)
{
    // 0.5 ps of receiver and of transmit random jitter add in power to the edge's 0.625 ps
    LinkFit fit = sloped_fit();
    const double q = q_inverse(1e-12);
    fit.clock_jitter_ps = 0.5;
    const StatisticalEye both = statistical_eye(fit, centred_codes(), random_jitter_only());
    check::near(both.clock_jitter_ps_rms, 0.5, 0, "receiver jitter stated");
    check::near(both.rj_ui_rms, 0.01, 0, "transmit jitter stated apart");
    check::near(both.phases[0].span_ui, 2 * (25 - q * std::sqrt(0.625 * 0.625 + 0.5 * 0.5 + 0.5 * 0.5)) / ui, 0.003,
                "transmit and receiver in power");
    check::near(statistical_eye(fit, centred_codes(), no_jitter).phases[0].span_ui,
                2 * (25 - q * std::hypot(0.625, 0.5)) / ui, 0.003, "receiver alone");

    // as much receiver as transmit random jitter is the transmit figure times root 2
    LinkFit quiet_clock = fit;
    quiet_clock.clock_jitter_ps = 0;
    TransmitJitter scaled;
    scaled.random_ui_rms = 0.01 * std::sqrt(2.0);
    const StatisticalEye equal = statistical_eye(fit, centred_codes());
    const StatisticalEye root2 = statistical_eye(quiet_clock, centred_codes(), scaled);
    check::near(equal.opening_ui, root2.opening_ui, 1e-9, "opening against root 2 of transmit jitter");
    check::near(equal.phases[2].span_ui, root2.phases[2].span_ui, 1e-9, "span against root 2 of transmit jitter");

    // the opening falls with every step of receiver jitter
    double previous = 1;
    for (double jitter : {0.0, 0.2, 0.4, 0.8, 1.6}) {
        fit.clock_jitter_ps = jitter;
        const double opening = statistical_eye(fit, centred_codes()).opening_ui;
        check::expect(opening < previous, "opening " + std::to_string(opening) + " at " + std::to_string(jitter) +
                                              " ps against " + std::to_string(previous) + " before");
        previous = opening;
    }
}

TEST_CASE(statistical_eye_without_receiver_jitter_keeps_the_transmit_figure)
{
    // the synthetic fit at its centre code 7 and thresholds at +-h1 opens 0.624965 UI
    // with the transmit jitter alone
    LinkFit fit = LinkFit::read(synthetic_path());
    const TrainedCodes codes = synthetic_codes(fit, fit.h1_mv);
    const double with_record = statistical_eye(fit, codes).opening_ui;
    fit.clock_jitter_ps = 0;
    const StatisticalEye eye = statistical_eye(fit, codes);
    check::near(eye.opening_ui, 0.624965, 1e-6, "opening without receiver jitter");
    check::near(eye.clock_jitter_ps_rms, 0, 0, "no receiver jitter stated");
    check::expect(with_record < eye.opening_ui, "the fit's 0.3 ps costs something");
}

TEST_CASE(statistical_eye_aperture_enters_the_sampling_time_once)
{
    // 7.7 ps of aperture and 92.3 ps of clock_to_bit put code 8 + 16k on the triangle's centre
    LinkFit fit = make_fit(centred_triangle(), 0.1, 92.3);
    fit.noise_mv_rms = 1;
    for (SlicerFit& slicer : fit.slicers)
        slicer.aperture_ps = 7.7;
    const double q = q_inverse(1e-12);
    const StatisticalEye eye = statistical_eye(fit, centred_codes(), no_jitter);
    for (int k = 0; k < 4; ++k) {
        const PhaseEye& phase = eye.phases[std::size_t(k)];
        const std::string at = " of phase " + std::to_string(k);
        check::near(phase.sampling_ps, 125 + 50 * k, 1e-9, "sampling time" + at);
        check::near(phase.distance_ps, 0, 0.05, "distance" + at);
        check::near(phase.span_ui, triangle_span_ui(q), 0.002, "span" + at);
    }
    check::near(eye.opening_ui, triangle_span_ui(q) - 3.125 / ui, 0.003, "opening");

    // up1 at 6.7 and dn1 at 8.7 ps, the same mean: each slicer sees the triangle 1 ps, 1.6 mV, off the phase's time
    fit.slicers[std::size_t(up_slicer(1))].aperture_ps = 6.7;
    fit.slicers[std::size_t(dn_slicer(1))].aperture_ps = 8.7;
    const StatisticalEye spread = statistical_eye(fit, centred_codes(), no_jitter);
    const double level = level_at_1e12([](double p) { return 0.5 * tail(p - 1.6) + 0.5 * tail(p + 1.6); });
    check::near(spread.phases[1].sampling_ps, 175, 1e-9, "sampling time at the mean aperture");
    check::near(spread.phases[1].span_ui, triangle_span_ui(level), 0.002, "span with the slicers 2 ps apart");
    check::near(spread.phases[0].span_ui, triangle_span_ui(q), 0.002, "phase 0 untouched");
    check::expect(spread.worst_phase == 1, "phase 1 is the worst");
}

TEST_CASE(statistical_eye_residual_offset_of_either_sign)
{
    // an offset d on one of a phase's two slicers: 0.25 Q((p - d) / s) + 0.25 Q((p + d) / s) + 0.5 Q(p / s)
    LinkFit fit = make_fit(centred_triangle(), 0.1);
    fit.noise_mv_rms = 1;
    auto span_with = [](double offset) {
        return triangle_span_ui(level_at_1e12(
            [&](double p) { return 0.25 * tail(p - offset) + 0.25 * tail(p + offset) + 0.5 * tail(p); }));
    };
    const double clean = triangle_span_ui(q_inverse(1e-12));

    // the larger offset sets the opening whichever slicer holds it
    for (int order = 0; order < 2; ++order) {
        LinkFit offsets = fit;
        offsets.slicers[std::size_t(up_slicer(1))].offset_mv = order == 0 ? 2 : -4;
        offsets.slicers[std::size_t(dn_slicer(3))].offset_mv = order == 0 ? -4 : 2;
        const StatisticalEye eye = statistical_eye(offsets, centred_codes(), no_jitter);
        const std::string at = order == 0 ? " (+2 on up1, -4 on dn3)" : " (-4 on up1, +2 on dn3)";
        check::near(eye.phases[1].up_threshold_mv, order == 0 ? 2 : -4, 1e-12, "up1 threshold" + at);
        check::near(eye.phases[3].dn_threshold_mv, order == 0 ? -4 : 2, 1e-12, "dn3 threshold" + at);
        check::near(eye.phases[1].span_ui, span_with(order == 0 ? 2 : 4), 0.002, "phase 1" + at);
        check::near(eye.phases[3].span_ui, span_with(order == 0 ? 4 : 2), 0.002, "phase 3" + at);
        check::near(eye.phases[0].span_ui, clean, 0.002, "phase 0 untouched" + at);
        check::expect(eye.worst_phase == (order == 0 ? 3 : 1), "worst phase" + at);
        check::near(eye.opening_ui, span_with(4) - 3.125 / ui, 0.003, "opening" + at);
    }
    check::expect(span_with(4) < clean - 0.08, "4 mV loses about 0.1 UI");
}

TEST_CASE(statistical_eye_trained_h1_codes)
{
    // a flat h1 of 12 mV, and DAC steps of 3 mV: +-12 mV is codes 36 and 28
    LinkFit fit = make_fit(rectangle(12, 150, 200, 0.1, 400, centred_triangle()), 0.1);
    fit.noise_mv_rms = 1;
    const double q = q_inverse(1e-12), q2 = q_inverse(2e-12);
    auto span = [&](int up, int dn) { return statistical_eye(fit, centred_codes(up, dn), no_jitter).phases[0].span_ui; };
    check::near(span(36, 28), triangle_span_ui(q), 0.002, "h1 cancelled by the trained thresholds");
    check::near(span(32, 32), triangle_span_ui(12 + q2), 0.002, "no DFE leaves 12 mV");
    check::near(span(28, 36), triangle_span_ui(24 + q2), 0.002, "swapped branches cost 24 mV");
}

TEST_CASE(statistical_eye_trained_phase_codes)
{
    // phase 2 two codes late is 6.25 ps off its centre, so it loses 12.5 ps
    LinkFit fit = make_fit(centred_triangle(), 0.1);
    fit.noise_mv_rms = 1;
    TrainedCodes codes = centred_codes();
    codes.pi_code[2] = 42;
    const StatisticalEye late = statistical_eye(fit, codes, no_jitter);
    check::near(late.phases[2].distance_ps, 6.25, 0.05, "distance of phase 2");
    check::near(late.phases[2].reduction_ui, 12.5 / ui, 0.002, "twice the distance");
    check::expect(late.worst_phase == 2, "phase 2 is the worst");
    check::near(late.opening_ui, triangle_span_ui(q_inverse(1e-12)) - 12.5 / ui, 0.003, "opening");

    // an 8 ps step beside a centred code is the floor, one far from it is not
    LinkFit stepped = fit;
    for (int code = 1; code < 64; ++code)
        stepped.phase_ps[std::size_t(code)] = stepped.phase_ps[std::size_t(code - 1)] + (code == 9 ? 8 : 192.0 / 63);
    codes = centred_codes();
    const double centre = 125 - stepped.phase_ps[8];
    stepped.clock_to_bit_ps = centre;
    const StatisticalEye near_eye = statistical_eye(stepped, codes, no_jitter);
    check::near(near_eye.phases[0].step_ps, 8, 1e-9, "step beside code 8");
    check::near(near_eye.phases[0].reduction_ui, 8 / ui, 0.002, "the step sets the floor");
    codes.pi_code[0] = 20;
    check::near(statistical_eye(stepped, codes, no_jitter).phases[0].step_ps, 192.0 / 63, 1e-9, "far step");

    codes.dac_dn[3] = 64;
    check::expect(fails([&] { statistical_eye(fit, codes); }), "DAC code 64");
    codes = centred_codes();
    codes.pi_code[1] = -1;
    check::expect(fails([&] { statistical_eye(fit, codes); }), "interpolator code -1");
}

TEST_CASE(statistical_eye_slicer_window)
{
    // A box of W on a flat 40 mV bit ramps each edge over W, with the next bit's
    // ramp as ISI: 0.5 Q(-80 u / (W sigma)) at u from the edge.
    LinkFit fit = make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1);
    const double q2 = q_inverse(2e-12);
    for (const auto& [width, sigma] : {std::pair<double, double>{10, 1}, {20, 2}}) {
        fit.integration_ps = width;
        fit.noise_mv_rms = sigma;
        const StatisticalEye eye = statistical_eye(fit, centred_codes(), no_jitter);
        const std::string at = " with " + std::to_string(width) + " ps";
        check::near(eye.window_ps, width, 0, "window" + at);
        check::near(eye.phases[0].span_ui, (ui - 2 * q2 * width * sigma / 80) / ui, 0.003, "span" + at);
        check::near(eye.phases[0].centre_ps, 125, 0.1, "box centred on the sampling time" + at);
    }

    // the filter alone: a ramp of 10 ps across the edge, half height at the edge
    const LinkFit windowed = windowed_fit(fit, 10);
    check::near(windowed.pulse_at(125), 40, 1e-9, "flat top");
    check::near(windowed.pulse_at(150), 20, 0.3, "half at the edge");
    check::near(windowed.pulse_at(147.5), 30, 0.3, "three quarters 2.5 ps before it");
    check::near(windowed.pulse_at(156), 0, 1e-9, "zero past the window");
    check::expect(fails([&] { windowed_fit(fit, -1); }), "negative window");
}

// ----------------------------------------------------------------------------
// model eye on sent bits
// ----------------------------------------------------------------------------

namespace {

std::string write_transmitter(const std::string& name, bool jitter, long seed = 3)
{
    TransmitterSettings settings;
    settings.bits = 300;
    settings.leadin = 20;
    settings.seed = seed;
    settings.jitter = jitter;
    const Stimulus stimulus = make_stimulus(settings);
    const std::string path = check::scratch("link_eye") + "/" + name + ".bits";
    std::ofstream out(path);
    write_bits(out, settings, stimulus);
    return path;
}

}  // namespace

TEST_CASE(model_eye_on_known_pulses)
{
    const std::string plain = write_transmitter("plain", false);

    // a flat 40 mV bit: 80 mV over the whole UI
    const ModelEyeInput input = regenerate_transmitter(plain);
    const ModelEye flat = model_eye(make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1), input);
    check::near(flat.height_mv, 80, 0.01, "rectangle height");
    check::near(flat.width_ui, 1.0, 0.011, "rectangle width");
    check::near(flat.centre_delay_s, 100e-12, 26e-12, "centre within the bit");

    // a triangle with 20 mV of h2: 40 mV at the centre, open over half a UI
    std::vector<double> pulse = rectangle(20, 200, 250, 0.1, 400, triangle(40, 125, 25, 0.1, 400));
    const ModelEye isi = model_eye(make_fit(pulse, 0.1), input);
    check::near(isi.height_mv, 40, 0.2, "triangle height");
    check::near(isi.width_ui, 0.5, 0.021, "triangle width");

    // h1 of 15 mV is subtracted by the previous bit, or not at all
    LinkFit with_h1 = make_fit(rectangle(15, 150, 200, 0.1, 400, rectangle(40, 100, 150, 0.1, 400)), 0.1);
    check::near(model_eye(with_h1, input).height_mv, 80, 0.01, "h1 removed");
    with_h1.h1_mv = 0;
    check::near(model_eye(with_h1, input).height_mv, 50, 0.01, "h1 left in");

    // the transmitter's jitter closes the rectangle's edges
    const ModelEye jittered = model_eye(make_fit(rectangle(40, 100, 150, 0.1, 400), 0.1),
                                        regenerate_transmitter(write_transmitter("jitter", true)));
    check::expect(jittered.width_ui < 0.98 && jittered.width_ui > 0.85, "jitter narrows the eye");
}

TEST_CASE(model_eye_refuses_a_bits_file_it_cannot_regenerate)
{
    const std::string folder = check::scratch("link_eye");
    const std::string good = check::read_file(write_transmitter("good", true));

    check::write_file(folder + "/no_jitter_record.bits", replace_line(good, "# pattern", "# pattern prbs7 seed 3"));
    check::expect(fails([&] { regenerate_transmitter(folder + "/no_jitter_record.bits"); }), "no jitter record");
    check::write_file(folder + "/wrong_seed.bits",
                      replace_line(good, "# pattern", "# pattern prbs7 seed 4 prbs7_state 5 jitter on"));
    check::expect(fails([&] { regenerate_transmitter(folder + "/wrong_seed.bits"); }), "wrong seed");
    check::expect(fails([&] { regenerate_transmitter(folder + "/missing.bits"); }), "missing file");
    check::expect(fails([&] { regenerate_transmitter(check::root() + "/tests/cases/model/sent_bad_value.bits"); }),
                  "garbled file");
}

// ----------------------------------------------------------------------------
// subcommands
// ----------------------------------------------------------------------------

TEST_CASE(modeleye_subcommand)
{
    const std::string fit = synthetic_path();
    std::string output;
    const std::string bits = write_transmitter("command", true, 1);
    check::expect(check::run(check::binary() + " modeleye --fit " + fit + " --bits " + bits, &output) == 0,
                  "modeleye runs");
    check::expect(check::figure(output, "eye_height_mv") > 60 && check::figure(output, "eye_width_ui") > 0.6,
                  "synthetic eye open");

    const std::string folder = check::scratch("link_fit");
    check::write_file(folder + "/garbled.fit", replace_line(check::read_file(fit), "h0_mv", "h0_mv fifty"));
    check::write_file(folder + "/no_window.fit", replace_line(check::read_file(fit), "integration_ps", ""));
    for (const std::string& arguments :
         {"modeleye --fit " + fit, "modeleye --fit " + fit + " --bits /nonexistent.bits",
          "modeleye --fit " + folder + "/garbled.fit --bits " + bits,
          "modeleye --fit " + folder + "/no_window.fit --bits " + bits, "stateye --fit " + fit}) {
        check::expect(check::run(check::binary() + " " + arguments, &output) != 0, "refused: " + arguments);
        check::expect(output.rfind("miyori", 0) == 0 && output.find('\n') == output.size() - 1,
                      "one line for: " + arguments);
    }
}

// ----------------------------------------------------------------------------
// model against its own eye
// ----------------------------------------------------------------------------

TEST_CASE(model_open_codes_match_the_model_eye)
{
    // no noise or jitter, thresholds exactly at +-h1: the error-free codes span the eye width
    const LinkFit fit = LinkFit::read(synthetic_path());
    const ModelEye eye = model_eye(fit, regenerate_transmitter(write_transmitter("cross", false, 1)));

    int open_codes = 0;
    for (int code = 0; code < 64; ++code) {
        LinkModel model(fit, 1);
        model.set_jitter(false);
        model.set_noise(false);
        for (int phase = 0; phase < 4; ++phase) {
            model.set_offset_mv(up_slicer(phase), fit.h1_mv);
            model.set_offset_mv(dn_slicer(phase), -fit.h1_mv);
        }
        const Run run = run_words(model, inputs_at(code), 300);
        int errors = 0;
        for (std::size_t n = 32; n < run.decisions.size(); ++n) {
            const long bit = std::lround((run.times_ps[n] - fit.peak_ps()) / ui);
            errors += run.decisions[n] != sent_bit(1, bit);
        }
        open_codes += errors == 0;
    }
    // four bits a period, so each open time appears once for every phase 0 code 16 apart
    check::expect(open_codes % 4 == 0, "every phase 0 code of one offset agrees");
    check::near(open_codes / 4 * 3.125 / ui, eye.width_ui, 3.125 / ui + 1e-9,
                std::to_string(open_codes) + " open codes against the eye width");
}
