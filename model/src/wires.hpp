// ============================================================================
// wires.hpp   row figures at single and double wire load
// ============================================================================
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace miyori {

// one row of signoff's spec/values.csv
struct RowFigure {
    std::string row;
    std::string corner;
    double value = 0;
    std::string unit;
};

std::vector<RowFigure> read_row_figures(const std::string& path);

struct WireMovement {
    std::string row;
    std::string corner;
    std::string unit;
    bool has_single = false;
    bool has_double = false;
    double single_value = 0;
    double double_value = 0;
};

// rows in the order of the single run, then rows that only the double run has
std::vector<WireMovement> wire_movements(const std::vector<RowFigure>& single_load,
                                         const std::vector<RowFigure>& double_load);

// reStructuredText table; returns the count of rows without both figures
int write_wire_table(std::ostream& out, const std::vector<WireMovement>& movements);

}  // namespace miyori
