// ============================================================================
// lane_tools.cpp   lane bench fit, comparisons and timing
// ============================================================================
#include "lane_tools.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <fstream>
#include <iostream>
#include <ostream>
#include <sstream>

#include "cli.hpp"
#include "commands.hpp"
#include "measure.hpp"

namespace miyori {

namespace {

constexpr double clock_period = 4 * unit_interval;
constexpr int codes = 64;
constexpr int codes_per_phase = 16;
constexpr double boltzmann = 1.380649e-23;
constexpr double pi = 3.14159265358979323846;
constexpr double infinity = std::numeric_limits<double>::infinity();

const std::vector<std::string> slicer_names = {"up0", "dn0", "up1", "dn1", "up2", "dn2", "up3", "dn3"};

// wrap into (-period/2, period/2]
double wrap(double t, double period)
{
    double folded = std::fmod(t, period);
    if (folded <= -period / 2)
        folded += period;
    if (folded > period / 2)
        folded -= period;
    return folded;
}

int code_of(const std::string& text, const std::string& what)
{
    const long code = parse_integer(text, what);
    if (code < 0 || code >= codes)
        throw Failure(what + ": code " + text + " out of range");
    return int(code);
}

double mean_over(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(to > from))
        throw Failure("empty averaging window");
    const int steps = 200;
    double sum = 0;
    for (int i = 0; i <= steps; ++i)
        sum += value_at(time, value, from + (to - from) * i / steps) * ((i == 0 || i == steps) ? 0.5 : 1.0);
    return sum / steps;
}

std::vector<double> edges_after(const WaveTable& table, const std::string& name, double level, bool rising,
                                double from)
{
    std::vector<double> late;
    for (double t : crossings(table.time(), table.column(name), level, rising))
        if (t >= from)
            late.push_back(t);
    return late;
}

}  // namespace

// ----------------------------------------------------------------------------
// bench files
// ----------------------------------------------------------------------------

Figures read_figures(const std::string& path)
{
    std::istringstream in(read_text(path));
    Figures figures;
    std::string line;
    while (std::getline(in, line)) {
        const auto words = words_of(line);
        if (words.size() != 3 || words[1] != "=")
            continue;
        try {
            figures[words[0]] = parse_number(words[2], words[0]);
        } catch (const Failure&) {
            throw Failure("garbled figure in " + path + ": " + line);
        }
    }
    return figures;
}

double figure_of(const Figures& figures, const std::string& name, const std::string& origin)
{
    const auto found = figures.find(name);
    if (found == figures.end())
        throw Failure(origin + " lacks " + name);
    return found->second;
}

std::vector<double> read_phase_curve(const std::string& path)
{
    std::istringstream in(read_text(path));
    std::vector<double> delay(codes, NAN);
    std::string line;
    while (std::getline(in, line)) {
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        if (words.size() != 2)
            throw Failure("garbled line in " + path + ": " + line);
        delay[code_of(words[0], path)] = parse_number(words[1], path + " delay");
    }
    for (int c = 0; c < codes; ++c)
        if (std::isnan(delay[c]))
            throw Failure(path + " lacks code " + std::to_string(c));
    return delay;
}

std::vector<SlicerFit> read_trips(const std::string& path)
{
    std::istringstream in(read_text(path));
    std::vector<SlicerFit> slicers;
    std::string line;
    while (std::getline(in, line)) {
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        if (words.size() != 4)
            throw Failure("garbled line in " + path + ": " + line);
        slicers.push_back({words[0], parse_number(words[1], path + " offset"), parse_number(words[2], path + " step"),
                           parse_number(words[3], path + " aperture")});
    }
    if (slicers.size() != slicer_names.size())
        throw Failure(path + " must list the eight lane slicers");
    for (std::size_t i = 0; i < slicers.size(); ++i) {
        if (slicers[i].name != slicer_names[i])
            throw Failure(path + ": slicer " + std::to_string(i) + " must be " + slicer_names[i]);
        if (!(slicers[i].step_mv > 0))
            throw Failure(path + ": DAC step of " + slicers[i].name + " is not positive");
    }
    return slicers;
}

// ----------------------------------------------------------------------------
// pulse, clock path and fit
// ----------------------------------------------------------------------------

std::vector<double> half_difference(const WaveTable& plus, const WaveTable& minus, const std::string& column)
{
    const auto& plus_time = plus.time();
    const auto& minus_time = minus.time();
    if (minus_time.front() > plus_time.front() + 1e-12 || minus_time.back() < plus_time.back() - 1e-12)
        throw Failure("the opposite run does not span the first run");
    const auto& plus_value = plus.column(column);
    const auto& minus_value = minus.column(column);
    std::vector<double> half(plus_time.size());
    for (std::size_t i = 0; i < plus_time.size(); ++i)
        half[i] = 0.5 * (plus_value[i] - value_at(minus_time, minus_value, plus_time[i]));
    return half;
}

