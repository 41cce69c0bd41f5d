// ============================================================================
// test_ngspice.cpp   channel ladder and transmitter in ngspice
// ============================================================================
#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>

#include "check.hpp"
#include "measure.hpp"
#include "spectrum.hpp"
#include "transmitter.hpp"
#include "wave.hpp"

using namespace miyori;

namespace {

// copy a deck template into the scratch folder, run it, and refuse any error
std::string run_deck(const std::string& folder, const std::string& deck, const std::string& stop = "",
                     const std::string& channel = "")
{
    std::string text = check::read_file(check::root() + "/tests/channel/" + deck);
    for (std::size_t at; (at = text.find("@DIR@")) != std::string::npos;)
        text.replace(at, 5, folder);
    for (std::size_t at; (at = text.find("@STOP@")) != std::string::npos;)
        text.replace(at, 6, stop);
    for (std::size_t at; (at = text.find("@CHANNEL@")) != std::string::npos;)
        text.replace(at, 9, channel);
    check::write_file(folder + "/" + deck, text);
    check::write_file(folder + "/.spiceinit", "set num_threads=1\n");

    std::string output;
    check::expect(check::run("command -v ngspice", &output) == 0, "ngspice is not on the PATH");
    const int status = check::run("cd '" + folder + "' && ngspice -b " + deck, &output);
    check::write_file(folder + "/" + deck + ".log", output);
    std::string lower = output;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return char(std::tolower(c)); });
    check::expect(status == 0, "ngspice exit status " + std::to_string(status) + " for " + deck);
    check::expect(lower.find("error") == std::string::npos && lower.find("abort") == std::string::npos,
                  "ngspice reported a problem for " + deck + ", see " + folder + "/" + deck + ".log");
    return output;
}

std::string channel_folder()
{
    const std::string folder = check::scratch("channel");
    std::string output;
    check::expect(check::run(check::binary() + " channel --out '" + folder + "'", &output) == 0,
                  "miyori channel failed: " + output);
    return folder;
}

// time of the first crossing of level after from, by linear interpolation
double crossing(const std::vector<double>& time, const std::vector<double>& value, double level, double from,
                bool rising)
{
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] < from)
            continue;
        const bool crossed = rising ? value[i - 1] < level && value[i] >= level
                                    : value[i - 1] > level && value[i] <= level;
        if (crossed)
            return time[i - 1] + (level - value[i - 1]) / (value[i] - value[i - 1]) * (time[i] - time[i - 1]);
    }
    throw check::Miss("no crossing of " + std::to_string(level) + " after " + std::to_string(from));
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9e", value);
    return text;
}

struct TransmitterRun {
    TransmitterSettings settings;
    Stimulus stimulus;
    WaveTable table;
};

TransmitterRun run_transmitter()
{
    static TransmitterRun* cached = nullptr;
    if (cached)
        return *cached;
    const std::string folder = check::scratch("transmitter");
    std::string output;
    check::expect(check::run(check::binary() + " tx --bits 200 --leadin 40 --seed 5 --out '" + folder + "/tx.sp'",
                             &output) == 0,
                  "miyori tx failed: " + output);
    check::near(check::figure(output, "bits"), 200, 0, "bits printed");
    check::near(check::figure(output, "first_bit_s"), 40 * 50e-12 + 25e-12, 1e-15, "first bit centre printed");
    run_deck(folder, "tx_load.sp", "12.2n");

    TransmitterSettings settings;
    settings.bits = 200;
    settings.leadin = 40;
    settings.seed = 5;
    cached = new TransmitterRun{settings, make_stimulus(settings), WaveTable::read(folder + "/tx_load.txt")};
    return *cached;
}

}  // namespace

// ----------------------------------------------------------------------------
// channel ladder
// ----------------------------------------------------------------------------

TEST_CASE(ladder_ac_follows_s21_within_half_a_db)
{
    const std::string folder = channel_folder();
    run_deck(folder, "ladder_ac.sp");
    const WaveTable ladder = WaveTable::read(folder + "/ladder_ac.txt");
    const S21Table exact = read_s21(folder + "/s21.txt");
    const double step = exact.frequency.front();
    double worst = 0;
    for (std::size_t i = 0; i < ladder.rows(); ++i) {
        const double f = ladder.time()[i];
        const std::size_t k = std::size_t(std::lround(f / step)) - 1;
        check::near(exact.frequency.at(k), f, 1e3, "frequency grids line up");
        worst = std::max(worst, std::fabs(ladder.column("sdd21_db")[i] - exact.magnitude_db[k]));
    }
    check::near(double(ladder.rows()), 200, 0, "ac points");
    check::near(ladder.time()[99], 10e9, 1e3, "10 GHz on the grid");
    std::printf("      ladder_loss_db_10ghz = %.3f\n", -ladder.column("sdd21_db")[99]);
    check::near(-ladder.column("sdd21_db")[99], 14.0, 0.2, "ladder loss at 10 GHz");
    std::printf("      ladder_worst_error_db_to_20ghz = %.3f\n", worst);
    check::expect(worst < 0.5, "ladder within 0.5 dB of s21.txt up to 20 GHz, worst " + std::to_string(worst));
}

