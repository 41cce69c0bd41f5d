// ============================================================================
// line.hpp   coupled RLGC stripline in the differential (odd) mode
// ============================================================================
#pragma once

#include <array>
#include <complex>
#include <vector>

namespace miyori {

using Complex = std::complex<double>;
constexpr double pi = 3.14159265358979323846;

// Djordjevic-Sarkar permittivity, normalised to a real part of 1 at the
// reference frequency, so that the line's nominal C holds there
class Dielectric {
public:
    Dielectric() = default;
    Dielectric(double loss_tangent, double reference_hz, double low_hz, double high_hz);

    Complex relative_permittivity(double f) const;
    double loss_tangent(double f) const;
    double low_hz() const { return low_hz_; }
    double high_hz() const { return high_hz_; }

private:
    Complex raw(double f) const;

    double slope_ = 0;
    double scale_ = 1;
    double low_hz_ = 1e6;
    double high_hz_ = 1e12;
};

// Totals for the whole length of one uniform coupled segment
struct CoupledLine {
    double delay = 0;             // s, lossless flight delay
    double odd_impedance = 50;    // ohm
    double even_impedance = 60;   // ohm
    double dc_resistance = 0;     // ohm per leg
    double skin_coefficient = 0;  // ohm per sqrt(Hz) per leg
    Dielectric dielectric;
    bool lossy = true;

    double odd_inductance() const { return delay * odd_impedance; }
    double even_inductance() const { return delay * even_impedance; }
    double odd_capacitance() const { return delay / odd_impedance; }
    double even_capacitance() const { return delay / even_impedance; }
    double self_inductance() const { return 0.5 * (odd_inductance() + even_inductance()); }
    double coupling_factor() const;
    double ground_capacitance() const { return even_capacitance(); }
    double mutual_capacitance() const { return 0.5 * (odd_capacitance() - even_capacitance()); }

    Complex skin_impedance(double f) const;
    Complex series_impedance(double f) const;  // odd mode
    Complex shunt_admittance(double f) const;  // odd mode
    Complex propagation_constant(double f) const;
    Complex characteristic_impedance(double f) const;
};

using Abcd = std::array<Complex, 4>;  // A B C D

Abcd operator*(const Abcd& left, const Abcd& right);
Abcd line_abcd(const CoupledLine& line, double f);
Abcd series_abcd(Complex impedance);

Complex s21_from_abcd(const Abcd& matrix, double reference_impedance);
double magnitude_db(Complex value);

}  // namespace miyori