ClockShift clock_shift(const WaveTable& table, const std::vector<double>& curve_ps,
                       const std::vector<int>& phase_codes, double vdd, double clock_edge, double from)
{
    ClockShift shift;
    double low = infinity, high = -infinity, sum = 0;
    for (std::size_t k = 0; k < phase_codes.size(); ++k) {
        const auto edges = edges_after(table, "ph" + std::to_string(k), vdd / 2, true, from);
        if (edges.size() < 2)
            throw Failure("fewer than two rising edges of ph" + std::to_string(k));
        double first = std::fmod(edges[0] - clock_edge, clock_period);
        if (first < 0)
            first += clock_period;
        double total = 0;
        for (double edge : edges)
            total += first + wrap(edge - clock_edge - first, clock_period);
        const double delay = 1e12 * total / edges.size();
        const double phase_shift = wrap(delay - curve_ps.at(phase_codes[k]), 1e12 * clock_period);
        shift.delay_ps.push_back(delay);
        sum += phase_shift;
        low = std::min(low, phase_shift);
        high = std::max(high, phase_shift);
    }
    shift.mean_ps = sum / phase_codes.size();
    shift.spread_ps = high - low;
    return shift;
}

std::vector<double> pulse_samples(const WaveTable& table, const std::string& column, double launch,
                                  double baseline_mv)
{
    const auto& time = table.time();
    const auto& value = table.column(column);
    if (launch <= time.front() || launch >= time.back())
        throw Failure("the launch lies outside the pulse run");
    std::vector<double> samples;
    for (int i = 0; launch + i * 1e-12 <= time.back(); ++i)
        samples.push_back(1e3 * value_at(time, value, launch + i * 1e-12) - baseline_mv);
    return samples;
}

std::array<std::vector<double>, 8> gain_code_pulses(const std::vector<double>& lane_mv,
                                                    const std::vector<WaveTable>& runs, const std::string& column,
                                                    double launch, int reference)
{
    if (runs.size() != std::size_t(gain_codes))
        throw Failure("the gain codes need eight front-end runs, " + std::to_string(runs.size()) + " given");
    if (reference < 0 || reference >= gain_codes)
        throw Failure("the reference gain code must be 0 to 7");
    if (lane_mv.size() < 2)
        throw Failure("the lane pulse is empty");
    const double start = runs.front().time().front(), stop = runs.front().time().back();
    std::array<std::vector<double>, 8> front_end;
    for (int code = 0; code < gain_codes; ++code) {
        const auto& time = runs[std::size_t(code)].time();
        if (std::fabs(time.front() - start) > 0.1e-12 || std::fabs(time.back() - stop) > 0.1e-12)
            throw Failure("the front-end run of gain code " + std::to_string(code) +
                          " spans another time than that of code 0");
        if (launch - 10 * unit_interval < time.front() || launch + 1e-12 * double(lane_mv.size() - 1) > time.back())
            throw Failure("the front-end run of gain code " + std::to_string(code) +
                          " does not hold ten UI before the launch and the lane pulse's length after it");
        const auto& value = runs[std::size_t(code)].column(column);
        const double baseline = 1e3 * trapezoid_mean(time, value, launch - 10 * unit_interval, launch);
        auto& samples = front_end[std::size_t(code)];
        for (std::size_t i = 0; i < lane_mv.size(); ++i)
            samples.push_back(1e3 * value_at(time, value, launch + double(i) * 1e-12) - baseline);
    }
    std::array<std::vector<double>, 8> pulses;
    for (int code = 0; code < gain_codes; ++code) {
        auto& pulse = pulses[std::size_t(code)];
        pulse = lane_mv;
        if (code == reference)
            continue;
        for (std::size_t i = 0; i < pulse.size(); ++i)
            pulse[i] += front_end[std::size_t(code)][i] - front_end[std::size_t(reference)][i];
    }
    return pulses;
}

