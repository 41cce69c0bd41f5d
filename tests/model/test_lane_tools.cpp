// ============================================================================
// test_lane_tools.cpp   known answers for the lane bench measurements
// ============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>

#include "check.hpp"
#include "cli.hpp"
#include "lane_tools.hpp"

using namespace miyori;

namespace {

constexpr double ui = 50e-12;
constexpr double period = 4 * ui;
constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

const std::vector<std::string> slicer_order = {"up0", "dn0", "up1", "dn1", "up2", "dn2", "up3", "dn3"};

bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

std::string write_file(const std::string& name, const std::string& text)
{
    const std::string path = check::scratch("lane_tools") + "/" + name;
    check::write_file(path, text);
    return path;
}

std::string trips_text(double offset_up0, double offset_dn3)
{
    std::ostringstream text;
    for (const auto& name : slicer_order) {
        const double offset = name == "up0" ? offset_up0 : name == "dn3" ? offset_dn3 : 1.0;
        text << name << " " << offset << " 3.0 " << (name[0] == 'u' ? 6.0 : 8.0) << "\n";
    }
    return text.str();
}

void set_slicers(LinkFit& fit, const std::vector<SlicerFit>& trips)
{
    std::copy(trips.begin(), trips.end(), fit.slicers.begin());
}

// columns as functions of time on a 1 ps grid
std::string wave_text(const std::vector<std::string>& names, double stop,
                      const std::function<std::vector<double>(double)>& values)
{
    std::ostringstream text;
    text << "time";
    for (const auto& name : names)
        text << " " << name;
    text << "\n";
    for (int i = 0; i * 1e-12 <= stop + 1e-18; ++i) {
        const double t = i * 1e-12;
        text << t;
        for (double value : values(t))
            text << " " << value;
        text << "\n";
    }
    return text.str();
}

WaveTable wave_file(const std::string& name, const std::vector<std::string>& names, double stop,
                    const std::function<std::vector<double>(double)>& values)
{
    return WaveTable::read(write_file(name, wave_text(names, stop, values)));
}

// clock of 10 ps ramps, crossing high / 2 at delay and half a period later
double square(double t, double cycle, double delay, double high)
{
    const double ramp = 10e-12;
    double phase = std::fmod(t - delay + ramp / 2, cycle);
    if (phase < 0)
        phase += cycle;
    if (phase < ramp)
        return high * phase / ramp;
    if (phase < cycle / 2)
        return high;
    if (phase < cycle / 2 + ramp)
        return high * (1 - (phase - cycle / 2) / ramp);
    return 0.0;
}

}  // namespace

// ----------------------------------------------------------------------------
// interpolator pins
// ----------------------------------------------------------------------------

TEST_CASE(pins_of_interpolator_codes)
{
    auto same = [](int code, int cells, bool qi, bool qq) {
        const Enables pins = enables_from_code(code);
        return pins.en16 == (1u << cells) - 1u && pins.qi == qi && pins.qq == qq;
    };
    check::count(same(0, 0, 0, 0), "code 0: no cell on cq, ck0 and ck90");
    check::count(same(5, 5, 0, 0), "code 5: five cells on cq");
    check::count(same(16, 16, 1, 0), "code 16: all cells on cq, ci from ck180");
    check::count(same(20, 12, 1, 0), "code 20: twelve cells on cq in quadrant 1");
    check::count(same(32, 0, 1, 1), "code 32: ci from ck180, cq from ck270");
    check::count(same(48, 16, 0, 1), "code 48: all cells on cq, ci from ck0");
    check::count(same(63, 1, 0, 1), "code 63: one cell on cq");

    int worst = 0;
    for (int c = 0; c < 64; ++c) {
        const Enables a = enables_from_code(c), b = enables_from_code((c + 1) % 64);
        const int changed = __builtin_popcount(a.en16 ^ b.en16) + (a.qi != b.qi) + (a.qq != b.qq);
        worst = std::max(worst, changed);
    }
    check::count(worst == 2, "a code step moves at most one enable and one select");
    check::count_refusal([] { enables_from_code(64); }, "code 64 fails");
    check::count_refusal([] { enables_from_code(-1); }, "code -1 fails");
    check::count(pin_levels(17) == "1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0\n", "levels of code 17 on one line");
}

// ----------------------------------------------------------------------------
// clock path shift
// ----------------------------------------------------------------------------

TEST_CASE(clock_path_shift_against_the_phase_curve)
{
    // phase curve 40 + 3.125 c; the lane adds 7 ps to every phase
    std::string curve;
    for (int c = 0; c < 64; ++c)
        curve += std::to_string(c) + " " + std::to_string(40 + 3.125 * c) + "\n";
    const auto delay = read_phase_curve(write_file("curve.txt", curve));
    const double edge = 112.5e-12;
    const WaveTable table = wave_file("phases.txt", {"ph0", "ph1", "ph2", "ph3"}, 2000e-12, [&](double t) {
        std::vector<double> values;
        for (int k = 0; k < 4; ++k)
            values.push_back(square(t, period, edge + (47 + 50 * k) * 1e-12, 0.7));
        return values;
    });
    const ClockShift shift = clock_shift(table, delay, {0, 16, 32, 48}, 0.7, edge, 600e-12);
    check::count(near(shift.mean_ps, 7, 0.3), "clock path shift of 7 ps");
    check::count(near(shift.spread_ps, 0, 0.3), "no spread between phases");
    check::count(near(shift.delay_ps[2], 147, 0.3), "ph2 sits 147 ps after ck0");
    const ClockShift late = clock_shift(table, delay, {1, 17, 33, 49}, 0.7, edge, 600e-12);
    check::count(near(late.mean_ps, 7 - 3.125, 0.3), "a code later in the curve lowers the shift");

    // a phase beyond one period wraps
    std::string wrapped;
    for (int c = 0; c < 64; ++c)
        wrapped += std::to_string(c) + " " + std::to_string(240 + 3.125 * c) + "\n";
    const ClockShift folded = clock_shift(table, read_phase_curve(write_file("curve_wrapped.txt", wrapped)),
                                          {0, 16, 32, 48}, 0.7, edge, 600e-12);
    check::count(near(folded.mean_ps, 7, 0.3), "a curve written one period late gives the same shift");
    check::count_refusal([&] { clock_shift(table, delay, {0, 16, 32, 48}, 0.7, edge, 1990e-12); },
                         "too few edges fail");
    check::count_refusal([] { read_phase_curve(write_file("short.txt", "0 20\n1 23\n")); },
                         "short phase curve fails");
    check::count_refusal([] { read_phase_curve(write_file("garbled_curve.txt", "0 20 x\n")); },
                         "garbled phase curve fails");
}

