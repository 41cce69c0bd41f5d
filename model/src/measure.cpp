// ============================================================================
// measure.cpp   bit streams, eye, pulse and energy measurements
// ============================================================================
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <ostream>
#include <sstream>

#include "cli.hpp"

namespace miyori {

// ----------------------------------------------------------------------------
// bit files
// ----------------------------------------------------------------------------

SentBits read_sent_bits(const std::string& path) { return parse_sent_bits(read_text(path), path); }

SentBits parse_sent_bits(const std::string& text, const std::string& origin)
{
    SentBits sent;
    std::istringstream in(text);
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        std::istringstream row(line);
        std::string index, value, centre, extra;
        if (!(row >> index >> value >> centre) || (row >> extra))
            throw Failure(origin + ": line " + std::to_string(line_number) + " is not 'index value centre_s'");
        const std::string where = origin + " line " + std::to_string(line_number);
        if (parse_integer(index, where) != long(sent.values.size()))
            throw Failure(where + ": index out of order");
        if (value != "0" && value != "1")
            throw Failure(where + ": bit value '" + value + "'");
        const double time = parse_number(centre, where);
        if (!sent.centres.empty() && time <= sent.centres.back())
            throw Failure(where + ": bit times do not increase");
        sent.values.push_back(value == "1");
        sent.centres.push_back(time);
    }
    if (sent.values.empty())
        throw Failure(origin + ": no bits");
    return sent;
}

std::vector<int> read_received(const std::string& path) { return parse_received(read_text(path), path); }

std::vector<int> parse_received(const std::string& text, const std::string& origin)
{
    std::vector<int> bits;
    bool comment = false;
    for (char c : text) {
        if (c == '\n') {
            comment = false;
            continue;
        }
        if (comment || c == ' ' || c == '\t' || c == '\r')
            continue;
        if (c == '#') {
            comment = true;
            continue;
        }
        if (c != '0' && c != '1')
            throw Failure(origin + ": character '" + std::string(1, c) + "' in a bit stream");
        bits.push_back(c == '1');
    }
    if (bits.empty())
        throw Failure(origin + ": no bits");
    return bits;
}

// ----------------------------------------------------------------------------
// words from the demux outputs
// ----------------------------------------------------------------------------

std::vector<int> sample_words(const WaveTable& table, double vdd, double from)
{
    if (!(vdd > 0))
        throw Failure("--vdd must be positive");
    const std::vector<double>& time = table.time();
    const std::vector<double>& clock = table.column("clk_word");
    std::vector<const std::vector<double>*> data;
    for (int k = 0; k < 16; ++k)
        data.push_back(&table.column("data" + std::to_string(k)));

    const double threshold = 0.5 * vdd;
    std::vector<int> bits;
    for (double crossing : crossings(time, clock, threshold, true)) {
        if (crossing < from)
            continue;
        for (const auto* column : data)
            bits.push_back(value_at(time, *column, crossing) > threshold);
    }
    if (bits.empty())
        throw Failure("no rising clk_word crossing after the start time");
    return bits;
}

// ----------------------------------------------------------------------------
// PRBS comparison
// ----------------------------------------------------------------------------

Comparison compare_streams(const std::vector<int>& sent, const std::vector<int>& received, int count,
                           int window)
{
    const int sent_size = int(sent.size()), received_size = int(received.size());
    if (count < 1 || window < 1)
        throw Failure("count and window must be positive");
    if (sent_size < window + count)
        throw Failure("sent list holds " + std::to_string(sent_size) + " bits, " +
                      std::to_string(window + count) + " needed");

    // first received window found in the sent bits
    Comparison result;
    for (int i = 0; i + window <= received_size && !result.settled; ++i)
        for (int j = 0; j + window <= sent_size; ++j)
            if (std::equal(received.begin() + i, received.begin() + i + window, sent.begin() + j)) {
                result.settled = true;
                result.settle_index = i + window;
                break;
            }
    if (!result.settled)
        result.settle_index = 0;

    const int available = received_size - result.settle_index;
    if (available < count)
        throw Failure("received stream too short: " + std::to_string(available) + " bits after settling, " +
                      std::to_string(count) + " needed");

    // best alignment over every shift
    result.bits = count;
    result.errors = count + 1;
    for (int offset = 0; offset + count <= sent_size; ++offset) {
        int errors = 0;
        for (int m = 0; m < count && errors < result.errors; ++m)
            errors += received[result.settle_index + m] != sent[offset + m];
        if (errors < result.errors) {
            result.errors = errors;
            result.sent_offset = offset;
        }
    }
    return result;
}

// ----------------------------------------------------------------------------
// eye
// ----------------------------------------------------------------------------

