// ============================================================================
// lanetool.cpp   lane bench fit, comparisons and timing
// ============================================================================

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr double unit_interval = 50e-12;
constexpr double clock_period = 4 * unit_interval;
constexpr int codes = 64;
constexpr int codes_per_phase = 16;
constexpr double boltzmann = 1.380649e-23;

const std::vector<std::string> slicer_names = {"up0", "dn0", "up1", "dn1", "up2", "dn2", "up3", "dn3"};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

double to_number(const std::string& text, const std::string& what)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw Failure("not a number for " + what + ": '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value))
        throw Failure("not a number for " + what + ": '" + text + "'");
    return value;
}

// wrap into (-period/2, period/2]
double wrap(double t, double period)
{
    double r = std::fmod(t, period);
    if (r <= -period / 2) r += period;
    if (r > period / 2) r -= period;
    return r;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string w; in >> w;) words.push_back(w);
    return words;
}

std::string text_of(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw Failure("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

// 'name = number' lines of a log; the last value of a name wins
std::map<std::string, double> read_figures(const std::string& path)
{
    std::istringstream in(text_of(path));
    std::map<std::string, double> figures;
    std::string line;
    while (std::getline(in, line)) {
        auto w = words_of(line);
        if (w.size() == 3 && w[1] == "=") {
            try {
                figures[w[0]] = to_number(w[2], w[0]);
            } catch (const Failure&) {
                throw Failure("garbled figure in " + path + ": " + line);
            }
        }
    }
    return figures;
}

double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& origin)
{
    auto it = figures.find(name);
    if (it == figures.end()) throw Failure(origin + " lacks " + name);
    return it->second;
}

std::vector<double> read_phase_curve(const std::string& path)
{
    std::istringstream in(text_of(path));
    std::vector<double> delay(codes, NAN);
    std::string line;
    while (std::getline(in, line)) {
        auto w = words_of(line);
        if (w.empty() || w[0][0] == '#') continue;
        if (w.size() != 2) throw Failure("garbled line in " + path + ": " + line);
        double value = to_number(w[0], "code");
        int code = static_cast<int>(value);
        if (code != value || code < 0 || code >= codes) throw Failure("code out of range in " + path);
        delay[code] = to_number(w[1], "delay");
    }
    for (int c = 0; c < codes; ++c)
        if (std::isnan(delay[c])) throw Failure(path + " lacks code " + std::to_string(c));
    return delay;
}

struct Slicer {
    std::string name;
    double offset_mv;
    double step_mv;
    double aperture_ps;
};

// name offset_mv step_mv aperture_ps, in the order up0 dn0 ... dn3
std::vector<Slicer> read_trips(const std::string& path)
{
    std::istringstream in(text_of(path));
    std::vector<Slicer> slicers;
    std::string line;
    while (std::getline(in, line)) {
        auto w = words_of(line);
        if (w.empty() || w[0][0] == '#') continue;
        if (w.size() != 4) throw Failure("garbled line in " + path + ": " + line);
        slicers.push_back({w[0], to_number(w[1], "offset"), to_number(w[2], "step"), to_number(w[3], "aperture")});
    }
    if (slicers.size() != slicer_names.size()) throw Failure(path + " must list the eight lane slicers");
    for (std::size_t i = 0; i < slicers.size(); ++i) {
        if (slicers[i].name != slicer_names[i])
            throw Failure(path + ": slicer " + std::to_string(i) + " must be " + slicer_names[i]);
        if (!(slicers[i].step_mv > 0)) throw Failure(path + ": DAC step of " + slicers[i].name + " is not positive");
    }
    return slicers;
}

// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
struct Table {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    int column(const std::string& name) const
    {
        for (std::size_t i = 0; i < names.size(); ++i)
            if (names[i] == name || names[i] == "v(" + name + ")") return static_cast<int>(i);
        throw Failure("no column " + name);
    }
    const std::vector<double>& operator[](const std::string& name) const { return columns[column(name)]; }
};

Table read_table(const std::string& path)
{
    std::istringstream in(text_of(path));
    Table table;
    std::string line;
    if (!std::getline(in, line)) throw Failure(path + " is empty");
    table.names = words_of(line);
    if (table.names.size() < 2) throw Failure(path + " has no vector names");
    table.columns.assign(table.names.size(), {});
    while (std::getline(in, line)) {
        auto w = words_of(line);
        if (w.empty()) continue;
        if (w.size() != table.names.size()) throw Failure("garbled row in " + path);
        for (std::size_t i = 0; i < w.size(); ++i)
            table.columns[i].push_back(to_number(w[i], table.names[i]));
    }
    if (table.columns[0].size() < 2) throw Failure(path + " has no rows");
    return table;
}

// sent bits: index value centre_s, '#' comments
struct Bits {
    std::vector<int> values;
    std::vector<double> centres;
};

Bits read_bits(const std::string& path)
{
    std::istringstream in(text_of(path));
    Bits bits;
    std::string line;
    while (std::getline(in, line)) {
        auto w = words_of(line);
        if (w.empty() || w[0][0] == '#') continue;
        if (w.size() != 3 || (w[1] != "0" && w[1] != "1")) throw Failure("garbled bit line in " + path + ": " + line);
        bits.values.push_back(w[1] == "1");
        bits.centres.push_back(to_number(w[2], "bit centre"));
    }
    if (bits.values.size() < 2) throw Failure(path + " holds fewer than two bits");
    return bits;
}

// linear interpolation, clamped at the ends
double value_at(const std::vector<double>& t, const std::vector<double>& v, double at)
{
    if (at <= t.front()) return v.front();
    if (at >= t.back()) return v.back();
    auto it = std::upper_bound(t.begin(), t.end(), at);
    std::size_t i = static_cast<std::size_t>(it - t.begin());
    double f = (at - t[i - 1]) / (t[i] - t[i - 1]);
    return v[i - 1] + f * (v[i] - v[i - 1]);
}

double mean_over(const std::vector<double>& t, const std::vector<double>& v, double from, double to)
{
    if (!(to > from)) throw Failure("empty averaging window");
    const int steps = 200;
    double sum = 0;
    for (int i = 0; i <= steps; ++i) sum += value_at(t, v, from + (to - from) * i / steps) * ((i == 0 || i == steps) ? 0.5 : 1.0);
    return sum / steps;
}

// ----------------------------------------------------------------------------
// Interpolator pins of a code
// ----------------------------------------------------------------------------

struct Pins {
    std::vector<int> enables;  // en0 .. en15
    int qi = 0;
    int qq = 0;
};

// Q = c >> 4 and s = c & 15; cells below n_q take cq, n_q = s in even quadrants, 16 - s in odd ones
Pins pins_of(int code)
{
    if (code < 0 || code >= codes) throw Failure("interpolator code must be 0 to 63");
    int quadrant = code >> 4;
    int step = code & 15;
    int cells = (quadrant % 2 == 0) ? step : 16 - step;
    Pins pins;
    for (int k = 0; k < 16; ++k) pins.enables.push_back(k < cells ? 1 : 0);
    pins.qi = (quadrant == 1 || quadrant == 2);
    pins.qq = (quadrant == 2 || quadrant == 3);
    return pins;
}

// ----------------------------------------------------------------------------
// Edges
// ----------------------------------------------------------------------------

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, bool rising)
{
    std::vector<double> at;
    for (std::size_t i = 1; i < t.size(); ++i) {
        bool up = v[i - 1] < level && v[i] >= level;
        bool down = v[i - 1] > level && v[i] <= level;
        if ((rising && up) || (!rising && down)) {
            double f = (level - v[i - 1]) / (v[i] - v[i - 1]);
            at.push_back(t[i - 1] + f * (t[i] - t[i - 1]));
        }
    }
    return at;
}

std::vector<double> edges_after(const Table& table, const std::string& name, double level, bool rising, double from)
{
    auto all = crossings(table.columns[0], table[name], level, rising);
    std::vector<double> late;
    for (double t : all)
        if (t >= from) late.push_back(t);
    return late;
}

// ----------------------------------------------------------------------------
// Clock path shift: lane edges against the phase curve
// ----------------------------------------------------------------------------

struct Shift {
    double mean_ps = 0;
    double spread_ps = 0;
    std::vector<double> delay_ps;  // lane delay of each phase after ck0's source crossing
};

