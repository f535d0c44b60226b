// Edge times, frequency and ring sextant counts from a wrdata waveform
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: edges FILE --col NAME --level V [--falling] [--hyst V] [--from T] [--to T]\n"
    "             [--min-edges N] [--out EDGEFILE]\n"
    "       edges FILE --ring A,B,C --level V --ref REFFILE --out COUNTFILE [--hyst V]\n"
    "             [--from T] [--to T]\n"
    "       edges FILE --duty --col NAME (--level V | --half-of SUPPLY) [--hyst V]\n"
    "             [--from T] [--to T] [--min-cycles N]\n"
    "\n"
    "Edge mode finds the rising (or, with --falling, falling) crossings of column NAME\n"
    "through level V, by linear interpolation between samples, inside [--from, --to]\n"
    "(default: the whole file). It prints\n"
    "  edges = n, freq_hz = (n-1)/(t_last - t_first), t_first_s, t_last_s\n"
    "and with --out writes every edge time, one per line. It fails with fewer than\n"
    "--min-edges edges (default 2).\n"
    "\n"
    "Ring mode counts the crossings of the three ring nodes A, B and C through V in\n"
    "either direction, i.e. the ring's state changes, between consecutive times of\n"
    "REFFILE (one time per line, e.g. the --out of an edge run on the reference).\n"
    "It writes one count per reference interval to COUNTFILE and prints\n"
    "  intervals, ring_steps_min, ring_steps_max, ring_steps_mean, invalid_states\n"
    "where invalid_states counts the entries into state 000 or 111.\n"
    "\n"
    "Duty mode takes every whole cycle of NAME inside [--from, --to], from one rising\n"
    "crossing to the next, and the share of it that NAME spends above the level: V, or\n"
    "with --half-of half of column SUPPLY at each sample. It prints\n"
    "  cycles, duty_pct (mean over the cycles), duty_min_pct, duty_max_pct, freq_hz\n"
    "and fails with fewer than --min-cycles whole cycles (default 2).\n"
    "\n"
    "--hyst V arms a crossing only after the signal has been V beyond the level on\n"
    "the other side, which rejects ringing around the threshold (default 0).\n"
    "Columns are chosen by name as written by wrdata (v(lo) or lo).\n";

void edge_mode(const yt::Options& options, const std::string& path)
{
    std::string name = options.required("col");
    double level = options.required_number("level");
    double hysteresis = options.number("hyst", 0);
    bool rising = !options.has("falling");
    double min_edges = options.number("min-edges", 2);

    yt::Waveform wave = yt::read_waveform(path, {name});
    yt::Window window = yt::resolve_window(wave, options, 2);

    std::vector<yt::Crossing> all;
    yt::find_crossings(wave, 0, level, hysteresis, all);
    std::vector<double> edges;
    for (const auto& crossing : all)
        if (crossing.rising == rising && crossing.time >= window.from && crossing.time <= window.to)
            edges.push_back(crossing.time);

    if (edges.size() < std::max(2.0, min_edges))
        throw yt::Failure(path + ": " + std::to_string(edges.size()) + (rising ? " rising" : " falling") +
                          " edges of " + name + " in the window, need at least " +
                          std::to_string(int(std::max(2.0, min_edges))));

    if (options.has("out")) {
        std::string out_path = options.get("out");
        FILE* out = yt::open_output(out_path);
        for (double time : edges)
            std::fprintf(out, "%.15e\n", time);
        yt::close_output(out, out_path);
    }

    double span = edges.back() - edges.front();
    yt::print_count("edges", static_cast<long long>(edges.size()));
    yt::print_value("freq_hz", double(edges.size() - 1) / span);
    yt::print_value("t_first_s", edges.front());
    yt::print_value("t_last_s", edges.back());
}

