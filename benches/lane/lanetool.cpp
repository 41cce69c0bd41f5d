// ============================================================================
// lanetool.cpp   lane codes from block runs, data launch timing
// ============================================================================

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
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

// ----------------------------------------------------------------------------
// Phase choice
// ----------------------------------------------------------------------------

// wrap into (-period/2, period/2]
double wrap(double t, double period)
{
    double r = std::fmod(t, period);
    if (r <= -period / 2) r += period;
    if (r > period / 2) r -= period;
    return r;
}

struct PhaseChoice {
    int code;
    double error;
};

// Phase k samples at clock_edge + delay(code + 16k) + aperture. The sample
// of every bit should land on the pulse peak, first_bit + peak_offset + n UI.
PhaseChoice choose_phase(const std::vector<double>& delay, double clock_edge,
                         double aperture, double sample_target)
{
    if (delay.size() != codes) throw Failure("phase curve needs 64 codes");
    PhaseChoice best{-1, 1.0};
    for (int code = 0; code < codes; ++code) {
        double error = wrap(clock_edge + delay[code] + aperture - sample_target, unit_interval);
        if (std::fabs(error) < std::fabs(best.error)) best = {code, error};
    }
    return best;
}

// ----------------------------------------------------------------------------
// Threshold codes
// ----------------------------------------------------------------------------

// A slicer trips at offset + (code - 32) * step; the code puts it at target.
int threshold_code(double target_mv, double offset_mv, double step_mv, bool& clamped)
{
    if (!(step_mv > 0)) throw Failure("DAC step must be positive");
    long code = std::lround(32 + (target_mv - offset_mv) / step_mv);
    clamped = code < 0 || code > codes - 1;
    return static_cast<int>(std::clamp<long>(code, 0, codes - 1));
}

// ----------------------------------------------------------------------------
// Files
// ----------------------------------------------------------------------------

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string w; in >> w;) words.push_back(w);
    return words;
}

std::vector<double> read_phase_curve(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw Failure("cannot read " + path);
    std::vector<double> delay(codes, NAN);
    std::string line;
    while (std::getline(in, line)) {
        auto w = words_of(line);
        if (w.empty() || w[0][0] == '#') continue;
        if (w.size() < 2) throw Failure("garbled line in " + path + ": " + line);
        int code = static_cast<int>(to_number(w[0], "code"));
        if (code < 0 || code >= codes) throw Failure("code out of range in " + path);
        delay[code] = to_number(w[1], "delay") * 1e-12;
    }
    for (int c = 0; c < codes; ++c)
        if (std::isnan(delay[c])) throw Failure(path + " lacks code " + std::to_string(c));
    return delay;
}

struct Slicer {
    std::string name;
    double offset_mv;
    double step_mv;
};

std::vector<Slicer> read_trips(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw Failure("cannot read " + path);
    std::vector<Slicer> slicers;
    std::string line;
    while (std::getline(in, line)) {
        auto w = words_of(line);
        if (w.empty() || w[0][0] == '#') continue;
        if (w.size() != 3) throw Failure("garbled line in " + path + ": " + line);
        slicers.push_back({w[0], to_number(w[1], "offset"), to_number(w[2], "step")});
    }
    if (slicers.size() != 8) throw Failure(path + " must list the eight lane slicers");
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
};

Table read_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in) throw Failure("cannot read " + path);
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

// ----------------------------------------------------------------------------
// Launch timing of data against clk_word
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

struct Launch {
    double min_s = INFINITY;
    double max_s = -INFINITY;
    int transitions = 0;
};

