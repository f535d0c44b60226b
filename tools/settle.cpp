// Settling time of one waveform column into a band around a known final value
#include "common.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: settle WAVEFILE --col NAME --target VALUE [--tol FRACTION] [--from T]\n"
    "\n"
    "WAVEFILE is ngspice wrdata output with wr_singlescale and wr_vecnames. The\n"
    "column settles at the first instant after which it stays within --tol (default\n"
    "0.002) of |--target| around --target up to the end of the data; the band edge\n"
    "is interpolated between samples. Prints settle_s, counted from --from (default\n"
    "the first sample), settle_final (the last sample) and settle_error_pct (its\n"
    "error against --target). A column that is outside the band at the last sample\n"
    "never settles in the data, and that fails.\n";

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected one WAVEFILE");
    const std::string column = options.required("col");
    const double target = options.required_number("target");
    const double tol = options.number("tol", 0.002);
    if (!(tol > 0) || tol >= 1)
        throw yt::UsageError("--tol must lie between 0 and 1");
    if (target == 0)
        throw yt::UsageError("--target must not be 0, since the band is relative to it");

    auto wave = yt::read_waveform(options.positional[0], {column});
    const auto& time = wave.time;
    const auto& value = wave.columns[0];
    if (time.size() < 2)
        throw yt::Failure(wave.path + ": fewer than 2 samples");
    const double from = options.number("from", time.front());
    if (from < time.front() || from >= time.back())
        throw yt::Failure(wave.path + ": --from " + yt::format_number(from) + " s lies outside the data");

    const double band = tol * std::fabs(target);
    auto outside = [&](std::size_t k) { return std::fabs(value[k] - target) > band; };
    const std::size_t last = time.size() - 1;
    if (outside(last))
        throw yt::Failure(wave.path + ": " + column + " ends at " + yt::format_number(value[last]) + ", outside " +
                          yt::format_number(tol * 100) + " % of " + yt::format_number(target) +
                          ", so it never settles in the data");

    // last sample outside the band at or after --from, then the crossing into it
    double settled = from;
    for (std::size_t k = last; k-- > 0;) {
        if (time[k] < from)
            break;
        if (outside(k)) {
            double edge = value[k] > target ? target + band : target - band;
            double t0 = time[k], t1 = time[k + 1], v0 = value[k], v1 = value[k + 1];
            double crossing = v1 != v0 ? t0 + (edge - v0) * (t1 - t0) / (v1 - v0) : t1;
            settled = std::min(std::max(crossing, t0), t1);
            break;
        }
    }

    yt::print_value("settle_s", std::max(settled, from) - from);
    yt::print_value("settle_final", value[last]);
    yt::print_value("settle_error_pct", (value[last] - target) / std::fabs(target) * 100);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("settle", help_text, argc, argv, run, {"col", "target", "tol", "from"}, {});
}