OpenSpan longest_open_span(const std::vector<double>& openings, bool circular)
{
    const int size = int(openings.size());
    OpenSpan best;
    if (std::all_of(openings.begin(), openings.end(), [](double v) { return v > 0; }))
        return {0, size};
    // start each run just after a closed phase, so a run wraps once at most
    for (int start = 0; start < size; ++start) {
        const bool after_closed = circular ? !(openings[(start + size - 1) % size] > 0)
                                           : start == 0 || !(openings[start - 1] > 0);
        if (!(openings[start] > 0) || !after_closed)
            continue;
        int length = 0;
        while (length < size && openings[(start + length) % size] > 0 && (circular || start + length < size))
            ++length;
        if (length > best.length)
            best = {start, length};
    }
    return best;
}

namespace {

// eye opening in mV at one delay from the launch centres
double opening_at(const std::vector<double>& time, const std::vector<double>& signal, const SentBits& sent,
                  const std::vector<int>& bits, double delay, double h1_mv)
{
    double lowest_one = std::numeric_limits<double>::infinity();
    double highest_zero = -std::numeric_limits<double>::infinity();
    for (int n : bits) {
        const double corrected = 1e3 * value_at(time, signal, sent.centres[n] + delay) +
                                 (sent.values[n - 1] ? -h1_mv : h1_mv);
        if (sent.values[n])
            lowest_one = std::min(lowest_one, corrected);
        else
            highest_zero = std::max(highest_zero, corrected);
    }
    return lowest_one - highest_zero;
}

}  // namespace

Eye measure_eye(const std::vector<double>& time, const std::vector<double>& signal, const SentBits& sent,
                const EyeSettings& settings)
{
    const double ui = settings.unit_interval;
    const double start = time.front(), end = time.back();
    if (sent.values.size() < 3)
        throw Failure("too few sent bits for an eye");

    // latency by correlation, 1 ps grid
    const int steps = int((end - sent.centres[1]) / 1e-12);
    std::vector<double> correlation(std::size_t(std::max(steps + 1, 0)), -std::numeric_limits<double>::infinity());
    for (int i = 0; i <= steps; ++i) {
        const double delay = i * 1e-12;
        double sum = 0;
        int used = 0;
        for (std::size_t n = 1; n < sent.values.size(); ++n) {
            const double t = sent.centres[n] + delay;
            if (t < settings.from || t < start)
                continue;
            if (t > end)
                break;
            sum += (sent.values[n] ? 1.0 : -1.0) * value_at(time, signal, t);
            ++used;
        }
        if (used >= 16)
            correlation[i] = sum / used;
    }
    const auto strongest = std::max_element(correlation.begin(), correlation.end());
    if (strongest == correlation.end() || !std::isfinite(*strongest) || !(*strongest > 0))
        throw Failure("no positive correlation with the sent bits (fewer than 16 bits inside the waveform?)");

    // a periodic pattern correlates again one period later, so take the first strong peak
    std::size_t peak = 0;
    while (correlation[peak] < 0.8 * *strongest)
        ++peak;
    while (peak + 1 < correlation.size() && correlation[peak + 1] >= correlation[peak])
        ++peak;
    const double best_delay = peak * 1e-12;

    // bits inside the waveform over two UI
    const int phases = int(std::lround(ui / settings.step));
    std::vector<int> bits;
    for (std::size_t n = 1; n < sent.values.size(); ++n) {
        const double t = sent.centres[n] + best_delay - ui;
        if (t >= settings.from && t >= start && t + 2 * ui <= end)
            bits.push_back(int(n));
    }
    const auto ones = std::count_if(bits.begin(), bits.end(), [&](int n) { return sent.values[n] == 1; });
    if (ones == 0 || ones == long(bits.size()))
        throw Failure("the eye needs both ones and zeros after the start time");

    auto scan = [&](double first_delay, int count) {
        std::vector<double> openings;
        for (int p = 0; p < count; ++p)
            openings.push_back(opening_at(time, signal, sent, bits, first_delay + p * settings.step, settings.h1_mv));
        return openings;
    };

    // the correlation peak need not sit at the eye centre, so find the open region over two UI first
    const double wide_start = best_delay - ui;
    const std::vector<double> wide = scan(wide_start, 2 * phases);
    const OpenSpan region = longest_open_span(wide, false);
    const double region_centre =
        region.length > 0 ? wide_start + (region.start + 0.5 * (region.length - 1)) * settings.step
                          : wide_start + (std::max_element(wide.begin(), wide.end()) - wide.begin()) * settings.step;

    Eye eye;
    eye.samples = int(bits.size());
    const double first_delay = region_centre - 0.5 * ui;
    eye.openings = scan(first_delay, phases);
    for (int p = 0; p < phases; ++p)
        eye.delays.push_back(first_delay + p * settings.step);
    eye.height_mv = *std::max_element(eye.openings.begin(), eye.openings.end());

    const OpenSpan span = longest_open_span(eye.openings);
    eye.width_ui = span.length * settings.step / ui;
    double centre_delay;
    if (span.length > 0) {
        const double middle = span.start + 0.5 * (span.length - 1);
        centre_delay = first_delay + middle * settings.step;
        if (middle >= phases)
            centre_delay -= ui;
    } else {
        centre_delay = region_centre;
    }
    eye.centre_delay_s = centre_delay;
    eye.centre_s = sent.centres[bits.front()] + centre_delay;
    eye.latency_bits = int(std::lround(centre_delay / ui));
    return eye;
}

