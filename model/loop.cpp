#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <queue>
#include <stdexcept>

namespace yt {

namespace {

enum class Kind { Codes, Sample };

struct Event {
    double time;
    Kind kind;
    bool operator>(const Event& other) const { return time > other.time; }
};

AnalogSettings analog_settings(const LoopSettings& settings)
{
    AnalogSettings analog;
    analog.aperture = settings.aperture;
    analog.counter_edge = settings.counter_edge;
    analog.count_delay = settings.count_delay;
    analog.ripple_end = settings.ripple_end;
    analog.initial_phase = settings.initial_phase;
    analog.seed = settings.seed;
    return analog;
}

}  // namespace

Loop::Loop(const LoopSettings& settings)
    : settings_(settings),
      logic_(settings.ratio, settings.preset),
      analog_(analog_settings(settings)),
      noise_(settings.noise, 1 / REFERENCE_HZ, settings.seed)
{
    for (const auto& [address, data] : settings.registers)
        logic_.write_register(address, data);
    if (!settings.port_record.empty())
        logic_.record(settings.port_record);
    if (settings.sampler_delay < 0 || settings.sampler_delay >= 0.5 / REFERENCE_HZ || settings.code_delay < 0 ||
        settings.code_delay >= 0.5 / REFERENCE_HZ)
        throw std::invalid_argument("sampler and code delays must lie inside half a reference period");
    if (settings.dac_fine_small.has_value() != settings.dac_fine_large.has_value())
        throw std::invalid_argument("the fine DAC responses come as a pair, small and large step");
    if (settings.dac_fine_small && !(settings.dac_fine_large->step > settings.dac_fine_small->step))
        throw std::invalid_argument("the large fine step must be larger than the small one");
    table_hz_ = table_frequency(trim_, coarse_, fine_);
    supply_ppm_ = settings.supply.ppm();
}

double Loop::table_frequency(int trim, int coarse, int fine) const
{
    return settings_.bands.frequency(trim, coarse, fine, settings_.pvt_gain, settings_.pvt_reference);
}

double Loop::drift_factor(double t) const
{
    if (!(settings_.drift_stop > settings_.drift_start))
        return 1;
    double along = std::min(std::max(t, settings_.drift_start), settings_.drift_stop) - settings_.drift_start;
    return 1 + settings_.drift * along / (settings_.drift_stop - settings_.drift_start);
}

double Loop::ring_step(double t) const
{
    double step = 0;
    for (const auto& item : settings_.ring_steps)
        if (t >= item.time)
            step += item.hz;
    return step;
}

double Loop::frequency(int trim, int coarse, int fine, double t) const
{
    return table_frequency(trim, coarse, fine) * drift_factor(t) * (1 + 1e-6 * supply_ppm_.at(t));
}

// The DAC current starts start_delay after bias_en and settles with start_tau, or follows the
// measured start-up wave, held at its last share after its end; the ring follows it as I^beta.
double Loop::start_scale(double t) const
{
    if (!ring_ || !bias_)
        return 0;
    double since = t - bias_time_;
    if (!settings_.start_wave.empty()) {
        double now = settings_.start_wave.at(since);
        return now > 0 ? std::pow(now, settings_.beta) : 0;
    }
    since -= settings_.start_delay;
    if (since <= 0)
        return 0;
    double scale = settings_.start_tau > 0 ? 1 - std::exp(-since / settings_.start_tau) : 1;
    return std::pow(scale, settings_.beta);
}

double Loop::running_frequency(double t) const
{
    double scale = start_scale(t);
    if (scale <= 0)
        return 0;
    double count = counting_ ? 1 + 1e-6 * settings_.count_shift_ppm : 1;
    return ((table_hz_ - settling_.owed(t)) * drift_factor(t) * (1 + 1e-6 * supply_ppm_.at(t)) + ring_step(t)) *
           count * scale;
}

// The DAC settling and the supply factor are each averaged exactly over the interval, and their
// product stands for the mean of the product. That is off by under 1e-5 of the frequency, even for
// a trim change on a 1 us supply edge. The start-up ramp and the drift are taken at the middle.
void Loop::advance(double to)
{
    double from = analog_.time();
    if (to <= from)
        return;
    double middle = 0.5 * (from + to);
    double f = 0;
    double scale = start_scale(middle);
    if (scale > 0) {
        settling_.retire(from);
        double count = counting_ ? 1 + 1e-6 * settings_.count_shift_ppm : 1;
        double owed = settling_.empty() ? 0 : settling_.owed_cycles(from, to) / (to - from);
        f = ((table_hz_ - owed) * drift_factor(middle) * (1 + 1e-6 * supply_ppm_.mean(from, to)) + ring_step(middle)) *
            count * scale;
        if (f > 0)
            f += noise_offset_;
    }
    analog_.advance(to, f);
}

// A trim change settles as the trim table, a band change as the coarse table, and a fine-only
// change as the fine tables weighted by its size between their two step sizes.
void Loop::take_codes(const LogicOutputs& out, double time)
{
    bool was_running = bias_ && ring_;
    if (out.bias_en && !bias_)
        bias_time_ = time;
    bias_ = out.bias_en;
    ring_ = out.ring_en;

    if (out.pvt != trim_ || out.coarse != coarse_ || out.fine != fine_) {
        double after = table_frequency(out.pvt, out.coarse, out.fine);
        double step = after - table_hz_;
        if (was_running && bias_ && ring_) {
            const auto& small = settings_.dac_fine_small;
            const auto& large = settings_.dac_fine_large;
            if (out.pvt != trim_) {
                if (settings_.dac_trim)
                    settling_.add(time, step, *settings_.dac_trim);
            } else if (out.coarse != coarse_) {
                if (settings_.dac_coarse)
                    settling_.add(time, step, *settings_.dac_coarse);
            } else if (small && large) {
                double weight = large_share(std::abs(out.fine - fine_), *small, *large);
                settling_.add(time, step * (1 - weight), *small);
                settling_.add(time, step * weight, *large);
            }
        }
        trim_ = out.pvt;
        coarse_ = out.coarse;
        fine_ = out.fine;
        table_hz_ = after;
    }
    if (!bias_ || !ring_)
        settling_.clear();
    counting_ = out.count_en;
    analog_.count(out.count_en);
}

RunEnding run_ending(const Trace& trace)
{
    // the longest integer check in Track, 176 reference periods (rtl/yt_logic.sv)
    constexpr std::size_t CHECK_SPAN = 176;
    RunEnding ending;
    const auto& logic = trace.logic;
    for (std::size_t k = 1; k < logic.size(); ++k) {
        if (!(logic[k - 1].mode == MODE_TRACK && logic[k].mode == MODE_ACQUIRE && trace.target[k] == trace.target[k - 1]))
            continue;
        ++ending.slips;
        std::size_t from = k > CHECK_SPAN ? k - CHECK_SPAN : 0;
        double cycles = 0;
        for (std::size_t i = from; i < k; ++i)
            cycles += trace.cycles[i];
        double error = cycles / double(k - from) * REFERENCE_HZ - trace.target[k] * RATIO_STEP_HZ;
        if (std::fabs(error) < 0.5 * REFERENCE_HZ)
            ++ending.false_slips;
    }
    if (!logic.empty()) {
        const auto& last = logic.back();
        ending.ended = (last.mode == MODE_TRACK && last.locked) || last.mode == MODE_FAILED;
    }
    return ending;
}

Trace Loop::run(double seconds)
{
    const double period = 1 / REFERENCE_HZ;
    auto periods = std::size_t(std::llround(seconds * REFERENCE_HZ));
    Trace trace;
    trace.cycles.reserve(periods);
    trace.target.reserve(periods);
    trace.logic.reserve(periods);

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue;
    Sample next = analog_.sample(0);
    std::size_t write = 0, jump = 0;
    int ratio = settings_.ratio;
    logic_.reset(true);

    for (std::size_t k = 0; k < periods; ++k) {
        double start = double(k) * period;
        advance(start);
        while (jump < settings_.phase_steps.size() && settings_.phase_steps[jump].time <= start) {
            analog_.shift(settings_.phase_steps[jump].sextants);
            ++jump;
        }
        double phase_start = analog_.phase();

        // ref edge: the sample retimed after the previous edge goes in
        if (k == 2)
            logic_.reset(false);
        while (write < settings_.writes.size() && settings_.writes[write].time <= start) {
            ratio = settings_.writes[write].ratio;
            logic_.write_ratio(ratio);
            ++write;
        }
        noise_offset_ = noise_.next();
        LogicOutputs out = logic_.clock(next.state, next.count);
        queue.push({start + settings_.code_delay, Kind::Codes});
        queue.push({start + settings_.sampler_delay, Kind::Sample});

        while (!queue.empty()) {
            Event event = queue.top();
            queue.pop();
            advance(event.time);
            if (event.kind == Kind::Sample) {
                double f = running_frequency(event.time);
                next = analog_.sample(f > 0 ? f + noise_offset_ : 0);
                continue;
            }
            take_codes(out, event.time);
        }

        advance(start + period);
        trace.cycles.push_back(analog_.phase() - phase_start);
        trace.target.push_back(ratio);
        trace.logic.push_back(out);
    }
    return trace;
}

}  // namespace yt
