// Impulse sensitivity of a ring node from charge kicks, and phase noise from it and .noise
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;

const char* help_text =
    "usage: isf kicks FILE --ref COL --kicked COL --kicks KICKFILE --out ISFFILE\n"
    "       isf sample FILE --ref COL --cols A,B,... --points N --out POINTFILE [--lag COL]...\n"
    "       isf noise --isf ISFFILE --points POINTFILE --sense NAME:LAG ... --gain HZ_PER_A\n"
    "             --supply RAWFILE --fm HZ --fit-low HZ [--qmax C] [--out TABLE]\n"
    "\n"
    "kicks: FILE holds an unkicked reference ring node (--ref) and the same node of an\n"
    "identical copy that took charge kicks (--kicked), simulated side by side. KICKFILE\n"
    "lists one kick a line: time (s), charge (C) and target (0 for the ring node, 1 for\n"
    "the ring supply). The delay of the kicked node's crossings (both directions, at the\n"
    "reference's mid level) is averaged over each whole cycle between a kick and the next,\n"
    "leaving out the first. These means approach the settled delay geometrically, as the\n"
    "ring supply recovers, with one ratio a cycle fitted over all kicks; the settled delay\n"
    "is the last mean plus the rest of that series, and a kick's phase shift is its\n"
    "settled delay less the one before it, in radians of the reference period. Its phase\n"
    "is the kick time after the kicked node's last rising crossing, in cycles. ISFFILE gets\n"
    "'phase rad_per_coulomb' for the ring node kicks of the most common charge, sorted by\n"
    "phase. It prints\n"
    "  kicks, freq_hz, isf_rms_rad_per_fc, isf_dc_rad_per_fc, isf_max_rad_per_fc,\n"
    "  isf_min_rad_per_fc, tail_ratio (the fitted ratio a cycle), tail_pct (the largest\n"
    "  rest of a tail against the largest shift), and, when there are such kicks,\n"
    "  supply_rad_per_fc (mean of the supply kicks) and linearity_error_pct (the phase shift\n"
    "  per charge of a ring node kick of another charge less the ISF at its phase, against\n"
    "  the ISF's peak; the largest of such kicks, with its sign).\n"
    "\n"
    "sample: the last whole cycle of --ref, rising crossing to rising crossing, at N\n"
    "uniform phases. POINTFILE gets 'phase vA vB ...'. It prints period_s and swing_v\n"
    "(the reference's peak to peak over that cycle), and for each --lag column lag_1,\n"
    "lag_2, ...: the delay of its rising crossing after the reference's, in cycles.\n"
    "\n"
    "noise: POINTFILE lines hold a phase and one ngspice ASCII noise rawfile for each\n"
    "--sense, in order. Each rawfile holds the noise current into one node held at its\n"
    "sampled voltage at that phase, by generator, at the same frequencies. A sense NAME:LAG\n"
    "is a ring node whose waveform lags the kicked node by LAG cycles, so its ISF is the\n"
    "kicked node's moved by LAG. NAME:supply is the ring supply, whose sensitivity is\n"
    "2 pi times --gain (df/dI of the ring). A generator that reaches two senses A and B\n"
    "flows from one into the other and weighs by ISF_A - ISF_B; one that reaches one\n"
    "sense weighs by its ISF. White generators add ISF^2 S averaged over the cycle, and\n"
    "each flicker generator (suffix 1overf) adds the square of its mean ISF sqrt(S).\n"
    "--supply is the .noise rawfile of the supply current noise of DAC and bias\n"
    "(onoise_spectrum, A/sqrt(Hz)), which acts through --gain. It prints the total at\n"
    "  each frequency of the rawfiles, named by it (pn_100k_dbc, pn_1m_dbc, ...), the parts\n"
    "  at --fm as ring_white_dbc, ring_flicker_dbc and supply_dbc, and white_dbc_at_1mhz\n"
    "  and flicker_corner_hz of the fit a/f^2 + b/f^3 through the totals at --fit-low and --fm,\n"
    "  and with --qmax gamma_rms and gamma_dc (ISF times qmax). --out writes 'offset\n"
    "  ring_white ring_flicker supply total' in dBc/Hz from 100 kHz to 100 MHz, each\n"
    "  part straight on log scales between the rawfiles' frequencies.\n";

