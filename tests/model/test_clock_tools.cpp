// ============================================================================
// test_clock_tools.cpp   known answers for the pi, demux and jitter measurements
// ============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <sstream>

#include "check.hpp"
#include "cli.hpp"
#include "clock_tools.hpp"
#include "commands.hpp"
#include "prbs.hpp"

using namespace miyori;

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double step_ps = code_step_ps;
constexpr int codes = interpolator_codes;
constexpr int lanes = demux_lanes;

std::string folder() { return check::scratch("clock_tools"); }

std::string write_file(const std::string& name, const std::string& text)
{
    const std::string path = folder() + "/" + name;
    check::write_file(path, text);
    return path;
}

// stdout of a subcommand, or its failure message
struct Printed {
    int status = 1;
    std::string text;
};

Printed printed_by(int (*command)(const std::vector<std::string>&), const std::vector<std::string>& words)
{
    Printed result;
    std::ostringstream text;
    std::streambuf* saved = std::cout.rdbuf(text.rdbuf());
    try {
        result.status = command(words);
        result.text = text.str();
    } catch (const Failure& error) {
        result.text = std::string("failed: ") + error.what();
    }
    std::cout.rdbuf(saved);
    return result;
}

// ----------------------------------------------------------------------------
// phase curves and clock waves
// ----------------------------------------------------------------------------

std::vector<std::string> edge_lines(const std::vector<double>& delays, double period = clock_period_ps,
                                    double swing = 0.66, double tref = 700e-12)
{
    std::vector<std::string> lines;
    for (std::size_t c = 0; c < delays.size(); ++c) {
        const double t1 = tref + floor_mod(delays[c], clock_period_ps) * 1e-12;
        char line[160];
        std::snprintf(line, sizeof line, "EDGE %zu %e %e %e %g", c, tref, t1, t1 + period * 1e-12, swing);
        lines.push_back(line);
    }
    return lines;
}

FigureList figures_of(const std::vector<double>& delays)
{
    std::vector<double> delay;
    return curve_figures(read_edges(edge_lines(delays)), delay);
}

std::vector<double> line_from(double first, double slope)
{
    std::vector<double> curve;
    for (int c = 0; c < codes; ++c)
        curve.push_back(first + slope * c);
    return curve;
}

// 200 ps square with clk_word at a quarter rate of its rising edges
struct Shape {
    double extra = -1;          // start of a 30 ps pulse against the level
    double extra_height = 0.7;  // the pulse's top, when it starts low
    double drop = -1;           // start of a dropped cycle
    double high_time = 100e-12;
    double shift_at = -1;       // edges after this move by shift
    double shift = 0;
};

ClockWave square(const Shape& shape = {})
{
    ClockWave wave;
    const double step = 1e-12;
    const double shift_ps = std::round(shape.shift * 1e15) / 1e3;
    const double high_ps = std::round(shape.high_time * 1e15) / 1e3;
    for (int i = 0; i < 6000; ++i) {
        const double x = i * step;
        const double y_ps = shape.shift_at >= 0 && x >= shape.shift_at ? i - shift_ps : i;
        double level = floor_mod(y_ps, 200.0) < high_ps ? 0.7 : 0.0;
        if (shape.extra >= 0 && shape.extra < x && x < shape.extra + 30e-12)
            level = level > 0 ? 0.0 : shape.extra_height;
        if (shape.drop >= 0 && shape.drop <= x && x < shape.drop + 200e-12)
            level = 0;
        wave.time.push_back(x);
        wave.out.push_back(level);
    }
    int count = 0;
    double level = 0;
    bool last = false;
    for (double value : wave.out) {
        const bool high = value > 0.35;
        if (high && !last && ++count % 2 == 1)
            level = 0.7 - level;
        last = high;
        wave.word.push_back(level);
    }
    return wave;
}

// a wave file as the pi bench writes it, a time column before each vector
std::string wave_file(const std::string& name, const ClockWave& wave)
{
    std::string text;
    for (std::size_t i = 0; i < wave.time.size(); ++i) {
        char line[128];
        std::snprintf(line, sizeof line, "%.8e %.8e %.8e %.8e\n", wave.time[i], wave.out[i], wave.time[i], wave.word[i]);
        text += line;
    }
    return write_file(name, text);
}

Shape shifted(double shift)
{
    Shape shape;
    shape.shift_at = 3.01e-9;
    shape.shift = shift;
    return shape;
}

Shape with_extra(double start, double height)
{
    Shape shape;
    shape.extra = start;
    shape.extra_height = height;
    return shape;
}

Shape dropped_cycle()
{
    Shape shape;
    shape.drop = 3.0e-9;
    return shape;
}

Shape high_for(double time)
{
    Shape shape;
    shape.high_time = time;
    return shape;
}

}  // namespace

