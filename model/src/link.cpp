// ============================================================================
// link.cpp   fit reader, interpolator codes and lane model
// ============================================================================
#include "link.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace miyori {

namespace {

constexpr double pi = 3.14159265358979323846;

const std::array<const char*, 8> slicer_names = {"up0", "dn0", "up1", "dn1", "up2", "dn2", "up3", "dn3"};

const std::set<std::string> scalar_keys = {"ui_ps",          "period_ps",           "clock_to_bit_ps",
                                           "pulse_start_ps", "pulse_step_ps",       "noise_mv_rms",
                                           "slicer_noise_mv_rms", "h0_mv",          "h1_mv",
                                           "integration_ps", "clock_jitter_ps"};

// x folded into [-period/2, period/2)
double wrap(double x, double period) { return x - period * std::floor(x / period + 0.5); }

}  // namespace

// ----------------------------------------------------------------------------
// fit file
// ----------------------------------------------------------------------------

LinkFit LinkFit::read(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot read fit " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse(text.str(), path);
}

LinkFit LinkFit::parse(const std::string& text, const std::string& origin)
{
    LinkFit fit{};
    std::map<std::string, double> scalars;
    std::set<int> phases;
    std::set<std::string> slicers;
    bool has_corner = false, has_pulse = false, has_reference = false;
    std::set<int> gain_lines;

    std::istringstream in(text);
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = origin + " line " + std::to_string(line_number);
        const std::size_t comment = line.find('#');
        if (comment != std::string::npos)
            line.erase(comment);
        std::istringstream row(line);
        std::vector<std::string> fields;
        for (std::string field; row >> field;)
            fields.push_back(field);
        if (fields.empty())
            continue;
        const std::string& key = fields[0];
        const std::size_t values = fields.size() - 1;

        if (key == "corner") {
            if (values != 1 || has_corner)
                throw Failure(where + ": corner needs one name, once");
            fit.corner = fields[1];
            has_corner = true;
        } else if (scalar_keys.count(key)) {
            if (values != 1 || scalars.count(key))
                throw Failure(where + ": " + key + " needs one value, once");
            scalars[key] = parse_number(fields[1], where);
        } else if (key == "pulse") {
            if (values < 2 || has_pulse)
                throw Failure(where + ": pulse needs two or more values, on one line");
            for (std::size_t i = 1; i < fields.size(); ++i)
                fit.pulse_mv.push_back(parse_number(fields[i], where));
            has_pulse = true;
        } else if (key == "gain_reference") {
            if (values != 1 || has_reference)
                throw Failure(where + ": gain_reference needs one code, once");
            const long code = parse_integer(fields[1], where);
            if (code < 0 || code >= gain_codes)
                throw Failure(where + ": gain_reference outside 0 to 7");
            fit.gain_reference = int(code);
            has_reference = true;
        } else if (key == "pulse_code") {
            if (values < 3)
                throw Failure(where + ": pulse_code needs a code and two or more values");
            const long code = parse_integer(fields[1], where);
            if (code < 0 || code >= gain_codes || gain_lines.count(int(code)))
                throw Failure(where + ": pulse_code out of range or repeated");
            auto& pulse = fit.gain_pulse_mv[std::size_t(code)];
            for (std::size_t i = 2; i < fields.size(); ++i)
                pulse.push_back(parse_number(fields[i], where));
            gain_lines.insert(int(code));
        } else if (key == "phase") {
            if (values != 2)
                throw Failure(where + ": phase needs a code and a delay");
            const long code = parse_integer(fields[1], where);
            if (code < 0 || code > 63 || phases.count(int(code)))
                throw Failure(where + ": phase code out of range or repeated");
            fit.phase_ps[std::size_t(code)] = parse_number(fields[2], where);
            phases.insert(int(code));
        } else if (key == "slicer") {
            if (values != 4)
                throw Failure(where + ": slicer needs a name, offset, step and aperture");
            const auto found = std::find(slicer_names.begin(), slicer_names.end(), fields[1]);
            if (found == slicer_names.end() || slicers.count(fields[1]))
                throw Failure(where + ": unknown or repeated slicer '" + fields[1] + "'");
            SlicerFit& slicer = fit.slicers[std::size_t(found - slicer_names.begin())];
            slicer.name = fields[1];
            slicer.offset_mv = parse_number(fields[2], where);
            slicer.step_mv = parse_number(fields[3], where);
            slicer.aperture_ps = parse_number(fields[4], where);
            slicers.insert(fields[1]);
        } else {
            throw Failure(where + ": unknown record '" + key + "'");
        }
    }

    // completeness
    std::string missing;
    if (!has_corner)
        missing += " corner";
    for (const std::string& key : scalar_keys)
        if (!scalars.count(key))
            missing += " " + key;
    if (!has_pulse)
        missing += " pulse";
    if (phases.size() != 64)
        missing += " phase (" + std::to_string(phases.size()) + " of 64)";
    if (slicers.size() != 8)
        missing += " slicer (" + std::to_string(slicers.size()) + " of 8)";
    if (!missing.empty())
        throw Failure(origin + ": incomplete fit, missing" + missing);

    // gain codes: all or none
    if (has_reference || !gain_lines.empty()) {
        if (!has_reference || int(gain_lines.size()) != gain_codes)
            throw Failure(origin + ": gain codes need gain_reference and pulse_code 0 to 7 (" +
                          std::to_string(gain_lines.size()) + " of 8)");
        for (int code = 0; code < gain_codes; ++code)
            if (fit.gain_pulse_mv[std::size_t(code)].size() != fit.pulse_mv.size())
                throw Failure(origin + ": pulse_code " + std::to_string(code) + " holds " +
                              std::to_string(fit.gain_pulse_mv[std::size_t(code)].size()) + " samples, the pulse " +
                              std::to_string(fit.pulse_mv.size()));
        if (fit.gain_pulse_mv[std::size_t(fit.gain_reference)] != fit.pulse_mv)
            throw Failure(origin + ": the pulse is not that of gain_reference " +
                          std::to_string(fit.gain_reference));
    }

    fit.ui_ps = scalars["ui_ps"];
    fit.period_ps = scalars["period_ps"];
    fit.clock_to_bit_ps = scalars["clock_to_bit_ps"];
    fit.pulse_start_ps = scalars["pulse_start_ps"];
    fit.pulse_step_ps = scalars["pulse_step_ps"];
    fit.noise_mv_rms = scalars["noise_mv_rms"];
    fit.slicer_noise_mv_rms = scalars["slicer_noise_mv_rms"];
    fit.h0_mv = scalars["h0_mv"];
    fit.h1_mv = scalars["h1_mv"];
    fit.integration_ps = scalars["integration_ps"];
    fit.clock_jitter_ps = scalars["clock_jitter_ps"];

    // values the model depends on
    if (!(fit.ui_ps > 0) || std::fabs(fit.period_ps - 4 * fit.ui_ps) > 1e-6 * fit.ui_ps)
        throw Failure(origin + ": ui_ps must be positive and period_ps four UI");
    if (!(fit.pulse_step_ps > 0))
        throw Failure(origin + ": pulse_step_ps must be positive");
    if (fit.noise_mv_rms < 0 || fit.slicer_noise_mv_rms < 0)
        throw Failure(origin + ": negative noise");
    if (fit.clock_jitter_ps < 0)
        throw Failure(origin + ": negative clock jitter");
    if (fit.integration_ps < 0 || fit.integration_ps > fit.ui_ps)
        throw Failure(origin + ": integration_ps must lie between 0 and one UI");
    for (const SlicerFit& slicer : fit.slicers)
        if (!(slicer.step_mv > 0) || slicer.aperture_ps < 0)
            throw Failure(origin + ": slicer " + slicer.name + " needs a positive step and a non-negative aperture");
    if (!(*std::max_element(fit.pulse_mv.begin(), fit.pulse_mv.end()) > 0))
        throw Failure(origin + ": the pulse has no positive sample");
    return fit;
}

