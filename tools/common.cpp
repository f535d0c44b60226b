// Shared waveform reader and option handling for the measurement tools
#include "common.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>

namespace yt {

namespace {

std::string lower_case(std::string text)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string strip_probe(const std::string& name)
{
    // v(x) -> x, so "lo" finds "v(lo)" and the other way round
    if (name.size() > 3 && (name[0] == 'v' || name[0] == 'V') && name[1] == '(' && name.back() == ')')
        return name.substr(2, name.size() - 3);
    return name;
}

std::string read_whole(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Failure(path + ": cannot open file");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// Splits text into lines and whitespace-separated tokens without copying
struct LineCursor {
    const std::string& text;
    std::size_t position = 0;
    std::size_t number = 0;

    bool next(std::vector<std::pair<const char*, std::size_t>>& tokens)
    {
        tokens.clear();
        if (position >= text.size())
            return false;
        std::size_t end = text.find('\n', position);
        if (end == std::string::npos)
            end = text.size();
        ++number;
        std::size_t i = position;
        while (i < end) {
            while (i < end && std::isspace(static_cast<unsigned char>(text[i])))
                ++i;
            std::size_t start = i;
            while (i < end && !std::isspace(static_cast<unsigned char>(text[i])))
                ++i;
            if (i > start)
                tokens.emplace_back(text.data() + start, i - start);
        }
        position = end + 1;
        return true;
    }
};

bool to_double(const char* start, std::size_t length, double& value)
{
    char buffer[64];
    if (length == 0 || length >= sizeof buffer)
        return false;
    std::copy(start, start + length, buffer);
    buffer[length] = '\0';
    char* end = nullptr;
    errno = 0;
    value = std::strtod(buffer, &end);
    return end == buffer + length && errno != ERANGE && std::isfinite(value);
}

std::string token_text(const std::pair<const char*, std::size_t>& token)
{
    std::string text(token.first, std::min<std::size_t>(token.second, 40));
    return token.second > 40 ? text + "..." : text;
}

}  // namespace

std::string format_number(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(text);
    while (std::getline(in, part, separator))
        if (!part.empty())
            parts.push_back(part);
    return parts;
}

double parse_number(const std::string& text, const std::string& what)
{
    double value = 0;
    if (!to_double(text.data(), text.size(), value))
        throw UsageError(what + ": not a number: '" + text + "'");
    return value;
}

std::size_t Waveform::lower(double t) const
{
    return static_cast<std::size_t>(std::lower_bound(time.begin(), time.end(), t) - time.begin());
}

double Waveform::at(std::size_t column, double t) const
{
    const auto& y = columns[column];
    std::size_t i = lower(t);
    if (i == 0)
        return y.front();
    if (i >= time.size())
        return y.back();
    double t0 = time[i - 1], t1 = time[i];
    return y[i - 1] + (y[i] - y[i - 1]) * (t - t0) / (t1 - t0);
}

Waveform read_waveform(const std::string& path, const std::vector<std::string>& wanted)
{
    Waveform wave;
    wave.path = path;
    std::string text = read_whole(path);
    LineCursor cursor{text};
    std::vector<std::pair<const char*, std::size_t>> tokens;

    // header
    while (cursor.next(tokens) && tokens.empty()) {
    }
    if (tokens.empty())
        throw Failure(path + ": empty file");
    for (auto& token : tokens)
        wave.names.emplace_back(token.first, token.second);
    double probe;
    if (to_double(tokens[0].first, tokens[0].second, probe))
        throw Failure(path + ": first line holds numbers, not column names (set wr_vecnames)");
    std::string scale = lower_case(wave.names[0]);
    for (std::size_t k = 1; k < wave.names.size(); ++k)
        if (lower_case(wave.names[k]) == scale)
            throw Failure(path + ": scale column '" + wave.names[0] +
                          "' repeats (write with set wr_singlescale)");

    // column lookup, exact name first
    std::vector<std::size_t> index;
    for (const auto& name : wanted) {
        std::size_t found = 0;
        for (std::size_t k = 1; k < wave.names.size() && !found; ++k)
            if (lower_case(wave.names[k]) == lower_case(name))
                found = k;
        for (std::size_t k = 1; k < wave.names.size() && !found; ++k)
            if (lower_case(strip_probe(wave.names[k])) == lower_case(strip_probe(name)))
                found = k;
        if (!found)
            throw Failure(path + ": no column '" + name + "'");
        index.push_back(found);
    }
    wave.columns.assign(wanted.size(), {});

    // rows
    const std::size_t width = wave.names.size();
    double previous = -HUGE_VAL;
    std::vector<double> row(width);
    while (cursor.next(tokens)) {
        if (tokens.empty())
            continue;
        if (tokens.size() != width)
            throw Failure(path + ": line " + std::to_string(cursor.number) + ": " +
                          std::to_string(tokens.size()) + " values, expected " + std::to_string(width));
        for (std::size_t k = 0; k < width; ++k)
            if (!to_double(tokens[k].first, tokens[k].second, row[k]))
                throw Failure(path + ": line " + std::to_string(cursor.number) + ": not a number: '" +
                              token_text(tokens[k]) + "'");
        if (!(row[0] > previous))
            throw Failure(path + ": line " + std::to_string(cursor.number) + ": time " +
                          format_number(row[0]) + " does not increase");
        previous = row[0];
        wave.time.push_back(row[0]);
        for (std::size_t c = 0; c < index.size(); ++c)
            wave.columns[c].push_back(row[index[c]]);
    }
    if (wave.time.size() < 2)
        throw Failure(path + ": " + std::to_string(wave.time.size()) + " data rows, need at least 2");
    return wave;
}

std::vector<std::vector<double>> read_table(const std::string& path, std::size_t columns)
{
    std::string text = read_whole(path);
    LineCursor cursor{text};
    std::vector<std::pair<const char*, std::size_t>> tokens;
    std::vector<std::vector<double>> rows;
    while (cursor.next(tokens)) {
        if (tokens.empty() || tokens[0].first[0] == '#' || tokens[0].first[0] == '*')
            continue;
        if (tokens.size() != columns)
            throw Failure(path + ": line " + std::to_string(cursor.number) + ": " +
                          std::to_string(tokens.size()) + " values, expected " + std::to_string(columns));
        std::vector<double> row(columns);
        for (std::size_t k = 0; k < columns; ++k)
            if (!to_double(tokens[k].first, tokens[k].second, row[k]))
                throw Failure(path + ": line " + std::to_string(cursor.number) + ": not a number: '" +
                              token_text(tokens[k]) + "'");
        rows.push_back(row);
    }
    return rows;
}

Window resolve_window(const Waveform& wave, const Options& options, std::size_t min_points)
{
    double first = wave.time.front(), last = wave.time.back();
    Window window{options.number("from", first), options.number("to", last)};
    double slack = 1e-12 * (last - first);
    if (window.from < first - slack || window.to > last + slack)
        throw Failure(wave.path + ": window " + format_number(window.from) + " .. " + format_number(window.to) +
                      " s lies outside the data " + format_number(first) + " .. " + format_number(last) + " s");
    window.from = std::max(window.from, first);
    window.to = std::min(window.to, last);
    if (!(window.to > window.from))
        throw Failure(wave.path + ": empty window " + format_number(window.from) + " .. " +
                      format_number(window.to) + " s");
    std::size_t points = std::upper_bound(wave.time.begin(), wave.time.end(), window.to) -
                         std::lower_bound(wave.time.begin(), wave.time.end(), window.from);
    if (points < min_points)
        throw Failure(wave.path + ": window " + format_number(window.from) + " .. " + format_number(window.to) +
                      " s holds " + std::to_string(points) + " points, need at least " +
                      std::to_string(min_points));
    return window;
}

Options::Options(int argc, char** argv, const std::vector<std::string>& valued,
                 const std::vector<std::string>& flags)
{
    auto listed = [](const std::vector<std::string>& list, const std::string& name) {
        return std::find(list.begin(), list.end(), name) != list.end();
    };
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.size() < 3 || word.compare(0, 2, "--") != 0) {
            positional.push_back(word);
            continue;
        }
        std::string name = word.substr(2), value;
        bool inline_value = false;
        auto equals = name.find('=');
        if (equals != std::string::npos) {
            value = name.substr(equals + 1);
            name = name.substr(0, equals);
            inline_value = true;
        }
        if (listed(flags, name)) {
            if (inline_value)
                throw UsageError("option --" + name + " takes no value");
            values_.emplace(name, "1");
        } else if (listed(valued, name)) {
            if (!inline_value) {
                if (i + 1 >= argc)
                    throw UsageError("option --" + name + " needs a value");
                value = argv[++i];
            }
            values_.emplace(name, value);
        } else {
            throw UsageError("unknown option --" + name);
        }
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) > 0;
}