TEST_CASE(phase_curve_figures)
{
    // ideal line past one period
    const auto ideal = line_from(130, step_ps);
    FigureList r = figures_of(ideal);
    check::count_near(r["inl_ps"], 0, 1e-6, "ideal inl");
    check::count_near(r["pi_step_max_ps"], step_ps, 1e-6, "ideal step max");
    check::count_near(r["pi_step_min_ps"], step_ps, 1e-6, "ideal step min");
    check::count_near(r["pi_delay_min_ps"], 130, 1e-6, "ideal delay min");
    check::count_near(r["monotonic_steps"], 64, 0, "ideal monotonic");
    check::count_near(r["turns"], 1, 0, "ideal turns");

    // a 4 ps sine must read 4 ps, not 2 or 8
    std::vector<double> sine;
    for (int c = 0; c < codes; ++c)
        sine.push_back(60 + step_ps * c + 4 * std::sin(2 * pi * c / 16));
    r = figures_of(sine);
    check::count_near(r["inl_ps"], 4, 0.05, "sine inl");
    check::count_near(r["dnl_ps"], 4 * 2 * pi / 16, 0.1, "sine dnl");

    // reversed curve: a sign error shows here
    r = figures_of(line_from(160, -step_ps));
    check::count_near(r["monotonic_steps"], 0, 0, "reversed monotonic");
    check::count_near(r["turns"], -1, 0, "reversed turns");
    check::count_near(r["pi_step_max_ps"], -step_ps, 1e-6, "reversed step max");

    // two bumps of unequal size, in both orders
    for (auto [large, small] : {std::pair{10, 50}, std::pair{50, 10}}) {
        auto curve = line_from(80, step_ps);
        curve[large] += 5.0;
        curve[small] += 3.0;
        r = figures_of(curve);
        const std::string name = "bump at " + std::to_string(large);
        check::count_near(r["monotonic_steps"], 63, 0, name + " monotonic");
        check::count_near(r["pi_step_max_ps"], step_ps + 5.0, 1e-6, name + " step max");
        check::count_near(r["pi_step_min_ps"], step_ps - 5.0, 1e-6, name + " step min");
        check::count_near(r["dnl_ps"], 5.0, 1e-6, name + " dnl");
    }

    // a curve that starts late in the period reads the unwrapped delay
    r = figures_of(line_from(190, step_ps));
    check::count_near(r["pi_delay_min_ps"], 190, 1e-6, "late delay min");
    check::count_near(r["turns"], 1, 0, "late turns");

    // curve figures over both directions, in both orders
    auto bumped = ideal;
    bumped[20] += 5.0;
    const auto reversed = line_from(160, -step_ps);
    for (bool swap : {false, true}) {
        const std::string name = swap ? "direction merge, second first" : "direction merge";
        FigureList total;
        merge(total, figures_of(swap ? reversed : ideal));
        merge(total, figures_of(swap ? ideal : reversed));
        check::count_near(total["monotonic_steps"], 0, 0, name + " monotonic of a reversed curve");
        check::count_near(total["turns"], -1, 0, name + " turns of a reversed curve");
        total = FigureList();
        merge(total, figures_of(swap ? bumped : ideal));
        merge(total, figures_of(swap ? ideal : bumped));
        check::count_near(total["monotonic_steps"], 63, 0, name + " monotonic of a bump");
        check::count_near(total["inl_ps"], figures_of(bumped)["inl_ps"], 1e-9, name + " inl of a bump");
        check::count_near(total["pi_step_max_ps"], step_ps + 5, 1e-6, name + " step max of a bump");
    }
}

TEST_CASE(edge_files_of_the_pi_bench)
{
    const auto lines = edge_lines(line_from(130, step_ps));
    auto with = [&](std::size_t at, const std::string& line) {
        auto copy = lines;
        copy[at] = line;
        return copy;
    };
    auto without = lines;
    without.erase(without.begin() + 40);
    auto repeated = lines;
    repeated.push_back(lines[0]);
    check::count_refusal([&] { read_edges(without); }, "missing code");
    check::count_refusal([&] { read_edges(repeated); }, "repeated code");
    check::count_refusal([&] { read_edges(with(5, "EDGE 5 1e-10 x 2e-10 0.6")); }, "garbled edge time");
    check::count_refusal([&] { read_edges(with(5, "EDGE 5 1e-10  0.6")); }, "empty measure");
    check::count_refusal([&] { read_edges(with(5, "EDGE 5 nan 1e-10 3e-10 0.6")); }, "nan edge time");
    check::count_refusal([&] { read_edges(with(5, "EDGE 64 1e-10 1e-10 3e-10 0.6")); }, "code out of range");
    check::count_refusal([&] { read_edges(with(5, "EGDE 5 1e-10 1e-10 3e-10 0.6")); }, "wrong tag");
    check::count_refusal([&] { read_edges(edge_lines(line_from(130, step_ps), 100)); }, "double edge");
    check::count_refusal([&] { read_edges(edge_lines(line_from(130, step_ps), clock_period_ps, 0.2)); },
                         "runt swing");
    check::count_refusal([&] { read_edges({}); }, "no edges");

    // t1 before tref by 10 ps is 190 ps, not 10 ps
    std::vector<std::string> early;
    for (int c = 0; c < codes; ++c) {
        char line[160];
        std::snprintf(line, sizeof line, "EDGE %d 1e-9 %e %e 0.6", c, 1e-9 - 10e-12 + c * step_ps * 1e-12,
                      1e-9 + 190e-12 + c * step_ps * 1e-12);
        early.push_back(line);
    }
    check::count_near(read_edges(early)[0], 190, 1e-6, "edge before reference wraps forward");
}

