// Ring phase, samplers and ring counter between reference edges
#pragma once

#include <random>

namespace yt {

struct AnalogSettings {
    double aperture = 0;       // s, sampler gate closing window
    int counter_edge = 0;      // sextant whose entry clocks the counter
    double count_delay = 0;    // sextants from that edge to the Gray bits changing
    double ripple_end = 0;     // sextants from that edge to the top counter bit settling
    double initial_phase = 0;  // sextants
    unsigned seed = 1;
};

struct Sample {
    int state, count;
    int sextant;  // the sextant the state decodes to
};

class Analog {
public:
    explicit Analog(const AnalogSettings& settings);

    // ring phase runs at frequency f (Hz) up to time `to`
    void advance(double to, double f);
    // samplers and counter read at the present time, the ring running at f
    Sample sample(double f);
    void count(bool enable);
    // the ring phase jumps by the given sextants
    void shift(double sextants);

    double phase() const { return double(whole_) + fraction_; }
    double time() const { return time_; }

private:
    long long edges() const;

    AnalogSettings settings_;
    std::mt19937_64 coin_;
    long long whole_ = 0;
    double fraction_ = 0;
    double time_ = 0;
    bool counting_ = false;
    long long count_base_ = 0, count_start_ = 0;
};

}  // namespace yt
