// Ring band table checks, code look-up and behavioural ring tables
#include "common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: ringfit bands BANDFILE [--steps STEPFILE] [--codes N] [--span-lo HZ] [--span-hi HZ]\n"
    "       ringfit find BANDFILE --target HZ [--nearest]\n"
    "       ringfit fit FITFILE --out PREFIX [--check HELDFILE]\n"
    "       ringfit apply FITFILE --currents FILE --out FILE [--margin PCT]\n"
    "\n"
    "BANDFILE rows are 'band fine current_a vring_v freq_hz', at least the lowest and\n"
    "highest fine code of every band, bands numbered without gaps. Lines starting\n"
    "with # or * are comments.\n"
    "\n"
    "bands prints f_low_mhz and f_high_mhz (extremes of all rows), band_overlap_pct,\n"
    "the least over adjacent bands of (fhi(b) - flo(b+1)) / (fhi(b) - flo(b)) * 100\n"
    "(negative for a gap) with band_overlap_band = b, and gain_max_hz_per_a, the\n"
    "largest (fhi - flo) / (Ihi - Ilo) of the bands that reach into [--span-lo,\n"
    "--span-hi] (default 840e6 to 980e6), with gain_max_band. When no band reaches\n"
    "into the span, the gain is that of the band nearest to it and gain_in_span is\n"
    "0 (1 otherwise). With --steps, whose\n"
    "rows are 'code current_a' for --codes consecutive fine codes (default 1024), it\n"
    "also prints fine_step_min_na, fine_step_max_na and fine_step_khz =\n"
    "fine_step_max * gain_max.\n"
    "\n"
    "find picks the band whose fine range holds the target with the target nearest\n"
    "mid-range, interpolates the fine code linearly and prints band, fine and\n"
    "f_est_mhz. It fails when no band holds the target, unless --nearest is given:\n"
    "then it prints the band whose range lies nearest the target, at the fine code\n"
    "of that end, and target_held = 0 (1 when a band holds it).\n"
    "\n"
    "fit reads rows 'current_a vring_v freq_hz' (at least 3, all three rising) and\n"
    "writes PREFIX.osc with the lines 'cntl_array = [...]' (vring in V) and\n"
    "'freq_array = [...]' (Hz) for an XSPICE d_osc model, and PREFIX.load with one\n"
    "line of comma-separated vring, current pairs for 'i = pwl(v(vring), ...)' in a\n"
    "B source. Both tables are piecewise linear through the points. It prints\n"
    "fit_points, kvco_hz_per_v (slope of f against vring around the middle point),\n"
    "fit_rms_err_pct (rms error of f at each inner point when the table is\n"
    "interpolated without that point) and beta (f against current as I^beta).\n"
    "With --check, whose rows are points left out of the fit in the same form, it\n"
    "prints check_points, check_err_pct (the signed error of the frequency read\n"
    "from the fit at the point's current, largest in size over the points) and\n"
    "check_vring_err_mv (the same for vring).\n"
    "\n"
    "apply reads rows 'band fine current_a' and writes them to --out as band table\n"
    "rows 'band fine current_a vring_v freq_hz', with vring and frequency read from\n"
    "the fit at each current. The fit is piecewise linear in log f against log I\n"
    "and in vring against I through the FITFILE points, and extends past the end\n"
    "points by at most --margin percent of their current (default 3); a current\n"
    "beyond that fails. It prints rows.\n";

struct Band {
    int number = 0;
    double fine_low = 0, fine_high = 0;
    double freq_low = 0, freq_high = 0;
    double current_low = 0, current_high = 0;
};

int whole(double value, const std::string& path, const char* what)
{
    if (value != std::floor(value) || std::fabs(value) > 1e9)
        throw yt::Failure(path + ": " + what + " " + yt::format_number(value) + " is not a whole number");
    return static_cast<int>(value);
}