TEST_CASE(ladder_pulse_matches_inverse_transform_of_s21)
{
    const std::string folder = channel_folder();
    run_deck(folder, "ladder_pulse.sp");
    const WaveTable ladder = WaveTable::read(folder + "/ladder_pulse.txt");
    const std::vector<double>& time = ladder.time();
    const std::vector<double>& far_end = ladder.column("far_end");

    std::vector<double> grid;
    for (double t = 0; t <= 2.5e-9; t += 0.25e-12)
        grid.push_back(t);
    const std::vector<double> reference = pulse_response(read_s21(folder + "/s21.txt"), {0.8, 50e-12, 20e-12, 135e-12}, grid);
    const auto reference_peak = std::max_element(reference.begin(), reference.end());
    double ladder_peak = -1, ladder_peak_time = 0;
    for (double t : grid) {
        const double v = value_at(time, far_end, t);
        if (v > ladder_peak) {
            ladder_peak = v;
            ladder_peak_time = t;
        }
    }
    const double reference_time = grid[std::size_t(reference_peak - reference.begin())];
    std::printf("      pulse_peak_mv ladder = %.2f  transform = %.2f\n", 1e3 * ladder_peak, 1e3 * *reference_peak);
    std::printf("      pulse_peak_ps ladder = %.2f  transform = %.2f\n", 1e12 * ladder_peak_time, 1e12 * reference_time);
    check::near(ladder_peak, *reference_peak, 0.03 * *reference_peak, "peak amplitude within 3 %");
    check::near(ladder_peak_time, reference_time, 2e-12, "peak time within 2 ps");

    // one UI after the peak the tail must agree as well, within 3 % of the peak
    check::near(value_at(time, far_end, ladder_peak_time + 50e-12),
                reference[std::size_t(reference_peak - reference.begin()) + 200], 0.03 * *reference_peak,
                "first post-cursor");
}

// ----------------------------------------------------------------------------
// transmitter
// ----------------------------------------------------------------------------

TEST_CASE(transmitter_swing_into_100_ohm_is_800_mvppd)
{
    const TransmitterRun run = run_transmitter();
    const std::vector<double> load = run.table.signal("outp,outn");
    const auto range = std::minmax_element(load.begin(), load.end());
    const double swing = *range.second - *range.first;
    std::printf("      tx_swing_mvppd = %.1f\n", swing * 1e3);
    check::near(swing, 0.8, 0.016, "800 mVppd within 2 %");
    check::near(*range.second, 0.4, 0.008, "upper level");
    check::near(*range.first, -0.4, 0.008, "lower level");
}

TEST_CASE(transmitter_lead_in_is_at_zero_differential)
{
    const TransmitterRun run = run_transmitter();
    const std::vector<double> load = run.table.signal("outp,outn");
    const double ramp_start = run.stimulus.edges.front() - 0.5 * full_ramp(12e-12);
    double largest = 0;
    for (std::size_t i = 0; i < run.table.rows() && run.table.time()[i] < ramp_start; ++i)
        largest = std::max(largest, std::fabs(load[i]));
    check::expect(largest < 1e-3, "lead-in within 1 mV of zero, largest " + std::to_string(largest));
    check::near(value_at(run.table.time(), run.table.column("outp"), ramp_start - 1e-12), 0.35, 1e-3,
                "common mode of the positive leg");
}

TEST_CASE(transmitter_edges_are_12_ps)
{
    const TransmitterRun run = run_transmitter();
    const std::vector<int>& levels = run.stimulus.levels;
    std::size_t n = 2;
    while (!(levels[n - 2] == -1 && levels[n - 1] == -1 && levels[n] == 1 && levels[n + 1] == 1))
        ++n;
    const double from = run.stimulus.nominal_edges[n] - 20e-12;
    const std::vector<double>& time = run.table.time();

    const std::vector<double> source = run.table.signal("xtx.sp,xtx.sn");
    const double source_edge = crossing(time, source, 0.48, from, true) - crossing(time, source, -0.48, from, true);
    check::near(source_edge, 12e-12, 0.3e-12, "20 to 80 % at the source");

    const std::vector<double> load = run.table.signal("outp,outn");
    const double load_edge = crossing(time, load, 0.24, from, true) - crossing(time, load, -0.24, from, true);
    std::printf("      tx_edge_20_80_ps source = %.2f  load = %.2f\n", source_edge * 1e12, load_edge * 1e12);
    check::expect(load_edge > 12e-12 && load_edge < 16e-12, "20 to 80 % across the load with the pad");
}