TEST_CASE(clock_edge_faults_and_periods)
{
    const FigureList clean = clock_figures(square());
    check::count_near(clean["edge_faults"], 0, 0, "clean faults");
    check::count_near(clean["pi0_fall_period_min_ps"], 200, 1.0, "clean fall period min");
    check::count_near(clean["pi0_fall_period_max_ps"], 200, 1.0, "clean fall period max");
    check::count_near(clean["pi0_pulse_min_ps"], 100, 1.5, "clean pulse");
    check::count_near(clean["word_period_min_ps"], 800, 1.0, "clean word period min");
    check::count_near(clean["word_period_max_ps"], 800, 1.0, "clean word period max");

    // one code step later and earlier: 3.125 ps, not 6.25 and not lost
    const FigureList late_step = clock_figures(square(shifted(step_ps * 1e-12)));
    const FigureList early_step = clock_figures(square(shifted(-step_ps * 1e-12)));
    check::count_near(late_step["edge_faults"], 0, 0, "later step is no fault");
    check::count_near(late_step["pi0_fall_period_max_ps"], 200 + step_ps, 1.0, "later step fall period max");
    check::count_near(late_step["pi0_fall_period_min_ps"], 200, 1.0, "later step fall period min");
    check::count_near(early_step["edge_faults"], 0, 0, "earlier step is no fault");
    check::count_near(early_step["pi0_fall_period_min_ps"], 200 - step_ps, 1.0, "earlier step fall period min");
    check::count_near(early_step["pi0_fall_period_max_ps"], 200, 1.0, "earlier step fall period max");

    // runts, an extra edge and a dropped cycle
    const FigureList runt = clock_figures(square(with_extra(3.03e-9, 0.7)));
    check::count(runt["edge_faults"] >= 2 && runt["pi0_pulse_min_ps"] < 40, "extra pulse is a fault");
    check::count(runt["pi0_fall_period_min_ps"] < 150, "extra pulse shortens a fall period");
    const FigureList half = clock_figures(square(with_extra(3.13e-9, 0.45)));
    check::count(half["edge_faults"] >= 1 && half["pi0_fall_period_min_ps"] < 150, "runt across half the rail");
    const FigureList low = clock_figures(square(with_extra(3.13e-9, 0.25)));
    check::count_near(low["edge_faults"], 1, 0, "runt below half the rail is one fault");
    check::count_near(low["pi0_fall_period_min_ps"], 200, 1.0, "runt below half the rail keeps the periods");
    const FigureList dropped = clock_figures(square(dropped_cycle()));
    check::count(dropped["edge_faults"] >= 2 && dropped["pi0_fall_period_max_ps"] > 350, "dropped cycle is a fault");
    check::count(dropped["word_period_max_ps"] > 900, "dropped cycle lengthens clk_word");

    const FigureList narrow = clock_figures(square(high_for(70e-12)));
    const FigureList wide = clock_figures(square(high_for(130e-12)));
    check::count_near(narrow["pi0_pulse_min_ps"], 70, 1.5, "short high pulse");
    check::count_near(wide["pi0_pulse_min_ps"], 70, 1.5, "short low pulse");
    check::count_near(narrow["edge_faults"], 0, 0, "70 ps pulse is no fault");
    check::count(clock_figures(square(high_for(50e-12)))["edge_faults"] > 0, "50 ps pulse is a fault");

    // interval counts: a missing edge, two, an extra one, one off its slot
    check::count_near(interval_faults({0, 200e-12, 600e-12, 800e-12}, 200), 1, 0, "one missing edge");
    check::count_near(interval_faults({0, 200e-12, 800e-12}, 200), 2, 0, "two missing edges");
    check::count_near(interval_faults({0, 200e-12, 230e-12, 400e-12}, 200), 1, 0, "one extra edge");
    check::count_near(interval_faults({0, 200e-12, 460e-12, 600e-12}, 200), 2, 0, "edge off its slot");
    check::count_near(interval_faults({0, 200e-12, 245e-12 + 200e-12}, 200), 0, 0, "45 ps late is in its slot");

    // worst over two runs, unequal in both orders
    for (bool swap : {false, true}) {
        FigureList total;
        merge(total, swap ? dropped : runt);
        merge(total, swap ? runt : dropped);
        merge(total, swap ? early_step : late_step);
        const std::string name = swap ? "merge dropped first" : "merge runt first";
        check::count_near(total["pi0_pulse_min_ps"], runt["pi0_pulse_min_ps"], 0, name + " pulse min");
        check::count_near(total["pi0_fall_period_max_ps"], dropped["pi0_fall_period_max_ps"], 0, name + " period max");
        check::count_near(total["pi0_fall_period_min_ps"], runt["pi0_fall_period_min_ps"], 0, name + " period min");
        check::count_near(total["word_period_max_ps"], dropped["word_period_max_ps"], 0,
                          name + " word period max");
        check::count_near(total["edge_faults"], runt["edge_faults"] + dropped["edge_faults"], 0,
                          name + " faults add");
    }
    for (bool swap : {false, true}) {
        FigureList total;
        merge(total, swap ? early_step : late_step);
        merge(total, swap ? late_step : early_step);
        const std::string name = swap ? "merge earlier step first" : "merge later step first";
        check::count_near(total["pi0_fall_period_min_ps"], 200 - step_ps, 1.0, name + " period min");
        check::count_near(total["pi0_fall_period_max_ps"], 200 + step_ps, 1.0, name + " period max");
    }
}