std::string Options::get(const std::string& name, const std::string& fallback) const
{
    auto range = values_.equal_range(name);
    if (range.first == range.second)
        return fallback;
    return std::prev(range.second)->second;
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? parse_number(get(name), "--" + name) : fallback;
}

double Options::required_number(const std::string& name) const
{
    return parse_number(required(name), "--" + name);
}

std::string Options::required(const std::string& name) const
{
    if (!has(name))
        throw UsageError("option --" + name + " is required");
    return get(name);
}

std::vector<std::string> Options::all(const std::string& name) const
{
    std::vector<std::string> list;
    auto range = values_.equal_range(name);
    for (auto it = range.first; it != range.second; ++it)
        list.push_back(it->second);
    return list;
}

void find_crossings(const Waveform& wave, std::size_t column, double level, double hysteresis,
                    std::vector<Crossing>& out)
{
    const auto& t = wave.time;
    const auto& y = wave.columns[column];
    bool armed_rise = y[0] < level - hysteresis;
    bool armed_fall = y[0] > level + hysteresis;
    if (hysteresis == 0) {
        armed_rise = y[0] < level;
        armed_fall = y[0] >= level;
    }
    for (std::size_t i = 1; i < t.size(); ++i) {
        double y0 = y[i - 1], y1 = y[i];
        if (y0 < level && y1 >= level && armed_rise) {
            out.push_back({t[i - 1] + (level - y0) / (y1 - y0) * (t[i] - t[i - 1]), int(column), true});
            armed_rise = false;
            if (hysteresis == 0)
                armed_fall = true;
        } else if (y0 >= level && y1 < level && armed_fall) {
            out.push_back({t[i - 1] + (level - y0) / (y1 - y0) * (t[i] - t[i - 1]), int(column), false});
            armed_fall = false;
            if (hysteresis == 0)
                armed_rise = true;
        }
        if (hysteresis > 0) {
            if (y1 < level - hysteresis)
                armed_rise = true;
            if (y1 > level + hysteresis)
                armed_fall = true;
        }
    }
}

