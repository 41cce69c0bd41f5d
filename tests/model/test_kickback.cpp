// ============================================================================
// test_kickback.cpp   known answers for the kickback measurement
// ============================================================================
#include <cmath>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "cli.hpp"
#include "kickback.hpp"

using namespace miyori;

namespace {

constexpr double vdd = 0.7;

const std::vector<std::string> clock_names = {"ph0", "ph1", "ph2", "ph3"};
const std::vector<std::string> output_names = {"xphase0.qup", "xphase0.qdn", "xphase1.qup", "xphase1.qdn",
                                               "xphase2.qup", "xphase2.qdn", "xphase3.qup", "xphase3.qdn"};

// one run on a 0.5 ps grid
struct Run {
    double input_mv = 4;
    double kick_mv = -3;
    double cm_mv = 2;
    int ones = 6;
    double start_s = 0;
    double stop_s = 1400e-12;
    int dead_clock = -1;    // held low
    double last_q = -1;     // level of the last output, when not negative
};

double ramp(double t, double t0, double v0, double t1, double v1)
{
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

// Kick shape in units of the kick. A tenth from 110 ps on, a spike of 1.5
// from 300 to 320 ps, left out by the window, and a trapezoid flat at 1 from
// 730 to 745 ps that falls back to a tenth at 789 ps. ph1's sample at
// 765 ps lies on that fall, and ph3's falling crossing plus the aperture
// lands on the flat top at 745 ps.
double shape(double t)
{
    const double ps = t * 1e12;
    if (ps < 100)
        return 0;
    if (ps < 110)
        return ramp(ps, 100, 0, 110, 0.1);
    if (ps >= 300 && ps < 310)
        return ramp(ps, 300, 0.1, 310, 1.5);
    if (ps >= 310 && ps < 320)
        return ramp(ps, 310, 1.5, 320, 0.1);
    if (ps >= 720 && ps < 730)
        return ramp(ps, 720, 0.1, 730, 1);
    if (ps >= 730 && ps < 745)
        return 1;
    if (ps >= 745 && ps < 789)
        return ramp(ps, 745, 1, 789, 0.1);
    return 0.1;
}

// Phase k rises through vdd / 2 at 112.5 + 50 k ps and falls 80 ps later,
// every 200 ps, with 10 ps ramps
double clock(double t, int k)
{
    const double start = 107.5 + 50 * k;
    const double ps = t * 1e12;
    if (ps < start)
        return 0;
    const double phase = std::fmod(ps - start, 200.0);
    if (phase < 10)
        return vdd * phase / 10;
    if (phase < 80)
        return vdd;
    if (phase < 90)
        return vdd * (1 - (phase - 80) / 10);
    return 0;
}

std::string wave_text(const Run& run)
{
    std::ostringstream text;
    text.precision(12);
    text << " time v(slp) v(sln)";
    for (const auto& name : clock_names)
        text << " v(" << name << ")";
    for (const auto& name : output_names)
        text << " v(" << name << ")";
    text << "\n";
    for (int i = int(std::lround(run.start_s / 0.5e-12)); i * 0.5e-12 <= run.stop_s + 1e-18; ++i) {
        const double t = i * 0.5e-12;
        const double s = shape(t);
        const double difference = 1e-3 * (run.input_mv + s * run.kick_mv);
        const double common = 0.5 + 1e-3 * s * run.cm_mv;
        text << t << " " << common + difference / 2 << " " << common - difference / 2;
        for (int k = 0; k < 4; ++k)
            text << " " << (k == run.dead_clock ? 0.0 : clock(t, k));
        for (int q = 0; q < 8; ++q)
            text << " " << (q == 7 && run.last_q >= 0 ? run.last_q : q < run.ones ? vdd : 0.0);
        text << "\n";
    }
    return text.str();
}

std::string write_wave(const std::string& name, const Run& run)
{
    const std::string path = check::scratch("kickback") + "/" + name;
    check::write_file(path, wave_text(run));
    return path;
}

// window of four periods from 500 ps, reference at 90 ps, 2.5 ps aperture
KickbackSetup setup()
{
    KickbackSetup window;
    window.positive = "slp";
    window.negative = "v(sln)";
    window.clocks = clock_names;
    window.outputs = output_names;
    window.reference_s = 90e-12;
    window.from_s = 500e-12;
    window.to_s = 1300e-12;
    window.aperture_s = 2.5e-12;
    window.samples = 16;
    window.vdd = vdd;
    return window;
}

KickbackRun measure(const std::string& name, const Run& run, Decisions decisions,
                    const KickbackSetup& window = setup())
{
    return measure_kickback(WaveTable::read(write_wave(name, run)), window, decisions, name);
}

// kick shape on the falling side of the trapezoid
double falling(double ps) { return 0.1 + 0.9 * (789 - ps) / 44; }

KickbackRun given_run(double input, double kick, double next, double cm, int ones)
{
    KickbackRun run;
    run.input_mv = input;
    run.kick_mv = kick;
    run.next_sample_mv = next;
    run.cm_mv = cm;
    run.ones = ones;
    return run;
}

std::string command(const std::string& arguments, int* status)
{
    std::string output;
    *status = check::run(check::binary() + " kickback " + arguments, &output);
    return output;
}

std::string window_options()
{
    std::string outputs;
    for (const auto& name : output_names)
        outputs += (outputs.empty() ? "" : ",") + name;
    return " --slp slp --sln sln --clocks ph0,ph1,ph2,ph3 --outputs " + outputs +
           " --t-ref 90e-12 --from 500e-12 --to 1300e-12 --aperture-ps 2.5 --samples 16 --vdd 0.7";
}

}  // namespace

// ----------------------------------------------------------------------------
// known kick
// ----------------------------------------------------------------------------

TEST_CASE(kickback_of_a_known_kick)
{
    const KickbackRun run = measure("known.txt", Run{}, Decisions::both);
    check::count_near(run.input_mv, 4.0, 1e-6, "input of 4 mV at the reference");
    check::count_near(run.kick_mv, -3.0, 0.005, "kick of -3 mV, the spike before the window left out");
    check::count_near(run.cm_mv, 2.0, 0.005, "common mode of 2 mV");
    check::count_near(run.next_sample_mv, -3.0 * falling(765), 0.005,
                      "next sample 2.5 ps after ph1's rising crossing, on the kick's fall");
    check::count(run.ones == 6, "six slicers decide one");

    Run flipped;
    flipped.input_mv = -4;
    flipped.kick_mv = 1.2;
    flipped.cm_mv = -0.7;
    flipped.ones = 5;
    const KickbackRun minus = measure("known_minus.txt", flipped, Decisions::both);
    check::count_near(minus.input_mv, -4.0, 1e-6, "input of -4 mV keeps its sign");
    check::count_near(minus.kick_mv, 1.2, 0.005, "kick of +1.2 mV keeps its sign");
    check::count_near(minus.cm_mv, -0.7, 0.005, "common mode of -0.7 mV keeps its sign");
    check::count_near(minus.next_sample_mv, 1.2 * falling(765), 0.005, "next sample of the minus run");

    KickbackSetup early = setup();
    early.aperture_s = 0;
    check::count_near(measure("no_aperture.txt", Run{}, Decisions::both, early).next_sample_mv,
                      -3.0 * falling(762.5), 0.005, "without the aperture the sample moves 2.5 ps earlier");
    KickbackSetup wide = setup();
    wide.from_s = 250e-12;
    wide.samples = 21;
    check::count_near(measure("wide.txt", Run{}, Decisions::both, wide).kick_mv, -4.5, 0.005,
                      "a window from 250 ps takes in the spike");
}

// ----------------------------------------------------------------------------
// worst over signs and levels
// ----------------------------------------------------------------------------

TEST_CASE(kickback_worst_over_signs_and_levels)
{
    const KickbackRun a = given_run(4, -3.0, -1.7, 2.0, 6);
    const KickbackRun b = given_run(-4, 1.2, 0.6, -0.7, 5);
    const KickbackWorst forward = worst_kickback({kickback_level("", a, b)});
    check::count(forward.kick_mv == 3.0 && forward.next_sample_mv == 1.7 && forward.cm_mv == 2.0,
                 "plus run worse: 3.0, 1.7 and 2.0 mV");
    const KickbackRun c = given_run(4, -1.2, -0.6, 0.7, 6);
    const KickbackRun d = given_run(-4, 3.0, 1.7, -2.0, 5);
    const KickbackWorst backward = worst_kickback({kickback_level("", c, d)});
    check::count(backward.kick_mv == 3.0 && backward.next_sample_mv == 1.7 && backward.cm_mv == 2.0,
                 "minus run worse: 3.0, 1.7 and 2.0 mV");

    // each figure's worst from another run
    const KickbackRun e = given_run(4, -0.5, 2.5, 0.1, 6);
    const KickbackRun f = given_run(-4, 0.4, 0.3, -3.5, 5);
    const KickbackWorst mixed = worst_kickback({kickback_level("", e, f)});
    check::count(mixed.kick_mv == 0.5 && mixed.next_sample_mv == 2.5 && mixed.cm_mv == 3.5,
                 "each worst taken on its own");

    const KickbackRun large_plus = given_run(40, -1.5, -1.4, 3.6, 8);
    const KickbackRun large_minus = given_run(-40, 1.4, 1.3, 3.7, 0);
    const KickbackLevel small = kickback_level("small", a, b);
    const KickbackLevel large = kickback_level("large", large_plus, large_minus);
    check::count(worst_kickback({small, large}).kick_mv == 3.0, "small level worse, listed first");
    check::count(worst_kickback({large, small}).kick_mv == 3.0, "small level worse, listed last");
    const KickbackLevel hard = kickback_level("large", given_run(40, -6.0, -5.0, 1.0, 8), large_minus);
    check::count(worst_kickback({small, hard}).kick_mv == 6.0 && worst_kickback({small, hard}).cm_mv == 3.7,
                 "large level worse, listed last");
    check::count(worst_kickback({hard, small}).next_sample_mv == 5.0, "large level worse, listed first");

    const std::string lines = kickback_lines({small, large});
    check::count_near(check::figure(lines, "small_plus_kick_mv"), -3.0, 1e-9, "small_plus_kick_mv keeps its sign");
    check::count_near(check::figure(lines, "large_minus_cm_mv"), 3.7, 1e-9, "large_minus_cm_mv printed");
    check::count_near(check::figure(lines, "large_plus_slicer_ones"), 8, 0, "large_plus_slicer_ones printed");
    check::count_near(check::figure(lines, "large_kickback_mv"), 1.5, 1e-9, "large level's own worst");
    check::count_near(check::figure(lines, "small_kickback_cm_mv"), 2.0, 1e-9, "small level's own worst");
    check::count_near(check::figure(lines, "kickback_cm_mv"), 3.7, 1e-9, "worst common mode over both levels");
    const std::string single = kickback_lines({kickback_level("", a, b)});
    check::count(single.find("\nplus_kick_mv = -3.0000\n") != std::string::npos,
                 "an unnamed level prints without a prefix");
    check::count(single.find("_kickback_mv") == std::string::npos, "an unnamed level has no worst of its own");
    check::count_refusal([] { worst_kickback({}); }, "no level fails");
}

// ----------------------------------------------------------------------------
// slicer decisions
// ----------------------------------------------------------------------------

TEST_CASE(kickback_slicer_decisions)
{
    Run all_ones;
    all_ones.ones = 8;
    Run none;
    none.ones = 0;
    check::count_refusal([&] { measure("both_all.txt", all_ones, Decisions::both); },
                         "eight ones fail where both directions are needed");
    check::count_refusal([&] { measure("both_none.txt", none, Decisions::both); },
                         "eight zeros fail where both directions are needed");

    Run large;
    large.input_mv = 40;
    large.ones = 8;
    check::count(measure("sign_plus.txt", large, Decisions::sign).ones == 8, "eight ones follow a positive input");
    large.input_mv = -40;
    large.ones = 0;
    check::count(measure("sign_minus.txt", large, Decisions::sign).ones == 0, "eight zeros follow a negative input");
    large.ones = 8;
    check::count_refusal([&] { measure("sign_against.txt", large, Decisions::sign); },
                         "eight ones at a negative input fail");
    large.input_mv = 40;
    large.ones = 7;
    check::count_refusal([&] { measure("sign_one_off.txt", large, Decisions::sign); },
                         "one slicer against a positive input fails");
    check::count_refusal([&] { measure("sign_mixed.txt", Run{}, Decisions::sign); },
                         "six of eight fail where every slicer must follow");

    Run half;
    half.last_q = 0.35;
    check::count_refusal([&] { measure("unresolved.txt", half, Decisions::both); }, "an unresolved output fails");
    half.last_q = 0.5;
    check::count_refusal([&] { measure("unresolved_high.txt", half, Decisions::both); },
                         "an output at 0.5 V fails as unresolved");

    check::count(decisions_of("both") == Decisions::both && decisions_of("sign") == Decisions::sign,
                 "decision words both and sign");
    check::count_refusal([] { decisions_of("mixed"); }, "an unknown decision word fails");
}

// ----------------------------------------------------------------------------
// bad input
// ----------------------------------------------------------------------------

TEST_CASE(kickback_refuses_bad_input)
{
    check::count_refusal([] { WaveTable::read(check::scratch("kickback") + "/none.txt"); }, "a missing file fails");
    std::string text = wave_text(Run{});
    text.replace(text.find('\n', text.size() / 2) + 1, 1, "x");
    const std::string garbled = check::scratch("kickback") + "/garbled.txt";
    check::write_file(garbled, text);
    check::count_refusal([&] { WaveTable::read(garbled); }, "a garbled number fails");

    const WaveTable table = WaveTable::read(write_wave("columns.txt", Run{}));
    KickbackSetup missing = setup();
    missing.clocks.back() = "ph4";
    check::count_refusal([&] { measure_kickback(table, missing, Decisions::both, "columns.txt"); },
                         "a missing clock column fails");
    missing = setup();
    missing.positive = "slx";
    check::count_refusal([&] { measure_kickback(table, missing, Decisions::both, "columns.txt"); },
                         "a missing input column fails");

    Run short_run;
    short_run.stop_s = 1200e-12;
    check::count_refusal([&] { measure("short.txt", short_run, Decisions::both); },
                         "waves ending inside the window fail");
    Run late_run;
    late_run.start_s = 95e-12;
    check::count_refusal([&] { measure("late.txt", late_run, Decisions::both); },
                         "waves starting after the reference fail");

    KickbackSetup fifteen = setup();
    fifteen.samples = 15;
    check::count_refusal([&] { measure_kickback(table, fifteen, Decisions::both, "columns.txt"); },
                         "sixteen instants where fifteen are expected fail");
    Run dead;
    dead.dead_clock = 2;
    check::count_refusal([&] { measure("dead.txt", dead, Decisions::both); }, "a phase that never rises fails");
    KickbackSetup empty = setup();
    empty.to_s = empty.from_s;
    check::count_refusal([&] { measure_kickback(table, empty, Decisions::both, "columns.txt"); },
                         "an empty window fails");

    const KickbackRun plus = given_run(4, -3, -1.7, 2, 6);
    const KickbackRun minus = given_run(-4, 1.2, 0.6, -0.7, 5);
    check::count_refusal([&] { kickback_level("small", minus, plus); }, "runs given in swapped roles fail");
    check::count_refusal([&] { kickback_level("small", minus, minus); }, "a plus run with a negative input fails");
    check::count_refusal([&] { kickback_level("small", plus, plus); }, "a minus run with a positive input fails");
}

// ----------------------------------------------------------------------------
// subcommand
// ----------------------------------------------------------------------------

TEST_CASE(kickback_subcommand)
{
    Run small_minus;
    small_minus.input_mv = -4;
    small_minus.kick_mv = 1.2;
    small_minus.cm_mv = -0.7;
    small_minus.ones = 5;
    Run large_plus;
    large_plus.input_mv = 40;
    large_plus.kick_mv = -1.5;
    large_plus.cm_mv = 1.0;
    large_plus.ones = 8;
    Run large_minus = large_plus;
    large_minus.input_mv = -40;
    large_minus.kick_mv = 0.6;
    large_minus.ones = 0;
    const std::string a = write_wave("cli_small_plus.txt", Run{});
    const std::string b = write_wave("cli_small_minus.txt", small_minus);
    const std::string c = write_wave("cli_large_plus.txt", large_plus);
    const std::string d = write_wave("cli_large_minus.txt", large_minus);
    const std::string runs = " --levels small,large --plus " + a + "," + c + " --minus " + b + "," + d;

    int status = 0;
    const std::string output = command(runs + " --decisions both,sign" + window_options(), &status);
    check::count(status == 0, "two levels measured: " + output);
    if (status != 0)
        return;
    check::count_near(check::figure(output, "small_plus_next_sample_mv"), -3.0 * falling(765), 0.005,
                      "aperture given in ps");
    check::count_near(check::figure(output, "large_minus_input_mv"), -40, 0.001, "large_minus_input_mv");
    check::count_near(check::figure(output, "large_plus_slicer_ones"), 8, 0, "large_plus_slicer_ones");
    check::count_near(check::figure(output, "large_kickback_mv"), 1.5, 0.005, "large_kickback_mv");
    check::count_near(check::figure(output, "kickback_mv"), 3.0, 0.005, "kickback_mv over both levels");
    check::count_near(check::figure(output, "kickback_next_sample_mv"), 3.0 * falling(765), 0.005,
                      "kickback_next_sample_mv over both levels");

    const std::string single = command(" --plus " + a + " --minus " + b + " --decisions both" + window_options(),
                                       &status);
    check::count(status == 0 && single.find("small_") == std::string::npos &&
                     std::fabs(check::figure(single, "plus_kick_mv") + 3.0) < 0.005,
                 "one level without a prefix");

    command(runs + " --decisions both,both" + window_options(), &status);
    check::count(status != 0, "both directions refused at the large level");
    command(runs + " --decisions both" + window_options(), &status);
    check::count(status != 0, "a decision list shorter than the levels fails");
    command(" --levels small,small --plus " + a + "," + a + " --minus " + b + "," + b + " --decisions both,both" +
                window_options(),
            &status);
    check::count(status != 0, "a level named twice fails");
    command(runs + " --decisions both,sign" + window_options().substr(0, window_options().find(" --vdd")), &status);
    check::count(status != 0, "a missing --vdd fails");
    command(" --plus " + b + " --minus " + a + " --decisions both" + window_options(), &status);
    check::count(status != 0, "the runs swapped between --plus and --minus fail");
}
