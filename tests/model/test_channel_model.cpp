// ============================================================================
// test_channel_model.cpp   line equations, fits and the project channel
// ============================================================================
#include <cmath>

#include "channel.hpp"
#include "check.hpp"
#include "fit.hpp"
#include "line.hpp"
#include "spectrum.hpp"

using namespace miyori;

namespace {

CoupledLine lossless_line(double delay, double impedance)
{
    CoupledLine line;
    line.delay = delay;
    line.odd_impedance = impedance;
    line.even_impedance = 1.3 * impedance;
    line.lossy = false;
    return line;
}

}  // namespace

// ----------------------------------------------------------------------------
// line equations
// ----------------------------------------------------------------------------

TEST_CASE(matched_lossless_line_is_a_pure_delay)
{
    const CoupledLine line = lossless_line(200e-12, 50);
    for (double f : {1e9, 7e9, 19e9}) {
        const Complex s21 = s21_from_abcd(line_abcd(line, f), 50);
        check::near(std::abs(s21), 1.0, 1e-9, "magnitude");
        const Complex expected = std::polar(1.0, -2 * pi * f * 200e-12);
        check::near(std::abs(s21 - expected), 0.0, 1e-9, "phase against the delay");
    }
}

TEST_CASE(characteristic_impedance_is_root_of_l_over_c)
{
    const CoupledLine line = lossless_line(300e-12, 42);
    check::near(std::abs(line.characteristic_impedance(5e9)), 42, 1e-9, "odd impedance");
    check::near(line.propagation_constant(5e9).imag(), 2 * pi * 5e9 * 300e-12, 1e-9, "phase constant");
    check::near(line.ground_capacitance() + 2 * line.mutual_capacitance(), line.odd_capacitance(), 1e-24,
                "odd capacitance from ground and mutual parts");
}

TEST_CASE(series_resistor_two_port)
{
    const Complex s21 = s21_from_abcd(series_abcd(30.0), 50);
    check::near(s21.real(), 100.0 / 130.0, 1e-12, "S21 of a series 30 ohm");
}

TEST_CASE(mismatched_line_reflects_at_quarter_wave)
{
    // a quarter wave of 100 ohm in 50 ohm gives |S21| = 2 Z Z0 / (Z^2 + Z0^2)
    const CoupledLine line = lossless_line(25e-12, 100);
    const Complex s21 = s21_from_abcd(line_abcd(line, 10e9), 50);
    check::near(std::abs(s21), 2 * 100 * 50 / (100.0 * 100 + 50 * 50), 1e-9, "quarter-wave transformer");
}

TEST_CASE(low_loss_attenuation_matches_r_over_2z_plus_gz_over_2)
{
    CoupledLine line = lossless_line(500e-12, 50);
    line.even_impedance = 62;
    line.lossy = true;
    line.dc_resistance = 0;
    line.skin_coefficient = 2e-4;
    line.dielectric = Dielectric(0.01, 10e9, 1e6, 1e12);
    const double f = 10e9;
    const double resistance = line.series_impedance(f).real();
    const double conductance = line.shunt_admittance(f).real();
    const double expected = resistance / (2 * 50) + conductance * 50 / 2;
    check::near(line.propagation_constant(f).real(), expected, 0.02 * expected, "attenuation in Np");
}

TEST_CASE(dielectric_tangent_is_flat_over_the_band)
{
    const Dielectric dielectric(0.02, 10e9, 1e6, 1e12);
    check::near(dielectric.loss_tangent(10e9), 0.02, 1e-6, "tangent at the reference");
    check::near(dielectric.relative_permittivity(10e9).real(), 1.0, 1e-9, "normalised at the reference");
    for (double f : {100e6, 1e9, 40e9})
        check::near(dielectric.loss_tangent(f), 0.02, 0.002, "tangent at another frequency");
}

// ----------------------------------------------------------------------------
// project channel
// ----------------------------------------------------------------------------

TEST_CASE(channel_loss_is_14_db_at_10_ghz)
{
    const Channel channel = project_channel();
    check::near(-magnitude_db(channel.sdd21(10e9)), 14.0, 0.2, "loss at 10 GHz");
    check::expect(channel.flight_delay() >= 0.4e-9 && channel.flight_delay() <= 0.8e-9, "flight delay 0.4 to 0.8 ns");
    double previous = 0;
    for (double f = 100e6; f <= 40e9; f += 100e6) {
        const double loss = -magnitude_db(channel.sdd21(f));
        check::expect(loss > previous - 0.05, "loss falls with frequency near " + std::to_string(f));
        previous = loss;
    }
}

