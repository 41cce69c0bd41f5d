// ============================================================================
// wires.cpp   row figures at single and double wire load
// ============================================================================
#include "wires.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>
#include <sstream>
#include <string>

#include "cli.hpp"
#include "commands.hpp"

namespace miyori {

namespace {

std::vector<std::string> fields_of(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream in(line);
    while (std::getline(in, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.emplace_back();
    return fields;
}

std::string formatted(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4g", value);
    return text;
}

}  // namespace

std::vector<RowFigure> read_row_figures(const std::string& path)
{
    std::istringstream in(read_text(path));
    std::string line;
    if (!std::getline(in, line) || line.rfind("row,where,value,unit", 0) != 0)
        throw Failure(path + ": no header row,where,value,unit");
    std::vector<RowFigure> figures;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty())
            continue;
        const auto fields = fields_of(line);
        if (fields.size() < 4 || fields[0].empty() || fields[1].empty())
            throw Failure(path + ":" + std::to_string(number) + ": not a row of row,where,value,unit");
        figures.push_back({fields[0], fields[1], parse_number(fields[2], path + ":" + std::to_string(number)),
                           fields[3]});
    }
    if (figures.empty())
        throw Failure(path + ": no row figures");
    return figures;
}

std::vector<WireMovement> wire_movements(const std::vector<RowFigure>& single_load,
                                         const std::vector<RowFigure>& double_load)
{
    std::vector<WireMovement> movements;
    auto entry = [&](const RowFigure& figure) -> WireMovement& {
        for (auto& movement : movements)
            if (movement.row == figure.row && movement.corner == figure.corner)
                return movement;
        movements.push_back({figure.row, figure.corner, figure.unit});
        return movements.back();
    };
    for (const auto& figure : single_load) {
        WireMovement& movement = entry(figure);
        if (movement.has_single)
            throw Failure("row " + figure.row + " at " + figure.corner + " appears twice in the single run");
        movement.has_single = true;
        movement.single_value = figure.value;
    }
    for (const auto& figure : double_load) {
        WireMovement& movement = entry(figure);
        if (movement.has_double)
            throw Failure("row " + figure.row + " at " + figure.corner + " appears twice in the double run");
        movement.has_double = true;
        movement.double_value = figure.value;
    }
    return movements;
}

int write_wire_table(std::ostream& out, const std::vector<WireMovement>& movements)
{
    const std::vector<std::string> heading = {"row", "corner", "single", "double", "movement", "unit"};
    std::vector<std::vector<std::string>> cells;
    int incomplete = 0;
    for (const auto& movement : movements) {
        std::string change = "no value";
        if (movement.has_single && movement.has_double) {
            const double difference = movement.double_value - movement.single_value;
            change = formatted(difference);
            if (movement.single_value != 0)
                change += " (" + formatted(100 * difference / std::fabs(movement.single_value)) + " %)";
        } else {
            ++incomplete;
        }
        cells.push_back({movement.row, movement.corner,
                         movement.has_single ? formatted(movement.single_value) : "no value",
                         movement.has_double ? formatted(movement.double_value) : "no value", change,
                         movement.unit.empty() ? "-" : movement.unit});
    }

    std::vector<std::size_t> width(heading.size());
    for (std::size_t column = 0; column < heading.size(); ++column) {
        width[column] = heading[column].size();
        for (const auto& row : cells)
            width[column] = std::max(width[column], row[column].size());
    }
    auto rule = [&] {
        for (std::size_t column = 0; column < width.size(); ++column)
            out << (column ? " " : "") << std::string(width[column], '=');
        out << "\n";
    };
    auto line = [&](const std::vector<std::string>& row) {
        std::string text;
        for (std::size_t column = 0; column < width.size(); ++column) {
            if (column)
                text += " ";
            text += row[column] + std::string(width[column] - row[column].size(), ' ');
        }
        while (!text.empty() && text.back() == ' ')
            text.pop_back();
        out << text << "\n";
    };
    rule();
    line(heading);
    rule();
    for (const auto& row : cells)
        line(row);
    rule();
    return incomplete;
}

// --single CSV --double CSV: the table on stdout, exit 1 when a row lacks a figure
int run_wires(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"single", "double"});
    const auto movements =
        wire_movements(read_row_figures(arguments.text("single")), read_row_figures(arguments.text("double")));
    const int incomplete = write_wire_table(std::cout, movements);
    if (incomplete > 0)
        std::cerr << "miyori wires: " << incomplete << " row figures are missing from one of the runs\n";
    return incomplete > 0 ? 1 : 0;
}

}  // namespace miyori