// ----------------------------------------------------------------------------
// fit file
// ----------------------------------------------------------------------------

TEST_CASE(fit_file_written_and_read_back)
{
    // pulse: baseline 10 mV, a 40 mV triangle peaking 600 ps after launch at 1 ns
    const WaveTable table = wave_file("pulse.txt", {"vsl"}, 2500e-12, [](double t) {
        const double age = t - 1000e-12;
        const double bump = std::max(0.0, 1 - std::fabs(age - 600e-12) / 50e-12);
        return std::vector<double>{0.010 + 0.040 * bump};
    });
    const auto samples = pulse_samples(table, "vsl", 1000e-12, 10.0);
    check::count(samples.size() == 1501, "pulse samples from launch to the end, 1 ps apart");
    check::count(near(samples[600], 40, 1e-6) && near(samples[0], 0, 1e-6),
                 "pulse peak 40 mV at 600 ps, baseline removed");
    check::count_refusal([&] { pulse_samples(table, "vsl", 3000e-12, 10.0); }, "launch after the run fails");

    LinkFit fit{};
    fit.corner = "tt";
    fit.ui_ps = 50;
    fit.period_ps = 200;
    fit.pulse_step_ps = 1;
    fit.clock_to_bit_ps = 62.5;
    fit.pulse_mv = samples;
    for (int c = 0; c < 64; ++c)
        fit.phase_ps[c] = 40 + 3.125 * c;
    set_slicers(fit, read_trips(write_file("trips.txt", trips_text(2.0, -4.0))));
    fit.noise_mv_rms = 0.8;
    fit.slicer_noise_mv_rms = 1.1;
    fit.h0_mv = 40;
    fit.h1_mv = -4;
    fit.integration_ps = 3.6;
    fit.clock_jitter_ps = 0.25;
    const std::string path = check::scratch("lane_tools") + "/fit.txt";
    {
        std::ofstream out(path);
        write_fit(out, fit);
    }
    const LinkFit back = LinkFit::read(path);
    check::count(near(back.clock_to_bit_ps, 62.5, 1e-9), "fit keeps clock_to_bit_ps");
    check::count(near(back.phase_ps[63], 40 + 3.125 * 63, 1e-3), "fit keeps the phase curve");
    check::count(back.slicers[7].name == "dn3" && near(back.slicers[7].offset_mv, -4, 1e-9), "fit keeps slicer order");
    check::count(check::read_file(path).find("slicer_noise_mv_rms 1.1000") != std::string::npos,
                 "fit holds the slicer noise");
    check::count(near(back.integration_ps, 3.6, 1e-9), "fit keeps the integration window");
    check::count(near(back.clock_jitter_ps, 0.25, 1e-9), "fit keeps the receiver clock jitter");
    check::count(check::read_file(path).find("integration_ps 3.600\nclock_jitter_ps 0.250\n") != std::string::npos,
                 "the clock jitter follows the integration window, to three places");

    // gain codes written after the pulse and read back
    LinkFit coded = fit;
    coded.gain_reference = 3;
    for (int code = 0; code < 8; ++code)
        for (double sample : samples)
            coded.gain_pulse_mv[std::size_t(code)].push_back(sample * (0.5 + 0.25 * code) / 1.25);
    coded.pulse_mv = coded.gain_pulse_mv[3];
    const std::string coded_path = check::scratch("lane_tools") + "/fit_codes.txt";
    {
        std::ofstream out(coded_path);
        write_fit(out, coded);
    }
    const LinkFit coded_back = LinkFit::read(coded_path);
    check::count(coded_back.gain_reference == 3 && coded_back.has_gain_codes(), "fit keeps gain_reference 3");
    check::count(near(coded_back.at_gain_code(7).h0_mv, 40 * 2.25 / 1.25, 1e-3) &&
                     near(coded_back.at_gain_code(0).h0_mv, 40 * 0.5 / 1.25, 1e-3),
                 "codes 7 and 0 read back at 72 and 16 mV");
    check::count(check::read_file(coded_path).find("\ngain_reference 3\npulse_code 0 ") != std::string::npos,
                 "gain lines follow the pulse");
    check::count(check::read_file(path).find("pulse_code") == std::string::npos, "no gain lines without codes");
    LinkFit unequal = coded;
    unequal.gain_pulse_mv[6].pop_back();
    check::count_refusal([&] { std::ostringstream out; write_fit(out, unequal); }, "a short code's pulse is not written");
    LinkFit other = coded;
    other.pulse_mv = coded.gain_pulse_mv[4];
    check::count_refusal([&] { std::ostringstream out; write_fit(out, other); },
                         "a pulse other than the reference code's is not written");

    // the file cut before a record, which drops it and what follows
    auto cut_before = [&](const std::string& record) {
        std::string text = check::read_file(path);
        text.erase(text.find(record));
        LinkFit::parse(text, "fit cut before " + record);
    };
    check::count_refusal([&] { cut_before("clock_jitter_ps"); }, "a fit without its clock jitter fails");
    check::count_refusal([&] { cut_before("integration_ps"); }, "a fit without its integration window fails");

    // a fit carrying a flat h1 change, or lacking a slicer, has no file form
    LinkFit changed = fit;
    changed.h1_change = {625, 675, 3};
    auto write = [](const LinkFit& written) {
        std::ostringstream out;
        write_fit(out, written);
    };
    check::count_refusal([&] { write(changed); }, "a fit with a flat h1 change is not written");

    fit.slicers[7] = SlicerFit{};
    check::count_refusal([&] { write(fit); }, "a fit lacking a slicer fails");
    check::count_refusal([] { read_trips(write_file("trips_short.txt", "up0 1.0 3.0\n")); }, "garbled trip file fails");
    std::string swapped = trips_text(0, 0);
    std::swap(swapped[0], swapped[1]);
    check::count_refusal([&] { read_trips(write_file("trips_order.txt", swapped)); }, "a misnamed slicer fails");
    check::count_refusal([] { LinkFit::read(write_file("fit_empty.txt", "corner tt\n")); },
                         "a fit without phases fails");
}

