// Sampled ring state against the ring's own count, and the first fine-code correction
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: cycles FILE --ref REFFILE --ring A,B,C --state S2,S1,S0 --level V --delay D\n"
    "              [--ref-end ENDFILE [--hold H2,H1,H0 [--from T]]] [--hyst V] [--out FILE]\n"
    "              [--fine F9,F8,F7,F6,F5,F4,F3,F2,F1,F0 --target up|down --preset CODE]\n"
    "\n"
    "REFFILE lists the sampling instants, one time per line (e.g. the --out of an edges\n"
    "run on the sampler clock). Interval k runs from instant k-1 to instant k. REFFILE\n"
    "may be a list of files separated by commas, one time per instant in each, and\n"
    "instant k is then the earliest of their k-th times (the first sampler gate to\n"
    "start turning off).\n"
    "\n"
    "The ring count of an interval is the number of crossings of the tap columns A, B\n"
    "and C through V in either direction, counted as edges --ring counts them. The\n"
    "sampled state of instant k is (S2,S1,S0) read at instant k + D, each bit high\n"
    "above V, and maps to a sextant by 100 0, 110 1, 010 2, 011 3, 001 4, 101 5; 000\n"
    "and 111 are invalid. An interval is a count error when either of its samples is\n"
    "invalid, or when the sampled advance (index_k - index_k-1) mod 6 differs from the\n"
    "ring count mod 6. It prints\n"
    "  cycles, count_errors, invalid_samples, dropped_instants\n"
    "and with --out writes one line per interval:\n"
    "  k t_k ring_count sampled_advance ok\n"
    "with sampled_advance -1 and ok 0 when a sample is invalid.\n"
    "\n"
    "ENDFILE lists the end of each sampler's aperture (e.g. edges --out on refp\n"
    "rising), one per instant of REFFILE in the same order, each after its instant and\n"
    "before the next. It may be a list of files like REFFILE, and the end is then the\n"
    "latest of their k-th times (the last gate off). A sample is in flight when a tap crossing lies between its\n"
    "instant and its aperture end, and it may then resolve to either side of that\n"
    "edge. With ENDFILE the i-th column of --ring must be the tap sampled into the\n"
    "i-th column of --state (A into S2, B into S1, C into S0), and every bit is\n"
    "checked on its own: a bit whose tap does not cross V inside its sample's\n"
    "aperture must equal that tap's level at the instant (high above V), while a bit\n"
    "whose tap does may read either way. A sample with a bit that fails this is wrong.\n"
    "An interval is then a count error when a sample at its ends is invalid or wrong,\n"
    "or when d = (sampled advance - ring count) mod 6, taken into -3 .. 2, exceeds in\n"
    "size the number of in-flight samples at its two ends. It then prints\n"
    "  cycles, aperture_ps (the widest aperture, end - instant, over the instants\n"
    "  read), count_mismatches (count errors by the plain comparison above),\n"
    "  in_flight_samples, wrong_samples, count_errors, invalid_samples,\n"
    "  dropped_instants\n"
    "and --out appends an in_flight column (in-flight samples at the interval's ends)\n"
    "and a wrong_ends column (wrong samples at its ends), with ok following the\n"
    "aperture rule.\n"
    "\n"
    "--hold names the sampler hold nodes, H2 behind A and S2, H1 behind B and S1, H0\n"
    "behind C and S0. Each crossing of V by a hold node is paired with the latest\n"
    "crossing of its tap in the same direction up to 250 ps before it, and the mean\n"
    "of these differences is that sampler's tracking lag; crossings without such a\n"
    "partner are left out. Every use of a tap then moves later by its lag: its\n"
    "crossings for the ring count and the aperture test, and its level for the bit\n"
    "check, read at instant - lag. A hold node that lies between 0.6 V and 1.4 V at\n"
    "its sample's aperture end was caught mid-swing, and its bit may then read\n"
    "either way too, with the sample in flight. It also prints\n"
    "  tracking_lag_ps (the largest of the three lags), tracking_lag_pairs (the\n"
    "  smallest pair count), untracked_samplers\n"
    "where a sampler with fewer than 3 pairs is untracked: its hold node does not\n"
    "follow its tap, and every sample counts as wrong. --from T leaves out the hold\n"
    "crossings before T, such as those of a circuit still starting.\n"
    "\n"
    "cycles FILE --lag-only --ring A,B,C --hold H2,H1,H0 --level V [--from T] [--hyst V]\n"
    "measures the tracking lag alone, over any stretch of the data where the\n"
    "samplers track, and takes none of the sampling options. It prints\n"
    "  tracking_lag_ps, tracking_lag_pairs\n"
    "and fails when a sampler has fewer than 3 pairs.\n"
    "\n"
    "sextants_sampled counts the distinct valid sextants read at the instants, so a\n"
    "run whose ring phase slides shows that every sextant was met.\n"
    "\n"
    "Instants whose read time instant + D lies beyond the end of the data are dropped\n"
    "and counted in dropped_instants. It fails when fewer than 3 instants remain, when\n"
    "an instant lies before the data, or when D is not shorter than every interval.\n"
    "\n"
    "With --fine the ten columns, MSB first and high above V, give the fine code at\n"
    "each instant + D. The first instant whose code differs from the preset CODE is\n"
    "the first correction, and it prints\n"
    "  first_correction_lsb (code - CODE), correction_sign (1 when the code moved in\n"
    "  the --target direction, up meaning a rising code, else 0), correction_instant\n"
    "It fails when the code never leaves CODE.\n"
    "\n"
    "With --count K4,K3,K2,K1,K0 the five columns, MSB first and high above V, are\n"
    "the retimed counter bits read at each instant + D, K1,K0 in Gray order (value\n"
    "K1, K1 xor K0). The sampled sextants are unwrapped into a running position P\n"
    "with the ring count, and each value is compared with floor((P - E) / 6) plus a\n"
    "constant: the low two bits for every E from 0 to 5, and E is taken where they\n"
    "agree best. count_edge is the sextant in which the low bits step, the one whose\n"
    "samples disagree when they do. A sample is stale when its low bits read 00 and\n"
    "match while its upper bits do not, which the upper bits' ripple causes, and its\n"
    "distance is its sextant minus count_edge, modulo 6. It prints\n"
    "  count_samples, count_edge, count_edge_split (1 when samples in the edge\n"
    "  sextant read both sides), stale_samples, ripple_last (the largest distance\n"
    "  of a stale sample, -1 without one), ripple_window (ripple_last + 1, the\n"
    "  smallest window that rejects every stale sample), count_misreads (samples\n"
    "  wrong in any other way, outside the edge sextant)\n"
    "It fails when a sample is invalid, since P cannot then be unwrapped. The same\n"
    "placement is then made on the ring's own position: each sample's place between\n"
    "the tap crossings (lag included) around the middle of its aperture, or at its\n"
    "instant without --ref-end, whole parts offset as most samples share with P. It\n"
    "prints\n"
    "  count_step (the place S in sextants, 0 to 6, at which the low bits step: the\n"
    "  middle of the widest arc of S, on a grid of 0.01, where the fewest values\n"
    "  disagree with floor((P - S) / 6) plus a constant), count_step_low and\n"
    "  count_step_high (that arc's ends, the high end unwrapped past 6),\n"
    "  count_step_misfits (the values that disagree there, samples read either side\n"
    "  of a step caught in flight), stale_reads (low bits 00 and right, upper bits\n"
    "  wrong, against S),\n"
    "  ripple_end (S plus the largest distance past S of a stale read, S without one)\n"
    "\n"
    "--hyst V arms a tap crossing only after the tap has been V beyond the level on\n"
    "the other side (default 0). Columns are chosen by name as written by wrdata.\n";

