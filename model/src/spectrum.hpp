// ============================================================================
// spectrum.hpp   time response from a tabulated S21
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace miyori {

// f_hz, sdd21_db, phase_rad on a uniform grid f = k * step, k = 1, 2, ...
struct S21Table {
    std::vector<double> frequency;
    std::vector<double> magnitude_db;
    std::vector<double> phase;
};

S21Table read_s21(const std::string& path);
S21Table parse_s21(const std::string& text, const std::string& origin);

struct Trapezoid {
    double amplitude;  // V, open-circuit source step behind the reference impedance
    double width;      // s, between the 50 % points
    double ramp;       // s, 0 to 100 %
    double centre;     // s
};

// far-end voltage by a direct inverse DFT; the DC bin takes the lowest
// tabulated magnitude because the band below the first point is treated as flat
std::vector<double> pulse_response(const S21Table& table, const Trapezoid& pulse, const std::vector<double>& times);

}  // namespace miyori