std::vector<Band> read_bands(const std::string& path)
{
    auto rows = yt::read_table(path, 5);
    std::map<int, std::vector<std::vector<double>>> grouped;
    for (const auto& row : rows) {
        whole(row[1], path, "fine code");
        grouped[whole(row[0], path, "band")].push_back(row);
    }
    if (grouped.empty())
        throw yt::Failure(path + ": no band rows");

    std::vector<Band> bands;
    for (const auto& entry : grouped) {
        const auto& list = entry.second;
        auto low = std::min_element(list.begin(), list.end(),
                                    [](const auto& a, const auto& b) { return a[1] < b[1]; });
        auto high = std::max_element(list.begin(), list.end(),
                                     [](const auto& a, const auto& b) { return a[1] < b[1]; });
        Band band;
        band.number = entry.first;
        band.fine_low = (*low)[1];
        band.fine_high = (*high)[1];
        band.current_low = (*low)[2];
        band.current_high = (*high)[2];
        band.freq_low = (*low)[4];
        band.freq_high = (*high)[4];
        std::string label = path + ": band " + std::to_string(band.number);
        if (band.fine_high == band.fine_low)
            throw yt::Failure(label + " has a single fine code, need both ends");
        if (!(band.freq_high > band.freq_low))
            throw yt::Failure(label + ": frequency does not rise with the fine code");
        if (!(band.current_high > band.current_low))
            throw yt::Failure(label + ": current does not rise with the fine code");
        if (!bands.empty() && band.number != bands.back().number + 1)
            throw yt::Failure(path + ": bands " + std::to_string(bands.back().number) + " and " +
                              std::to_string(band.number) + " are not adjacent");
        bands.push_back(band);
    }
    return bands;
}

void bands_command(const yt::Options& options, const std::string& path)
{
    auto bands = read_bands(path);
    if (bands.size() < 2)
        throw yt::Failure(path + ": one band only, need at least 2 for the overlap");
    auto rows = yt::read_table(path, 5);
    double low = HUGE_VAL, high = -HUGE_VAL;
    for (const auto& row : rows) {
        low = std::min(low, row[4]);
        high = std::max(high, row[4]);
    }

    // overlap of adjacent bands
    double overlap = HUGE_VAL;
    int overlap_band = -1;
    for (std::size_t b = 0; b + 1 < bands.size(); ++b) {
        const Band& here = bands[b];
        double value = (here.freq_high - bands[b + 1].freq_low) / (here.freq_high - here.freq_low) * 100;
        if (value < overlap) {
            overlap = value;
            overlap_band = here.number;
        }
    }

    // gain of the bands in the span
    double span_low = options.number("span-lo", 840e6), span_high = options.number("span-hi", 980e6);
    double gain = -HUGE_VAL;
    int gain_band = -1;
    for (const auto& band : bands) {
        if (band.freq_high < span_low || band.freq_low > span_high)
            continue;
        double value = (band.freq_high - band.freq_low) / (band.current_high - band.current_low);
        if (value > gain) {
            gain = value;
            gain_band = band.number;
        }
    }
    bool in_span = gain_band >= 0;
    if (!in_span) {
        double nearest = HUGE_VAL;
        for (const auto& band : bands) {
            double distance = band.freq_high < span_low ? span_low - band.freq_high : band.freq_low - span_high;
            if (distance < nearest) {
                nearest = distance;
                gain = (band.freq_high - band.freq_low) / (band.current_high - band.current_low);
                gain_band = band.number;
            }
        }
    }

    // fine steps of the DC sweep
    double step_min = 0, step_max = 0;
    long codes = 0;
    if (options.has("steps")) {
        std::string steps_path = options.get("steps");
        long expected = static_cast<long>(options.number("codes", 1024));
        auto steps = yt::read_table(steps_path, 2);
        codes = static_cast<long>(steps.size());
        if (codes != expected)
            throw yt::Failure(steps_path + ": " + std::to_string(codes) + " fine codes, expected " +
                              std::to_string(expected));
        if (codes < 2)
            throw yt::Failure(steps_path + ": need at least 2 fine codes");
        step_min = HUGE_VAL;
        step_max = -HUGE_VAL;
        for (long k = 1; k < codes; ++k) {
            if (whole(steps[k][0], steps_path, "code") != whole(steps[k - 1][0], steps_path, "code") + 1)
                throw yt::Failure(steps_path + ": codes not consecutive at row " + std::to_string(k + 1));
            double step = steps[k][1] - steps[k - 1][1];
            step_min = std::min(step_min, step);
            step_max = std::max(step_max, step);
        }
    }

    yt::print_count("bands", static_cast<long long>(bands.size()));
    yt::print_value("f_low_mhz", low / 1e6);
    yt::print_value("f_high_mhz", high / 1e6);
    yt::print_value("band_overlap_pct", overlap);
    yt::print_count("band_overlap_band", overlap_band);
    yt::print_value("gain_max_hz_per_a", gain);
    yt::print_count("gain_max_band", gain_band);
    yt::print_count("gain_in_span", in_span ? 1 : 0);
    if (options.has("steps")) {
        yt::print_count("fine_codes", codes);
        yt::print_value("fine_step_min_na", step_min * 1e9);
        yt::print_value("fine_step_max_na", step_max * 1e9);
        yt::print_value("fine_step_khz", step_max * gain / 1e3);
    }
}