struct Kick {
    double time;
    double charge;
    int target;
    double phase = 0;
    double shift_rad = 0;
};

std::vector<double> crossing_times(const yt::Waveform& wave, std::size_t column, double level, int direction)
{
    std::vector<yt::Crossing> all;
    yt::find_crossings(wave, column, level, 0, all);
    std::vector<double> times;
    for (const auto& crossing : all)
        if (direction == 0 || crossing.rising == (direction > 0))
            times.push_back(crossing.time);
    return times;
}

double median_interval(const std::vector<double>& times)
{
    std::vector<double> steps;
    for (std::size_t i = 1; i < times.size(); ++i)
        steps.push_back(times[i] - times[i - 1]);
    std::nth_element(steps.begin(), steps.begin() + steps.size() / 2, steps.end());
    return steps[steps.size() / 2];
}

double wrap(double phase)
{
    return phase - std::floor(phase);
}

// ISF sampled at phases, linear between samples and periodic
struct Isf {
    std::vector<double> phase;
    std::vector<double> value;

    double at(double x) const
    {
        x = wrap(x);
        std::size_t n = phase.size();
        std::size_t i = std::upper_bound(phase.begin(), phase.end(), x) - phase.begin();
        double x0, x1, y0, y1;
        if (i == 0 || i == n) {
            x0 = phase[n - 1] - (i == 0 ? 1 : 0);
            y0 = value[n - 1];
            x1 = phase[0] + (i == n ? 1 : 0);
            y1 = value[0];
        } else {
            x0 = phase[i - 1];
            y0 = value[i - 1];
            x1 = phase[i];
            y1 = value[i];
        }
        return x1 > x0 ? y0 + (y1 - y0) * (x - x0) / (x1 - x0) : y0;
    }

    // mean of f(ISF) over the cycle on a fine uniform grid
    template <class F>
    double mean(F f) const
    {
        const int grid = 2000;
        double sum = 0;
        for (int k = 0; k < grid; ++k)
            sum += f(at((k + 0.5) / grid));
        return sum / grid;
    }
};

Isf read_isf(const std::string& path)
{
    auto rows = yt::read_table(path, 2);
    if (rows.size() < 8)
        throw yt::Failure(path + ": " + std::to_string(rows.size()) + " ISF points, need at least 8");
    Isf isf;
    for (const auto& row : rows) {
        if (row[0] < 0 || row[0] >= 1)
            throw yt::Failure(path + ": phase " + yt::format_number(row[0]) + " lies outside 0 .. 1");
        if (!isf.phase.empty() && !(row[0] > isf.phase.back()))
            throw yt::Failure(path + ": phases do not increase at " + yt::format_number(row[0]));
        isf.phase.push_back(row[0]);
        isf.value.push_back(row[1]);
    }
    return isf;
}