TEST_CASE(phase_curve_written_from_files)
{
    // wave files
    std::string short_wave, garbled_wave, three_columns;
    for (int i = 0; i < 10; ++i)
        short_wave += "1e-12 0 1e-12 0\n";
    for (int i = 0; i < 200; ++i)
        garbled_wave += "1e-12 0 x 0\n";
    for (int i = 0; i < 200; ++i)
        three_columns += "1e-12 0 1e-12\n";
    const std::string none = folder() + "/none";
    check::count_refusal([&] { read_clock_wave(write_file("short-wave.txt", short_wave)); }, "short wave");
    check::count_refusal([&] { read_clock_wave(write_file("garbled-wave.txt", garbled_wave)); }, "garbled wave");
    check::count_refusal([&] { read_clock_wave(write_file("columns-wave.txt", three_columns)); }, "three-column wave");
    check::count_refusal([&] { read_clock_wave(none); }, "missing wave");
    ClockWave stuck = square();
    std::fill(stuck.word.begin(), stuck.word.end(), 0.0);
    check::count_refusal([&] { clock_figures(stuck); }, "clk_word that never moves");

    // whole command: phase.txt and printed figures
    auto write_edges = [&](const std::string& name, const std::vector<double>& curve) {
        std::string text;
        for (const auto& line : edge_lines(curve))
            text += line + "\n";
        return write_file(name, text);
    };
    const auto ideal = line_from(130, step_ps);
    auto apart = ideal;
    apart[63] += 0.45;
    const std::string up_path = write_edges("edges-up.txt", ideal);
    const std::string down_path = write_edges("edges-down.txt", apart);
    const std::string wave_path = wave_file("wave", square());
    const std::string phase_path = folder() + "/phase.txt";
    const Printed clean = printed_by(run_curve, {up_path, down_path, phase_path, wave_path});
    const auto phase = read_lines(phase_path);
    check::count(clean.status == 0 && phase.size() == 65 && phase[0] == "# code  delay_ps" &&
                     phase[1] == "     0    130.00" && phase[64] == "    63    327.10",
                 "phase.txt rows, mean of both directions");
    check::count(clean.text.find("pi_delay_min_ps = 130.000\n") == 0, "first figure printed");
    check::count(clean.text.find("\nmonotonic_steps = 64\n") != std::string::npos, "integer figure printed");
    check::count(clean.text.find("\npi_up_down_ps = 0.450\n") != std::string::npos, "directions apart printed");
    check::count(clean.text.find("\nedge_faults = 0\n") != std::string::npos, "clock figure printed");
    check::count(clean.text.find("\nword_period_max_ps = 800.") != std::string::npos, "word period printed");

    // a faulty wave among clean ones
    const std::string dropped_path = wave_file("wave-dropped", square(dropped_cycle()));
    for (bool swap : {false, true}) {
        const Printed faulty = printed_by(run_curve, {up_path, down_path, phase_path, swap ? dropped_path : wave_path,
                                                      swap ? wave_path : dropped_path});
        const std::string name = swap ? "faulty wave first" : "faulty wave last";
        check::count(faulty.text.find("\nedge_faults = 0\n") == std::string::npos &&
                         faulty.text.find("\nedge_faults = ") != std::string::npos,
                     name + ": faults counted");
        check::count(faulty.text.find("\nword_period_min_ps = 800.") != std::string::npos &&
                         faulty.text.find("\nword_period_max_ps = 800.") == std::string::npos,
                     name + ": word periods of both waves");
    }
    // up edges alone: the up curve itself, with no directions figure
    auto shifted = ideal;
    for (auto& delay : shifted)
        delay += 0.4;
    const std::string shifted_path = write_edges("edges-shifted.txt", shifted);
    const Printed up_only = printed_by(run_curve, {"--up-only", shifted_path, phase_path, wave_path});
    const auto up_phase = read_lines(phase_path);
    check::count(up_only.status == 0 && up_phase.size() == 65 && up_phase[1] == "     0    130.40" &&
                     up_phase[33] == "    32    230.40",
                 "up-only phase.txt is the up curve");
    check::count(up_only.text.find("pi_up_down_ps") == std::string::npos, "up-only prints no directions figure");
    check::count(up_only.text.find("\nmonotonic_steps = 64\n") != std::string::npos, "up-only curve figures");
    check::count(printed_by(run_curve, {"--up-only", up_path, phase_path}).status != 0, "up-only without a wave");
    check::count(printed_by(run_curve, {"--up-only", none, phase_path, wave_path}).status != 0,
                 "up-only with missing edges");

    check::count_refusal([&] { write_phase_curve(none, down_path, phase_path, {wave_path}); }, "missing up edges");
    check::count_refusal([&] { write_phase_curve(up_path, none, phase_path, {wave_path}); }, "missing down edges");
    check::count_refusal([&] { write_phase_curve(up_path, down_path, phase_path, {}); }, "no wave");
}

// ----------------------------------------------------------------------------
// code steps and plans
// ----------------------------------------------------------------------------

namespace {

// phase of the summed mixer currents, in quarter periods
double vector_phase(const Enables& state)
{
    const int on_cq = cells_on_cq(state.en16);
    const double ci = state.qi ? pi : 0, cq = state.qq ? 1.5 * pi : 0.5 * pi;
    const double x = (16 - on_cq) * std::cos(ci) + on_cq * std::cos(cq);
    const double y = (16 - on_cq) * std::sin(ci) + on_cq * std::sin(cq);
    return floor_mod(std::atan2(y, x), 2 * pi) / (0.5 * pi);
}

}  // namespace

