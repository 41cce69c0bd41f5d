// ============================================================================
// clocktool.cpp   interpolator codes, phase curve, glitches and demux order
// ============================================================================
// usage: clocktool decode CODE
//        clocktool sources PLAN
//        clocktool curve UP_EDGES DOWN_EDGES PHASE_TXT WAVE ...
//        clocktool demux WAVE BITS
//        clocktool test

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <numeric>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Text input
// ----------------------------------------------------------------------------

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field) fields.push_back(field);
    return fields;
}

// Hex and non-finite values are refused, so a failed ngspice measure never
// reaches the figures as a number.
bool parse_number(const std::string& text, double& value)
{
    if (text.empty() || text.find_first_of("xXpP") != std::string::npos) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && errno != ERANGE && std::isfinite(value);
}

bool parse_integer(const std::string& text, long& value)
{
    if (text.empty()) return false;
    char* end = nullptr;
    errno = 0;
    value = std::strtol(text.c_str(), &end, 10);
    return end == text.c_str() + text.size() && errno != ERANGE;
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file) throw Failure("cannot read " + path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) lines.push_back(line);
    return lines;
}

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// level crossings, linearly interpolated, in sample order
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v, double level,
                              bool rising, double after = -INFINITY)
{
    std::vector<double> times;
    for (std::size_t i = 1; i < t.size(); ++i) {
        double a = v[i - 1] - level;
        double b = v[i] - level;
        bool cross = rising ? (a < 0 && 0 <= b) : (a >= 0 && 0 > b);
        if (!cross) continue;
        double time = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b);
        if (time > after) times.push_back(time);
    }
    return times;
}

// ============================================================================
// Phase curve
// ============================================================================

constexpr double period_ps = 200.0;
constexpr int codes = 64;
constexpr double step_ps = period_ps / codes;
constexpr double settle_s = 1000e-12;
constexpr double pi = 3.14159265358979323846;

// figures in print order, integers kept apart from picoseconds
struct Figures {
    std::vector<std::string> names;
    std::map<std::string, double> value;
    std::map<std::string, bool> integer;

    void set(const std::string& name, double v, bool is_integer = false)
    {
        if (!value.count(name)) names.push_back(name);
        value[name] = v;
        integer[name] = is_integer;
    }
    double operator[](const std::string& name) const { return value.at(name); }
    std::string text(const std::string& name, int digits) const
    {
        if (integer.at(name)) return std::to_string(static_cast<long>(value.at(name)));
        return fixed(value.at(name), digits);
    }
};

double python_mod(double x, double m)
{
    double r = std::fmod(x, m);
    if (r != 0 && ((r < 0) != (m < 0))) r += m;
    return r == 0 ? std::copysign(0.0, m) : r;
}

// ----------------------------------------------------------------------------
// Edge file: "EDGE code tref t1 t2 swing", times in s
// ----------------------------------------------------------------------------

std::vector<double> read_edges(const std::vector<std::string>& lines)
{
    std::vector<double> raw(codes, 0.0);
    std::vector<bool> seen(codes, false);
    for (std::size_t number = 1; number <= lines.size(); ++number) {
        auto fields = split(lines[number - 1]);
        if (fields.empty()) continue;
        std::string where = "line " + std::to_string(number) + ": ";
        if (fields[0] != "EDGE" || fields.size() != 6)
            throw Failure(where + "expected EDGE code tref t1 t2 swing");
        long code = 0;
        double tref = 0, t1 = 0, t2 = 0, swing = 0;
        if (!parse_integer(fields[1], code) || !parse_number(fields[2], tref) || !parse_number(fields[3], t1) ||
            !parse_number(fields[4], t2) || !parse_number(fields[5], swing))
            throw Failure(where + "not a number");
        if (code < 0 || code >= codes || seen[code])
            throw Failure(where + "bad or repeated code " + std::to_string(code));
        double period = (t2 - t1) * 1e12;
        if (std::fabs(period - period_ps) > 10)
            throw Failure("code " + std::to_string(code) + ": output period " + fixed(period, 1) + " ps");
        if (swing < 0.45) throw Failure("code " + std::to_string(code) + ": output swing " + fixed(swing, 3) + " V");
        raw[code] = python_mod((t1 - tref) * 1e12, period_ps);
        seen[code] = true;
    }
    std::string missing;
    for (int c = 0; c < codes; ++c)
        if (!seen[c]) missing += (missing.empty() ? "" : ", ") + std::to_string(c);
    if (!missing.empty()) throw Failure("missing codes [" + missing + "]");
    return raw;
}

// whole periods added so that value lies within half a period of previous
double nearest(double value, double previous)
{
    return value + period_ps * std::floor((previous - value) / period_ps + 0.5);
}

// ----------------------------------------------------------------------------
// Unwrapped curve and figures
// ----------------------------------------------------------------------------

Figures curve_figures(const std::vector<double>& raw, std::vector<double>& delay)
{
    delay.assign(1, raw[0]);
    for (int c = 1; c < codes; ++c) delay.push_back(nearest(raw[c], delay.back()));
    std::vector<double> steps;
    for (int c = 1; c < codes; ++c) steps.push_back(delay[c] - delay[c - 1]);
    steps.push_back(nearest(raw[0], delay.back()) - delay.back());

    std::vector<double> error;
    for (int c = 0; c < codes; ++c) error.push_back(delay[c] - step_ps * c);
    double offset = std::accumulate(error.begin(), error.end(), 0.0) / codes;
    double inl = 0, dnl = 0;
    for (double e : error) inl = std::max(inl, std::fabs(e - offset));
    for (double s : steps) dnl = std::max(dnl, std::fabs(s - step_ps));
    long monotonic = std::count_if(steps.begin(), steps.end(), [](double s) { return s > 0; });
    double total = std::accumulate(steps.begin(), steps.end(), 0.0);

    // turns round half to even
    Figures f;
    f.set("pi_delay_min_ps", *std::min_element(delay.begin(), delay.end()));
    f.set("pi_step_max_ps", *std::max_element(steps.begin(), steps.end()));
    f.set("pi_step_min_ps", *std::min_element(steps.begin(), steps.end()));
    f.set("inl_ps", inl);
    f.set("dnl_ps", dnl);
    f.set("monotonic_steps", monotonic, true);
    f.set("turns", std::nearbyint(total / period_ps), true);
    return f;
}

// ----------------------------------------------------------------------------
// Output and clk_word edges: wrdata of out0 and clk_word
// ----------------------------------------------------------------------------

constexpr double edge_tolerance_ps = 50.0;
constexpr double pulse_min_ps = 60.0;

struct ClockWave {
    std::vector<double> t, out, word;
};

ClockWave read_clock_wave(const std::string& path)
{
    ClockWave w;
    auto lines = read_lines(path);
    for (std::size_t number = 1; number <= lines.size(); ++number) {
        auto fields = split(lines[number - 1]);
        std::string where = path + " line " + std::to_string(number) + ": ";
        if (fields.size() != 4) throw Failure(where + "expected 4 columns");
        double values[4];
        for (int i = 0; i < 4; ++i)
            if (!parse_number(fields[i], values[i])) throw Failure(where + "not a number");
        w.t.push_back(values[0]);
        w.out.push_back(values[1]);
        w.word.push_back(values[3]);
    }
    if (w.t.size() < 100 || w.t.back() < settle_s + 2e-9) throw Failure(path + ": run too short");
    return w;
}