void write_fit(std::ostream& out, const LinkFit& fit)
{
    if (fit.pulse_mv.size() < 100)
        throw Failure("the pulse is shorter than 100 ps");
    if (fit.h1_change.mv != 0)
        throw Failure("the fit file holds no record of a flat h1 change");
    for (std::size_t i = 0; i < fit.slicers.size(); ++i)
        if (fit.slicers[i].name != slicer_names[i])
            throw Failure("the fit needs the eight slicers up0 to dn3 in order");
    if (fit.has_gain_codes()) {
        if (fit.gain_reference >= gain_codes)
            throw Failure("gain_reference outside 0 to 7");
        for (const auto& pulse : fit.gain_pulse_mv)
            if (pulse.size() != fit.pulse_mv.size())
                throw Failure("every gain code's pulse needs the pulse's length");
        if (fit.gain_pulse_mv[std::size_t(fit.gain_reference)] != fit.pulse_mv)
            throw Failure("the pulse must be that of the reference gain code");
    }
    char line[160];
    auto write_samples = [&](const std::vector<double>& samples) {
        for (double value : samples) {
            std::snprintf(line, sizeof line, " %.4f", value);
            out << line;
        }
        out << "\n";
    };
    out << "# miyori-rx lane fit\n";
    out << "corner " << fit.corner << "\n";
    std::snprintf(line, sizeof line, "ui_ps %g\nperiod_ps %g\n", fit.ui_ps, fit.period_ps);
    out << line;
    std::snprintf(line, sizeof line, "clock_to_bit_ps %.3f\n", fit.clock_to_bit_ps);
    out << line;
    std::snprintf(line, sizeof line, "pulse_start_ps %.3f\npulse_step_ps %g\n", fit.pulse_start_ps,
                  fit.pulse_step_ps);
    out << line;
    out << "pulse";
    write_samples(fit.pulse_mv);
    if (fit.has_gain_codes()) {
        out << "gain_reference " << fit.gain_reference << "\n";
        for (int code = 0; code < gain_codes; ++code) {
            out << "pulse_code " << code;
            write_samples(fit.gain_pulse_mv[std::size_t(code)]);
        }
    }
    for (int c = 0; c < codes; ++c) {
        std::snprintf(line, sizeof line, "phase %d %.3f\n", c, fit.phase_ps[c]);
        out << line;
    }
    for (const auto& slicer : fit.slicers) {
        std::snprintf(line, sizeof line, "slicer %s %.3f %.4f %.3f\n", slicer.name.c_str(), slicer.offset_mv,
                      slicer.step_mv, slicer.aperture_ps);
        out << line;
    }
    std::snprintf(line, sizeof line, "noise_mv_rms %.4f\nslicer_noise_mv_rms %.4f\nh0_mv %.3f\nh1_mv %.3f\n",
                  fit.noise_mv_rms, fit.slicer_noise_mv_rms, fit.h0_mv, fit.h1_mv);
    out << line;
    std::snprintf(line, sizeof line, "integration_ps %.3f\nclock_jitter_ps %.3f\n", fit.integration_ps,
                  fit.clock_jitter_ps);
    out << line;
}

// ----------------------------------------------------------------------------
// superposition and noise
// ----------------------------------------------------------------------------

Superposition superpose(const std::vector<double>& pulse_time, const std::vector<double>& pulse_value,
                        double pulse_launch, const std::vector<double>& prbs_time,
                        const std::vector<double>& prbs_value, const SentBits& bits, double from)
{
    if (bits.values.size() < 2)
        throw Failure("fewer than two sent bits");
    const double pulse_base = mean_over(pulse_time, pulse_value,
                                        std::max(pulse_time.front(), pulse_launch - 10 * unit_interval), pulse_launch);
    const double first_launch = bits.centres.front() - unit_interval / 2;
    const double prbs_base = mean_over(prbs_time, prbs_value,
                                       std::max(prbs_time.front(), first_launch - 10 * unit_interval), first_launch);
    const double last = bits.centres.back() + unit_interval / 2;
    const double span = pulse_time.back() - pulse_launch;
    if (!(span > 0))
        throw Failure("the pulse run ends before its launch");

    Superposition result;
    double squares = 0;
    for (std::size_t i = 0; i < prbs_time.size(); ++i) {
        const double t = prbs_time[i];
        if (t < from || t > last)
            continue;
        double sum = prbs_base;
        for (std::size_t m = 0; m < bits.values.size(); ++m) {
            const double age = t - (bits.centres[m] - unit_interval / 2);
            if (age < 0)
                break;
            if (age > span)
                continue;
            sum += (bits.values[m] ? 1.0 : -1.0) *
                   (value_at(pulse_time, pulse_value, pulse_launch + age) - pulse_base);
        }
        const double error = 1e3 * std::fabs(prbs_value[i] - sum);
        result.error_max_mv = std::max(result.error_max_mv, error);
        squares += error * error;
        ++result.points;
    }
    if (result.points < 100)
        throw Failure("fewer than 100 PRBS points after --from");
    result.error_rms_mv = std::sqrt(squares / result.points);
    return result;
}

double integrate_noise(const std::vector<double>& frequency, const std::vector<double>& density, double from,
                       double to, double window_s)
{
    if (!(to > from))
        throw Failure("the noise band is empty");
    if (window_s < 0)
        throw Failure("the integration window must not be negative");
    if (frequency.front() > from * 1.0001 || frequency.back() < to * 0.9999)
        throw Failure("the noise run does not span the band");
    auto weight = [&](double f) {
        const double angle = pi * f * window_s;
        return angle < 1e-9 ? 1.0 : std::pow(std::sin(angle) / angle, 2);
    };

    const int parts = 20;
    double power = 0;
    for (std::size_t i = 1; i < frequency.size(); ++i) {
        const double low = std::max(frequency[i - 1], from), high = std::min(frequency[i], to);
        if (high <= low)
            continue;
        for (int k = 0; k < parts; ++k) {
            const double f0 = low + (high - low) * k / parts, f1 = low + (high - low) * (k + 1) / parts;
            const double s0 = value_at(frequency, density, f0), s1 = value_at(frequency, density, f1);
            if (s0 < 0 || s1 < 0)
                throw Failure("negative noise density");
            power += 0.5 * (s0 * s0 * weight(f0) + s1 * s1 * weight(f1)) * (f1 - f0);
        }
    }
    return std::sqrt(power);
}

