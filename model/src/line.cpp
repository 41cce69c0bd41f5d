// ============================================================================
// line.cpp   telegrapher equations of the coupled stripline
// ============================================================================
#include "line.hpp"

#include <cmath>

namespace miyori {

namespace {

Complex principal_root(Complex value)
{
    Complex root = std::sqrt(value);
    return root.real() < 0 ? -root : root;
}

}  // namespace

// ----------------------------------------------------------------------------
// dielectric
// ----------------------------------------------------------------------------

Dielectric::Dielectric(double loss_tangent, double reference_hz, double low_hz, double high_hz)
    : low_hz_(low_hz), high_hz_(high_hz)
{
    // slope of the log term by bisection
    double lower = 0, upper = 1;
    for (int i = 0; i < 200; ++i) {
        slope_ = 0.5 * (lower + upper);
        scale_ = 1;
        const Complex value = raw(reference_hz);
        const double tangent = -value.imag() / value.real();
        (tangent < loss_tangent ? lower : upper) = slope_;
    }
    scale_ = 1 / raw(reference_hz).real();
}

Complex Dielectric::raw(double f) const
{
    const Complex j(0, 1);
    return scale_ * (1.0 + slope_ * std::log((high_hz_ + j * f) / (low_hz_ + j * f)));
}

Complex Dielectric::relative_permittivity(double f) const { return raw(f); }

double Dielectric::loss_tangent(double f) const
{
    const Complex value = raw(f);
    return -value.imag() / value.real();
}

// ----------------------------------------------------------------------------
// line
// ----------------------------------------------------------------------------

double CoupledLine::coupling_factor() const
{
    return (even_impedance - odd_impedance) / (even_impedance + odd_impedance);
}

Complex CoupledLine::skin_impedance(double f) const
{
    return lossy ? skin_coefficient * std::sqrt(f) * Complex(1, 1) : Complex(0, 0);
}

Complex CoupledLine::series_impedance(double f) const
{
    const Complex j(0, 1);
    const double resistance = lossy ? dc_resistance : 0.0;
    return resistance + skin_impedance(f) + j * 2.0 * pi * f * odd_inductance();
}

Complex CoupledLine::shunt_admittance(double f) const
{
    const Complex j(0, 1);
    const Complex permittivity = lossy ? dielectric.relative_permittivity(f) : Complex(1, 0);
    return j * 2.0 * pi * f * odd_capacitance() * permittivity;
}

Complex CoupledLine::propagation_constant(double f) const
{
    return principal_root(series_impedance(f) * shunt_admittance(f));
}

Complex CoupledLine::characteristic_impedance(double f) const
{
    return principal_root(series_impedance(f) / shunt_admittance(f));
}

// ----------------------------------------------------------------------------
// two-port algebra
// ----------------------------------------------------------------------------

Abcd operator*(const Abcd& left, const Abcd& right)
{
    return {left[0] * right[0] + left[1] * right[2], left[0] * right[1] + left[1] * right[3],
            left[2] * right[0] + left[3] * right[2], left[2] * right[1] + left[3] * right[3]};
}

Abcd line_abcd(const CoupledLine& line, double f)
{
    const Complex gamma = line.propagation_constant(f);
    const Complex impedance = line.characteristic_impedance(f);
    return {std::cosh(gamma), impedance * std::sinh(gamma), std::sinh(gamma) / impedance,
            std::cosh(gamma)};
}

Abcd series_abcd(Complex impedance) { return {1.0, impedance, 0.0, 1.0}; }

Complex s21_from_abcd(const Abcd& m, double reference_impedance)
{
    const double z0 = reference_impedance;
    return 2.0 / (m[0] + m[1] / z0 + m[2] * z0 + m[3]);
}

double magnitude_db(Complex value) { return 20 * std::log10(std::abs(value)); }

}  // namespace miyori
