// ============================================================================
// measure.hpp   bit streams, eye, pulse and energy measurements
// ============================================================================
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "wave.hpp"

namespace miyori {

constexpr double unit_interval = 50e-12;

// ----------------------------------------------------------------------------
// bit streams
// ----------------------------------------------------------------------------

struct SentBits {
    std::vector<int> values;      // 0 or 1
    std::vector<double> centres;  // s, launch time of each bit's centre
};

SentBits read_sent_bits(const std::string& path);
SentBits parse_sent_bits(const std::string& text, const std::string& origin);
std::vector<int> read_received(const std::string& path);
std::vector<int> parse_received(const std::string& text, const std::string& origin);

std::vector<int> sample_words(const WaveTable& table, double vdd, double from);

struct Comparison {
    bool settled = false;     // a window of the sent stream was found
    int settle_index = 0;     // first received bit compared
    int sent_offset = 0;      // sent bit matching it at the best alignment
    int bits = 0;
    int errors = 0;
};

Comparison compare_streams(const std::vector<int>& sent, const std::vector<int>& received, int count,
                           int window);

// ----------------------------------------------------------------------------
// eye
// ----------------------------------------------------------------------------

struct OpenSpan {
    int start = 0;   // first open phase index
    int length = 0;  // phases, circular
};

OpenSpan longest_open_span(const std::vector<double>& openings, bool circular = true);

struct Eye {
    double height_mv = 0;
    double width_ui = 0;
    double centre_s = 0;       // absolute time of the first sample at the centre phase
    double centre_delay_s = 0; // from launch centre to sampling time
    int latency_bits = 0;
    int samples = 0;           // bits in the eye
    std::vector<double> delays;    // s, scanned delays
    std::vector<double> openings;  // mV
};

struct EyeSettings {
    double h1_mv = 0;
    double from = 0;
    double step = 0.5e-12;
    double unit_interval = miyori::unit_interval;
};

Eye measure_eye(const std::vector<double>& time, const std::vector<double>& signal, const SentBits& sent,
                const EyeSettings& settings);
void write_eye_dump(std::ostream& out, const std::vector<double>& time, const std::vector<double>& signal,
                    const SentBits& sent, const EyeSettings& settings, const Eye& eye);

// ----------------------------------------------------------------------------
// pulse and energy
// ----------------------------------------------------------------------------

struct Pulse {
    double baseline_mv = 0;
    double h0_mv = 0;
    double h1_mv = 0;
    double h_minus1_mv = 0;
    double h2_mv = 0;
    double peak_s = 0;
};

Pulse measure_pulse(const std::vector<double>& time, const std::vector<double>& signal, double t0,
                    double unit_interval = miyori::unit_interval);

double trapezoid_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to);
double energy_per_bit(double supply_current, double reference_current, double vdd, double bitrate);

unsigned gray_code(unsigned binary);

}  // namespace miyori
