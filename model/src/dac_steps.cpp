// ============================================================================
// dac_steps.cpp   single-code steps of the offset DACs
// ============================================================================
#include "dac_steps.hpp"

#include <cmath>
#include <cstdio>
#include <iostream>
#include <set>
#include <sstream>

#include "cli.hpp"
#include "commands.hpp"

namespace miyori {

namespace {

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> parts;
    std::stringstream in(text);
    for (std::string part; std::getline(in, part, ',');)
        parts.push_back(part);
    return parts;
}

double level_at(const TrimLevels& levels, int code, const std::string& slicer)
{
    const int index = code - levels.first;
    if (index < 0 || index >= int(levels.volts.size()))
        throw Failure("trip code " + std::to_string(code) + " of " + slicer + " has no trim level");
    return levels.volts[index];
}

void print(const std::string& name, double value)
{
    char line[128];
    std::snprintf(line, sizeof line, "%s = %.4f", name.c_str(), value);
    std::cout << line << "\n";
}

void print_step(const std::string& name, const CodeStep& step)
{
    print(name + "_mv", step.mv);
    std::cout << name << "_slicer " << step.slicer << "\n"
              << name << "_codes " << step.code << " " << step.code + 1 << "\n";
}

}  // namespace

TrimLevels read_trim_levels(const std::string& path, int first, int last)
{
    if (first < 0 || last <= first)
        throw Failure("the code range must hold two codes or more");
    std::istringstream in(read_text(path));
    TrimLevels levels;
    levels.first = first;
    std::string line;
    while (std::getline(in, line)) {
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        if (words.size() != 2)
            throw Failure("garbled line in " + path + ": " + line);
        const long code = parse_integer(words[0], path + " code");
        const long expected = first + long(levels.volts.size());
        if (code != expected)
            throw Failure(path + ": code " + words[0] + " where code " + std::to_string(expected) + " must follow");
        levels.volts.push_back(parse_number(words[1], path + " level of code " + words[0]));
    }
    const long count = last - first + 1;
    if (long(levels.volts.size()) != count)
        throw Failure(path + " must hold codes " + std::to_string(first) + " to " + std::to_string(last));
    return levels;
}

std::vector<SlicerTrips> read_slicer_trips(const std::string& path, const std::vector<std::string>& slicers)
{
    if (slicers.empty())
        throw Failure("no slicer named");
    const std::set<std::string> wanted(slicers.begin(), slicers.end());
    if (wanted.size() != slicers.size())
        throw Failure("a slicer is named twice");
    std::istringstream in(read_text(path));
    std::vector<SlicerTrips> list;
    std::set<std::string> seen;
    std::string line;
    while (std::getline(in, line)) {
        const auto words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        if (words.size() < 5 || words.size() % 2 == 0)
            throw Failure("garbled line in " + path + ": " + line);
        if (!wanted.count(words[0]))
            throw Failure(path + ": unknown slicer " + words[0]);
        if (!seen.insert(words[0]).second)
            throw Failure(path + ": slicer " + words[0] + " listed twice");
        SlicerTrips trips;
        trips.slicer = words[0];
        for (std::size_t i = 1; i < words.size(); i += 2) {
            trips.codes.push_back(int(parse_integer(words[i], path + " code")));
            trips.mv.push_back(parse_number(words[i + 1], path + " trip point"));
        }
        list.push_back(trips);
    }
    for (const auto& slicer : slicers)
        if (!seen.count(slicer))
            throw Failure(path + " lacks slicer " + slicer);
    return list;
}

DacSteps dac_steps(const TrimLevels& levels, const std::vector<SlicerTrips>& trips)
{
    if (levels.volts.size() < 2)
        throw Failure("two trim levels or more are needed");
    if (trips.empty())
        throw Failure("no slicer to scale the steps");

    // ladder alone
    DacSteps result;
    result.trim_min_mv = INFINITY;
    result.trim_max_mv = -INFINITY;
    for (std::size_t i = 1; i < levels.volts.size(); ++i) {
        const double step = 1e3 * (levels.volts[i] - levels.volts[i - 1]);
        result.trim_min_mv = std::fmin(result.trim_min_mv, step);
        result.trim_max_mv = std::fmax(result.trim_max_mv, step);
    }

    // each slicer on its own gains
    result.min.mv = INFINITY;
    result.max.mv = -INFINITY;
    for (const auto& trip : trips) {
        const std::size_t points = trip.codes.size();
        if (points < 2 || trip.mv.size() != points)
            throw Failure(trip.slicer + " needs trip points at two codes or more");
        SlicerSteps steps;
        steps.slicer = trip.slicer;
        steps.codes = trip.codes;
        for (std::size_t k = 1; k < points; ++k) {
            if (trip.codes[k] <= trip.codes[k - 1])
                throw Failure("the trip codes of " + trip.slicer + " must rise");
            const double span =
                level_at(levels, trip.codes[k], trip.slicer) - level_at(levels, trip.codes[k - 1], trip.slicer);
            if (!(std::fabs(span) > 0))
                throw Failure("the trim levels of " + trip.slicer + "'s trip codes " +
                              std::to_string(trip.codes[k - 1]) + " and " + std::to_string(trip.codes[k]) +
                              " are equal");
            steps.gains.push_back((trip.mv[k] - trip.mv[k - 1]) / span);
        }

        steps.min = {trip.slicer, 0, INFINITY};
        steps.max = {trip.slicer, 0, -INFINITY};
        std::size_t segment = 0;
        for (std::size_t i = 1; i < levels.volts.size(); ++i) {
            const int code = levels.first + int(i) - 1;
            while (segment + 1 < steps.gains.size() && code >= trip.codes[segment + 1])
                ++segment;
            const CodeStep step{trip.slicer, code, steps.gains[segment] * (levels.volts[i] - levels.volts[i - 1])};
            if (step.mv < steps.min.mv)
                steps.min = step;
            if (step.mv > steps.max.mv)
                steps.max = step;
        }
        if (steps.min.mv < result.min.mv)
            result.min = steps.min;
        if (steps.max.mv > result.max.mv)
            result.max = steps.max;
        result.slicers.push_back(steps);
    }
    return result;
}

int run_dac_steps(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"levels", "trips", "slicers", "first", "last"});
    const long first = arguments.integer("first", 0);
    const long last = arguments.integer("last", 63);
    const TrimLevels levels = read_trim_levels(arguments.text("levels"), int(first), int(last));
    const DacSteps steps =
        dac_steps(levels, read_slicer_trips(arguments.text("trips"), split_list(arguments.text("slicers"))));
    for (const auto& slicer : steps.slicers) {
        const std::string prefix = "slicer_" + slicer.slicer + "_";
        for (std::size_t k = 0; k < slicer.gains.size(); ++k)
            print(prefix + "trip_gain_" + std::to_string(slicer.codes[k]) + "_" + std::to_string(slicer.codes[k + 1]),
                  1e-3 * slicer.gains[k]);
        print(prefix + "code_step_min_mv", slicer.min.mv);
        print(prefix + "code_step_max_mv", slicer.max.mv);
    }
    print("trim_step_min_mv", steps.trim_min_mv);
    print("trim_step_max_mv", steps.trim_max_mv);
    print_step("code_step_min", steps.min);
    print_step("code_step_max", steps.max);
    return 0;
}

}  // namespace miyori
