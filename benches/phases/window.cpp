// ============================================================================
// window.cpp   PRBS stimulus and latch window measurement
// ============================================================================

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

struct Crossing {
    double time;
    bool rising;
};

[[noreturn]] void fail(const std::string& message) {
    throw std::runtime_error(message);
}

double to_number(const std::string& text, const std::string& what) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        fail("bad number '" + text + "' for " + what);
    return value;
}

std::map<std::string, std::string> parse_options(int argc, char** argv, int first) {
    std::map<std::string, std::string> options;
    for (int i = first; i < argc; i += 2) {
        std::string key = argv[i];
        if (key.rfind("--", 0) != 0 || i + 1 >= argc)
            fail("expected --name value, got '" + key + "'");
        options[key.substr(2)] = argv[i + 1];
    }
    return options;
}

std::string need(const std::map<std::string, std::string>& options, const std::string& key) {
    auto it = options.find(key);
    if (it == options.end())
        fail("missing --" + key);
    return it->second;
}

// ----------------------------------------------------------------------------
// PRBS-7 stimulus
// ----------------------------------------------------------------------------

// x^7 + x^6 + 1, seeded with all ones
std::vector<int> prbs7(int count) {
    std::vector<int> bits;
    unsigned state = 0x7f;
    for (int i = 0; i < count; ++i) {
        int bit = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | bit) & 0x7f;
        bits.push_back(bit);
    }
    return bits;
}

// Differential PWL of h0*a(n) + h1*a(n-1), one side each, around the common mode
int write_stimulus(const std::map<std::string, std::string>& options) {
    int count = static_cast<int>(to_number(need(options, "bits"), "bits"));
    double t0 = to_number(need(options, "t0"), "t0");
    double ui = to_number(need(options, "ui"), "ui");
    double rise = to_number(need(options, "rise"), "rise");
    double h0 = to_number(need(options, "h0"), "h0");
    double h1 = to_number(need(options, "h1"), "h1");
    double cm = to_number(need(options, "cm"), "cm");
    std::string prefix = need(options, "out");
    if (count < 2 || ui <= 0 || rise <= 0 || rise >= ui)
        fail("stimulus needs bits >= 2 and 0 < rise < ui");

    std::vector<int> bits = prbs7(count);
    std::ofstream pos(prefix + "_p.pwl"), neg(prefix + "_n.pwl"), list(prefix + "_bits.txt");
    if (!pos || !neg || !list)
        fail("cannot write " + prefix + "_*");

    auto level = [&](int n) {
        double now = bits[n] ? h0 : -h0;
        double last = n > 0 ? (bits[n - 1] ? h1 : -h1) : 0.0;
        return now + last;
    };
    char line[128];
    std::snprintf(line, sizeof line, "0 %.6f\n", cm);
    pos << line;
    neg << line;
    double previous = 0.0;
    for (int n = 0; n < count; ++n) {
        double start = t0 + n * ui;
        double value = level(n);
        std::snprintf(line, sizeof line, "%.6e %.6f\n", start, cm + previous / 2);
        pos << line;
        std::snprintf(line, sizeof line, "%.6e %.6f\n", start, cm - previous / 2);
        neg << line;
        std::snprintf(line, sizeof line, "%.6e %.6f\n", start + rise, cm + value / 2);
        pos << line;
        std::snprintf(line, sizeof line, "%.6e %.6f\n", start + rise, cm - value / 2);
        neg << line;
        previous = value;
    }
    for (int bit : bits)
        list << bit;
    list << "\n";
    return 0;
}

// ----------------------------------------------------------------------------
// Waveform reading
// ----------------------------------------------------------------------------

// wrdata with wr_singlescale and wr_vecnames: a header, then one time column
std::map<std::string, std::vector<double>> read_waves(const std::string& path) {
    std::ifstream in(path);
    if (!in)
        fail("cannot read " + path);
    std::string line;
    if (!std::getline(in, line))
        fail(path + " is empty");
    std::vector<std::string> names;
    {
        std::istringstream header(line);
        std::string name;
        while (header >> name) {
            // ngspice writes v(ck0), the tool keys on ck0
            if (name.size() > 3 && name.compare(0, 2, "v(") == 0 && name.back() == ')')
                name = name.substr(2, name.size() - 3);
            names.push_back(name);
        }
    }
    if (names.size() < 2 || names[0] != "time")
        fail(path + " has no 'time' header");

    std::map<std::string, std::vector<double>> waves;
    int row = 1;
    while (std::getline(in, line)) {
        ++row;
        std::istringstream fields(line);
        std::vector<std::string> cells;
        std::string cell;
        while (fields >> cell)
            cells.push_back(cell);
        if (cells.empty())
            continue;
        if (cells.size() != names.size())
            fail(path + " row " + std::to_string(row) + " has " + std::to_string(cells.size()) +
                 " columns, expected " + std::to_string(names.size()));
        for (size_t i = 0; i < names.size(); ++i)
            waves[names[i]].push_back(to_number(cells[i], path + " row " + std::to_string(row)));
    }
    const auto& time = waves["time"];
    if (time.size() < 2)
        fail(path + " holds fewer than two rows");
    for (size_t i = 1; i < time.size(); ++i)
        if (time[i] < time[i - 1])
            fail(path + " time goes backwards at row " + std::to_string(i + 2));
    return waves;
}

