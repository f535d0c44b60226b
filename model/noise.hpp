// Ring phase noise as a frequency-noise source: white FM (1/f^2 in phase) plus flicker FM (1/f^3)
#pragma once

#include <random>
#include <vector>

namespace yt {

struct NoiseProfile {
    double level_dbc = -200;      // L(f) of the 1/f^2 part at 10 MHz offset, dBc/Hz
    double flicker_corner = 0;    // offset where the 1/f^3 part meets the 1/f^2 part, Hz

    // One-sided frequency-noise densities: S_f = white + flicker / f, in Hz^2/Hz
    double white() const;
    double flicker() const;
    NoiseProfile raised_to(double floor_dbc) const;
};

// Frequency offset of the ring, piecewise constant over steps of one reference period.
// White FM gives independent steps; flicker FM is a sum of Ornstein-Uhlenbeck processes with
// corners two to a decade, each of variance flicker * ln(corner ratio), which sums to 1/f between
// the lowest and highest corner.
class PhaseNoise {
public:
    PhaseNoise(const NoiseProfile& profile, double step, unsigned seed, double lowest_hz = 100,
               double highest_hz = 10e6);
    // mean frequency offset over the next step, Hz
    double next();

private:
    double step_;
    double white_sigma_;
    std::vector<double> decay_, drive_, state_;
    std::mt19937_64 generator_;
    std::normal_distribution<double> normal_{0.0, 1.0};
};

// Overlapping Allan deviation of mean frequencies taken over consecutive steps, at m steps
double allan_deviation(const std::vector<double>& frequency, std::size_t m);

}  // namespace yt
