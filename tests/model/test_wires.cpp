// ============================================================================
// test_wires.cpp   known answers for the wire-load table
// ============================================================================
#include <sstream>

#include "check.hpp"
#include "cli.hpp"
#include "wires.hpp"

using namespace miyori;

namespace {

std::string write_file(const std::string& name, const std::string& text)
{
    const std::string path = check::scratch("wires") + "/" + name;
    check::write_file(path, text);
    return path;
}

const std::string header = "row,where,value,unit,netlist\n";

}  // namespace

TEST_CASE(wire_movement_of_each_row_and_corner)
{
    const auto single_load = read_row_figures(write_file(
        "single.csv", header + "eye_height,ss,66.5,mV,schematic\neye_height,tt,81.0,mV,schematic\nring_decisions,tt,0.0,,schematic\n"));
    const auto double_load = read_row_figures(write_file(
        "double.csv", header + "eye_height,tt,79.0,mV,schematic\nring_decisions,tt,0.0,,schematic\neye_height,ss,70.5,mV,schematic\n"));
    const auto movements = wire_movements(single_load, double_load);
    check::count(movements.size() == 3, "three rows matched by row and corner");
    check::count(movements[0].corner == "ss" && movements[0].single_value == 66.5 && movements[0].double_value == 70.5,
                 "ss figures paired although the runs list them in other orders");
    check::count(movements[1].corner == "tt" && movements[1].single_value == 81.0 && movements[1].double_value == 79.0,
                 "tt figures paired, single and double not swapped");

    std::ostringstream table;
    check::count(write_wire_table(table, movements) == 0, "no row lacks a figure");
    check::count(table.str().find("-2 (-2.469 %)") != std::string::npos, "tt moves by -2 mV, -2.5 % of 81");
    check::count(table.str().find("4 (6.015 %)") != std::string::npos, "ss moves by +4 mV, +6.0 % of 66.5");
    std::istringstream lines(table.str());
    std::string line, zero_row;
    while (std::getline(lines, line))
        if (line.rfind("ring_decisions", 0) == 0)
            zero_row = line;
    check::count(!zero_row.empty() && zero_row.find('%') == std::string::npos,
                 "a zero figure is listed without a percentage");
}

TEST_CASE(wire_table_counts_rows_missing_from_a_run)
{
    const auto single_load = read_row_figures(write_file("one.csv", header + "energy,tt,0.1,pJ/bit,schematic\n"));
    const auto double_load = read_row_figures(write_file("two.csv", header + "opening_1e12,tt,0.07,UI,schematic\n"));
    std::ostringstream table;
    check::count(write_wire_table(table, wire_movements(single_load, double_load)) == 2,
                 "a row in one run only counts as incomplete, both ways");
    check::count(table.str().find("no value") != std::string::npos, "the missing figure reads no value");
}

TEST_CASE(wire_table_refuses_garbled_input)
{
    check::count_refusal([] { read_row_figures(write_file("none.csv", "")); }, "an empty file fails");
    check::count_refusal([] { read_row_figures(check::scratch("wires") + "/absent.csv"); }, "a missing file fails");
    check::count_refusal([] { read_row_figures(write_file("bad.csv", header + "energy,tt,abc,pJ/bit,schematic\n")); },
                         "a figure that is not a number fails");
    check::count_refusal([] { read_row_figures(write_file("short.csv", header + "energy,tt\n")); },
                         "a short line fails");
    check::count_refusal([] { read_row_figures(write_file("headless.csv", "energy,tt,0.1,pJ/bit,schematic\n")); },
                         "a file without its header fails");
    const auto twice = read_row_figures(write_file("twice.csv", header + "energy,tt,0.1,,x\nenergy,tt,0.2,,x\n"));
    check::count_refusal([&] { wire_movements(twice, twice); }, "a row listed twice at one corner fails");
}