SlicerNoise slicer_noise(double cap_f, double gain, double temp_c, double gamma, double trim_ratio)
{
    if (!(cap_f > 0) || !(gain > 0))
        throw Failure("capacitance and gain must be positive");
    const double kt = boltzmann * (temp_c + 273.15);
    const double reset = 2 * kt / (cap_f * gain * gain);
    const double thermal = 4 * kt * gamma * (1 + trim_ratio) / (gain * cap_f);
    SlicerNoise noise;
    noise.reset_mv = 1e3 * std::sqrt(reset);
    noise.thermal_mv = 1e3 * std::sqrt(thermal);
    noise.sigma_mv = 1e3 * std::sqrt(reset + thermal);
    return noise;
}

Integration integration_of(const WaveTable& plus, const WaveTable& minus, double input_v, double vdd)
{
    if (!(input_v > 0))
        throw Failure("the input must be positive");
    const auto& time = plus.time();
    const auto clock = crossings(time, plus.column("clk"), vdd / 2, true);
    if (clock.empty())
        throw Failure("no clock edge in the slicer run");
    const double edge = clock.front();
    const auto& dp = plus.column("dp");
    const auto& dn = plus.column("dn");
    const auto& minus_time = minus.time();
    const auto& minus_dp = minus.column("dp");
    const auto& minus_dn = minus.column("dn");

    Integration result;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < edge || time[i] > edge + 40e-12)
            continue;
        const double other = value_at(minus_time, minus_dp, time[i]) - value_at(minus_time, minus_dn, time[i]);
        const double gain = std::fabs((dp[i] - dn[i]) - other) / (2 * input_v);
        if (gain < 0.5 * result.gain)
            break;
        if (gain > result.gain) {
            result.gain = gain;
            result.time_s = time[i] - edge;
            result.drop_v = vdd - 0.5 * (dp[i] + dn[i]);
        }
    }
    if (!(result.gain > 0) || !(result.drop_v > 0))
        throw Failure("no integration found after the clock edge");

    const auto& current = plus.column("isl");
    double charge = 0;
    const double from = edge - 20e-12, to = edge + result.time_s;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double low = std::max(time[i - 1], from), high = std::min(time[i], to);
        if (high > low)
            charge += 0.5 * (value_at(time, current, low) + value_at(time, current, high)) * (high - low);
    }
    result.cap_f = charge / (2 * result.drop_v);
    if (!(result.cap_f > 0))
        throw Failure("the slicer's ground took no charge");
    return result;
}

// ----------------------------------------------------------------------------
// threshold reach and model agreement
// ----------------------------------------------------------------------------

Reach reach_of(const std::vector<SlicerFit>& slicers, double h1_mv, double height_mv)
{
    if (!(height_mv > 0))
        throw Failure("eye height must be positive for the reach");
    Reach result;
    result.max_mv = -infinity;
    result.spare_mv = infinity;
    result.step_min_mv = infinity;
    result.step_max_mv = -infinity;
    for (const auto& slicer : slicers) {
        if (!(slicer.step_mv > 0))
            throw Failure("slicer " + slicer.name + " has no positive DAC step");
        result.step_min_mv = std::min(result.step_min_mv, slicer.step_mv);
        result.step_max_mv = std::max(result.step_max_mv, slicer.step_mv);
        const double reach = std::fabs(slicer.offset_mv) + std::fabs(h1_mv) + height_mv / 2;
        const double spare = 31 * slicer.step_mv - reach;
        if (reach > result.max_mv) {
            result.max_mv = reach;
            result.worst = slicer.name;
        }
        if (spare < result.spare_mv) {
            result.spare_mv = spare;
            result.tightest = slicer.name;
        }
    }
    return result;
}

std::vector<SlicerFit> read_seed_offsets(const std::string& path, double step_mv)
{
    if (!(step_mv > 0))
        throw Failure("the seeded slicers need a positive DAC step");
    std::istringstream in(read_text(path));
    std::vector<SlicerFit> slicers;
    std::string line;
    while (std::getline(in, line)) {
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        const bool alone = words.size() == 4 && words[0] == "slicer" && words[2] == "before_mv";
        const bool trimmed = words.size() == 8 && words[0] == "slicer" && words[2] == "code" &&
                             words[4] == "before_mv" && words[6] == "after_mv";
        if (!alone && !trimmed)
            throw Failure("garbled line in " + path + ": " + line);
        const long index = parse_integer(words[1], path + " slicer");
        if (trimmed) {
            parse_integer(words[3], path + " code");
            parse_number(words[7], path + " offset after trim");
        }
        slicers.push_back({"seed" + std::to_string(index),
                           parse_number(words[alone ? 3 : 5], path + " offset before trim"), step_mv, 0});
    }
    if (slicers.empty())
        throw Failure(path + " lists no seeded slicer");
    return slicers;
}

