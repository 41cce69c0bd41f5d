// ============================================================================
// clock_tools.cpp   interpolator codes, phase curve, jitter and demux order
// ============================================================================
#include "clock_tools.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <numeric>
#include <sstream>

#include "cli.hpp"
#include "commands.hpp"
#include "wave.hpp"

namespace miyori {

namespace {

constexpr double settle_s = 1000e-12;
constexpr double edge_tolerance_ps = 50.0;
constexpr double pulse_min_ps = 60.0;
constexpr int cells = 16;
constexpr double ramp_ps = 20.0;
constexpr double second_bit_ps = 100.0;
constexpr int skip_words = 3;
constexpr int min_words = 6;
constexpr double launch_window_s = 400e-12;
constexpr double pairing_limit_ps = clock_period_ps / 4;

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

std::vector<double> crossings_after(const std::vector<double>& time, const std::vector<double>& value, double level,
                                    bool rising, double after)
{
    std::vector<double> late;
    for (double t : crossings(time, value, level, rising))
        if (t > after)
            late.push_back(t);
    return late;
}

// whole periods added so that value lies within half a period of previous
double nearest(double value, double previous)
{
    return value + clock_period_ps * std::floor((previous - value) / clock_period_ps + 0.5);
}

std::vector<double> periods_ps(const std::vector<double>& times)
{
    std::vector<double> periods;
    for (std::size_t i = 1; i < times.size(); ++i)
        periods.push_back((times[i] - times[i - 1]) * 1e12);
    return periods;
}

}  // namespace

// ----------------------------------------------------------------------------
// figures in print order
// ----------------------------------------------------------------------------

void FigureList::set(const std::string& name, double number, bool is_integer)
{
    if (!value.count(name))
        names.push_back(name);
    value[name] = number;
    integer[name] = is_integer;
}

std::string FigureList::text(const std::string& name, int digits) const
{
    if (integer.at(name))
        return std::to_string(static_cast<long>(value.at(name)));
    return fixed(value.at(name), digits);
}

std::string figure_lines(const FigureList& figures, int digits)
{
    std::string lines;
    for (const auto& name : figures.names)
        lines += name + " = " + figures.text(name, digits) + "\n";
    return lines;
}

void merge(FigureList& total, const FigureList& part)
{
    auto ends_with = [](const std::string& name, const std::string& tail) {
        return name.size() >= tail.size() && name.compare(name.size() - tail.size(), tail.size(), tail) == 0;
    };
    for (const auto& name : part.names) {
        const double next = part[name];
        if (!total.value.count(name)) {
            total.set(name, next, part.integer.at(name));
            continue;
        }
        double& kept = total.value[name];
        if (name == "edge_faults")
            kept += next;
        else if (name == "turns")
            kept = std::fabs(next - 1) > std::fabs(kept - 1) ? next : kept;
        else if (name == "monotonic_steps" || ends_with(name, "min_ps"))
            kept = std::min(kept, next);
        else
            kept = std::max(kept, next);
    }
}

// ----------------------------------------------------------------------------
// phase curve
// ----------------------------------------------------------------------------

double floor_mod(double x, double m)
{
    double folded = std::fmod(x, m);
    if (folded != 0 && ((folded < 0) != (m < 0)))
        folded += m;
    return folded == 0 ? std::copysign(0.0, m) : folded;
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::istringstream in(read_text(path));
    std::vector<std::string> lines;
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

std::vector<double> read_edges(const std::vector<std::string>& lines)
{
    std::vector<double> raw(interpolator_codes, 0.0);
    std::vector<bool> seen(interpolator_codes, false);
    for (std::size_t number = 1; number <= lines.size(); ++number) {
        const auto fields = words_of(lines[number - 1]);
        if (fields.empty())
            continue;
        const std::string where = "line " + std::to_string(number);
        if (fields[0] != "EDGE" || fields.size() != 6)
            throw Failure(where + ": expected EDGE code tref t1 t2 swing");
        const long code = parse_integer(fields[1], where);
        const double tref = parse_number(fields[2], where), t1 = parse_number(fields[3], where);
        const double t2 = parse_number(fields[4], where), swing = parse_number(fields[5], where);
        if (code < 0 || code >= interpolator_codes || seen[code])
            throw Failure(where + ": bad or repeated code " + std::to_string(code));
        const double period = (t2 - t1) * 1e12;
        if (std::fabs(period - clock_period_ps) > 10)
            throw Failure("code " + std::to_string(code) + ": output period " + fixed(period, 1) + " ps");
        if (swing < 0.45)
            throw Failure("code " + std::to_string(code) + ": output swing " + fixed(swing, 3) + " V");
        raw[code] = floor_mod((t1 - tref) * 1e12, clock_period_ps);
        seen[code] = true;
    }
    std::string missing;
    for (int c = 0; c < interpolator_codes; ++c)
        if (!seen[c])
            missing += (missing.empty() ? "" : ", ") + std::to_string(c);
    if (!missing.empty())
        throw Failure("missing codes [" + missing + "]");
    return raw;
}

FigureList curve_figures(const std::vector<double>& raw, std::vector<double>& delay)
{
    delay.assign(1, raw[0]);
    for (int c = 1; c < interpolator_codes; ++c)
        delay.push_back(nearest(raw[c], delay.back()));
    std::vector<double> steps;
    for (int c = 1; c < interpolator_codes; ++c)
        steps.push_back(delay[c] - delay[c - 1]);
    steps.push_back(nearest(raw[0], delay.back()) - delay.back());

    std::vector<double> error;
    for (int c = 0; c < interpolator_codes; ++c)
        error.push_back(delay[c] - code_step_ps * c);
    const double offset = std::accumulate(error.begin(), error.end(), 0.0) / interpolator_codes;
    double inl = 0, dnl = 0;
    for (double e : error)
        inl = std::max(inl, std::fabs(e - offset));
    for (double s : steps)
        dnl = std::max(dnl, std::fabs(s - code_step_ps));
    const long monotonic = std::count_if(steps.begin(), steps.end(), [](double s) { return s > 0; });
    const double total = std::accumulate(steps.begin(), steps.end(), 0.0);

    // turns round half to even
    FigureList figures;
    figures.set("pi_delay_min_ps", *std::min_element(delay.begin(), delay.end()));
    figures.set("pi_step_max_ps", *std::max_element(steps.begin(), steps.end()));
    figures.set("pi_step_min_ps", *std::min_element(steps.begin(), steps.end()));
    figures.set("inl_ps", inl);
    figures.set("dnl_ps", dnl);
    figures.set("monotonic_steps", monotonic, true);
    figures.set("turns", std::nearbyint(total / clock_period_ps), true);
    return figures;
}

ClockWave read_clock_wave(const std::string& path)
{
    const WaveTable table = WaveTable::read_pairs(path, {"out0", "clk_word"});
    ClockWave wave{table.time(), table.column("out0"), table.column("clk_word")};
    if (wave.time.size() < 100 || wave.time.back() < settle_s + 2e-9)
        throw Failure(path + ": run too short");
    return wave;
}

long runts(const std::vector<double>& time, const std::vector<double>& value, double top, double after)
{
    const double low = 0.2 * top, high = 0.8 * top;
    int state = 0;  // -1 low, +1 high, 0 not yet known
    bool away = false;
    long count = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= after)
            continue;
        const double x = value[i];
        if (x <= low) {
            if (state == -1 && away)
                ++count;
            state = -1;
            away = false;
        } else if (x >= high) {
            if (state == 1 && away)
                ++count;
            state = 1;
            away = false;
        } else if (state != 0) {
            away = true;
        }
    }
    return count;
}