// ----------------------------------------------------------------------------
// pulse as half the difference of two runs
TEST_CASE(fit_command_takes_the_receiver_clock_jitter)
{
    // a 40 mV triangle 600 ps after a launch at 1 ns, on a 10 mV baseline
    const std::string wave = write_file("fit_pulse.txt", wave_text({"vsl"}, 2500e-12, [](double t) {
        return std::vector<double>{0.010 + 0.040 * std::max(0.0, 1 - std::fabs(t - 1600e-12) / 50e-12)};
    }));
    std::string curve;
    for (int c = 0; c < 64; ++c)
        curve += std::to_string(c) + " " + std::to_string(40 + 3.125 * c) + "\n";
    const std::string folder = check::scratch("lane_tools");
    const std::string common = check::binary() + " fit --corner tt --pulse-wave " + wave +
                               " --column vsl --pulse-launch-s 1e-9 --baseline-mv 10 --phase " +
                               write_file("fit_curve.txt", curve) + " --shift-ps 0 --trips " +
                               write_file("fit_trips.txt", trips_text(2.0, -4.0)) +
                               " --clock-to-bit-ps 62.5 --noise-mv 0.8 --slicer-noise-mv 1.1 --h0-mv 40 --h1-mv -4"
                               " --integration-ps 3.6 --out " + folder + "/command.fit";

    std::string output;
    check::count(check::run(common + " --clock-jitter-ps 0.4", &output) == 0, "fit runs: " + output);
    const std::string text = check::read_file(folder + "/command.fit");
    check::count(text.find("integration_ps 3.600\nclock_jitter_ps 0.400\n") != std::string::npos,
                 "clock_jitter_ps 0.400 after integration_ps");
    check::count(near(LinkFit::read(folder + "/command.fit").clock_jitter_ps, 0.4, 1e-12), "the fit reads it back");
    check::count(check::run(common + " --clock-jitter-ps 0", &output) == 0, "no receiver jitter is a value");

    for (const std::string option :
         {"", " --clock-jitter-ps", " --clock-jitter-ps -0.1", " --clock-jitter-ps 0.4ps", " --clock-jitter-ps nan"}) {
        std::remove((folder + "/command.fit").c_str());
        check::count(check::run(common + option, &output) != 0, "refused: fit" + option);
        check::count(!std::ifstream(folder + "/command.fit"), "no fit written: fit" + option);
    }
}

// ----------------------------------------------------------------------------