OpeningCurve read_opening(const std::string& path)
{
    std::istringstream in(read_text(path));
    OpeningCurve curve;
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        if (line.rfind("# opening", 0) == 0) {
            inside = true;
            continue;
        }
        if (!inside)
            continue;
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        if (words.size() != 2)
            throw Failure("garbled opening line in " + path + ": " + line);
        curve.delay_ps.push_back(parse_number(words[0], path + " delay"));
        curve.opening_mv.push_back(parse_number(words[1], path + " opening"));
    }
    if (curve.delay_ps.size() < 10)
        throw Failure(path + " holds no opening curve");
    for (std::size_t i = 1; i < curve.delay_ps.size(); ++i)
        if (!(curve.delay_ps[i] > curve.delay_ps[i - 1]))
            throw Failure(path + ": opening delays do not rise");
    return curve;
}

// interpolated between the last open and the first closed point
EyeWalls walls_of(const OpeningCurve& curve)
{
    const auto& delay = curve.delay_ps;
    const auto& opening = curve.opening_mv;
    std::size_t centre = 0;
    for (std::size_t i = 0; i < delay.size(); ++i)
        if (std::fabs(delay[i]) < std::fabs(delay[centre]))
            centre = i;
    if (!(opening[centre] > 0))
        throw Failure("the eye is closed at its centre");
    auto cross = [&](std::size_t open, std::size_t shut) {
        const double a = opening[open], b = opening[shut];
        return delay[open] + (delay[shut] - delay[open]) * a / (a - b);
    };

    double left = NAN, right = NAN;
    for (std::size_t i = centre; i-- > 0;)
        if (opening[i] <= 0) {
            left = cross(i + 1, i);
            break;
        }
    for (std::size_t i = centre + 1; i < delay.size(); ++i)
        if (opening[i] <= 0) {
            right = cross(i - 1, i);
            break;
        }
    if (std::isnan(left) || std::isnan(right))
        throw Failure("the eye does not close on both sides");
    return {left, right};
}

namespace {

int code_figure(const Figures& model, const std::string& name)
{
    const double value = figure_of(model, name, "the model's figures");
    const int code = static_cast<int>(value);
    if (code != value || code < 0 || code >= codes)
        throw Failure(name + " is not a code of 0 to 63");
    return code;
}

// Sampling instant of code c on phase k, with that phase's mean slicer
// aperture, as an offset from the transistor eye's centre. centre_ps is that
// centre after the launch of a bit.
double sampling_offset_ps(const LinkFit& fit, int code, int phase, double centre_ps)
{
    const double aperture = 0.5 * (fit.slicers[up_slicer(phase)].aperture_ps + fit.slicers[dn_slicer(phase)].aperture_ps);
    return wrap(fit.clock_to_bit_ps + fit.phase_ps[code] + aperture - centre_ps, 1e12 * unit_interval);
}

// phase 0's code c, averaged over the four phases on codes c + 16k
double code_offset_ps(const LinkFit& fit, int code, double centre_ps)
{
    double sum = 0;
    for (int k = 0; k < 4; ++k)
        sum += sampling_offset_ps(fit, (code + codes_per_phase * k) % codes, k, centre_ps);
    return sum / 4;
}

}  // namespace

Agreement agree(const Figures& model, const Figures& eye, const OpeningCurve& opening, const LinkFit& fit)
{
    const double height = figure_of(eye, "eye_height_mv", "the transistor eye");
    const double width_ui = figure_of(eye, "eye_width_ui", "the transistor eye");
    const double centre_ps = 1e12 * (figure_of(eye, "eye_delay_s", "the transistor eye") + unit_interval / 2);
    if (!(height > 0) || !(width_ui > 0))
        throw Failure("the transistor eye is closed");
    const double width_ps = width_ui * 1e12 * unit_interval;

    Agreement result;
    result.height_error_pct = 100 * std::fabs(figure_of(model, "eye_height_mv", "the model") - height) / height;
    result.width_error_pct = 100 * std::fabs(figure_of(model, "eye_width_ui", "the model") - width_ui) / width_ui;
    result.scan_centre_pct = 100 * std::fabs(figure_of(model, "scan_centre_mv", "the model") - height) / height;

    const EyeWalls walls = walls_of(opening);
    result.wall_left_ps = walls.left_ps;
    result.wall_right_ps = walls.right_ps;
    result.scan_left_ps = code_offset_ps(fit, code_figure(model, "scan_left_code"), centre_ps);
    result.scan_right_ps = code_offset_ps(fit, code_figure(model, "scan_right_code"), centre_ps);
    result.scan_left_pct = 100 * std::fabs(result.scan_left_ps - walls.left_ps) / width_ps;
    result.scan_right_pct = 100 * std::fabs(result.scan_right_ps - walls.right_ps) / width_ps;
    result.scan_error_pct = std::max({result.scan_centre_pct, result.scan_left_pct, result.scan_right_pct});

    for (int k = 0; k < 4; ++k) {
        const double offset =
            sampling_offset_ps(fit, code_figure(model, "pi_code" + std::to_string(k)), k, centre_ps);
        result.phase_offset_ps += offset / 4;
        if (std::fabs(offset) > std::fabs(result.phase_offset_max_ps))
            result.phase_offset_max_ps = offset;
    }
    return result;
}