long interval_faults(const std::vector<double>& times, double period_ps)
{
    long faults = 0;
    for (std::size_t i = 1; i < times.size(); ++i) {
        const double period = (times[i] - times[i - 1]) * 1e12;
        const double slots = std::nearbyint(period / period_ps);
        if (slots < 1)
            ++faults;
        else
            faults += static_cast<long>(slots) - 1 + (std::fabs(period - slots * period_ps) > edge_tolerance_ps);
    }
    return faults;
}

FigureList clock_figures(const ClockWave& wave)
{
    const double top = *std::max_element(wave.out.begin(), wave.out.end());
    const double level = 0.5 * top;
    const auto rises = crossings_after(wave.time, wave.out, level, true, settle_s);
    const auto falls = crossings_after(wave.time, wave.out, level, false, settle_s);
    const auto words = crossings_after(wave.time, wave.word, level, true, settle_s);
    const auto word_falls = crossings_after(wave.time, wave.word, level, false, settle_s);
    if (falls.size() < 8 || words.size() < 3)
        throw Failure("too few output or clk_word edges");

    std::vector<double> pulses;
    for (double rise : rises) {
        const auto later = std::upper_bound(falls.begin(), falls.end(), rise);
        if (later != falls.end())
            pulses.push_back((*later - rise) * 1e12);
    }
    for (double fall : falls) {
        const auto later = std::upper_bound(rises.begin(), rises.end(), fall);
        if (later != rises.end())
            pulses.push_back((*later - fall) * 1e12);
    }

    long faults = interval_faults(rises, clock_period_ps) + interval_faults(falls, clock_period_ps) +
                  interval_faults(words, 4 * clock_period_ps) + interval_faults(word_falls, 4 * clock_period_ps);
    for (double pulse : pulses)
        faults += pulse < pulse_min_ps;
    faults += runts(wave.time, wave.out, top, settle_s) + runts(wave.time, wave.word, top, settle_s);

    const auto fall_periods = periods_ps(falls);
    const auto word_periods = periods_ps(words);
    FigureList figures;
    figures.set("edge_faults", faults, true);
    figures.set("pi0_fall_period_min_ps", *std::min_element(fall_periods.begin(), fall_periods.end()));
    figures.set("pi0_fall_period_max_ps", *std::max_element(fall_periods.begin(), fall_periods.end()));
    figures.set("pi0_pulse_min_ps", pulses.empty() ? 0.0 : *std::min_element(pulses.begin(), pulses.end()));
    figures.set("word_period_min_ps", *std::min_element(word_periods.begin(), word_periods.end()));
    figures.set("word_period_max_ps", *std::max_element(word_periods.begin(), word_periods.end()));
    return figures;
}