void write_eye_dump(std::ostream& out, const std::vector<double>& time, const std::vector<double>& signal,
                    const SentBits& sent, const EyeSettings& settings, const Eye& eye)
{
    const double ui = settings.unit_interval;
    out << "# eye traces: time from the eye centre (ps), value with h1 applied (mV)\n";
    for (std::size_t n = 1; n < sent.values.size(); ++n) {
        const double centre = sent.centres[n] + eye.centre_delay_s;
        if (centre - ui < std::max(time.front(), settings.from) || centre + ui > time.back())
            continue;
        const double shift = sent.values[n - 1] ? -settings.h1_mv : settings.h1_mv;
        for (int i = -100; i <= 100; ++i) {
            const double offset = i * ui / 100;
            out << offset * 1e12 << " " << 1e3 * value_at(time, signal, centre + offset) + shift << "\n";
        }
        out << "\n";
    }
    out << "\n# opening against sampling delay: delay from the eye centre (ps), opening (mV)\n";
    for (std::size_t p = 0; p < eye.delays.size(); ++p)
        out << (eye.delays[p] - eye.centre_delay_s) * 1e12 << " " << eye.openings[p] << "\n";
}

// ----------------------------------------------------------------------------
// pulse response
// ----------------------------------------------------------------------------

Pulse measure_pulse(const std::vector<double>& time, const std::vector<double>& signal, double t0,
                    double unit_interval)
{
    if (t0 <= time.front() || t0 >= time.back())
        throw Failure("--t0 must lie inside the waveform");
    // baseline over the last ten UI before t0, clear of the start-up at time zero
    const double baseline = trapezoid_mean(time, signal, std::max(time.front(), t0 - 10 * unit_interval), t0);

    // peak on a 0.1 ps grid
    double peak = -std::numeric_limits<double>::infinity(), trough = -peak, peak_time = t0;
    const int steps = int((time.back() - t0) / 0.1e-12);
    for (int i = 0; i <= steps; ++i) {
        const double t = t0 + i * 0.1e-12;
        const double v = value_at(time, signal, t) - baseline;
        if (v > peak) {
            peak = v;
            peak_time = t;
        }
        trough = std::min(trough, v);
    }
    if (-trough > peak)
        throw Failure("the pulse response is negative; legs swapped?");
    if (!(peak > 0))
        throw Failure("no pulse after --t0");

    Pulse pulse;
    pulse.baseline_mv = 1e3 * baseline;
    pulse.h0_mv = 1e3 * peak;
    pulse.peak_s = peak_time;
    pulse.h1_mv = 1e3 * (value_at(time, signal, peak_time + unit_interval) - baseline);
    pulse.h2_mv = 1e3 * (value_at(time, signal, peak_time + 2 * unit_interval) - baseline);
    pulse.h_minus1_mv = 1e3 * (value_at(time, signal, peak_time - unit_interval) - baseline);
    return pulse;
}

// ----------------------------------------------------------------------------
// energy
// ----------------------------------------------------------------------------

double trapezoid_mean(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    if (!(to > from))
        throw Failure("the averaging window is empty");
    if (from < time.front() || to > time.back())
        throw Failure("the averaging window leaves the waveform");
    double area = 0;
    double previous_time = from, previous_value = value_at(time, value, from);
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] <= from)
            continue;
        const double t = std::min(time[i], to);
        const double v = time[i] <= to ? value[i] : value_at(time, value, to);
        area += 0.5 * (previous_value + v) * (t - previous_time);
        previous_time = t;
        previous_value = v;
        if (time[i] >= to)
            break;
    }
    if (previous_time < to)
        area += previous_value * (to - previous_time);
    return area / (to - from);
}

double energy_per_bit(double supply_current, double reference_current, double vdd, double bitrate)
{
    return (supply_current + reference_current) * vdd / bitrate;
}

unsigned gray_code(unsigned binary) { return binary ^ (binary >> 1); }

}  // namespace miyori