const std::vector<double>& column(const std::map<std::string, std::vector<double>>& waves,
                                  const std::string& name) {
    auto it = waves.find(name);
    if (it == waves.end())
        fail("waveform '" + name + "' is missing");
    return it->second;
}

std::vector<Crossing> crossings(const std::vector<double>& time, const std::vector<double>& value,
                                double level) {
    std::vector<Crossing> found;
    for (size_t i = 1; i < time.size(); ++i) {
        double a = value[i - 1] - level, b = value[i] - level;
        if ((a < 0 && b >= 0) || (a >= 0 && b < 0)) {
            double t = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b);
            found.push_back({t, b >= 0});
        }
    }
    return found;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t) {
    size_t i = 1;
    while (i + 1 < time.size() && time[i] < t)
        ++i;
    double span = time[i] - time[i - 1];
    double w = span > 0 ? (t - time[i - 1]) / span : 1.0;
    return value[i - 1] + w * (value[i] - value[i - 1]);
}

// ----------------------------------------------------------------------------
// Window measurement
// ----------------------------------------------------------------------------

// d0 and d3 are taken on the falling edge of ck0, d1 and d2 on its rising
// edge. The bit behind a capture is the one sampled at the latest rising
// edge of the phase's own clock before the capture.
int measure(const std::map<std::string, std::string>& options) {
    auto waves = read_waves(need(options, "waves"));
    double vdd = to_number(need(options, "vdd"), "vdd");
    double t0 = to_number(need(options, "t0"), "t0");
    double ui = to_number(need(options, "ui"), "ui");
    double skip = to_number(need(options, "skip"), "skip");
    std::string bits;
    {
        std::ifstream in(need(options, "bits"));
        if (!in || !(in >> bits))
            fail("cannot read the bit list");
        for (char c : bits)
            if (c != '0' && c != '1')
                fail("bit list holds '" + std::string(1, c) + "'");
    }
    if (vdd <= 0 || ui <= 0)
        fail("vdd and ui must be positive");

    const auto& time = column(waves, "time");
    double level = vdd / 2;
    auto clock0 = crossings(time, column(waves, "ck0"), level);

    int captures = 0, errors = 0;
    double shortest = INFINITY;
    for (int k = 0; k < 4; ++k) {
        std::string name = "d" + std::to_string(k);
        const auto& data = column(waves, name);
        auto edges = crossings(time, data, level);
        auto own = crossings(time, column(waves, "ck" + std::to_string(k)), level);
        bool on_fall = (k == 0 || k == 3);
        if (edges.empty())
            fail(name + " never changes");

        double setup = INFINITY, hold = INFINITY;
        int taken = 0;
        for (const auto& edge : clock0) {
            if (edge.rising == on_fall || edge.time < skip)
                continue;
            double sample = -1;
            for (const auto& c : own)
                if (c.rising && c.time < edge.time)
                    sample = c.time;
            if (sample < 0)
                continue;
            long n = static_cast<long>(std::floor((sample - t0) / ui));
            if (n < 0 || n >= static_cast<long>(bits.size()))
                continue;

            double before = -1, after = -1;
            for (const auto& c : edges) {
                if (c.time <= edge.time)
                    before = c.time;
                else {
                    after = c.time;
                    break;
                }
            }
            if (before >= 0)
                setup = std::fmin(setup, edge.time - before);
            if (after >= 0)
                hold = std::fmin(hold, after - edge.time);

            int taken_bit = value_at(time, data, edge.time) > level ? 1 : 0;
            if (taken_bit != bits[n] - '0')
                ++errors;
            ++taken;
        }
        if (taken == 0)
            fail(name + " has no capture after the skip time");
        if (!std::isfinite(setup) || !std::isfinite(hold))
            fail(name + " has no transition on one side of its captures");
        captures += taken;
        std::printf("setup_%s_ps = %.2f\n", name.c_str(), setup * 1e12);
        std::printf("hold_%s_ps = %.2f\n", name.c_str(), hold * 1e12);
        std::printf("window_%s_ps = %.2f\n", name.c_str(), std::fmin(setup, hold) * 1e12);
        shortest = std::fmin(shortest, std::fmin(setup, hold));
    }
    std::printf("window_min_ps = %.2f\n", shortest * 1e12);
    std::printf("captures = %d\n", captures);
    std::printf("wrong_decisions = %d\n", errors);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 2)
            fail("usage: window stimulus|measure --name value ...");
        std::string mode = argv[1];
        auto options = parse_options(argc, argv, 2);
        if (mode == "stimulus")
            return write_stimulus(options);
        if (mode == "measure")
            return measure(options);
        fail("unknown mode '" + mode + "'");
    } catch (const std::exception& error) {
        std::cerr << "window: " << error.what() << "\n";
        return 1;
    }
}