// Excursions that leave one rail band (below 20 % or above 80 % of the
// rail) and come back without reaching the other
long runts(const std::vector<double>& t, const std::vector<double>& v, double top, double after)
{
    double low = 0.2 * top, high = 0.8 * top;
    int state = 0;  // -1 low, +1 high, 0 not yet known
    bool away = false;
    long count = 0;
    for (std::size_t i = 0; i < t.size(); ++i) {
        if (t[i] <= after) continue;
        double x = v[i];
        if (x <= low) {
            if (state == -1 && away) ++count;
            state = -1;
            away = false;
        } else if (x >= high) {
            if (state == 1 && away) ++count;
            state = 1;
            away = false;
        } else if (state != 0) {
            away = true;
        }
    }
    return count;
}

// faults of successive edge times against a nominal period: an extra edge,
// each missing one, and an edge off its slot by more than the tolerance
long interval_faults(const std::vector<double>& times, double period_ps)
{
    long faults = 0;
    for (std::size_t i = 1; i < times.size(); ++i) {
        double p = (times[i] - times[i - 1]) * 1e12;
        double slots = std::nearbyint(p / period_ps);
        if (slots < 1)
            ++faults;
        else
            faults += static_cast<long>(slots) - 1 + (std::fabs(p - slots * period_ps) > edge_tolerance_ps);
    }
    return faults;
}

std::vector<double> periods_ps(const std::vector<double>& times)
{
    std::vector<double> periods;
    for (std::size_t i = 1; i < times.size(); ++i) periods.push_back((times[i] - times[i - 1]) * 1e12);
    return periods;
}

Figures clock_figures(const ClockWave& w)
{
    double top = *std::max_element(w.out.begin(), w.out.end());
    double level = 0.5 * top;
    auto rises = crossings(w.t, w.out, level, true, settle_s);
    auto falls = crossings(w.t, w.out, level, false, settle_s);
    auto words = crossings(w.t, w.word, level, true, settle_s);
    auto word_falls = crossings(w.t, w.word, level, false, settle_s);
    if (falls.size() < 8 || words.size() < 3) throw Failure("too few output or clk_word edges");

    std::vector<double> pulses;
    for (double r : rises) {
        auto later = std::upper_bound(falls.begin(), falls.end(), r);
        if (later != falls.end()) pulses.push_back((*later - r) * 1e12);
    }
    for (double f : falls) {
        auto later = std::upper_bound(rises.begin(), rises.end(), f);
        if (later != rises.end()) pulses.push_back((*later - f) * 1e12);
    }

    long faults = interval_faults(rises, period_ps) + interval_faults(falls, period_ps) +
                  interval_faults(words, 4 * period_ps) + interval_faults(word_falls, 4 * period_ps);
    for (double p : pulses) faults += p < pulse_min_ps;
    faults += runts(w.t, w.out, top, settle_s) + runts(w.t, w.word, top, settle_s);

    auto fall_periods = periods_ps(falls);
    Figures f;
    f.set("edge_faults", faults, true);
    f.set("pi0_fall_period_min_ps", *std::min_element(fall_periods.begin(), fall_periods.end()));
    f.set("pi0_fall_period_max_ps", *std::max_element(fall_periods.begin(), fall_periods.end()));
    f.set("pi0_pulse_min_ps", pulses.empty() ? 0.0 : *std::min_element(pulses.begin(), pulses.end()));
    auto words_ps = periods_ps(words);
    f.set("word_period_min_ps", *std::min_element(words_ps.begin(), words_ps.end()));
    f.set("word_period_max_ps", *std::max_element(words_ps.begin(), words_ps.end()));
    return f;
}

// Worst over runs: faults add, monotonic steps take the least, turns the
// count furthest from one, *min_ps the least and the rest the most
void merge(Figures& total, const Figures& part)
{
    auto ends_with = [](const std::string& name, const std::string& tail) {
        return name.size() >= tail.size() && name.compare(name.size() - tail.size(), tail.size(), tail) == 0;
    };
    for (const auto& name : part.names) {
        double v = part[name];
        if (!total.value.count(name)) {
            total.set(name, v, part.integer.at(name));
            continue;
        }
        double& t = total.value[name];
        if (name == "edge_faults")
            t += v;
        else if (name == "turns")
            t = std::fabs(v - 1) > std::fabs(t - 1) ? v : t;
        else if (name == "monotonic_steps" || ends_with(name, "min_ps"))
            t = std::min(t, v);
        else
            t = std::max(t, v);
    }
}

int curve_command(const std::string& up_edges, const std::string& down_edges, const std::string& output,
                  const std::vector<std::string>& waves)
{
    if (waves.empty()) throw Failure("no wave to count edges in");
    auto up_raw = read_edges(read_lines(up_edges));
    auto down_raw = read_edges(read_lines(down_edges));
    Figures clock;
    for (const auto& wave : waves) merge(clock, clock_figures(read_clock_wave(wave)));

    std::vector<double> up, down;
    Figures result = curve_figures(up_raw, up);
    merge(result, curve_figures(down_raw, down));

    // both directions on one unwrapping, then their mean
    double shift = nearest(down[0], up[0]) - down[0];
    double apart = 0;
    std::vector<double> delay;
    for (int c = 0; c < codes; ++c) {
        apart = std::max(apart, std::fabs(down[c] + shift - up[c]));
        delay.push_back(0.5 * (up[c] + down[c] + shift));
    }
    result.set("pi_up_down_ps", apart);
    merge(result, clock);

    std::ofstream file(output);
    if (!file) throw Failure("cannot write " + output);
    file << "# code  delay_ps\n";
    for (int c = 0; c < codes; ++c) {
        char line[64];
        std::snprintf(line, sizeof line, "%6d  %8.2f\n", c, delay[c]);
        file << line;
    }
    file.close();
    if (!file) throw Failure("cannot write " + output);
    for (const auto& name : result.names) std::cout << name << " = " << result.text(name, 3) << "\n";
    return 0;
}

// ============================================================================
// Interpolator codes
// ============================================================================

constexpr int cells = 16;
constexpr double ramp_ps = 20.0;
constexpr double second_bit_ps = 100.0;

// enables (bit k is en<k>, 1 takes cq) and quadrant selects
struct Inputs {
    unsigned enables = 0;
    int qi = 0, qq = 0;
    bool operator==(const Inputs& o) const { return enables == o.enables && qi == o.qi && qq == o.qq; }
};

Inputs decode(int code)
{
    if (code < 0 || code >= codes) throw Failure("code " + std::to_string(code) + " out of range");
    int quadrant = code >> 4, step = code & 15;
    int on_cq = quadrant % 2 == 0 ? step : cells - step;
    Inputs in;
    in.enables = (1u << on_cq) - 1;
    in.qi = quadrant == 1 || quadrant == 2;
    in.qq = quadrant == 2 || quadrant == 3;
    return in;
}

int cells_on_cq(unsigned enables)
{
    int n = 0;
    for (int k = 0; k < cells; ++k) n += (enables >> k) & 1;
    return n;
}

int bits_apart(const Inputs& a, const Inputs& b)
{
    return cells_on_cq(a.enables ^ b.enables) + (a.qi != b.qi) + (a.qq != b.qq);
}

