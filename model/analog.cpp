#include "analog.hpp"

#include <cmath>
#include <stdexcept>

namespace yt {

namespace {

// (a, b, c) of sextants 0 to 5, a the most significant bit
constexpr int STATES[6] = {0b100, 0b110, 0b010, 0b011, 0b001, 0b101};

}  // namespace

Analog::Analog(const AnalogSettings& settings) : settings_(settings), coin_(settings.seed * 7919u + 17u)
{
    if (settings.ripple_end < settings.count_delay || settings.ripple_end >= 6 || settings.count_delay < 0)
        throw std::invalid_argument("counter ripple window must satisfy 0 <= count delay <= ripple end < 6");
    if (settings.counter_edge < 0 || settings.counter_edge > 5)
        throw std::invalid_argument("counter edge must be a sextant 0 .. 5");
    if (settings.aperture < 0)
        throw std::invalid_argument("aperture must not be negative");
    double phase = settings.initial_phase / 6;
    whole_ = (long long)std::floor(phase);
    fraction_ = phase - double(whole_);
}

void Analog::advance(double to, double f)
{
    if (to <= time_)
        return;
    fraction_ += std::max(0.0, f) * (to - time_);
    double carry = std::floor(fraction_);
    whole_ += (long long)carry;
    fraction_ -= carry;
    time_ = to;
}

void Analog::shift(double sextants)
{
    fraction_ += sextants / 6;
    double carry = std::floor(fraction_);
    whole_ += (long long)carry;
    fraction_ -= carry;
}

// counter tap edges since phase zero; the tap rises on entry into sextant counter_edge
long long Analog::edges() const
{
    return whole_ + (long long)std::floor(fraction_ - settings_.counter_edge / 6.0);
}

void Analog::count(bool enable)
{
    if (enable && !counting_)
        count_start_ = edges();
    else if (!enable && counting_)
        count_base_ += edges() - count_start_;
    counting_ = enable;
}

Sample Analog::sample(double f)
{
    double half = 0.5 * settings_.aperture * 6 * std::max(0.0, f);  // aperture in sextants, each side
    std::bernoulli_distribution coin(0.5);

    // sampler: the one tap with an edge inside the aperture resolves either way
    double position = fraction_ * 6;
    int sextant = int(std::floor(position));
    if (position - sextant < half) {
        if (coin(coin_))
            sextant -= 1;
    } else if (sextant + 1 - position < half) {
        if (coin(coin_))
            sextant += 1;
    }
    sextant = ((sextant % 6) + 6) % 6;

    // counter: Gray low pair, upper bits rippling after it, one bit a third of the way each
    long long now = count_base_, before = count_base_;
    double since = 6;
    if (counting_) {
        long long counted = edges() - count_start_;
        now = count_base_ + counted;
        before = counted > 0 ? now - 1 : now;
        double after = fraction_ - settings_.counter_edge / 6.0;
        since = (after - std::floor(after)) * 6;
    }
    bool low_new = since >= settings_.count_delay;
    if (counting_ && std::fabs(since - settings_.count_delay) < half)
        low_new = coin(coin_);
    long long value = (low_new ? now : before) & 3;
    for (int bit = 2; bit < 5; ++bit) {
        double settle = settings_.count_delay + (settings_.ripple_end - settings_.count_delay) * (bit - 1) / 3.0;
        long long source = (low_new && since >= settle) ? now : before;
        value |= ((source >> bit) & 1) << bit;
    }
    int gray = int((value & 0b11100) | (((value >> 1) & 1) << 1) | (((value >> 1) ^ value) & 1));
    return {STATES[sextant], gray, sextant};
}

}  // namespace yt