FigureList write_phase_curve(const std::string& up_edges, const std::string& down_edges, const std::string& output,
                             const std::vector<std::string>& waves)
{
    if (waves.empty())
        throw Failure("no wave to count edges in");
    const auto up_raw = read_edges(read_lines(up_edges));
    FigureList clock;
    for (const auto& wave : waves)
        merge(clock, clock_figures(read_clock_wave(wave)));

    std::vector<double> up, down;
    FigureList result = curve_figures(up_raw, up);
    std::vector<double> delay = up;

    // both directions on one unwrapping, then their mean
    if (!down_edges.empty()) {
        merge(result, curve_figures(read_edges(read_lines(down_edges)), down));
        const double shift = nearest(down[0], up[0]) - down[0];
        double apart = 0;
        for (int c = 0; c < interpolator_codes; ++c) {
            apart = std::max(apart, std::fabs(down[c] + shift - up[c]));
            delay[c] = 0.5 * (up[c] + down[c] + shift);
        }
        result.set("pi_up_down_ps", apart);
    }
    merge(result, clock);

    std::ofstream file(output);
    if (!file)
        throw Failure("cannot write " + output);
    file << "# code  delay_ps\n";
    for (int c = 0; c < interpolator_codes; ++c) {
        char line[64];
        std::snprintf(line, sizeof line, "%6d  %8.2f\n", c, delay[c]);
        file << line;
    }
    file.close();
    if (!file)
        throw Failure("cannot write " + output);
    return result;
}

// ----------------------------------------------------------------------------
// edge jitter against a noiseless run
// ----------------------------------------------------------------------------

EdgePairs paired_rising_edges(const WaveTable& noisy, const WaveTable& quiet, const std::string& column, double vdd,
                              int skip, int count)
{
    if (!(vdd > 0) || skip < 0 || count < 2)
        throw Failure("--vdd must be positive, --skip not negative and --count at least 2");
    const auto all = crossings(quiet.time(), quiet.signal(column), vdd / 2, true);
    if (all.size() < std::size_t(skip + count + 1))
        throw Failure("the noiseless run holds " + std::to_string(all.size()) + " rising edges of " + column +
                      ", at least " + std::to_string(skip) + " + " + std::to_string(count) + " + 1 needed");
    EdgePairs pairs;
    pairs.quiet.assign(all.begin() + skip, all.begin() + skip + count);
    const double from = skip > 0 ? 0.5 * (all[skip - 1] + all[skip]) : -HUGE_VAL;
    const double to = 0.5 * (all[skip + count - 1] + all[skip + count]);
    for (double t : crossings(noisy.time(), noisy.signal(column), vdd / 2, true))
        if (t >= from && t < to)
            pairs.noisy.push_back(t);
    if (pairs.noisy.size() != std::size_t(count))
        throw Failure("the noisy run holds " + std::to_string(pairs.noisy.size()) + " rising edges of " + column +
                      " where the noiseless run holds " + std::to_string(count));
    return pairs;
}

