// ============================================================================
// commands.cpp   measurement subcommands
// ============================================================================
#include <cstdio>
#include <fstream>
#include <iostream>

#include "cli.hpp"
#include "commands.hpp"
#include "measure.hpp"
#include "random.hpp"
#include "wave.hpp"

namespace miyori {

int run_words(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"wave", "vdd", "from", "out"});
    const WaveTable table = WaveTable::read(arguments.text("wave"));
    const std::vector<int> bits = sample_words(table, arguments.number("vdd"), arguments.number("from", 0.0));

    std::ofstream file;
    if (arguments.has("out")) {
        file.open(arguments.text("out"));
        if (!file)
            throw Failure("cannot write " + arguments.text("out"));
    }
    std::ostream& out = arguments.has("out") ? file : std::cout;
    for (std::size_t i = 0; i < bits.size(); ++i)
        out << bits[i] << ((i + 1) % 16 == 0 ? "\n" : "");
    if (bits.size() % 16)
        out << "\n";
    if (!out)
        throw Failure("write failed");
    return 0;
}

int run_compare(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"sent", "received", "count", "window"});
    const SentBits sent = read_sent_bits(arguments.text("sent"));
    const std::vector<int> received = read_received(arguments.text("received"));
    const Comparison result = compare_streams(sent.values, received, int(arguments.integer("count", 127)),
                                              int(arguments.integer("window", 24)));
    if (!result.settled)
        std::fprintf(stderr, "miyori compare: no window of the sent bits found, compared from the first bit\n");
    std::printf("prbs_settle_bits = %d\n", result.settle_index);
    std::printf("prbs_bits = %d\n", result.bits);
    std::printf("prbs_errors = %d\n", result.errors);
    return 0;
}

int run_eye(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"wave", "bits", "h1", "column", "from", "dump"});
    const WaveTable table = WaveTable::read(arguments.text("wave"));
    const SentBits sent = read_sent_bits(arguments.text("bits"));

    std::string selector;
    if (arguments.has("column"))
        selector = arguments.text("column");
    else if (table.names().size() == 2)
        selector = table.names()[1];
    else if (table.names().size() == 3)
        selector = table.names()[1] + "," + table.names()[2];
    else
        throw Failure("--column is needed with more than two signal columns");
    const std::vector<double> signal = table.signal(selector);

    EyeSettings settings;
    settings.h1_mv = arguments.number("h1");
    settings.from = arguments.number("from", 0.0);
    const Eye eye = measure_eye(table.time(), signal, sent, settings);

    if (arguments.has("dump")) {
        std::ofstream dump(arguments.text("dump"));
        if (!dump)
            throw Failure("cannot write " + arguments.text("dump"));
        write_eye_dump(dump, table.time(), signal, sent, settings, eye);
    }
    std::printf("eye_height_mv = %.3f\n", eye.height_mv);
    std::printf("eye_width_ui = %.3f\n", eye.width_ui);
    std::printf("eye_centre_s = %.6e\n", eye.centre_s);
    std::printf("eye_delay_s = %.6e\n", eye.centre_delay_s);
    std::printf("latency_bits = %d\n", eye.latency_bits);
    std::printf("eye_bits = %d\n", eye.samples);
    return 0;
}

int run_pulse(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"wave", "column", "t0", "ui"});
    const WaveTable table = WaveTable::read(arguments.text("wave"));
    const double ui = arguments.number("ui", unit_interval);
    if (!(ui > 0))
        throw Failure("--ui must be positive");
    const Pulse pulse = measure_pulse(table.time(), table.signal(arguments.text("column")), arguments.number("t0"), ui);
    std::printf("baseline_mv = %.3f\n", pulse.baseline_mv);
    std::printf("h0_mv = %.3f\n", pulse.h0_mv);
    std::printf("h1_mv = %.3f\n", pulse.h1_mv);
    std::printf("h2_mv = %.3f\n", pulse.h2_mv);
    std::printf("hm1_mv = %.3f\n", pulse.h_minus1_mv);
    std::printf("peak_s = %.6e\n", pulse.peak_s);
    return 0;
}

int run_energy(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"wave", "column", "vdd", "from", "to", "bitrate", "iref", "current"});
    const WaveTable table = WaveTable::read(arguments.text("wave"));
    const std::string convention = arguments.text("current", "supply");
    if (convention != "source" && convention != "supply")
        throw Failure("--current must be source or supply");
    const double vdd = arguments.number("vdd"), bitrate = arguments.number("bitrate", 2e10);
    const double reference = arguments.number("iref", 50e-6);
    if (!(vdd > 0) || !(bitrate > 0) || reference < 0)
        throw Failure("--vdd and --bitrate must be positive and --iref not negative");

    // ngspice counts a source's current into its + node, so i(vdd) of a supply is
    // negative. --current source takes such a column and negates it.
    const double mean = trapezoid_mean(table.time(), table.signal(arguments.text("column")),
                                       arguments.number("from"), arguments.number("to"));
    const double supply = convention == "source" ? -mean : mean;
    if (!(supply > 0))
        throw Failure("mean supply current is not positive (" + std::to_string(supply) +
                      " A); check --current and the column's sign");
    std::printf("supply_current_ma = %.4f\n", supply * 1e3);
    std::printf("energy_pj_per_bit = %.4f\n", energy_per_bit(supply, reference, vdd, bitrate) * 1e12);
    return 0;
}

int run_gauss(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"seed", "sigma", "count"});
    const long seed = arguments.integer("seed");
    const double sigma = arguments.number("sigma");
    const long count = arguments.integer("count");
    if (seed < 0 || sigma < 0 || count < 1 || count > 10000000)
        throw Failure("--seed and --sigma must not be negative, --count from 1 to 10000000");
    GaussianSource source{std::uint64_t(seed)};
    for (long i = 0; i < count; ++i)
        std::printf("%.9e\n", sigma * source.next());
    return 0;
}

int run_gray(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"code"}, {"check"});
    if (arguments.has("check") == arguments.has("code"))
        throw Failure("give exactly one of --code C and --check");
    if (arguments.has("code")) {
        const long code = arguments.integer("code");
        if (code < 0 || code > 63)
            throw Failure("--code must be 0 to 63");
        const unsigned gray = gray_code(unsigned(code));
        for (int bit = 5; bit >= 0; --bit)
            std::printf("%u", (gray >> bit) & 1u);
        std::printf("\n");
        return 0;
    }

    // one bit a step, up and down
    int errors = 0, steps = 0;
    for (int direction : {+1, -1})
        for (int code = 0; code < 64; ++code) {
            const unsigned next = unsigned((code + direction + 64) % 64);
            const unsigned change = gray_code(unsigned(code)) ^ gray_code(next);
            errors += __builtin_popcount(change) != 1;
            ++steps;
        }
    std::printf("gray_steps = %d\n", steps);
    std::printf("gray_errors = %d\n", errors);
    return errors == 0 ? 0 : 1;
}

}  // namespace miyori