void find_command(const yt::Options& options, const std::string& path)
{
    double target = options.required_number("target");
    auto bands = read_bands(path);
    const Band* best = nullptr;
    double best_distance = HUGE_VAL;
    for (const auto& band : bands) {
        if (target < band.freq_low || target > band.freq_high)
            continue;
        double position = (target - band.freq_low) / (band.freq_high - band.freq_low);
        if (std::fabs(position - 0.5) < best_distance) {
            best_distance = std::fabs(position - 0.5);
            best = &band;
        }
    }
    if (!best) {
        if (!options.has("nearest"))
            throw yt::Failure(path + ": no band holds " + yt::format_number(target) + " Hz");
        double nearest = HUGE_VAL;
        for (const auto& band : bands) {
            double distance = target < band.freq_low ? band.freq_low - target : target - band.freq_high;
            if (distance < nearest) {
                nearest = distance;
                best = &band;
            }
        }
        bool below = target < best->freq_low;
        yt::print_count("band", best->number);
        yt::print_count("fine", static_cast<long long>(below ? best->fine_low : best->fine_high));
        yt::print_value("f_est_mhz", (below ? best->freq_low : best->freq_high) / 1e6);
        yt::print_count("target_held", 0);
        return;
    }

    double fraction = (target - best->freq_low) / (best->freq_high - best->freq_low);
    double fine = std::round(best->fine_low + fraction * (best->fine_high - best->fine_low));
    double estimate = best->freq_low + (fine - best->fine_low) / (best->fine_high - best->fine_low) *
                                           (best->freq_high - best->freq_low);
    yt::print_count("band", best->number);
    yt::print_count("fine", static_cast<long long>(fine));
    yt::print_value("f_est_mhz", estimate / 1e6);
    if (options.has("nearest"))
        yt::print_count("target_held", 1);
}

void write_file(const std::string& path, const std::string& text)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw yt::Failure(path + ": cannot write file");
    std::fputs(text.c_str(), file);
    if (std::ferror(file) || std::fclose(file) != 0)
        throw yt::Failure(path + ": write failed");
}

std::string number_text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}


struct RingFit {
    std::vector<double> current, vring, freq;
};

RingFit read_fit(const std::string& path)
{
    auto rows = yt::read_table(path, 3);
    const std::size_t n = rows.size();
    if (n < 3)
        throw yt::Failure(path + ": " + std::to_string(n) + " points, need at least 3");
    const char* labels[3] = {"current", "vring", "frequency"};
    for (std::size_t k = 0; k < n; ++k) {
        if (!(rows[k][0] > 0) || !(rows[k][2] > 0))
            throw yt::Failure(path + ": row " + std::to_string(k + 1) + ": current and frequency must be positive");
        for (int c = 0; c < 3 && k > 0; ++c)
            if (!(rows[k][c] > rows[k - 1][c]))
                throw yt::Failure(path + ": " + labels[c] + " does not rise at row " + std::to_string(k + 1));
    }
    RingFit fit;
    for (const auto& row : rows) {
        fit.current.push_back(row[0]);
        fit.vring.push_back(row[1]);
        fit.freq.push_back(row[2]);
    }
    return fit;
}

// Segment of the fit for a current, the end segments extended; false beyond the margin
bool segment(const RingFit& fit, double current, double margin, std::size_t& k)
{
    const std::size_t n = fit.current.size();
    if (!(current >= fit.current.front() * (1 - margin)) || !(current <= fit.current.back() * (1 + margin)))
        return false;
    k = 0;
    while (k + 2 < n && current > fit.current[k + 1])
        ++k;
    return true;
}

double fit_frequency(const RingFit& fit, std::size_t k, double current)
{
    double slope = std::log(fit.freq[k + 1] / fit.freq[k]) / std::log(fit.current[k + 1] / fit.current[k]);
    return fit.freq[k] * std::exp(slope * std::log(current / fit.current[k]));
}

double fit_vring(const RingFit& fit, std::size_t k, double current)
{
    return fit.vring[k] + (fit.vring[k + 1] - fit.vring[k]) * (current - fit.current[k]) /
                              (fit.current[k + 1] - fit.current[k]);
}