// ----------------------------------------------------------------------------
// timing of the outputs
// ----------------------------------------------------------------------------

Launch launch_delays(const WaveTable& table, double vdd, double from)
{
    const auto& time = table.time();
    const auto falls = crossings(time, table.column("clk_word"), vdd / 2, false);
    Launch launch;
    launch.min_s = infinity;
    launch.max_s = -infinity;
    for (int bit = 0; bit < 16; ++bit) {
        const auto& value = table.column("data" + std::to_string(bit));
        for (bool rising : {true, false})
            for (double edge : crossings(time, value, vdd / 2, rising)) {
                if (edge < from)
                    continue;
                const auto after = std::upper_bound(falls.begin(), falls.end(), edge);
                if (after == falls.begin())
                    continue;
                const double delay = edge - *(after - 1);
                launch.min_s = std::min(launch.min_s, delay);
                launch.max_s = std::max(launch.max_s, delay);
                ++launch.transitions;
            }
    }
    if (launch.transitions == 0)
        throw Failure("no data transition after a clk_word fall");
    return launch;
}

EdgeAgreement edge_agreement(const WaveTable& first, const WaveTable& second, const std::vector<std::string>& names,
                             double vdd, double from)
{
    if (names.empty())
        throw Failure("no column to compare");
    EdgeAgreement result;
    for (const auto& name : names)
        for (bool rising : {true, false}) {
            const auto x = edges_after(first, name, vdd / 2, rising, from);
            const auto y = edges_after(second, name, vdd / 2, rising, from);
            if (x.size() < 2)
                throw Failure("fewer than two edges of " + name);
            if (x.size() != y.size())
                throw Failure("the runs differ in the count of edges of " + name);
            for (std::size_t i = 0; i < x.size(); ++i) {
                result.edge_max_ps = std::max(result.edge_max_ps, 1e12 * std::fabs(x[i] - y[i]));
                ++result.edges;
                if (name == names.back() && rising && i > 0)
                    result.period_max_ps =
                        std::max(result.period_max_ps, 1e12 * std::fabs((x[i] - x[i - 1]) - (y[i] - y[i - 1])));
            }
        }
    return result;
}

// ----------------------------------------------------------------------------
// subcommands
// ----------------------------------------------------------------------------

namespace {

void print(const std::string& name, double value)
{
    char line[128];
    std::snprintf(line, sizeof line, "%s = %.4g", name.c_str(), value);
    std::cout << line << "\n";
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> parts;
    std::stringstream in(text);
    for (std::string part; std::getline(in, part, ',');)
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

std::ofstream open_output(const std::string& path)
{
    std::ofstream out(path);
    if (!out)
        throw Failure("cannot write " + path);
    return out;
}

}  // namespace

int run_pins(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"code"});
    const long code = arguments.integer("code");
    if (code < 0 || code >= codes)
        throw Failure("--code must be 0 to 63");
    std::cout << pin_levels(int(code));
    return 0;
}

int run_difference(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"plus", "minus", "column", "out"});
    const WaveTable plus = WaveTable::read(arguments.text("plus"));
    const WaveTable minus = WaveTable::read(arguments.text("minus"));
    const std::string column = arguments.text("column");
    const std::vector<double> half = half_difference(plus, minus, column);

    std::ofstream out = open_output(arguments.text("out"));
    out << "time " << column << "\n";
    char line[64];
    for (std::size_t i = 0; i < half.size(); ++i) {
        std::snprintf(line, sizeof line, "%.9e %.9e\n", plus.time()[i], half[i]);
        out << line;
    }
    if (!out)
        throw Failure("cannot write " + arguments.text("out"));
    return 0;
}

int run_shift(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"phase", "wave", "codes", "vdd", "clock-edge-s", "from"});
    const std::vector<double> curve = read_phase_curve(arguments.text("phase"));
    const WaveTable table = WaveTable::read(arguments.text("wave"));
    std::vector<int> phase_codes;
    for (const auto& code : split_list(arguments.text("codes")))
        phase_codes.push_back(code_of(code, "--codes"));
    if (phase_codes.size() != 4)
        throw Failure("--codes needs four codes");

    const ClockShift shift = clock_shift(table, curve, phase_codes, arguments.number("vdd"),
                                         arguments.number("clock-edge-s"), arguments.number("from"));
    for (std::size_t k = 0; k < shift.delay_ps.size(); ++k)
        print("lane_ph" + std::to_string(k) + "_delay_ps", shift.delay_ps[k]);
    print("clock_path_shift_ps", shift.mean_ps);
    print("clock_path_shift_spread_ps", shift.spread_ps);
    return 0;
}