TEST_CASE(transmitter_jitter_reaches_the_load)
{
    const TransmitterRun run = run_transmitter();
    const std::vector<double> load = run.table.signal("outp,outn");
    const std::vector<double>& time = run.table.time();
    std::vector<double> residual;
    double squares = 0;
    int count = 0;
    for (std::size_t n = 1; n < run.stimulus.levels.size(); ++n) {
        if (run.stimulus.levels[n] == run.stimulus.levels[n - 1])
            continue;
        const double measured = crossing(time, load, 0.0, run.stimulus.nominal_edges[n] - 15e-12,
                                         run.stimulus.levels[n] > 0);
        residual.push_back(measured - run.stimulus.edges[n]);
        const double jitter = run.stimulus.edges[n] - run.stimulus.nominal_edges[n];
        squares += jitter * jitter;
        ++count;
    }
    double mean = 0;
    for (double r : residual)
        mean += r / residual.size();
    double worst = 0;
    for (double r : residual)
        worst = std::max(worst, std::fabs(r - mean));
    std::printf("      tx_edges = %d  jitter_rms_ps = %.3f  load_residual_ps = %.3f\n", count,
                1e12 * std::sqrt(squares / count), 1e12 * worst);
    check::expect(worst < 0.2e-12, "every crossing at the load follows its jittered edge within 0.2 ps");
    check::expect(mean > 0 && mean < 5e-12, "pad delay 0 to 5 ps");
}

// ----------------------------------------------------------------------------
// transmitter, channel and the eye against pulse superposition
// ----------------------------------------------------------------------------

TEST_CASE(channel_eye_matches_superposition_of_its_pulse)
{
    const std::string channel = channel_folder();
    const std::string pulse_folder = check::scratch("tx_channel_pulse");
    const std::string prbs_folder = check::scratch("tx_channel_prbs");
    std::string output;

    // the same lead-in in both runs, so bit times line up
    check::expect(check::run(check::binary() + " tx --bits 40 --leadin 4 --seed 3 --pattern pulse --no-jitter --out " +
                             pulse_folder + "/tx.sp", &output) == 0, output);
    const double first_centre = check::figure(output, "first_bit_s");
    run_deck(pulse_folder, "tx_channel.sp", "8.9n", channel);
    check::expect(check::run(check::binary() + " tx --bits 160 --leadin 4 --seed 3 --no-jitter --out " + prbs_folder +
                             "/tx.sp", &output) == 0, output);
    run_deck(prbs_folder, "tx_channel.sp", "8.9n", channel);

    check::expect(check::run(check::binary() + " pulse --wave " + pulse_folder + "/far_end.txt --column rp,rn --t0 " +
                             number(first_centre - 25e-12), &output) == 0, output);
    const double h0 = check::figure(output, "h0_mv"), h1 = check::figure(output, "h1_mv");
    const double peak = check::figure(output, "peak_s");
    std::printf("      channel_pulse h0_mv = %.2f  h1_mv = %.2f  peak_ps = %.1f\n", h0, h1, peak * 1e12);
    check::expect(h0 > 100 && h0 < 250 && h1 > 0.2 * h0 && h1 < h0, "channel pulse shape is plausible");
    check::expect(peak - first_centre > 500e-12 && peak - first_centre < 700e-12, "peak after the flight delay");

    const double from = first_centre + 600e-12 + 20 * 50e-12;
    const std::string eye_arguments = " --bits " + prbs_folder + "/tx.bits --h1 " + number(h1) +
                                      " --column rp,rn --from " + number(from);
    check::expect(check::run(check::binary() + " eye --wave " + prbs_folder + "/far_end.txt" + eye_arguments +
                             " --dump " + prbs_folder + "/eye.dump", &output) == 0, output);
    const double height = check::figure(output, "eye_height_mv"), width = check::figure(output, "eye_width_ui");

    // the same eye from the pulse by superposition, a = +-1 for each sent bit
    const WaveTable pulse_table = WaveTable::read(pulse_folder + "/far_end.txt");
    const std::vector<double> pulse_wave = pulse_table.signal("rp,rn");
    const SentBits sent = read_sent_bits(prbs_folder + "/tx.bits");
    // the transmitter holds its last bit, so that level continues past the list
    std::vector<double> symbols;
    for (int value : sent.values)
        symbols.push_back(value ? 1.0 : -1.0);
    while (symbols.size() < 200)
        symbols.push_back(symbols.back());
    std::vector<double> time, superposed;
    for (double t = first_centre; t <= 8.9e-9; t += 0.5e-12) {
        double sum = 0;
        for (std::size_t m = 0; m < symbols.size(); ++m) {
            const double offset = t - m * 50e-12;
            if (offset < pulse_table.time().front() || offset > pulse_table.time().back())
                continue;
            sum += symbols[m] * value_at(pulse_table.time(), pulse_wave, offset);
        }
        time.push_back(t);
        superposed.push_back(sum);
    }
    EyeSettings settings;
    settings.h1_mv = h1;
    settings.from = from;
    const Eye expected = measure_eye(time, superposed, sent, settings);
    std::printf("      channel_eye height_mv = %.2f (superposition %.2f)  width_ui = %.3f (superposition %.3f)\n",
                height, expected.height_mv, width, expected.width_ui);
    check::near(height, expected.height_mv, 0.02 * expected.height_mv, "eye height within 2 %");
    check::near(width, expected.width_ui, 0.02, "eye width within 0.02 UI");
}
