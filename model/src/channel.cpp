// ============================================================================
// channel.cpp   channel S21, ladder fit and netlist
// ============================================================================
#include "channel.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <ostream>

#include "cli.hpp"
#include "fit.hpp"

namespace miyori {

namespace {

// ----------------------------------------------------------------------------
// channel constants
// ----------------------------------------------------------------------------

constexpr double target_loss_db       = 14.0;
constexpr double target_hz            = 10e9;

// stripline and connector
constexpr double line_delay           = 500e-12;
constexpr double line_odd_impedance   = 50.0;
constexpr double line_even_impedance  = 62.0;
constexpr double line_dc_resistance   = 2.0;
constexpr double line_loss_tangent    = 0.02;
constexpr double connector_delay      = 30e-12;
constexpr double connector_odd        = 58.0;
constexpr double connector_even       = 72.0;
constexpr double coupling_capacitor   = 100e-9;

// branch fits
constexpr double fit_low_hz           = 10e6;
constexpr double fit_high_hz          = 40e9;
constexpr int    fit_points           = 300;
constexpr int    skin_branches        = 8;
constexpr double skin_first_corner    = 10e6;
constexpr double skin_last_corner     = 100e9;
constexpr int    debye_branches       = 7;
constexpr double debye_first_corner   = 100e6;
constexpr double debye_last_corner    = 100e9;
constexpr double loss_weight          = 5.0;
constexpr double quality_low_hz       = 300e6;

// ladder
// The loss networks sit every fourth cell because one in every cell made a
// 15 ns transient six times slower; 10 ps spacing keeps their periodic load
// far above 20 GHz.
constexpr double line_cell_delay      = 2.5e-12;
constexpr int    cells_per_loss       = 4;
constexpr double connector_cell_delay = 3e-12;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string fixed(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", value);
    return text;
}

Abcd shunt_abcd(Complex admittance) { return {1.0, 0.0, admittance, 1.0}; }

Abcd power(Abcd cell, int count)
{
    Abcd result{1.0, 0.0, 0.0, 1.0};
    for (int i = 0; i < count; ++i)
        result = result * cell;
    return result;
}

}  // namespace

// ----------------------------------------------------------------------------
// exact channel
// ----------------------------------------------------------------------------

Abcd Channel::abcd(double f) const
{
    const Complex j(0, 1);
    const Complex capacitor = 1.0 / (j * 2.0 * pi * f * coupling_capacitance);
    return line_abcd(line, f) * line_abcd(connector, f) * series_abcd(capacitor);
}

Complex Channel::sdd21(double f) const { return s21_from_abcd(abcd(f), reference_impedance); }

Channel project_channel()
{
    Channel channel;
    channel.line.delay = line_delay;
    channel.line.odd_impedance = line_odd_impedance;
    channel.line.even_impedance = line_even_impedance;
    channel.line.dc_resistance = line_dc_resistance;
    channel.line.dielectric = Dielectric(line_loss_tangent, target_hz, 1e6, 1e12);

    channel.connector.delay = connector_delay;
    channel.connector.odd_impedance = connector_odd;
    channel.connector.even_impedance = connector_even;
    channel.connector.lossy = false;

    channel.coupling_capacitance = coupling_capacitor;

    // skin coefficient by bisection
    double lower = 0, upper = 1e-2;
    for (int i = 0; i < 100; ++i) {
        channel.line.skin_coefficient = 0.5 * (lower + upper);
        const double loss_db = -magnitude_db(channel.sdd21(target_hz));
        (loss_db < target_loss_db ? lower : upper) = channel.line.skin_coefficient;
    }
    return channel;
}

// ----------------------------------------------------------------------------
// ladder fit
// ----------------------------------------------------------------------------

Complex LadderFit::skin_impedance(double f) const
{
    const Complex j(0, 1);
    Complex sum = j * 2.0 * pi * f * extra_inductance;
    for (const SkinBranch& branch : skin) {
        const Complex inductive = j * 2.0 * pi * f * branch.inductance;
        sum += branch.resistance * inductive / (branch.resistance + inductive);
    }
    return sum;
}

Complex LadderFit::relative_permittivity(double f) const
{
    const Complex j(0, 1);
    Complex sum = capacitance_fraction;
    for (const DebyeBranch& branch : debye)
        sum += branch.fraction / (1.0 + j * f / branch.corner_hz);
    return sum;
}

LadderFit fit_ladder(const CoupledLine& line)
{
    const Complex j(0, 1);
    const std::vector<double> frequencies = log_spaced(fit_low_hz, fit_high_hz, fit_points);
    LadderFit fit;

    // skin R-L branches, relative error
    const std::vector<double> skin_corners = log_spaced(skin_first_corner, skin_last_corner, skin_branches);
    {
        std::vector<std::vector<double>> rows;
        std::vector<double> target;
        for (double f : frequencies) {
            const Complex wanted = line.skin_impedance(f);
            const double weight = 1.0 / (line.dc_resistance + std::abs(wanted));
            std::vector<double> real_row, imag_row;
            for (double corner : skin_corners) {
                const Complex shape = (j * f / corner) / (1.0 + j * f / corner);
                real_row.push_back(weight * shape.real());
                imag_row.push_back(weight * shape.imag());
            }
            real_row.push_back(0.0);
            imag_row.push_back(weight * 2.0 * pi * f);
            rows.push_back(real_row);
            rows.push_back(imag_row);
            target.push_back(weight * wanted.real());
            target.push_back(weight * wanted.imag());
        }
        std::vector<bool> free_column(skin_corners.size(), false);
        free_column.push_back(true);
        const std::vector<double> x = fit_non_negative(rows, target, free_column);
        for (std::size_t k = 0; k < skin_corners.size(); ++k)
            if (x[k] > 0)
                fit.skin.push_back({x[k], x[k] / (2.0 * pi * skin_corners[k])});
        fit.extra_inductance = x.back();
    }

    // Debye branches against the permittivity
    const std::vector<double> debye_corners = log_spaced(debye_first_corner, debye_last_corner, debye_branches);
    {
        std::vector<std::vector<double>> rows;
        std::vector<double> target;
        for (double f : frequencies) {
            const Complex wanted = line.dielectric.relative_permittivity(f);
            std::vector<double> real_row{1.0}, imag_row{0.0};
            for (double corner : debye_corners) {
                const Complex shape = 1.0 / (1.0 + j * f / corner);
                real_row.push_back(shape.real());
                imag_row.push_back(shape.imag());
            }
            for (double& value : imag_row)
                value *= loss_weight;
            rows.push_back(real_row);
            rows.push_back(imag_row);
            target.push_back(wanted.real());
            target.push_back(loss_weight * wanted.imag());
        }
        std::vector<bool> free_column(debye_corners.size() + 1, false);
        const std::vector<double> x = fit_non_negative(rows, target, free_column);
        fit.capacitance_fraction = x[0];
        for (std::size_t k = 0; k < debye_corners.size(); ++k)
            if (x[k + 1] > 0)
                fit.debye.push_back({x[k + 1], debye_corners[k]});
    }

    // fit quality in the signal band
    for (double f : frequencies) {
        if (f < quality_low_hz)
            continue;
        const Complex wanted = line.skin_impedance(f);
        const double scale = line.dc_resistance + std::abs(wanted);
        fit.skin_error = std::max(fit.skin_error, std::abs(fit.skin_impedance(f) - wanted) / scale);
        const Complex permittivity = line.dielectric.relative_permittivity(f);
        const double loss_error = std::fabs(fit.relative_permittivity(f).imag() - permittivity.imag());
        fit.dielectric_error = std::max(fit.dielectric_error, loss_error / line.dielectric.loss_tangent(f));
    }
    return fit;
}

// ----------------------------------------------------------------------------
// ladder
// ----------------------------------------------------------------------------

Ladder build_ladder(const Channel& channel, double line_cell_delay, int cells_per_loss,
                    double connector_cell_delay)
{
    Ladder ladder;
    ladder.channel = channel;
    ladder.fit = fit_ladder(channel.line);
    ladder.cells_per_loss = cells_per_loss;
    const int networks = int(std::ceil(channel.line.delay / (line_cell_delay * cells_per_loss) - 1e-9));
    ladder.line_cells = networks * cells_per_loss;
    ladder.connector_cells = int(std::ceil(channel.connector.delay / connector_cell_delay - 1e-9));
    return ladder;
}

Complex Ladder::sdd21(double f) const
{
    const Complex j(0, 1);
    const double omega = 2.0 * pi * f;
    const CoupledLine& line = channel.line;
    const CoupledLine& connector = channel.connector;
    const double networks = loss_networks();

    // loss network, then its LC cells
    const Complex loss_series = (line.dc_resistance + fit.skin_impedance(f)) / networks;
    const Complex loss_shunt = j * omega * line.odd_capacitance() *
                               (fit.relative_permittivity(f) - fit.capacitance_fraction) / networks;
    const Complex cell_series = j * omega * line.odd_inductance() / double(line_cells);
    const Complex cell_shunt = j * omega * line.odd_capacitance() * fit.capacitance_fraction /
                               double(line_cells);
    const Complex connector_series = j * omega * connector.odd_inductance() / double(connector_cells);
    const Complex connector_shunt = j * omega * connector.odd_capacitance() / double(connector_cells);
    const Complex capacitor = 1.0 / (j * omega * channel.coupling_capacitance);

    const Abcd group = series_abcd(loss_series) * shunt_abcd(loss_shunt) *
                       power(series_abcd(cell_series) * shunt_abcd(cell_shunt), cells_per_loss);
    const Abcd total = power(group, loss_networks()) *
                       power(series_abcd(connector_series) * shunt_abcd(connector_shunt), connector_cells) *
                       series_abcd(capacitor);
    return s21_from_abcd(total, channel.reference_impedance);
}

void Ladder::write_netlist(std::ostream& out) const
{
    const CoupledLine& line = channel.line;
    const CoupledLine& connector = channel.connector;
    const double cells = line_cells;
    const double networks = loss_networks();

    out << "* ============================================================================\n"
        << "* channel.sp   coupled RLGC stripline ladder with connector step\n"
        << "* ============================================================================\n"
        << "* Generated by miyori channel. Loss at 10 GHz " << fixed(-magnitude_db(channel.sdd21(10e9)))
        << " dB for the exact line and " << fixed(-magnitude_db(sdd21(10e9)))
        << " dB for this ladder, flight delay " << fixed(channel.flight_delay() * 1e12) << " ps.\n\n";

    // lossless line cell
    const double self_inductance = (line.self_inductance() + fit.extra_inductance) / cells;
    const double mutual_inductance = 0.5 * (line.even_inductance() - line.odd_inductance()) / cells;
    const double ground = line.ground_capacitance() / cells;
    const double mutual = line.mutual_capacitance() / cells;
    out << "* line cell of " << number(line.delay / cells * 1e12) << " ps\n"
        << ".subckt channel_line_cell ap an bp bn\n"
        << "Lp ap bp " << number(self_inductance) << "\n"
        << "Ln an bn " << number(self_inductance) << "\n"
        << "K1 Lp Ln " << number(mutual_inductance / self_inductance) << "\n"
        << "Cgp bp 0 " << number(ground * fit.capacitance_fraction) << "\n"
        << "Cgn bn 0 " << number(ground * fit.capacitance_fraction) << "\n"
        << "Cm bp bn " << number(mutual * fit.capacitance_fraction) << "\n"
        << ".ends channel_line_cell\n\n";

    // loss network, every few cells
    out << "* skin and dielectric loss of " << cells_per_loss << " cells\n"
        << ".subckt channel_loss ap an bp bn\n";
    for (const char* leg : {"p", "n"}) {
        const std::string l = leg;
        out << "R" << l << " a" << l << " s" << l << "1 " << number(line.dc_resistance / networks) << "\n";
        for (std::size_t k = 0; k < fit.skin.size(); ++k) {
            const std::string from = "s" + l + std::to_string(k + 1);
            const std::string to = k + 1 == fit.skin.size() ? "b" + l : "s" + l + std::to_string(k + 2);
            out << "Rskin" << k << l << " " << from << " " << to << " "
                << number(fit.skin[k].resistance / networks) << "\n"
                << "Lskin" << k << l << " " << from << " " << to << " "
                << number(fit.skin[k].inductance / networks) << "\n";
        }
    }
    auto write_debye = [&](const std::string& name, const std::string& a, const std::string& b,
                           double capacitance) {
        for (std::size_t k = 0; k < fit.debye.size(); ++k) {
            const double branch = capacitance * fit.debye[k].fraction;
            const std::string middle = "d" + name + std::to_string(k);
            out << "Rd" << name << k << " " << a << " " << middle << " "
                << number(1.0 / (2.0 * pi * fit.debye[k].corner_hz * branch)) << "\n"
                << "Cd" << name << k << " " << middle << " " << b << " " << number(branch) << "\n";
        }
    };
    write_debye("gp", "bp", "0", line.ground_capacitance() / networks);
    write_debye("gn", "bn", "0", line.ground_capacitance() / networks);
    write_debye("m", "bp", "bn", line.mutual_capacitance() / networks);
    out << ".ends channel_loss\n\n";

    // connector cell
    const double connector_count = connector_cells;
    const double connector_self = connector.self_inductance() / connector_count;
    out << "* connector cell of " << number(connector.delay / connector_count * 1e12) << " ps\n"
        << ".subckt channel_connector_cell ap an bp bn\n"
        << "Lp ap bp " << number(connector_self) << "\n"
        << "Ln an bn " << number(connector_self) << "\n"
        << "K1 Lp Ln " << number(connector.coupling_factor()) << "\n"
        << "Cgp bp 0 " << number(connector.ground_capacitance() / connector_count) << "\n"
        << "Cgn bn 0 " << number(connector.ground_capacitance() / connector_count) << "\n"
        << "Cm bp bn " << number(connector.mutual_capacitance() / connector_count) << "\n"
        << ".ends channel_connector_cell\n\n";

    // channel
    out << ".subckt channel tp tn rp rn\n";
    std::string previous_p = "tp", previous_n = "tn";
    int node = 0;
    auto place = [&](const std::string& instance, const std::string& cell) {
        ++node;
        const std::string next_p = "x" + std::to_string(node) + "p", next_n = "x" + std::to_string(node) + "n";
        out << "X" << instance << " " << previous_p << " " << previous_n << " " << next_p << " " << next_n
            << " " << cell << "\n";
        previous_p = next_p;
        previous_n = next_n;
    };
    for (int i = 0; i < line_cells; ++i) {
        if (i % cells_per_loss == 0)
            place("loss" + std::to_string(i / cells_per_loss), "channel_loss");
        place("line" + std::to_string(i), "channel_line_cell");
    }
    for (int i = 0; i < connector_cells; ++i)
        place("connector" + std::to_string(i), "channel_connector_cell");
    out << "Cacp " << previous_p << " rp " << number(channel.coupling_capacitance) << "\n"
        << "Cacn " << previous_n << " rn " << number(channel.coupling_capacitance) << "\n"
        << ".ends channel\n";
}

// ----------------------------------------------------------------------------
// command
// ----------------------------------------------------------------------------

int run_channel(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"out"});
    const std::string folder = arguments.text("out");

    const Channel channel = project_channel();
    const Ladder ladder = build_ladder(channel, line_cell_delay, cells_per_loss, connector_cell_delay);

    std::ofstream s21(folder + "/s21.txt");
    if (!s21)
        throw Failure("cannot write " + folder + "/s21.txt");
    s21 << "# f_hz sdd21_db phase_rad\n";
    double unwrapped = 0, last_phase = 0;
    for (int i = 1; i <= 4000; ++i) {
        const double f = i * 10e6;
        const Complex value = channel.sdd21(f);
        double phase = std::arg(value);
        if (i > 1) {
            double step = phase - last_phase;
            step -= 2 * pi * std::round(step / (2 * pi));
            unwrapped += step;
        } else {
            unwrapped = phase;
        }
        last_phase = phase;
        char line[96];
        std::snprintf(line, sizeof line, "%.6e %.6f %.6f\n", f, magnitude_db(value), unwrapped);
        s21 << line;
    }
    if (!s21)
        throw Failure("write failed on " + folder + "/s21.txt");

    std::ofstream netlist(folder + "/channel.sp");
    if (!netlist)
        throw Failure("cannot write " + folder + "/channel.sp");
    ladder.write_netlist(netlist);
    if (!netlist)
        throw Failure("write failed on " + folder + "/channel.sp");

    // group delay, 1 to 10 GHz
    const double phase_low = std::arg(channel.sdd21(1e9));
    double phase_high = phase_low, previous = phase_low;
    for (int i = 1; i <= 900; ++i) {
        const double phase = std::arg(channel.sdd21(1e9 + i * 10e6));
        double step = phase - previous;
        step -= 2 * pi * std::round(step / (2 * pi));
        phase_high += step;
        previous = phase;
    }
    const double delay = -(phase_high - phase_low) / (2 * pi * 9e9);

    std::printf("loss_db_10ghz = %.3f\n", -magnitude_db(channel.sdd21(10e9)));
    std::printf("ladder_loss_db_10ghz = %.3f\n", -magnitude_db(ladder.sdd21(10e9)));
    std::printf("delay_ps = %.1f\n", delay * 1e12);
    std::printf("line_cells = %d\n", ladder.line_cells);
    std::printf("skin_branches = %zu\n", ladder.fit.skin.size());
    std::printf("debye_branches = %zu\n", ladder.fit.debye.size());
    std::printf("skin_fit_error_pct = %.2f\n", 100 * ladder.fit.skin_error);
    std::printf("dielectric_fit_error_pct = %.2f\n", 100 * ladder.fit.dielectric_error);
    return 0;
}

}  // namespace miyori