TEST_CASE(gain_code_pulses_from_the_front_end_runs)
{
    // lane pulse: a 40 mV triangle 600 ps after its launch; front-end runs
    // launched at 1230 ps with a 5 mV baseline and 10 (k + 1) mV triangles
    // 600 ps later, and a code-independent 7 mV bump 300 ps after the launch
    const std::vector<double> lane = [] {
        std::vector<double> pulse;
        for (int i = 0; i <= 1500; ++i)
            pulse.push_back(40 * std::max(0.0, 1 - std::fabs(i - 600) / 50.0));
        return pulse;
    }();
    const double launch = 1230e-12;
    auto front_end = [&](int code, double stop, double start = 0) {
        const std::string name = "gain_" + std::to_string(code) + "_" + std::to_string(int(stop * 1e12)) + "_" +
                                 std::to_string(int(start * 1e12)) + ".txt";
        std::string text = wave_text({"out"}, stop, [&](double t) {
            const double age = t - launch;
            return std::vector<double>{0.005 + 0.010 * (code + 1) * std::max(0.0, 1 - std::fabs(age - 600e-12) / 50e-12) +
                                       0.007 * std::max(0.0, 1 - std::fabs(age - 300e-12) / 80e-12)};
        });
        if (start > 0) {
            std::istringstream in(text);
            std::ostringstream kept;
            for (std::string line; std::getline(in, line);)
                if (line.rfind("time", 0) == 0 || std::stod(line.substr(0, line.find(' '))) >= start - 1e-18)
                    kept << line << "\n";
            text = kept.str();
        }
        return write_file(name, text);
    };
    std::vector<WaveTable> runs;
    std::vector<std::string> paths;
    for (int code = 0; code < 8; ++code) {
        paths.push_back(front_end(code, 3000e-12));
        runs.push_back(WaveTable::read(paths.back()));
    }

    const auto pulses = gain_code_pulses(lane, runs, "out", launch, 3);
    for (int code = 0; code < 8; ++code) {
        const auto& pulse = pulses[std::size_t(code)];
        const std::string name = "code " + std::to_string(code);
        check::count(pulse.size() == lane.size(), name + " on the lane pulse's grid");
        check::count(near(pulse[600], 40 + 10 * (code - 3), 1e-6), name + " peak 40 + 10 (k - 3) mV at 600 ps");
        check::count(near(pulse[300], 0, 1e-6) && near(pulse[0], 0, 1e-6) && near(pulse[1500], 0, 1e-6),
                     name + " what every code shares cancels");
        check::count(std::max_element(pulse.begin(), pulse.end()) - pulse.begin() == 600 || code == 0,
                     name + " peak at the lane's 600 ps");
    }
    check::count(pulses[3] == lane, "the reference code is the lane pulse");

    // a launch one UI late on the front end moves the change by one UI
    const auto late = gain_code_pulses(lane, runs, "out", launch + 50e-12, 3);
    check::count(near(late[7][550], 40 * 0 + 40, 1e-6) && near(late[7][600], 40, 1e-6),
                 "a late launch puts the change one UI early");

    // reference 5: code 5's run is the lane's, so code 3 is 20 mV lower
    check::count(near(gain_code_pulses(lane, runs, "out", launch, 5)[3][600], 20, 1e-6), "reference 5");

    // refusals
    std::vector<WaveTable> seven(runs.begin(), runs.begin() + 7);
    check::count_refusal([&] { gain_code_pulses(lane, seven, "out", launch, 3); }, "seven runs fail");
    std::vector<WaveTable> shorter = runs;
    shorter[6] = WaveTable::read(front_end(6, 2900e-12));
    check::count_refusal([&] { gain_code_pulses(lane, shorter, "out", launch, 3); }, "a run that stops early fails");
    std::vector<WaveTable> later = runs;
    later[2] = WaveTable::read(front_end(2, 3000e-12, 100e-12));
    check::count_refusal([&] { gain_code_pulses(lane, later, "out", launch, 3); }, "a run that starts late fails");
    check::count_refusal([&] { gain_code_pulses(lane, runs, "out", 1600e-12, 3); },
                         "a launch without the lane pulse's length after it fails");
    check::count_refusal([&] { gain_code_pulses(lane, runs, "out", 400e-12, 3); },
                         "a launch without ten UI before it fails");
    check::count_refusal([&] { gain_code_pulses(lane, runs, "vsl", launch, 3); }, "a missing column fails");
    check::count_refusal([&] { gain_code_pulses(lane, runs, "out", launch, 8); }, "reference 8 fails");

    // through miyori fit
    const std::string wave = write_file("gain_lane.txt", wave_text({"vsl"}, 2500e-12, [](double t) {
        return std::vector<double>{0.040 * std::max(0.0, 1 - std::fabs(t - 1600e-12) / 50e-12)};
    }));
    std::string curve;
    for (int c = 0; c < 64; ++c)
        curve += std::to_string(c) + " " + std::to_string(40 + 3.125 * c) + "\n";
    const std::string folder = check::scratch("lane_tools");
    auto list = [](const std::vector<std::string>& items) {
        std::string joined;
        for (const auto& item : items)
            joined += (joined.empty() ? "" : ",") + item;
        return joined;
    };
    const std::string common = check::binary() + " fit --corner tt --pulse-wave " + wave +
                               " --column vsl --pulse-launch-s 1e-9 --baseline-mv 0 --phase " +
                               write_file("gain_curve.txt", curve) + " --shift-ps 0 --trips " +
                               write_file("gain_trips.txt", trips_text(2.0, -4.0)) +
                               " --clock-to-bit-ps 62.5 --noise-mv 0.8 --slicer-noise-mv 1.1 --h0-mv 40 --h1-mv 0"
                               " --integration-ps 3.6 --clock-jitter-ps 0.3 --out " + folder + "/gain.fit";
    const std::string options = " --gain-waves " + list(paths) + " --gain-column out --gain-launch-s 1.23e-9";
    std::string output;
    check::count(check::run(common + options + " --gain-reference 3", &output) == 0, "fit with gain codes: " + output);
    const LinkFit fit = LinkFit::read(folder + "/gain.fit");
    check::count(fit.gain_reference == 3 && near(fit.at_gain_code(6).h0_mv, 70, 1e-3), "code 6 of the fit at 70 mV");
    check::count(output.find("gain_code6_h0_mv = 70.000\n") != std::string::npos &&
                     output.find("gain_code0_h0_mv = 10.000\n") != std::string::npos,
                 "the fit prints h0 at each code");

    std::vector<std::string> missing = paths, garbled = paths;
    missing[4] = folder + "/no_such_wave.txt";
    garbled[4] = write_file("gain_garbled.txt", "time out\n0 0.005\n1e-12 x\n");
    for (const std::string& bad :
         {options, options + " --gain-reference 9",
          " --gain-waves " + list(missing) + " --gain-column out --gain-launch-s 1.23e-9 --gain-reference 3",
          " --gain-waves " + list(garbled) + " --gain-column out --gain-launch-s 1.23e-9 --gain-reference 3",
          " --gain-waves " + list({paths.begin(), paths.begin() + 7}) +
              " --gain-column out --gain-launch-s 1.23e-9 --gain-reference 3"}) {
        std::remove((folder + "/gain.fit").c_str());
        check::count(check::run(common + bad, &output) != 0, "refused: fit" + bad.substr(0, 60));
        check::count(!std::ifstream(folder + "/gain.fit"), "no fit written: fit" + bad.substr(0, 60));
    }
}

