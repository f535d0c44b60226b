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
    "\"cycle fine freq_hz\" for each update from the write on.\n"
    "\n"
    "The write is taken on the first rising ref edge after --write-after, which is\n"
    "cycle 0. An update strobe that rises after ref edge k belongs to cycle k, and the\n"
    "period after it runs from ref edge k + 1 to k + 2, as in the model. Its frequency\n"
    "is (n - 1) / (t_last - t_first) over the n rising LO crossings inside it. Updates\n"
    "whose period runs past the end of the data are left out, as the model leaves out\n"
    "an update in its last cycle. The i-th update after the write on transistors is\n"
    "compared with the i-th row of STEPFILE.\n"
    "\n"
    "  step_dev_pct       largest |f_transistors - f_model| over the updates, in percent\n"
    "                     of --step-hz (the frequency step of the ratio step)\n"
    "  step_worst_update  the update (1 = first after the write) where it lies\n"
    "  step_updates       updates compared\n"
    "  step_cycle_shifts  updates whose cycle differs between the two runs\n"
    "  step_final_mhz     transistor ring frequency after the last update\n"
    "  model_final_mhz    model ring frequency after the last update\n"
    "\n"
    "--out writes \"update cycle cycle_model freq_hz freq_model_hz dev_pct\" per update.\n"
    "It fails when either side has no update after the write, when the two sides\n"
    "disagree on the number of updates, or when a period holds fewer than 3 LO edges.\n";

struct Update {
    long cycle;
    double frequency;
};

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

std::vector<Update> transistor_updates(const yt::Options& options, const std::string& path)
{
    std::string lo = options.required("lo"), ref = options.required("ref"), update = options.required("update");
    double level = options.required_number("level");
    double write_after = options.required_number("write-after");
    yt::Waveform wave = yt::read_waveform(path, {lo, ref, update});

    auto lo_edges = rising_edges(wave, 0, level);
    auto ref_edges = rising_edges(wave, 1, level);
    auto strobes = rising_edges(wave, 2, level);

    auto write = std::upper_bound(ref_edges.begin(), ref_edges.end(), write_after);
    if (write == ref_edges.end())
        throw yt::Failure(path + ": no rising edge of " + ref + " after " + yt::format_number(write_after) + " s");
    auto write_index = long(write - ref_edges.begin());

    std::vector<Update> updates;
    for (double strobe : strobes) {
        // the ref edge that raised the strobe, and the period after it
        auto edge = long(std::upper_bound(ref_edges.begin(), ref_edges.end(), strobe) - ref_edges.begin()) - 1;
        if (edge < write_index)
            continue;
        if (edge + 2 >= long(ref_edges.size()))
            break;
        double from = ref_edges[std::size_t(edge + 1)], to = ref_edges[std::size_t(edge + 2)];
        auto first = std::lower_bound(lo_edges.begin(), lo_edges.end(), from);
        auto last = std::upper_bound(lo_edges.begin(), lo_edges.end(), to);
        long count = long(last - first);
        if (count < 3)
            throw yt::Failure(path + ": " + std::to_string(count) + " rising edges of " + lo + " between " +
                              yt::format_number(from) + " and " + yt::format_number(to) + " s, need at least 3");
        updates.push_back({edge - write_index, double(count - 1) / (*(last - 1) - *first)});
    }
    return updates;
}

std::vector<Update> model_updates(const std::string& path)
{
    auto rows = yt::read_table(path, 3);
    std::vector<Update> updates;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (rows[i][0] < 0 || rows[i][0] != std::floor(rows[i][0]) || !(rows[i][2] > 0))
            throw yt::Failure(path + ": row " + std::to_string(i + 1) + " is not \"cycle fine freq_hz\"");
        if (i > 0 && !(rows[i][0] > rows[i - 1][0]))
            throw yt::Failure(path + ": cycles do not increase at row " + std::to_string(i + 1));
        updates.push_back({long(rows[i][0]), rows[i][2]});
    }
    return updates;
}

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected exactly one waveform file");
    double step = options.required_number("step-hz");
    if (!(step > 0))
        throw yt::UsageError("--step-hz must be positive");
    std::string model_path = options.required("model");

    auto transistors = transistor_updates(options, options.positional[0]);
    auto model = model_updates(model_path);
    if (transistors.empty())
        throw yt::Failure(options.positional[0] + ": no update after the write with a whole period after it");
    if (model.empty())
        throw yt::Failure(model_path + ": no update after the write");
    if (transistors.size() != model.size())
        throw yt::Failure(options.positional[0] + " has " + std::to_string(transistors.size()) + " updates after the write, " +
                          model_path + " has " + std::to_string(model.size()));

    FILE* out = options.has("out") ? yt::open_output(options.get("out")) : nullptr;
    if (out)
        std::fprintf(out, "# update cycle cycle_model freq_hz freq_model_hz dev_pct\n");
    double worst = -1;
    long worst_update = 0, shifts = 0;
    for (std::size_t i = 0; i < model.size(); ++i) {
        double deviation = 100 * std::fabs(transistors[i].frequency - model[i].frequency) / step;
        if (deviation > worst) {
            worst = deviation;
            worst_update = long(i + 1);
        }
        if (transistors[i].cycle != model[i].cycle)
            ++shifts;
        if (out)
            std::fprintf(out, "%zu %ld %ld %.1f %.1f %.3f\n", i + 1, transistors[i].cycle, model[i].cycle,
                         transistors[i].frequency, model[i].frequency, deviation);
    }
    if (out)
        yt::close_output(out, options.get("out"));

    yt::print_value("step_dev_pct", worst);
    yt::print_count("step_worst_update", worst_update);
    yt::print_count("step_updates", long(model.size()));
    yt::print_count("step_cycle_shifts", shifts);
    yt::print_value("step_final_mhz", transistors.back().frequency / 1e6);
    yt::print_value("model_final_mhz", model.back().frequency / 1e6);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("stepcompare", help_text, argc, argv, run,
                        {"lo", "ref", "update", "level", "write-after", "model", "step-hz", "out"}, {});
}