void print_value(const std::string& name, double value)
{
    std::printf("%s = %.10g\n", name.c_str(), value);
}

void print_count(const std::string& name, long long value)
{
    std::printf("%s = %lld\n", name.c_str(), value);
}

int run_tool(const char* tool, const char* help, int argc, char** argv, void (*body)(const Options&),
             const std::vector<std::string>& valued, const std::vector<std::string>& flags)
{
    for (int i = 1; i < argc; ++i)
        if (std::string(argv[i]) == "--help" || std::string(argv[i]) == "-h") {
            std::fputs(help, stdout);
            return 0;
        }
    try {
        Options options(argc, argv, valued, flags);
        body(options);
        std::fflush(stdout);
        return 0;
    } catch (const UsageError& error) {
        std::fprintf(stderr, "%s: %s (see %s --help)\n", tool, error.what(), tool);
        return 2;
    } catch (const Failure& error) {
        std::fprintf(stderr, "%s: %s\n", tool, error.what());
        return 1;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "%s: %s\n", tool, error.what());
        return 1;
    }
}

FILE* open_output(const std::string& path)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw Failure(path + ": cannot write file");
    return file;
}

void close_output(FILE* file, const std::string& path)
{
    if (std::ferror(file) || std::fclose(file) != 0)
        throw Failure(path + ": write failed");
}

}  // namespace yt