double FlatChange::summed_at(double t_ps, double ui_ps) const
{
    // copies k >= 0 with from <= t - k UI < to
    const double last = std::floor((t_ps - from_ps) / ui_ps);
    const double first = std::max(0.0, std::floor((t_ps - to_ps) / ui_ps) + 1);
    return mv * std::max(0.0, last - first + 1);
}

double LinkFit::pulse_at(double t_ps) const
{
    const double position = (t_ps - pulse_start_ps) / pulse_step_ps;
    if (!(position >= 0) || position > double(pulse_mv.size() - 1))
        return 0;
    const std::size_t index = std::min(std::size_t(position), pulse_mv.size() - 2);
    const double fraction = position - double(index);
    return pulse_mv[index] + fraction * (pulse_mv[index + 1] - pulse_mv[index]) + h1_change.at(t_ps);
}

double LinkFit::pulse_end_ps() const { return pulse_start_ps + double(pulse_mv.size() - 1) * pulse_step_ps; }

double LinkFit::peak_ps() const
{
    const auto peak = std::max_element(pulse_mv.begin(), pulse_mv.end());
    return pulse_start_ps + double(peak - pulse_mv.begin()) * pulse_step_ps;
}

LinkFit LinkFit::at_gain_code(int code) const
{
    if (code < 0 || code >= gain_codes)
        throw Failure("gain code " + std::to_string(code) + " outside 0 to 7");
    if (!has_gain_codes())
        return *this;
    if (gain_pulse_mv[std::size_t(code)].size() != pulse_mv.size())
        throw Failure("gain code " + std::to_string(code) + " has no pulse of the fit's length");

    // h0 at the largest sample and h1 one UI later, without a flat h1 change
    auto cursors = [this](const std::vector<double>& pulse) {
        LinkFit samples = *this;
        samples.pulse_mv = pulse;
        samples.h1_change = {};
        const double peak = samples.peak_ps();
        return std::array<double, 2>{samples.pulse_at(peak), samples.pulse_at(peak + ui_ps)};
    };
    const auto from = cursors(pulse_mv);
    const auto to = cursors(gain_pulse_mv[std::size_t(code)]);
    LinkFit fit = *this;
    fit.pulse_mv = gain_pulse_mv[std::size_t(code)];
    fit.h0_mv = h0_mv + to[0] - from[0];
    fit.h1_mv = h1_mv + to[1] - from[1];
    return fit;
}

