// ============================================================================
// window.cpp   four-phase stimulus and latch window measurement
// ============================================================================
#include "window.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "cli.hpp"
#include "commands.hpp"
#include "prbs.hpp"

namespace miyori {

// ----------------------------------------------------------------------------
// stimulus
// ----------------------------------------------------------------------------

Stimulus make_stimulus(const StimulusSettings& settings)
{
    if (settings.bits < 2 || settings.ui <= 0 || settings.rise <= 0 || settings.rise >= settings.ui)
        throw Failure("stimulus needs bits >= 2 and 0 < rise < ui");

    Stimulus stimulus;
    Prbs7 prbs(0x7Fu);
    for (int n = 0; n < settings.bits; ++n)
        stimulus.bits.push_back(prbs.next());

    auto level = [&](int n) {
        const double now = stimulus.bits[n] ? settings.h0 : -settings.h0;
        const double last = n > 0 ? (stimulus.bits[n - 1] ? settings.h1 : -settings.h1) : 0.0;
        return now + last;
    };
    auto add = [&](double time, double value) {
        char line[128];
        std::snprintf(line, sizeof line, "%.6e %.6f\n", time, settings.cm + value / 2);
        stimulus.positive += line;
        std::snprintf(line, sizeof line, "%.6e %.6f\n", time, settings.cm - value / 2);
        stimulus.negative += line;
    };

    char first[64];
    std::snprintf(first, sizeof first, "0 %.6f\n", settings.cm);
    stimulus.positive = stimulus.negative = first;
    double previous = 0.0;
    for (int n = 0; n < settings.bits; ++n) {
        const double start = settings.t0 + n * settings.ui;
        const double value = level(n);
        add(start, previous);
        add(start + settings.rise, value);
        previous = value;
    }
    return stimulus;
}

// ----------------------------------------------------------------------------
// windows
// ----------------------------------------------------------------------------

std::string read_bit_word(const std::string& path)
{
    std::istringstream in(read_text(path));
    std::string bits;
    if (!(in >> bits))
        throw Failure("cannot read the bit list");
    for (char c : bits)
        if (c != '0' && c != '1')
            throw Failure("bit list holds '" + std::string(1, c) + "'");
    return bits;
}

WindowResult measure_windows(const WaveTable& waves, const std::string& bits, double vdd, double t0, double ui,
                             double skip)
{
    if (waves.names().front() != "time")
        throw Failure("the waveforms have no 'time' header");
    if (vdd <= 0 || ui <= 0)
        throw Failure("vdd and ui must be positive");

    const auto& time = waves.time();
    const double level = vdd / 2;
    const auto& clock0 = waves.column("ck0");
    const auto clock0_rises = crossings(time, clock0, level, true);
    const auto clock0_falls = crossings(time, clock0, level, false);

    WindowResult result;
    result.shortest_s = INFINITY;
    for (int k = 0; k < 4; ++k) {
        PhaseWindow phase;
        phase.name = "d" + std::to_string(k);
        const auto& data = waves.column(phase.name);
        auto edges = crossings(time, data, level, true);
        const auto data_falls = crossings(time, data, level, false);
        edges.insert(edges.end(), data_falls.begin(), data_falls.end());
        std::sort(edges.begin(), edges.end());
        const auto own_rises = crossings(time, waves.column("ck" + std::to_string(k)), level, true);
        if (edges.empty())
            throw Failure(phase.name + " never changes");

        const bool on_fall = k == 0 || k == 3;
        phase.setup_s = phase.hold_s = INFINITY;
        for (double capture : on_fall ? clock0_falls : clock0_rises) {
            if (capture < skip)
                continue;
            const auto own = std::lower_bound(own_rises.begin(), own_rises.end(), capture);
            if (own == own_rises.begin())
                continue;
            const long n = static_cast<long>(std::floor((*(own - 1) - t0) / ui));
            if (n < 0 || n >= static_cast<long>(bits.size()))
                continue;

            const auto after = std::upper_bound(edges.begin(), edges.end(), capture);
            if (after != edges.begin())
                phase.setup_s = std::fmin(phase.setup_s, capture - *(after - 1));
            if (after != edges.end())
                phase.hold_s = std::fmin(phase.hold_s, *after - capture);

            const int taken = value_at(time, data, capture) > level ? 1 : 0;
            if (taken != bits[n] - '0')
                ++result.wrong_decisions;
            ++phase.captures;
        }
        if (phase.captures == 0)
            throw Failure(phase.name + " has no capture after the skip time");
        if (!std::isfinite(phase.setup_s) || !std::isfinite(phase.hold_s))
            throw Failure(phase.name + " has no transition on one side of its captures");
        result.captures += phase.captures;
        result.shortest_s = std::fmin(result.shortest_s, std::fmin(phase.setup_s, phase.hold_s));
        result.phases.push_back(phase);
    }
    return result;
}

// ----------------------------------------------------------------------------
// subcommands
// ----------------------------------------------------------------------------

int run_stimulus(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"bits", "t0", "ui", "rise", "h0", "h1", "cm", "out"});
    StimulusSettings settings;
    settings.bits = int(arguments.integer("bits"));
    settings.t0 = arguments.number("t0");
    settings.ui = arguments.number("ui");
    settings.rise = arguments.number("rise");
    settings.h0 = arguments.number("h0");
    settings.h1 = arguments.number("h1");
    settings.cm = arguments.number("cm");
    const std::string prefix = arguments.text("out");
    const Stimulus stimulus = make_stimulus(settings);

    std::ofstream positive(prefix + "_p.pwl"), negative(prefix + "_n.pwl"), list(prefix + "_bits.txt");
    if (!positive || !negative || !list)
        throw Failure("cannot write " + prefix + "_*");
    positive << stimulus.positive;
    negative << stimulus.negative;
    for (int bit : stimulus.bits)
        list << bit;
    list << "\n";
    if (!positive || !negative || !list)
        throw Failure("cannot write " + prefix + "_*");
    return 0;
}

int run_measure(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"waves", "bits", "vdd", "t0", "ui", "skip"});
    const WaveTable waves = WaveTable::read(arguments.text("waves"));
    const double vdd = arguments.number("vdd"), t0 = arguments.number("t0");
    const double ui = arguments.number("ui"), skip = arguments.number("skip");
    const WindowResult result = measure_windows(waves, read_bit_word(arguments.text("bits")), vdd, t0, ui, skip);

    for (const auto& phase : result.phases) {
        std::printf("setup_%s_ps = %.2f\n", phase.name.c_str(), phase.setup_s * 1e12);
        std::printf("hold_%s_ps = %.2f\n", phase.name.c_str(), phase.hold_s * 1e12);
        std::printf("window_%s_ps = %.2f\n", phase.name.c_str(), std::fmin(phase.setup_s, phase.hold_s) * 1e12);
    }
    std::printf("window_min_ps = %.2f\n", result.shortest_s * 1e12);
    std::printf("captures = %d\n", result.captures);
    std::printf("wrong_decisions = %d\n", result.wrong_decisions);
    return 0;
}

}  // namespace miyori
