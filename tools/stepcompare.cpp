// Ring frequency in every reference period after a ratio-step write, transistors against the loop model
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: stepcompare FILE --lo NAME --ref NAME --update NAME --fine NAMES --level V\n"
    "                   --write-after T --model STEPFILE --step-hz HZ [--out TABLE]\n"
    "\n"
    "Compares the ring frequency of a transistor run of a ratio step with the loop model's\n"
    "run of the same step, period by period. FILE is the transistor run's wrdata waveform\n"
    "with the LO (--lo), the reference clock at the logic (--ref), the update strobe\n"
    "(--update) and the fine code bits (--fine, comma-separated, MSB first). STEPFILE is\n"
    "the --out file of `yt_model step`, one row \"cycle update fine freq_hz\" for every\n"
    "cycle from the write on, with update 1 on the model's update cycles, fine the code\n"
    "that the logic drives from that cycle's edge, and freq_hz the ring frequency of the\n"
    "period after.\n"
    "\n"
    "The write is taken on the first rising ref edge after --write-after, which is cycle\n"
    "0, and the period after cycle k runs from ref edge k + 1 to k + 2, as in the model.\n"
    "Its frequency is (n - 1) / (t_last - t_first) over the n rising LO crossings inside\n"
    "it. Every period after a cycle from 0 to the last whose period ends inside the data\n"
    "is compared, except a period in which the code changes: on transistors a fine bit\n"
    "crosses the level between its two edges, in the model the fine code of cycle k + 1\n"
    "differs from that of cycle k. The model must therefore list one cycle more than the\n"
    "transistor run holds. An update strobe that rises after ref edge k belongs to cycle k.\n"
    "\n"
    "  step_dev_pct            largest |f_transistors - f_model| over the periods compared,\n"
    "                          in percent of --step-hz (the frequency step of the ratio step)\n"
    "  step_worst_cycle        the cycle whose period it lies in\n"
    "  step_periods            periods compared\n"
    "  step_skipped_periods    periods left out because a code changes in them\n"
    "  step_update_dev_pct     the same difference over the periods after the cycles on which\n"
    "                          either loop updates, whether the code changes in them or not\n"
    "  step_updates            transistor updates\n"
    "  step_model_updates      model updates\n"
    "  step_unmatched_updates  cycles on which only one of the two updates\n"
    "  step_final_code         transistor fine code in the last period compared\n"
    "  step_final_mhz          transistor ring frequency in that period\n"
    "  model_final_code        model fine code in that period\n"
    "  model_final_mhz         model ring frequency in that period\n"
    "\n"
    "--out writes \"cycle update update_model fine fine_model freq_hz freq_model_hz dev_pct\n"
    "compared\" for every period after a cycle. It fails when either side has no update\n"
    "after the write, when the model has no row for a cycle needed, when no period is left\n"
    "to compare, or when a period holds fewer than 3 LO edges.\n";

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

// The transistor run: update cycles after the write, and the ring frequency and fine code of the
// period after any cycle
struct Transistors {
    std::string path, lo;
    std::vector<double> lo_edges, ref_edges, code_crossings;
    long write_index = 0;
    std::vector<long> updates;
    yt::Waveform wave;
    std::size_t first_bit = 3, bits = 0;
    double level = 0;

    long last_cycle() const { return long(ref_edges.size()) - 3 - write_index; }

    std::pair<double, double> period(long cycle) const
    {
        auto edge = std::size_t(cycle + write_index);
        return {ref_edges[edge + 1], ref_edges[edge + 2]};
    }

    double frequency(long cycle) const
    {
        auto [from, to] = period(cycle);
        auto first = std::lower_bound(lo_edges.begin(), lo_edges.end(), from);
        auto last = std::upper_bound(lo_edges.begin(), lo_edges.end(), to);
        long count = long(last - first);
        if (count < 3)
            throw yt::Failure(path + ": " + std::to_string(count) + " rising edges of " + lo + " between " +
                              yt::format_number(from) + " and " + yt::format_number(to) + " s, need at least 3");
        return double(count - 1) / (*(last - 1) - *first);
    }

    bool code_changes(long cycle) const
    {
        auto [from, to] = period(cycle);
        auto crossing = std::upper_bound(code_crossings.begin(), code_crossings.end(), from);
        return crossing != code_crossings.end() && *crossing < to;
    }

    // read in the middle of the period, where the logic's outputs have long settled
    int code(long cycle) const
    {
        auto [from, to] = period(cycle);
        int value = 0;
        for (std::size_t bit = 0; bit < bits; ++bit)
            value = 2 * value + (wave.at(first_bit + bit, 0.5 * (from + to)) > level ? 1 : 0);
        return value;
    }
};