void kicks_mode(const yt::Options& options, const std::string& path)
{
    std::string ref_name = options.required("ref"), kicked_name = options.required("kicked");
    std::string kick_path = options.required("kicks"), out_path = options.required("out");
    const double settle_cycles = 2;

    std::vector<Kick> kicks;
    for (const auto& row : yt::read_table(kick_path, 3)) {
        if (row[2] != 0 && row[2] != 1)
            throw yt::Failure(kick_path + ": target " + yt::format_number(row[2]) + " is neither 0 nor 1");
        if (row[1] == 0)
            throw yt::Failure(kick_path + ": kick at " + yt::format_number(row[0]) + " s has no charge");
        if (!kicks.empty() && !(row[0] > kicks.back().time))
            throw yt::Failure(kick_path + ": kick times do not increase at " + yt::format_number(row[0]) + " s");
        kicks.push_back({row[0], row[1], int(row[2])});
    }
    if (kicks.size() < 8)
        throw yt::Failure(kick_path + ": " + std::to_string(kicks.size()) + " kicks, need at least 8");

    yt::Waveform wave = yt::read_waveform(path, {ref_name, kicked_name});
    const auto& ref = wave.columns[0];
    std::size_t second_half = wave.time.size() / 2;
    double low = *std::min_element(ref.begin() + second_half, ref.end());
    double high = *std::max_element(ref.begin() + second_half, ref.end());
    double level = 0.5 * (low + high);

    auto ref_all = crossing_times(wave, 0, level, 0);
    auto kicked_all = crossing_times(wave, 1, level, 0);
    auto kicked_rising = crossing_times(wave, 1, level, 1);
    auto ref_rising = crossing_times(wave, 0, level, 1);
    if (ref_rising.size() < 4)
        throw yt::Failure(path + ": " + std::to_string(ref_rising.size()) + " rising crossings of " + ref_name +
                          ", need at least 4");
    double period = median_interval(ref_rising);
    if (kicks.front().time < ref_rising.front() + settle_cycles * period)
        throw yt::Failure(kick_path + ": first kick at " + yt::format_number(kicks.front().time) +
                          " s leaves no settled cycles before it");

    // crossing-time difference, kicked minus reference, at each reference crossing
    std::vector<double> at, delay;
    for (double t : ref_all) {
        auto it = std::lower_bound(kicked_all.begin(), kicked_all.end(), t);
        double best = HUGE_VAL;
        if (it != kicked_all.end())
            best = *it - t;
        if (it != kicked_all.begin() && std::fabs(*(it - 1) - t) < std::fabs(best))
            best = *(it - 1) - t;
        if (std::fabs(best) > 0.25 * period)
            continue;
        at.push_back(t);
        delay.push_back(best);
    }

    auto window_mean = [&](double from, double to, const std::string& what) {
        double sum = 0;
        int count = 0;
        for (std::size_t i = 0; i < at.size(); ++i)
            if (at[i] >= from && at[i] < to) {
                sum += delay[i];
                ++count;
            }
        if (count < 2)
            throw yt::Failure(path + ": " + std::to_string(count) + " matched crossings " + what + ", need at least 2");
        return sum / count;
    };

    // Mean delay in each whole cycle after each kick. The first cycle holds the kick's
    // fast response; the rest decay towards the settled delay as the ring supply recovers.
    double end = wave.time.back();
    double baseline = window_mean(kicks.front().time - settle_cycles * period, kicks.front().time,
                                  "before the first kick");
    std::vector<std::vector<double>> cycle_means(kicks.size());
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        double next = k + 1 < kicks.size() ? kicks[k + 1].time : end;
        // pairs of crossings, so that each mean spans one whole cycle
        std::vector<double> inside;
        for (std::size_t i = 0; i < at.size(); ++i)
            if (at[i] > kicks[k].time + period && at[i] < next)
                inside.push_back(delay[i]);
        for (std::size_t i = 0; i + 1 < inside.size(); i += 2)
            cycle_means[k].push_back(0.5 * (inside[i] + inside[i + 1]));
        if (cycle_means[k].size() < 3)
            throw yt::Failure(kick_path + ": kick at " + yt::format_number(kicks[k].time) +
                              " s is followed by less than 4 cycles");

        auto it = std::upper_bound(kicked_rising.begin(), kicked_rising.end(), kicks[k].time);
        if (it == kicked_rising.begin())
            throw yt::Failure(path + ": no rising crossing of " + kicked_name + " before the kick at " +
                              yt::format_number(kicks[k].time) + " s");
        kicks[k].phase = wrap((kicks[k].time - *(it - 1)) / period);
    }

    // one decay ratio a cycle for every slot, from successive steps of the cycle means
    double cross = 0, square = 0;
    for (const auto& means : cycle_means)
        for (std::size_t c = 2; c < means.size(); ++c) {
            double step = means[c - 1] - means[c - 2], later = means[c] - means[c - 1];
            cross += step * later;
            square += step * step;
        }
    double ratio = square > 0 ? cross / square : 0;
    if (!(ratio >= 0 && ratio < 0.9))
        throw yt::Failure(path + ": the delay after a kick does not decay (ratio " + yt::format_number(ratio) +
                          " a cycle)");

    // settled delay after each kick: the last cycle mean plus the rest of its geometric tail
    double before = baseline, largest = 0, largest_tail = 0;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        const auto& means = cycle_means[k];
        double rest = (means.back() - means[means.size() - 2]) * ratio / (1 - ratio);
        double settled = means.back() + rest;
        double shift = settled - before;
        kicks[k].shift_rad = -2 * pi * shift / period;
        largest = std::max(largest, std::fabs(shift));
        largest_tail = std::max(largest_tail, std::fabs(rest));
        before = settled;
    }

    // the ISF from the ring node kicks of the usual charge
    std::map<double, int> charges;
    for (const auto& kick : kicks)
        if (kick.target == 0)
            ++charges[kick.charge];
    double usual = 0;
    int most = 0;
    for (const auto& [charge, count] : charges)
        if (count > most) {
            usual = charge;
            most = count;
        }
    std::vector<std::pair<double, double>> points;
    for (const auto& kick : kicks)
        if (kick.target == 0 && kick.charge == usual)
            points.emplace_back(kick.phase, kick.shift_rad / kick.charge);
    std::sort(points.begin(), points.end());
    if (points.size() < 8)
        throw yt::Failure(kick_path + ": " + std::to_string(points.size()) + " ring node kicks of one charge, need at least 8");
    Isf isf;
    for (const auto& [phase, value] : points) {
        if (!isf.phase.empty() && phase <= isf.phase.back())
            throw yt::Failure(path + ": two kicks land at the same phase " + yt::format_number(phase));
        isf.phase.push_back(phase);
        isf.value.push_back(value);
    }

    FILE* out = yt::open_output(out_path);
    for (std::size_t i = 0; i < isf.phase.size(); ++i)
        std::fprintf(out, "%.6f %.8e\n", isf.phase[i], isf.value[i]);
    yt::close_output(out, out_path);

    const double per_fc = 1e-15;
    yt::print_count("kicks", static_cast<long long>(kicks.size()));
    yt::print_value("freq_hz", 1 / period);
    yt::print_value("isf_rms_rad_per_fc", std::sqrt(isf.mean([](double h) { return h * h; })) * per_fc);
    yt::print_value("isf_dc_rad_per_fc", isf.mean([](double h) { return h; }) * per_fc);
    yt::print_value("isf_max_rad_per_fc", *std::max_element(isf.value.begin(), isf.value.end()) * per_fc);
    yt::print_value("isf_min_rad_per_fc", *std::min_element(isf.value.begin(), isf.value.end()) * per_fc);
    yt::print_value("tail_ratio", ratio);
    yt::print_value("tail_pct", largest > 0 ? 100 * largest_tail / largest : 0);

    double supply_sum = 0, peak = 0;
    int supply_count = 0;
    for (double value : isf.value)
        peak = std::max(peak, std::fabs(value));
    double linearity = 0, worst = -1;
    for (const auto& kick : kicks) {
        if (kick.target == 1) {
            supply_sum += kick.shift_rad / kick.charge;
            ++supply_count;
        } else if (kick.charge != usual) {
            double error = (kick.shift_rad / kick.charge - isf.at(kick.phase)) / peak;
            if (std::fabs(error) > worst) {
                worst = std::fabs(error);
                linearity = error;
            }
        }
    }
    if (supply_count > 0)
        yt::print_value("supply_rad_per_fc", supply_sum / supply_count * per_fc);
    if (worst >= 0)
        yt::print_value("linearity_error_pct", 100 * linearity);
}

