// ============================================================================
// link_eye.cpp   statistical eye and model eye on sent bits
// ============================================================================
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "commands.hpp"
#include "link.hpp"
#include "transmitter.hpp"

namespace miyori {

namespace {

constexpr double bin_mv = 0.01;
constexpr double target_ber = 1e-12;
constexpr double scan_step_ps = 0.5;

// probability of a decision error at one sampling time after launch
double error_rate(const LinkFit& fit, double t_ps, double h1_dfe_mv, double sigma_mv)
{
    const double ui = fit.ui_ps;
    const double main = fit.pulse_at(t_ps);
    const double h1_residual = fit.pulse_at(t_ps + ui) - h1_dfe_mv;

    // every cursor but h0 and h1, each +-c with equal weight
    std::vector<long> cursors;  // in bins
    const long first = long(std::ceil((fit.pulse_start_ps - t_ps) / ui));
    const long last = long(std::floor((fit.pulse_end_ps() - t_ps) / ui));
    long reach = 0;
    for (long m = first; m <= last; ++m) {
        if (m == 0 || m == 1)
            continue;
        const double cursor = fit.pulse_at(t_ps + double(m) * ui);
        const long shift = std::labs(std::lround(cursor / bin_mv));
        if (shift == 0)
            continue;
        cursors.push_back(shift);
        reach += shift;
    }

    const long half = reach + 1;
    std::vector<double> density(std::size_t(2 * half + 1), 0.0), next(density.size());
    density[std::size_t(half)] = 1.0;
    for (long shift : cursors) {
        std::fill(next.begin(), next.end(), 0.0);
        for (long i = 0; i < long(density.size()); ++i) {
            if (density[std::size_t(i)] == 0)
                continue;
            next[std::size_t(i - shift)] += 0.5 * density[std::size_t(i)];
            next[std::size_t(i + shift)] += 0.5 * density[std::size_t(i)];
        }
        density.swap(next);
    }

    // a one is lost when main + branch residual + ISI + noise <= 0, and zeros mirror it
    double rate = 0;
    for (int branch : {-1, 1}) {
        const double margin = main + branch * h1_residual;
        for (long i = 0; i < long(density.size()); ++i) {
            const double weight = density[std::size_t(i)];
            if (weight == 0)
                continue;
            const double level = margin + double(i - half) * bin_mv;
            const double lost = sigma_mv > 0 ? 0.5 * std::erfc(level / (sigma_mv * std::sqrt(2.0))) : (level <= 0 ? 1.0 : 0.0);
            rate += 0.5 * weight * lost;
        }
    }
    return rate;
}

}  // namespace

// ----------------------------------------------------------------------------
// statistical eye
// ----------------------------------------------------------------------------

StatisticalEye statistical_eye(const LinkFit& fit, const TransmitJitter& jitter)
{
    const double ui = fit.ui_ps;
    StatisticalEye eye;
    eye.noise_mv_rms = fit.total_noise_mv_rms();

    // h1 as the DFE removes it, one UI after the peak
    const double peak = fit.peak_ps();
    const double h1_dfe = fit.pulse_at(peak + ui);

    // open sampling times over two UI round the peak
    const int points = int(std::lround(2 * ui / scan_step_ps)) + 1;
    const double first = peak - ui;
    std::vector<double> open(static_cast<std::size_t>(points));
    for (int i = 0; i < points; ++i)
        open[std::size_t(i)] = error_rate(fit, first + i * scan_step_ps, h1_dfe, eye.noise_mv_rms) <= target_ber ? 1.0 : 0.0;
    const OpenSpan span = longest_open_span(open, false);
    const int one_ui = int(std::lround(ui / scan_step_ps));
    eye.eye_width_isi_ui = std::min(span.length, one_ui) * scan_step_ps / ui;
    eye.centre_ps = span.length > 0 ? first + (span.start + 0.5 * (span.length - 1)) * scan_step_ps : peak;

    // transmit jitter as dual-Dirac
    if (jitter.enabled) {
        eye.rj_ui_rms = jitter.random_ui_rms;
        eye.sj_ui_pp = jitter.sinusoidal_ui_pp;
    }
    eye.rj_ui = 2 * q_1e12 * eye.rj_ui_rms;

    // interpolator: the code nearest the centre on phase 0, the same bit position on the others
    const std::array<double, 64> delay = fit.unwrapped_phase_ps();
    auto sampling_ps = [&](int phase, int code) {
        const double aperture =
            0.5 * (fit.slicers[std::size_t(up_slicer(phase))].aperture_ps + fit.slicers[std::size_t(dn_slicer(phase))].aperture_ps);
        return fit.clock_to_bit_ps + delay[std::size_t(code)] + aperture;
    };
    auto distance = [&](double t) { return std::fabs(t - ui * std::floor(t / ui + 0.5)); };
    int best = 0;
    for (int code = 1; code < 64; ++code)
        if (distance(sampling_ps(0, code) - eye.centre_ps) < distance(sampling_ps(0, best) - eye.centre_ps))
            best = code;
    eye.centre_code = best;

    // largest step within two codes of each phase's centre code
    auto step_after = [&](int code) {
        const int c = (code % 64 + 64) % 64;
        return c == 63 ? delay[0] + fit.period_ps - delay[63] : delay[std::size_t(c + 1)] - delay[std::size_t(c)];
    };
    for (int phase = 0; phase < 4; ++phase)
        for (int offset = -2; offset < 2; ++offset)
            eye.step_max_ps = std::max(eye.step_max_ps, step_after(best + 16 * phase + offset));
    eye.quantisation_ui = eye.step_max_ps / ui;

    // INL against a line of period/64 a code, offset by its mean, as the pi bench reads it
    const double lsb = fit.period_ps / 64;
    double mean = 0;
    for (int code = 0; code < 64; ++code)
        mean += (delay[std::size_t(code)] - lsb * code) / 64;
    for (int code = 0; code < 64; ++code)
        eye.inl_ps = std::max(eye.inl_ps, std::fabs(delay[std::size_t(code)] - lsb * code - mean));
    eye.centring_ui = 0.7 * eye.inl_ps / ui;

    eye.opening_ui = eye.eye_width_isi_ui - eye.rj_ui - eye.sj_ui_pp - eye.quantisation_ui - eye.centring_ui;
    return eye;
}

// ----------------------------------------------------------------------------
// model eye on sent bits
// ----------------------------------------------------------------------------

ModelEyeInput regenerate_transmitter(const std::string& bits_path)
{
    ModelEyeInput input;
    input.sent = read_sent_bits(bits_path);

    // pattern, seed and jitter from the header that miyori tx writes
    std::ifstream in(bits_path);
    std::string line, pattern, jitter;
    long seed = -1;
    while (std::getline(in, line)) {
        if (line.rfind("#", 0) != 0)
            break;
        std::istringstream row(line.substr(1));
        for (std::string key, value; row >> key >> value;) {
            if (key == "pattern")
                pattern = value;
            else if (key == "seed")
                seed = parse_integer(value, bits_path + " seed");
            else if (key == "jitter")
                jitter = value;
        }
    }
    if (pattern.empty() || seed < 0 || (jitter != "on" && jitter != "off"))
        throw Failure(bits_path + ": header lacks the pattern, seed or jitter that miyori tx writes");

    TransmitterSettings settings;
    settings.pattern = parse_pattern(pattern);
    settings.seed = seed;
    settings.jitter = jitter == "on";
    settings.bits = int(input.sent.values.size());
    settings.leadin = 1;
    settings.start = input.sent.centres.front() - 1.5 * settings.unit_interval;
    if (settings.start < -1e-15)
        throw Failure(bits_path + ": first bit centre before the transmitter's first possible bit");
    settings.start = std::max(settings.start, 0.0);
    const Stimulus stimulus = make_stimulus(settings);

    for (std::size_t n = 0; n < stimulus.levels.size(); ++n) {
        if ((stimulus.levels[n] > 0) != (input.sent.values[n] == 1))
            throw Failure(bits_path + ": bit " + std::to_string(n) + " differs from the transmitter's seed " +
                          std::to_string(seed));
        if (std::fabs(stimulus.bit_centres[n] - input.sent.centres[n]) > 1e-14)
            throw Failure(bits_path + ": bit " + std::to_string(n) + " is off the transmitter's UI grid");
    }
    input.levels = stimulus.levels;
    input.edges_s = stimulus.edges;
    return input;
}

ModelEye model_eye(const LinkFit& fit, const ModelEyeInput& input, double from_s)
{
    const std::size_t count = input.levels.size();
    if (count < 3 || input.edges_s.size() != count || input.sent.values.size() != count)
        throw Failure("the model eye needs three or more bits with an edge and a value each");

    // waveform from superposed steps, 0.25 ps grid, no noise
    const StepResponse step(fit);
    const double grid_ps = 0.25;
    const double start_ps = input.edges_s.front() * 1e12 + std::min(fit.pulse_start_ps, 0.0);
    const double end_ps = input.edges_s.back() * 1e12 + fit.pulse_end_ps() + fit.ui_ps;
    auto nominal_ps = [&](std::size_t m) { return input.sent.centres[m] * 1e12 - 0.5 * fit.ui_ps; };
    const double settled_age_ps = fit.pulse_end_ps() + 4 * fit.ui_ps;

    std::vector<double> time, signal;
    std::size_t settled = 0;  // bits before this one enter as one level at its nominal edge
    for (long i = 0; start_ps + double(i) * grid_ps <= end_ps; ++i) {
        const double t = start_ps + double(i) * grid_ps;
        while (settled + 1 < count && t - nominal_ps(settled) > settled_age_ps)
            ++settled;
        int previous = settled > 0 ? input.levels[settled - 1] : 0;
        double y = settled > 0 ? previous * step.at(t - nominal_ps(settled - 1)) : 0.0;
        for (std::size_t m = settled; m < count; ++m) {
            const double age = t - input.edges_s[m] * 1e12;
            if (age < fit.pulse_start_ps)
                break;
            const int change = input.levels[m] - previous;
            previous = input.levels[m];
            if (change != 0)
                y += change * step.at(age);
        }
        time.push_back(t * 1e-12);
        signal.push_back(y * 1e-3);
    }

    EyeSettings settings;
    settings.h1_mv = fit.h1_mv;
    settings.from = from_s;
    settings.unit_interval = fit.ui_ps * 1e-12;
    const Eye eye = measure_eye(time, signal, input.sent, settings);

    ModelEye result;
    result.height_mv = eye.height_mv;
    result.width_ui = eye.width_ui;
    result.centre_delay_s = eye.centre_delay_s;
    result.samples = eye.samples;
    return result;
}

// ----------------------------------------------------------------------------
// commands
// ----------------------------------------------------------------------------

int run_stateye(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"fit"}, {"no-jitter"});
    const LinkFit fit = LinkFit::read(arguments.text("fit"));
    TransmitJitter jitter;
    jitter.enabled = !arguments.has("no-jitter");
    const StatisticalEye eye = statistical_eye(fit, jitter);
    std::printf("opening_ui = %.4f\n", eye.opening_ui);
    std::printf("eye_width_isi_ui = %.4f\n", eye.eye_width_isi_ui);
    std::printf("rj_ui_rms = %.4f\n", eye.rj_ui_rms);
    std::printf("rj_ui = %.4f\n", eye.rj_ui);
    std::printf("sj_ui_pp = %.4f\n", eye.sj_ui_pp);
    std::printf("quantisation_ui = %.4f\n", eye.quantisation_ui);
    std::printf("centring_ui = %.4f\n", eye.centring_ui);
    std::printf("noise_mv_rms = %.4f\n", eye.noise_mv_rms);
    std::printf("inl_ps = %.3f\n", eye.inl_ps);
    std::printf("step_max_ps = %.3f\n", eye.step_max_ps);
    std::printf("centre_ps = %.2f\n", eye.centre_ps);
    std::printf("centre_code = %d\n", eye.centre_code);
    return 0;
}

int run_modeleye(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"fit", "bits", "from"});
    const LinkFit fit = LinkFit::read(arguments.text("fit"));
    const ModelEyeInput input = regenerate_transmitter(arguments.text("bits"));
    const ModelEye eye = model_eye(fit, input, arguments.number("from", 0.0));
    std::printf("eye_height_mv = %.3f\n", eye.height_mv);
    std::printf("eye_width_ui = %.3f\n", eye.width_ui);
    std::printf("eye_delay_s = %.6e\n", eye.centre_delay_s);
    std::printf("eye_bits = %d\n", eye.samples);
    return 0;
}

}  // namespace miyori