Transistors read_transistors(const yt::Options& options, const std::string& path)
{
    Transistors run;
    run.path = path;
    run.lo = options.required("lo");
    std::string ref = options.required("ref"), update = options.required("update");
    auto fine = yt::split(options.required("fine"), ',');
    if (fine.empty() || fine.size() > 16)
        throw yt::UsageError("--fine takes 1 to 16 code bits");
    run.bits = fine.size();
    run.level = options.required_number("level");
    double write_after = options.required_number("write-after");
    std::vector<std::string> columns{run.lo, ref, update};
    columns.insert(columns.end(), fine.begin(), fine.end());
    run.wave = yt::read_waveform(path, columns);

    run.lo_edges = rising_edges(run.wave, 0, run.level);
    run.ref_edges = rising_edges(run.wave, 1, run.level);
    auto strobes = rising_edges(run.wave, 2, run.level);
    for (std::size_t bit = 0; bit < run.bits; ++bit) {
        std::vector<yt::Crossing> crossings;
        yt::find_crossings(run.wave, run.first_bit + bit, run.level, 0, crossings);
        for (const auto& crossing : crossings)
            run.code_crossings.push_back(crossing.time);
    }
    std::sort(run.code_crossings.begin(), run.code_crossings.end());

    auto write = std::upper_bound(run.ref_edges.begin(), run.ref_edges.end(), write_after);
    if (write == run.ref_edges.end())
        throw yt::Failure(path + ": no rising edge of " + ref + " after " + yt::format_number(write_after) + " s");
    run.write_index = long(write - run.ref_edges.begin());
    if (run.last_cycle() < 0)
        throw yt::Failure(path + ": no whole period after the write");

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
    int fine;
    double frequency;
};

std::vector<ModelCycle> read_model(const std::string& path)
{
    auto rows = yt::read_table(path, 4);
    std::vector<ModelCycle> cycles;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (rows[i][0] != double(i) || (rows[i][1] != 0 && rows[i][1] != 1) || rows[i][2] < 0 ||
            rows[i][2] != std::floor(rows[i][2]) || !(rows[i][3] > 0))
            throw yt::Failure(path + ": row " + std::to_string(i + 1) + " is not \"" + std::to_string(i) +
                              " update fine freq_hz\"");
        cycles.push_back({rows[i][1] == 1, int(rows[i][2]), rows[i][3]});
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
    long last = transistors.last_cycle();
    if (long(model.size()) < last + 2)
        throw yt::Failure(model_path + ": no row for cycle " + std::to_string(model.size()) + ", need rows up to " +
                          std::to_string(last + 1));
    if (transistors.updates.empty())
        throw yt::Failure(options.positional[0] + ": no update after the write with a whole period after it");
    long model_updates = 0;
    for (long cycle = 0; cycle <= last; ++cycle)
        model_updates += model[std::size_t(cycle)].update ? 1 : 0;
    if (model_updates == 0)
        throw yt::Failure(model_path + ": no update after the write");

    FILE* out = options.has("out") ? yt::open_output(options.get("out")) : nullptr;
    if (out)
        std::fprintf(out, "# cycle update update_model fine fine_model freq_hz freq_model_hz dev_pct compared\n");
    double worst = -1, update_worst = -1, final_transistors = 0, final_model = 0;
    long worst_cycle = 0, periods = 0, skipped = 0, unmatched = 0;
    int final_code = 0, final_model_code = 0;
    for (long cycle = 0; cycle <= last; ++cycle) {
        bool transistor_update = std::binary_search(transistors.updates.begin(), transistors.updates.end(), cycle);
        const auto& row = model[std::size_t(cycle)];
        int model_code = model[std::size_t(cycle + 1)].fine;
        bool changes = transistors.code_changes(cycle) || model_code != row.fine;
        double frequency = transistors.frequency(cycle);
        double deviation = 100 * std::fabs(frequency - row.frequency) / step;
        int code = transistors.code(cycle);

        if (transistor_update != row.update)
            ++unmatched;
        if (transistor_update || row.update)
            update_worst = std::max(update_worst, deviation);
        if (changes) {
            ++skipped;
        } else {
            ++periods;
            if (deviation > worst) {
                worst = deviation;
                worst_cycle = cycle;
            }
            final_transistors = frequency;
            final_model = row.frequency;
            final_code = code;
            final_model_code = model_code;
        }
        if (out)
            std::fprintf(out, "%ld %d %d %d %d %.1f %.1f %.3f %d\n", cycle, int(transistor_update), int(row.update),
                         code, model_code, frequency, row.frequency, deviation, int(!changes));
    }
    if (out)
        yt::close_output(out, options.get("out"));
    if (periods == 0)
        throw yt::Failure(options.positional[0] + ": a code changes in every period after the write");

    yt::print_value("step_dev_pct", worst);
    yt::print_count("step_worst_cycle", worst_cycle);
    yt::print_count("step_periods", periods);
    yt::print_count("step_skipped_periods", skipped);
    yt::print_value("step_update_dev_pct", update_worst);
    yt::print_count("step_updates", long(transistors.updates.size()));
    yt::print_count("step_model_updates", model_updates);
    yt::print_count("step_unmatched_updates", unmatched);
    yt::print_count("step_final_code", final_code);
    yt::print_value("step_final_mhz", final_transistors / 1e6);
    yt::print_count("model_final_code", final_model_code);
    yt::print_value("model_final_mhz", final_model / 1e6);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("stepcompare", help_text, argc, argv, run,
                        {"lo", "ref", "update", "fine", "level", "write-after", "model", "step-hz", "out"}, {});
}