TEST_CASE(half_difference_cancels_what_both_runs_share)
{
    // pulse s(t) under a clock ripple k(t); the opposite run flips s only, on another grid
    auto pulse = [](double t) { return 0.040 * std::exp(-std::pow((t - 600e-12) / 40e-12, 2)); };
    auto ripple = [](double t) { return 0.003 * std::sin(2 * pi * t / 200e-12); };
    const WaveTable plus = wave_file("diff_plus.txt", {"vsl"}, 1200e-12, [&](double t) {
        return std::vector<double>{0.5 + pulse(t) + ripple(t)};
    });
    std::ostringstream shifted;
    shifted << "time vsl\n";
    for (int i = 0; i <= 2401; ++i) {
        const double t = i * 0.5e-12;
        shifted << t << " " << 0.5 - pulse(t) + ripple(t) << "\n";
    }
    const WaveTable minus = WaveTable::read(write_file("diff_minus.txt", shifted.str()));

    const auto half = half_difference(plus, minus, "vsl");
    check::count(half.size() == plus.time().size(), "difference on the first run's time points");
    check::count(near(half[600], 0.040, 1e-5), "difference gives the pulse at its peak, not twice it");
    double worst = 0;
    for (std::size_t i = 0; i < half.size(); ++i)
        worst = std::max(worst, std::fabs(half[i] - pulse(plus.time()[i])));
    check::count(worst < 2e-5, "ripple common to both runs cancels");
    const auto swapped = half_difference(minus, plus, "vsl");
    check::count(near(swapped[1200], -0.040, 1e-5), "runs in the other order give the pulse negated");

    const WaveTable short_minus = WaveTable::read(write_file("diff_short.txt", "time vsl\n0 0.5\n500e-12 0.5\n"));
    check::count_refusal([&] { half_difference(plus, short_minus, "vsl"); },
                         "opposite run shorter than the first fails");
    check::count_refusal([&] { half_difference(plus, minus, "vsn"); }, "missing column fails");
    check::count_refusal([] { WaveTable::read(write_file("diff_garbled.txt", "time vsl\n0 0.5\n1e-12 x\n")); },
                         "garbled opposite run fails");
}

// ----------------------------------------------------------------------------
// superposition
// ----------------------------------------------------------------------------

TEST_CASE(superposition_of_the_pulse_on_a_prbs_run)
{
    // a linear channel: the PRBS run is the exact sum, then one bit is compressed by 3 mV
    auto pulse_shape = [](double age) { return age < 0 ? 0.0 : 0.030 * std::exp(-age / 60e-12) * (age / 60e-12); };
    const WaveTable pulse = wave_file("sup_pulse.txt", {"out"}, 1200e-12, [&](double t) {
        return std::vector<double>{0.2 + pulse_shape(t - 400e-12)};
    });
    SentBits bits;
    const int pattern[] = {1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0};
    for (int m = 0; m < 12; ++m) {
        bits.values.push_back(pattern[m]);
        bits.centres.push_back(600e-12 + m * ui + ui / 2);
    }
    auto exact = [&](double t) {
        double sum = 0.25;
        for (int m = 0; m < 12; ++m)
            sum += (pattern[m] ? 1 : -1) * pulse_shape(t - 600e-12 - m * ui);
        return sum;
    };
    const WaveTable linear = wave_file("sup_linear.txt", {"out"}, 1600e-12, [&](double t) {
        return std::vector<double>{exact(t)};
    });
    const Superposition clean =
        superpose(pulse.time(), pulse.column("out"), 400e-12, linear.time(), linear.column("out"), bits, 600e-12);
    check::count(clean.error_max_mv < 0.05, "a linear run superposes within 0.05 mV");

    const WaveTable bent = wave_file("sup_bent.txt", {"out"}, 1600e-12, [&](double t) {
        return std::vector<double>{exact(t) - (std::fabs(t - 1000e-12) < 1e-13 ? 0.003 : 0.0)};
    });
    const Superposition compressed =
        superpose(pulse.time(), pulse.column("out"), 400e-12, bent.time(), bent.column("out"), bits, 600e-12);
    check::count(near(compressed.error_max_mv, 3, 0.05), "a 3 mV compression reads 3 mV");
    check::count_refusal(
        [&] {
            superpose(pulse.time(), pulse.column("out"), 400e-12, linear.time(), linear.column("out"), bits,
                      1590e-12);
        },
        "too short a window fails");
    check::count_refusal([] { read_sent_bits(write_file("bits_garbled.txt", "0 2 1e-9\n1 1 2e-9\n")); },
                         "a bit of 2 fails");
}

// ----------------------------------------------------------------------------
// noise
// ----------------------------------------------------------------------------