TEST_CASE(interpolator_codes_and_their_steps)
{
    // the table of the interface
    struct Row {
        int code;
        unsigned enables;
        bool qi, qq;
    };
    for (const Row& row : {Row{0, 0x0000, 0, 0}, Row{1, 0x0001, 0, 0}, Row{7, 0x007f, 0, 0}, Row{8, 0x00ff, 0, 0},
                           Row{15, 0x7fff, 0, 0}, Row{16, 0xffff, 1, 0}, Row{17, 0x7fff, 1, 0},
                           Row{31, 0x0001, 1, 0}, Row{32, 0x0000, 1, 1}, Row{47, 0x7fff, 1, 1},
                           Row{48, 0xffff, 0, 1}, Row{63, 0x0001, 0, 1}}) {
        const Enables in = enables_from_code(row.code);
        check::count(in.en16 == row.enables && in.qi == row.qi && in.qq == row.qq,
                     "decode of code " + std::to_string(row.code));
    }
    check::count_refusal([] { enables_from_code(64); }, "code 64");
    check::count_refusal([] { enables_from_code(-1); }, "code -1");

    // every step, both ways: one bit a change, selects only while idle
    int single = 0, double_steps = 0;
    bool one_bit = true, lands = true, idle = true;
    for (int c = 0; c < codes; ++c)
        for (int direction : {1, -1}) {
            const int to = int(floor_mod(c + direction, codes));
            const auto states = code_step(c, to);
            Enables now = enables_from_code(c);
            for (const auto& next : states) {
                one_bit = one_bit && bits_apart(now, next) == 1;
                if (now.qi != next.qi)
                    idle = idle && cells_on_cq(now.en16) == 16;
                if (now.qq != next.qq)
                    idle = idle && cells_on_cq(now.en16) == 0;
                now = next;
            }
            lands = lands && now == enables_from_code(to);
            (states.size() == 1 ? single : double_steps) += 1;
        }
    check::count(one_bit, "every change moves one bit");
    check::count(lands, "every step lands on its code");
    check::count(idle, "selects move only while their input is idle");
    check::count_near(single, 120, 0, "steps of one change");
    check::count_near(double_steps, 8, 0, "steps across a quadrant boundary");

    // boundary orders of the interface
    auto first = [](int from, int to) { return code_step(from, to).at(0); };
    check::count(first(15, 16) == Enables{0xffff, false, false}, "15 to 16: en15 before qi");
    check::count(first(16, 15) == Enables{0xffff, false, false}, "16 to 15: qi before en15");
    check::count(first(31, 32) == Enables{0x0000, true, false}, "31 to 32: en0 before qq");
    check::count(first(32, 31) == Enables{0x0000, true, false}, "32 to 31: qq before en0");
    check::count(first(47, 48) == Enables{0xffff, true, true}, "47 to 48: en15 before qi");
    check::count(first(48, 47) == Enables{0xffff, true, true}, "48 to 47: qi before en15");
    check::count(first(63, 0) == Enables{0x0000, false, true}, "63 to 0: en0 before qq");
    check::count(first(0, 63) == Enables{0x0000, false, true}, "0 to 63: qq before en0");
    check::count_refusal([] { code_step(5, 7); }, "step of two codes");
    check::count_refusal([] { code_step(5, 5); }, "step to the same code");

    // quadrant order: the summed phase rises through one period
    bool rising = true;
    for (int c = 1; c < codes; ++c)
        rising = rising && vector_phase(enables_from_code(c)) > vector_phase(enables_from_code(c - 1));
    check::count(rising, "summed phase rises with the code");
    check::count_near(vector_phase(enables_from_code(16)), 1, 1e-9, "code 16 is a quarter period");
    check::count_near(vector_phase(enables_from_code(48)), 3, 1e-9, "code 48 is three quarters");
    Enables swapped = enables_from_code(20);
    std::swap(swapped.qi, swapped.qq);
    check::count(vector_phase(swapped) < vector_phase(enables_from_code(16)) ||
                     vector_phase(swapped) > vector_phase(enables_from_code(32)),
                 "swapped selects leave the quadrant");
}

TEST_CASE(code_step_plans_and_their_sources)
{
    Enables start;
    const auto changes = read_plan({"# boundary", "start 15", "step 1000 16", "step 2000 15 250"}, start);
    check::count(start == enables_from_code(15) && changes.size() == 4, "plan changes");
    if (changes.size() == 4) {
        check::count_near(changes[1].time_ps, 1100, 1e-9, "second bit after the default gap");
        check::count_near(changes[3].time_ps, 2250, 1e-9, "second bit after the given gap");
        check::count(changes[1].state == enables_from_code(16) && changes[3].state == enables_from_code(15),
                     "plan lands on its codes");
    }
    check::count_refusal([&] { read_plan({"step 1000 16"}, start); }, "plan without start");
    check::count_refusal([&] { read_plan({"start 15", "step 1000 17"}, start); }, "plan step of two codes");
    check::count_refusal([&] { read_plan({"start 15", "step 1000 16", "step 1090 15"}, start); }, "plan overlap");
    check::count_refusal([&] { read_plan({"start 15", "step 1000 16", "step 1110 15"}, start); },
                         "plan within a ramp");
    check::count_refusal([&] { read_plan({"start 15", "step 1x00 16"}, start); }, "garbled plan time");
    check::count_refusal([&] { read_plan({"start 64"}, start); }, "plan start out of range");
    check::count_refusal([&] { read_plan({"start 3", "start 4"}, start); }, "two starts");
    check::count_refusal([&] { read_plan({}, start); }, "empty plan");

    const std::string plan = write_file("plan.txt", "start 15\nstep 1000 16\nstep 2000 15\n");
    const std::string text = printed_by(run_sources, {plan}).text;
    check::count(std::count(text.begin(), text.end(), '\n') == 18, "18 sources");
    check::count(text.find("Ven15 en15 0 pwl(0 0 1000.000p 0 1020.000p {vdd} 2100.000p {vdd} 2120.000p 0)\n") !=
                     std::string::npos,
                 "en15 source");
    check::count(text.find("Vqi qi 0 pwl(0 0 1100.000p 0 1120.000p {vdd} 2000.000p {vdd} 2020.000p 0)\n") !=
                     std::string::npos,
                 "qi source");
    check::count(text.find("Ven14 en14 0 pwl(0 {vdd})\n") != std::string::npos, "static enable");
    check::count(text.find("Vqq qq 0 pwl(0 0)\n") != std::string::npos, "static select");
    check::count_refusal([&] { plan_sources(folder() + "/none"); }, "missing plan");

    // one code's levels
    auto levels = [](const std::string& code) {
        const Printed result = printed_by(run_decode, {code});
        return result.status == 0 ? result.text : "failed";
    };
    check::count(levels("17") == "1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 0\n", "levels of code 17");
    check::count(levels("50") == "1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 1\n", "levels of code 50");
    check::count(levels("64") == "failed" && levels("1x") == "failed" && levels("") == "failed",
                 "levels of a bad code");
}

