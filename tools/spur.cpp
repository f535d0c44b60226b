// Reference spur of a carrier by windowed FFT of a wrdata waveform
#include "common.hpp"

#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: spur FILE --col NAME [--from T] [--to T] [--fref HZ] [--fmin HZ] [--fmax HZ]\n"
    "            [--fs HZ] [--search-bins N] [--resample average|point]\n"
    "            [--min-periods N]\n"
    "\n"
    "Resamples column NAME uniformly at --fs (default 20e9) over [--from, --to],\n"
    "removes the mean, applies a 4-term Blackman-Harris window and takes the power\n"
    "spectrum. The carrier is the largest bin in [--fmin, --fmax] (default 100e6 to\n"
    "fs/2). Each spur is the largest bin within --search-bins (default 2) of\n"
    "carrier + fref and of carrier - fref (--fref default 40e6). A tone's power is\n"
    "the sum of its main lobe, +-4 bins, leaving out bins of the carrier's lobe.\n"
    "Prints\n"
    "  carrier_hz, carrier_dbfs, spur_upper_dbc, spur_lower_dbc, ref_spur_dbc\n"
    "  ref_periods, bin_hz\n"
    "where ref_spur_dbc is the larger of the two sidebands and 0 dBFS is a sine of\n"
    "amplitude 1 in the column's unit. The window must hold --min-periods reference\n"
    "periods (default 8, never less than 4). Below about 6 the sideband lobes lose\n"
    "their inner bins to the carrier's lobe and the spur reads more than 1 dB low.\n"
    "\n"
    "--resample average (the default) takes each sample as the mean of the\n"
    "piecewise-linear waveform over its sample period, which suppresses the aliases\n"
    "of the edge harmonics above fs/2. --resample point samples it at one instant.\n";

const int lobe_bins = 4;

struct FftwDeleter {
    void operator()(void* pointer) const { fftw_free(pointer); }
};

// Running integral of the piecewise-linear waveform, exact between samples
struct Integral {
    const std::vector<double>& t;
    const std::vector<double>& y;
    std::vector<double> sum;
    std::size_t cursor = 1;

    Integral(const std::vector<double>& time, const std::vector<double>& value) : t(time), y(value)
    {
        sum.assign(t.size(), 0.0);
        for (std::size_t i = 1; i < t.size(); ++i)
            sum[i] = sum[i - 1] + 0.5 * (y[i] + y[i - 1]) * (t[i] - t[i - 1]);
    }

    // Sequential queries only, with non-decreasing time
    std::pair<double, double> value_and_integral(double time)
    {
        while (cursor + 1 < t.size() && t[cursor] < time)
            ++cursor;
        double t0 = t[cursor - 1], t1 = t[cursor];
        double fraction = (time - t0) / (t1 - t0);
        double value = y[cursor - 1] + (y[cursor] - y[cursor - 1]) * fraction;
        return {value, sum[cursor - 1] + 0.5 * (y[cursor - 1] + value) * (time - t0)};
    }
};

struct Tone {
    long bin = 0;
    double power = 0;
};

