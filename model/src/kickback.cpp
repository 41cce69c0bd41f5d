// ============================================================================
// kickback.cpp   slicer kickback at the slicer input
// ============================================================================
#include "kickback.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <set>
#include <sstream>

#include "cli.hpp"
#include "commands.hpp"

namespace miyori {

namespace {

void keep_largest(double& worst, double value)
{
    if (std::fabs(value) > std::fabs(worst))
        worst = value;
}

std::string line_of(const std::string& name, double value)
{
    char line[160];
    std::snprintf(line, sizeof line, "%s = %.4f\n", name.c_str(), value);
    return line;
}

std::string run_lines(const std::string& prefix, const KickbackRun& run)
{
    return line_of(prefix + "input_mv", run.input_mv) + line_of(prefix + "kick_mv", run.kick_mv) +
           line_of(prefix + "next_sample_mv", run.next_sample_mv) + line_of(prefix + "cm_mv", run.cm_mv) +
           prefix + "slicer_ones = " + std::to_string(run.ones) + "\n";
}

std::string worst_lines(const std::string& prefix, const KickbackWorst& worst)
{
    return line_of(prefix + "kickback_mv", worst.kick_mv) +
           line_of(prefix + "kickback_next_sample_mv", worst.next_sample_mv) +
           line_of(prefix + "kickback_cm_mv", worst.cm_mv);
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> parts;
    std::stringstream in(text);
    for (std::string part; std::getline(in, part, ',');)
        parts.push_back(part);
    return parts;
}

}  // namespace

Decisions decisions_of(const std::string& word)
{
    if (word == "both")
        return Decisions::both;
    if (word == "sign")
        return Decisions::sign;
    throw Failure("decisions must be both or sign, not '" + word + "'");
}

KickbackRun measure_kickback(const WaveTable& table, const KickbackSetup& setup, Decisions decisions,
                             const std::string& origin)
{
    if (!(setup.to_s > setup.from_s))
        throw Failure(origin + ": the window is empty");
    if (setup.clocks.empty() || setup.outputs.empty() || setup.samples < 1 || !(setup.vdd > 0))
        throw Failure(origin + ": needs clocks, outputs, a sample count and a positive vdd");
    const auto& time = table.time();
    if (time.front() > setup.reference_s || time.back() < setup.to_s)
        throw Failure(origin + ": waves do not span the reference to the window's end");
    const auto& positive = table.column(setup.positive);
    const auto& negative = table.column(setup.negative);

    // reference, every slicer in precharge
    const double p0 = value_at(time, positive, setup.reference_s);
    const double n0 = value_at(time, negative, setup.reference_s);
    const double difference0 = p0 - n0;
    const double common0 = (p0 + n0) / 2;

    // worst over the window's points
    KickbackRun run;
    run.input_mv = 1e3 * difference0;
    double kick = 0, common = 0, next = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < setup.from_s || time[i] > setup.to_s)
            continue;
        keep_largest(kick, positive[i] - negative[i] - difference0);
        keep_largest(common, (positive[i] + negative[i]) / 2 - common0);
    }

    // next sampling instants
    int count = 0;
    for (const auto& clock : setup.clocks)
        for (double edge : crossings(time, table.column(clock), setup.vdd / 2, true)) {
            const double sample = edge + setup.aperture_s;
            if (sample < setup.from_s || sample > setup.to_s)
                continue;
            keep_largest(next, value_at(time, positive, sample) - value_at(time, negative, sample) - difference0);
            ++count;
        }
    if (count != setup.samples)
        throw Failure(origin + ": " + std::to_string(count) + " sampling instants in the window, expected " +
                      std::to_string(setup.samples));

    // decisions at the window's end
    for (const auto& output : setup.outputs) {
        const double q = value_at(time, table.column(output), setup.to_s);
        if (q > 0.2 * setup.vdd && q < 0.8 * setup.vdd)
            throw Failure(origin + ": slicer output " + output + " is unresolved at the end");
        if (q > setup.vdd / 2)
            ++run.ones;
    }
    const int all = int(setup.outputs.size());
    if (decisions == Decisions::both && (run.ones == 0 || run.ones == all))
        throw Failure(origin + ": all slicers decide alike, so one regeneration direction is missing");
    if (decisions == Decisions::sign) {
        const int wanted = difference0 > 0 ? all : 0;
        if (difference0 == 0 || run.ones != wanted)
            throw Failure(origin + ": " + std::to_string(run.ones) + " of " + std::to_string(all) +
                          " slicers decide one at an input of " + std::to_string(run.input_mv) +
                          " mV, every one must follow its sign");
    }

    run.kick_mv = 1e3 * kick;
    run.next_sample_mv = 1e3 * next;
    run.cm_mv = 1e3 * common;
    return run;
}

