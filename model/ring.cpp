#include "ring.hpp"

#include "../tools/common.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace yt {

namespace {

double interpolate_log(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    double u = std::log(at);
    std::size_t k = 1;
    while (k + 1 < x.size() && std::log(x[k]) < u)
        ++k;
    double u0 = std::log(x[k - 1]), u1 = std::log(x[k]);
    return y[k - 1] + (y[k] - y[k - 1]) * (u - u0) / (u1 - u0);
}

// f interpolated in log f as well, so a power law passes through exactly
double interpolate_log_log(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    std::vector<double> log_y(y.size());
    for (std::size_t k = 0; k < y.size(); ++k)
        log_y[k] = std::log(y[k]);
    return std::exp(interpolate_log(x, log_y, at));
}

int whole(double value, const std::string& path, std::size_t row, const char* what)
{
    if (value != std::floor(value))
        throw Failure(path + ": row " + std::to_string(row + 1) + ": " + what + " " + format_number(value) +
                      " is not a whole number");
    return int(value);
}

// Both fine ends of every band from rows whose last three columns are band, fine code and frequency
BandTable bands_from_rows(const std::vector<std::vector<double>>& rows, const std::vector<std::size_t>& numbers,
                          const std::string& path, const std::string& label)
{
    BandTable table;
    table.low.assign(BANDS, -1);
    table.high.assign(BANDS, -1);
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const auto& row = rows[k];
        std::size_t i = numbers[k];
        std::size_t first = row.size() - 3;
        int band = whole(row[first], path, i, "band");
        int fine = whole(row[first + 1], path, i, "fine code");
        double f = row[first + 2];
        if (band < 0 || band >= BANDS)
            throw Failure(path + ": row " + std::to_string(i + 1) + ": band " + std::to_string(band) +
                          " outside 0 .. 31");
        if (fine != 0 && fine != FINE_TOP)
            throw Failure(path + ": row " + std::to_string(i + 1) + ": fine code " + std::to_string(fine) +
                          ", expected 0 or 1023");
        if (!(f > 0))
            throw Failure(path + ": row " + std::to_string(i + 1) + ": frequency " + format_number(f) +
                          " is not positive");
        double& slot = fine == 0 ? table.low[band] : table.high[band];
        if (slot > 0)
            throw Failure(path + ": " + label + "band " + std::to_string(band) + " fine " + std::to_string(fine) +
                          " repeats");
        slot = f;
    }
    for (int band = 0; band < BANDS; ++band) {
        if (table.low[band] < 0 || table.high[band] < 0)
            throw Failure(path + ": " + label + "band " + std::to_string(band) + " lacks a fine end");
        if (!(table.high[band] > table.low[band]))
            throw Failure(path + ": " + label + "band " + std::to_string(band) + " does not rise with the fine code");
    }
    return table;
}

// Values on the first row that is not a comment; an unreadable file is left to read_table
std::size_t columns_of(const std::string& path)
{
    std::ifstream file(path);
    std::string line, word;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        if (!(words >> word) || word[0] == '#' || word[0] == '*')
            continue;
        std::size_t count = 1;
        while (words >> word)
            ++count;
        return count;
    }
    return 3;
}

}  // namespace

double BandTable::frequency(int coarse, int fine) const
{
    coarse = std::clamp(coarse, 0, BANDS - 1);
    fine = std::clamp(fine, 0, FINE_TOP);
    return low[coarse] + (high[coarse] - low[coarse]) * fine / double(FINE_TOP);
}

void BandTable::write(const std::string& path) const
{
    FILE* file = open_output(path);
    std::fprintf(file, "# band fine freq_hz\n");
    for (int band = 0; band < BANDS; ++band) {
        std::fprintf(file, "%d 0 %.6f\n", band, low[band]);
        std::fprintf(file, "%d %d %.6f\n", band, FINE_TOP, high[band]);
    }
    close_output(file, path);
}

BandTable read_bands(const std::string& path)
{
    auto rows = read_table(path, 3);
    std::vector<std::size_t> numbers(rows.size());
    for (std::size_t i = 0; i < rows.size(); ++i)
        numbers[i] = i;
    return bands_from_rows(rows, numbers, path, "");
}

double RingTable::frequency(int trim, int coarse, int fine, double gain, int reference) const
{
    trim = std::clamp(trim, 0, TRIMS - 1);
    if (trims.size() == std::size_t(TRIMS))
        return trims[std::size_t(trim)].frequency(coarse, fine);
    return trims.front().frequency(coarse, fine) * std::pow(gain, trim - reference);
}

BandTable RingTable::at(int trim, double gain, int reference) const
{
    BandTable table = trims.size() == std::size_t(TRIMS) ? trims[std::size_t(std::clamp(trim, 0, TRIMS - 1))]
                                                         : trims.front();
    for (int band = 0; band < BANDS; ++band) {
        table.low[band] = frequency(trim, band, 0, gain, reference);
        table.high[band] = frequency(trim, band, FINE_TOP, gain, reference);
    }
    return table;
}