double decibels(double ratio)
{
    return ratio > 0 ? std::max(10 * std::log10(ratio), -300.0) : -300.0;
}

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected exactly one waveform file");
    const std::string path = options.positional[0];
    std::string name = options.required("col");
    double fref = options.number("fref", 40e6);
    double fs = options.number("fs", 20e9);
    double fmin = options.number("fmin", 100e6);
    double fmax = options.number("fmax", fs / 2);
    long search = static_cast<long>(options.number("search-bins", 2));
    std::string resample = options.get("resample", "average");
    double min_periods = options.number("min-periods", 8);
    if (fref <= 0 || fs <= 0 || search < 0 || fmax <= fmin || min_periods < 4)
        throw yt::UsageError("need fref > 0, fs > 0, search-bins >= 0, fmax > fmin and min-periods >= 4");
    if (resample != "average" && resample != "point")
        throw yt::UsageError("--resample takes average or point");

    yt::Waveform wave = yt::read_waveform(path, {name});
    yt::Window window = yt::resolve_window(wave, options, 2);

    // uniform samples
    const long count = static_cast<long>(std::floor((window.to - window.from) * fs * (1 + 1e-12)));
    const double span = count / fs;
    const double periods = span * fref;
    if (periods < min_periods)
        throw yt::Failure(path + ": window " + yt::format_number(window.to - window.from) + " s holds " +
                          yt::format_number(periods) + " reference periods, need at least " +
                          yt::format_number(min_periods));
    std::unique_ptr<double, FftwDeleter> samples(static_cast<double*>(fftw_malloc(sizeof(double) * count)));
    Integral integral(wave.time, wave.columns[0]);
    double* x = samples.get();
    if (resample == "average") {
        double previous = integral.value_and_integral(window.from).second;
        for (long k = 0; k < count; ++k) {
            double next = integral.value_and_integral(window.from + (k + 1) / fs).second;
            x[k] = (next - previous) * fs;
            previous = next;
        }
    } else {
        for (long k = 0; k < count; ++k)
            x[k] = integral.value_and_integral(window.from + (k + 0.5) / fs).first;
    }

    // mean and window
    double mean = 0;
    for (long k = 0; k < count; ++k)
        mean += x[k];
    mean /= count;
    const double a0 = 0.35875, a1 = 0.48829, a2 = 0.14128, a3 = 0.01168;
    double window_energy = 0;
    for (long k = 0; k < count; ++k) {
        double phase = 2 * M_PI * k / count;
        double w = a0 - a1 * std::cos(phase) + a2 * std::cos(2 * phase) - a3 * std::cos(3 * phase);
        x[k] = (x[k] - mean) * w;
        window_energy += w * w;
    }

    // spectrum
    const long bins = count / 2 + 1;
    std::unique_ptr<fftw_complex, FftwDeleter> spectrum(
        static_cast<fftw_complex*>(fftw_malloc(sizeof(fftw_complex) * bins)));
    fftw_plan plan = fftw_plan_dft_r2c_1d(static_cast<int>(count), x, spectrum.get(), FFTW_ESTIMATE);
    fftw_execute(plan);
    fftw_destroy_plan(plan);
    std::vector<double> power(bins);
    for (long k = 0; k < bins; ++k)
        power[k] = spectrum.get()[k][0] * spectrum.get()[k][0] + spectrum.get()[k][1] * spectrum.get()[k][1];
    const double bin_hz = 1 / span;

    // carrier
    long first = std::max(1L, static_cast<long>(std::ceil(fmin / bin_hz)));
    long last = std::min(bins - 1, static_cast<long>(std::floor(fmax / bin_hz)));
    if (last < first)
        throw yt::UsageError("carrier search band holds no bins");
    Tone carrier;
    carrier.bin = first;
    for (long k = first; k <= last; ++k)
        if (power[k] > power[carrier.bin])
            carrier.bin = k;
    double weighted = 0;
    for (long k = std::max(1L, carrier.bin - lobe_bins); k <= std::min(bins - 1, carrier.bin + lobe_bins); ++k) {
        carrier.power += power[k];
        weighted += k * power[k];
    }
    if (!(carrier.power > 0))
        throw yt::Failure(path + ": no carrier in " + yt::format_number(fmin) + " .. " + yt::format_number(fmax) +
                          " Hz (flat column " + name + ")");
    const double carrier_hz = weighted / carrier.power * bin_hz;

    // sidebands
    auto in_carrier = [&](long k) { return std::labs(k - carrier.bin) <= lobe_bins; };
    auto sideband = [&](double frequency, const char* which) {
        long centre = std::lround(frequency / bin_hz);
        if (centre - search - lobe_bins < 1 || centre + search + lobe_bins > bins - 1)
            throw yt::Failure(path + ": " + which + " sideband at " + yt::format_number(frequency) +
                              " Hz falls outside the spectrum");
        Tone tone;
        tone.bin = -1;
        for (long k = centre - search; k <= centre + search; ++k)
            if (!in_carrier(k) && (tone.bin < 0 || power[k] > power[tone.bin]))
                tone.bin = k;
        if (tone.bin < 0)
            throw yt::Failure(path + ": " + which + " sideband lies inside the carrier's lobe");
        for (long k = tone.bin - lobe_bins; k <= tone.bin + lobe_bins; ++k)
            if (!in_carrier(k))
                tone.power += power[k];
        return tone;
    };
    Tone upper = sideband(carrier_hz + fref, "upper");
    Tone lower = sideband(carrier_hz - fref, "lower");

    const double upper_dbc = decibels(upper.power / carrier.power);
    const double lower_dbc = decibels(lower.power / carrier.power);
    yt::print_value("carrier_hz", carrier_hz);
    yt::print_value("carrier_dbfs", decibels(4 * carrier.power / (count * window_energy)));
    yt::print_value("spur_upper_dbc", upper_dbc);
    yt::print_value("spur_lower_dbc", lower_dbc);
    yt::print_value("ref_spur_dbc", std::max(upper_dbc, lower_dbc));
    yt::print_value("ref_periods", periods);
    yt::print_value("bin_hz", bin_hz);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("spur", help_text, argc, argv, run,
                        {"col", "from", "to", "fref", "fmin", "fmax", "fs", "search-bins", "resample", "min-periods"}, {});
}
