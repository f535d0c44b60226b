// Settling time of one waveform column into a band around a known final value
#include "common.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: settle WAVEFILE --col NAME --target VALUE [--tol FRACTION] [--from T] [--to T]\n"
    "       settle WAVEFILE --col NAME --target VALUE --worst-from T [--to T]\n"
    "\n"
    "WAVEFILE is ngspice wrdata output with wr_singlescale and wr_vecnames; --to\n"
    "(default the last sample) ends the data that is read. The column settles at the\n"
    "first instant after which it stays within --tol (default 0.002) of |--target|\n"
    "around --target up to the end of that data; the band edge is interpolated\n"
    "between samples. Prints settle_s, counted from --from (default the first\n"
    "sample), settle_final (the last sample read) and settle_error_pct (its error\n"
    "against --target). A column that is outside the band at the last sample read\n"
    "never settles in the data, and that fails.\n"
    "\n"
    "With --worst-from, it prints instead worst_error_pct, the largest error of a\n"
    "sample against --target in percent of |--target| with its sign, from\n"
    "--worst-from to the end of the data read, and worst_at_s, that sample's time.\n";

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
    auto& time = wave.time;
    auto& value = wave.columns[0];
    if (options.has("to")) {
        const double to = options.required_number("to");
        if (time.empty() || to <= time.front() || to > time.back())
            throw yt::Failure(wave.path + ": --to " + yt::format_number(to) + " s lies outside the data");
        std::size_t keep = 0;
        while (keep < time.size() && time[keep] <= to)
            ++keep;
        time.resize(keep);
        value.resize(keep);
    }
    if (time.size() < 2)
        throw yt::Failure(wave.path + ": fewer than 2 samples");
    if (options.has("worst-from")) {
        const double from = options.required_number("worst-from");
        if (options.has("from") || options.has("tol"))
            throw yt::UsageError("--worst-from takes neither --from nor --tol");
        if (from < time.front() || from >= time.back())
            throw yt::Failure(wave.path + ": --worst-from " + yt::format_number(from) + " s lies outside the data");
        std::size_t worst = time.size();
        for (std::size_t k = 0; k < time.size(); ++k)
            if (time[k] >= from && (worst == time.size() || std::fabs(value[k] - target) > std::fabs(value[worst] - target)))
                worst = k;
        yt::print_value("worst_error_pct", (value[worst] - target) / std::fabs(target) * 100);
        yt::print_value("worst_at_s", time[worst]);
        return;
    }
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
    return yt::run_tool("settle", help_text, argc, argv, run, {"col", "target", "tol", "from", "to", "worst-from"}, {});
}