double LinkFit::total_noise_mv_rms() const { return std::hypot(noise_mv_rms, slicer_noise_mv_rms); }

std::array<double, 64> LinkFit::unwrapped_phase_ps() const
{
    std::array<double, 64> delay = phase_ps;
    for (std::size_t c = 1; c < delay.size(); ++c)
        delay[c] = delay[c - 1] + wrap(phase_ps[c] - delay[c - 1], period_ps);
    return delay;
}

// ----------------------------------------------------------------------------
// interpolator codes
// ----------------------------------------------------------------------------

int code_from_enables(unsigned en16, bool qi, bool qq)
{
    if (en16 > 0xFFFFu || (en16 & (en16 + 1)) != 0)
        throw Failure("interpolator enables " + std::to_string(en16) + " are not a thermometer pattern");
    const int weight = __builtin_popcount(en16);
    const int quadrant = qi ? (qq ? 2 : 1) : (qq ? 3 : 0);

    // 16 cells on cq, or none in an odd quadrant, is the next quadrant's first code
    const int step = quadrant % 2 == 0 ? weight : 16 - weight;
    return (16 * quadrant + step) % 64;
}

Enables enables_from_code(int code)
{
    if (code < 0 || code > 63)
        throw Failure("interpolator code " + std::to_string(code) + " outside 0 to 63");
    const int quadrant = code >> 4, step = code & 15;
    const int weight = quadrant % 2 == 0 ? step : 16 - step;
    Enables enables;
    enables.en16 = (1u << weight) - 1u;
    enables.qi = quadrant == 1 || quadrant == 2;
    enables.qq = quadrant == 2 || quadrant == 3;
    return enables;
}

std::string pin_levels(int code)
{
    const Enables enables = enables_from_code(code);
    std::string line;
    for (int k = 0; k < 16; ++k)
        line += ((enables.en16 >> k) & 1u) ? "1 " : "0 ";
    return line + (enables.qi ? "1 " : "0 ") + (enables.qq ? "1\n" : "0\n");
}

// ----------------------------------------------------------------------------
// step response
// ----------------------------------------------------------------------------

