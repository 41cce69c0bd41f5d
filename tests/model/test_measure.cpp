// ============================================================================
// test_measure.cpp   known answers for the measurements
// ============================================================================
#include <cmath>
#include <sstream>

#include "check.hpp"
#include "cli.hpp"
#include "measure.hpp"
#include "prbs.hpp"
#include "random.hpp"
#include "wave.hpp"

using namespace miyori;

namespace {

constexpr double ui = 50e-12;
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

std::vector<int> prbs_bits(int count, unsigned state = 1)
{
    Prbs7 prbs(state);
    std::vector<int> bits;
    for (int i = 0; i < count; ++i)
        bits.push_back(prbs.next());
    return bits;
}

SentBits sent_list(const std::vector<int>& bits, double first_centre)
{
    SentBits sent;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        sent.values.push_back(bits[n]);
        sent.centres.push_back(first_centre + n * ui);
    }
    return sent;
}

double raised_cosine(double x)
{
    const double u = x / ui;
    if (std::fabs(u) < 1e-12)
        return 1.0;
    if (std::fabs(std::fabs(u) - 0.5) < 1e-9)
        return 0.5;
    return std::sin(pi * u) / (pi * u) * std::cos(pi * u) / (1 - 4 * u * u);
}

// NRZ of amplitude A through raised-cosine pulses, h is the first post-cursor
void raised_cosine_eye(const SentBits& sent, double amplitude, double post_cursor, double delay,
                       std::vector<double>& time, std::vector<double>& signal)
{
    const double start = sent.centres.front() - 5 * ui, end = sent.centres.back() + 10 * ui;
    for (double t = start; t <= end; t += 0.25e-12) {
        double value = 0;
        const int nearest = int(std::lround((t - delay - sent.centres.front()) / ui));
        for (int n = std::max(0, nearest - 12); n <= std::min(int(sent.values.size()) - 1, nearest + 12); ++n) {
            const double a = sent.values[n] ? 1.0 : -1.0;
            const double x = t - sent.centres[n] - delay;
            value += a * (amplitude * raised_cosine(x) + post_cursor * raised_cosine(x - ui));
        }
        time.push_back(t);
        signal.push_back(value);
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// wave files
// ----------------------------------------------------------------------------

TEST_CASE(wave_table_reads_names_with_or_without_v)
{
    const WaveTable table = WaveTable::parse("time v(outp) outn\n0 1 2\n1e-12 3 5\n", "text");
    check::near(table.column("outp")[1], 3, 0, "v(outp) found as outp");
    check::near(table.column("v(outn)")[0], 2, 0, "outn found as v(outn)");
    check::near(table.signal("outp,outn")[1], -2, 0, "difference of two columns");
    check::near(value_at(table.time(), table.column("outp"), 0.5e-12), 2, 1e-12, "interpolation");
}

TEST_CASE(wave_table_refuses_garbled_input)
{
    check::expect(fails([] { WaveTable::parse("", "empty"); }), "empty file");
    check::expect(fails([] { WaveTable::parse("time a\n0 1\n1e-12 x\n", "garbled"); }), "garbled number");
    check::expect(fails([] { WaveTable::parse("time a b\n0 1 2\n1e-12 1\n", "short"); }), "short row");
    check::expect(fails([] { WaveTable::parse("time a a\n0 1 2\n1 1 2\n", "twice"); }), "duplicate column");
    check::expect(fails([] { WaveTable::parse("time a\n1 1\n0 1\n", "backwards"); }), "time backwards");
    check::expect(fails([] { WaveTable::parse("time a\n0 1\n1 2\n", "x").column("b"); }), "missing column");
    check::expect(fails([] { WaveTable::read("/nonexistent/wave.txt"); }), "missing file");
}

// ----------------------------------------------------------------------------
// words
// ----------------------------------------------------------------------------

TEST_CASE(words_sample_on_rising_clk_word)
{
    const std::vector<int> sent = prbs_bits(48, 9);
    std::ostringstream text;
    text << "time v(clk_word)";
    for (int k = 0; k < 16; ++k)
        text << " v(data" << k << ")";
    text << "\n";
    // data launches on the falling edge at 0, 800 and 1600 ps, clk_word rises at 400, 1200, 2000 ps
    for (int i = 0; i <= 240; ++i) {
        const double t = i * 10e-12;
        const double phase = std::fmod(t, 800e-12);
        const double clock = phase < 390e-12 ? 0.0 : phase < 410e-12 ? 0.7 * (phase - 390e-12) / 20e-12
                                                   : phase < 790e-12 ? 0.7 : 0.7 * (800e-12 - phase) / 10e-12;
        const int word = std::min(2, int(t / 800e-12));
        text << t << " " << clock;
        for (int k = 0; k < 16; ++k)
            text << " " << 0.7 * sent[16 * word + k];
        text << "\n";
    }
    const WaveTable table = WaveTable::parse(text.str(), "words");
    const std::vector<int> bits = sample_words(table, 0.7, 0);
    check::near(double(bits.size()), 48, 0, "three words");
    for (int i = 0; i < 48; ++i)
        check::expect(bits[i] == sent[i], "bit " + std::to_string(i) + " in order data0..data15");
    check::near(double(sample_words(table, 0.7, 500e-12).size()), 32, 0, "words before --from skipped");
    check::expect(fails([&] { sample_words(table, 0.7, 3e-9); }), "no edge after --from");
    check::expect(fails([] { sample_words(WaveTable::parse("time clk_word data0\n0 0 0\n1 1 1\n", "x"), 0.7, 0); }),
                  "missing data columns");
}

// ----------------------------------------------------------------------------
// PRBS comparison
// ----------------------------------------------------------------------------

TEST_CASE(compare_known_stream_has_no_errors)
{
    const std::vector<int> sent = prbs_bits(400);
    std::vector<int> received{1, 0, 1, 0, 1, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0, 1};
    received.insert(received.end(), sent.begin() + 50, sent.begin() + 350);
    const Comparison result = compare_streams(sent, received, 127, 24);
    check::expect(result.settled, "settled");
    check::near(result.bits, 127, 0, "bits compared");
    check::near(result.errors, 0, 0, "errors");
    check::expect(result.settle_index >= 19 + 24, "garbage before settling skipped");
}

TEST_CASE(compare_counts_one_flipped_bit)
{
    const std::vector<int> sent = prbs_bits(400);
    std::vector<int> received(sent.begin() + 3, sent.begin() + 303);
    received[24 + 60] ^= 1;
    check::near(compare_streams(sent, received, 127, 24).errors, 1, 0, "one error");
    received[24 + 61] ^= 1;
    check::near(compare_streams(sent, received, 127, 24).errors, 2, 0, "two errors");
}

TEST_CASE(compare_shifted_alignment_still_matches)
{
    const std::vector<int> sent = prbs_bits(400);
    for (int shift : {0, 13, 127, 200}) {
        std::vector<int> received(sent.begin() + shift, sent.begin() + shift + 190);
        check::near(compare_streams(sent, received, 127, 24).errors, 0, 0, "shift " + std::to_string(shift));
    }
}

TEST_CASE(compare_inverted_and_stuck_streams_count_many)
{
    const std::vector<int> sent = prbs_bits(400);
    std::vector<int> inverted(sent.begin(), sent.begin() + 300);
    for (int& bit : inverted)
        bit ^= 1;
    check::expect(compare_streams(sent, inverted, 127, 24).errors >= 55, "inverted stream");
    for (int level : {0, 1}) {
        const std::vector<int> stuck(300, level);
        const Comparison result = compare_streams(sent, stuck, 127, 24);
        check::expect(!result.settled && result.errors >= 55, "stuck at " + std::to_string(level));
    }
}

TEST_CASE(compare_refuses_short_missing_or_garbled_input)
{
    const std::vector<int> sent = prbs_bits(400);
    const std::vector<int> received(sent.begin(), sent.begin() + 100);
    check::expect(fails([&] { compare_streams(sent, received, 127, 24); }), "too few received bits");
    check::expect(fails([&] { compare_streams(prbs_bits(100), sent, 127, 24); }), "too few sent bits");
    check::expect(fails([] { parse_received("0101x11", "garbled"); }), "garbled stream");
    check::expect(fails([] { parse_received("  \n", "empty"); }), "empty stream");
    check::expect(fails([] { read_received("/nonexistent/received.txt"); }), "missing file");
    check::expect(fails([] { parse_sent_bits("0 1 1e-9\n2 0 2e-9\n", "gap"); }), "index gap");
    check::expect(fails([] { parse_sent_bits("0 2 1e-9\n", "value"); }), "bit value 2");
    check::expect(fails([] { parse_sent_bits("0 1\n", "columns"); }), "missing column");
    check::expect(fails([] { parse_sent_bits("0 1 2e-9\n1 0 1e-9\n", "order"); }), "times decrease");
}

// ----------------------------------------------------------------------------
// eye
// ----------------------------------------------------------------------------

TEST_CASE(open_span_picks_the_longest_in_both_orders)
{
    const std::vector<double> short_first{-1, 1, 1, -1, 2, 2, 2, 2, -1, -1};
    const std::vector<double> long_first{-1, 2, 2, 2, 2, -1, 1, 1, -1, -1};
    check::near(longest_open_span(short_first).length, 4, 0, "short span first");
    check::near(longest_open_span(short_first).start, 4, 0, "start of the long span");
    check::near(longest_open_span(long_first).length, 4, 0, "long span first");
    check::near(longest_open_span(long_first).start, 1, 0, "start of the long span");
    const std::vector<double> wrapping{3, 3, -1, 1, -1, 3, 3, 3};
    check::near(longest_open_span(wrapping).length, 5, 0, "span across the end of the scan");
    check::near(longest_open_span(wrapping).start, 5, 0, "wrapping span start");
    check::near(longest_open_span(wrapping, false).length, 3, 0, "no wrap when not circular");
    check::near(longest_open_span(wrapping, false).start, 5, 0, "straight span start");
    check::near(longest_open_span({-1, 0, -2}).length, 0, 0, "closed eye");
    check::near(longest_open_span({1, 1, 1}).length, 3, 0, "open everywhere");
}

TEST_CASE(eye_height_of_raised_cosine_with_known_h1)
{
    const SentBits sent = sent_list(prbs_bits(160, 3), 1e-9);
    std::vector<double> time, signal;
    raised_cosine_eye(sent, 0.040, 0.015, 123e-12, time, signal);

    EyeSettings settings;
    settings.h1_mv = 15;
    const Eye conditioned = measure_eye(time, signal, sent, settings);
    check::near(conditioned.height_mv, 80, 1.6, "2A with h1 removed");
    check::near(conditioned.centre_delay_s, 123e-12, 1.5e-12, "centre at the pulse delay");
    check::near(conditioned.latency_bits, 2, 0, "latency in bits");

    settings.h1_mv = 0;
    check::near(measure_eye(time, signal, sent, settings).height_mv, 50, 1.0, "2A - 2h without h1");
    settings.h1_mv = -15;
    check::near(measure_eye(time, signal, sent, settings).height_mv, 20, 1.0, "2A - 4h with h1 swapped");
}

TEST_CASE(eye_width_of_jittered_trapezoid)
{
    const SentBits sent = sent_list(prbs_bits(200, 11), 2e-9);
    const double amplitude = 0.05, ramp = 10e-12, jitter = 5e-12, delay = 77e-12;

    // each edge moved early or late by exactly 5 ps
    GaussianSource coin(4);
    const double first_edge = sent.centres.front() - 0.5 * ui + delay;
    std::vector<double> edges;
    for (std::size_t n = 0; n <= sent.values.size(); ++n)
        edges.push_back(first_edge + n * ui + (coin.next() > 0 ? jitter : -jitter));
    std::vector<double> time, signal;
    for (double t = sent.centres.front() - ui; t <= sent.centres.back() + 4 * ui; t += 0.25e-12) {
        std::size_t n = std::size_t(std::max(0.0, std::floor((t - first_edge) / ui)));
        n = std::min(n, sent.values.size() - 1);
        double value = sent.values[n] ? amplitude : -amplitude;
        for (std::size_t k : {n, n + 1}) {
            if (k == 0 || k >= sent.values.size())
                continue;
            const double from = sent.values[k - 1] ? amplitude : -amplitude;
            const double to = sent.values[k] ? amplitude : -amplitude;
            const double x = (t - edges[k]) / ramp;
            if (std::fabs(x) < 0.5)
                value = from + (to - from) * (x + 0.5);
        }
        time.push_back(t);
        signal.push_back(value);
    }
    EyeSettings settings;
    settings.from = sent.centres[2];
    const Eye eye = measure_eye(time, signal, sent, settings);
    check::near(eye.width_ui, 1 - 2 * jitter / ui, 0.02, "width 1 - 2J/UI");
    check::near(eye.height_mv, 100, 0.5, "height 2A");
}

TEST_CASE(eye_refuses_a_waveform_without_the_bits)
{
    const SentBits sent = sent_list(prbs_bits(60), 10e-9);
    const std::vector<double> time{0, 1e-9, 2e-9}, signal{0, 0.1, -0.1};
    check::expect(fails([&] { measure_eye(time, signal, sent, EyeSettings{}); }), "bits outside the wave");
}

// ----------------------------------------------------------------------------
// pulse response
// ----------------------------------------------------------------------------

TEST_CASE(pulse_cursors_of_a_gaussian_pulse)
{
    std::vector<double> time, signal;
    const double peak_time = 2e-9, sigma = 30e-12;
    for (double t = 0; t <= 4e-9; t += 0.5e-12) {
        time.push_back(t);
        signal.push_back(0.1 + 0.060 * std::exp(-std::pow(t - peak_time, 2) / (2 * sigma * sigma)));
    }
    const Pulse pulse = measure_pulse(time, signal, 1e-9);
    const double tail = 60 * std::exp(-ui * ui / (2 * sigma * sigma));
    check::near(pulse.baseline_mv, 100, 0.01, "baseline");
    check::near(pulse.h0_mv, 60, 0.05, "h0");
    check::near(pulse.peak_s, peak_time, 0.2e-12, "peak time");
    check::near(pulse.h1_mv, tail, 0.05, "h1");
    check::near(pulse.h_minus1_mv, tail, 0.05, "h-1");

    // a start-up excursion long before t0 must not move the baseline
    std::vector<double> started = signal;
    for (std::size_t i = 0; i < time.size() && time[i] < 0.5e-9; ++i)
        started[i] += 0.3;
    check::near(measure_pulse(time, started, 1e-9).h0_mv, 60, 0.05, "h0 after a start-up transient");

    for (double& value : signal)
        value = 0.2 - value;
    check::expect(fails([&] { measure_pulse(time, signal, 1e-9); }), "inverted pulse refused");
    check::expect(fails([&] { measure_pulse(time, signal, 5e-9); }), "t0 outside the wave");
}

// ----------------------------------------------------------------------------
// energy and codes
// ----------------------------------------------------------------------------

TEST_CASE(energy_of_constant_and_square_currents)
{
    const std::vector<double> time{0, 10e-9}, constant{-2e-3, -2e-3};
    check::near(trapezoid_mean(time, constant, 1e-9, 9e-9), -2e-3, 1e-12, "constant mean");
    check::near(energy_per_bit(2e-3, 50e-6, 0.7, 2e10), 0.07175e-12, 1e-18, "energy per bit");

    std::vector<double> square_time, square;
    for (int i = 0; i < 10; ++i) {
        const double level = i % 2 ? -3e-3 : -1e-3;
        square_time.insert(square_time.end(), {i * 100e-12, i * 100e-12 + 99.9e-12});
        square.insert(square.end(), {level, level});
    }
    check::near(trapezoid_mean(square_time, square, 0, 800e-12), -2e-3, 0.01e-3, "square mean");
    check::expect(fails([&] { trapezoid_mean(time, constant, 5e-9, 5e-9); }), "empty window");
    check::expect(fails([&] { trapezoid_mean(time, constant, 1e-9, 11e-9); }), "window past the end");
}

TEST_CASE(gray_code_changes_one_bit_per_step)
{
    check::near(gray_code(21), 31, 0, "gray of 21");
    check::near(gray_code(63), 32, 0, "gray of 63");
    for (unsigned code = 0; code < 64; ++code)
        check::near(__builtin_popcount(gray_code(code) ^ gray_code((code + 1) % 64)), 1, 0, "one bit a step");
}