void ring_mode(const yt::Options& options, const std::string& path)
{
    auto names = yt::split(options.required("ring"), ',');
    if (names.size() != 3)
        throw yt::UsageError("--ring needs three column names separated by commas");
    double level = options.required_number("level");
    double hysteresis = options.number("hyst", 0);
    std::string reference_path = options.required("ref");
    std::string out_path = options.required("out");

    yt::Waveform wave = yt::read_waveform(path, names);

    // reference times
    auto rows = yt::read_table(reference_path, 1);
    double from = options.number("from", -HUGE_VAL), to = options.number("to", HUGE_VAL);
    std::vector<double> reference;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        if (k > 0 && !(rows[k][0] > rows[k - 1][0]))
            throw yt::Failure(reference_path + ": reference times do not increase at entry " +
                              std::to_string(k + 1));
        if (rows[k][0] >= from && rows[k][0] <= to)
            reference.push_back(rows[k][0]);
    }
    if (reference.size() < 2)
        throw yt::Failure(reference_path + ": " + std::to_string(reference.size()) +
                          " reference times in the window, need at least 2");
    if (reference.front() < wave.time.front() || reference.back() > wave.time.back())
        throw yt::Failure(path + ": data does not cover the reference times " +
                          yt::format_number(reference.front()) + " .. " + yt::format_number(reference.back()) + " s");
    std::size_t inside = wave.lower(reference.back()) - wave.lower(reference.front());
    if (inside < 2 * (reference.size() - 1))
        throw yt::Failure(path + ": " + std::to_string(inside) + " points between the reference times, need at least " +
                          std::to_string(2 * (reference.size() - 1)));

    std::vector<yt::Crossing> crossings;
    for (std::size_t c = 0; c < 3; ++c)
        yt::find_crossings(wave, c, level, hysteresis, crossings);
    std::sort(crossings.begin(), crossings.end(),
              [](const yt::Crossing& a, const yt::Crossing& b) { return a.time < b.time; });

    // ring state at the first reference time
    int state = 0;
    for (std::size_t c = 0; c < 3; ++c)
        if (wave.at(c, reference.front()) >= level)
            state |= 4 >> c;

    std::vector<long long> counts(reference.size() - 1, 0);
    long long invalid = 0;
    std::size_t interval = 0;
    for (const auto& crossing : crossings) {
        if (crossing.time < reference.front())
            continue;
        if (crossing.time >= reference.back())
            break;
        while (crossing.time >= reference[interval + 1])
            ++interval;
        ++counts[interval];
        int bit = 4 >> crossing.column;
        state = crossing.rising ? (state | bit) : (state & ~bit);
        if (state == 0 || state == 7)
            ++invalid;
    }

    FILE* out = yt::open_output(out_path);
    for (long long count : counts)
        std::fprintf(out, "%lld\n", count);
    yt::close_output(out, out_path);

    long long total = 0;
    for (long long count : counts)
        total += count;
    yt::print_count("intervals", static_cast<long long>(counts.size()));
    yt::print_count("ring_steps_min", *std::min_element(counts.begin(), counts.end()));
    yt::print_count("ring_steps_max", *std::max_element(counts.begin(), counts.end()));
    yt::print_value("ring_steps_mean", double(total) / double(counts.size()));
    yt::print_count("invalid_states", invalid);
}

void duty_mode(const yt::Options& options, const std::string& path)
{
    std::string name = options.required("col");
    double hysteresis = options.number("hyst", 0);
    double min_cycles = options.number("min-cycles", 2);
    if (options.has("level") == options.has("half-of"))
        throw yt::UsageError("--duty takes exactly one of --level and --half-of");

    // the signal less its level, which then crosses zero
    yt::Waveform wave;
    double level = 0;
    if (options.has("half-of")) {
        wave = yt::read_waveform(path, {name, options.get("half-of")});
        for (std::size_t i = 0; i < wave.time.size(); ++i)
            wave.columns[0][i] -= 0.5 * wave.columns[1][i];
    } else {
        wave = yt::read_waveform(path, {name});
        level = options.required_number("level");
    }
    yt::Window window = yt::resolve_window(wave, options, 2);

    std::vector<yt::Crossing> all;
    yt::find_crossings(wave, 0, level, hysteresis, all);
    std::vector<yt::Crossing> inside;
    for (const auto& crossing : all)
        if (crossing.time >= window.from && crossing.time <= window.to)
            inside.push_back(crossing);

    std::vector<double> duty;
    double first_rise = 0, last_rise = 0;
    std::size_t k = 0;
    while (k < inside.size() && !inside[k].rising)
        ++k;
    while (k < inside.size()) {
        std::size_t next = k + 1;
        while (next < inside.size() && !inside[next].rising)
            ++next;
        if (next == inside.size())
            break;
        if (next - k != 2)
            throw yt::Failure(path + ": " + std::to_string(next - k - 1) + " falling crossings of " + name +
                              " in the cycle from " + yt::format_number(inside[k].time) + " s, expected 1");
        double period = inside[next].time - inside[k].time;
        duty.push_back((inside[k + 1].time - inside[k].time) / period);
        if (duty.size() == 1)
            first_rise = inside[k].time;
        last_rise = inside[next].time;
        k = next;
    }
    if (duty.size() < std::max(1.0, min_cycles))
        throw yt::Failure(path + ": " + std::to_string(duty.size()) + " whole cycles of " + name +
                          " in the window, need at least " + std::to_string(int(std::max(1.0, min_cycles))));

    double sum = 0;
    for (double share : duty)
        sum += share;
    yt::print_count("cycles", static_cast<long long>(duty.size()));
    yt::print_value("duty_pct", 100 * sum / double(duty.size()));
    yt::print_value("duty_min_pct", 100 * *std::min_element(duty.begin(), duty.end()));
    yt::print_value("duty_max_pct", 100 * *std::max_element(duty.begin(), duty.end()));
    yt::print_value("freq_hz", double(duty.size()) / (last_rise - first_rise));
}

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected exactly one waveform file");
    if (options.has("ring"))
        ring_mode(options, options.positional[0]);
    else if (options.has("duty"))
        duty_mode(options, options.positional[0]);
    else
        edge_mode(options, options.positional[0]);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("edges", help_text, argc, argv, run,
                        {"col", "level", "hyst", "from", "to", "min-edges", "out", "ring", "ref", "half-of", "min-cycles"},
                        {"falling", "duty"});
}