void sample_mode(const yt::Options& options, const std::string& path)
{
    std::string ref_name = options.required("ref"), out_path = options.required("out");
    auto names = yt::split(options.required("cols"), ',');
    auto lags = options.all("lag");
    double count = options.required_number("points");
    if (!(count >= 4) || count != std::floor(count))
        throw yt::UsageError("--points must be a whole number of at least 4");
    std::vector<std::string> wanted{ref_name};
    wanted.insert(wanted.end(), names.begin(), names.end());
    wanted.insert(wanted.end(), lags.begin(), lags.end());
    yt::Waveform wave = yt::read_waveform(path, wanted);

    const auto& ref = wave.columns[0];
    std::size_t second_half = wave.time.size() / 2;
    double level = 0.5 * (*std::min_element(ref.begin() + second_half, ref.end()) +
                          *std::max_element(ref.begin() + second_half, ref.end()));
    auto rising = crossing_times(wave, 0, level, 1);
    if (rising.size() < 2)
        throw yt::Failure(path + ": no whole cycle of " + ref_name);
    double start = rising[rising.size() - 2], stop = rising.back(), period = stop - start;

    FILE* out = yt::open_output(out_path);
    for (int k = 0; k < int(count); ++k) {
        double x = k / count;
        std::fprintf(out, "%.6f", x);
        for (std::size_t c = 1; c <= names.size(); ++c)
            std::fprintf(out, " %.6f", wave.at(c, start + x * period));
        std::fprintf(out, "\n");
    }
    yt::close_output(out, out_path);

    double low = HUGE_VAL, high = -HUGE_VAL;
    for (std::size_t i = wave.lower(start); i < wave.time.size() && wave.time[i] <= stop; ++i) {
        low = std::min(low, ref[i]);
        high = std::max(high, ref[i]);
    }
    yt::print_value("period_s", period);
    yt::print_value("swing_v", high - low);
    for (std::size_t k = 0; k < lags.size(); ++k) {
        auto times = crossing_times(wave, 1 + names.size() + k, level, 1);
        auto it = std::lower_bound(times.begin(), times.end(), start);
        if (it == times.end() || *it >= start + period)
            throw yt::Failure(path + ": no rising crossing of " + lags[k] + " in the last cycle of " + ref_name);
        yt::print_value("lag_" + std::to_string(k + 1), (*it - start) / period);
    }
}