void fit_command(const yt::Options& options, const std::string& path)
{
    std::string prefix = options.required("out");
    RingFit fit = read_fit(path);
    const std::size_t n = fit.current.size();
    const std::vector<double>& current = fit.current;
    const std::vector<double>& vring = fit.vring;
    const std::vector<double>& freq = fit.freq;

    // tables
    std::string control = "cntl_array = [", frequency = "freq_array = [", load;
    for (std::size_t k = 0; k < n; ++k) {
        const char* gap = k ? " " : "";
        control += gap + number_text(vring[k]);
        frequency += gap + number_text(freq[k]);
        load += (k ? ", " : "") + number_text(vring[k]) + ", " + number_text(current[k]);
    }
    write_file(prefix + ".osc", control + "]\n" + frequency + "]\n");
    write_file(prefix + ".load", load + "\n");

    // gain at the middle point
    std::size_t middle = n / 2;
    double kvco = (n % 2) ? (freq[middle + 1] - freq[middle - 1]) / (vring[middle + 1] - vring[middle - 1])
                          : (freq[middle] - freq[middle - 1]) / (vring[middle] - vring[middle - 1]);

    // leave-one-out error of the piecewise-linear table
    double squares = 0;
    for (std::size_t k = 1; k + 1 < n; ++k) {
        double estimate = freq[k - 1] + (freq[k + 1] - freq[k - 1]) * (vring[k] - vring[k - 1]) /
                                            (vring[k + 1] - vring[k - 1]);
        double error = (estimate - freq[k]) / freq[k] * 100;
        squares += error * error;
    }

    // power law of frequency against current
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < n; ++k) {
        double x = std::log(current[k]), y = std::log(freq[k]);
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    double beta = (n * sxy - sx * sy) / (n * sxx - sx * sx);

    // points left out of the fit
    double worst_freq = 0, worst_vring = 0;
    std::size_t checked = 0;
    if (options.has("check")) {
        std::string check_path = options.get("check");
        auto rows = yt::read_table(check_path, 3);
        if (rows.empty())
            throw yt::Failure(check_path + ": no points");
        for (std::size_t k = 0; k < rows.size(); ++k) {
            std::size_t seg = 0;
            if (!(rows[k][2] > 0) || !segment(fit, rows[k][0], 0, seg))
                throw yt::Failure(check_path + ": row " + std::to_string(k + 1) + ": current " +
                                  yt::format_number(rows[k][0]) + " A lies outside the fit");
            double error = (fit_frequency(fit, seg, rows[k][0]) - rows[k][2]) / rows[k][2] * 100;
            double vring_error = (fit_vring(fit, seg, rows[k][0]) - rows[k][1]) * 1e3;
            if (std::fabs(error) > std::fabs(worst_freq))
                worst_freq = error;
            if (std::fabs(vring_error) > std::fabs(worst_vring))
                worst_vring = vring_error;
        }
        checked = rows.size();
    }

    yt::print_count("fit_points", static_cast<long long>(n));
    yt::print_value("kvco_hz_per_v", kvco);
    yt::print_value("fit_rms_err_pct", std::sqrt(squares / double(n - 2)));
    yt::print_value("beta", beta);
    if (checked) {
        yt::print_count("check_points", static_cast<long long>(checked));
        yt::print_value("check_err_pct", worst_freq);
        yt::print_value("check_vring_err_mv", worst_vring);
    }
}

void apply_command(const yt::Options& options, const std::string& path)
{
    RingFit fit = read_fit(path);
    std::string currents_path = options.required("currents");
    std::string out = options.required("out");
    double margin = options.number("margin", 3);
    if (!(margin >= 0 && margin < 50))
        throw yt::UsageError("--margin must lie in 0 .. 50 percent");
    auto rows = yt::read_table(currents_path, 3);
    if (rows.empty())
        throw yt::Failure(currents_path + ": no rows");
    std::string text;
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const auto& row = rows[k];
        whole(row[0], currents_path, "band");
        whole(row[1], currents_path, "fine code");
        std::size_t seg = 0;
        if (!segment(fit, row[2], margin / 100, seg))
            throw yt::Failure(currents_path + ": row " + std::to_string(k + 1) + ": current " +
                              yt::format_number(row[2]) + " A lies outside the fit " +
                              yt::format_number(fit.current.front()) + " .. " +
                              yt::format_number(fit.current.back()) + " A");
        text += number_text(row[0]) + " " + number_text(row[1]) + " " + number_text(row[2]) + " " +
                number_text(fit_vring(fit, seg, row[2])) + " " + number_text(fit_frequency(fit, seg, row[2])) + "\n";
    }
    write_file(out, text);
    yt::print_count("rows", static_cast<long long>(rows.size()));
}

void run(const yt::Options& options)
{
    if (options.positional.size() != 2)
        throw yt::UsageError("expected a command (bands, find, fit or apply) and one file");
    const std::string& command = options.positional[0];
    const std::string& path = options.positional[1];
    if (command == "bands")
        bands_command(options, path);
    else if (command == "find")
        find_command(options, path);
    else if (command == "fit")
        fit_command(options, path);
    else if (command == "apply")
        apply_command(options, path);
    else
        throw yt::UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("ringfit", help_text, argc, argv, run,
                        {"steps", "codes", "span-lo", "span-hi", "target", "out", "check", "currents", "margin"}, {"nearest"});
}