// States after each bit change of one code step. A quadrant select moves
// only while no cell takes its input: qi while every cell takes cq, qq while
// none does.
std::vector<Inputs> code_step(int from, int to)
{
    if (python_mod(to - from, codes) != 1 && python_mod(from - to, codes) != 1)
        throw Failure("codes " + std::to_string(from) + " and " + std::to_string(to) + " are not one step apart");
    Inputs a = decode(from), b = decode(to);
    if (cells_on_cq(a.enables ^ b.enables) != 1) throw Failure("code step moves more than one enable");
    if (a.qi == b.qi && a.qq == b.qq) return {b};

    Inputs selects_first = a, enables_first = a;
    selects_first.qi = b.qi;
    selects_first.qq = b.qq;
    enables_first.enables = b.enables;
    auto idle = [](const Inputs& s, bool on_qi) {
        return on_qi ? cells_on_cq(s.enables) == cells : cells_on_cq(s.enables) == 0;
    };
    bool on_qi = a.qi != b.qi;
    if (idle(a, on_qi)) return {selects_first, b};
    if (idle(enables_first, on_qi)) return {enables_first, b};
    throw Failure("no idle moment for the quadrant select");
}

// ----------------------------------------------------------------------------
// Plan: "start CODE", then "step TIME_PS CODE [GAP_PS]" one code step a line;
// a step's second bit changes GAP_PS after its first
// ----------------------------------------------------------------------------

struct Change {
    double time_ps;
    Inputs state;
};

std::vector<Change> read_plan(const std::vector<std::string>& lines, Inputs& start)
{
    std::vector<Change> changes;
    int code = -1;
    double last_ps = -INFINITY;
    for (std::size_t number = 1; number <= lines.size(); ++number) {
        auto fields = split(lines[number - 1]);
        if (fields.empty() || fields[0][0] == '#') continue;
        std::string where = "plan line " + std::to_string(number) + ": ";
        long next = 0;
        double time = 0, gap = second_bit_ps;
        if (fields[0] == "start" && fields.size() == 2 && code < 0 && parse_integer(fields[1], next)) {
            if (next < 0 || next >= codes) throw Failure(where + "code out of range");
            code = static_cast<int>(next);
            start = decode(code);
            continue;
        }
        if (fields[0] != "step" || code < 0 || fields.size() < 3 || fields.size() > 4 ||
            !parse_number(fields[1], time) || !parse_integer(fields[2], next) ||
            (fields.size() == 4 && !parse_number(fields[3], gap)))
            throw Failure(where + "expected 'start CODE' once, then 'step TIME_PS CODE [GAP_PS]'");
        if (next < 0 || next >= codes) throw Failure(where + "code out of range");
        if (time < last_ps + ramp_ps || gap < ramp_ps) throw Failure(where + "bit changes overlap");
        std::vector<Inputs> states;
        try {
            states = code_step(code, static_cast<int>(next));
        } catch (const Failure& e) {
            throw Failure(where + e.what());
        }
        for (std::size_t i = 0; i < states.size(); ++i) {
            last_ps = time + i * gap;
            changes.push_back({last_ps, states[i]});
        }
        code = static_cast<int>(next);
    }
    if (code < 0) throw Failure("plan has no start code");
    return changes;
}

// PWL source of one input, 20 ps ramps
std::string source_line(const std::string& node, const Inputs& start, const std::vector<Change>& changes,
                        const std::function<int(const Inputs&)>& bit)
{
    auto level = [](int b) { return b ? "{vdd}" : "0"; };
    std::string text = "V" + node + " " + node + " 0 pwl(0 " + level(bit(start));
    int now = bit(start);
    for (const auto& c : changes) {
        int next = bit(c.state);
        if (next == now) continue;
        text += " " + fixed(c.time_ps, 3) + "p " + level(now) + " " + fixed(c.time_ps + ramp_ps, 3) + "p " +
                level(next);
        now = next;
    }
    return text + ")";
}

// levels of en0 .. en15, qi and qq for one code, one line
int decode_command(const std::string& text)
{
    long code = 0;
    if (!parse_integer(text, code) || code < 0 || code >= codes) throw Failure("not a code: '" + text + "'");
    Inputs in = decode(static_cast<int>(code));
    for (int k = 0; k < cells; ++k) std::cout << ((in.enables >> k) & 1) << " ";
    std::cout << in.qi << " " << in.qq << "\n";
    return 0;
}

int sources_command(const std::string& plan)
{
    Inputs start;
    auto changes = read_plan(read_lines(plan), start);
    for (int k = 0; k < cells; ++k)
        std::cout << source_line("en" + std::to_string(k), start, changes,
                                 [k](const Inputs& s) { return static_cast<int>((s.enables >> k) & 1); })
                  << "\n";
    std::cout << source_line("qi", start, changes, [](const Inputs& s) { return s.qi; }) << "\n";
    std::cout << source_line("qq", start, changes, [](const Inputs& s) { return s.qq; }) << "\n";
    return 0;
}

// ============================================================================
// Demux word order and launch delay
// ============================================================================

constexpr int skip_words = 3;
constexpr int min_words = 6;
constexpr int lanes = 16;
constexpr double launch_window_s = 400e-12;

// wrdata pairs (time, value) for clk_word and data0 .. data15
struct DemuxWave {
    std::vector<double> t, clock;
    std::vector<std::vector<double>> data = std::vector<std::vector<double>>(lanes);
};

DemuxWave read_demux_wave(const std::string& path)
{
    DemuxWave w;
    auto lines = read_lines(path);
    for (std::size_t number = 1; number <= lines.size(); ++number) {
        auto fields = split(lines[number - 1]);
        std::string where = path + " line " + std::to_string(number) + ": ";
        if (fields.size() != 2 * (lanes + 1)) throw Failure(where + "expected 34 columns");
        std::vector<double> values(fields.size());
        for (std::size_t i = 0; i < fields.size(); ++i)
            if (!parse_number(fields[i], values[i])) throw Failure(where + "not a number");
        w.t.push_back(values[0]);
        w.clock.push_back(values[1]);
        for (int d = 0; d < lanes; ++d) w.data[d].push_back(values[2 * d + 3]);
    }
    if (w.t.size() < 100) throw Failure(path + ": too few points");
    return w;
}

std::vector<int> read_bits(const std::string& path)
{
    std::vector<int> bits;
    for (const auto& line : read_lines(path))
        for (const auto& field : split(line)) {
            if (field != "0" && field != "1") throw Failure(path + ": not a bit: '" + field + "'");
            bits.push_back(field == "1");
        }
    if (bits.empty()) throw Failure(path + ": no bits");
    return bits;
}

// last sample at or before time, never the final sample
double value_at(const std::vector<double>& t, const std::vector<double>& v, double time)
{
    std::size_t low = 0, high = t.size() - 1;
    while (high - low > 1) {
        std::size_t middle = (low + high) / 2;
        if (t[middle] <= time)
            low = middle;
        else
            high = middle;
    }
    return v[low];
}