TEST_CASE(noise_through_the_integration_window)
{
    // flat 10 nV/sqrt(Hz) over 1 to 26 GHz: 10n * sqrt(25e9) = 1.58 mV
    std::vector<double> f, d;
    for (int i = 0; i <= 100; ++i) {
        f.push_back(1e8 * std::pow(10.0, 3.0 * i / 100));
        d.push_back(f.back() < 26e9 ? 10e-9 : 0.0);
    }
    check::count(near(integrate_noise(f, d, 1e9, 26e9, 0), 1.581e-3, 0.03e-3), "flat density integrates to 1.58 mV");
    check::count(near(integrate_noise(f, d, 1e9, 6e9, 0), 0.707e-3, 0.01e-3), "a fifth of the band gives 0.71 mV");
    check::count_refusal([&] { integrate_noise(f, d, 1e7, 26e9, 0); }, "a band beyond the run fails");

    // flat 10 nV/sqrt(Hz) to 10 THz through a 5 ps window: noise bandwidth 1 / 2T = 100 GHz
    std::vector<double> wide_f, wide_d;
    for (int i = 0; i <= 400; ++i) {
        wide_f.push_back(1e6 * std::pow(10.0, 7.0 * i / 400));
        wide_d.push_back(10e-9);
    }
    check::count(near(integrate_noise(wide_f, wide_d, 1e6, 1e13, 5e-12), 10e-9 * std::sqrt(100e9), 0.05e-3),
                 "a 5 ps window passes 100 GHz of noise");
    check::count(near(integrate_noise(wide_f, wide_d, 1e6, 1e13, 10e-12), 10e-9 * std::sqrt(50e9), 0.05e-3),
                 "a 10 ps window passes 50 GHz");
    check::count_refusal([&] { integrate_noise(wide_f, wide_d, 1e6, 1e13, -1e-12); }, "a negative window fails");
}

TEST_CASE(slicer_noise_from_its_integration_phase)
{
    // 1 fF, gain 4, 27 C: reset 2kT/C/16, thermal 6kT/(4 C)
    const SlicerNoise noise = slicer_noise(1e-15, 4, 26.85, 1.0, 0.5);
    const double kt = boltzmann * 300;
    check::count(near(noise.reset_mv, 1e3 * std::sqrt(2 * kt / 1e-15 / 16), 1e-6), "reset noise 2kT/C over A squared");
    check::count(near(noise.thermal_mv, 1e3 * std::sqrt(6 * kt / 4e-15), 1e-6), "thermal noise of both pairs");
    const SlicerNoise doubled = slicer_noise(1e-15, 8, 26.85, 1.0, 0.5);
    check::count(doubled.sigma_mv < noise.sigma_mv / 1.4, "twice the gain lowers the noise by more than 1.4");
    check::count_refusal([] { slicer_noise(0, 4, 27, 1, 0.5); }, "zero capacitance fails");

    // nodes fall at 20 mV/ps from the clock edge at 100 ps, split by gain 3
    // times the input up to 110 ps, then converge, and the latch splits them
    // 5 times the input from 125 ps; 40 uA into 2 x 1 fF
    auto run = [](double sign) {
        return [=](double t) {
            const double age = std::max(0.0, t - 100e-12);
            const double common = 0.7 - std::min(0.5, 2e10 * age);
            double split = 3 * sign * 2e-3 * (age < 10e-12 ? age / 10e-12 : std::max(0.0, 1 - (age - 10e-12) / 10e-12));
            if (age > 25e-12)
                split = 5 * sign * 2e-3 * std::min(1.0, (age - 25e-12) / 5e-12);
            const double clock = std::min(0.7, std::max(0.0, (t - 90e-12) * 0.7 / 20e-12));
            const double current = (age > 0 && age < 25e-12) ? 40e-6 : 0.0;
            return std::vector<double>{clock, common - split / 2, common + split / 2, current};
        };
    };
    const WaveTable plus = wave_file("int_plus.txt", {"clk", "dp", "dn", "isl"}, 200e-12, run(1));
    const WaveTable minus = wave_file("int_minus.txt", {"clk", "dp", "dn", "isl"}, 200e-12, run(-1));
    const Integration integration = integration_of(plus, minus, 2e-3, 0.7);
    check::count(near(integration.gain, 3, 0.01), "integration gain 3");
    check::count(near(integration.time_s, 10e-12, 0.6e-12), "integration ends 10 ps after the clock");
    check::count(near(integration.drop_v, 0.2, 0.01), "common mode falls 0.2 V by then");
    check::count(near(integration.cap_f, 1e-15, 0.1e-15), "node capacitance 1 fF");
    const Integration swapped = integration_of(minus, plus, 2e-3, 0.7);
    check::count(near(swapped.gain, 3, 0.01), "the gain is the same with the runs swapped");
    const WaveTable flat = wave_file("int_flat.txt", {"clk", "dp", "dn", "isl"}, 80e-12, [](double) {
        return std::vector<double>{0.0, 0.7, 0.7, 0.0};
    });
    check::count_refusal([&] { integration_of(flat, flat, 2e-3, 0.7); }, "a run without a clock edge fails");
}

// ----------------------------------------------------------------------------
// threshold reach
// ----------------------------------------------------------------------------

TEST_CASE(threshold_reach_of_the_eight_slicers)
{
    // |offset| + |h1| + H/2 with 3 mV steps, spare 93 mV less the reach
    const auto first = read_trips(write_file("reach_a.txt", trips_text(20.0, -5.0)));
    const Reach a = reach_of(first, -4, 50);
    check::count(near(a.max_mv, 49, 1e-9) && a.worst == "up0", "worst reach 49 mV at up0");
    check::count(near(a.spare_mv, 44, 1e-9) && a.tightest == "up0", "least spare 44 mV at up0");
    const auto second = read_trips(write_file("reach_b.txt", trips_text(5.0, -20.0)));
    const Reach b = reach_of(second, 4, 50);
    check::count(near(b.max_mv, 49, 1e-9) && b.worst == "dn3", "worst reach found last in the list");
    check::count_refusal([&] { reach_of(first, 4, 0); }, "a closed eye fails the reach");
}