FigureList jitter_figures(const std::vector<double>& noisy, const std::vector<double>& quiet)
{
    if (noisy.size() != quiet.size() || noisy.size() < 2)
        throw Failure("the runs give " + std::to_string(noisy.size()) + " and " + std::to_string(quiet.size()) +
                      " edges, at least two and the same count needed");
    const std::size_t count = noisy.size();
    std::vector<double> difference;
    for (std::size_t k = 0; k < count; ++k) {
        const double apart = (noisy[k] - quiet[k]) * 1e12;
        if (!(std::fabs(apart) < pairing_limit_ps))
            throw Failure("edge " + std::to_string(k) + " lies " + fixed(apart, 1) + " ps from its noiseless edge");
        difference.push_back(apart);
    }

    double square = 0, sum = 0, largest = 0;
    for (double d : difference) {
        square += d * d;
        sum += d;
        largest = std::max(largest, std::fabs(d));
    }
    const double rms = std::sqrt(square / count), mean = sum / count;

    // lag-1 correlation about the mean, zero when the differences do not vary
    double spread = 0, lagged = 0;
    for (std::size_t k = 0; k < count; ++k) {
        spread += (difference[k] - mean) * (difference[k] - mean);
        if (k > 0)
            lagged += (difference[k] - mean) * (difference[k - 1] - mean);
    }

    FigureList figures;
    figures.set("clock_jitter_ps_rms", rms);
    figures.set("clock_jitter_stderr_ps", rms / std::sqrt(2.0 * double(count - 1)));
    figures.set("clock_jitter_edges", double(count), true);
    figures.set("clock_jitter_mean_ps", mean);
    figures.set("clock_jitter_max_ps", largest);
    figures.set("clock_jitter_lag1", spread > 0 ? lagged / spread : 0.0);
    return figures;
}

// ----------------------------------------------------------------------------
// code steps and their sources
// ----------------------------------------------------------------------------

int cells_on_cq(unsigned enables)
{
    int count = 0;
    for (int k = 0; k < cells; ++k)
        count += (enables >> k) & 1;
    return count;
}

int bits_apart(const Enables& a, const Enables& b)
{
    return cells_on_cq(a.en16 ^ b.en16) + (a.qi != b.qi) + (a.qq != b.qq);
}

std::vector<Enables> code_step(int from, int to)
{
    if (floor_mod(to - from, interpolator_codes) != 1 && floor_mod(from - to, interpolator_codes) != 1)
        throw Failure("codes " + std::to_string(from) + " and " + std::to_string(to) + " are not one step apart");
    const Enables a = enables_from_code(from), b = enables_from_code(to);
    if (cells_on_cq(a.en16 ^ b.en16) != 1)
        throw Failure("code step moves more than one enable");
    if (a.qi == b.qi && a.qq == b.qq)
        return {b};

    Enables selects_first = a, enables_first = a;
    selects_first.qi = b.qi;
    selects_first.qq = b.qq;
    enables_first.en16 = b.en16;
    auto idle = [](const Enables& state, bool on_qi) {
        return on_qi ? cells_on_cq(state.en16) == cells : cells_on_cq(state.en16) == 0;
    };
    const bool on_qi = a.qi != b.qi;
    if (idle(a, on_qi))
        return {selects_first, b};
    if (idle(enables_first, on_qi))
        return {enables_first, b};
    throw Failure("no idle moment for the quadrant select");
}