Figures demux_figures(const DemuxWave& w, const std::vector<int>& bits)
{
    double level = 0.5 * *std::max_element(w.clock.begin(), w.clock.end());

    // words captured on clk_word rising
    std::vector<std::string> words;
    for (double capture : crossings(w.t, w.clock, level, true)) {
        std::string word;
        for (const auto& d : w.data) word += value_at(w.t, d, capture) > level ? '1' : '0';
        words.push_back(word);
    }
    if (words.size() <= static_cast<std::size_t>(skip_words) ||
        words.size() - skip_words < static_cast<std::size_t>(min_words))
        throw Failure(std::to_string(words.size() > skip_words ? words.size() - skip_words : 0) +
                      " words after the first " + std::to_string(skip_words));
    words.erase(words.begin(), words.begin() + skip_words);

    std::string pattern;
    for (int b : bits) pattern += b ? '1' : '0';
    std::size_t base = pattern.find(words[0]);
    if (base == std::string::npos) throw Failure("first word is not in the pattern");
    long errors = 0;
    for (std::size_t n = 0; n < words.size(); ++n) {
        std::size_t start = base + lanes * n;
        if (start + lanes > pattern.size()) {
            words.resize(n);
            break;
        }
        for (int k = 0; k < lanes; ++k) errors += words[n][k] != pattern[start + k];
    }

    // data edges within 400 ps after clk_word falls
    std::vector<std::vector<double>> edges;
    for (const auto& d : w.data) {
        auto e = crossings(w.t, d, level, true);
        auto f = crossings(w.t, d, level, false);
        e.insert(e.end(), f.begin(), f.end());
        edges.push_back(e);
    }
    auto launches = crossings(w.t, w.clock, level, false);
    std::vector<double> delays;
    for (std::size_t i = skip_words; i < launches.size(); ++i)
        for (const auto& e : edges)
            for (double edge : e)
                if (launches[i] < edge && edge < launches[i] + launch_window_s)
                    delays.push_back((edge - launches[i]) * 1e12);
    if (delays.size() < static_cast<std::size_t>(lanes))
        throw Failure("only " + std::to_string(delays.size()) + " data transitions after clk_word falls");

    Figures f;
    f.set("words_checked", words.size(), true);
    f.set("bit_errors", errors, true);
    f.set("launch_min_ps", *std::min_element(delays.begin(), delays.end()));
    f.set("launch_max_ps", *std::max_element(delays.begin(), delays.end()));
    return f;
}

int demux_command(const std::string& wave, const std::string& bits_path)
{
    auto bits = read_bits(bits_path);
    Figures f = demux_figures(read_demux_wave(wave), bits);
    for (const auto& name : f.names) std::cout << name << " = " << f.text(name, 2) << "\n";
    return f["bit_errors"] == 0 ? 0 : 1;
}

// ============================================================================
// Tests
// ============================================================================

int passed = 0;
int failed = 0;
std::string unit_folder = "build/unit";

void expect(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::cout << "FAIL " << what << "\n";
    }
}

void expect_near(double got, double want, double tolerance, const std::string& what)
{
    expect(std::fabs(got - want) <= tolerance, what + " (got " + std::to_string(got) + ", want " +
                                                    std::to_string(want) + ")");
}

void expect_failure(const std::function<void()>& f, const std::string& what)
{
    try {
        f();
        expect(false, what + " was accepted");
    } catch (const Failure&) {
        expect(true, what);
    }
}

// command output caught for a test, given back even when the command throws
struct Capture {
    std::ostringstream text;
    std::streambuf* saved = std::cout.rdbuf(text.rdbuf());
    ~Capture() { std::cout.rdbuf(saved); }
};

std::string write_file(const std::string& name, const std::string& text)
{
    std::string path = unit_folder + "/clocktool-test-" + name;
    std::ofstream file(path);
    file << text;
    if (!file) throw Failure("cannot write " + path);
    return path;
}

// ----------------------------------------------------------------------------
// Phase curve tests
// ----------------------------------------------------------------------------

std::vector<std::string> edge_lines(const std::vector<double>& delays, double period = period_ps,
                                    double swing = 0.66, double tref = 700e-12)
{
    std::vector<std::string> lines;
    for (std::size_t c = 0; c < delays.size(); ++c) {
        double t1 = tref + python_mod(delays[c], period_ps) * 1e-12;
        char line[160];
        std::snprintf(line, sizeof line, "EDGE %zu %e %e %e %g", c, tref, t1, t1 + period * 1e-12, swing);
        lines.push_back(line);
    }
    return lines;
}

Figures figures_of(const std::vector<double>& delays)
{
    std::vector<double> delay;
    return curve_figures(read_edges(edge_lines(delays)), delay);
}

// 200 ps square with clk_word at a quarter rate of its rising edges
struct Shape {
    double extra = -1;           // start of a 30 ps pulse against the level
    double extra_height = 0.7;   // the pulse's top, when it starts low
    double drop = -1;            // start of a dropped cycle
    double high_time = 100e-12;
    double shift_at = -1;        // edges after this move by shift
    double shift = 0;
};

ClockWave square(const Shape& shape = {})
{
    ClockWave w;
    const double step = 1e-12;
    double shift_ps = std::round(shape.shift * 1e15) / 1e3;
    double high_ps = std::round(shape.high_time * 1e15) / 1e3;
    for (int i = 0; i < 6000; ++i) {
        double x = i * step;
        double y_ps = shape.shift_at >= 0 && x >= shape.shift_at ? i - shift_ps : i;
        double level = python_mod(y_ps, 200.0) < high_ps ? 0.7 : 0.0;
        if (shape.extra >= 0 && shape.extra < x && x < shape.extra + 30e-12)
            level = level > 0 ? 0.0 : shape.extra_height;
        if (shape.drop >= 0 && shape.drop <= x && x < shape.drop + 200e-12) level = 0;
        w.t.push_back(x);
        w.out.push_back(level);
    }
    int count = 0;
    double level = 0;
    bool last = false;
    for (double v : w.out) {
        bool high = v > 0.35;
        if (high && !last && ++count % 2 == 1) level = 0.7 - level;
        last = high;
        w.word.push_back(level);
    }
    return w;
}

