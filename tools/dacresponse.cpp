// Remaining fraction of a DAC step in the ring current, as the loop model's response table
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: dacresponse --fast WAVE --slow WAVE --col NAME --start T --final VALUE --step SIZE\n"
    "                   --run TEXT --out TABLE [--tol FRACTION] [--fit-from T]\n"
    "                   [--bypass NAME --level V] [--at T]\n"
    "\n"
    "Both WAVEs are ngspice wrdata output (wr_singlescale, wr_vecnames) of the same step: --fast\n"
    "with a small time step over the first part, --slow with a large one to the end. --start is\n"
    "the instant that the new code reaches the DAC, and both runs hold the old code's operating\n"
    "point before it. The remaining fraction is (x - final) / (x_before - final) of column --col,\n"
    "x_before being its first value in --fast and --final the operating point after the step. It\n"
    "is read from --fast up to its last sample and from --slow after that, with time counted\n"
    "from --start.\n"
    "\n"
    "settle_s is the time after which the fraction stays within --tol (default 0.05) of zero,\n"
    "overshoot_pct the largest excursion below zero and wrong_way_pct the largest excursion above\n"
    "one, both in percent of the step. The tail beyond the data is a single exponential fitted\n"
    "to ln|fraction| (weighted by its square) from --fit-from to the end. With --bypass, the\n"
    "DAC's filter bypass opens where that column last rises through --level after --start, and\n"
    "the tail is fitted over the second half of the time between the largest error after that\n"
    "crossing and the end. A fraction that changes sign inside the fit fails.\n"
    "bypass_open_s is that crossing, bypass_peak_s the time of the largest error after it,\n"
    "bypass_error_na the error x - final there, bypass_error_frac its remaining fraction and\n"
    "bypass_decay_s the time that the error then takes to fall to 1/e of it. --at T adds\n"
    "remaining_at, the fraction at T.\n"
    "\n"
    "The table has the comment lines '# run: TEXT', '# step = SIZE' and '# tail_tau_ns = TAU',\n"
    "then 'time_ns remaining' rows: every 0.1 ns to 20 ns, 0.5 ns to 100 ns, 2 ns to the end of\n"
    "--fast and 100 ns to the end of --slow.\n"
    "\n"
    "Prints step_na, x_before_a, final_a, settle_s, overshoot_pct, wrong_way_pct, remaining_end,\n"
    "end_s, tail_tau_s and tail_fit_rms (of ln|fraction|), and the optional figures above.\n";

struct Series {
    std::vector<double> time;
    std::vector<double> value;

    double at(double t) const
    {
        auto i = static_cast<std::size_t>(std::lower_bound(time.begin(), time.end(), t) - time.begin());
        if (i == 0)
            return value.front();
        if (i >= time.size())
            return value.back();
        double t0 = time[i - 1], t1 = time[i];
        return value[i - 1] + (value[i] - value[i - 1]) * (t - t0) / (t1 - t0);
    }
};