int run_fit(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"corner", "pulse-wave", "pulse-launch-s", "column", "baseline-mv", "shift-ps",
                                      "phase", "trips", "clock-to-bit-ps", "noise-mv", "slicer-noise-mv", "h0-mv",
                                      "h1-mv", "integration-ps", "clock-jitter-ps", "gain-waves", "gain-column",
                                      "gain-launch-s", "gain-reference", "out"});
    LinkFit fit{};
    fit.corner = arguments.text("corner");
    fit.ui_ps = 1e12 * unit_interval;
    fit.period_ps = 4 * fit.ui_ps;
    fit.pulse_start_ps = 0;
    fit.pulse_step_ps = 1;

    const WaveTable table = WaveTable::read(arguments.text("pulse-wave"));
    fit.pulse_mv = pulse_samples(table, arguments.text("column"), arguments.number("pulse-launch-s"),
                                 arguments.number("baseline-mv"));
    const double shift = arguments.number("shift-ps");
    const std::vector<double> curve = read_phase_curve(arguments.text("phase"));
    for (int c = 0; c < codes; ++c)
        fit.phase_ps[c] = curve[c] + shift;
    const std::vector<SlicerFit> trips = read_trips(arguments.text("trips"));
    std::copy(trips.begin(), trips.end(), fit.slicers.begin());
    fit.clock_to_bit_ps = arguments.number("clock-to-bit-ps");
    fit.noise_mv_rms = arguments.number("noise-mv");
    fit.slicer_noise_mv_rms = arguments.number("slicer-noise-mv");
    fit.h0_mv = arguments.number("h0-mv");
    fit.h1_mv = arguments.number("h1-mv");
    fit.integration_ps = arguments.number("integration-ps");
    fit.clock_jitter_ps = arguments.number("clock-jitter-ps");
    if (!(fit.noise_mv_rms > 0) || !(fit.slicer_noise_mv_rms > 0) || !(fit.h0_mv > 0))
        throw Failure("noise and h0 must be positive");
    if (!(fit.integration_ps > 0) || fit.integration_ps > fit.ui_ps)
        throw Failure("--integration-ps must be positive and at most one UI");
    if (fit.clock_jitter_ps < 0)
        throw Failure("--clock-jitter-ps must not be negative");

    // gain codes, the four options together or none
    const std::vector<std::string> gain_options = {"gain-waves", "gain-column", "gain-launch-s", "gain-reference"};
    const auto given = std::count_if(gain_options.begin(), gain_options.end(),
                                     [&](const std::string& name) { return arguments.has(name); });
    if (given != 0 && given != long(gain_options.size()))
        throw Failure("--gain-waves, --gain-column, --gain-launch-s and --gain-reference go together");
    if (given != 0) {
        const long reference = arguments.integer("gain-reference");
        if (reference < 0 || reference >= gain_codes)
            throw Failure("--gain-reference must be 0 to 7");
        std::vector<WaveTable> runs;
        for (const auto& path : split_list(arguments.text("gain-waves")))
            runs.push_back(WaveTable::read(path));
        fit.gain_pulse_mv = gain_code_pulses(fit.pulse_mv, runs, arguments.text("gain-column"),
                                             arguments.number("gain-launch-s"), int(reference));
        fit.gain_reference = int(reference);
    }

    std::ofstream out = open_output(arguments.text("out"));
    write_fit(out, fit);
    if (!out)
        throw Failure("cannot write " + arguments.text("out"));
    print("fit_pulse_samples", double(fit.pulse_mv.size()));
    if (fit.has_gain_codes()) {
        std::cout << "gain_reference = " << fit.gain_reference << "\n";
        for (int code = 0; code < gain_codes; ++code) {
            const LinkFit coded = fit.at_gain_code(code);
            char line[96];
            std::snprintf(line, sizeof line, "gain_code%d_h0_mv = %.3f\ngain_code%d_h1_mv = %.3f\n", code,
                          coded.h0_mv, code, coded.h1_mv);
            std::cout << line;
        }
    }
    return 0;
}

int run_superpose(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"pulse-wave", "prbs-wave", "column", "bits", "h0-mv", "pulse-launch-s", "from"});
    const WaveTable pulse = WaveTable::read(arguments.text("pulse-wave"));
    const WaveTable prbs = WaveTable::read(arguments.text("prbs-wave"));
    const std::string column = arguments.text("column");
    const SentBits bits = read_sent_bits(arguments.text("bits"));
    const double h0 = arguments.number("h0-mv");
    if (!(h0 > 0))
        throw Failure("h0 must be positive");

    const Superposition result = superpose(pulse.time(), pulse.column(column), arguments.number("pulse-launch-s"),
                                           prbs.time(), prbs.column(column), bits, arguments.number("from"));
    print("superposition_error_mv", result.error_max_mv);
    print("superposition_error_pct", 100 * result.error_max_mv / h0);
    print("superposition_rms_mv", result.error_rms_mv);
    return 0;
}

