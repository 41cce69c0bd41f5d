// ============================================================================
// spectrum.cpp   inverse DFT of S21 times a pulse spectrum
// ============================================================================
#include "spectrum.hpp"

#include <cmath>
#include <complex>
#include <fstream>
#include <sstream>

#include "cli.hpp"

namespace miyori {

namespace {

constexpr double pi = 3.14159265358979323846;

double sinc(double x) { return std::fabs(x) < 1e-12 ? 1.0 : std::sin(pi * x) / (pi * x); }

}  // namespace

S21Table read_s21(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_s21(text.str(), path);
}

S21Table parse_s21(const std::string& text, const std::string& origin)
{
    S21Table table;
    std::istringstream in(text);
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        std::istringstream row(line);
        std::string f, magnitude, phase, extra;
        if (!(row >> f >> magnitude >> phase) || (row >> extra))
            throw Failure(origin + ": line " + std::to_string(line_number) + " is not 'f_hz sdd21_db phase_rad'");
        const std::string where = origin + " line " + std::to_string(line_number);
        table.frequency.push_back(parse_number(f, where));
        table.magnitude_db.push_back(parse_number(magnitude, where));
        table.phase.push_back(parse_number(phase, where));
    }
    if (table.frequency.size() < 16)
        throw Failure(origin + ": fewer than 16 frequencies");
    const double step = table.frequency.front();
    for (std::size_t k = 0; k < table.frequency.size(); ++k)
        if (std::fabs(table.frequency[k] - (k + 1) * step) > 1e-6 * step)
            throw Failure(origin + ": frequencies are not k times the first one");
    return table;
}

std::vector<double> pulse_response(const S21Table& table, const Trapezoid& pulse, const std::vector<double>& times)
{
    const double step = table.frequency.front();
    std::vector<std::complex<double>> product;
    for (std::size_t k = 0; k < table.frequency.size(); ++k) {
        const double f = table.frequency[k];
        const std::complex<double> s21 = std::polar(std::pow(10.0, table.magnitude_db[k] / 20), table.phase[k]);
        const std::complex<double> spectrum =
            pulse.amplitude * pulse.width * sinc(f * pulse.width) * sinc(f * pulse.ramp) *
            std::polar(1.0, -2 * pi * f * pulse.centre);
        product.push_back(0.5 * s21 * spectrum);  // half the source reaches a matched load
    }
    const double dc = 0.5 * std::pow(10.0, table.magnitude_db.front() / 20) * pulse.amplitude * pulse.width;

    std::vector<double> response;
    for (double t : times) {
        double sum = dc;
        for (std::size_t k = 0; k < product.size(); ++k) {
            const double angle = 2 * pi * table.frequency[k] * t;
            sum += 2 * (product[k].real() * std::cos(angle) - product[k].imag() * std::sin(angle));
        }
        response.push_back(sum * step);
    }
    return response;
}

}  // namespace miyori
