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

constexpr double pi = 3.14159265358979323846;
constexpr double bin_mv = 0.01;
constexpr double target_ber = 1e-12;
constexpr double scan_step_ps = 0.5;   // stacked eye
constexpr double grid_ps = 0.1;        // convolved eye
constexpr double noise_reach = 12;     // Q(12) is below 1e-32
constexpr double jitter_reach = 10;    // random jitter kept to 10 sigma

// ----------------------------------------------------------------------------
// ISI distribution
// ----------------------------------------------------------------------------

// every cursor but h0 and h1, each +-c with equal weight, on bins of bin_mv
struct IsiDensity {
    std::vector<double> weight;
    long half = 0;  // bin of zero
};

IsiDensity isi_density(const LinkFit& fit, double t_ps)
{
    const double ui = fit.ui_ps;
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

    IsiDensity isi;
    isi.half = reach + 1;
    isi.weight.assign(std::size_t(2 * isi.half + 1), 0.0);
    std::vector<double> next(isi.weight.size());
    isi.weight[std::size_t(isi.half)] = 1.0;
    for (long shift : cursors) {
        std::fill(next.begin(), next.end(), 0.0);
        for (long i = 0; i < long(isi.weight.size()); ++i) {
            if (isi.weight[std::size_t(i)] == 0)
                continue;
            next[std::size_t(i - shift)] += 0.5 * isi.weight[std::size_t(i)];
            next[std::size_t(i + shift)] += 0.5 * isi.weight[std::size_t(i)];
        }
        isi.weight.swap(next);
    }
    return isi;
}

// probability of a decision error at one sampling time after launch, for the stacked eye
double error_rate(const LinkFit& fit, double t_ps, double h1_dfe_mv, double sigma_mv)
{
    const double main = fit.pulse_at(t_ps);
    const double h1_residual = fit.pulse_at(t_ps + fit.ui_ps) - h1_dfe_mv;
    const IsiDensity isi = isi_density(fit, t_ps);

    // a one is lost when main + branch residual + ISI + noise <= 0, and zeros mirror it
    double rate = 0;
    for (int branch : {-1, 1}) {
        const double margin = main + branch * h1_residual;
        for (long i = 0; i < long(isi.weight.size()); ++i) {
            const double weight = isi.weight[std::size_t(i)];
            if (weight == 0)
                continue;
            const double level = margin + double(i - isi.half) * bin_mv;
            const double lost = sigma_mv > 0 ? 0.5 * std::erfc(level / (sigma_mv * std::sqrt(2.0))) : (level <= 0 ? 1.0 : 0.0);
            rate += 0.5 * weight * lost;
        }
    }
    return rate;
}

// ----------------------------------------------------------------------------
// voltage error rate against a threshold
// ----------------------------------------------------------------------------

// probability that ISI plus Gaussian noise falls to -margin or below
class MarginLoss {
public:
    explicit MarginLoss(double sigma_mv) : reach_(long(std::ceil(noise_reach * sigma_mv / bin_mv)))
    {
        // tail[n + reach] is P(noise <= -n bins), a step at zero without noise
        tail_.resize(std::size_t(2 * reach_ + 1));
        for (long n = -reach_; n <= reach_; ++n)
            tail_[std::size_t(n + reach_)] = sigma_mv > 0 ? 0.5 * std::erfc(double(n) * bin_mv / (sigma_mv * std::sqrt(2.0)))
                                                          : (n <= 0 ? 1.0 : 0.0);
    }

    void set_isi(const IsiDensity& isi)
    {
        isi_ = &isi;
        below_.assign(isi.weight.size() + 1, 0.0);
        for (std::size_t i = 0; i < isi.weight.size(); ++i)
            below_[i + 1] = below_[i] + isi.weight[i];
    }

    double operator()(double margin_mv) const
    {
        // bin i holds ISI (i - half); its level margin + ISI is n = shift + i - half bins
        const long size = long(isi_->weight.size());
        const long shift = std::lround(margin_mv / bin_mv) - isi_->half;
        const long first = std::clamp(-reach_ - shift, 0L, size);
        const long last = std::clamp(reach_ - shift, -1L, size - 1);
        double loss = below_[std::size_t(first)];
        for (long i = first; i <= last; ++i)
            loss += isi_->weight[std::size_t(i)] * tail_[std::size_t(i + shift + reach_)];
        return loss;
    }

private:
    long reach_;
    std::vector<double> tail_;
    const IsiDensity* isi_ = nullptr;
    std::vector<double> below_;
};

// ----------------------------------------------------------------------------
// transmit and receiver jitter
// ----------------------------------------------------------------------------