void test_curve()
{
    // ideal line past one period
    std::vector<double> ideal;
    for (int c = 0; c < codes; ++c) ideal.push_back(130 + step_ps * c);
    Figures r = figures_of(ideal);
    expect_near(r["inl_ps"], 0, 1e-6, "ideal inl");
    expect_near(r["pi_step_max_ps"], step_ps, 1e-6, "ideal step max");
    expect_near(r["pi_step_min_ps"], step_ps, 1e-6, "ideal step min");
    expect_near(r["pi_delay_min_ps"], 130, 1e-6, "ideal delay min");
    expect_near(r["monotonic_steps"], 64, 0, "ideal monotonic");
    expect_near(r["turns"], 1, 0, "ideal turns");

    // a 4 ps sine must read 4 ps, not 2 or 8
    std::vector<double> sine;
    for (int c = 0; c < codes; ++c) sine.push_back(60 + step_ps * c + 4 * std::sin(2 * pi * c / 16));
    r = figures_of(sine);
    expect_near(r["inl_ps"], 4, 0.05, "sine inl");
    expect_near(r["dnl_ps"], 4 * 2 * pi / 16, 0.1, "sine dnl");

    // reversed curve: a sign error shows here
    std::vector<double> down;
    for (int c = 0; c < codes; ++c) down.push_back(160 - step_ps * c);
    r = figures_of(down);
    expect_near(r["monotonic_steps"], 0, 0, "reversed monotonic");
    expect_near(r["turns"], -1, 0, "reversed turns");
    expect_near(r["pi_step_max_ps"], -step_ps, 1e-6, "reversed step max");

    // two bumps of unequal size, in both orders
    for (auto [large, small] : {std::pair{10, 50}, std::pair{50, 10}}) {
        std::vector<double> curve;
        for (int c = 0; c < codes; ++c) curve.push_back(80 + step_ps * c);
        curve[large] += 5.0;
        curve[small] += 3.0;
        r = figures_of(curve);
        std::string name = "bump at " + std::to_string(large);
        expect_near(r["monotonic_steps"], 63, 0, name + " monotonic");
        expect_near(r["pi_step_max_ps"], step_ps + 5.0, 1e-6, name + " step max");
        expect_near(r["pi_step_min_ps"], step_ps - 5.0, 1e-6, name + " step min");
        expect_near(r["dnl_ps"], 5.0, 1e-6, name + " dnl");
    }

    // a curve that starts late in the period reads the unwrapped delay
    std::vector<double> late;
    for (int c = 0; c < codes; ++c) late.push_back(190 + step_ps * c);
    r = figures_of(late);
    expect_near(r["pi_delay_min_ps"], 190, 1e-6, "late delay min");
    expect_near(r["turns"], 1, 0, "late turns");

    // bad edge files
    auto lines = edge_lines(ideal);
    auto with = [&](std::size_t at, const std::string& line) {
        auto copy = lines;
        copy[at] = line;
        return copy;
    };
    auto without = lines;
    without.erase(without.begin() + 40);
    auto repeated = lines;
    repeated.push_back(lines[0]);
    expect_failure([&] { read_edges(without); }, "missing code");
    expect_failure([&] { read_edges(repeated); }, "repeated code");
    expect_failure([&] { read_edges(with(5, "EDGE 5 1e-10 x 2e-10 0.6")); }, "garbled edge time");
    expect_failure([&] { read_edges(with(5, "EDGE 5 1e-10  0.6")); }, "empty measure");
    expect_failure([&] { read_edges(with(5, "EDGE 5 nan 1e-10 3e-10 0.6")); }, "nan edge time");
    expect_failure([&] { read_edges(with(5, "EDGE 64 1e-10 1e-10 3e-10 0.6")); }, "code out of range");
    expect_failure([&] { read_edges(with(5, "EGDE 5 1e-10 1e-10 3e-10 0.6")); }, "wrong tag");
    expect_failure([&] { read_edges(edge_lines(ideal, 100)); }, "double edge");
    expect_failure([&] { read_edges(edge_lines(ideal, period_ps, 0.2)); }, "runt swing");
    expect_failure([&] { read_edges({}); }, "no edges");

    // edge order: t1 before tref by 10 ps is 190 ps, not 10 ps
    std::vector<std::string> early;
    for (int c = 0; c < codes; ++c) {
        char line[160];
        std::snprintf(line, sizeof line, "EDGE %d 1e-9 %e %e 0.6", c, 1e-9 - 10e-12 + c * step_ps * 1e-12,
                      1e-9 + 190e-12 + c * step_ps * 1e-12);
        early.push_back(line);
    }
    auto raw = read_edges(early);
    expect_near(raw[0], 190, 1e-6, "edge before reference wraps forward");

    // clock edges
    Figures clean = clock_figures(square());
    expect_near(clean["edge_faults"], 0, 0, "clean faults");
    expect_near(clean["pi0_fall_period_min_ps"], 200, 1.0, "clean fall period min");
    expect_near(clean["pi0_fall_period_max_ps"], 200, 1.0, "clean fall period max");
    expect_near(clean["pi0_pulse_min_ps"], 100, 1.5, "clean pulse");
    expect_near(clean["word_period_min_ps"], 800, 1.0, "clean word period min");
    expect_near(clean["word_period_max_ps"], 800, 1.0, "clean word period max");

    // one code step later and earlier: 3.125 ps, not 6.25 and not lost
    Shape later, earlier;
    later.shift_at = earlier.shift_at = 3.01e-9;
    later.shift = step_ps * 1e-12;
    earlier.shift = -step_ps * 1e-12;
    Figures late_step = clock_figures(square(later));
    Figures early_step = clock_figures(square(earlier));
    expect_near(late_step["edge_faults"], 0, 0, "later step is no fault");
    expect_near(late_step["pi0_fall_period_max_ps"], 200 + step_ps, 1.0, "later step fall period max");
    expect_near(late_step["pi0_fall_period_min_ps"], 200, 1.0, "later step fall period min");
    expect_near(early_step["edge_faults"], 0, 0, "earlier step is no fault");
    expect_near(early_step["pi0_fall_period_min_ps"], 200 - step_ps, 1.0, "earlier step fall period min");
    expect_near(early_step["pi0_fall_period_max_ps"], 200, 1.0, "earlier step fall period max");

    // runts, an extra edge and a dropped cycle
    Shape full_runt, half_runt, low_runt, dropped_cycle;
    full_runt.extra = 3.03e-9;
    half_runt.extra = low_runt.extra = 3.13e-9;
    half_runt.extra_height = 0.45;
    low_runt.extra_height = 0.25;
    dropped_cycle.drop = 3.0e-9;
    Figures runt = clock_figures(square(full_runt));
    expect(runt["edge_faults"] >= 2 && runt["pi0_pulse_min_ps"] < 40, "extra pulse is a fault");
    expect(runt["pi0_fall_period_min_ps"] < 150, "extra pulse shortens a fall period");
    Figures half = clock_figures(square(half_runt));
    expect(half["edge_faults"] >= 1 && half["pi0_fall_period_min_ps"] < 150, "runt across half the rail");
    Figures low = clock_figures(square(low_runt));
    expect_near(low["edge_faults"], 1, 0, "runt below half the rail is one fault");
    expect_near(low["pi0_fall_period_min_ps"], 200, 1.0, "runt below half the rail keeps the periods");
    Figures dropped = clock_figures(square(dropped_cycle));
    expect(dropped["edge_faults"] >= 2 && dropped["pi0_fall_period_max_ps"] > 350, "dropped cycle is a fault");
    expect(dropped["word_period_max_ps"] > 900, "dropped cycle lengthens clk_word");

    Shape narrow_pulse, wide_pulse, short_pulse;
    narrow_pulse.high_time = 70e-12;
    wide_pulse.high_time = 130e-12;
    short_pulse.high_time = 50e-12;
    Figures narrow = clock_figures(square(narrow_pulse));
    Figures wide = clock_figures(square(wide_pulse));
    expect_near(narrow["pi0_pulse_min_ps"], 70, 1.5, "short high pulse");
    expect_near(wide["pi0_pulse_min_ps"], 70, 1.5, "short low pulse");
    expect_near(narrow["edge_faults"], 0, 0, "70 ps pulse is no fault");
    expect(clock_figures(square(short_pulse))["edge_faults"] > 0, "50 ps pulse is a fault");

    // interval counts: a missing edge, two, an extra one, one off its slot
    expect_near(interval_faults({0, 200e-12, 600e-12, 800e-12}, 200), 1, 0, "one missing edge");
    expect_near(interval_faults({0, 200e-12, 800e-12}, 200), 2, 0, "two missing edges");
    expect_near(interval_faults({0, 200e-12, 230e-12, 400e-12}, 200), 1, 0, "one extra edge");
    expect_near(interval_faults({0, 200e-12, 460e-12, 600e-12}, 200), 2, 0, "edge off its slot");
    expect_near(interval_faults({0, 200e-12, 245e-12 + 200e-12}, 200), 0, 0, "45 ps late is in its slot");

    // worst over two runs, unequal in both orders
    for (bool swap : {false, true}) {
        Figures total;
        merge(total, swap ? dropped : runt);
        merge(total, swap ? runt : dropped);
        merge(total, swap ? early_step : late_step);
        std::string name = swap ? "merge dropped first" : "merge runt first";
        expect_near(total["pi0_pulse_min_ps"], runt["pi0_pulse_min_ps"], 0, name + " pulse min");
        expect_near(total["pi0_fall_period_max_ps"], dropped["pi0_fall_period_max_ps"], 0, name + " period max");
        expect_near(total["pi0_fall_period_min_ps"], runt["pi0_fall_period_min_ps"], 0, name + " period min");
        expect_near(total["word_period_max_ps"], dropped["word_period_max_ps"], 0, name + " word period max");
        expect_near(total["edge_faults"], runt["edge_faults"] + dropped["edge_faults"], 0, name + " faults add");
    }
    for (bool swap : {false, true}) {
        Figures total;
        merge(total, swap ? early_step : late_step);
        merge(total, swap ? late_step : early_step);
        std::string name = swap ? "merge earlier step first" : "merge later step first";
        expect_near(total["pi0_fall_period_min_ps"], 200 - step_ps, 1.0, name + " period min");
        expect_near(total["pi0_fall_period_max_ps"], 200 + step_ps, 1.0, name + " period max");
    }

    // curve figures over both directions, in both orders
    std::vector<double> bumped = ideal, reversed_curve;
    bumped[20] += 5.0;
    for (int c = 0; c < codes; ++c) reversed_curve.push_back(160 - step_ps * c);
    for (bool swap : {false, true}) {
        std::string name = swap ? "direction merge, second first" : "direction merge";
        Figures total;
        merge(total, figures_of(swap ? reversed_curve : ideal));
        merge(total, figures_of(swap ? ideal : reversed_curve));
        expect_near(total["monotonic_steps"], 0, 0, name + " monotonic of a reversed curve");
        expect_near(total["turns"], -1, 0, name + " turns of a reversed curve");
        total = Figures();
        merge(total, figures_of(swap ? bumped : ideal));
        merge(total, figures_of(swap ? ideal : bumped));
        expect_near(total["monotonic_steps"], 63, 0, name + " monotonic of a bump");
        expect_near(total["inl_ps"], figures_of(bumped)["inl_ps"], 1e-9, name + " inl of a bump");
        expect_near(total["pi_step_max_ps"], step_ps + 5, 1e-6, name + " step max of a bump");
    }

    // wave files
    std::string short_wave, garbled_wave, three_columns;
    for (int i = 0; i < 10; ++i) short_wave += "1e-12 0 1e-12 0\n";
    for (int i = 0; i < 200; ++i) garbled_wave += "1e-12 0 x 0\n";
    for (int i = 0; i < 200; ++i) three_columns += "1e-12 0 1e-12\n";
    expect_failure([&] { read_clock_wave(write_file("short-wave.txt", short_wave)); }, "short wave");
    expect_failure([&] { read_clock_wave(write_file("garbled-wave.txt", garbled_wave)); }, "garbled wave");
    expect_failure([&] { read_clock_wave(write_file("columns-wave.txt", three_columns)); }, "three-column wave");
    expect_failure([&] { read_clock_wave(unit_folder + "/clocktool-test-none"); }, "missing wave");
    ClockWave stuck = square();
    std::fill(stuck.word.begin(), stuck.word.end(), 0.0);
    expect_failure([&] { clock_figures(stuck); }, "clk_word that never moves");

    // whole command: phase.txt and printed figures
    auto write_edges = [&](const std::string& name, const std::vector<double>& curve) {
        std::string text;
        for (const auto& line : edge_lines(curve)) text += line + "\n";
        return write_file(name, text);
    };
    std::string wave;
    ClockWave w = square();
    for (std::size_t i = 0; i < w.t.size(); ++i) {
        char line[128];
        std::snprintf(line, sizeof line, "%.8e %.8e %.8e %.8e\n", w.t[i], w.out[i], w.t[i], w.word[i]);
        wave += line;
    }
    std::vector<double> apart = ideal;
    apart[63] += 0.45;
    std::string up_path = write_edges("edges-up.txt", ideal);
    std::string down_path = write_edges("edges-down.txt", apart);
    std::string wave_path = write_file("wave", wave);
    std::string phase_path = unit_folder + "/clocktool-test-phase.txt";
    std::ostringstream printed;
    int status = 1;
    try {
        Capture capture;
        status = curve_command(up_path, down_path, phase_path, {wave_path});
        printed << capture.text.str();
    } catch (const Failure& e) {
        printed << e.what();
    }
    auto phase = read_lines(phase_path);
    expect(status == 0 && phase.size() == 65 && phase[0] == "# code  delay_ps" && phase[1] == "     0    130.00" &&
               phase[64] == "    63    327.10",
           "phase.txt rows, mean of both directions");
    expect(printed.str().find("pi_delay_min_ps = 130.000\n") == 0, "first figure printed");
    expect(printed.str().find("\nmonotonic_steps = 64\n") != std::string::npos, "integer figure printed");
    expect(printed.str().find("\npi_up_down_ps = 0.450\n") != std::string::npos, "directions apart printed");
    expect(printed.str().find("\nedge_faults = 0\n") != std::string::npos, "clock figure printed");
    expect(printed.str().find("\nword_period_max_ps = 800.") != std::string::npos, "word period printed");

    // a faulty wave among clean ones
    std::string dropped_wave;
    ClockWave d = square(dropped_cycle);
    for (std::size_t i = 0; i < d.t.size(); ++i) {
        char line[128];
        std::snprintf(line, sizeof line, "%.8e %.8e %.8e %.8e\n", d.t[i], d.out[i], d.t[i], d.word[i]);
        dropped_wave += line;
    }
    std::string dropped_path = write_file("wave-dropped", dropped_wave);
    for (bool swap : {false, true}) {
        printed.str("");
        try {
            Capture capture;
            curve_command(up_path, down_path, phase_path,
                          swap ? std::vector<std::string>{dropped_path, wave_path}
                               : std::vector<std::string>{wave_path, dropped_path});
            printed << capture.text.str();
        } catch (const Failure& e) {
            printed << e.what();
        }
        std::string name = swap ? "faulty wave first" : "faulty wave last";
        expect(printed.str().find("\nedge_faults = 0\n") == std::string::npos &&
                   printed.str().find("\nedge_faults = ") != std::string::npos,
               name + ": faults counted");
        expect(printed.str().find("\nword_period_min_ps = 800.") != std::string::npos &&
                   printed.str().find("\nword_period_max_ps = 800.") == std::string::npos,
               name + ": word periods of both waves");
    }
    expect_failure([&] { curve_command(unit_folder + "/clocktool-test-none", down_path, phase_path, {wave_path}); },
                   "missing up edges");
    expect_failure([&] { curve_command(up_path, unit_folder + "/clocktool-test-none", phase_path, {wave_path}); },
                   "missing down edges");
    expect_failure([&] { curve_command(up_path, down_path, phase_path, {}); }, "no wave");
}

