// Distribution of one model figure over the runs of a sweep, one run per ratio and seed
#include "common.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: sweepstats DIR --figure NAME --ratios LIST --seeds LIST [--unheld TEXT] [--limit X]\n"
    "                  [--by-ratio FILE]\n"
    "\n"
    "DIR holds one model run for every ratio and seed of the comma-separated lists, as\n"
    "rRATIO_sSEED.out (its stdout), .err (its stderr) and .rc (its exit code). Every\n"
    "line of a .out file is a '#' comment or 'name = number', and a run that exits 0\n"
    "prints the figure NAME and PREFIX_ratio and PREFIX_seed equal to its own, PREFIX\n"
    "being NAME up to its first underscore. A run that exits non-zero with one stderr\n"
    "line containing --unheld (default 'no lock flag within') never held a lock: it\n"
    "is counted, and has no figure. Any other run, a missing file or a line that does\n"
    "not parse fails.\n"
    "\n"
    "Prints runs, judged_runs (runs with a figure), unheld_runs, worst (the largest\n"
    "figure, the first in list order among equals), worst_ratio, worst_seed, p99 (the\n"
    "nearest-rank 99th percentile) and mean over the judged runs, with --limit\n"
    "over_limit_runs (figures above X), and the sum over the runs of every figure whose\n"
    "name ends in _runs or is false_slips, under its own name. --by-ratio writes\n"
    "'ratio runs unheld worst worst_seed p99 mean' for every ratio.\n";

struct Run {
    int ratio = 0;
    int seed = 0;
    bool judged = false;
    double figure = 0;
};

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw yt::Failure(path + ": cannot read file");
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

std::vector<int> parse_ints(const std::string& text, const std::string& what)
{
    std::vector<int> values;
    for (const auto& item : yt::split(text, ',')) {
        double value = yt::parse_number(item, what);
        if (value != std::floor(value) || value < 0 || value > 1e9)
            throw yt::UsageError(what + ": '" + item + "' is not a whole number");
        values.push_back(int(value));
    }
    if (values.empty())
        throw yt::UsageError(what + " is empty");
    return values;
}

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

// "name = number" lines of one run, comments and blank lines skipped
std::map<std::string, double> read_figures(const std::string& path)
{
    std::map<std::string, double> figures;
    std::istringstream text(read_text(path));
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        std::string body = trim(line);
        if (body.empty() || body[0] == '#')
            continue;
        std::size_t equals = body.find(" = ");
        std::string name = equals == std::string::npos ? "" : body.substr(0, equals);
        bool named = !name.empty() && std::all_of(name.begin(), name.end(), [](char c) {
            return std::isalnum((unsigned char)c) || c == '_';
        });
        double value = 0;
        try {
            if (named)
                value = yt::parse_number(trim(body.substr(equals + 3)), name);
        } catch (const std::exception&) {
            named = false;
        }
        if (!named)
            throw yt::Failure(path + ": line " + std::to_string(number) + " does not parse: '" + body + "'");
        if (!figures.emplace(name, value).second)
            throw yt::Failure(path + ": " + name + " printed twice");
    }
    return figures;
}

bool ends_with(const std::string& text, const std::string& tail)
{
    return text.size() >= tail.size() && text.compare(text.size() - tail.size(), tail.size(), tail) == 0;
}

struct Summary {
    std::size_t runs = 0, judged = 0, unheld = 0, over = 0;
    double worst = 0, p99 = 0, mean = 0;
    int worst_ratio = 0, worst_seed = 0;
};