// probability of each grid offset, Gaussian random convolved with the arcsine
// density of a sinusoid of random phase; the receiver's clock jitter joins the
// transmit random jitter in power
std::vector<double> jitter_weights(const TransmitJitter& jitter, double ui_ps, double clock_jitter_ps)
{
    const double sigma = std::hypot(jitter.enabled ? jitter.random_ui_rms * ui_ps : 0.0, clock_jitter_ps);
    const double amplitude = jitter.enabled ? 0.5 * jitter.sinusoidal_ui_pp * ui_ps : 0.0;

    auto binned = [](long reach, auto cdf) {
        std::vector<double> weights(std::size_t(2 * reach + 1));
        for (long n = -reach; n <= reach; ++n)
            weights[std::size_t(n + reach)] = cdf((double(n) + 0.5) * grid_ps) - cdf((double(n) - 0.5) * grid_ps);
        return weights;
    };
    const long random_reach = long(std::ceil(jitter_reach * sigma / grid_ps));
    const std::vector<double> random = binned(random_reach, [&](double x) {
        return sigma > 0 ? 0.5 * std::erfc(-x / (sigma * std::sqrt(2.0))) : (x >= 0 ? 1.0 : 0.0);
    });
    const long sinusoid_reach = long(std::ceil(amplitude / grid_ps));
    const std::vector<double> sinusoid = binned(sinusoid_reach, [&](double x) {
        if (!(amplitude > 0))
            return x >= 0 ? 1.0 : 0.0;
        return 0.5 + std::asin(std::clamp(x / amplitude, -1.0, 1.0)) / pi;
    });

    std::vector<double> weights(random.size() + sinusoid.size() - 1, 0.0);
    for (std::size_t i = 0; i < random.size(); ++i)
        for (std::size_t k = 0; k < sinusoid.size(); ++k)
            weights[i + k] += random[i] * sinusoid[k];
    return weights;
}

// ----------------------------------------------------------------------------
// open span of an error-rate curve
// ----------------------------------------------------------------------------

struct Span {
    double length_ps = 0;
    double centre_ps = 0;
};

// longest run at or below 1e-12, its edges placed between grid points on log10 of the rate
Span open_span(const std::vector<double>& rate, double first_ps, double ui_ps)
{
    const int size = int(rate.size());
    auto level = [&](int i) { return std::log10(std::max(rate[std::size_t(i)], 1e-300)); };
    auto edge = [&](int open, int shut) {
        const double fraction = (std::log10(target_ber) - level(open)) / (level(shut) - level(open));
        return first_ps + (double(open) + std::clamp(fraction, 0.0, 1.0) * double(shut - open)) * grid_ps;
    };

    Span best;
    double best_length = -1;
    for (int start = 0; start < size;) {
        if (rate[std::size_t(start)] > target_ber) {
            ++start;
            continue;
        }
        int end = start;
        while (end + 1 < size && rate[std::size_t(end + 1)] <= target_ber)
            ++end;
        const double left = start > 0 ? edge(start, start - 1) : first_ps;
        const double right = end + 1 < size ? edge(end, end + 1) : first_ps + double(end) * grid_ps;
        if (right - left > best_length) {
            best_length = right - left;
            best.length_ps = std::min(right - left, ui_ps);
            best.centre_ps = 0.5 * (left + right);
        }
        start = end + 1;
    }

    // a closed eye is centred on its lowest rate
    if (best_length < 0)
        best.centre_ps =
            first_ps + double(std::min_element(rate.begin(), rate.end()) - rate.begin()) * grid_ps;
    return best;
}

// x folded into [-period/2, period/2)
double wrap(double x, double period) { return x - period * std::floor(x / period + 0.5); }

// largest step of the unwrapped curve from code - 2 to code + 2
double step_near(const LinkFit& fit, const std::array<double, 64>& delay, int code)
{
    auto step_after = [&](int c) {
        c = (c % 64 + 64) % 64;
        return c == 63 ? delay[0] + fit.period_ps - delay[63] : delay[std::size_t(c + 1)] - delay[std::size_t(c)];
    };
    double largest = 0;
    for (int offset = -2; offset < 2; ++offset)
        largest = std::max(largest, step_after(code + offset));
    return largest;
}

}  // namespace

// ----------------------------------------------------------------------------
// slicer window
// ----------------------------------------------------------------------------