// ngspice ASCII rawfile: frequencies and the named vectors
struct Raw {
    std::vector<double> frequency;
    std::map<std::string, std::vector<double>> vectors;
};

Raw read_raw(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw yt::Failure(path + ": cannot open file");
    std::string line;
    long variables = -1, points = -1;
    std::vector<std::string> names;
    bool values = false;
    while (std::getline(in, line)) {
        if (line.rfind("No. Variables:", 0) == 0)
            variables = std::atol(line.c_str() + 14);
        else if (line.rfind("No. Points:", 0) == 0)
            points = std::atol(line.c_str() + 11);
        else if (line.rfind("Flags:", 0) == 0 && line.find("complex") != std::string::npos)
            throw yt::Failure(path + ": complex data, not a noise spectrum");
        else if (line.rfind("Variables:", 0) == 0) {
            if (variables <= 0)
                throw yt::Failure(path + ": no variable count before the variable list");
            for (long k = 0; k < variables; ++k) {
                if (!std::getline(in, line))
                    throw yt::Failure(path + ": the variable list ends early");
                std::istringstream fields(line);
                long index;
                std::string name;
                if (!(fields >> index >> name) || index != k)
                    throw yt::Failure(path + ": garbled variable line '" + line + "'");
                names.push_back(name);
            }
        } else if (line.rfind("Values:", 0) == 0) {
            values = true;
            break;
        }
    }
    if (!values || names.empty() || points < 1)
        throw yt::Failure(path + ": not an ASCII rawfile with values");
    Raw raw;
    std::vector<std::vector<double>> columns(names.size());
    for (long p = 0; p < points; ++p) {
        long index;
        if (!(in >> index) || index != p)
            throw yt::Failure(path + ": point " + std::to_string(p) + " is missing or garbled");
        for (std::size_t k = 0; k < names.size(); ++k) {
            std::string token;
            if (!(in >> token))
                throw yt::Failure(path + ": point " + std::to_string(p) + " ends early");
            char* end = nullptr;
            double value = std::strtod(token.c_str(), &end);
            if (token.empty() || *end != '\0' || !std::isfinite(value))
                throw yt::Failure(path + ": point " + std::to_string(p) + ": not a number: '" + token + "'");
            columns[k].push_back(value);
        }
    }
    if (names[0] != "frequency")
        throw yt::Failure(path + ": the first vector is '" + names[0] + "', not frequency");
    raw.frequency = columns[0];
    for (std::size_t k = 1; k < names.size(); ++k)
        raw.vectors[names[k]] = columns[k];
    return raw;
}

