// Ring frequency against DAC code, fitted from the ring and DAC benches
#pragma once

#include <string>
#include <vector>

namespace yt {

constexpr int BANDS = 32;
constexpr int FINE_TOP = 1023;
constexpr int TRIMS = 8;

// Ring frequency at both fine ends of every band; linear in the fine code within a band,
// because the fine bank's current is linear in its code over a span of a few percent.
struct BandTable {
    std::vector<double> low, high;  // Hz at fine 0 and 1023

    double frequency(int coarse, int fine) const;
    // Code position (band + fine/1023) whose frequency is nearest to target within one band
    void write(const std::string& path) const;
};

BandTable read_bands(const std::string& path);

// The ring at every PVT trim code: a band table for each code, or one table that a code scales by
// gain^(code - reference)
struct RingTable {
    std::vector<BandTable> trims;  // TRIMS tables, or one

    double frequency(int trim, int coarse, int fine, double gain, int reference) const;
    BandTable at(int trim, double gain, int reference) const;
};

// Rows "band fine freq_hz", or "pvt band fine freq_hz" with every trim code present
RingTable read_ring_table(const std::string& path);

// Measured ring points: current into the ring against frequency and vring.
// Between points log f is interpolated linearly in log I, and beyond the end points the end
// segments carry on, so a table that brackets every band end never extrapolates.
struct CurrentFit {
    std::vector<double> current, frequency, vring;

    double frequency_at(double amps) const;
    // Power law exponent of a least-squares line through log f against log I
    double beta() const;
    // rms of the leave-one-out interpolation error at the inner points, percent
    double leave_one_out_pct() const;
};

// Rows "band fine vring current freq" from the bench
CurrentFit read_ring_points(const std::string& path);

struct BandCurrent {
    int band, fine;
    double current;
};

// Rows "band fine current" at both fine ends of every band
std::vector<BandCurrent> read_band_currents(const std::string& path);

BandTable bands_from_currents(const CurrentFit& fit, const std::vector<BandCurrent>& currents);

}  // namespace yt