// Phase k runs code codes[k]. Its rising edges after 'from', taken against
// the ck0 source crossings at clock_edge + n * 200 ps, give the lane's delay.
// The shift is that delay less the phase curve's, wrapped into one period.
Shift clock_shift(const Table& table, const std::vector<double>& curve_ps, const std::vector<int>& phase_codes,
                  double vdd, double clock_edge, double from)
{
    Shift shift;
    double low = INFINITY, high = -INFINITY, sum = 0;
    for (std::size_t k = 0; k < phase_codes.size(); ++k) {
        auto edges = edges_after(table, "ph" + std::to_string(k), vdd / 2, true, from);
        if (edges.size() < 2) throw Failure("fewer than two rising edges of ph" + std::to_string(k));
        double first = std::fmod(edges[0] - clock_edge, clock_period);
        if (first < 0) first += clock_period;
        double total = 0;
        for (double e : edges) {
            double d = first + wrap(e - clock_edge - first, clock_period);
            total += d;
        }
        double delay = 1e12 * total / edges.size();
        double s = wrap(delay - curve_ps.at(phase_codes[k]), 1e12 * clock_period);
        shift.delay_ps.push_back(delay);
        sum += s;
        low = std::min(low, s);
        high = std::max(high, s);
    }
    shift.mean_ps = sum / phase_codes.size();
    shift.spread_ps = high - low;
    return shift;
}

// ----------------------------------------------------------------------------
// Fit file
// ----------------------------------------------------------------------------

struct FitInput {
    std::string corner;
    double clock_to_bit_ps = 0;
    double pulse_start_ps = 0;
    std::vector<double> pulse_mv;
    std::vector<double> phase_ps;
    std::vector<Slicer> slicers;
    double noise_mv = 0;
    double slicer_noise_mv = 0;
    double h0_mv = 0;
    double h1_mv = 0;
};

// Pulse samples on a 1 ps grid from the launch of the bit to the end of the
// run, baseline removed
std::vector<double> pulse_samples(const Table& table, const std::string& column, double launch, double baseline_mv)
{
    const auto& t = table.columns[0];
    const auto& v = table[column];
    if (launch <= t.front() || launch >= t.back()) throw Failure("the launch lies outside the pulse run");
    std::vector<double> samples;
    for (int i = 0; launch + i * 1e-12 <= t.back(); ++i)
        samples.push_back(1e3 * value_at(t, v, launch + i * 1e-12) - baseline_mv);
    return samples;
}

void write_fit(std::ostream& out, const FitInput& fit)
{
    if (fit.phase_ps.size() != codes) throw Failure("the fit needs 64 phases");
    if (fit.slicers.size() != slicer_names.size()) throw Failure("the fit needs eight slicers");
    if (fit.pulse_mv.size() < 100) throw Failure("the pulse is shorter than 100 ps");
    char line[160];
    out << "# miyori-rx lane fit\n";
    out << "corner " << fit.corner << "\n";
    out << "ui_ps 50\nperiod_ps 200\n";
    std::snprintf(line, sizeof line, "clock_to_bit_ps %.3f\n", fit.clock_to_bit_ps);
    out << line;
    std::snprintf(line, sizeof line, "pulse_start_ps %.3f\npulse_step_ps 1\n", fit.pulse_start_ps);
    out << line;
    out << "pulse";
    for (double v : fit.pulse_mv) {
        std::snprintf(line, sizeof line, " %.4f", v);
        out << line;
    }
    out << "\n";
    for (int c = 0; c < codes; ++c) {
        std::snprintf(line, sizeof line, "phase %d %.3f\n", c, fit.phase_ps[c]);
        out << line;
    }
    for (const auto& s : fit.slicers) {
        std::snprintf(line, sizeof line, "slicer %s %.3f %.4f %.3f\n", s.name.c_str(), s.offset_mv, s.step_mv,
                      s.aperture_ps);
        out << line;
    }
    std::snprintf(line, sizeof line, "noise_mv_rms %.4f\nslicer_noise_mv_rms %.4f\nh0_mv %.3f\nh1_mv %.3f\n",
                  fit.noise_mv, fit.slicer_noise_mv, fit.h0_mv, fit.h1_mv);
    out << line;
}

// What the comparisons need back from a fit file
struct Fit {
    double clock_to_bit_ps = NAN;
    std::vector<double> phase_ps = std::vector<double>(codes, NAN);
    std::vector<Slicer> slicers;
};

Fit read_fit(const std::string& path)
{
    std::istringstream in(text_of(path));
    Fit fit;
    std::string line;
    while (std::getline(in, line)) {
        auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        auto w = words_of(line);
        if (w.empty()) continue;
        if (w[0] == "clock_to_bit_ps" && w.size() == 2) {
            fit.clock_to_bit_ps = to_number(w[1], "clock_to_bit_ps");
        } else if (w[0] == "phase") {
            if (w.size() != 3) throw Failure("garbled phase line in " + path);
            double value = to_number(w[1], "code");
            int code = static_cast<int>(value);
            if (code != value || code < 0 || code >= codes) throw Failure("phase code out of range in " + path);
            fit.phase_ps[code] = to_number(w[2], "phase");
        } else if (w[0] == "slicer") {
            if (w.size() != 5) throw Failure("garbled slicer line in " + path);
            fit.slicers.push_back({w[1], to_number(w[2], "offset"), to_number(w[3], "step"), to_number(w[4], "aperture")});
        }
    }
    if (std::isnan(fit.clock_to_bit_ps)) throw Failure(path + " lacks clock_to_bit_ps");
    for (double p : fit.phase_ps)
        if (std::isnan(p)) throw Failure(path + " lacks a phase line");
    if (fit.slicers.size() != slicer_names.size()) throw Failure(path + " must hold eight slicer lines");
    for (std::size_t i = 0; i < fit.slicers.size(); ++i)
        if (fit.slicers[i].name != slicer_names[i]) throw Failure(path + ": slicer lines out of order");
    return fit;
}

// ----------------------------------------------------------------------------
// Superposition of the pulse response against a PRBS run
// ----------------------------------------------------------------------------

struct Superposition {
    double error_max_mv = 0;
    double error_rms_mv = 0;
    int points = 0;
};

// Bit m (+1 or -1) is launched half a UI before its centre; the PRBS run's
// baseline is its mean over the last ten UI before the first launch. The
// comparison ends with the last bit, after which the transmitter idles.
Superposition superpose(const std::vector<double>& pulse_t, const std::vector<double>& pulse_v, double pulse_launch,
                        const std::vector<double>& prbs_t, const std::vector<double>& prbs_v, const Bits& bits,
                        double from)
{
    double pulse_base = mean_over(pulse_t, pulse_v, std::max(pulse_t.front(), pulse_launch - 10 * unit_interval), pulse_launch);
    double first_launch = bits.centres.front() - unit_interval / 2;
    double prbs_base = mean_over(prbs_t, prbs_v, std::max(prbs_t.front(), first_launch - 10 * unit_interval), first_launch);
    double last = bits.centres.back() + unit_interval / 2;
    double span = pulse_t.back() - pulse_launch;
    if (!(span > 0)) throw Failure("the pulse run ends before its launch");
    Superposition s;
    double squares = 0;
    for (std::size_t i = 0; i < prbs_t.size(); ++i) {
        double t = prbs_t[i];
        if (t < from || t > last) continue;
        double sum = prbs_base;
        for (std::size_t m = 0; m < bits.values.size(); ++m) {
            double age = t - (bits.centres[m] - unit_interval / 2);
            if (age < 0) break;
            if (age > span) continue;
            sum += (bits.values[m] ? 1.0 : -1.0) * (value_at(pulse_t, pulse_v, pulse_launch + age) - pulse_base);
        }
        double error = 1e3 * std::fabs(prbs_v[i] - sum);
        s.error_max_mv = std::max(s.error_max_mv, error);
        squares += error * error;
        ++s.points;
    }
    if (s.points < 100) throw Failure("fewer than 100 PRBS points after --from");
    s.error_rms_mv = std::sqrt(squares / s.points);
    return s;
}

// ----------------------------------------------------------------------------
// Noise
// ----------------------------------------------------------------------------

