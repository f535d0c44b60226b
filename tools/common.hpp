// Shared waveform reader and option handling for the measurement tools
#pragma once

#include <cstddef>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace yt {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// Waveform written by ngspice wrdata with wr_singlescale and wr_vecnames
struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<double> time;
    std::vector<std::vector<double>> columns;  // one per requested name, same order

    double at(std::size_t column, double t) const;
    // Index of the first sample with time >= t
    std::size_t lower(double t) const;
};

Waveform read_waveform(const std::string& path, const std::vector<std::string>& wanted);

// Numeric table with '#' or '*' comment lines, fixed column count
std::vector<std::vector<double>> read_table(const std::string& path, std::size_t columns);

struct Window {
    double from;
    double to;
};

// Resolves --from/--to against the data and checks the point count
class Options;

Window resolve_window(const Waveform& wave, const Options& options, std::size_t min_points);

class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& valued,
            const std::vector<std::string>& flags);

    bool has(const std::string& name) const;
    std::string get(const std::string& name, const std::string& fallback = "") const;
    double number(const std::string& name, double fallback) const;
    double required_number(const std::string& name) const;
    std::string required(const std::string& name) const;
    std::vector<std::string> all(const std::string& name) const;

    std::vector<std::string> positional;

private:
    std::multimap<std::string, std::string> values_;
};

std::vector<std::string> split(const std::string& text, char separator);
double parse_number(const std::string& text, const std::string& what);
std::string format_number(double value);

void print_value(const std::string& name, double value);
void print_count(const std::string& name, long long value);

// Output files that fail with the file's name
FILE* open_output(const std::string& path);
void close_output(FILE* file, const std::string& path);

struct Crossing {
    double time;
    int column;
    bool rising;
};

// All crossings of one column through level; rising and falling kept apart by flag
void find_crossings(const Waveform& wave, std::size_t column, double level, double hysteresis,
                    std::vector<Crossing>& out);

int run_tool(const char* tool, const char* help, int argc, char** argv, void (*body)(const Options&),
             const std::vector<std::string>& valued, const std::vector<std::string>& flags);

}  // namespace yt
