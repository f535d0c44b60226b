#include "loop.hpp"

#include <cmath>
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
    if (settings.sampler_delay < 0 || settings.sampler_delay >= 0.5 / REFERENCE_HZ || settings.code_delay < 0 ||
        settings.code_delay >= 0.5 / REFERENCE_HZ)
        throw std::invalid_argument("sampler and code delays must lie inside half a reference period");
}

double Loop::frequency(int trim, int coarse, int fine, double t) const
{
    double f = settings_.bands.frequency(trim, coarse, fine, settings_.pvt_gain, settings_.pvt_reference);
    if (settings_.drift_stop > settings_.drift_start) {
        double along = std::min(std::max(t, settings_.drift_start), settings_.drift_stop) - settings_.drift_start;
        f *= 1 + settings_.drift * along / (settings_.drift_stop - settings_.drift_start);
    }
    return f * (1 + settings_.supply_sensitivity * settings_.supply_error);
}

// The DAC current starts start_delay after bias_en and settles with start_tau; the ring follows
// it as I^beta.
double Loop::running_frequency(double t) const
{
    if (!ring_ || !bias_)
        return 0;
    double since = t - bias_time_ - settings_.start_delay;
    if (since <= 0)
        return 0;
    double scale = settings_.start_tau > 0 ? 1 - std::exp(-since / settings_.start_tau) : 1;
    return frequency(trim_, coarse_, fine_, t) * std::pow(scale, settings_.beta);
}

void Loop::advance(double to)
{
    double from = analog_.time();
    if (to <= from)
        return;
    double f = running_frequency(0.5 * (from + to));
    if (f > 0)
        f += noise_offset_;
    analog_.advance(to, f);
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
            if (out.bias_en && !bias_)
                bias_time_ = event.time;
            bias_ = out.bias_en;
            ring_ = out.ring_en;
            coarse_ = out.coarse;
            fine_ = out.fine;
            trim_ = out.pvt;
            analog_.count(out.count_en);
        }

        advance(start + period);
        trace.cycles.push_back(analog_.phase() - phase_start);
        trace.target.push_back(ratio);
        trace.logic.push_back(out);
    }
    return trace;
}

}  // namespace yt