StepResponse::StepResponse(const LinkFit& fit)
    : start_ps_(fit.pulse_start_ps),
      end_ps_(fit.pulse_end_ps()),
      step_ps_(fit.pulse_step_ps),
      ui_ps_(fit.ui_ps),
      change_(fit.h1_change)
{
    // The flat change is summed exactly in at(), because the grid would ramp its edges over a sample.
    LinkFit samples = fit;
    samples.h1_change = {};
    const std::size_t extra = std::size_t(std::ceil(ui_ps_ / step_ps_)) + 2;
    values_mv_.assign(fit.pulse_mv.size() + extra, 0.0);
    for (std::size_t i = 0; i < values_mv_.size(); ++i) {
        const double x = start_ps_ + double(i) * step_ps_;
        double sum = 0;
        for (double shifted = x; shifted >= start_ps_ - 1e-9; shifted -= ui_ps_)
            sum += samples.pulse_at(shifted);
        values_mv_[i] = sum;
    }
}

double StepResponse::at(double t_ps) const
{
    if (t_ps < start_ps_)
        return 0;
    if (t_ps > end_ps_)
        t_ps = end_ps_ + std::fmod(t_ps - end_ps_, ui_ps_);
    const double position = (t_ps - start_ps_) / step_ps_;
    const std::size_t index = std::min(std::size_t(position), values_mv_.size() - 2);
    const double fraction = position - double(index);
    return values_mv_[index] + fraction * (values_mv_[index + 1] - values_mv_[index]) +
           change_.summed_at(t_ps, ui_ps_);
}

// ----------------------------------------------------------------------------
// lane model
// ----------------------------------------------------------------------------

LinkModel::LinkModel(const LinkFit& fit, std::uint64_t seed, bool input_signal)
    : fit_(fit.at_gain_code(fit.has_gain_codes() ? fit.gain_reference : 3)),
      every_code_(fit),
      gain_code_(fit.has_gain_codes() ? fit.gain_reference : 3),
      input_signal_(input_signal),
      jitter_source_(seed),
      noise_source_(seed ^ 0x9E3779B97F4A7C15ull),
      prbs_(prbs7_state_from_seed(long(seed % prbs7_period))),
      step_(fit_)
{
    // start once the pulse record has passed, so the first words carry no start-up
    cycle_ = long(std::ceil((fit_.pulse_end_ps() - fit_.clock_to_bit_ps) / fit_.period_ps)) + 1;
    cycle_ = std::max(cycle_, 1L);
}

void LinkModel::extend_bits(long last)
{
    const double ui = fit_.ui_ps;
    const double sinusoid_ps = 0.5 * jitter_.sinusoidal_ui_pp * ui;
    while (first_bit_ + long(levels_.size()) <= last) {
        const long index = first_bit_ + long(levels_.size());
        const double nominal = double(index) * ui;
        const double random = jitter_.random_ui_rms * ui * jitter_source_.next();
        const double sinusoid = sinusoid_ps * std::sin(2 * pi * jitter_.sinusoidal_hz * nominal * 1e-12);
        levels_.push_back(prbs_.next() ? 1 : -1);
        edges_ps_.push_back(jitter_.enabled ? nominal + random + sinusoid : nominal);
    }
}

double LinkModel::signal_at(double t_ps)
{
    const double ui = fit_.ui_ps;

    // bits older than the record, with room for the sampling time to step back
    const double keep_ps = fit_.pulse_end_ps() + 2 * fit_.period_ps;
    while (!levels_.empty() && t_ps - double(first_bit_) * ui > keep_ps) {
        settled_level_ = levels_.front();
        settled_bit_ = first_bit_;
        levels_.pop_front();
        edges_ps_.pop_front();
        ++first_bit_;
    }
    if (levels_.empty() && t_ps - double(first_bit_) * ui > keep_ps) {
        // a long idle stretch: draw the skipped bits so the sequence stays the lane's
        const long skip_to = long(std::floor((t_ps - keep_ps) / ui));
        while (first_bit_ < skip_to) {
            extend_bits(first_bit_);
            settled_level_ = levels_.front();
            settled_bit_ = first_bit_;
            levels_.pop_front();
            edges_ps_.pop_front();
            ++first_bit_;
        }
    }
    extend_bits(long(std::floor((t_ps - fit_.pulse_start_ps) / ui)) + 2);

    // y(t) = a_settled s(t - settled edge) + sum of (a_m - a_m-1) s(t - e_m)
    double y = settled_level_ == 0 ? 0.0 : settled_level_ * step_.at(t_ps - double(settled_bit_) * ui);
    int previous = settled_level_;
    for (std::size_t i = 0; i < levels_.size(); ++i) {
        const int change = levels_[i] - previous;
        previous = levels_[i];
        if (change == 0)
            continue;
        const double age = t_ps - edges_ps_[i];
        if (age < fit_.pulse_start_ps)
            break;
        y += change * step_.at(age);
    }
    return y;
}