RingTable read_ring_table(const std::string& path)
{
    RingTable ring;
    if (columns_of(path) != 4) {
        ring.trims.push_back(read_bands(path));
        return ring;
    }
    auto rows = read_table(path, 4);
    std::vector<std::vector<std::vector<double>>> by_trim(TRIMS);
    std::vector<std::vector<std::size_t>> numbers(TRIMS);
    for (std::size_t i = 0; i < rows.size(); ++i) {
        int trim = whole(rows[i][0], path, i, "trim code");
        if (trim < 0 || trim >= TRIMS)
            throw Failure(path + ": row " + std::to_string(i + 1) + ": trim code " + std::to_string(trim) +
                          " outside 0 .. 7");
        by_trim[std::size_t(trim)].push_back(rows[i]);
        numbers[std::size_t(trim)].push_back(i);
    }
    for (int trim = 0; trim < TRIMS; ++trim) {
        if (by_trim[std::size_t(trim)].empty())
            throw Failure(path + ": trim code " + std::to_string(trim) + " has no band table");
        ring.trims.push_back(bands_from_rows(by_trim[std::size_t(trim)], numbers[std::size_t(trim)], path,
                                             "trim " + std::to_string(trim) + " "));
    }
    for (std::size_t trim = 1; trim < std::size_t(TRIMS); ++trim)
        for (int band = 0; band < BANDS; ++band)
            if (!(ring.trims[trim].low[band] > ring.trims[trim - 1].low[band]) ||
                !(ring.trims[trim].high[band] > ring.trims[trim - 1].high[band]))
                throw Failure(path + ": trim " + std::to_string(trim) + " band " + std::to_string(band) +
                              " is not faster than at trim " + std::to_string(trim - 1));
    return ring;
}

double CurrentFit::frequency_at(double amps) const
{
    return interpolate_log_log(current, frequency, amps);
}

double CurrentFit::beta() const
{
    double n = double(current.size()), sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < current.size(); ++k) {
        double x = std::log(current[k]), y = std::log(frequency[k]);
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    return (n * sxy - sx * sy) / (n * sxx - sx * sx);
}

double CurrentFit::leave_one_out_pct() const
{
    double sum = 0;
    int count = 0;
    for (std::size_t k = 1; k + 1 < current.size(); ++k) {
        CurrentFit rest = *this;
        rest.current.erase(rest.current.begin() + long(k));
        rest.frequency.erase(rest.frequency.begin() + long(k));
        rest.vring.erase(rest.vring.begin() + long(k));
        double error = rest.frequency_at(current[k]) / frequency[k] - 1;
        sum += error * error;
        ++count;
    }
    return count ? 100 * std::sqrt(sum / count) : 0;
}

CurrentFit read_ring_points(const std::string& path)
{
    auto rows = read_table(path, 5);
    if (rows.size() < 3)
        throw Failure(path + ": " + std::to_string(rows.size()) + " ring points, need at least 3");
    std::sort(rows.begin(), rows.end(), [](const auto& a, const auto& b) { return a[3] < b[3]; });
    CurrentFit fit;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        if (!(rows[i][3] > 0) || !(rows[i][4] > 0))
            throw Failure(path + ": ring point at band " + format_number(rows[i][0]) + " fine " +
                          format_number(rows[i][1]) + " has no positive current and frequency");
        if (i > 0 && !(rows[i][3] > rows[i - 1][3]))
            throw Failure(path + ": two ring points share the current " + format_number(rows[i][3]) + " A");
        if (i > 0 && !(rows[i][4] > rows[i - 1][4]))
            throw Failure(path + ": ring frequency does not rise with current at " + format_number(rows[i][3]) +
                          " A");
        fit.vring.push_back(rows[i][2]);
        fit.current.push_back(rows[i][3]);
        fit.frequency.push_back(rows[i][4]);
    }
    return fit;
}

std::vector<BandCurrent> read_band_currents(const std::string& path)
{
    auto rows = read_table(path, 3);
    std::vector<BandCurrent> list;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        BandCurrent point{whole(rows[i][0], path, i, "band"), whole(rows[i][1], path, i, "fine code"), rows[i][2]};
        if (point.band < 0 || point.band >= BANDS || (point.fine != 0 && point.fine != FINE_TOP))
            throw Failure(path + ": row " + std::to_string(i + 1) + ": band " + std::to_string(point.band) +
                          " fine " + std::to_string(point.fine) + " is not a band end");
        // the DAC bench prints the current into vring, which is negative through the holding source
        point.current = std::fabs(point.current);
        if (!(point.current > 0))
            throw Failure(path + ": row " + std::to_string(i + 1) + ": no current");
        list.push_back(point);
    }
    if (list.size() != 2 * BANDS)
        throw Failure(path + ": " + std::to_string(list.size()) + " band ends, expected 64");
    return list;
}

BandTable bands_from_currents(const CurrentFit& fit, const std::vector<BandCurrent>& currents)
{
    BandTable table;
    table.low.assign(BANDS, -1);
    table.high.assign(BANDS, -1);
    for (const auto& point : currents)
        (point.fine == 0 ? table.low : table.high)[point.band] = fit.frequency_at(point.current);
    for (int band = 0; band < BANDS; ++band)
        if (table.low[band] < 0 || table.high[band] < 0)
            throw Failure("band " + std::to_string(band) + " lacks a fine end in the DAC currents");
    return table;
}

}  // namespace yt
