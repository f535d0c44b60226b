#include "response.hpp"

#include "../tools/common.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

namespace yt {

namespace {

// A change's share below this fraction of its step is dropped.
constexpr double NEGLIGIBLE = 1e-5;

std::size_t segment(const std::vector<double>& time, double t)
{
    auto k = std::size_t(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    return k == 0 ? 0 : k - 1;
}

// value of "# KEY = VALUE", or NaN when the line is missing
double keyed(const std::string& path, const std::string& key)
{
    std::ifstream file(path);
    if (!file)
        throw Failure(path + ": cannot open");
    std::string line;
    double value = std::nan("");
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string hash, name, equals, number;
        if (!(words >> hash >> name >> equals >> number) || hash != "#" || name != key || equals != "=")
            continue;
        if (!std::isnan(value))
            throw Failure(path + ": '# " + key + "' is given twice");
        value = parse_number(number, path + ": " + key);
    }
    return value;
}

}  // namespace

double ResponseTable::remaining_at(double t) const
{
    if (t <= 0)
        return remaining.front();
    if (t >= end())
        return tail_tau > 0 ? remaining.back() * std::exp(-(t - end()) / tail_tau) : 0;
    std::size_t k = segment(time, t);
    double slope = (remaining[k + 1] - remaining[k]) / (time[k + 1] - time[k]);
    return remaining[k] + slope * (t - time[k]);
}

double ResponseTable::area_to(double t) const
{
    if (t <= 0)
        return 0;
    if (t >= end()) {
        double tail = tail_tau > 0 ? remaining.back() * tail_tau * -std::expm1(-(t - end()) / tail_tau) : 0;
        return area.back() + tail;
    }
    std::size_t k = segment(time, t);
    double dt = t - time[k];
    double slope = (remaining[k + 1] - remaining[k]) / (time[k + 1] - time[k]);
    return area[k] + remaining[k] * dt + 0.5 * slope * dt * dt;
}

ResponseTable make_response(const std::vector<double>& time, const std::vector<double>& remaining, double step,
                            double tail_tau, const std::string& path)
{
    std::string where = path.empty() ? "response table" : path;
    if (time.size() < 2 || time.size() != remaining.size())
        throw Failure(where + ": needs at least two rows of time and remaining fraction");
    if (time.front() != 0)
        throw Failure(where + ": the first row must be at time 0, not " + format_number(time.front()));
    for (std::size_t k = 1; k < time.size(); ++k)
        if (!(time[k] > time[k - 1]))
            throw Failure(where + ": time " + format_number(time[k]) + " does not increase");
    if (!(step > 0) || !(tail_tau >= 0))
        throw Failure(where + ": step must be positive and tail_tau_ns not negative");

    ResponseTable table;
    table.path = path;
    table.step = step;
    table.tail_tau = tail_tau;
    table.time = time;
    table.remaining = remaining;
    table.area.assign(time.size(), 0);
    for (std::size_t k = 1; k < time.size(); ++k)
        table.area[k] = table.area[k - 1] + 0.5 * (remaining[k] + remaining[k - 1]) * (time[k] - time[k - 1]);
    return table;
}

ResponseTable read_response(const std::string& path)
{
    double step = keyed(path, "step");
    double tail_ns = keyed(path, "tail_tau_ns");
    if (std::isnan(step) || std::isnan(tail_ns))
        throw Failure(path + ": needs both '# step = X' and '# tail_tau_ns = T'");
    std::vector<double> time, remaining;
    for (const auto& row : read_table(path, 2)) {
        time.push_back(row[0] * 1e-9);
        remaining.push_back(row[1]);
    }
    return make_response(time, remaining, step, tail_ns * 1e-9, path);
}

double large_share(double size, const ResponseTable& small, const ResponseTable& large)
{
    return std::clamp((size - small.step) / (large.step - small.step), 0.0, 1.0);
}

void Settling::add(double time, double step_hz, const ResponseTable& table)
{
    if (step_hz != 0)
        changes_.push_back({time, step_hz, &table});
}

double Settling::owed(double t) const
{
    double sum = 0;
    for (const auto& change : changes_)
        if (t >= change.time)
            sum += change.step * change.table->remaining_at(t - change.time);
    for (const auto& tail : tails_)
        sum += tail.amplitude * std::exp(-(t - tail.time) / tail.table->tail_tau);
    return sum;
}

double Settling::owed_cycles(double from, double to) const
{
    double sum = 0;
    for (const auto& change : changes_)
        sum += change.step * (change.table->area_to(to - change.time) - change.table->area_to(from - change.time));
    for (const auto& tail : tails_) {
        double tau = tail.table->tail_tau;
        sum += tail.amplitude * tau * (std::exp(-(from - tail.time) / tau) - std::exp(-(to - tail.time) / tau));
    }
    return sum;
}

void Settling::retire(double now)
{
    std::size_t kept = 0;
    for (const auto& change : changes_) {
        const ResponseTable& table = *change.table;
        double since = now - change.time;
        if (since < table.end()) {
            changes_[kept++] = change;
            continue;
        }
        if (!(table.tail_tau > 0))
            continue;

        // the tail rebased to now, with this change's share added
        auto tail = std::find_if(tails_.begin(), tails_.end(), [&](const Tail& t) { return t.table == &table; });
        if (tail == tails_.end()) {
            tails_.push_back({&table, 0, now, 0});
            tail = tails_.end() - 1;
        }
        tail->amplitude = tail->amplitude * std::exp(-(now - tail->time) / table.tail_tau) +
                          change.step * table.remaining_at(since);
        tail->time = now;
        tail->largest = std::max(tail->largest, std::fabs(change.step));
    }
    changes_.resize(kept);

    tails_.erase(std::remove_if(tails_.begin(), tails_.end(),
                                [&](const Tail& tail) {
                                    double left = tail.amplitude * std::exp(-(now - tail.time) / tail.table->tail_tau);
                                    return std::fabs(left) < NEGLIGIBLE * tail.largest;
                                }),
                 tails_.end());
}

void Settling::clear()
{
    changes_.clear();
    tails_.clear();
}

}  // namespace yt