// ----------------------------------------------------------------------------
// demux
// ----------------------------------------------------------------------------

namespace {

std::vector<int> prbs7(int count)
{
    Prbs7 generator(0x7Fu);
    std::vector<int> bits;
    for (int i = 0; i < count; ++i)
        bits.push_back(generator.next());
    return bits;
}

// clk_word 800 ps, lane i carries bit order[i] of each word after delays[i]
DemuxWave synthetic(const std::vector<int>& bits, const std::vector<double>& delays, std::vector<int> order = {},
                    int words = 12, double step = 1e-12)
{
    if (order.empty())
        for (int i = 0; i < lanes; ++i)
            order.push_back(i);
    DemuxWave wave;
    const int points = static_cast<int>(words * 800e-12 / step);
    for (int i = 0; i < points; ++i) {
        const double x = i * step;
        wave.time.push_back(x);
        wave.clock.push_back(std::fmod(x, 800e-12) < 400e-12 ? 0.7 : 0.0);
        for (int d = 0; d < lanes; ++d) {
            const int word = static_cast<int>(std::floor((x - 400e-12 - delays[d]) / 800e-12));
            wave.data[d].push_back(0.7 * bits[std::max(word, 0) * lanes + order[d]]);
        }
    }
    return wave;
}

}  // namespace

TEST_CASE(demux_word_order_and_launch)
{
    const auto bits = prbs7(400);
    std::vector<double> delays(lanes, 30e-12);
    delays[3] = 25e-12;
    delays[9] = 47e-12;
    FigureList r = demux_figures(synthetic(bits, delays), bits);
    check::count_near(r["bit_errors"], 0, 0, "clean stream errors");
    check::count_near(r["words_checked"], 8, 0, "clean stream words");
    check::count_near(r["launch_min_ps"], 25, 1.5, "clean launch min");
    check::count_near(r["launch_max_ps"], 47, 1.5, "clean launch max");
    std::swap(delays[3], delays[9]);
    r = demux_figures(synthetic(bits, delays), bits);
    check::count_near(r["launch_min_ps"], 25, 1.5, "swapped launch min");
    check::count_near(r["launch_max_ps"], 47, 1.5, "swapped launch max");

    const std::vector<double> even(lanes, 30e-12);
    std::vector<int> swapped;
    for (int i = 0; i < lanes; ++i)
        swapped.push_back(i);
    std::swap(swapped[1], swapped[2]);
    try {
        check::count(demux_figures(synthetic(bits, even, swapped), bits)["bit_errors"] > 0,
                     "data1 and data2 swapped gives errors");
    } catch (const Failure&) {
        check::count(true, "data1 and data2 swapped gives errors");
    }
    std::vector<int> reversed;
    for (int i = lanes - 1; i >= 0; --i)
        reversed.push_back(i);
    try {
        check::count(demux_figures(synthetic(bits, even, reversed), bits)["bit_errors"] > 0,
                     "reversed word gives errors");
    } catch (const Failure&) {
        check::count(true, "reversed word gives errors");
    }
    check::count_refusal([&] { demux_figures(synthetic(bits, even, {}, 3), bits); }, "short run");

    // a pattern other than the one driven
    auto other = bits;
    for (auto& bit : other)
        bit = 1 - bit;
    check::count_refusal([&] { demux_figures(synthetic(bits, even), other); }, "first word not in the pattern");
}

TEST_CASE(demux_through_files)
{
    // whole command on a wrdata file, 2 ps a sample
    const auto bits = prbs7(400);
    std::vector<double> delays(lanes, 30e-12);
    delays[3] = 47e-12;
    delays[9] = 25e-12;
    const DemuxWave coarse = synthetic(bits, delays, {}, 10, 2e-12);
    std::string table;
    for (std::size_t i = 0; i < coarse.time.size(); ++i) {
        char pair[64];
        std::snprintf(pair, sizeof pair, " %.8e %.8e", coarse.time[i], coarse.clock[i]);
        table += pair;
        for (int d = 0; d < lanes; ++d) {
            std::snprintf(pair, sizeof pair, " %.8e %.8e", coarse.time[i], coarse.data[d][i]);
            table += pair;
        }
        table += "\n";
    }
    const std::string table_path = write_file("demux-wave.txt", table);
    std::string pattern_text;
    for (int bit : bits)
        pattern_text += std::to_string(bit) + "\n";
    const std::string pattern_path = write_file("demux-bits.txt", pattern_text);
    const Printed printed = printed_by(run_demux, {table_path, pattern_path});
    check::count(printed.status == 0 && printed.text.find("words_checked = 6\nbit_errors = 0\nlaunch_min_ps = 2") == 0,
                 "demux command on a file: " + printed.text);
    auto value_of = [&](const std::string& name) {
        const auto at = printed.text.find(name + " = ");
        return at == std::string::npos ? -1.0 : std::atof(printed.text.c_str() + at + name.size() + 3);
    };
    check::count_near(value_of("launch_min_ps"), 25, 1.5, "file launch min");
    check::count_near(value_of("launch_max_ps"), 47, 1.5, "file launch max");

    // files
    std::string row;
    for (int i = 0; i < 34; ++i)
        row += i % 2 ? " 0.7" : " 1e-12";
    std::string garbled_row = row;
    garbled_row.replace(garbled_row.size() - 3, 3, "abc");
    std::string garbled, short_wave;
    for (int i = 0; i < 200; ++i)
        garbled += (i == 100 ? garbled_row : row) + "\n";
    for (int i = 0; i < 50; ++i)
        short_wave += row + "\n";
    const std::string bits_path = write_file("bits.txt", "0\n1\n1\n");
    const std::string none = folder() + "/none";
    check::count_refusal([&] { read_demux_wave(write_file("demux-garbled.txt", garbled)); }, "garbled demux wave");
    check::count_refusal([&] { read_demux_wave(write_file("demux-short.txt", short_wave)); }, "short demux wave");
    check::count_refusal([&] { read_demux_wave(write_file("demux-columns.txt", "1e-12 0.7 1e-12\n")); },
                         "few columns");
    check::count_refusal([&] { read_bit_list(write_file("bits-garbled.txt", "0\n1\nx\n")); }, "garbled bits");
    check::count_refusal([&] { read_bit_list(write_file("bits-empty.txt", "")); }, "empty bits");
    check::count_refusal([&] { run_demux({none, bits_path}); }, "missing demux wave");
    check::count_refusal([&] { run_demux({none, folder() + "/none-bits"}); }, "missing bits");
}