// rms of a noise density (V/sqrt(Hz)) over [from, to], weighted by the
// slicer's integration window of window_s (|sinc(pi f T)|^2, none for 0)
double integrate_noise(const std::vector<double>& f, const std::vector<double>& density, double from, double to,
                       double window_s)
{
    if (!(to > from)) throw Failure("the noise band is empty");
    if (window_s < 0) throw Failure("the integration window must not be negative");
    if (f.front() > from * 1.0001 || f.back() < to * 0.9999) throw Failure("the noise run does not span the band");
    auto weight = [&](double x) {
        double a = 3.14159265358979323846 * x * window_s;
        return a < 1e-9 ? 1.0 : std::pow(std::sin(a) / a, 2);
    };
    const int parts = 20;
    double power = 0;
    for (std::size_t i = 1; i < f.size(); ++i) {
        double a = std::max(f[i - 1], from), b = std::min(f[i], to);
        if (b <= a) continue;
        for (int k = 0; k < parts; ++k) {
            double x0 = a + (b - a) * k / parts, x1 = a + (b - a) * (k + 1) / parts;
            double s0 = value_at(f, density, x0), s1 = value_at(f, density, x1);
            if (s0 < 0 || s1 < 0) throw Failure("negative noise density");
            power += 0.5 * (s0 * s0 * weight(x0) + s1 * s1 * weight(x1)) * (x1 - x0);
        }
    }
    return std::sqrt(power);
}

// StrongARM input-referred noise from its integration phase. Each integrating
// node holds kT/C when precharge ends, and the pair's drain current noise
// (4kT gamma gm a device, the trim pair adding trim_ratio of it) is
// integrated on C until the latch takes over. With the integration gain
// A = gm T / C both refer to the input, and T drops out:
//   sigma^2 = 2kT / (C A^2) + 4kT gamma (1 + trim_ratio) / (A C)
// A is the first peak of the gain of dp - dn over two runs at opposite
// inputs, where the pair hands over to the latch. The split that the latch
// regenerates later is not integration gain. C is the charge that the
// slicer's ground takes up to then over twice the common-mode drop.
struct SlicerNoise {
    double sigma_mv = 0;
    double reset_mv = 0;
    double thermal_mv = 0;
};

SlicerNoise slicer_noise(double cap_f, double gain, double temp_c, double gamma, double trim_ratio)
{
    if (!(cap_f > 0) || !(gain > 0)) throw Failure("capacitance and gain must be positive");
    double kt = boltzmann * (temp_c + 273.15);
    double reset = 2 * kt / (cap_f * gain * gain);
    double thermal = 4 * kt * gamma * (1 + trim_ratio) / (gain * cap_f);
    SlicerNoise n;
    n.reset_mv = 1e3 * std::sqrt(reset);
    n.thermal_mv = 1e3 * std::sqrt(thermal);
    n.sigma_mv = 1e3 * std::sqrt(reset + thermal);
    return n;
}

struct Integration {
    double gain = 0;
    double time_s = 0;     // from the clock's 50 % crossing to the largest gain
    double drop_v = 0;
    double cap_f = 0;
};

// Runs at +input and -input: columns clk, dp, dn and the slicer's ground current
Integration integration_of(const Table& plus, const Table& minus, double input_v, double vdd)
{
    if (!(input_v > 0)) throw Failure("the input must be positive");
    const auto& t = plus.columns[0];
    auto clock = crossings(t, plus["clk"], vdd / 2, true);
    if (clock.empty()) throw Failure("no clock edge in the slicer run");
    double edge = clock.front();
    const auto& dp = plus["dp"];
    const auto& dn = plus["dn"];
    const auto& mt = minus.columns[0];
    Integration in;
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] < edge || t[i] > edge + 40e-12) continue;
        double other = value_at(mt, minus["dp"], t[i]) - value_at(mt, minus["dn"], t[i]);
        double gain = std::fabs((dp[i] - dn[i]) - other) / (2 * input_v);
        if (gain < 0.5 * in.gain) break;
        if (gain > in.gain) {
            in.gain = gain;
            in.time_s = t[i] - edge;
            in.drop_v = vdd - 0.5 * (dp[i] + dn[i]);
        }
    }
    if (!(in.gain > 0) || !(in.drop_v > 0)) throw Failure("no integration found after the clock edge");
    const auto& current = plus["isl"];
    double charge = 0;
    double from = edge - 20e-12, to = edge + in.time_s;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double a = std::max(t[i - 1], from), b = std::min(t[i], to);
        if (b > a) charge += 0.5 * (value_at(t, current, a) + value_at(t, current, b)) * (b - a);
    }
    in.cap_f = charge / (2 * in.drop_v);
    if (!(in.cap_f > 0)) throw Failure("the slicer's ground took no charge");
    return in;
}

// ----------------------------------------------------------------------------
// Threshold reach
// ----------------------------------------------------------------------------

// Reach |offset| + |h1| + H/2 bounds the DAC excursion from code 32 that the
// vertical scan needs on either branch. The spare is the smaller end of the
// DAC's range, 31 steps up, less that reach.
struct Reach {
    double max_mv = -INFINITY;
    double spare_mv = INFINITY;
    std::string worst;
    std::string tightest;
};

Reach reach_of(const std::vector<Slicer>& slicers, double h1_mv, double height_mv)
{
    if (!(height_mv > 0)) throw Failure("eye height must be positive for the reach");
    Reach r;
    for (const auto& s : slicers) {
        double reach = std::fabs(s.offset_mv) + std::fabs(h1_mv) + height_mv / 2;
        double spare = 31 * s.step_mv - reach;
        if (reach > r.max_mv) r.max_mv = reach, r.worst = s.name;
        if (spare < r.spare_mv) r.spare_mv = spare, r.tightest = s.name;
    }
    return r;
}

// ----------------------------------------------------------------------------
// Model against transistors
// ----------------------------------------------------------------------------

// Opening curve of 'miyori eye --dump': delay from the eye centre (ps), opening (mV)
struct Opening {
    std::vector<double> delay_ps;
    std::vector<double> opening_mv;
};

Opening read_opening(const std::string& path)
{
    std::istringstream in(text_of(path));
    Opening o;
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        if (line.rfind("# opening", 0) == 0) {
            inside = true;
            continue;
        }
        if (!inside) continue;
        auto w = words_of(line);
        if (w.empty() || w[0][0] == '#') continue;
        if (w.size() != 2) throw Failure("garbled opening line in " + path + ": " + line);
        o.delay_ps.push_back(to_number(w[0], "delay"));
        o.opening_mv.push_back(to_number(w[1], "opening"));
    }
    if (o.delay_ps.size() < 10) throw Failure(path + " holds no opening curve");
    for (std::size_t i = 1; i < o.delay_ps.size(); ++i)
        if (!(o.delay_ps[i] > o.delay_ps[i - 1])) throw Failure(path + ": opening delays do not rise");
    return o;
}

struct Walls {
    double left_ps;
    double right_ps;
};

// Where the opening first falls to zero on each side of the centre (delay 0),
// interpolated between the last open and the first closed point
Walls walls_of(const Opening& o)
{
    std::size_t centre = 0;
    for (std::size_t i = 0; i < o.delay_ps.size(); ++i)
        if (std::fabs(o.delay_ps[i]) < std::fabs(o.delay_ps[centre])) centre = i;
    if (!(o.opening_mv[centre] > 0)) throw Failure("the eye is closed at its centre");
    auto cross = [&](std::size_t open, std::size_t shut) {
        double a = o.opening_mv[open], b = o.opening_mv[shut];
        return o.delay_ps[open] + (o.delay_ps[shut] - o.delay_ps[open]) * a / (a - b);
    };
    Walls w{NAN, NAN};
    for (std::size_t i = centre; i-- > 0;)
        if (o.opening_mv[i] <= 0) {
            w.left_ps = cross(i + 1, i);
            break;
        }
    for (std::size_t i = centre + 1; i < o.delay_ps.size(); ++i)
        if (o.opening_mv[i] <= 0) {
            w.right_ps = cross(i - 1, i);
            break;
        }
    if (std::isnan(w.left_ps) || std::isnan(w.right_ps)) throw Failure("the eye does not close on both sides");
    return w;
}

// Sampling instant of phase 0's code c, averaged over the four phases (codes
// c + 16k, each with its own slicers' mean aperture), as an offset from the
// transistor eye's centre. centre_ps is that centre after the launch of a bit.
double sampling_offset_ps(const Fit& fit, int code, int phase, double centre_ps)
{
    int c = (code + codes_per_phase * phase) % codes;
    double aperture = 0.5 * (fit.slicers[2 * phase].aperture_ps + fit.slicers[2 * phase + 1].aperture_ps);
    return wrap(fit.clock_to_bit_ps + fit.phase_ps[c] + aperture - centre_ps, 1e12 * unit_interval);
}