LinkFit windowed_fit(const LinkFit& fit, double width_ps)
{
    if (width_ps < 0)
        throw Failure("negative integration window");
    LinkFit windowed = fit;
    if (width_ps == 0)
        return windowed;
    windowed.h1_change = {};
    const FlatChange& change = fit.h1_change;

    // exact integral of the linearly interpolated pulse, zero outside the record
    const std::vector<double>& pulse = fit.pulse_mv;
    const double step = fit.pulse_step_ps;
    std::vector<double> area(pulse.size(), 0.0);
    for (std::size_t i = 1; i < pulse.size(); ++i)
        area[i] = area[i - 1] + 0.5 * step * (pulse[i - 1] + pulse[i]);
    auto integral = [&](double t_ps) {
        const double position = (t_ps - fit.pulse_start_ps) / step;
        if (!(position > 0))
            return 0.0;
        if (position >= double(pulse.size() - 1))
            return area.back();
        const std::size_t i = std::size_t(position);
        const double fraction = position - double(i);
        return area[i] + step * fraction * (pulse[i] + 0.5 * fraction * (pulse[i + 1] - pulse[i]));
    };

    for (std::size_t i = 0; i < pulse.size(); ++i) {
        const double t = fit.pulse_start_ps + double(i) * step;
        const double inside = std::max(0.0, std::min(t + 0.5 * width_ps, change.to_ps) -
                                                std::max(t - 0.5 * width_ps, change.from_ps));
        windowed.pulse_mv[i] =
            (integral(t + 0.5 * width_ps) - integral(t - 0.5 * width_ps) + change.mv * inside) / width_ps;
    }
    return windowed;
}

// ----------------------------------------------------------------------------
// statistical eye
// ----------------------------------------------------------------------------