// ----------------------------------------------------------------------------
// edge jitter
// ----------------------------------------------------------------------------

namespace {

constexpr int jitter_skip = 6;
constexpr int jitter_count = 60;
constexpr int jitter_edges = jitter_skip + jitter_count + 1;

// 200 ps clock of 20 ps ramps as "time v(out)" rows, 0.5 ps a sample. Edge k
// rises from 100 + 200 k + rise[k] ps and falls 100 ps later plus fall[k]; a
// NaN rise leaves its cycle low. A glitch is a 30 ps pulse from its start.
std::string jitter_wave(const std::vector<double>& rise, const std::vector<double>& fall, bool inverted = false,
                        double glitch_ps = -1)
{
    std::vector<std::pair<double, double>> pulses;
    for (std::size_t k = 0; k < rise.size(); ++k)
        if (!std::isnan(rise[k]))
            pulses.push_back({100 + 200.0 * k + rise[k], 200 + 200.0 * k + rise[k] + fall[k]});
    if (glitch_ps >= 0)
        pulses.push_back({glitch_ps, glitch_ps + 30});

    std::string text = "time v(out)\n";
    for (int i = 0; i <= int(400 * (rise.size() + 1)); ++i) {
        const double t = 0.5 * i;
        double level = 0;
        for (const auto& [up, down] : pulses)
            level = std::max(level, std::clamp((t - up) / 20, 0.0, 1.0) - std::clamp((t - down) / 20, 0.0, 1.0));
        char line[64];
        std::snprintf(line, sizeof line, "%.6e %.6f\n", t * 1e-12, 0.7 * (inverted ? 1 - level : level));
        text += line;
    }
    return text;
}

// shifts of the counted edges after jitter_skip others, and one edge after
std::vector<double> counted(const std::vector<double>& shifts, double skipped = 0)
{
    std::vector<double> all(jitter_skip, skipped);
    all.insert(all.end(), shifts.begin(), shifts.end());
    all.push_back(0);
    return all;
}

// +0.2, -0.2, +0.4, -0.4 ps repeated: rms sqrt(0.1) ps
std::vector<double> alternating(double offset = 0)
{
    std::vector<double> shifts;
    for (int k = 0; k < jitter_count; ++k)
        shifts.push_back(offset + (k % 4 < 2 ? 0.2 : 0.4) * (k % 2 ? -1 : 1));
    return shifts;
}

FigureList jitter_of(const std::string& noisy, const std::string& quiet)
{
    const EdgePairs pairs = paired_rising_edges(WaveTable::parse(noisy, "noisy"), WaveTable::parse(quiet, "quiet"),
                                                "out", 0.7, jitter_skip, jitter_count);
    return jitter_figures(pairs.noisy, pairs.quiet);
}

}  // namespace

TEST_CASE(jitter_of_known_edge_offsets)
{
    const std::vector<double> none(jitter_edges, 0.0);
    const std::string quiet = jitter_wave(none, none);

    // falling edges 5 ps late and skipped edges 20 ps late count for nothing
    const std::vector<double> late_falls(jitter_edges, 5.0);
    FigureList r = jitter_of(jitter_wave(counted(alternating(), 20.0), late_falls), quiet);
    check::count_near(r["clock_jitter_ps_rms"], std::sqrt(0.1), 1e-4, "rms of +-0.2 and +-0.4 ps");
    check::count_near(r["clock_jitter_stderr_ps"], std::sqrt(0.1 / 118), 1e-5, "standard error over 60 edges");
    check::count_near(r["clock_jitter_edges"], jitter_count, 0, "edge count");
    check::count_near(r["clock_jitter_mean_ps"], 0, 1e-4, "zero mean");
    check::count_near(r["clock_jitter_max_ps"], 0.4, 1e-4, "largest difference");
    // a cycle of (a, -a, b, -b) gives -(a + b)^2 a cycle over 2 (a^2 + b^2), less one -ab at the end
    check::count_near(r["clock_jitter_lag1"], (-0.36 * 15 + 0.08) / 6.0, 1e-3, "lag-1 correlation");

    // the same offsets on the falling edges alone give nothing
    r = jitter_of(jitter_wave(none, counted(alternating())), quiet);
    check::count_near(r["clock_jitter_ps_rms"], 0, 1e-6, "falling-edge offsets are not jitter");

    // an inverted wave rises where the clock falls
    check::count_refusal([&] { jitter_of(jitter_wave(none, none, true), quiet); }, "inverted wave");

    // every edge 1 ps late: rms and mean 1 ps
    r = jitter_of(jitter_wave(std::vector<double>(jitter_edges, 1.0), none), quiet);
    check::count_near(r["clock_jitter_ps_rms"], 1.0, 1e-4, "constant 1 ps rms");
    check::count_near(r["clock_jitter_mean_ps"], 1.0, 1e-4, "constant 1 ps mean");

    // equal runs: nothing, and no variation to correlate
    r = jitter_figures({1e-9, 1.2e-9, 1.4e-9}, {1e-9, 1.2e-9, 1.4e-9});
    check::count(r["clock_jitter_ps_rms"] == 0 && r["clock_jitter_lag1"] == 0, "equal runs give zero");
}