double code_offset_ps(const Fit& fit, int code, double centre_ps)
{
    double sum = 0;
    for (int k = 0; k < 4; ++k) sum += sampling_offset_ps(fit, code, k, centre_ps);
    return sum / 4;
}

struct Agreement {
    double height_error_pct;
    double width_error_pct;
    double scan_centre_pct;
    double scan_left_pct;
    double scan_right_pct;
    double scan_error_pct;
    double phase_offset_ps;
    double phase_offset_max_ps;
    double wall_left_ps;
    double wall_right_ps;
    double scan_left_ps;
    double scan_right_ps;
};

int code_figure(const std::map<std::string, double>& model, const std::string& name)
{
    double value = figure(model, name, "the model's figures");
    int code = static_cast<int>(value);
    if (code != value || code < 0 || code >= codes) throw Failure(name + " is not a code of 0 to 63");
    return code;
}

Agreement agree(const std::map<std::string, double>& model, const std::map<std::string, double>& eye,
                const Opening& opening, const Fit& fit)
{
    double height = figure(eye, "eye_height_mv", "the transistor eye");
    double width_ui = figure(eye, "eye_width_ui", "the transistor eye");
    double centre_ps = 1e12 * (figure(eye, "eye_delay_s", "the transistor eye") + unit_interval / 2);
    if (!(height > 0) || !(width_ui > 0)) throw Failure("the transistor eye is closed");
    double width_ps = width_ui * 1e12 * unit_interval;

    Agreement a;
    a.height_error_pct = 100 * std::fabs(figure(model, "eye_height_mv", "the model") - height) / height;
    a.width_error_pct = 100 * std::fabs(figure(model, "eye_width_ui", "the model") - width_ui) / width_ui;
    a.scan_centre_pct = 100 * std::fabs(figure(model, "scan_centre_mv", "the model") - height) / height;

    Walls walls = walls_of(opening);
    a.wall_left_ps = walls.left_ps;
    a.wall_right_ps = walls.right_ps;
    a.scan_left_ps = code_offset_ps(fit, code_figure(model, "scan_left_code"), centre_ps);
    a.scan_right_ps = code_offset_ps(fit, code_figure(model, "scan_right_code"), centre_ps);
    a.scan_left_pct = 100 * std::fabs(a.scan_left_ps - walls.left_ps) / width_ps;
    a.scan_right_pct = 100 * std::fabs(a.scan_right_ps - walls.right_ps) / width_ps;
    a.scan_error_pct = std::max({a.scan_centre_pct, a.scan_left_pct, a.scan_right_pct});

    a.phase_offset_ps = 0;
    a.phase_offset_max_ps = 0;
    for (int k = 0; k < 4; ++k) {
        int code = code_figure(model, "pi_code" + std::to_string(k));
        double aperture = 0.5 * (fit.slicers[2 * k].aperture_ps + fit.slicers[2 * k + 1].aperture_ps);
        double offset = wrap(fit.clock_to_bit_ps + fit.phase_ps[code] + aperture - centre_ps, 1e12 * unit_interval);
        a.phase_offset_ps += offset / 4;
        if (std::fabs(offset) > std::fabs(a.phase_offset_max_ps)) a.phase_offset_max_ps = offset;
    }
    return a;
}

// ----------------------------------------------------------------------------
// Launch timing of data against clk_word
// ----------------------------------------------------------------------------

struct Launch {
    double min_s = INFINITY;
    double max_s = -INFINITY;
    int transitions = 0;
};

// Delay of every data transition after the latest falling clk_word edge
Launch launch_delays(const Table& table, double vdd, double from)
{
    const auto& t = table.columns[0];
    auto falls = crossings(t, table["clk_word"], vdd / 2, false);
    Launch launch;
    for (int bit = 0; bit < 16; ++bit) {
        const auto& v = table["data" + std::to_string(bit)];
        for (bool rising : {true, false}) {
            for (double edge : crossings(t, v, vdd / 2, rising)) {
                if (edge < from) continue;
                auto after = std::upper_bound(falls.begin(), falls.end(), edge);
                if (after == falls.begin()) continue;
                double delay = edge - *(after - 1);
                launch.min_s = std::min(launch.min_s, delay);
                launch.max_s = std::max(launch.max_s, delay);
                ++launch.transitions;
            }
        }
    }
    if (launch.transitions == 0) throw Failure("no data transition after a clk_word fall");
    return launch;
}

// ----------------------------------------------------------------------------
// Two runs of one deck: edge times and periods
// ----------------------------------------------------------------------------

struct EdgeAgreement {
    double edge_max_ps = 0;
    double period_max_ps = 0;
    int edges = 0;
};

// Every rising and falling edge of each named column after 'from' in both
// runs, paired in order; periods of the last column's rising edges
EdgeAgreement edge_agreement(const Table& first, const Table& second, const std::vector<std::string>& names,
                             double vdd, double from)
{
    if (names.empty()) throw Failure("no column to compare");
    EdgeAgreement a;
    for (const auto& name : names) {
        for (bool rising : {true, false}) {
            auto x = edges_after(first, name, vdd / 2, rising, from);
            auto y = edges_after(second, name, vdd / 2, rising, from);
            if (x.size() < 2) throw Failure("fewer than two edges of " + name);
            if (x.size() != y.size()) throw Failure("the runs differ in the count of edges of " + name);
            for (std::size_t i = 0; i < x.size(); ++i) {
                a.edge_max_ps = std::max(a.edge_max_ps, 1e12 * std::fabs(x[i] - y[i]));
                ++a.edges;
                if (name == names.back() && rising && i > 0)
                    a.period_max_ps = std::max(a.period_max_ps, 1e12 * std::fabs((x[i] - x[i - 1]) - (y[i] - y[i - 1])));
            }
        }
    }
    return a;
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

using Options = std::map<std::string, std::string>;

Options options(int argc, char** argv, int first)
{
    Options o;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw Failure("bad argument " + key);
        o[key.substr(2)] = argv[i + 1];
    }
    return o;
}

std::string need(const Options& o, const std::string& key)
{
    auto it = o.find(key);
    if (it == o.end()) throw Failure("missing --" + key);
    return it->second;
}

double number(const Options& o, const std::string& key) { return to_number(need(o, key), key); }

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::stringstream in(text);
    for (std::string part; std::getline(in, part, separator);)
        if (!part.empty()) parts.push_back(part);
    return parts;
}

void print(const std::string& name, double value)
{
    char line[128];
    std::snprintf(line, sizeof line, "%s = %.4g", name.c_str(), value);
    std::cout << line << "\n";
}

// Half the difference of two runs of opposite polarity, on the first run's
// time points. What the slicers' clocks and kickback add to both cancels,
// and the pulse remains.
std::vector<double> half_difference(const Table& plus, const Table& minus, const std::string& column)
{
    const auto& tp = plus.columns[0];
    const auto& tm = minus.columns[0];
    if (tm.front() > tp.front() + 1e-12 || tm.back() < tp.back() - 1e-12)
        throw Failure("the opposite run does not span the first run");
    const auto& vp = plus[column];
    const auto& vm = minus[column];
    std::vector<double> half(tp.size());
    for (std::size_t i = 0; i < tp.size(); ++i) half[i] = 0.5 * (vp[i] - value_at(tm, vm, tp[i]));
    return half;
}

int pins_command(const Options& o)
{
    double value = number(o, "code");
    int code = static_cast<int>(value);
    if (code != value) throw Failure("interpolator code must be an integer");
    Pins pins = pins_of(code);
    for (int e : pins.enables) std::cout << e << " ";
    std::cout << pins.qi << " " << pins.qq << "\n";
    return 0;
}

int difference_command(const Options& o)
{
    auto plus = read_table(need(o, "plus"));
    auto minus = read_table(need(o, "minus"));
    std::string column = need(o, "column");
    auto half = half_difference(plus, minus, column);
    std::ofstream out(need(o, "out"));
    if (!out) throw Failure("cannot write " + need(o, "out"));
    out << "time " << column << "\n";
    char line[64];
    for (std::size_t i = 0; i < half.size(); ++i) {
        std::snprintf(line, sizeof line, "%.9e %.9e\n", plus.columns[0][i], half[i]);
        out << line;
    }
    if (!out) throw Failure("cannot write " + need(o, "out"));
    return 0;
}

