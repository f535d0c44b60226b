// Overshoot and settling time of a frequency step from edge times
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: stepsettle EDGEFILE --step T --start HZ --final HZ [--tol FRACTION] [--cycles N]\n"
    "\n"
    "EDGEFILE holds one edge time a line, as edges --out writes it. The frequency\n"
    "is read over every run of --cycles consecutive cycles (default 1), as N over\n"
    "the time from its first edge to its last, and belongs to its last edge. It\n"
    "steps at --step from --start to --final. A window that ends after --step is\n"
    "after the step, and its response is (f - start) / (final - start).\n"
    "Prints step_hz (final - start), windows_after, overshoot_pct (the largest\n"
    "response beyond 1 in percent of the step, 0 when none goes past the final\n"
    "value), and settle_s: from --step to the end of the last window whose response\n"
    "lies more than --tol (default 0.05) from 1. A last window outside that band\n"
    "never settles in the data, and that fails.\n";

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected one EDGEFILE");
    const double step = options.required_number("step");
    const double start = options.required_number("start");
    const double final_value = options.required_number("final");
    const double tol = options.number("tol", 0.05);
    const double cycles_option = options.number("cycles", 1);
    if (!(cycles_option >= 1) || cycles_option != std::floor(cycles_option))
        throw yt::UsageError("--cycles must be a whole number of at least 1");
    const std::size_t cycles = static_cast<std::size_t>(cycles_option);
    if (!(tol > 0) || tol >= 1)
        throw yt::UsageError("--tol must lie between 0 and 1");
    if (!(start > 0) || !(final_value > 0))
        throw yt::UsageError("--start and --final must be frequencies above 0");
    if (start == final_value)
        throw yt::UsageError("--start and --final are equal, so there is no step");

    const std::string path = options.positional[0];
    auto rows = yt::read_table(path, 1);
    std::vector<double> edges;
    for (const auto& row : rows)
        edges.push_back(row[0]);
    for (std::size_t k = 1; k < edges.size(); ++k)
        if (!(edges[k] > edges[k - 1]))
            throw yt::Failure(path + ": edge " + std::to_string(k + 1) + " does not follow the one before");
    if (edges.empty() || edges.front() >= step)
        throw yt::Failure(path + ": no edge before the step at " + yt::format_number(step) + " s");

    const double size = final_value - start;
    double peak = -1e300;
    double settled = step;
    long long after = 0;
    bool last_outside = false;
    for (std::size_t k = 0; k + cycles < edges.size(); ++k) {
        double end = edges[k + cycles];
        if (end <= step)
            continue;
        ++after;
        double response = (cycles / (end - edges[k]) - start) / size;
        peak = std::max(peak, response);
        last_outside = std::fabs(response - 1) > tol;
        if (last_outside)
            settled = end;
    }
    if (after < 2)
        throw yt::Failure(path + ": " + std::to_string(after) + " windows after the step, need at least 2");
    if (last_outside)
        throw yt::Failure(path + ": the last window lies outside " + yt::format_number(tol * 100) +
                          " % of the step, so the frequency never settles in the data");

    yt::print_value("step_hz", size);
    yt::print_count("windows_after", after);
    yt::print_value("overshoot_pct", std::max(0.0, (peak - 1) * 100));
    yt::print_value("settle_s", settled - step);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("stepsettle", help_text, argc, argv, run, {"step", "start", "final", "tol", "cycles"}, {});
}
