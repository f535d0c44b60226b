// Ring frequency after each loop update, transistors against the loop model, on a ratio step
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: stepcompare FILE --lo NAME --ref NAME --update NAME --level V --write-after T\n"
    "                   --model STEPFILE --step-hz HZ [--out TABLE]\n"
    "\n"
    "Compares the ring frequency after each fine-loop update of a transistor run with\n"
    "the loop model's run of the same ratio step. FILE is the transistor run's wrdata\n"
    "waveform with the LO (--lo), the reference clock at the logic (--ref) and the\n"
    "update strobe (--update). STEPFILE is the --out file of `yt_model step`, one row\n"
    "\"cycle update fine freq_hz\" for every cycle from the write on, with update 1 on\n"
    "the model's update cycles and freq_hz the ring frequency of the period after.\n"
    "\n"
    "The write is taken on the first rising ref edge after --write-after, which is\n"
    "cycle 0. An update strobe that rises after ref edge k belongs to cycle k, and the\n"
    "period after it runs from ref edge k + 1 to k + 2, as in the model. Its frequency\n"
    "is (n - 1) / (t_last - t_first) over the n rising LO crossings inside it. The two\n"
    "rings are compared in the period after every cycle on which either loop updates,\n"
    "up to the last cycle whose period ends inside the data, so an update that one\n"
    "loop makes and the other does not is compared too.\n"
    "\n"
    "  step_dev_pct            largest |f_transistors - f_model| over those periods, in\n"
    "                          percent of --step-hz (the frequency step of the ratio step)\n"
    "  step_worst_cycle        the cycle where it lies\n"
    "  step_updates            transistor updates compared\n"
    "  step_model_updates      model updates compared\n"
    "  step_unmatched_updates  cycles on which only one of the two updates\n"
    "  step_final_mhz          transistor ring frequency after the last compared cycle\n"
    "  model_final_mhz         model ring frequency after the last compared cycle\n"
    "\n"
    "--out writes \"cycle update update_model freq_hz freq_model_hz dev_pct\" per cycle\n"
    "compared. It fails when either side has no update after the write, when the model\n"
    "has no row for a cycle compared, or when a period holds fewer than 3 LO edges.\n";

std::vector<double> rising_edges(const yt::Waveform& wave, std::size_t column, double level)
{
    std::vector<yt::Crossing> all;
    yt::find_crossings(wave, column, level, 0, all);
    std::vector<double> edges;
    for (const auto& crossing : all)
        if (crossing.rising)
            edges.push_back(crossing.time);
    return edges;
}

// The transistor run: update cycles after the write, and the ring frequency of the period after
// any cycle
struct Transistors {
    std::string path, lo;
    std::vector<double> lo_edges, ref_edges;
    long write_index = 0;
    std::vector<long> updates;

    long last_cycle() const { return long(ref_edges.size()) - 3 - write_index; }

    double frequency(long cycle) const
    {
        auto edge = std::size_t(cycle + write_index);
        double from = ref_edges[edge + 1], to = ref_edges[edge + 2];
        auto first = std::lower_bound(lo_edges.begin(), lo_edges.end(), from);
        auto last = std::upper_bound(lo_edges.begin(), lo_edges.end(), to);
        long count = long(last - first);
        if (count < 3)
            throw yt::Failure(path + ": " + std::to_string(count) + " rising edges of " + lo + " between " +
                              yt::format_number(from) + " and " + yt::format_number(to) + " s, need at least 3");
        return double(count - 1) / (*(last - 1) - *first);
    }
};