std::vector<std::string> column_list(const yt::Options& options, const std::string& name, std::size_t count,
                                     const std::string& shape)
{
    auto names = yt::split(options.required(name), ',');
    if (names.size() != count)
        throw yt::UsageError("--" + name + " needs " + shape);
    return names;
}

// One time per instant from each file of a comma-separated list, the earliest or the latest of each entry
std::vector<double> read_instants(const std::string& list, bool earliest)
{
    auto paths = yt::split(list, ',');
    std::vector<double> times;
    for (std::size_t f = 0; f < paths.size(); ++f) {
        auto rows = yt::read_table(paths[f], 1);
        if (f == 0) {
            for (const auto& row : rows)
                times.push_back(row[0]);
            continue;
        }
        if (rows.size() != times.size())
            throw yt::Failure(paths[f] + ": " + std::to_string(rows.size()) + " times for " +
                              std::to_string(times.size()) + " of " + paths[0]);
        for (std::size_t k = 0; k < rows.size(); ++k)
            times[k] = earliest ? std::min(times[k], rows[k][0]) : std::max(times[k], rows[k][0]);
    }
    return times;
}

// Sextant index of (S2,S1,S0), -1 for 000 and 111
int sextant(int bits)
{
    static const int index[8] = {-1, 4, 2, 3, 0, 5, 1, -1};
    return index[bits & 7];
}