Summary summarize(const std::vector<Run>& runs, bool limited, double limit)
{
    Summary summary;
    std::vector<double> values;
    double total = 0;
    for (const auto& run : runs) {
        ++summary.runs;
        if (!run.judged) {
            ++summary.unheld;
            continue;
        }
        if (values.empty() || run.figure > summary.worst) {
            summary.worst = run.figure;
            summary.worst_ratio = run.ratio;
            summary.worst_seed = run.seed;
        }
        if (limited && run.figure > limit)
            ++summary.over;
        values.push_back(run.figure);
        total += run.figure;
    }
    summary.judged = values.size();
    if (values.empty())
        return summary;
    std::sort(values.begin(), values.end());
    std::size_t rank = std::size_t(std::ceil(0.99 * double(values.size())));
    summary.p99 = values[std::max<std::size_t>(rank, 1) - 1];
    summary.mean = total / double(values.size());
    return summary;
}

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected one DIR");
    const std::string dir = options.positional[0];
    const std::string figure = options.required("figure");
    const auto ratios = parse_ints(options.required("ratios"), "--ratios");
    const auto seeds = parse_ints(options.required("seeds"), "--seeds");
    const std::string unheld_text = options.get("unheld", "no lock flag within");
    const bool limited = options.has("limit");
    const double limit = options.number("limit", 0);
    const std::string prefix = figure.substr(0, figure.find('_'));
    if (prefix.empty() || prefix == figure)
        throw yt::UsageError("--figure " + figure + " has no PREFIX_ before its name");

    std::vector<Run> runs;
    std::map<std::string, double> sums;
    for (int ratio : ratios)
        for (int seed : seeds) {
            const std::string base = dir + "/r" + std::to_string(ratio) + "_s" + std::to_string(seed);
            Run run;
            run.ratio = ratio;
            run.seed = seed;

            std::string rc_text = trim(read_text(base + ".rc"));
            if (rc_text.empty() || rc_text.find_first_not_of("0123456789") != std::string::npos)
                throw yt::Failure(base + ".rc: not an exit code: '" + rc_text + "'");
            auto figures = read_figures(base + ".out");

            if (rc_text != "0") {
                std::string error = trim(read_text(base + ".err"));
                if (error.empty() || error.find('\n') != std::string::npos ||
                    error.find(unheld_text) == std::string::npos)
                    throw yt::Failure(base + ": exit " + rc_text + ": " +
                                      (error.empty() ? "no message" : error.substr(0, error.find('\n'))));
            } else {
                for (const std::string& name : {figure, prefix + "_ratio", prefix + "_seed"})
                    if (!figures.count(name))
                        throw yt::Failure(base + ".out: no " + name);
                if (figures[prefix + "_ratio"] != ratio || figures[prefix + "_seed"] != seed)
                    throw yt::Failure(base + ".out: printed ratio " + yt::format_number(figures[prefix + "_ratio"]) +
                                      " seed " + yt::format_number(figures[prefix + "_seed"]) + ", not its own");
                run.judged = true;
                run.figure = figures[figure];
                if (!std::isfinite(run.figure))
                    throw yt::Failure(base + ".out: " + figure + " is not finite");
            }
            for (const auto& [name, value] : figures)
                if (ends_with(name, "_runs") || name == "false_slips")
                    sums[name] += value;
            runs.push_back(run);
        }

    Summary summary = summarize(runs, limited, limit);
    if (!summary.judged)
        throw yt::Failure(dir + ": none of " + std::to_string(summary.runs) + " runs printed " + figure);

    yt::print_count("runs", (long long)summary.runs);
    yt::print_count("judged_runs", (long long)summary.judged);
    yt::print_count("unheld_runs", (long long)summary.unheld);
    yt::print_value("worst", summary.worst);
    yt::print_count("worst_ratio", summary.worst_ratio);
    yt::print_count("worst_seed", summary.worst_seed);
    yt::print_value("p99", summary.p99);
    yt::print_value("mean", summary.mean);
    if (limited)
        yt::print_count("over_limit_runs", (long long)summary.over);
    for (const auto& [name, value] : sums)
        yt::print_value(name, value);

    if (options.has("by-ratio")) {
        const std::string path = options.get("by-ratio");
        FILE* file = yt::open_output(path);
        std::fprintf(file, "# ratio runs unheld worst worst_seed p99 mean (%s)\n", figure.c_str());
        for (int ratio : ratios) {
            std::vector<Run> own;
            for (const auto& run : runs)
                if (run.ratio == ratio)
                    own.push_back(run);
            Summary part = summarize(own, false, 0);
            if (part.judged)
                std::fprintf(file, "%d %zu %zu %.6g %d %.6g %.6g\n", ratio, part.runs, part.unheld, part.worst,
                             part.worst_seed, part.p99, part.mean);
            else
                std::fprintf(file, "%d %zu %zu - - - -\n", ratio, part.runs, part.unheld);
        }
        yt::close_output(file, path);
    }
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("sweepstats", help_text, argc, argv, run,
                        {"figure", "ratios", "seeds", "unheld", "limit", "by-ratio"}, {});
}