TEST_CASE(jitter_in_both_orders)
{
    const std::vector<double> none(jitter_edges, 0.0);
    const std::string quiet = jitter_wave(none, none);

    // mean 0.1 ps and the largest offset first, then last
    auto shifts = alternating(0.1);
    shifts.front() = 1.5;
    const FigureList first = jitter_of(jitter_wave(counted(shifts), none), quiet);
    std::reverse(shifts.begin(), shifts.end());
    const FigureList last = jitter_of(jitter_wave(counted(shifts), none), quiet);
    check::count_near(first["clock_jitter_max_ps"], 1.5, 1e-4, "largest difference at the first edge");
    check::count_near(last["clock_jitter_max_ps"], 1.5, 1e-4, "largest difference at the last edge");
    check::count_near(first["clock_jitter_ps_rms"], last["clock_jitter_ps_rms"], 1e-6, "rms in either order");

    // swapped runs: same rms, mean of the other sign
    const std::string noisy = jitter_wave(counted(shifts), none);
    const FigureList straight = jitter_of(noisy, quiet), swapped = jitter_of(quiet, noisy);
    check::count_near(swapped["clock_jitter_ps_rms"], straight["clock_jitter_ps_rms"], 1e-6, "rms of swapped runs");
    check::count(straight["clock_jitter_mean_ps"] > 0.1, "a late noisy edge gives a positive mean");
    check::count_near(swapped["clock_jitter_mean_ps"], -straight["clock_jitter_mean_ps"], 1e-6,
                      "mean of swapped runs");
}

TEST_CASE(jitter_refuses_bad_runs)
{
    const std::vector<double> none(jitter_edges, 0.0);
    const std::string quiet = jitter_wave(none, none);

    // a missing edge, an extra one, a noisy run an edge short and a noiseless
    // run without an edge after the counted ones
    std::vector<double> dropped = none;
    dropped[30] = std::nan("");
    check::count_refusal([&] { jitter_of(jitter_wave(dropped, none), quiet); }, "a missing edge");
    check::count_refusal([&] { jitter_of(jitter_wave(none, none, false, 8250), quiet); }, "an extra edge");
    const std::vector<double> noisy_short(jitter_edges - 2, 0.0), quiet_short(jitter_edges - 1, 0.0);
    check::count_refusal([&] { jitter_of(jitter_wave(noisy_short, noisy_short), quiet); }, "a noisy run an edge short");
    check::count_refusal([&] { jitter_of(quiet, jitter_wave(quiet_short, quiet_short)); },
                         "a noiseless run that ends with the counted edges");

    // a runt or glitch while the path settles counts for nothing
    dropped = counted(alternating());
    dropped[0] = std::nan("");
    FigureList r = jitter_of(jitter_wave(dropped, none, false, 250), quiet);
    check::count_near(r["clock_jitter_ps_rms"], std::sqrt(0.1), 1e-4, "an edge missing and one extra while settling");

    // edges paired across a period
    for (double shift : {60.0, 150.0})
        check::count_refusal([&] { jitter_of(jitter_wave(std::vector<double>(none.size(), shift), none), quiet); },
                             "edges " + std::to_string(int(shift)) + " ps from their noiseless edges");
    check::count_refusal([&] { jitter_figures({1e-9, 2e-9}, {1e-9}); }, "unequal edge counts");
    check::count_refusal([&] { jitter_figures({1e-9}, {1e-9}); }, "a single edge");

    // garbled and missing input
    std::string garbled = quiet;
    garbled.replace(garbled.find("0.700000"), 8, "0.7OOOOO");
    check::count_refusal([&] { jitter_of(garbled, quiet); }, "a garbled sample");
    check::count_refusal([&] { WaveTable::parse(quiet + "1e-9\n", "short row"); }, "a short row");
    const std::string quiet_path = write_file("jitter-quiet.txt", quiet);
    const std::string none_path = folder() + "/none";
    auto command = [&](const std::string& noisy, const std::string& column, const std::string& count) {
        return printed_by(run_jitter, {"--noisy", noisy, "--quiet", quiet_path, "--column", column, "--vdd", "0.7",
                                       "--skip", std::to_string(jitter_skip), "--count", count});
    };
    check::count(command(none_path, "out", "60").status != 0, "a missing noisy wave fails");
    check::count(command(quiet_path, "clk", "60").status != 0, "a missing column fails");
    check::count(command(quiet_path, "out", "1").status != 0, "a count of one fails");
    check::count_refusal([&] { run_jitter({"--noisy", quiet_path, "--quiet", quiet_path, "--column", "out"}); },
                         "no vdd, skip or count");

    // whole command on files
    const std::string noisy_path = write_file("jitter-noisy.txt", jitter_wave(counted(alternating()), none));
    const Printed printed = command(noisy_path, "out", "60");
    check::count(printed.status == 0 && printed.text.find("clock_jitter_ps_rms = 0.3162\n"
                                                         "clock_jitter_stderr_ps = 0.0291\n"
                                                         "clock_jitter_edges = 60\n") == 0,
                 "jitter command on files: " + printed.text);
}