void run(const yt::Options& options)
{
    const std::string column = options.required("col");
    const double start = options.required_number("start");
    const double final_value = options.required_number("final");
    const double step_size = options.required_number("step");
    const std::string run_text = options.required("run");
    const std::string out_path = options.required("out");
    const double tol = options.number("tol", 0.05);
    if (!(tol > 0) || tol >= 1)
        throw yt::UsageError("--tol must lie between 0 and 1");
    if (options.has("bypass") != options.has("level"))
        throw yt::UsageError("--bypass and --level go together");
    if (options.has("bypass") && options.has("fit-from"))
        throw yt::UsageError("--fit-from does not apply with --bypass");
    if (!options.has("bypass") && !options.has("fit-from"))
        throw yt::UsageError("give --fit-from or --bypass");

    auto fast = yt::read_waveform(options.required("fast"), {column});
    std::vector<std::string> slow_columns{column};
    if (options.has("bypass"))
        slow_columns.push_back(options.get("bypass"));
    auto slow = yt::read_waveform(options.required("slow"), slow_columns);
    for (const auto* wave : {&fast, &slow})
        if (wave->time.size() < 10 || !(wave->time.front() < start) || !(start < wave->time.back()))
            throw yt::Failure(wave->path + ": fewer than 10 samples, or --start lies outside the data");
    if (!(fast.time.back() < slow.time.back()))
        throw yt::Failure(slow.path + ": ends before " + fast.path);

    const double before = fast.columns[0].front();
    const double step = final_value - before;
    if (!(std::fabs(step) > 1e-6 * std::fabs(final_value)))
        throw yt::Failure(fast.path + ": " + column + " starts at the final value, so there is no step");
    auto remaining = [&](double x) { return (x - final_value) / (before - final_value); };

    // merged fraction from the start
    const double fast_end = fast.time.back() - start;
    Series series;
    for (std::size_t k = fast.lower(start); k < fast.time.size(); ++k) {
        if (!(fast.time[k] > start))
            continue;
        series.time.push_back(fast.time[k] - start);
        series.value.push_back(remaining(fast.columns[0][k]));
    }
    series.time.insert(series.time.begin(), 0.0);
    series.value.insert(series.value.begin(), remaining(fast.at(0, start)));
    for (std::size_t k = slow.lower(fast.time.back()); k < slow.time.size(); ++k) {
        if (slow.time[k] - start <= series.time.back())
            continue;
        series.time.push_back(slow.time[k] - start);
        series.value.push_back(remaining(slow.columns[0][k]));
    }
    const std::size_t last = series.time.size() - 1;
    const double end = series.time[last];

    // settling and excursions
    if (std::fabs(series.value[last]) > tol)
        throw yt::Failure(slow.path + ": " + column + " ends " + yt::format_number(series.value[last] * 100) +
                          " % of the step away from the final value, so it never settles in the data");
    double settled = 0;
    for (std::size_t k = last; k-- > 0;) {
        if (std::fabs(series.value[k]) > tol) {
            double edge = series.value[k] > 0 ? tol : -tol;
            double t0 = series.time[k], t1 = series.time[k + 1], v0 = series.value[k], v1 = series.value[k + 1];
            settled = std::min(std::max(t0 + (edge - v0) * (t1 - t0) / (v1 - v0), t0), t1);
            break;
        }
    }
    double lowest = *std::min_element(series.value.begin(), series.value.end());
    double highest = *std::max_element(series.value.begin(), series.value.end());

    // bypass opening and the error that it leaves
    double fit_from = options.number("fit-from", 0);
    double bypass_open = 0, peak_time = 0, peak_error = 0, bypass_decay = -1;
    if (options.has("bypass")) {
        std::vector<yt::Crossing> crossings;
        yt::find_crossings(slow, 1, options.required_number("level"), 0, crossings);
        double open = -1;
        for (const auto& crossing : crossings)
            if (crossing.rising && crossing.time > start)
                open = crossing.time - start;
        if (open < 0)
            throw yt::Failure(slow.path + ": " + options.get("bypass") + " never rises through --level after --start");
        bypass_open = open;
        for (std::size_t k = 0; k <= last; ++k) {
            double error = series.value[k] * (before - final_value);
            if (series.time[k] >= open && std::fabs(error) > std::fabs(peak_error)) {
                peak_error = error;
                peak_time = series.time[k];
            }
        }
        fit_from = peak_time + (end - peak_time) / 2;
        for (std::size_t k = 0; k <= last && bypass_decay < 0; ++k)
            if (series.time[k] > peak_time &&
                std::fabs(series.value[k] * (before - final_value)) < std::fabs(peak_error) / std::exp(1.0))
                bypass_decay = series.time[k] - peak_time;
        if (bypass_decay < 0)
            throw yt::Failure(slow.path + ": the error after the bypass opens does not fall to 1/e of its peak");
    }
    if (!(fit_from < end))
        throw yt::Failure(slow.path + ": the tail fit starts at or after the end of the data");

    // exponential tail
    double s0 = 0, s1 = 0, s2 = 0, sy = 0, sxy = 0;
    std::size_t points = 0;
    const double sign = series.at(fit_from) >= 0 ? 1 : -1;
    for (std::size_t k = 0; k <= last; ++k) {
        if (series.time[k] < fit_from)
            continue;
        double v = series.value[k] * sign;
        if (!(v > 0))
            throw yt::Failure(slow.path + ": the remaining fraction changes sign at " +
                              yt::format_number(series.time[k]) + " s, inside the tail fit");
        double w = v * v, x = series.time[k], y = std::log(v);
        s0 += w;
        s1 += w * x;
        s2 += w * x * x;
        sy += w * y;
        sxy += w * x * y;
        ++points;
    }
    if (points < 5)
        throw yt::Failure(slow.path + ": fewer than 5 samples in the tail fit");
    double slope = (s0 * sxy - s1 * sy) / (s0 * s2 - s1 * s1);
    double intercept = (sy - slope * s1) / s0;
    if (!(slope < 0))
        throw yt::Failure(slow.path + ": the remaining fraction does not decay in the tail fit");
    double tau = -1 / slope, squares = 0;
    for (std::size_t k = 0; k <= last; ++k)
        if (series.time[k] >= fit_from) {
            double r = std::log(series.value[k] * sign) - (intercept + slope * series.time[k]);
            squares += series.value[k] * series.value[k] * r * r;
        }

    // table
    FILE* table = yt::open_output(out_path);
    std::fprintf(table, "# DAC step response, remaining fraction of the ring current's step (tools/dacresponse)\n");
    std::fprintf(table, "# run: %s\n", run_text.c_str());
    std::fprintf(table, "# step = %s\n", yt::format_number(step_size).c_str());
    std::fprintf(table, "# tail_tau_ns = %.6g\n", tau * 1e9);
    auto row = [&](double t) { std::fprintf(table, "%.6g %.6g\n", t * 1e9, series.at(t)); };
    const double eps = 1e-15;
    double t = 0;
    for (int k = 0; t < 20e-9 - eps && t < fast_end; t = ++k * 0.1e-9)
        row(t);
    for (int k = 0; t < 100e-9 - eps && t < fast_end; t = 20e-9 + ++k * 0.5e-9)
        row(t);
    for (int k = 0; t < fast_end - eps; t = 100e-9 + ++k * 2e-9)
        row(t);
    for (int k = std::ceil(t / 100e-9 - 1e-9); k * 100e-9 <= end + eps; ++k)
        row(k * 100e-9);
    yt::close_output(table, out_path);

    yt::print_value("step_na", step * 1e9);
    yt::print_value("x_before_a", before);
    yt::print_value("final_a", final_value);
    yt::print_value("settle_s", settled);
    yt::print_value("overshoot_pct", std::max(0.0, -lowest) * 100);
    yt::print_value("wrong_way_pct", std::max(0.0, highest - 1) * 100);
    yt::print_value("remaining_end", series.value[last]);
    yt::print_value("end_s", end);
    yt::print_value("tail_tau_s", tau);
    yt::print_value("tail_fit_rms", std::sqrt(squares / s0));
    if (options.has("at"))
        yt::print_value("remaining_at", series.at(options.required_number("at")));
    if (options.has("bypass")) {
        yt::print_value("bypass_open_s", bypass_open);
        yt::print_value("bypass_peak_s", peak_time);
        yt::print_value("bypass_error_na", peak_error * 1e9);
        yt::print_value("bypass_error_frac", peak_error / (before - final_value));
        yt::print_value("bypass_decay_s", bypass_decay);
    }
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("dacresponse", help_text, argc, argv, run,
                        {"fast", "slow", "col", "start", "final", "step", "run", "out", "tol", "fit-from", "bypass",
                         "level", "at"},
                        {});
}