TEST_CASE(threshold_reach_over_the_seeded_slicers)
{
    // the lane's worst is 21 mV of offset; a seed with -38.7 mV must set the
    // reach, 38.7 + 4 + 25 = 67.7 mV, and its spare 93 - 67.7, wherever it sits
    const auto lane = read_trips(write_file("reach_lane.txt", trips_text(21.0, -5.0)));
    const std::string late = "slicer 0 code 30 before_mv 5.1 after_mv 0.4\nslicer 1 code 19 before_mv -38.7 after_mv -1.2\n";
    const std::string early = "slicer 0 code 19 before_mv -38.7 after_mv -1.2\nslicer 1 code 30 before_mv 5.1 after_mv 0.4\n";
    for (const auto& text : {late, early}) {
        auto slicers = lane;
        const auto seeds = read_seed_offsets(write_file("seeds.txt", text), 3.0);
        check::count(seeds.size() == 2 && near(seeds[0].step_mv, 3.0, 1e-12), "two seeded slicers at 3 mV a step");
        slicers.insert(slicers.end(), seeds.begin(), seeds.end());
        const Reach reach = reach_of(slicers, -4, 50);
        const std::string where = text == late ? "seed1" : "seed0";
        check::count(near(reach.max_mv, 67.7, 1e-9) && reach.worst == where, "the seeded slicer sets the reach");
        check::count(near(reach.spare_mv, 93 - 67.7, 1e-9) && reach.tightest == where, "and the least spare");
    }
    const auto alone = read_seed_offsets(write_file("seeds_alone.txt", "slicer 0 before_mv 5.1\nslicer 1 before_mv -38.7\n"), 3);
    check::count(alone.size() == 2 && near(alone[1].offset_mv, -38.7, 1e-12) && alone[1].name == "seed1",
                 "offsets before trim alone are read");
    check::count_refusal([&] { read_seed_offsets(write_file("seeds_short.txt", "slicer 0 code 30 before_mv 5.1\n"), 3); },
                         "a short line fails");
    check::count_refusal([&] { read_seed_offsets(write_file("seeds_after.txt", "slicer 0 after_mv 5.1\n"), 3); },
                         "an offset after trim alone fails");
    check::count_refusal([&] { read_seed_offsets(write_file("seeds_text.txt", "slicer 0 code 30 before_mv x after_mv 0.4\n"), 3); },
                         "a word for a number fails");
    check::count_refusal([&] { read_seed_offsets(write_file("seeds_empty.txt", "# none\n"), 3); }, "an empty list fails");
    check::count_refusal([&] { read_seed_offsets(write_file("seeds_step.txt", late), 0); }, "a zero step fails");
    check::count_refusal([&] { read_seed_offsets("no_such_seeds.txt", 3); }, "a missing file fails");
}

TEST_CASE(dac_step_extremes_of_the_eight_slicers)
{
    // unequal steps in both orders, the smallest and largest found wherever they sit
    auto slicers = read_trips(write_file("steps.txt", trips_text(1.0, 1.0)));
    slicers.front().step_mv = 2.5;
    slicers.back().step_mv = 3.5;
    const Reach rising = reach_of(slicers, 0, 50);
    check::count(near(rising.step_min_mv, 2.5, 1e-12) && near(rising.step_max_mv, 3.5, 1e-12),
                 "step extremes 2.5 and 3.5 mV, smallest first");
    std::swap(slicers.front().step_mv, slicers.back().step_mv);
    const Reach falling = reach_of(slicers, 0, 50);
    check::count(near(falling.step_min_mv, 2.5, 1e-12) && near(falling.step_max_mv, 3.5, 1e-12),
                 "step extremes 2.5 and 3.5 mV, largest first");
    slicers[3].step_mv = 0;
    check::count_refusal([&] { reach_of(slicers, 0, 50); }, "a zero DAC step fails");
}

// ----------------------------------------------------------------------------
// model against transistors
// ----------------------------------------------------------------------------