// ----------------------------------------------------------------------------
// Code tests
// ----------------------------------------------------------------------------

// phase of the summed mixer currents, in quarter periods
double vector_phase(const Inputs& s)
{
    int on_cq = cells_on_cq(s.enables);
    double ci = s.qi ? pi : 0, cq = s.qq ? 1.5 * pi : 0.5 * pi;
    double x = (cells - on_cq) * std::cos(ci) + on_cq * std::cos(cq);
    double y = (cells - on_cq) * std::sin(ci) + on_cq * std::sin(cq);
    return python_mod(std::atan2(y, x), 2 * pi) / (0.5 * pi);
}

void test_codes()
{
    // the table of the interface
    struct Row {
        int code;
        unsigned enables;
        int qi, qq;
    };
    for (const Row& row : {Row{0, 0x0000, 0, 0}, Row{1, 0x0001, 0, 0}, Row{7, 0x007f, 0, 0}, Row{8, 0x00ff, 0, 0},
                           Row{15, 0x7fff, 0, 0}, Row{16, 0xffff, 1, 0}, Row{17, 0x7fff, 1, 0},
                           Row{31, 0x0001, 1, 0}, Row{32, 0x0000, 1, 1}, Row{47, 0x7fff, 1, 1},
                           Row{48, 0xffff, 0, 1}, Row{63, 0x0001, 0, 1}}) {
        Inputs in = decode(row.code);
        expect(in.enables == row.enables && in.qi == row.qi && in.qq == row.qq,
               "decode of code " + std::to_string(row.code));
    }
    expect_failure([] { decode(64); }, "code 64");
    expect_failure([] { decode(-1); }, "code -1");

    // every step, both ways: one bit a change, selects only while idle
    int single = 0, double_steps = 0;
    bool one_bit = true, lands = true, idle = true;
    for (int c = 0; c < codes; ++c)
        for (int direction : {1, -1}) {
            int to = static_cast<int>(python_mod(c + direction, codes));
            auto states = code_step(c, to);
            Inputs now = decode(c);
            for (const auto& next : states) {
                one_bit = one_bit && bits_apart(now, next) == 1;
                if (now.qi != next.qi) idle = idle && cells_on_cq(now.enables) == cells;
                if (now.qq != next.qq) idle = idle && cells_on_cq(now.enables) == 0;
                now = next;
            }
            lands = lands && now == decode(to);
            (states.size() == 1 ? single : double_steps) += 1;
        }
    expect(one_bit, "every change moves one bit");
    expect(lands, "every step lands on its code");
    expect(idle, "selects move only while their input is idle");
    expect_near(single, 120, 0, "steps of one change");
    expect_near(double_steps, 8, 0, "steps across a quadrant boundary");

    // boundary orders of the interface
    auto first = [](int from, int to) { return code_step(from, to).at(0); };
    expect(first(15, 16) == Inputs{0xffff, 0, 0}, "15 to 16: en15 before qi");
    expect(first(16, 15) == Inputs{0xffff, 0, 0}, "16 to 15: qi before en15");
    expect(first(31, 32) == Inputs{0x0000, 1, 0}, "31 to 32: en0 before qq");
    expect(first(32, 31) == Inputs{0x0000, 1, 0}, "32 to 31: qq before en0");
    expect(first(47, 48) == Inputs{0xffff, 1, 1}, "47 to 48: en15 before qi");
    expect(first(48, 47) == Inputs{0xffff, 1, 1}, "48 to 47: qi before en15");
    expect(first(63, 0) == Inputs{0x0000, 0, 1}, "63 to 0: en0 before qq");
    expect(first(0, 63) == Inputs{0x0000, 0, 1}, "0 to 63: qq before en0");
    expect_failure([] { code_step(5, 7); }, "step of two codes");
    expect_failure([] { code_step(5, 5); }, "step to the same code");

    // quadrant order: the summed phase rises through one period
    bool rising = true;
    for (int c = 1; c < codes; ++c) rising = rising && vector_phase(decode(c)) > vector_phase(decode(c - 1));
    expect(rising, "summed phase rises with the code");
    expect_near(vector_phase(decode(16)), 1, 1e-9, "code 16 is a quarter period");
    expect_near(vector_phase(decode(48)), 3, 1e-9, "code 48 is three quarters");
    Inputs swapped = decode(20);
    std::swap(swapped.qi, swapped.qq);
    expect(vector_phase(swapped) < vector_phase(decode(16)) || vector_phase(swapped) > vector_phase(decode(32)),
           "swapped selects leave the quadrant");

    // plans and sources
    Inputs start;
    auto changes = read_plan({"# boundary", "start 15", "step 1000 16", "step 2000 15 250"}, start);
    expect(start == decode(15) && changes.size() == 4, "plan changes");
    if (changes.size() == 4) {
        expect_near(changes[1].time_ps, 1100, 1e-9, "second bit after the default gap");
        expect_near(changes[3].time_ps, 2250, 1e-9, "second bit after the given gap");
        expect(changes[1].state == decode(16) && changes[3].state == decode(15), "plan lands on its codes");
    }
    expect_failure([&] { read_plan({"step 1000 16"}, start); }, "plan without start");
    expect_failure([&] { read_plan({"start 15", "step 1000 17"}, start); }, "plan step of two codes");
    expect_failure([&] { read_plan({"start 15", "step 1000 16", "step 1090 15"}, start); }, "plan overlap");
    expect_failure([&] { read_plan({"start 15", "step 1000 16", "step 1110 15"}, start); }, "plan within a ramp");
    expect_failure([&] { read_plan({"start 15", "step 1x00 16"}, start); }, "garbled plan time");
    expect_failure([&] { read_plan({"start 64"}, start); }, "plan start out of range");
    expect_failure([&] { read_plan({"start 3", "start 4"}, start); }, "two starts");
    expect_failure([&] { read_plan({}, start); }, "empty plan");

    std::string plan = write_file("plan.txt", "start 15\nstep 1000 16\nstep 2000 15\n");
    std::ostringstream printed;
    try {
        Capture capture;
        sources_command(plan);
        printed << capture.text.str();
    } catch (const Failure& e) {
        printed << e.what();
    }
    std::string text = printed.str();
    expect(std::count(text.begin(), text.end(), '\n') == 18, "18 sources");
    expect(text.find("Ven15 en15 0 pwl(0 0 1000.000p 0 1020.000p {vdd} 2100.000p {vdd} 2120.000p 0)\n") !=
               std::string::npos,
           "en15 source");
    expect(text.find("Vqi qi 0 pwl(0 0 1100.000p 0 1120.000p {vdd} 2000.000p {vdd} 2020.000p 0)\n") !=
               std::string::npos,
           "qi source");
    expect(text.find("Ven14 en14 0 pwl(0 {vdd})\n") != std::string::npos, "static enable");
    expect(text.find("Vqq qq 0 pwl(0 0)\n") != std::string::npos, "static select");
    expect_failure([&] { sources_command(unit_folder + "/clocktool-test-none"); }, "missing plan");

    // one code's levels
    auto levels = [](const std::string& code) {
        std::ostringstream text;
        try {
            Capture capture;
            decode_command(code);
            text << capture.text.str();
        } catch (const Failure&) {
            text << "failed";
        }
        return text.str();
    };
    expect(levels("17") == "1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0\n", "levels of code 17");
    expect(levels("50") == "1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1\n", "levels of code 50");
    expect(levels("64") == "failed" && levels("1x") == "failed" && levels("") == "failed", "levels of a bad code");
}