double LinkModel::threshold_mv(int slicer, int code) const
{
    const SlicerFit& fit = fit_.slicers.at(std::size_t(slicer));
    return (code - 32) * fit.step_mv + fit.offset_mv;
}

std::array<int, 16> LinkModel::word(const LaneInputs& in)
{
    for (int k = 0; k < 4; ++k)
        if (in.pi_code[k] < 0 || in.pi_code[k] > 63 || in.dac_up[k] < 0 || in.dac_up[k] > 63 || in.dac_dn[k] < 0 ||
            in.dac_dn[k] > 63)
            throw Failure("lane code outside 0 to 63 on phase " + std::to_string(k));

    // phase 0 moves the short way round, as the clocks do, so a wrap 63 to 0 slips no bit
    const double period = fit_.period_ps;
    const int code0 = in.pi_code[0];
    if (phase0_code_ < 0)
        phase0_ps_ = fit_.phase_ps[std::size_t(code0)];
    else
        phase0_ps_ += wrap(fit_.phase_ps[std::size_t(code0)] - fit_.phase_ps[std::size_t(phase0_code_)], period);
    phase0_code_ = code0;

    std::array<double, 4> after_phase0{};
    for (int k = 1; k < 4; ++k) {
        const double difference = fit_.phase_ps[std::size_t(in.pi_code[k])] - fit_.phase_ps[std::size_t(code0)];
        after_phase0[k] = difference - period * std::floor(difference / period);
    }

    const double noise = noise_enabled_ ? fit_.total_noise_mv_rms() : 0.0;
    std::array<int, 16> data{};
    for (int j = 0; j < 4; ++j)
        for (int k = 0; k < 4; ++k) {
            // force_up has priority when both forces are set
            const bool up = in.force_up || (!in.force_dn && previous_decision_ == 1);
            const int slicer = up ? up_slicer(k) : dn_slicer(k);
            const int code = up ? in.dac_up[k] : in.dac_dn[k];
            // The fit's receiver clock jitter enters the statistical eye only, so
            // the random draws of training do not depend on it.
            const double t = fit_.clock_to_bit_ps + phase0_ps_ + after_phase0[k] +
                             fit_.slicers[std::size_t(slicer)].aperture_ps + period * double(cycle_ + j);
            last_sample_ps_[k] = t;

            double y = input_signal_ && !in.cal_short ? signal_at(t) : 0.0;
            if (noise > 0)
                y += noise * noise_source_.next();
            const int decision = y > threshold_mv(slicer, code) ? 1 : 0;
            data[std::size_t(4 * j + k)] = decision;
            previous_decision_ = decision;
        }
    cycle_ += 4;
    return data;
}

void LinkModel::set_offset_mv(int slicer, double mv)
{
    if (slicer < 0 || slicer > 7)
        throw Failure("slicer index " + std::to_string(slicer) + " outside 0 to 7");
    fit_.slicers[std::size_t(slicer)].offset_mv = mv;
}

void LinkModel::set_h1_mv(double mv)
{
    // Flat over the h1 cursor's UI, so every sampling time within half a UI of
    // the peak sees h1 move by the same amount and h0, h2 and h-1 stay.
    const double ui = fit_.ui_ps;
    const double cursor = fit_.peak_ps() + ui;
    if (cursor - 0.5 * ui < fit_.pulse_start_ps || cursor + 0.5 * ui > fit_.pulse_end_ps())
        throw Failure("the pulse record does not hold the UI round its h1 cursor");
    fit_.h1_change = {};  // the change is taken against the samples alone
    fit_.h1_change = {cursor - 0.5 * ui, cursor + 0.5 * ui, mv - fit_.pulse_at(cursor)};
    fit_.h1_mv = mv;
    h1_set_ = true;
    h1_set_mv_ = mv;
    step_ = StepResponse(fit_);
}

void LinkModel::set_gain_code(int code)
{
    LinkFit next = every_code_.at_gain_code(code);
    next.slicers = fit_.slicers;
    gain_code_ = code;
    fit_ = next;
    if (h1_set_)
        set_h1_mv(h1_set_mv_);
    else
        step_ = StepResponse(fit_);
}

}  // namespace miyori