TEST_CASE(coupling_capacitor_corner_is_far_below_10_mhz)
{
    const Channel channel = project_channel();
    const double corner = 1 / (2 * pi * 100.0 * channel.coupling_capacitance);
    check::expect(corner < 1e6, "corner below 1 MHz");
    check::expect(std::abs(channel.sdd21(1e3)) < 0.1, "blocks DC");
}

TEST_CASE(skin_and_dielectric_fits_hold_in_the_signal_band)
{
    const Channel channel = project_channel();
    const LadderFit fit = fit_ladder(channel.line);
    check::expect(fit.skin.size() >= 3 && fit.debye.size() >= 3, "a few branches each");
    for (double f = 300e6; f <= 40e9; f *= 1.1) {
        const Complex wanted = channel.line.skin_impedance(f);
        const double error = std::abs(fit.skin_impedance(f) - wanted) / std::abs(wanted);
        check::expect(error < 0.03, "skin fit within 3 % at " + std::to_string(f));
        const double tangent = -fit.relative_permittivity(f).imag();
        check::near(tangent, channel.line.dielectric.relative_permittivity(f).imag() * -1, 0.002,
                    "dielectric loss term at " + std::to_string(f));
    }
}

TEST_CASE(lumped_ladder_follows_the_exact_line_to_20_ghz)
{
    const Channel channel = project_channel();
    const Ladder ladder = build_ladder(channel, 2.5e-12, 4, 3e-12);
    for (double f = 100e6; f <= 20e9; f += 100e6)
        check::near(magnitude_db(ladder.sdd21(f)), magnitude_db(channel.sdd21(f)), 0.3,
                    "ladder against line at " + std::to_string(f));
}

// ----------------------------------------------------------------------------
// least squares
// ----------------------------------------------------------------------------

TEST_CASE(least_squares_recovers_known_weights)
{
    std::vector<std::vector<double>> rows;
    std::vector<double> target;
    for (int i = 0; i < 20; ++i) {
        const double x = i * 0.1;
        rows.push_back({1.0, x, x * x});
        target.push_back(2.0 - 3.0 * x + 0.5 * x * x);
    }
    const std::vector<double> free = fit_non_negative(rows, target, {true, true, true});
    check::near(free[0], 2.0, 1e-9, "constant");
    check::near(free[1], -3.0, 1e-9, "slope");
    check::near(free[2], 0.5, 1e-9, "curvature");

    // with the slope held non-negative it must leave the fit
    const std::vector<double> held = fit_non_negative(rows, target, {true, false, true});
    check::near(held[1], 0.0, 0.0, "negative weight dropped");
}

// ----------------------------------------------------------------------------
// inverse transform
// ----------------------------------------------------------------------------

TEST_CASE(pulse_response_of_a_pure_delay_is_the_pulse)
{
    // S21 = exp(-j w 300 ps) on 10 MHz steps to 200 GHz
    S21Table table;
    for (int k = 1; k <= 20000; ++k) {
        const double f = k * 10e6;
        table.frequency.push_back(f);
        table.magnitude_db.push_back(0);
        table.phase.push_back(-2 * pi * f * 300e-12);
    }
    const Trapezoid pulse{0.8, 50e-12, 20e-12, 135e-12};
    const std::vector<double> times{435e-12, 425e-12, 410e-12, 395e-12, 300e-12};
    const std::vector<double> response = pulse_response(table, pulse, times);
    check::near(response[0], 0.4, 0.004, "top of the delayed pulse");
    check::near(response[1], 0.4, 0.004, "still on top");
    check::near(response[2], 0.2, 0.004, "50 % point half a width early");
    check::near(response[3], 0.0, 0.004, "before the ramp");
    check::near(response[4], 0.0, 0.004, "before the pulse");
}

TEST_CASE(s21_table_refuses_uneven_or_garbled_rows)
{
    std::string uneven = "# f db ph\n";
    for (int k = 1; k <= 20; ++k)
        uneven += std::to_string(k * 10e6 + (k == 7 ? 1e6 : 0)) + " -1 0\n";
    bool refused = false;
    try {
        parse_s21(uneven, "uneven");
    } catch (const std::exception&) {
        refused = true;
    }
    check::expect(refused, "uneven grid refused");
    refused = false;
    try {
        parse_s21("1e7 -1 x\n", "garbled");
    } catch (const std::exception&) {
        refused = true;
    }
    check::expect(refused, "garbled row refused");
    refused = false;
    try {
        read_s21(check::root() + "/tests/cases/model/s21_garbled.txt");
    } catch (const std::exception&) {
        refused = true;
    }
    check::expect(refused, "garbled file refused");
}