// ----------------------------------------------------------------------------
// Demux tests
// ----------------------------------------------------------------------------

std::vector<int> prbs7(int count)
{
    std::vector<int> bits;
    int state = 127;
    for (int i = 0; i < count; ++i) {
        int b = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | b) & 127;
        bits.push_back(b);
    }
    return bits;
}

// clk_word 800 ps, lane i carries bit order[i] of each word after delays[i]
DemuxWave synthetic(const std::vector<int>& bits, const std::vector<double>& delays, std::vector<int> order = {},
                    int words = 12, double step = 1e-12)
{
    if (order.empty())
        for (int i = 0; i < lanes; ++i) order.push_back(i);
    DemuxWave w;
    int points = static_cast<int>(words * 800e-12 / step);
    for (int i = 0; i < points; ++i) {
        double x = i * step;
        w.t.push_back(x);
        w.clock.push_back(std::fmod(x, 800e-12) < 400e-12 ? 0.7 : 0.0);
        for (int d = 0; d < lanes; ++d) {
            int word = static_cast<int>(std::floor((x - 400e-12 - delays[d]) / 800e-12));
            w.data[d].push_back(0.7 * bits[std::max(word, 0) * lanes + order[d]]);
        }
    }
    return w;
}

void test_demux()
{
    auto bits = prbs7(400);
    std::vector<double> delays(lanes, 30e-12);
    delays[3] = 25e-12;
    delays[9] = 47e-12;
    Figures r = demux_figures(synthetic(bits, delays), bits);
    expect_near(r["bit_errors"], 0, 0, "clean stream errors");
    expect_near(r["words_checked"], 8, 0, "clean stream words");
    expect_near(r["launch_min_ps"], 25, 1.5, "clean launch min");
    expect_near(r["launch_max_ps"], 47, 1.5, "clean launch max");
    std::swap(delays[3], delays[9]);
    r = demux_figures(synthetic(bits, delays), bits);
    expect_near(r["launch_min_ps"], 25, 1.5, "swapped launch min");
    expect_near(r["launch_max_ps"], 47, 1.5, "swapped launch max");

    std::vector<double> even(lanes, 30e-12);
    std::vector<int> swapped;
    for (int i = 0; i < lanes; ++i) swapped.push_back(i);
    std::swap(swapped[1], swapped[2]);
    try {
        r = demux_figures(synthetic(bits, even, swapped), bits);
        expect(r["bit_errors"] > 0, "data1 and data2 swapped gives errors");
    } catch (const Failure&) {
        expect(true, "data1 and data2 swapped gives errors");
    }
    std::vector<int> reversed;
    for (int i = lanes - 1; i >= 0; --i) reversed.push_back(i);
    try {
        r = demux_figures(synthetic(bits, even, reversed), bits);
        expect(r["bit_errors"] > 0, "reversed word gives errors");
    } catch (const Failure&) {
        expect(true, "reversed word gives errors");
    }
    expect_failure([&] { demux_figures(synthetic(bits, even, {}, 3), bits); }, "short run");

    // a pattern other than the one driven
    auto other = bits;
    for (auto& b : other) b = 1 - b;
    expect_failure([&] { demux_figures(synthetic(bits, even), other); }, "first word not in the pattern");

    // whole command on a wrdata file, 2 ps a sample
    DemuxWave coarse = synthetic(bits, delays, {}, 10, 2e-12);
    std::string table;
    for (std::size_t i = 0; i < coarse.t.size(); ++i) {
        char pair[64];
        std::snprintf(pair, sizeof pair, " %.8e %.8e", coarse.t[i], coarse.clock[i]);
        table += pair;
        for (int d = 0; d < lanes; ++d) {
            std::snprintf(pair, sizeof pair, " %.8e %.8e", coarse.t[i], coarse.data[d][i]);
            table += pair;
        }
        table += "\n";
    }
    std::string table_path = write_file("demux-wave.txt", table);
    std::string pattern_text;
    for (int b : bits) pattern_text += std::to_string(b) + "\n";
    std::string pattern_path = write_file("demux-bits.txt", pattern_text);
    std::ostringstream printed;
    int status = 1;
    try {
        Capture capture;
        status = demux_command(table_path, pattern_path);
        printed << capture.text.str();
    } catch (const Failure& e) {
        printed << e.what();
    }
    expect(status == 0 && printed.str().find("words_checked = 6\nbit_errors = 0\nlaunch_min_ps = 2") == 0,
           "demux command on a file: " + printed.str());
    auto value_of = [&](const std::string& name) {
        auto at = printed.str().find(name + " = ");
        return at == std::string::npos ? -1.0 : std::atof(printed.str().c_str() + at + name.size() + 3);
    };
    expect_near(value_of("launch_min_ps"), 25, 1.5, "file launch min");
    expect_near(value_of("launch_max_ps"), 47, 1.5, "file launch max");

    // files
    std::string row;
    for (int i = 0; i < 34; ++i) row += i % 2 ? " 0.7" : " 1e-12";
    std::string garbled_row = row;
    garbled_row.replace(garbled_row.size() - 3, 3, "abc");
    std::string garbled, short_wave, good_bits = "0\n1\n1\n";
    for (int i = 0; i < 200; ++i) garbled += (i == 100 ? garbled_row : row) + "\n";
    for (int i = 0; i < 50; ++i) short_wave += row + "\n";
    std::string bits_path = write_file("bits.txt", good_bits);
    expect_failure([&] { read_demux_wave(write_file("demux-garbled.txt", garbled)); }, "garbled demux wave");
    expect_failure([&] { read_demux_wave(write_file("demux-short.txt", short_wave)); }, "short demux wave");
    expect_failure([&] { read_demux_wave(write_file("demux-columns.txt", "1e-12 0.7 1e-12\n")); }, "few columns");
    expect_failure([&] { read_bits(write_file("bits-garbled.txt", "0\n1\nx\n")); }, "garbled bits");
    expect_failure([&] { read_bits(write_file("bits-empty.txt", "")); }, "empty bits");
    expect_failure([&] { demux_command(unit_folder + "/clocktool-test-none", bits_path); }, "missing demux wave");
    expect_failure([&] { demux_command(unit_folder + "/clocktool-test-none", unit_folder + "/none"); },
                   "missing bits");
}

