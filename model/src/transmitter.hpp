// ============================================================================
// transmitter.hpp   bench transmitter stimulus
// ============================================================================
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace miyori {

enum class Pattern { prbs7, pulse, clock };

Pattern parse_pattern(const std::string& name);

struct TransmitterSettings {
    int bits = 127;
    int leadin = 20;
    long seed = 1;
    Pattern pattern = Pattern::prbs7;
    double start = 0;                 // s, start of the idle lead-in
    bool jitter = true;

    double unit_interval = 50e-12;
    double edge_20_80 = 12e-12;
    double leg_amplitude = 0.4;       // V, half the source swing of one leg
    double common_mode = 0.35;        // V
    double series_resistance = 50;    // ohm per leg
    double pad_capacitance = 150e-15; // F per leg
    double random_jitter_ui = 0.01;   // rms
    double sinusoidal_jitter_ui = 0.05;  // peak to peak
    double sinusoidal_jitter_hz = 100e6;
};

struct Stimulus {
    std::vector<int> levels;           // +1, -1 or 0 (zero differential), one a bit
    std::vector<double> bit_centres;   // s, without jitter
    std::vector<double> nominal_edges; // s, 50 % crossing before each bit, without jitter
    std::vector<double> edges;         // s, the same with jitter
    unsigned prbs_state = 0;

    double first_bit_start() const;
};

Stimulus make_stimulus(const TransmitterSettings& settings);

// 0 % to 100 % ramp of a linear edge with the given 20 % to 80 % time
double full_ramp(double edge_20_80);

void write_subcircuit(std::ostream& out, const TransmitterSettings& settings, const Stimulus& stimulus);
void write_bits(std::ostream& out, const TransmitterSettings& settings, const Stimulus& stimulus);

int run_tx(const std::vector<std::string>& words);

}  // namespace miyori