TEST_CASE(model_agreement_with_the_transistor_eye)
{
    // opening: a 40 mV tent over +-12 ps around the centre
    std::string dump = "# eye traces\n0 1\n\n# opening against sampling delay: delay from the eye centre (ps), opening (mV)\n";
    for (int i = -50; i <= 49; ++i) {
        const double d = i * 0.5;
        dump += std::to_string(d) + " " + std::to_string(40 * (1 - std::fabs(d) / 12)) + "\n";
    }
    const OpeningCurve opening = read_opening(write_file("dump.txt", dump));
    const EyeWalls walls = walls_of(opening);
    check::count(near(walls.left_ps, -12, 1e-6) && near(walls.right_ps, 12, 1e-6), "walls at -12 and +12 ps");

    // phase 3.125 ps a code from 0, clock_to_bit 10 ps, apertures 6 (up) and
    // 8 (dn), so 7 ps each phase. Code 8 samples at 10 + 25 + 7 = 42 ps.
    LinkFit fit{};
    fit.clock_to_bit_ps = 10;
    for (int c = 0; c < 64; ++c)
        fit.phase_ps[c] = 3.125 * c;
    set_slicers(fit, read_trips(write_file("agree_trips.txt", trips_text(0, 0))));
    const Figures eye = {{"eye_height_mv", 40}, {"eye_width_ui", 0.48}, {"eye_delay_s", 17e-12}};
    Figures model = {{"eye_height_mv", 44},  {"eye_width_ui", 0.36}, {"scan_centre_mv", 38},
                     {"scan_left_code", 4},  {"scan_right_code", 12}, {"pi_code0", 8},
                     {"pi_code1", 24},       {"pi_code2", 40},       {"pi_code3", 56}};
    const Agreement a = agree(model, eye, opening, fit);
    check::count(near(a.height_error_pct, 10, 1e-9), "height error 10 %");
    check::count(near(a.width_error_pct, 25, 1e-9), "width error 25 %");
    check::count(near(a.phase_offset_ps, 0, 1e-9), "code 8 sits on the eye centre at 42 ps");
    // left: code 4 at -12.5 ps against the wall at -12, 0.5 of 24 ps
    check::count(near(a.scan_left_ps, -12.5, 1e-9) && near(a.scan_left_pct, 100 * 0.5 / 24, 1e-9), "left wall error");
    check::count(near(a.scan_centre_pct, 5, 1e-9), "scan centre error 5 %");
    check::count(near(a.scan_error_pct, 5, 1e-9), "worst of three is the centre");

    model["scan_right_code"] = 14;
    check::count(near(agree(model, eye, opening, fit).scan_error_pct, 100 * 6.75 / 24, 1e-9),
                 "a late right wall becomes the worst");
    model["scan_right_code"] = 12;
    model["scan_left_code"] = 1;
    check::count(near(agree(model, eye, opening, fit).scan_error_pct, 100 * 9.875 / 24, 1e-9),
                 "an early left wall becomes the worst");
    model["scan_left_code"] = 4;
    model["pi_code0"] = 10;
    const Agreement late = agree(model, eye, opening, fit);
    check::count(near(late.phase_offset_ps, 6.25 / 4, 1e-9) && near(late.phase_offset_max_ps, 6.25, 1e-9),
                 "one phase two codes late moves the mean by a quarter");

    model.erase("scan_centre_mv");
    check::count_refusal([&] { agree(model, eye, opening, fit); }, "a missing model figure fails");
    model["scan_centre_mv"] = 38;
    model["scan_left_code"] = 64;
    check::count_refusal([&] { agree(model, eye, opening, fit); }, "a scan code of 64 fails");
    std::string open_dump = "# opening\n";
    for (int i = -20; i <= 20; ++i)
        open_dump += std::to_string(i) + " 10\n";
    check::count_refusal([&] { walls_of(read_opening(write_file("open.txt", open_dump))); },
                         "an eye without walls fails");
    check::count_refusal([] { read_opening(write_file("no_opening.txt", "# eye traces\n1 2\n")); },
                         "a dump without an opening curve fails");
    check::count_refusal([] { read_figures(write_file("garbled_log.txt", "eye_height_mv = abc\n")); },
                         "a garbled figure fails");
}

// ----------------------------------------------------------------------------
// launch and edge timing
// ----------------------------------------------------------------------------

TEST_CASE(data_launch_after_clk_word_falls)
{
    // bits change 300 to 450 ps after each clk_word fall
    std::vector<std::string> names = {"clk_word"};
    for (int b = 0; b < 16; ++b)
        names.push_back("data" + std::to_string(b));
    const WaveTable table = wave_file("launch.txt", names, 3200e-12, [](double t) {
        std::vector<double> values = {std::fmod(t, 800e-12) < 400e-12 ? 0.7 : 0.0};
        for (int b = 0; b < 16; ++b) {
            const double delay = b == 1 ? 300e-12 : b == 2 ? 450e-12 : b == 9 ? 320e-12 : 400e-12;
            const int word = static_cast<int>(std::floor((t - 400e-12 - delay) / 800e-12));
            values.push_back(((word + b + 16) % 2) ? 0.7 : 0.0);
        }
        return values;
    });
    const Launch launch = launch_delays(table, 0.7, 0);
    check::count(near(launch.min_s, 300e-12, 2e-12), "launch delay min is 300 ps");
    check::count(near(launch.max_s, 450e-12, 2e-12), "launch delay max is 450 ps");
    check::count_refusal([] { WaveTable::read(write_file("garbled.txt", "time clk_word\n0 x\n")); },
                         "garbled wave fails");
    check::count_refusal([] { WaveTable::read(write_file("empty.txt", "")); }, "empty wave fails");
}

TEST_CASE(edges_of_two_runs_of_one_deck)
{
    // clocks 0.3 ps apart; the second run's clk_word has one period 0.8 ps short
    auto run = [](double skew, double word_jump) {
        return [=](double t) {
            std::vector<double> values;
            for (int k = 0; k < 2; ++k)
                values.push_back(square(t, period, (30 + 50 * k) * 1e-12 + skew, 0.7));
            values.push_back(square(t, 800e-12, 100e-12 + (t > 1300e-12 ? word_jump : 0.0), 0.7));
            return values;
        };
    };
    const std::vector<std::string> names = {"ph0", "ph1", "clk_word"};
    const WaveTable first = wave_file("edges_a.txt", names, 3000e-12, run(0, 0));
    const WaveTable second = wave_file("edges_b.txt", names, 3000e-12, run(0.3e-12, 0));
    check::count(near(edge_agreement(first, second, names, 0.7, 200e-12).edge_max_ps, 0.3, 0.02),
                 "edges 0.3 ps apart");
    const WaveTable third = wave_file("edges_c.txt", names, 3000e-12, run(0, -0.8e-12));
    check::count(near(edge_agreement(first, third, names, 0.7, 200e-12).period_max_ps, 0.8, 0.05),
                 "a clk_word period 0.8 ps short");
    check::count(near(edge_agreement(third, first, names, 0.7, 200e-12).period_max_ps, 0.8, 0.05),
                 "the same in the other order");
    const WaveTable missing = wave_file("edges_d.txt", names, 2000e-12, run(0, 0));
    check::count_refusal([&] { edge_agreement(first, missing, {"ph0"}, 0.7, 200e-12); }, "unequal edge counts fail");
    check::count_refusal([&] { edge_agreement(first, second, {"ph9"}, 0.7, 200e-12); }, "a missing column fails");
}