// Delay of every data transition after the latest falling clk_word edge
Launch launch_delays(const Table& table, double vdd, double from)
{
    const auto& t = table.columns[0];
    auto falls = crossings(t, table.columns[table.column("clk_word")], vdd / 2, false);
    Launch launch;
    for (int bit = 0; bit < 16; ++bit) {
        const auto& v = table.columns[table.column("data" + std::to_string(bit))];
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
// Command line
// ----------------------------------------------------------------------------

std::map<std::string, std::string> options(int argc, char** argv, int first)
{
    std::map<std::string, std::string> o;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw Failure("bad argument " + key);
        o[key.substr(2)] = argv[i + 1];
    }
    return o;
}

std::string need(const std::map<std::string, std::string>& o, const std::string& key)
{
    auto it = o.find(key);
    if (it == o.end()) throw Failure("missing --" + key);
    return it->second;
}

int codes_command(const std::map<std::string, std::string>& o)
{
    auto delay = read_phase_curve(need(o, "phase"));
    auto slicers = read_trips(need(o, "trips"));
    double h1 = to_number(need(o, "h1-mv"), "h1");
    double peak = to_number(need(o, "peak-s"), "peak");
    double pulse_bit = to_number(need(o, "pulse-bit-s"), "pulse bit");
    double first_bit = to_number(need(o, "first-bit-s"), "first bit");
    double clock_edge = to_number(need(o, "clock-edge-s"), "clock edge");
    double aperture = to_number(need(o, "aperture-ps"), "aperture") * 1e-12;

    auto phase = choose_phase(delay, clock_edge, aperture, first_bit + (peak - pulse_bit));
    for (int k = 0; k < 4; ++k)
        std::cout << "pi" << k << " = " << (phase.code + codes_per_phase * k) % codes << "\n";
    std::cout << "phase_error_ps = " << phase.error * 1e12 << "\n";

    int clamped_count = 0;
    for (const auto& s : slicers) {
        bool up = s.name.rfind("up", 0) == 0;
        bool dn = s.name.rfind("dn", 0) == 0;
        if (!up && !dn) throw Failure("slicer name must start with up or dn: " + s.name);
        bool clamped = false;
        int code = threshold_code(up ? h1 : -h1, s.offset_mv, s.step_mv, clamped);
        clamped_count += clamped;
        std::cout << s.name << " = " << code << "\n";
    }
    std::cout << "clamped_codes = " << clamped_count << "\n";
    return 0;
}

int launch_command(const std::map<std::string, std::string>& o)
{
    auto table = read_table(need(o, "wave"));
    double vdd = to_number(need(o, "vdd"), "vdd");
    double from = o.count("from") ? to_number(o.at("from"), "from") : 0.0;
    auto launch = launch_delays(table, vdd, from);
    std::cout << "data_launch_min_ps = " << launch.min_s * 1e12 << "\n";
    std::cout << "data_launch_max_ps = " << launch.max_s * 1e12 << "\n";
    std::cout << "data_transitions = " << launch.transitions << "\n";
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

int test_command()
{
    std::filesystem::create_directories("build/unit");

    // phase: a straight curve of 3.125 ps a code from 20 ps
    std::vector<double> delay(codes);
    for (int c = 0; c < codes; ++c) delay[c] = 20e-12 + c * 3.125e-12;
    auto p = choose_phase(delay, 100e-12, 5e-12, 100e-12 + 20e-12 + 5e-12 + 10 * 3.125e-12);
    expect(p.code % codes_per_phase == 10 && std::fabs(p.error) < 1e-15, "phase lands on code 10");
    auto late = choose_phase(delay, 100e-12, 5e-12, 100e-12 + 20e-12 + 5e-12 + 10 * 3.125e-12 + 3 * unit_interval);
    expect(late.code % codes_per_phase == 10, "phase is taken modulo one UI");
    auto no_aperture = choose_phase(delay, 100e-12, 0, 100e-12 + 20e-12 + 5e-12 + 10 * 3.125e-12);
    expect(no_aperture.code % codes_per_phase == 12, "aperture moves the code earlier, not later");
    expect(std::fabs(wrap(30e-12, unit_interval) + 20e-12) < 1e-18, "wrap of 30 ps is -20 ps");
    expect(std::fabs(wrap(-30e-12, unit_interval) - 20e-12) < 1e-18, "wrap of -30 ps is 20 ps");

    // thresholds: code 32 is the slicer's own offset
    bool clamped = false;
    expect(threshold_code(20, 0, 3, clamped) == 39, "+20 mV at 3 mV a step is code 39");
    expect(threshold_code(-20, 0, 3, clamped) == 25, "-20 mV is code 25");
    expect(threshold_code(20, 6, 3, clamped) == 37, "a positive offset lowers the code");
    expect(threshold_code(20, -6, 3, clamped) == 41, "a negative offset raises the code");
    expect(threshold_code(20, 0, 6, clamped) == 35, "a doubled step halves the code distance");
    threshold_code(200, 0, 3, clamped);
    expect(clamped, "a target beyond the range is reported clamped");
    threshold_code(-200, 0, 3, clamped);
    expect(clamped, "a target below the range is reported clamped");
    expect_failure([] { bool c; threshold_code(20, 0, 0, c); }, "a zero step fails");

    // launch: bits change 300 to 450 ps after each clk_word fall
    std::ostringstream wave;
    wave << "time clk_word";
    for (int b = 0; b < 16; ++b) wave << " data" << b;
    wave << "\n";
    for (int i = 0; i <= 3200; ++i) {
        double t = i * 1e-12;
        double clock = std::fmod(t, 800e-12) < 400e-12 ? 0.7 : 0.0;
        wave << t << " " << clock;
        for (int b = 0; b < 16; ++b) {
            double launch_delay = b == 1 ? 300e-12 : b == 2 ? 450e-12 : b == 9 ? 320e-12 : 400e-12;
            int word = static_cast<int>(std::floor((t - 400e-12 - launch_delay) / 800e-12));
            wave << " " << (((word + b + 16) % 2) ? 0.7 : 0.0);
        }
        wave << "\n";
    }
    auto launch = launch_delays(read_table(write_file("launch.txt", wave.str())), 0.7, 0);
    expect(std::fabs(launch.min_s - 300e-12) < 2e-12, "launch delay min is 300 ps");
    expect(std::fabs(launch.max_s - 450e-12) < 2e-12, "launch delay max is 450 ps");

    // files
    expect_failure([] { read_phase_curve("build/unit/lanetool-test-missing"); }, "missing phase curve fails");
    expect_failure([] { read_phase_curve(write_file("short.txt", "0 20\n1 23\n")); }, "short phase curve fails");
    expect_failure([] { read_trips(write_file("trips.txt", "up0 1.0\n")); }, "garbled trip file fails");
    expect_failure([] { read_table(write_file("garbled.txt", "time clk_word\n0 x\n")); }, "garbled wave fails");
    expect_failure([] { read_table(write_file("empty.txt", "")); }, "empty wave fails");

    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        std::string command = argc > 1 ? argv[1] : "";
        if (command == "codes") return codes_command(options(argc, argv, 2));
        if (command == "launch") return launch_command(options(argc, argv, 2));
        if (command == "test") return test_command();
        std::cerr << "usage: lanetool codes|launch|test --option value ...\n";
        return 2;
    } catch (const Failure& e) {
        std::cerr << "lanetool: " << e.what() << "\n";
        return 1;
    }
}