int shift_command(const Options& o)
{
    auto curve = read_phase_curve(need(o, "phase"));
    auto table = read_table(need(o, "wave"));
    std::vector<int> phase_codes;
    for (const auto& c : split(need(o, "codes"), ',')) {
        double value = to_number(c, "code");
        if (value != static_cast<int>(value) || value < 0 || value >= codes) throw Failure("bad code " + c);
        phase_codes.push_back(static_cast<int>(value));
    }
    if (phase_codes.size() != 4) throw Failure("--codes needs four codes");
    auto shift = clock_shift(table, curve, phase_codes, number(o, "vdd"), number(o, "clock-edge-s"), number(o, "from"));
    for (std::size_t k = 0; k < shift.delay_ps.size(); ++k) print("lane_ph" + std::to_string(k) + "_delay_ps", shift.delay_ps[k]);
    print("clock_path_shift_ps", shift.mean_ps);
    print("clock_path_shift_spread_ps", shift.spread_ps);
    return 0;
}

int fit_command(const Options& o)
{
    FitInput fit;
    fit.corner = need(o, "corner");
    auto table = read_table(need(o, "pulse-wave"));
    double launch = number(o, "pulse-launch-s");
    fit.pulse_mv = pulse_samples(table, need(o, "column"), launch, number(o, "baseline-mv"));
    double shift = number(o, "shift-ps");
    for (double d : read_phase_curve(need(o, "phase"))) fit.phase_ps.push_back(d + shift);
    fit.slicers = read_trips(need(o, "trips"));
    fit.clock_to_bit_ps = number(o, "clock-to-bit-ps");
    fit.noise_mv = number(o, "noise-mv");
    fit.slicer_noise_mv = number(o, "slicer-noise-mv");
    fit.h0_mv = number(o, "h0-mv");
    fit.h1_mv = number(o, "h1-mv");
    if (!(fit.noise_mv > 0) || !(fit.slicer_noise_mv > 0) || !(fit.h0_mv > 0))
        throw Failure("noise and h0 must be positive");
    std::ofstream out(need(o, "out"));
    if (!out) throw Failure("cannot write " + need(o, "out"));
    write_fit(out, fit);
    print("fit_pulse_samples", static_cast<double>(fit.pulse_mv.size()));
    return 0;
}

int superpose_command(const Options& o)
{
    auto pulse = read_table(need(o, "pulse-wave"));
    auto prbs = read_table(need(o, "prbs-wave"));
    std::string column = need(o, "column");
    auto bits = read_bits(need(o, "bits"));
    double h0 = number(o, "h0-mv");
    if (!(h0 > 0)) throw Failure("h0 must be positive");
    auto s = superpose(pulse.columns[0], pulse[column], number(o, "pulse-launch-s"), prbs.columns[0], prbs[column],
                       bits, number(o, "from"));
    print("superposition_error_mv", s.error_max_mv);
    print("superposition_error_pct", 100 * s.error_max_mv / h0);
    print("superposition_rms_mv", s.error_rms_mv);
    return 0;
}

int noise_command(const Options& o)
{
    auto table = read_table(need(o, "wave"));
    if (table.names.size() != 2) throw Failure("the noise file must hold frequency and one density");
    double window = 1e-12 * number(o, "window-ps");
    const auto& f = table.columns[0];
    const auto& d = table.columns[1];
    double from = number(o, "from-hz"), to = number(o, "to-hz");
    print("noise_mv_rms", 1e3 * integrate_noise(f, d, from, to, window));
    print("noise_unweighted_mv_rms", 1e3 * integrate_noise(f, d, from, to, 0));
    return 0;
}

int slicer_noise_command(const Options& o)
{
    auto in = integration_of(read_table(need(o, "plus")), read_table(need(o, "minus")), 1e-3 * number(o, "input-mv"),
                             number(o, "vdd"));
    auto n = slicer_noise(in.cap_f, in.gain, number(o, "temp-c"), 1.0, 0.5);
    print("integration_gain", in.gain);
    print("integration_ps", 1e12 * in.time_s);
    print("integration_drop_v", in.drop_v);
    print("node_cap_ff", 1e15 * in.cap_f);
    print("slicer_noise_mv_rms", n.sigma_mv);
    print("slicer_reset_noise_mv_rms", n.reset_mv);
    print("slicer_thermal_noise_mv_rms", n.thermal_mv);
    return 0;
}

int reach_command(const Options& o)
{
    auto r = reach_of(read_trips(need(o, "trips")), number(o, "h1-mv"), number(o, "height-mv"));
    print("reach_max_mv", r.max_mv);
    print("reach_spare_mv", r.spare_mv);
    std::cout << "reach_worst_slicer " << r.worst << "\nreach_tightest_slicer " << r.tightest << "\n";
    return 0;
}

int agree_command(const Options& o)
{
    auto a = agree(read_figures(need(o, "model")), read_figures(need(o, "eye")), read_opening(need(o, "dump")),
                   read_fit(need(o, "fit")));
    print("height_error_pct", a.height_error_pct);
    print("width_error_pct", a.width_error_pct);
    print("scan_centre_error_pct", a.scan_centre_pct);
    print("scan_left_error_pct", a.scan_left_pct);
    print("scan_right_error_pct", a.scan_right_pct);
    print("scan_error_pct", a.scan_error_pct);
    print("eye_wall_left_ps", a.wall_left_ps);
    print("eye_wall_right_ps", a.wall_right_ps);
    print("scan_left_ps", a.scan_left_ps);
    print("scan_right_ps", a.scan_right_ps);
    print("phase_offset_ps", a.phase_offset_ps);
    print("phase_offset_max_ps", a.phase_offset_max_ps);
    return 0;
}

int launch_command(const Options& o)
{
    auto table = read_table(need(o, "wave"));
    double from = o.count("from") ? to_number(o.at("from"), "from") : 0.0;
    auto launch = launch_delays(table, number(o, "vdd"), from);
    print("data_launch_min_ps", launch.min_s * 1e12);
    print("data_launch_max_ps", launch.max_s * 1e12);
    print("data_transitions", launch.transitions);
    return 0;
}

int edges_command(const Options& o)
{
    auto a = edge_agreement(read_table(need(o, "first")), read_table(need(o, "second")), split(need(o, "columns"), ','),
                            number(o, "vdd"), number(o, "from"));
    print("edge_shift_max_ps", a.edge_max_ps);
    print("period_shift_max_ps", a.period_max_ps);
    print("edges_compared", a.edges);
    return 0;
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

int passed = 0;
int failed = 0;

void expect(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << "\n";
    }
}

bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

template <typename F>
void expect_failure(F f, const std::string& what)
{
    try {
        f();
        expect(false, what);
    } catch (const Failure&) {
        expect(true, what);
    }
}

std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = "build/unit/lanetool-test-" + name;
    std::ofstream(path) << text;
    return path;
}

std::string trips_text(double offset_up0, double offset_dn3)
{
    std::ostringstream t;
    for (const auto& name : slicer_names) {
        double offset = name == "up0" ? offset_up0 : name == "dn3" ? offset_dn3 : 1.0;
        t << name << " " << offset << " 3.0 " << (name[0] == 'u' ? 6.0 : 8.0) << "\n";
    }
    return t.str();
}

// wave with a column a function of time, 1 ps grid
std::string wave_text(const std::vector<std::string>& names, double stop,
                      const std::function<std::vector<double>(double)>& values)
{
    std::ostringstream w;
    w << "time";
    for (const auto& n : names) w << " " << n;
    w << "\n";
    for (int i = 0; i * 1e-12 <= stop + 1e-18; ++i) {
        double t = i * 1e-12;
        w << t;
        for (double v : values(t)) w << " " << v;
        w << "\n";
    }
    return w.str();
}

// clock of 10 ps ramps, crossing high / 2 at delay and half a period later
double square(double t, double period, double delay, double high)
{
    const double ramp = 10e-12;
    double p = std::fmod(t - delay + ramp / 2, period);
    if (p < 0) p += period;
    if (p < ramp) return high * p / ramp;
    if (p < period / 2) return high;
    if (p < period / 2 + ramp) return high * (1 - (p - period / 2) / ramp);
    return 0.0;
}