KickbackLevel kickback_level(const std::string& name, const KickbackRun& plus, const KickbackRun& minus)
{
    const std::string label = name.empty() ? "" : name + " ";
    if (!(plus.input_mv > 0))
        throw Failure(label + "plus run has an input of " + std::to_string(plus.input_mv) + " mV");
    if (!(minus.input_mv < 0))
        throw Failure(label + "minus run has an input of " + std::to_string(minus.input_mv) + " mV");
    return {name, plus, minus};
}

KickbackWorst worst_kickback(const std::vector<KickbackLevel>& levels)
{
    if (levels.empty())
        throw Failure("no kickback level");
    KickbackWorst worst;
    for (const auto& level : levels)
        for (const KickbackRun* run : {&level.plus, &level.minus}) {
            worst.kick_mv = std::fmax(worst.kick_mv, std::fabs(run->kick_mv));
            worst.next_sample_mv = std::fmax(worst.next_sample_mv, std::fabs(run->next_sample_mv));
            worst.cm_mv = std::fmax(worst.cm_mv, std::fabs(run->cm_mv));
        }
    return worst;
}

std::string kickback_lines(const std::vector<KickbackLevel>& levels)
{
    std::string lines;
    for (const auto& level : levels) {
        const std::string prefix = level.name.empty() ? "" : level.name + "_";
        lines += run_lines(prefix + "plus_", level.plus) + run_lines(prefix + "minus_", level.minus);
        if (!level.name.empty())
            lines += worst_lines(prefix, worst_kickback({level}));
    }
    return lines + worst_lines("", worst_kickback(levels));
}

// ----------------------------------------------------------------------------
// subcommand
// ----------------------------------------------------------------------------

int run_kickback(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"levels", "plus", "minus", "decisions", "slp", "sln", "clocks", "outputs",
                                      "t-ref", "from", "to", "aperture-ps", "samples", "vdd"});
    KickbackSetup setup;
    setup.positive = arguments.text("slp");
    setup.negative = arguments.text("sln");
    setup.clocks = split_list(arguments.text("clocks"));
    setup.outputs = split_list(arguments.text("outputs"));
    setup.reference_s = arguments.number("t-ref");
    setup.from_s = arguments.number("from");
    setup.to_s = arguments.number("to");
    setup.aperture_s = 1e-12 * arguments.number("aperture-ps");
    setup.samples = int(arguments.integer("samples"));
    setup.vdd = arguments.number("vdd");

    const auto names = arguments.has("levels") ? split_list(arguments.text("levels")) : std::vector<std::string>{""};
    const auto plus = split_list(arguments.text("plus"));
    const auto minus = split_list(arguments.text("minus"));
    const auto decisions = split_list(arguments.text("decisions"));
    if (plus.size() != names.size() || minus.size() != names.size() || decisions.size() != names.size())
        throw Failure("--plus, --minus and --decisions need one entry a level");
    if (std::set<std::string>(names.begin(), names.end()).size() != names.size())
        throw Failure("--levels names a level twice");

    std::vector<KickbackLevel> levels;
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (arguments.has("levels") && names[i].empty())
            throw Failure("--levels holds an empty name");
        const Decisions rule = decisions_of(decisions[i]);
        const KickbackRun up = measure_kickback(WaveTable::read(plus[i]), setup, rule, plus[i]);
        const KickbackRun down = measure_kickback(WaveTable::read(minus[i]), setup, rule, minus[i]);
        levels.push_back(kickback_level(names[i], up, down));
    }
    std::cout << kickback_lines(levels);
    return 0;
}

}  // namespace miyori