// Tracking lag of each sampler: every crossing of its hold node from FROM on is paired with the
// latest crossing of its tap in the same direction up to 250 ps before it
struct Lags {
    double lag[3] = {0, 0, 0};
    bool untracked[3] = {false, false, false};
    long long pairs[3] = {0, 0, 0};
    long long fewest_pairs = 0, untracked_samplers = 0;
};

Lags tracking_lags(const yt::Waveform& wave, std::size_t hold_column, double level, double hysteresis, double from)
{
    const double pair_window = 250e-12;
    Lags lags;
    for (std::size_t c = 0; c < 3; ++c) {
        std::vector<yt::Crossing> taps, holds;
        yt::find_crossings(wave, c, level, hysteresis, taps);
        yt::find_crossings(wave, hold_column + c, level, hysteresis, holds);
        double sum = 0;
        long long pairs = 0;
        for (const auto& held : holds) {
            if (held.time < from)
                continue;
            const yt::Crossing* partner = nullptr;
            for (const auto& tap : taps) {
                if (tap.time > held.time)
                    break;
                if (tap.rising == held.rising && held.time - tap.time <= pair_window)
                    partner = &tap;
            }
            if (partner) {
                sum += held.time - partner->time;
                ++pairs;
            }
        }
        // A hold node that does not follow its own tap is a sampler on the wrong tap or
        // none: every one of its samples counts as wrong.
        if (pairs < 3) {
            lags.untracked[c] = true;
            ++lags.untracked_samplers;
        } else {
            lags.lag[c] = sum / double(pairs);
        }
        lags.pairs[c] = pairs;
        lags.fewest_pairs = c == 0 ? pairs : std::min(lags.fewest_pairs, pairs);
    }
    return lags;
}

