// Average power of voltage and current column pairs over a window
#include "common.hpp"

#include <cstdio>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: power FILE --pair VCOL,ICOL [--pair VCOL,ICOL ...] [--deliver] [--from T] [--to T]\n"
    "\n"
    "Averages v*i of each pair over [--from, --to] (default: the whole file) by\n"
    "trapezoidal integration, with the window ends interpolated. Prints\n"
    "  power_w_0, power_w_1, ... (one per pair, in order) and power_w_total.\n"
    "\n"
    "Sign: without --deliver the result is +v*i. ngspice reports the branch current\n"
    "of a voltage source as flowing into its positive node through the source, so a\n"
    "source that delivers power shows a negative i(vsource). With --deliver the\n"
    "result is -v*i, the power delivered by such a source, which is what a supply\n"
    "pair like v(vdda),i(vdda) needs.\n";

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected exactly one waveform file");
    const std::string path = options.positional[0];
    auto pairs = options.all("pair");
    if (pairs.empty())
        throw yt::UsageError("at least one --pair VCOL,ICOL is required");
    std::vector<std::string> names;
    for (const auto& pair : pairs) {
        auto parts = yt::split(pair, ',');
        if (parts.size() != 2)
            throw yt::UsageError("--pair needs VCOL,ICOL, got '" + pair + "'");
        names.insert(names.end(), parts.begin(), parts.end());
    }
    const double sign = options.has("deliver") ? -1.0 : 1.0;

    yt::Waveform wave = yt::read_waveform(path, names);
    yt::Window window = yt::resolve_window(wave, options, 2);
    const auto& t = wave.time;
    const std::size_t first = wave.lower(window.from);
    const std::size_t last = wave.lower(window.to);

    double total = 0;
    for (std::size_t p = 0; p < pairs.size(); ++p) {
        auto power_at = [&](double time) { return wave.at(2 * p, time) * wave.at(2 * p + 1, time); };
        auto power_of = [&](std::size_t i) { return wave.columns[2 * p][i] * wave.columns[2 * p + 1][i]; };

        // window ends interpolated, samples strictly inside taken as they are
        double energy = 0;
        double previous_time = window.from, previous_power = power_at(window.from);
        for (std::size_t i = first; i < last; ++i) {
            if (t[i] <= window.from)
                continue;
            double value = power_of(i);
            energy += 0.5 * (value + previous_power) * (t[i] - previous_time);
            previous_time = t[i];
            previous_power = value;
        }
        double end_power = power_at(window.to);
        energy += 0.5 * (end_power + previous_power) * (window.to - previous_time);

        double average = sign * energy / (window.to - window.from);
        yt::print_value("power_w_" + std::to_string(p), average);
        total += average;
    }
    yt::print_value("power_w_total", total);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("power", help_text, argc, argv, run, {"pair", "from", "to"}, {"deliver"});
}
