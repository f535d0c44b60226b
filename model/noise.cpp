#include "noise.hpp"

#include <cmath>
#include <stdexcept>

namespace yt {

double NoiseProfile::white() const
{
    // L(f) = S_f / (2 f^2)
    return 2 * std::pow(10.0, level_dbc / 10) * 1e7 * 1e7;
}

double NoiseProfile::flicker() const
{
    return white() * flicker_corner;
}

NoiseProfile NoiseProfile::raised_to(double floor_dbc) const
{
    NoiseProfile raised = *this;
    if (raised.level_dbc < floor_dbc)
        raised.level_dbc = floor_dbc;
    return raised;
}

PhaseNoise::PhaseNoise(const NoiseProfile& profile, double step, unsigned seed, double lowest_hz,
                       double highest_hz)
    : step_(step), generator_(seed)
{
    if (!(step > 0))
        throw std::invalid_argument("noise step must be positive");

    // white FM, two-sided density S_f / 2, averaged over one step
    white_sigma_ = std::sqrt(profile.white() / (2 * step));

    double ratio = std::sqrt(10.0);
    if (profile.flicker() > 0)
        for (double corner = lowest_hz; corner <= highest_hz * 1.0001; corner *= ratio) {
            double decay = std::exp(-2 * M_PI * corner * step);
            double sigma = std::sqrt(profile.flicker() * std::log(ratio));
            decay_.push_back(decay);
            drive_.push_back(sigma * std::sqrt(1 - decay * decay));
            state_.push_back(0);
        }

    // flicker states start in their stationary distribution
    for (std::size_t k = 0; k < state_.size(); ++k)
        state_[k] = drive_[k] / std::sqrt(1 - decay_[k] * decay_[k]) * normal_(generator_);
}

double PhaseNoise::next()
{
    double offset = white_sigma_ * normal_(generator_);
    for (std::size_t k = 0; k < state_.size(); ++k) {
        offset += state_[k];
        state_[k] = decay_[k] * state_[k] + drive_[k] * normal_(generator_);
    }
    return offset;
}

double allan_deviation(const std::vector<double>& frequency, std::size_t m)
{
    std::size_t n = frequency.size();
    if (m == 0 || n < 2 * m + 1)
        throw std::invalid_argument("too few samples for the Allan deviation");
    std::vector<double> sum(n + 1, 0.0);
    for (std::size_t i = 0; i < n; ++i)
        sum[i + 1] = sum[i] + frequency[i];
    double total = 0;
    std::size_t count = 0;
    for (std::size_t i = 0; i + 2 * m <= n; ++i) {
        double first = (sum[i + m] - sum[i]) / double(m);
        double second = (sum[i + 2 * m] - sum[i + m]) / double(m);
        total += (second - first) * (second - first);
        ++count;
    }
    return std::sqrt(total / (2.0 * double(count)));
}

}  // namespace yt