int test_command(const std::string& program)
{
    // test files go to build/unit beside build/bin when the tool is found by path
    auto slash = program.rfind('/');
    if (slash != std::string::npos) unit_folder = program.substr(0, slash) + "/../unit";
    std::filesystem::create_directories(unit_folder);
    try {
        test_codes();
    } catch (const std::exception& e) {
        expect(false, std::string("code tests stopped: ") + e.what());
    }
    try {
        test_curve();
    } catch (const std::exception& e) {
        expect(false, std::string("curve tests stopped: ") + e.what());
    }
    try {
        test_demux();
    } catch (const std::exception& e) {
        expect(false, std::string("demux tests stopped: ") + e.what());
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string command = argc > 1 ? argv[1] : "";
    try {
        if (command == "decode" && argc == 3) return decode_command(argv[2]);
        if (command == "sources" && argc == 3) return sources_command(argv[2]);
        if (command == "curve" && argc >= 6)
            return curve_command(argv[2], argv[3], argv[4], std::vector<std::string>(argv + 5, argv + argc));
        if (command == "demux" && argc == 4) return demux_command(argv[2], argv[3]);
        if (command == "test" && argc == 2) return test_command(argv[0]);
    } catch (const Failure& e) {
        std::cerr << "clocktool " << command << ": " << e.what() << "\n";
        return 1;
    }
    std::cerr << "usage: clocktool decode CODE | sources PLAN | curve UP_EDGES DOWN_EDGES PHASE_TXT WAVE ... | demux WAVE BITS | test\n";
    return 2;
}