int run_noise(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"wave", "window-ps", "from-hz", "to-hz"});
    const WaveTable table = WaveTable::read(arguments.text("wave"));
    if (table.names().size() != 2)
        throw Failure("the noise file must hold frequency and one density");
    const double window = 1e-12 * arguments.number("window-ps");
    const auto& frequency = table.time();
    const auto& density = table.column(table.names()[1]);
    const double from = arguments.number("from-hz"), to = arguments.number("to-hz");
    print("noise_mv_rms", 1e3 * integrate_noise(frequency, density, from, to, window));
    print("noise_unweighted_mv_rms", 1e3 * integrate_noise(frequency, density, from, to, 0));
    return 0;
}

int run_slicer_noise(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"plus", "minus", "input-mv", "vdd", "temp-c"});
    const Integration integration =
        integration_of(WaveTable::read(arguments.text("plus")), WaveTable::read(arguments.text("minus")),
                       1e-3 * arguments.number("input-mv"), arguments.number("vdd"));
    const SlicerNoise noise = slicer_noise(integration.cap_f, integration.gain, arguments.number("temp-c"), 1.0, 0.5);
    print("integration_gain", integration.gain);
    print("integration_ps", 1e12 * integration.time_s);
    print("integration_drop_v", integration.drop_v);
    print("node_cap_ff", 1e15 * integration.cap_f);
    print("slicer_noise_mv_rms", noise.sigma_mv);
    print("slicer_reset_noise_mv_rms", noise.reset_mv);
    print("slicer_thermal_noise_mv_rms", noise.thermal_mv);
    return 0;
}

int run_reach(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"trips", "h1-mv", "height-mv", "offsets"});
    std::vector<SlicerFit> slicers = read_trips(arguments.text("trips"));
    const double h1_mv = arguments.number("h1-mv");
    const double height_mv = arguments.number("height-mv");
    if (arguments.has("offsets")) {
        // the seeded slicers take the lane's smallest step, the least range
        const Reach lane = reach_of(slicers, h1_mv, height_mv);
        const auto seeds = read_seed_offsets(arguments.text("offsets"), lane.step_min_mv);
        const Reach seeded = reach_of(seeds, h1_mv, height_mv);
        print("reach_lane_max_mv", lane.max_mv);
        print("reach_seeds_max_mv", seeded.max_mv);
        std::cout << "reach_seeds = " << seeds.size() << "\n";
        slicers.insert(slicers.end(), seeds.begin(), seeds.end());
    }
    const Reach reach = reach_of(slicers, h1_mv, height_mv);
    print("reach_max_mv", reach.max_mv);
    print("reach_spare_mv", reach.spare_mv);
    print("dac_step_min_mv", reach.step_min_mv);
    print("dac_step_max_mv", reach.step_max_mv);
    std::cout << "reach_worst_slicer " << reach.worst << "\nreach_tightest_slicer " << reach.tightest << "\n";
    return 0;
}

int run_agree(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"model", "eye", "dump", "fit"});
    const Agreement result = agree(read_figures(arguments.text("model")), read_figures(arguments.text("eye")),
                                   read_opening(arguments.text("dump")), LinkFit::read(arguments.text("fit")));
    print("height_error_pct", result.height_error_pct);
    print("width_error_pct", result.width_error_pct);
    print("scan_centre_error_pct", result.scan_centre_pct);
    print("scan_left_error_pct", result.scan_left_pct);
    print("scan_right_error_pct", result.scan_right_pct);
    print("scan_error_pct", result.scan_error_pct);
    print("eye_wall_left_ps", result.wall_left_ps);
    print("eye_wall_right_ps", result.wall_right_ps);
    print("scan_left_ps", result.scan_left_ps);
    print("scan_right_ps", result.scan_right_ps);
    print("phase_offset_ps", result.phase_offset_ps);
    print("phase_offset_max_ps", result.phase_offset_max_ps);
    return 0;
}

int run_launch(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"wave", "vdd", "from"});
    const WaveTable table = WaveTable::read(arguments.text("wave"));
    const Launch launch = launch_delays(table, arguments.number("vdd"), arguments.number("from", 0.0));
    print("data_launch_min_ps", launch.min_s * 1e12);
    print("data_launch_max_ps", launch.max_s * 1e12);
    print("data_transitions", launch.transitions);
    return 0;
}

int run_edges(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"first", "second", "columns", "vdd", "from"});
    const EdgeAgreement result =
        edge_agreement(WaveTable::read(arguments.text("first")), WaveTable::read(arguments.text("second")),
                       split_list(arguments.text("columns")), arguments.number("vdd"), arguments.number("from"));
    print("edge_shift_max_ps", result.edge_max_ps);
    print("period_shift_max_ps", result.period_max_ps);
    print("edges_compared", result.edges);
    return 0;
}

}  // namespace miyori