void test_pins()
{
    auto same = [](const Pins& p, int cells, int qi, int qq) {
        for (int k = 0; k < 16; ++k)
            if (p.enables[k] != (k < cells ? 1 : 0)) return false;
        return p.qi == qi && p.qq == qq;
    };
    expect(same(pins_of(0), 0, 0, 0), "code 0: no cell on cq, ck0 and ck90");
    expect(same(pins_of(5), 5, 0, 0), "code 5: five cells on cq");
    expect(same(pins_of(16), 16, 1, 0), "code 16: all cells on cq, ci from ck180");
    expect(same(pins_of(20), 12, 1, 0), "code 20: twelve cells on cq in quadrant 1");
    expect(same(pins_of(32), 0, 1, 1), "code 32: ci from ck180, cq from ck270");
    expect(same(pins_of(48), 16, 0, 1), "code 48: all cells on cq, ci from ck0");
    expect(same(pins_of(63), 1, 0, 1), "code 63: one cell on cq");
    int worst = 0;
    for (int c = 0; c < codes; ++c) {
        Pins a = pins_of(c), b = pins_of((c + 1) % codes);
        int changed = (a.qi != b.qi) + (a.qq != b.qq);
        for (int k = 0; k < 16; ++k) changed += a.enables[k] != b.enables[k];
        worst = std::max(worst, changed);
    }
    expect(worst == 2, "a code step moves at most one enable and one select");
    expect_failure([] { pins_of(64); }, "code 64 fails");
    expect_failure([] { pins_of(-1); }, "code -1 fails");
}

void test_shift()
{
    // phase curve 40 + 3.125 c; the lane adds 7 ps to every phase
    std::string curve;
    for (int c = 0; c < codes; ++c) curve += std::to_string(c) + " " + std::to_string(40 + 3.125 * c) + "\n";
    auto delay = read_phase_curve(write_file("curve.txt", curve));
    double edge = 112.5e-12;
    auto text = wave_text({"ph0", "ph1", "ph2", "ph3"}, 2000e-12, [&](double t) {
        std::vector<double> v;
        for (int k = 0; k < 4; ++k) v.push_back(square(t, clock_period, edge + (47 + 50 * k) * 1e-12, 0.7));
        return v;
    });
    auto table = read_table(write_file("phases.txt", text));
    auto s = clock_shift(table, delay, {0, 16, 32, 48}, 0.7, edge, 600e-12);
    expect(near(s.mean_ps, 7, 0.3), "clock path shift of 7 ps");
    expect(near(s.spread_ps, 0, 0.3), "no spread between phases");
    expect(near(s.delay_ps[2], 147, 0.3), "ph2 sits 147 ps after ck0");
    auto late = clock_shift(table, delay, {1, 17, 33, 49}, 0.7, edge, 600e-12);
    expect(near(late.mean_ps, 7 - 3.125, 0.3), "a code later in the curve lowers the shift");
    // a phase beyond one period wraps
    std::string wrapped;
    for (int c = 0; c < codes; ++c) wrapped += std::to_string(c) + " " + std::to_string(240 + 3.125 * c) + "\n";
    auto w = clock_shift(table, read_phase_curve(write_file("curve_wrapped.txt", wrapped)), {0, 16, 32, 48}, 0.7, edge,
                         600e-12);
    expect(near(w.mean_ps, 7, 0.3), "a curve written one period late gives the same shift");
    expect_failure([&] { clock_shift(table, delay, {0, 16, 32, 48}, 0.7, edge, 1990e-12); }, "too few edges fail");
    expect_failure([] { read_phase_curve(write_file("short.txt", "0 20\n1 23\n")); }, "short phase curve fails");
    expect_failure([] { read_phase_curve(write_file("garbled_curve.txt", "0 20 x\n")); }, "garbled phase curve fails");
}

void test_fit()
{
    // pulse: baseline 10 mV, a 40 mV triangle peaking 600 ps after launch at 1 ns
    auto text = wave_text({"vsl"}, 2500e-12, [](double t) {
        double age = t - 1000e-12;
        double bump = std::max(0.0, 1 - std::fabs(age - 600e-12) / 50e-12);
        return std::vector<double>{0.010 + 0.040 * bump};
    });
    auto table = read_table(write_file("pulse.txt", text));
    auto samples = pulse_samples(table, "vsl", 1000e-12, 10.0);
    expect(samples.size() == 1501, "pulse samples from launch to the end, 1 ps apart");
    expect(near(samples[600], 40, 1e-6) && near(samples[0], 0, 1e-6), "pulse peak 40 mV at 600 ps, baseline removed");
    expect_failure([&] { pulse_samples(table, "vsl", 3000e-12, 10.0); }, "launch after the run fails");

    FitInput fit;
    fit.corner = "tt";
    fit.clock_to_bit_ps = 62.5;
    fit.pulse_mv = samples;
    for (int c = 0; c < codes; ++c) fit.phase_ps.push_back(40 + 3.125 * c);
    fit.slicers = read_trips(write_file("trips.txt", trips_text(2.0, -4.0)));
    fit.noise_mv = 0.8;
    fit.slicer_noise_mv = 1.1;
    fit.h0_mv = 40;
    fit.h1_mv = -4;
    std::string path = "build/unit/lanetool-test-fit.txt";
    {
        std::ofstream out(path);
        write_fit(out, fit);
    }
    auto back = read_fit(path);
    expect(near(back.clock_to_bit_ps, 62.5, 1e-9), "fit keeps clock_to_bit_ps");
    expect(near(back.phase_ps[63], 40 + 3.125 * 63, 1e-3), "fit keeps the phase curve");
    expect(back.slicers[7].name == "dn3" && near(back.slicers[7].offset_mv, -4, 1e-9), "fit keeps slicer order");
    expect(text_of(path).find("slicer_noise_mv_rms 1.1000") != std::string::npos, "fit holds the slicer noise");
    fit.slicers.pop_back();
    expect_failure([&] { std::ostringstream o; write_fit(o, fit); }, "a fit with seven slicers fails");
    expect_failure([] { read_trips(write_file("trips_short.txt", "up0 1.0 3.0\n")); }, "garbled trip file fails");
    std::string swapped = trips_text(0, 0);
    std::swap(swapped[0], swapped[1]);
    expect_failure([&] { read_trips(write_file("trips_order.txt", swapped)); }, "a misnamed slicer fails");
    expect_failure([] { read_fit(write_file("fit_empty.txt", "corner tt\n")); }, "a fit without phases fails");
}

void test_superpose()
{
    // a linear channel: the PRBS run is the exact sum, then one bit is compressed by 3 mV
    auto pulse_shape = [](double age) { return age < 0 ? 0.0 : 0.030 * std::exp(-age / 60e-12) * (age / 60e-12); };
    auto pulse = read_table(write_file("sup_pulse.txt", wave_text({"out"}, 1200e-12, [&](double t) {
        return std::vector<double>{0.2 + pulse_shape(t - 400e-12)};
    })));
    Bits bits;
    int pattern[] = {1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0};
    for (int m = 0; m < 12; ++m) {
        bits.values.push_back(pattern[m]);
        bits.centres.push_back(600e-12 + m * unit_interval + unit_interval / 2);
    }
    auto exact = [&](double t) {
        double sum = 0.25;
        for (int m = 0; m < 12; ++m) sum += (pattern[m] ? 1 : -1) * pulse_shape(t - 600e-12 - m * unit_interval);
        return sum;
    };
    auto linear = read_table(write_file("sup_linear.txt", wave_text({"out"}, 1600e-12, [&](double t) {
        return std::vector<double>{exact(t)};
    })));
    auto s = superpose(pulse.columns[0], pulse["out"], 400e-12, linear.columns[0], linear["out"], bits, 600e-12);
    expect(s.error_max_mv < 0.05, "a linear run superposes within 0.05 mV");
    auto bent = read_table(write_file("sup_bent.txt", wave_text({"out"}, 1600e-12, [&](double t) {
        return std::vector<double>{exact(t) - (std::fabs(t - 1000e-12) < 1e-13 ? 0.003 : 0.0)};
    })));
    auto b = superpose(pulse.columns[0], pulse["out"], 400e-12, bent.columns[0], bent["out"], bits, 600e-12);
    expect(near(b.error_max_mv, 3, 0.05), "a 3 mV compression reads 3 mV");
    expect_failure([&] { superpose(pulse.columns[0], pulse["out"], 400e-12, linear.columns[0], linear["out"], bits, 1590e-12); },
                   "too short a window fails");
    expect_failure([] { read_bits(write_file("bits_garbled.txt", "0 2 1e-9\n1 1 2e-9\n")); }, "a bit of 2 fails");
}