std::vector<Change> read_plan(const std::vector<std::string>& lines, Enables& start)
{
    std::vector<Change> changes;
    int code = -1;
    double last_ps = -HUGE_VAL;
    for (std::size_t number = 1; number <= lines.size(); ++number) {
        const auto fields = words_of(lines[number - 1]);
        if (fields.empty() || fields[0][0] == '#')
            continue;
        const std::string where = "plan line " + std::to_string(number) + ": ";
        const std::string form = "expected 'start CODE' once, then 'step TIME_PS CODE [GAP_PS]'";
        if (fields[0] == "start" && fields.size() == 2 && code < 0) {
            const long next = parse_integer(fields[1], where + form);
            if (next < 0 || next >= interpolator_codes)
                throw Failure(where + "code out of range");
            code = int(next);
            start = enables_from_code(code);
            continue;
        }
        if (fields[0] != "step" || code < 0 || fields.size() < 3 || fields.size() > 4)
            throw Failure(where + form);
        const double time = parse_number(fields[1], where + form);
        const long next = parse_integer(fields[2], where + form);
        const double gap = fields.size() == 4 ? parse_number(fields[3], where + form) : second_bit_ps;
        if (next < 0 || next >= interpolator_codes)
            throw Failure(where + "code out of range");
        if (time < last_ps + ramp_ps || gap < ramp_ps)
            throw Failure(where + "bit changes overlap");
        std::vector<Enables> states;
        try {
            states = code_step(code, int(next));
        } catch (const Failure& error) {
            throw Failure(where + error.what());
        }
        for (std::size_t i = 0; i < states.size(); ++i) {
            last_ps = time + i * gap;
            changes.push_back({last_ps, states[i]});
        }
        code = int(next);
    }
    if (code < 0)
        throw Failure("plan has no start code");
    return changes;
}

namespace {

// PWL source of one input, 20 ps ramps
std::string source_line(const std::string& node, const Enables& start, const std::vector<Change>& changes,
                        const std::function<int(const Enables&)>& bit)
{
    auto level = [](int value) { return value ? "{vdd}" : "0"; };
    std::string text = "V" + node + " " + node + " 0 pwl(0 " + level(bit(start));
    int now = bit(start);
    for (const auto& change : changes) {
        const int next = bit(change.state);
        if (next == now)
            continue;
        text += " " + fixed(change.time_ps, 3) + "p " + level(now) + " " + fixed(change.time_ps + ramp_ps, 3) + "p " +
                level(next);
        now = next;
    }
    return text + ")";
}

}  // namespace

std::string plan_sources(const std::string& plan_path)
{
    Enables start;
    const auto changes = read_plan(read_lines(plan_path), start);
    std::string text;
    for (int k = 0; k < cells; ++k)
        text += source_line("en" + std::to_string(k), start, changes,
                            [k](const Enables& state) { return int((state.en16 >> k) & 1); }) +
                "\n";
    text += source_line("qi", start, changes, [](const Enables& state) { return int(state.qi); }) + "\n";
    text += source_line("qq", start, changes, [](const Enables& state) { return int(state.qq); }) + "\n";
    return text;
}

// ----------------------------------------------------------------------------
// demux word order and launch delay
// ----------------------------------------------------------------------------

DemuxWave read_demux_wave(const std::string& path)
{
    std::vector<std::string> names = {"clk_word"};
    for (int lane = 0; lane < demux_lanes; ++lane)
        names.push_back("data" + std::to_string(lane));
    const WaveTable table = WaveTable::read_pairs(path, names);
    DemuxWave wave;
    wave.time = table.time();
    wave.clock = table.column("clk_word");
    for (int lane = 0; lane < demux_lanes; ++lane)
        wave.data[lane] = table.column(names[lane + 1]);
    if (wave.time.size() < 100)
        throw Failure(path + ": too few points");
    return wave;
}

std::vector<int> read_bit_list(const std::string& path)
{
    std::vector<int> bits;
    for (const auto& line : read_lines(path))
        for (const auto& field : words_of(line)) {
            if (field != "0" && field != "1")
                throw Failure(path + ": not a bit: '" + field + "'");
            bits.push_back(field == "1");
        }
    if (bits.empty())
        throw Failure(path + ": no bits");
    return bits;
}