// Tracking lag alone, from taps and hold nodes over any stretch of tracking
void run_lag(const yt::Options& options, const std::string& path, const std::vector<std::string>& ring,
             double level, double hysteresis, double from)
{
    for (const char* name : {"ref", "ref-end", "state", "delay", "out", "fine", "target", "preset", "count"})
        if (options.has(name))
            throw yt::UsageError("--lag-only takes no --" + std::string(name));
    if (!options.has("hold"))
        throw yt::UsageError("--lag-only needs --hold");
    auto hold = column_list(options, "hold", 3, "three column names separated by commas, H2 first");
    std::vector<std::string> names = ring;
    names.insert(names.end(), hold.begin(), hold.end());
    yt::Waveform wave = yt::read_waveform(path, names);
    Lags lags = tracking_lags(wave, 3, level, hysteresis, from);
    for (std::size_t c = 0; c < 3; ++c)
        if (lags.untracked[c])
            throw yt::Failure(path + ": " + hold[c] + " pairs with " + ring[c] + " at " + std::to_string(lags.pairs[c]) +
                              " crossings, need at least 3");
    yt::print_value("tracking_lag_ps", *std::max_element(lags.lag, lags.lag + 3) * 1e12);
    yt::print_count("tracking_lag_pairs", lags.fewest_pairs);
}

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected exactly one waveform file");
    const std::string path = options.positional[0];
    auto ring = column_list(options, "ring", 3, "three column names separated by commas");
    double level = options.required_number("level");
    double hysteresis = options.number("hyst", 0);
    if (hysteresis < 0)
        throw yt::UsageError("--hyst must not be negative");
    double hold_from = options.number("from", -HUGE_VAL);
    if (options.has("from") && !options.has("hold"))
        throw yt::UsageError("--from needs --hold");
    if (options.has("lag-only")) {
        run_lag(options, path, ring, level, hysteresis, hold_from);
        return;
    }
    auto state = column_list(options, "state", 3, "three column names separated by commas, S2 first");
    double delay = options.required_number("delay");
    if (delay < 0)
        throw yt::UsageError("--delay must not be negative");
    std::string reference_path = options.required("ref");

    // fine-code options
    bool fine = options.has("fine");
    std::vector<std::string> fine_names;
    bool target_up = true;
    long preset = 0;
    if (fine) {
        fine_names = column_list(options, "fine", 10, "ten column names separated by commas, MSB first");
        std::string target = options.required("target");
        if (target != "up" && target != "down")
            throw yt::UsageError("--target must be up or down, not '" + target + "'");
        target_up = target == "up";
        double code = options.required_number("preset");
        if (code != std::floor(code) || code < 0 || code > 1023)
            throw yt::UsageError("--preset must be a whole code from 0 to 1023");
        preset = long(code);
    } else if (options.has("target") || options.has("preset")) {
        throw yt::UsageError("--target and --preset need --fine");
    }
    bool counting = options.has("count");
    std::vector<std::string> count_names;
    if (counting)
        count_names = column_list(options, "count", 5, "five column names separated by commas, MSB first");
    bool tracking = options.has("hold");
    std::vector<std::string> hold;
    if (tracking) {
        hold = column_list(options, "hold", 3, "three column names separated by commas, H2 first");
        if (!options.has("ref-end"))
            throw yt::UsageError("--hold needs --ref-end");
    }

    std::vector<std::string> names = ring;
    names.insert(names.end(), state.begin(), state.end());
    names.insert(names.end(), fine_names.begin(), fine_names.end());
    names.insert(names.end(), hold.begin(), hold.end());
    names.insert(names.end(), count_names.begin(), count_names.end());
    yt::Waveform wave = yt::read_waveform(path, names);
    const std::size_t state_column = 3, fine_column = 6, hold_column = 6 + fine_names.size();
    const std::size_t count_column = hold_column + hold.size();

    // instants
    auto rows = read_instants(reference_path, true);
    for (std::size_t k = 1; k < rows.size(); ++k)
        if (!(rows[k] > rows[k - 1]))
            throw yt::Failure(reference_path + ": instants do not increase at entry " + std::to_string(k + 1));
    if (!rows.empty() && rows.front() < wave.time.front())
        throw yt::Failure(path + ": data starts at " + yt::format_number(wave.time.front()) +
                          " s, after the first instant " + yt::format_number(rows.front()) + " s");
    // aperture ends
    bool aperture = options.has("ref-end");
    std::vector<double> end_rows;
    if (aperture) {
        std::string end_path = options.get("ref-end");
        end_rows = read_instants(end_path, false);
        if (end_rows.size() != rows.size())
            throw yt::Failure(end_path + ": " + std::to_string(end_rows.size()) + " aperture ends for " +
                              std::to_string(rows.size()) + " instants of " + reference_path);
        for (std::size_t k = 0; k < rows.size(); ++k) {
            if (!(end_rows[k] > rows[k]))
                throw yt::Failure(end_path + ": aperture end " + std::to_string(k + 1) + " at " +
                                  yt::format_number(end_rows[k]) + " s does not lie after its instant " +
                                  yt::format_number(rows[k]) + " s");
            if (k + 1 < rows.size() && !(end_rows[k] < rows[k + 1]))
                throw yt::Failure(end_path + ": aperture end " + std::to_string(k + 1) + " at " +
                                  yt::format_number(end_rows[k]) + " s does not lie before the next instant " +
                                  yt::format_number(rows[k + 1]) + " s");
        }
    }

    std::vector<double> instant, aperture_end;
    for (std::size_t k = 0; k < rows.size(); ++k)
        if (rows[k] + delay <= wave.time.back()) {
            instant.push_back(rows[k]);
            if (aperture)
                aperture_end.push_back(end_rows[k]);
        }
    long long dropped = static_cast<long long>(rows.size() - instant.size());
    if (instant.size() < 3)
        throw yt::Failure(path + ": " + std::to_string(instant.size()) + " instants of " + reference_path +
                          " are read inside the data (instant + " + yt::format_number(delay) + " s before " +
                          yt::format_number(wave.time.back()) + " s), need at least 3");
    for (std::size_t k = 1; k < instant.size(); ++k)
        if (!(delay < instant[k] - instant[k - 1]))
            throw yt::Failure(reference_path + ": --delay " + yt::format_number(delay) +
                              " s is not shorter than the interval ending at entry " + std::to_string(k + 1));
    std::size_t inside = wave.lower(instant.back()) - wave.lower(instant.front());
    if (inside < 2 * (instant.size() - 1))
        throw yt::Failure(path + ": " + std::to_string(inside) + " points between the instants, need at least " +
                          std::to_string(2 * (instant.size() - 1)));

    // tracking lag of each sampler
    const double mid_band = 0.4;
    Lags lags;
    if (tracking)
        lags = tracking_lags(wave, hold_column, level, hysteresis, hold_from);
    const double* lag = lags.lag;
    const bool* untracked = lags.untracked;

    // ring count per interval, tap crossings as the hold nodes see them
    std::vector<yt::Crossing> crossings;
    for (std::size_t c = 0; c < 3; ++c)
        yt::find_crossings(wave, c, level, hysteresis, crossings);
    for (auto& crossing : crossings)
        crossing.time += lag[crossing.column];
    std::sort(crossings.begin(), crossings.end(),
              [](const yt::Crossing& a, const yt::Crossing& b) { return a.time < b.time; });
    std::vector<long long> counts(instant.size() - 1, 0);
    std::size_t interval = 0;
    for (const auto& crossing : crossings) {
        if (crossing.time < instant.front())
            continue;
        if (crossing.time >= instant.back())
            break;
        while (crossing.time >= instant[interval + 1])
            ++interval;
        ++counts[interval];
    }

    // sampled states
    auto read_bits = [&](std::size_t first, std::size_t count, double time) {
        long value = 0;
        for (std::size_t c = 0; c < count; ++c)
            value = (value << 1) | (wave.at(first + c, time) > level ? 1 : 0);
        return value;
    };
    std::vector<int> index;
    long long invalid = 0;
    bool seen[6] = {false, false, false, false, false, false};
    for (double time : instant) {
        index.push_back(sextant(int(read_bits(state_column, 3, time + delay))));
        if (index.back() < 0)
            ++invalid;
        else
            seen[index.back()] = true;
    }
    long long sextants_sampled = std::count(seen, seen + 6, true);
    double widest = 0;
    for (std::size_t k = 0; k < aperture_end.size(); ++k)
        widest = std::max(widest, aperture_end[k] - instant[k]);

    // samples in flight, bits against their taps
    std::vector<int> in_flight(instant.size(), 0), wrong(instant.size(), 0);
    long long in_flight_samples = 0, wrong_samples = 0;
    if (aperture)
        for (std::size_t k = 0; k < instant.size(); ++k) {
            bool moving[3] = {false, false, false};
            auto crossing = std::lower_bound(
                crossings.begin(), crossings.end(), instant[k],
                [](const yt::Crossing& crossing, double time) { return crossing.time < time; });
            for (; crossing != crossings.end() && crossing->time <= aperture_end[k]; ++crossing)
                moving[crossing->column] = true;
            // A slow tap edge can leave its hold node mid-swing when the gate turns off although
            // its crossing lies just outside the aperture; the flip-flop then resolves it either way.
            if (tracking)
                for (std::size_t c = 0; c < 3; ++c)
                    if (std::fabs(wave.at(hold_column + c, aperture_end[k]) - level) < mid_band * level)
                        moving[c] = true;
            if (moving[0] || moving[1] || moving[2]) {
                in_flight[k] = 1;
                ++in_flight_samples;
            }
            long bits = read_bits(state_column, 3, instant[k] + delay);
            for (std::size_t c = 0; c < 3; ++c) {
                long tap = wave.at(c, instant[k] - lag[c]) > level ? 1 : 0;
                if (untracked[c] || (!moving[c] && ((bits >> (2 - c)) & 1) != tap))
                    wrong[k] = 1;
            }
            wrong_samples += wrong[k];
        }

    // count errors
    long long mismatches = 0, errors = 0;
    std::vector<int> advance(counts.size(), -1), interval_in_flight(counts.size(), 0);
    std::vector<int> wrong_ends(counts.size(), 0);
    std::vector<bool> ok(counts.size(), false);
    for (std::size_t k = 1; k < instant.size(); ++k) {
        bool valid = index[k] >= 0 && index[k - 1] >= 0;
        int difference = 0;
        if (valid) {
            advance[k - 1] = (index[k] - index[k - 1] + 6) % 6;
            difference = int(((advance[k - 1] - counts[k - 1]) % 6 + 6) % 6);
            if (difference >= 3)
                difference -= 6;
        }
        interval_in_flight[k - 1] = in_flight[k - 1] + in_flight[k];
        wrong_ends[k - 1] = wrong[k - 1] + wrong[k];
        if (!valid || difference != 0)
            ++mismatches;
        ok[k - 1] = valid && wrong_ends[k - 1] == 0 && std::abs(difference) <= interval_in_flight[k - 1];
        if (!ok[k - 1])
            ++errors;
    }

    // first correction
    long correction = 0;
    std::size_t correction_instant = 0;
    if (fine) {
        std::size_t k = 0;
        for (; k < instant.size(); ++k) {
            long code = read_bits(fine_column, 10, instant[k] + delay);
            if (code != preset) {
                correction = code - preset;
                correction_instant = k;
                break;
            }
        }
        if (k == instant.size())
            throw yt::Failure(path + ": the fine code stays at the preset " + std::to_string(preset) + " over all " +
                              std::to_string(instant.size()) + " instants");
    }

    // counter against the sampled position
    long long count_edge = 0, edge_split = 0, stale = 0, ripple_last = -1, misreads = 0;
    double step_at = 0, step_low = 0, step_high = 0, ripple_end = 0;
    long long stale_fraction = 0, step_misfits = 0;
    if (counting) {
        std::vector<long long> position(instant.size(), 0);
        for (std::size_t k = 0; k < instant.size(); ++k) {
            if (index[k] < 0)
                throw yt::Failure(path + ": sample " + std::to_string(k) +
                                  " is invalid, so the counter cannot be placed against the ring");
            if (k == 0) {
                position[k] = index[k];
                continue;
            }
            long long difference = ((advance[k - 1] - counts[k - 1]) % 6 + 6) % 6;
            if (difference >= 3)
                difference -= 6;
            position[k] = position[k - 1] + counts[k - 1] + difference;
        }
        auto floor_div = [](long long a, long long b) { return a >= 0 ? a / b : -((-a + b - 1) / b); };
        std::vector<long long> value;
        for (double time : instant) {
            long bits = read_bits(count_column, 5, time + delay);
            long gray = bits & 3;
            value.push_back((bits & ~3L) | ((gray >> 1) << 1) | (((gray >> 1) ^ gray) & 1));
        }

        // edge from the low bits: fewest disagreements over E and the constant
        long long best = -1, best_edge = 0, best_constant = 0;
        for (long long edge = 0; edge < 6; ++edge)
            for (long long constant = 0; constant < 4; ++constant) {
                long long wrong_low = 0;
                for (std::size_t k = 0; k < instant.size(); ++k)
                    if (((value[k] - floor_div(position[k] - edge, 6) - constant) % 4 + 4) % 4 != 0)
                        ++wrong_low;
                if (best < 0 || wrong_low < best) {
                    best = wrong_low;
                    best_edge = edge;
                    best_constant = constant;
                }
            }
        // Disagreements in the sextant before E mean the low bits step inside that one.
        long long before = 0, at = 0;
        for (std::size_t k = 0; k < instant.size(); ++k)
            if (((value[k] - floor_div(position[k] - best_edge, 6) - best_constant) % 4 + 4) % 4 != 0) {
                if (index[k] == (best_edge + 5) % 6)
                    ++before;
                else if (index[k] == best_edge)
                    ++at;
            }
        count_edge = before > at ? (best_edge + 5) % 6 : best_edge;
        edge_split = before + at > 0 ? 1 : 0;

        // whole value against the position, with the constant that most samples share
        std::vector<long long> offset(instant.size());
        long long tally[32] = {0};
        for (std::size_t k = 0; k < instant.size(); ++k) {
            offset[k] = ((value[k] - floor_div(position[k] - count_edge, 6)) % 32 + 32) % 32;
            if (index[k] != count_edge)
                ++tally[offset[k]];
        }
        long long constant = std::max_element(tally, tally + 32) - tally;
        for (std::size_t k = 0; k < instant.size(); ++k) {
            if (offset[k] == constant)
                continue;
            long long expected = ((floor_div(position[k] - count_edge, 6) + constant) % 32 + 32) % 32;
            bool low_match = (value[k] & 3) == (expected & 3);
            long long distance = ((index[k] - count_edge) % 6 + 6) % 6;
            if (low_match && (value[k] & 3) == 0) {
                ++stale;
                ripple_last = std::max(ripple_last, distance);
            } else if (index[k] != count_edge) {
                ++misreads;
            }
        }

        // The same placement on the ring's own position: each sample's place between the tap
        // crossings around the middle of its aperture, lag included, so the step and the end of the
        // stale reads come out in fractions of a sextant. The whole part takes the offset that most
        // samples share with the sampled position.
        std::vector<double> exact(instant.size());
        std::vector<long long> whole_part(instant.size());
        std::vector<long long> shifts;
        for (std::size_t k = 0; k < instant.size(); ++k) {
            double time = aperture ? 0.5 * (instant[k] + aperture_end[k]) : instant[k];
            auto next = std::upper_bound(crossings.begin(), crossings.end(), time,
                                         [](double t, const yt::Crossing& crossing) { return t < crossing.time; });
            if (next == crossings.begin() || next == crossings.end())
                throw yt::Failure(path + ": sample " + std::to_string(k) +
                                  " has no tap crossing on one side, so its place in the sextant is unknown");
            double fraction = (time - (next - 1)->time) / (next->time - (next - 1)->time);
            whole_part[k] = static_cast<long long>(next - crossings.begin()) - 1;
            exact[k] = fraction;
            shifts.push_back(position[k] - whole_part[k]);
        }
        std::sort(shifts.begin(), shifts.end());
        long long shift = shifts[0], run_best = 0;
        for (std::size_t a = 0, b = 0; a < shifts.size(); a = b) {
            while (b < shifts.size() && shifts[b] == shifts[a])
                ++b;
            if (static_cast<long long>(b - a) > run_best) {
                run_best = static_cast<long long>(b - a);
                shift = shifts[a];
            }
        }
        for (std::size_t k = 0; k < instant.size(); ++k)
            exact[k] += static_cast<double>(whole_part[k] + shift);

        // step: the place S, on a grid of 1/100 sextant, and constant at which the fewest low-bit
        // values disagree with floor((P - S) / 6) + constant; the middle of the widest arc of best S
        const int grid = 600;
        std::vector<long long> worst(grid, 0);
        long long fewest = -1;
        for (int g = 0; g < grid; ++g) {
            double at = g / 100.0;
            long long least = -1;
            for (long long c = 0; c < 4; ++c) {
                long long wrong_low = 0;
                for (std::size_t k = 0; k < instant.size(); ++k) {
                    long long expected = static_cast<long long>(std::floor((exact[k] - at) / 6)) + c;
                    if (((value[k] - expected) % 4 + 4) % 4 != 0)
                        ++wrong_low;
                }
                if (least < 0 || wrong_low < least)
                    least = wrong_low;
            }
            worst[g] = least;
            if (fewest < 0 || least < fewest)
                fewest = least;
        }
        int best_start = 0, best_length = 0;
        for (int g = 0; g < grid; ++g) {
            if (worst[g] != fewest || worst[(g + grid - 1) % grid] == fewest)
                continue;
            int length = 0;
            while (length < grid && worst[(g + length) % grid] == fewest)
                ++length;
            if (length > best_length) {
                best_length = length;
                best_start = g;
            }
        }
        if (best_length == 0)
            best_length = grid;
        step_misfits = fewest;
        step_low = best_start / 100.0;
        step_high = step_low + (best_length - 1) / 100.0;
        step_at = std::fmod(0.5 * (step_low + step_high), 6.0);

        // stale reads against the placed step: low bits 00 and right, upper bits wrong
        long long tally_exact[32] = {0};
        std::vector<long long> expected_exact(instant.size());
        for (std::size_t k = 0; k < instant.size(); ++k) {
            expected_exact[k] = static_cast<long long>(std::floor((exact[k] - step_at) / 6));
            ++tally_exact[((value[k] - expected_exact[k]) % 32 + 32) % 32];
        }
        long long constant_exact = std::max_element(tally_exact, tally_exact + 32) - tally_exact;
        ripple_end = step_at;
        for (std::size_t k = 0; k < instant.size(); ++k) {
            long long expected = ((expected_exact[k] + constant_exact) % 32 + 32) % 32;
            if (value[k] == expected || (value[k] & 3) != (expected & 3) || (value[k] & 3) != 0)
                continue;
            ++stale_fraction;
            double past = std::fmod(std::fmod(exact[k] - step_at, 6.0) + 6.0, 6.0);
            ripple_end = std::max(ripple_end, step_at + past);
        }
    }

    if (options.has("out")) {
        std::string out_path = options.get("out");
        FILE* out = yt::open_output(out_path);
        for (std::size_t k = 1; k < instant.size(); ++k) {
            std::fprintf(out, "%zu %.15e %lld %d %d", k, instant[k], counts[k - 1], advance[k - 1],
                         ok[k - 1] ? 1 : 0);
            if (aperture)
                std::fprintf(out, " %d %d", interval_in_flight[k - 1], wrong_ends[k - 1]);
            std::fprintf(out, "\n");
        }
        yt::close_output(out, out_path);
    }

    yt::print_count("cycles", static_cast<long long>(counts.size()));
    if (aperture) {
        yt::print_value("aperture_ps", widest * 1e12);
        yt::print_count("count_mismatches", mismatches);
        yt::print_count("in_flight_samples", in_flight_samples);
        yt::print_count("wrong_samples", wrong_samples);
    }
    if (tracking) {
        yt::print_value("tracking_lag_ps", *std::max_element(lag, lag + 3) * 1e12);
        yt::print_count("tracking_lag_pairs", lags.fewest_pairs);
        yt::print_count("untracked_samplers", lags.untracked_samplers);
    }
    yt::print_count("count_errors", errors);
    yt::print_count("invalid_samples", invalid);
    yt::print_count("dropped_instants", dropped);
    yt::print_count("sextants_sampled", sextants_sampled);
    if (counting) {
        yt::print_count("count_samples", static_cast<long long>(instant.size()));
        yt::print_count("count_edge", count_edge);
        yt::print_count("count_edge_split", edge_split);
        yt::print_count("stale_samples", stale);
        yt::print_count("ripple_last", ripple_last);
        yt::print_count("ripple_window", ripple_last + 1);
        yt::print_count("count_misreads", misreads);
        yt::print_value("count_step", step_at);
        yt::print_value("count_step_low", step_low);
        yt::print_value("count_step_high", step_high);
        yt::print_count("count_step_misfits", step_misfits);
        yt::print_count("stale_reads", stale_fraction);
        yt::print_value("ripple_end", ripple_end);
    }
    if (fine) {
        yt::print_count("first_correction_lsb", correction);
        yt::print_count("correction_sign", (correction > 0) == target_up ? 1 : 0);
        yt::print_count("correction_instant", static_cast<long long>(correction_instant));
    }
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("cycles", help_text, argc, argv, run,
                        {"ref", "ref-end", "ring", "state", "level", "delay", "hyst", "out", "fine", "target",
                         "preset", "hold", "count", "from"},
                        {"lag-only"});
}
