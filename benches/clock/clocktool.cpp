// ============================================================================
// clocktool.cpp   interpolator phase curve and demux order checks
// ============================================================================
// usage: clocktool curve EDGES PHASE_TXT [WAVE ...]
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

Figures clock_figures(const ClockWave& w)
{
    double level = 0.5 * *std::max_element(w.out.begin(), w.out.end());
    auto rises = crossings(w.t, w.out, level, true, settle_s);
    auto falls = crossings(w.t, w.out, level, false, settle_s);
    auto words = crossings(w.t, w.word, level, true, settle_s);

    std::vector<double> periods, pulses, word_periods;
    for (std::size_t i = 1; i < rises.size(); ++i) periods.push_back((rises[i] - rises[i - 1]) * 1e12);
    for (double r : rises) {
        auto later = std::upper_bound(falls.begin(), falls.end(), r);
        if (later != falls.end()) pulses.push_back((*later - r) * 1e12);
    }
    for (double f : falls) {
        auto later = std::upper_bound(rises.begin(), rises.end(), f);
        if (later != rises.end()) pulses.push_back((*later - f) * 1e12);
    }
    for (std::size_t i = 1; i < words.size(); ++i) word_periods.push_back((words[i] - words[i - 1]) * 1e12);
    if (periods.size() < 8 || word_periods.size() < 2) throw Failure("too few output or clk_word edges");

    long faults = 0;
    for (double p : periods) faults += std::fabs(p - period_ps) > 50;
    for (double p : pulses) faults += p < 60;
    for (double p : word_periods) faults += std::fabs(p - 4 * period_ps) > 50;

    Figures f;
    f.set("out_period_min_ps", *std::min_element(periods.begin(), periods.end()));
    f.set("out_period_max_ps", *std::max_element(periods.begin(), periods.end()));
    f.set("pulse_min_ps", *std::min_element(pulses.begin(), pulses.end()));
    f.set("word_period_min_ps", *std::min_element(word_periods.begin(), word_periods.end()));
    f.set("word_period_max_ps", *std::max_element(word_periods.begin(), word_periods.end()));
    f.set("edge_faults", faults, true);
    return f;
}

// worst over runs: faults add, *min_ps takes the least, the rest the most
void merge(Figures& total, const Figures& part)
{
    for (const auto& name : part.names) {
        double v = part[name];
        if (!total.value.count(name))
            total.set(name, v, part.integer.at(name));
        else if (name == "edge_faults")
            total.value[name] += v;
        else if (name.size() >= 6 && name.compare(name.size() - 6, 6, "min_ps") == 0)
            total.value[name] = std::min(total.value[name], v);
        else
            total.value[name] = std::max(total.value[name], v);
    }
}

int curve_command(const std::string& edges, const std::string& output, const std::vector<std::string>& waves)
{
    auto raw = read_edges(read_lines(edges));
    Figures clock;
    for (const auto& wave : waves) merge(clock, clock_figures(read_clock_wave(wave)));

    std::vector<double> delay;
    Figures result = curve_figures(raw, delay);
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

// 200 ps square with clk_word at a quarter rate, a runt or a dropped cycle
ClockWave square(double extra = -1, double drop = -1, double high_time = 100e-12)
{
    ClockWave w;
    const double step = 1e-12;
    for (int i = 0; i < 6000; ++i) {
        double x = i * step;
        bool high = std::fmod(x, 200e-12) < high_time;
        if (extra >= 0 && extra < x && x < extra + 30e-12) high = !high;
        if (drop >= 0 && drop <= x && x < drop + 200e-12) high = false;
        w.t.push_back(x);
        w.out.push_back(high ? 0.7 : 0.0);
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
    expect_near(clean["out_period_min_ps"], 200, 1.5, "clean period min");
    expect_near(clean["out_period_max_ps"], 200, 1.5, "clean period max");
    expect_near(clean["pulse_min_ps"], 100, 1.5, "clean pulse");
    expect_near(clean["word_period_min_ps"], 800, 1.5, "clean word period");
    Figures runt = clock_figures(square(3.03e-9));
    expect(runt["edge_faults"] > 0 && runt["pulse_min_ps"] < 40, "runt pulse is a fault");
    Figures dropped = clock_figures(square(-1, 3.0e-9));
    Figures narrow = clock_figures(square(-1, -1, 70e-12));
    Figures wide = clock_figures(square(-1, -1, 130e-12));
    expect_near(narrow["pulse_min_ps"], 70, 1.5, "short high pulse");
    expect_near(wide["pulse_min_ps"], 70, 1.5, "short low pulse");
    expect_near(narrow["edge_faults"], 0, 0, "70 ps pulse is no fault");
    expect(clock_figures(square(-1, -1, 50e-12))["edge_faults"] > 0, "50 ps pulse is a fault");
    expect(dropped["edge_faults"] > 0 && dropped["out_period_max_ps"] > 350, "dropped cycle is a fault");

    // worst over two runs, unequal in both orders
    for (bool swap : {false, true}) {
        Figures total;
        merge(total, swap ? dropped : runt);
        merge(total, swap ? runt : dropped);
        std::string name = swap ? "merge dropped first" : "merge runt first";
        expect_near(total["pulse_min_ps"], runt["pulse_min_ps"], 0, name + " pulse min");
        expect_near(total["out_period_max_ps"], dropped["out_period_max_ps"], 0, name + " period max");
        expect_near(total["edge_faults"], runt["edge_faults"] + dropped["edge_faults"], 0, name + " faults add");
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

    // whole command: phase.txt and printed figures
    std::string edges;
    for (const auto& line : edge_lines(ideal)) edges += line + "\n";
    std::string wave;
    ClockWave w = square();
    for (std::size_t i = 0; i < w.t.size(); ++i) {
        char line[128];
        std::snprintf(line, sizeof line, "%.8e %.8e %.8e %.8e\n", w.t[i], w.out[i], w.t[i], w.word[i]);
        wave += line;
    }
    std::string edges_path = write_file("edges.txt", edges);
    std::string wave_path = write_file("wave", wave);
    std::string phase_path = unit_folder + "/clocktool-test-phase.txt";
    std::ostringstream printed;
    int status = 1;
    try {
        Capture capture;
        status = curve_command(edges_path, phase_path, {wave_path});
        printed << capture.text.str();
    } catch (const Failure& e) {
        printed << e.what();
    }
    auto phase = read_lines(phase_path);
    expect(status == 0 && phase.size() == 65 && phase[0] == "# code  delay_ps" && phase[1] == "     0    130.00" &&
               phase[64] == "    63    326.88",
           "phase.txt rows");
    expect(printed.str().find("pi_delay_min_ps = 130.000\n") == 0, "first figure printed");
    expect(printed.str().find("\nmonotonic_steps = 64\n") != std::string::npos, "integer figure printed");
    expect(printed.str().find("\nedge_faults = 0\n") != std::string::npos, "clock figure printed");
    expect_failure([&] { curve_command(unit_folder + "/clocktool-test-none", phase_path, {}); }, "missing edges");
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
        if (command == "curve" && argc >= 4)
            return curve_command(argv[2], argv[3], std::vector<std::string>(argv + 4, argv + argc));
        if (command == "demux" && argc == 4) return demux_command(argv[2], argv[3]);
        if (command == "test" && argc == 2) return test_command(argv[0]);
    } catch (const Failure& e) {
        std::cerr << "clocktool " << command << ": " << e.what() << "\n";
        return 1;
    }
    std::cerr << "usage: clocktool curve EDGES PHASE_TXT [WAVE ...] | demux WAVE BITS | test\n";
    return 2;
}