FigureList demux_figures(const DemuxWave& wave, const std::vector<int>& bits)
{
    const double level = 0.5 * *std::max_element(wave.clock.begin(), wave.clock.end());

    // words captured on clk_word rising
    std::vector<std::string> words;
    for (double capture : crossings(wave.time, wave.clock, level, true)) {
        std::string word;
        for (const auto& data : wave.data)
            word += held_value_at(wave.time, data, capture) > level ? '1' : '0';
        words.push_back(word);
    }
    if (words.size() <= std::size_t(skip_words) || words.size() - skip_words < std::size_t(min_words))
        throw Failure(std::to_string(words.size() > skip_words ? words.size() - skip_words : 0) +
                      " words after the first " + std::to_string(skip_words));
    words.erase(words.begin(), words.begin() + skip_words);

    std::string pattern;
    for (int bit : bits)
        pattern += bit ? '1' : '0';
    const std::size_t base = pattern.find(words[0]);
    if (base == std::string::npos)
        throw Failure("first word is not in the pattern");
    long errors = 0;
    for (std::size_t n = 0; n < words.size(); ++n) {
        const std::size_t start = base + demux_lanes * n;
        if (start + demux_lanes > pattern.size()) {
            words.resize(n);
            break;
        }
        for (int k = 0; k < demux_lanes; ++k)
            errors += words[n][k] != pattern[start + k];
    }

    // data edges within 400 ps after clk_word falls
    std::vector<std::vector<double>> edges;
    for (const auto& data : wave.data) {
        auto both = crossings(wave.time, data, level, true);
        const auto falls = crossings(wave.time, data, level, false);
        both.insert(both.end(), falls.begin(), falls.end());
        edges.push_back(both);
    }
    const auto launches = crossings(wave.time, wave.clock, level, false);
    std::vector<double> delays;
    for (std::size_t i = skip_words; i < launches.size(); ++i)
        for (const auto& lane : edges)
            for (double edge : lane)
                if (launches[i] < edge && edge < launches[i] + launch_window_s)
                    delays.push_back((edge - launches[i]) * 1e12);
    if (delays.size() < std::size_t(demux_lanes))
        throw Failure("only " + std::to_string(delays.size()) + " data transitions after clk_word falls");

    FigureList figures;
    figures.set("words_checked", words.size(), true);
    figures.set("bit_errors", errors, true);
    figures.set("launch_min_ps", *std::min_element(delays.begin(), delays.end()));
    figures.set("launch_max_ps", *std::max_element(delays.begin(), delays.end()));
    return figures;
}

// ----------------------------------------------------------------------------
// subcommands
// ----------------------------------------------------------------------------

int run_decode(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {}, {}, {1, 1});
    const std::string& text = arguments.positional()[0];
    const long code = parse_integer(text, "the code");
    if (code < 0 || code >= interpolator_codes)
        throw Failure("not a code: '" + text + "'");
    std::cout << pin_levels(int(code));
    return 0;
}

int run_sources(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {}, {}, {1, 1});
    std::cout << plan_sources(arguments.positional()[0]);
    return 0;
}

// With --up-only the down edges are left out: UP OUT WAVES...
int run_curve(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {}, {"up-only"}, {3, words.size()});
    auto files = arguments.positional();
    if (arguments.has("up-only"))
        files.insert(files.begin() + 1, "");
    if (files.size() < 4)
        throw Failure("usage: curve [--up-only] UP_EDGES [DOWN_EDGES] PHASE_OUT WAVE...");
    const FigureList figures =
        write_phase_curve(files[0], files[1], files[2], std::vector<std::string>(files.begin() + 3, files.end()));
    std::cout << figure_lines(figures, 3);
    return 0;
}

int run_demux(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {}, {}, {2, 2});
    const std::vector<int> bits = read_bit_list(arguments.positional()[1]);
    const FigureList figures = demux_figures(read_demux_wave(arguments.positional()[0]), bits);
    std::cout << figure_lines(figures, 2);
    return figures["bit_errors"] == 0 ? 0 : 1;
}

// Edges of --column in both runs: --noisy and --quiet waves of one deck
int run_jitter(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"noisy", "quiet", "column", "vdd", "skip", "count"});
    const std::string column = arguments.text("column");
    const double vdd = arguments.number("vdd");
    const int skip = int(arguments.integer("skip")), count = int(arguments.integer("count"));
    const EdgePairs pairs = paired_rising_edges(WaveTable::read(arguments.text("noisy")),
                                                WaveTable::read(arguments.text("quiet")), column, vdd, skip, count);
    std::cout << figure_lines(jitter_figures(pairs.noisy, pairs.quiet), 4);
    return 0;
}

}  // namespace miyori