void test_noise()
{
    // flat 10 nV/sqrt(Hz) over 1 to 26 GHz: 10n * sqrt(25e9) = 1.58 mV
    std::vector<double> f, d;
    for (int i = 0; i <= 100; ++i) {
        f.push_back(1e8 * std::pow(10.0, 3.0 * i / 100));
        d.push_back(f.back() < 26e9 ? 10e-9 : 0.0);
    }
    double rms = integrate_noise(f, d, 1e9, 26e9, 0);
    expect(near(rms, 1.581e-3, 0.03e-3), "flat density integrates to 1.58 mV");
    expect(near(integrate_noise(f, d, 1e9, 6e9, 0), 0.707e-3, 0.01e-3), "a fifth of the band gives 0.71 mV");
    expect_failure([&] { integrate_noise(f, d, 1e7, 26e9, 0); }, "a band beyond the run fails");

    // flat 10 nV/sqrt(Hz) to 10 THz through a 5 ps window: noise bandwidth 1 / 2T = 100 GHz
    std::vector<double> wide_f, wide_d;
    for (int i = 0; i <= 400; ++i) {
        wide_f.push_back(1e6 * std::pow(10.0, 7.0 * i / 400));
        wide_d.push_back(10e-9);
    }
    expect(near(integrate_noise(wide_f, wide_d, 1e6, 1e13, 5e-12), 10e-9 * std::sqrt(100e9), 0.05e-3),
           "a 5 ps window passes 100 GHz of noise");
    expect(near(integrate_noise(wide_f, wide_d, 1e6, 1e13, 10e-12), 10e-9 * std::sqrt(50e9), 0.05e-3),
           "a 10 ps window passes 50 GHz");
    expect_failure([&] { integrate_noise(wide_f, wide_d, 1e6, 1e13, -1e-12); }, "a negative window fails");

    // 1 fF, gain 4, 27 C: reset 2kT/C/16, thermal 6kT/(4 C)
    auto n = slicer_noise(1e-15, 4, 26.85, 1.0, 0.5);
    double kt = boltzmann * 300;
    expect(near(n.reset_mv, 1e3 * std::sqrt(2 * kt / 1e-15 / 16), 1e-6), "reset noise 2kT/C over A squared");
    expect(near(n.thermal_mv, 1e3 * std::sqrt(6 * kt / 4e-15), 1e-6), "thermal noise of both pairs");
    auto doubled = slicer_noise(1e-15, 8, 26.85, 1.0, 0.5);
    expect(doubled.sigma_mv < n.sigma_mv / 1.4, "twice the gain lowers the noise by more than 1.4");
    expect_failure([] { slicer_noise(0, 4, 27, 1, 0.5); }, "zero capacitance fails");

    // integration: nodes fall at 20 mV/ps from the clock edge at 100 ps, split by
    // gain 3 times the input up to 110 ps, then converge, and the latch splits
    // them 5 times the input from 125 ps; 40 uA into 2 x 1 fF
    auto run = [](double sign) {
        return [=](double t) {
            double age = std::max(0.0, t - 100e-12);
            double common = 0.7 - std::min(0.5, 2e10 * age);
            double split = 3 * sign * 2e-3 * (age < 10e-12 ? age / 10e-12 : std::max(0.0, 1 - (age - 10e-12) / 10e-12));
            if (age > 25e-12) split = 5 * sign * 2e-3 * std::min(1.0, (age - 25e-12) / 5e-12);
            double clock = std::min(0.7, std::max(0.0, (t - 90e-12) * 0.7 / 20e-12));
            double current = (age > 0 && age < 25e-12) ? 40e-6 : 0.0;
            return std::vector<double>{clock, common - split / 2, common + split / 2, current};
        };
    };
    auto plus = read_table(write_file("int_plus.txt", wave_text({"clk", "dp", "dn", "isl"}, 200e-12, run(1))));
    auto minus = read_table(write_file("int_minus.txt", wave_text({"clk", "dp", "dn", "isl"}, 200e-12, run(-1))));
    auto in = integration_of(plus, minus, 2e-3, 0.7);
    expect(near(in.gain, 3, 0.01), "integration gain 3");
    expect(near(in.time_s, 10e-12, 0.6e-12), "integration ends 10 ps after the clock");
    expect(near(in.drop_v, 0.2, 0.01), "common mode falls 0.2 V by then");
    expect(near(in.cap_f, 1e-15, 0.1e-15), "node capacitance 1 fF");
    auto swapped = integration_of(minus, plus, 2e-3, 0.7);
    expect(near(swapped.gain, 3, 0.01), "the gain is the same with the runs swapped");
    auto flat = read_table(write_file("int_flat.txt", wave_text({"clk", "dp", "dn", "isl"}, 80e-12, [](double) {
        return std::vector<double>{0.0, 0.7, 0.7, 0.0};
    })));
    expect_failure([&] { integration_of(flat, flat, 2e-3, 0.7); }, "a run without a clock edge fails");
}

void test_reach()
{
    // |offset| + |h1| + H/2 with 3 mV steps, spare 93 mV less the reach
    auto first = read_trips(write_file("reach_a.txt", trips_text(20.0, -5.0)));
    auto r = reach_of(first, -4, 50);
    expect(near(r.max_mv, 49, 1e-9) && r.worst == "up0", "worst reach 49 mV at up0");
    expect(near(r.spare_mv, 44, 1e-9) && r.tightest == "up0", "least spare 44 mV at up0");
    auto second = read_trips(write_file("reach_b.txt", trips_text(5.0, -20.0)));
    auto s = reach_of(second, 4, 50);
    expect(near(s.max_mv, 49, 1e-9) && s.worst == "dn3", "worst reach found last in the list");
    expect_failure([&] { reach_of(first, 4, 0); }, "a closed eye fails the reach");
}

void test_agree()
{
    // opening: a 40 mV tent over +-12 ps around the centre
    std::string dump = "# eye traces\n0 1\n\n# opening against sampling delay: delay from the eye centre (ps), opening (mV)\n";
    for (int i = -50; i <= 49; ++i) {
        double d = i * 0.5;
        dump += std::to_string(d) + " " + std::to_string(40 * (1 - std::fabs(d) / 12)) + "\n";
    }
    auto opening = read_opening(write_file("dump.txt", dump));
    auto walls = walls_of(opening);
    expect(near(walls.left_ps, -12, 1e-6) && near(walls.right_ps, 12, 1e-6), "walls at -12 and +12 ps");

    // fit: phase 3.125 ps a code from 0, aperture 7 ps, clock_to_bit 10 ps
    Fit fit;
    fit.clock_to_bit_ps = 10;
    for (int c = 0; c < codes; ++c) fit.phase_ps[c] = 3.125 * c;
    fit.slicers = read_trips(write_file("agree_trips.txt", trips_text(0, 0)));
    // apertures 6 (up) and 8 (dn): 7 ps each phase. Code 8 samples at 10 + 25 + 7 = 42 ps.
    std::map<std::string, double> eye = {{"eye_height_mv", 40}, {"eye_width_ui", 0.48}, {"eye_delay_s", 17e-12}};
    std::map<std::string, double> model = {{"eye_height_mv", 44}, {"eye_width_ui", 0.36}, {"scan_centre_mv", 38},
                                           {"scan_left_code", 4}, {"scan_right_code", 12}, {"pi_code0", 8},
                                           {"pi_code1", 24}, {"pi_code2", 40}, {"pi_code3", 56}};
    auto a = agree(model, eye, opening, fit);
    expect(near(a.height_error_pct, 10, 1e-9), "height error 10 %");
    expect(near(a.width_error_pct, 25, 1e-9), "width error 25 %");
    expect(near(a.phase_offset_ps, 0, 1e-9), "code 8 sits on the eye centre at 42 ps");
    // left: code 4 at -12.5 ps against the wall at -12, 0.5 of 24 ps; right: +12.5 against 12
    expect(near(a.scan_left_ps, -12.5, 1e-9) && near(a.scan_left_pct, 100 * 0.5 / 24, 1e-9), "left wall error");
    expect(near(a.scan_centre_pct, 5, 1e-9), "scan centre error 5 %");
    expect(near(a.scan_error_pct, 5, 1e-9), "worst of three is the centre");
    model["scan_right_code"] = 14;
    auto b = agree(model, eye, opening, fit);
    expect(near(b.scan_error_pct, 100 * 6.75 / 24, 1e-9), "a late right wall becomes the worst");
    model["scan_right_code"] = 12;
    model["scan_left_code"] = 1;
    auto c = agree(model, eye, opening, fit);
    expect(near(c.scan_error_pct, 100 * 9.875 / 24, 1e-9), "an early left wall becomes the worst");
    model["scan_left_code"] = 4;
    model["pi_code0"] = 10;
    auto d = agree(model, eye, opening, fit);
    expect(near(d.phase_offset_ps, 6.25 / 4, 1e-9) && near(d.phase_offset_max_ps, 6.25, 1e-9),
           "one phase two codes late moves the mean by a quarter");
    model.erase("scan_centre_mv");
    expect_failure([&] { agree(model, eye, opening, fit); }, "a missing model figure fails");
    model["scan_centre_mv"] = 38;
    model["scan_left_code"] = 64;
    expect_failure([&] { agree(model, eye, opening, fit); }, "a scan code of 64 fails");
    std::string open_dump = "# opening\n";
    for (int i = -20; i <= 20; ++i) open_dump += std::to_string(i) + " 10\n";
    expect_failure([&] { walls_of(read_opening(write_file("open.txt", open_dump))); }, "an eye without walls fails");
    expect_failure([] { read_opening(write_file("no_opening.txt", "# eye traces\n1 2\n")); }, "a dump without an opening curve fails");
    expect_failure([] { read_figures(write_file("garbled_log.txt", "eye_height_mv = abc\n")); }, "a garbled figure fails");
}