StatisticalEye statistical_eye(const LinkFit& fit, const TrainedCodes& codes, const TransmitJitter& jitter)
{
    const double ui = fit.ui_ps;
    for (int k = 0; k < 4; ++k)
        for (int code : {codes.pi_code[std::size_t(k)], codes.dac_up[std::size_t(k)], codes.dac_dn[std::size_t(k)]})
            if (code < 0 || code > 63)
                throw Failure("trained code " + std::to_string(code) + " outside 0 to 63 on phase " + std::to_string(k));

    StatisticalEye eye;
    eye.noise_mv_rms = fit.total_noise_mv_rms();
    eye.window_ps = fit.integration_ps;
    if (jitter.enabled) {
        eye.rj_ui_rms = jitter.random_ui_rms;
        eye.sj_ui_pp = jitter.sinusoidal_ui_pp;
        eye.sj_hz = jitter.sinusoidal_hz;
    }
    eye.clock_jitter_ps_rms = fit.clock_jitter_ps;

    // The box is centred on the sampling instant. The aperture delay is where
    // an input edge flips the decision, the middle of the window, and it is
    // already in the sampling time, so a box after the instant would count it twice.
    const LinkFit windowed = windowed_fit(fit, fit.integration_ps);

    // thresholds as the model sets them, (code - 32) x step + offset
    std::array<double, 8> threshold{};
    for (int k = 0; k < 4; ++k) {
        const SlicerFit& up = fit.slicers[std::size_t(up_slicer(k))];
        const SlicerFit& dn = fit.slicers[std::size_t(dn_slicer(k))];
        threshold[std::size_t(up_slicer(k))] = (codes.dac_up[std::size_t(k)] - 32) * up.step_mv + up.offset_mv;
        threshold[std::size_t(dn_slicer(k))] = (codes.dac_dn[std::size_t(k)] - 32) * dn.step_mv + dn.offset_mv;
    }

    // Each slicer's voltage error rate on one grid of sampling times, two UI
    // round the peak and the jitter's reach beyond. The up slicer follows a one,
    // so both levels carry +h1 against its threshold, and the dn slicer's -h1.
    const std::vector<double> kernel = jitter_weights(jitter, ui, fit.clock_jitter_ps);
    const long kernel_reach = long(kernel.size() / 2);
    double aperture_spread = 0;
    for (int k = 0; k < 4; ++k)
        aperture_spread = std::max(aperture_spread, 0.5 * std::fabs(fit.slicers[std::size_t(up_slicer(k))].aperture_ps -
                                                                    fit.slicers[std::size_t(dn_slicer(k))].aperture_ps));
    const long aperture_reach = long(std::ceil(aperture_spread / grid_ps)) + 1;
    const long inner = long(std::lround(2 * ui / grid_ps)) + 1;
    const long outer = inner + 2 * (kernel_reach + aperture_reach);
    const double first_outer = fit.peak_ps() - ui - double(kernel_reach + aperture_reach) * grid_ps;

    MarginLoss loss(eye.noise_mv_rms);
    std::array<std::vector<double>, 8> slicer_rate;
    for (auto& rate : slicer_rate)
        rate.resize(std::size_t(outer));
    for (long i = 0; i < outer; ++i) {
        const double t = first_outer + double(i) * grid_ps;
        const IsiDensity isi = isi_density(windowed, t);
        loss.set_isi(isi);
        const double main = windowed.pulse_at(t), h1 = windowed.pulse_at(t + ui);
        for (int slicer = 0; slicer < 8; ++slicer) {
            const double previous = slicer % 2 == 0 ? 1.0 : -1.0;
            const double level = threshold[std::size_t(slicer)];
            slicer_rate[std::size_t(slicer)][std::size_t(i)] =
                0.5 * (loss(main + previous * h1 - level) + loss(main - previous * h1 + level));
        }
    }

    // a slicer's rate at a time off the grid, interpolated on its logarithm
    auto rate_at = [&](int slicer, double t) {
        const double position = (t - first_outer) / grid_ps;
        const long i = std::clamp(long(std::floor(position)), 0L, outer - 2);
        const double fraction = position - double(i);
        const auto& rate = slicer_rate[std::size_t(slicer)];
        const double a = std::max(rate[std::size_t(i)], 1e-300), b = std::max(rate[std::size_t(i + 1)], 1e-300);
        return std::exp((1 - fraction) * std::log(a) + fraction * std::log(b));
    };

    const std::array<double, 64> delay = fit.unwrapped_phase_ps();
    eye.opening_ui = 0;
    for (int k = 0; k < 4; ++k) {
        PhaseEye& phase = eye.phases[std::size_t(k)];
        const int up = up_slicer(k), dn = dn_slicer(k);
        phase.up_threshold_mv = threshold[std::size_t(up)];
        phase.dn_threshold_mv = threshold[std::size_t(dn)];

        // Times are the phase's sampling time with the mean aperture of its
        // slicers, and each slicer samples at its own aperture as in the model.
        const double aperture_up = fit.slicers[std::size_t(up)].aperture_ps;
        const double aperture_dn = fit.slicers[std::size_t(dn)].aperture_ps;
        const double aperture = 0.5 * (aperture_up + aperture_dn);
        const long first = aperture_reach;
        std::vector<double> voltage(std::size_t(inner + 2 * kernel_reach));
        for (std::size_t i = 0; i < voltage.size(); ++i) {
            const double t = first_outer + double(first + long(i)) * grid_ps;
            voltage[i] = 0.5 * (rate_at(up, t + aperture_up - aperture) + rate_at(dn, t + aperture_dn - aperture));
        }

        // transmit and receiver jitter averaged into the sampling time
        std::vector<double> rate(std::size_t(inner), 0.0);
        for (long i = 0; i < inner; ++i)
            for (std::size_t n = 0; n < kernel.size(); ++n)
                rate[std::size_t(i)] += kernel[n] * voltage[std::size_t(i) + n];

        const double first_inner = first_outer + double(first + kernel_reach) * grid_ps;
        const Span span = open_span(rate, first_inner, ui);
        phase.span_ui = span.length_ps / ui;
        phase.centre_ps = span.centre_ps;

        // trained sampling time against the phase's own centre
        const int code = codes.pi_code[std::size_t(k)];
        phase.sampling_ps = fit.clock_to_bit_ps + fit.phase_ps[std::size_t(code)] + aperture;
        phase.distance_ps = std::fabs(wrap(phase.sampling_ps - phase.centre_ps, ui));
        phase.step_ps = step_near(fit, delay, code);
        phase.reduction_ui = std::max(2 * phase.distance_ps, phase.step_ps) / ui;
        phase.opening_ui = phase.span_ui - phase.reduction_ui;

        if (k == 0 || phase.opening_ui < eye.opening_ui) {
            eye.opening_ui = phase.opening_ui;
            eye.worst_phase = k;
        }
    }
    return eye;
}

// ----------------------------------------------------------------------------
// stacked eye
// ----------------------------------------------------------------------------

StackedEye stacked_eye(const LinkFit& fit, const TransmitJitter& jitter)
{
    const double ui = fit.ui_ps;
    StackedEye eye;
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

    // transmit and receiver jitter as dual-Dirac
    if (jitter.enabled) {
        eye.rj_ui_rms = jitter.random_ui_rms;
        eye.sj_ui_pp = jitter.sinusoidal_ui_pp;
    }
    eye.clock_jitter_ps_rms = fit.clock_jitter_ps;
    eye.rj_ui = 2 * q_1e12 * std::hypot(eye.rj_ui_rms, eye.clock_jitter_ps_rms / ui);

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