struct Sense {
    std::string name;
    bool supply;
    double lag;
};

void noise_mode(const yt::Options& options)
{
    Isf isf = read_isf(options.required("isf"));
    std::string point_path = options.required("points");
    double gain = options.required_number("gain");
    double fm = options.required_number("fm"), low = options.required_number("fit-low");
    if (!(fm > low && low > 0))
        throw yt::UsageError("--fm must lie above --fit-low, both above 0");
    double supply_isf = 2 * pi * gain;

    std::vector<Sense> senses;
    for (const auto& text : options.all("sense")) {
        auto colon = text.find(':');
        if (colon == std::string::npos || colon == 0)
            throw yt::UsageError("--sense needs NAME:LAG or NAME:supply, not '" + text + "'");
        std::string lag = text.substr(colon + 1);
        if (lag == "supply")
            senses.push_back({text.substr(0, colon), true, 0});
        else
            senses.push_back({text.substr(0, colon), false, yt::parse_number(lag, "--sense " + text)});
    }
    if (senses.empty())
        throw yt::UsageError("at least one --sense is required");

    // bias points with one rawfile per sense
    std::ifstream in(point_path);
    if (!in)
        throw yt::Failure(point_path + ": cannot open file");
    std::vector<double> phases;
    std::vector<std::vector<Raw>> raws;
    std::string line;
    std::size_t number = 0;
    std::string directory = point_path.find('/') == std::string::npos
                                ? std::string()
                                : point_path.substr(0, point_path.rfind('/') + 1);
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::string phase_text, file;
        if (!(fields >> phase_text))
            continue;
        phases.push_back(yt::parse_number(phase_text, point_path + ": line " + std::to_string(number)));
        raws.emplace_back();
        while (fields >> file)
            raws.back().push_back(read_raw(file[0] == '/' ? file : directory + file));
        if (raws.back().size() != senses.size())
            throw yt::Failure(point_path + ": line " + std::to_string(number) + " names " +
                              std::to_string(raws.back().size()) + " rawfiles for " +
                              std::to_string(senses.size()) + " senses");
    }
    std::size_t count = phases.size();
    if (count < 4)
        throw yt::Failure(point_path + ": " + std::to_string(count) + " bias points, need at least 4");
    for (std::size_t p = 0; p < count; ++p)
        if (std::fabs(phases[p] - double(p) / count) > 1e-4)
            throw yt::Failure(point_path + ": bias point " + std::to_string(p) + " at phase " +
                              yt::format_number(phases[p]) + " is not uniform over the cycle");

    const auto& frequency = raws[0][0].frequency;
    for (const auto& row : raws)
        for (const auto& raw : row)
            if (raw.frequency != frequency)
                throw yt::Failure(point_path + ": the rawfiles do not share one frequency list");
    auto find_frequency = [&](double f) {
        for (std::size_t i = 0; i < frequency.size(); ++i)
            if (std::fabs(frequency[i] / f - 1) < 1e-6)
                return i;
        throw yt::Failure(point_path + ": the rawfiles hold no point at " + yt::format_number(f) + " Hz");
    };
    std::size_t at_fm = find_frequency(fm), at_low = find_frequency(low);

    // generators: onoise vectors that no other vector extends
    std::set<std::string> names;
    for (const auto& [name, data] : raws[0][0].vectors)
        if (name.rfind("onoise.", 0) == 0)
            names.insert(name);
    std::vector<std::string> generators;
    for (const auto& name : names) {
        auto next = names.upper_bound(name);
        if (next == names.end() || next->compare(0, name.size() + 1, name + ".") != 0)
            generators.push_back(name);
    }
    if (generators.empty())
        throw yt::Failure(point_path + ": the rawfiles hold no noise generators");

    auto isf_of = [&](std::size_t s, double phase) {
        return senses[s].supply ? supply_isf : isf.at(phase - senses[s].lag);
    };

    // sums at each frequency: white ISF^2 S over the cycle, flicker squared means
    std::size_t nf = frequency.size();
    std::vector<double> white(nf, 0), flicker(nf, 0);
    for (const auto& generator : generators) {
        bool is_flicker = generator.size() > 7 && generator.compare(generator.size() - 7, 7, ".1overf") == 0;
        for (std::size_t f = 0; f < nf; ++f) {
            double mean = 0;
            for (std::size_t p = 0; p < count; ++p) {
                std::vector<std::pair<double, std::size_t>> reach;
                for (std::size_t s = 0; s < senses.size(); ++s) {
                    auto it = raws[p][s].vectors.find(generator);
                    if (it == raws[p][s].vectors.end())
                        throw yt::Failure(point_path + ": generator " + generator + " is missing at point " +
                                          std::to_string(p));
                    reach.emplace_back(it->second[f], s);
                }
                double largest = 0;
                for (const auto& [value, s] : reach)
                    largest = std::max(largest, value);
                if (largest <= 0)
                    continue;
                std::vector<std::size_t> reached;
                for (const auto& [value, s] : reach)
                    if (value > 1e-3 * largest)
                        reached.push_back(s);
                double weight = isf_of(reached[0], phases[p]);
                if (reached.size() >= 2)
                    weight -= isf_of(reached[1], phases[p]);
                mean += is_flicker ? weight * largest : weight * weight * largest * largest;
            }
            mean /= count;
            if (is_flicker)
                flicker[f] += mean * mean;
            else
                white[f] += mean;
        }
    }

    // supply current noise of DAC and bias
    Raw supply = read_raw(options.required("supply"));
    auto spectrum = supply.vectors.find("onoise_spectrum");
    if (spectrum == supply.vectors.end())
        throw yt::Failure(options.get("supply") + ": no onoise_spectrum");
    auto supply_at = [&](double f) {
        for (std::size_t i = 0; i < supply.frequency.size(); ++i)
            if (std::fabs(supply.frequency[i] / f - 1) < 1e-6)
                return spectrum->second[i];
        throw yt::Failure(options.get("supply") + ": no point at " + yt::format_number(f) + " Hz");
    };

    auto single_sideband = [](double phase_rate_psd, double f) {
        return phase_rate_psd / (2 * std::pow(2 * pi * f, 2));
    };
    auto db = [](double value) { return 10 * std::log10(value); };
    struct Parts {
        double white, flicker, supply;
        double total() const { return white + flicker + supply; }
    };
    auto parts_at = [&](std::size_t index, double f) {
        double s = supply_at(f);
        return Parts{single_sideband(white[index], f), single_sideband(flicker[index], f),
                     single_sideband(supply_isf * supply_isf * s * s, f)};
    };
    Parts at_offset = parts_at(at_fm, fm), at_fit = parts_at(at_low, low);
    for (double value : {at_offset.white, at_offset.flicker, at_offset.supply, at_fit.white, at_fit.supply})
        if (!(value > 0) || !std::isfinite(value))
            throw yt::Failure(point_path + ": a phase noise part is zero or not finite");

    // a/f^2 + b/f^3 through the totals at the two offsets
    double l1 = at_fit.total() * std::pow(low, 3), l2 = at_offset.total() * std::pow(fm, 3);
    double a = (l2 - l1) / (fm - low), b = l1 - a * low;
    if (!(a > 0))
        throw yt::Failure(point_path + ": the total falls faster than 1/f^3 between " + yt::format_number(low) +
                          " and " + yt::format_number(fm) + " Hz");

    // the total at every analysed offset, named by it (pn_100k_dbc, pn_10m_dbc)
    for (std::size_t i = 0; i < nf; ++i) {
        char name[40];
        if (frequency[i] >= 1e6)
            std::snprintf(name, sizeof name, "pn_%gm_dbc", frequency[i] / 1e6);
        else
            std::snprintf(name, sizeof name, "pn_%gk_dbc", frequency[i] / 1e3);
        yt::print_value(name, db(parts_at(i, frequency[i]).total()));
    }
    yt::print_value("ring_white_dbc", db(at_offset.white));
    yt::print_value("ring_flicker_dbc", at_offset.flicker > 0 ? db(at_offset.flicker) : -400);
    yt::print_value("supply_dbc", db(at_offset.supply));
    yt::print_value("white_dbc_at_1mhz", db(a / 1e12));
    yt::print_value("flicker_corner_hz", b > 0 ? b / a : 0);
    if (options.has("qmax")) {
        double qmax = options.required_number("qmax");
        yt::print_value("gamma_rms", std::sqrt(isf.mean([](double h) { return h * h; })) * qmax);
        yt::print_value("gamma_dc", isf.mean([](double h) { return h; }) * qmax);
    }

    if (options.has("out")) {
        // every part at each analysed offset, log-log between them and beyond the ends
        std::vector<Parts> parts;
        for (std::size_t i = 0; i < nf; ++i)
            parts.push_back(parts_at(i, frequency[i]));
        auto interpolate = [&](double Parts::*part, double f) {
            std::size_t i = 1;
            while (i + 1 < nf && frequency[i] < f)
                ++i;
            double v0 = parts[i - 1].*part, v1 = parts[i].*part;
            if (!(v0 > 0) || !(v1 > 0))
                return 0.0;
            double slope = std::log(v1 / v0) / std::log(frequency[i] / frequency[i - 1]);
            return v1 * std::pow(f / frequency[i], slope);
        };
        std::string out_path = options.get("out");
        FILE* out = yt::open_output(out_path);
        std::fprintf(out, "# offset_hz ring_white ring_flicker supply total (dBc/Hz)\n");
        for (int k = 0; k <= 30; ++k) {
            double f = 1e5 * std::pow(10, k / 10.0);
            double w = interpolate(&Parts::white, f), fl = interpolate(&Parts::flicker, f);
            double s = interpolate(&Parts::supply, f);
            std::fprintf(out, "%.6e %.3f %.3f %.3f %.3f\n", f, db(w), fl > 0 ? db(fl) : -400.0, db(s),
                         db(w + fl + s));
        }
        yt::close_output(out, out_path);
    }
}

void run(const yt::Options& options)
{
    if (options.positional.empty())
        throw yt::UsageError("give a mode: kicks, sample or noise");
    std::string mode = options.positional[0];
    if (mode == "noise") {
        if (options.positional.size() != 1)
            throw yt::UsageError("noise takes no file argument");
        noise_mode(options);
        return;
    }
    if (options.positional.size() != 2)
        throw yt::UsageError(mode + " needs one waveform file");
    if (mode == "kicks")
        kicks_mode(options, options.positional[1]);
    else if (mode == "sample")
        sample_mode(options, options.positional[1]);
    else
        throw yt::UsageError("unknown mode '" + mode + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("isf", help_text, argc, argv, run,
                        {"ref", "kicked", "kicks", "out", "cols", "points", "lag", "isf", "sense",
                         "gain", "supply", "fm", "fit-low", "qmax"},
                        {});
}