void test_launch()
{
    // bits change 300 to 450 ps after each clk_word fall
    std::vector<std::string> names = {"clk_word"};
    for (int b = 0; b < 16; ++b) names.push_back("data" + std::to_string(b));
    auto text = wave_text(names, 3200e-12, [](double t) {
        std::vector<double> v = {std::fmod(t, 800e-12) < 400e-12 ? 0.7 : 0.0};
        for (int b = 0; b < 16; ++b) {
            double delay = b == 1 ? 300e-12 : b == 2 ? 450e-12 : b == 9 ? 320e-12 : 400e-12;
            int word = static_cast<int>(std::floor((t - 400e-12 - delay) / 800e-12));
            v.push_back(((word + b + 16) % 2) ? 0.7 : 0.0);
        }
        return v;
    });
    auto launch = launch_delays(read_table(write_file("launch.txt", text)), 0.7, 0);
    expect(near(launch.min_s, 300e-12, 2e-12), "launch delay min is 300 ps");
    expect(near(launch.max_s, 450e-12, 2e-12), "launch delay max is 450 ps");
    expect_failure([] { read_table(write_file("garbled.txt", "time clk_word\n0 x\n")); }, "garbled wave fails");
    expect_failure([] { read_table(write_file("empty.txt", "")); }, "empty wave fails");
}

void test_edges()
{
    // clocks 0.3 ps apart; the second run's clk_word has one period 0.8 ps short
    auto run = [](double skew, double word_jump) {
        return [=](double t) {
            std::vector<double> v;
            for (int k = 0; k < 2; ++k) v.push_back(square(t, clock_period, (30 + 50 * k) * 1e-12 + skew, 0.7));
            v.push_back(square(t, 800e-12, 100e-12 + (t > 1300e-12 ? word_jump : 0.0), 0.7));
            return v;
        };
    };
    auto first = read_table(write_file("edges_a.txt", wave_text({"ph0", "ph1", "clk_word"}, 3000e-12, run(0, 0))));
    auto second = read_table(write_file("edges_b.txt", wave_text({"ph0", "ph1", "clk_word"}, 3000e-12, run(0.3e-12, 0))));
    auto a = edge_agreement(first, second, {"ph0", "ph1", "clk_word"}, 0.7, 200e-12);
    expect(near(a.edge_max_ps, 0.3, 0.02), "edges 0.3 ps apart");
    auto third = read_table(write_file("edges_c.txt", wave_text({"ph0", "ph1", "clk_word"}, 3000e-12, run(0, -0.8e-12))));
    auto b = edge_agreement(first, third, {"ph0", "ph1", "clk_word"}, 0.7, 200e-12);
    expect(near(b.period_max_ps, 0.8, 0.05), "a clk_word period 0.8 ps short");
    auto c = edge_agreement(third, first, {"ph0", "ph1", "clk_word"}, 0.7, 200e-12);
    expect(near(c.period_max_ps, 0.8, 0.05), "the same in the other order");
    auto missing = read_table(write_file("edges_d.txt", wave_text({"ph0", "ph1", "clk_word"}, 2000e-12, run(0, 0))));
    expect_failure([&] { edge_agreement(first, missing, {"ph0"}, 0.7, 200e-12); }, "unequal edge counts fail");
    expect_failure([&] { edge_agreement(first, second, {"ph9"}, 0.7, 200e-12); }, "a missing column fails");
}

void test_difference()
{
    // pulse s(t) under a clock ripple k(t); the opposite run flips s only, on another grid
    auto pulse = [](double t) { return 0.040 * std::exp(-std::pow((t - 600e-12) / 40e-12, 2)); };
    auto ripple = [](double t) { return 0.003 * std::sin(2 * M_PI * t / 200e-12); };
    auto plus = read_table(write_file("diff_plus.txt", wave_text({"vsl"}, 1200e-12, [&](double t) {
        return std::vector<double>{0.5 + pulse(t) + ripple(t)};
    })));
    std::ostringstream shifted;
    shifted << "time vsl\n";
    for (int i = 0; i <= 2401; ++i) {
        double t = i * 0.5e-12;
        shifted << t << " " << 0.5 - pulse(t) + ripple(t) << "\n";
    }
    auto minus = read_table(write_file("diff_minus.txt", shifted.str()));
    auto half = half_difference(plus, minus, "vsl");
    expect(half.size() == plus.columns[0].size(), "difference on the first run's time points");
    expect(near(half[600], 0.040, 1e-5), "difference gives the pulse at its peak, not twice it");
    double worst = 0;
    for (std::size_t i = 0; i < half.size(); ++i) worst = std::max(worst, std::fabs(half[i] - pulse(plus.columns[0][i])));
    expect(worst < 2e-5, "ripple common to both runs cancels");
    auto swapped = half_difference(minus, plus, "vsl");
    expect(near(swapped[1200], -0.040, 1e-5), "runs in the other order give the pulse negated");

    auto short_minus = read_table(write_file("diff_short.txt", "time vsl\n0 0.5\n500e-12 0.5\n"));
    expect_failure([&] { half_difference(plus, short_minus, "vsl"); }, "opposite run shorter than the first fails");
    expect_failure([&] { half_difference(plus, minus, "vsn"); }, "missing column fails");
    expect_failure([] { read_table(write_file("diff_garbled.txt", "time vsl\n0 0.5\n1e-12 x\n")); },
                   "garbled opposite run fails");
}

int test_command()
{
    std::filesystem::create_directories("build/unit");
    test_pins();
    test_shift();
    test_fit();
    test_difference();
    test_superpose();
    test_noise();
    test_reach();
    test_agree();
    test_launch();
    test_edges();
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<int(const Options&)>> commands = {
        {"pins", pins_command},     {"difference", difference_command}, {"shift", shift_command},   {"fit", fit_command},
        {"superpose", superpose_command}, {"noise", noise_command}, {"slicer-noise", slicer_noise_command},
        {"reach", reach_command},   {"agree", agree_command},   {"launch", launch_command},
        {"edges", edges_command}};
    try {
        std::string command = argc > 1 ? argv[1] : "";
        if (command == "test") return test_command();
        auto it = commands.find(command);
        if (it == commands.end()) {
            std::cerr << "usage: lanetool pins|difference|shift|fit|superpose|noise|slicer-noise|reach|agree|launch|edges|test"
                         " --option value ...\n";
            return 2;
        }
        return it->second(options(argc, argv, 2));
    } catch (const Failure& e) {
        std::cerr << "lanetool: " << e.what() << "\n";
        return 1;
    }
}