Transistors read_transistors(const yt::Options& options, const std::string& path)
{
    Transistors run;
    run.path = path;
    run.lo = options.required("lo");
    std::string ref = options.required("ref"), update = options.required("update");
    double level = options.required_number("level");
    double write_after = options.required_number("write-after");
    yt::Waveform wave = yt::read_waveform(path, {run.lo, ref, update});

    run.lo_edges = rising_edges(wave, 0, level);
    run.ref_edges = rising_edges(wave, 1, level);
    auto strobes = rising_edges(wave, 2, level);

    auto write = std::upper_bound(run.ref_edges.begin(), run.ref_edges.end(), write_after);
    if (write == run.ref_edges.end())
        throw yt::Failure(path + ": no rising edge of " + ref + " after " + yt::format_number(write_after) + " s");
    run.write_index = long(write - run.ref_edges.begin());

    for (double strobe : strobes) {
        // the ref edge that raised the strobe
        auto edge = long(std::upper_bound(run.ref_edges.begin(), run.ref_edges.end(), strobe) - run.ref_edges.begin()) - 1;
        long cycle = edge - run.write_index;
        if (cycle >= 0 && cycle <= run.last_cycle())
            run.updates.push_back(cycle);
    }
    return run;
}

struct ModelCycle {
    bool update;
    double frequency;
};

std::vector<ModelCycle> read_model(const std::string& path)
{
    auto rows = yt::read_table(path, 4);
    std::vector<ModelCycle> cycles;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (rows[i][0] != double(i) || (rows[i][1] != 0 && rows[i][1] != 1) || !(rows[i][3] > 0))
            throw yt::Failure(path + ": row " + std::to_string(i + 1) + " is not \"" + std::to_string(i) +
                              " update fine freq_hz\"");
        cycles.push_back({rows[i][1] == 1, rows[i][3]});
    }
    return cycles;
}

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected exactly one waveform file");
    double step = options.required_number("step-hz");
    if (!(step > 0))
        throw yt::UsageError("--step-hz must be positive");
    std::string model_path = options.required("model");

    auto transistors = read_transistors(options, options.positional[0]);
    auto model = read_model(model_path);
    if (transistors.updates.empty())
        throw yt::Failure(options.positional[0] + ": no update after the write with a whole period after it");

    // cycles to compare: every update of either side up to the last whole period
    long last = transistors.last_cycle();
    std::vector<long> cycles = transistors.updates;
    long model_updates = 0;
    for (long cycle = 0; cycle <= last && cycle < long(model.size()); ++cycle)
        if (model[std::size_t(cycle)].update) {
            cycles.push_back(cycle);
            ++model_updates;
        }
    if (model_updates == 0)
        throw yt::Failure(model_path + ": no update after the write");
    std::sort(cycles.begin(), cycles.end());
    cycles.erase(std::unique(cycles.begin(), cycles.end()), cycles.end());

    FILE* out = options.has("out") ? yt::open_output(options.get("out")) : nullptr;
    if (out)
        std::fprintf(out, "# cycle update update_model freq_hz freq_model_hz dev_pct\n");
    double worst = -1, final_transistors = 0, final_model = 0;
    long worst_cycle = 0, unmatched = 0;
    for (long cycle : cycles) {
        if (cycle >= long(model.size()))
            throw yt::Failure(model_path + ": no row for cycle " + std::to_string(cycle));
        bool transistor_update = std::binary_search(transistors.updates.begin(), transistors.updates.end(), cycle);
        const auto& row = model[std::size_t(cycle)];
        double frequency = transistors.frequency(cycle);
        double deviation = 100 * std::fabs(frequency - row.frequency) / step;
        if (deviation > worst) {
            worst = deviation;
            worst_cycle = cycle;
        }
        if (transistor_update != row.update)
            ++unmatched;
        final_transistors = frequency;
        final_model = row.frequency;
        if (out)
            std::fprintf(out, "%ld %d %d %.1f %.1f %.3f\n", cycle, int(transistor_update), int(row.update), frequency,
                         row.frequency, deviation);
    }
    if (out)
        yt::close_output(out, options.get("out"));

    yt::print_value("step_dev_pct", worst);
    yt::print_count("step_worst_cycle", worst_cycle);
    yt::print_count("step_updates", long(transistors.updates.size()));
    yt::print_count("step_model_updates", model_updates);
    yt::print_count("step_unmatched_updates", unmatched);
    yt::print_value("step_final_mhz", final_transistors / 1e6);
    yt::print_value("model_final_mhz", final_model / 1e6);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("stepcompare", help_text, argc, argv, run,
                        {"lo", "ref", "update", "level", "write-after", "model", "step-hz", "out"}, {});
}
