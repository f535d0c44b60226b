#include "supply.hpp"

#include "../tools/common.hpp"

#include <algorithm>
#include <cmath>

namespace yt {

Profile::Profile(std::vector<double> time, std::vector<double> value) : time_(std::move(time)), value_(std::move(value))
{
    if (time_.size() != value_.size())
        throw std::invalid_argument("a profile needs a value at every corner");
    for (std::size_t k = 1; k < time_.size(); ++k)
        if (!(time_[k] > time_[k - 1]))
            throw std::invalid_argument("profile corners must follow each other in time");
    area_.assign(time_.size(), 0);
    for (std::size_t k = 1; k < time_.size(); ++k)
        area_[k] = area_[k - 1] + 0.5 * (value_[k] + value_[k - 1]) * (time_[k] - time_[k - 1]);
}

Profile Profile::step(double size, double at, double rise, double hold)
{
    if (!(rise > 0) || hold < 0)
        throw std::invalid_argument("a supply step needs a positive rise time and a hold time not negative");
    double top = at + rise;
    if (hold == 0)
        return Profile({at, top, top + rise}, {0, size, 0});
    return Profile({at, top, top + hold, top + hold + rise}, {0, size, size, 0});
}

Profile Profile::ramp(double from, double to, double at, double slew)
{
    if (!(slew > 0))
        throw std::invalid_argument("a supply ramp needs a positive slew");
    if (to == from)
        return Profile({at}, {from});
    return Profile({at, at + std::fabs(to - from) / slew}, {from, to});
}

double Profile::at(double t) const
{
    if (time_.empty())
        return 0;
    if (t <= time_.front())
        return value_.front();
    if (t >= time_.back())
        return value_.back();
    auto k = std::size_t(std::upper_bound(time_.begin(), time_.end(), t) - time_.begin()) - 1;
    return value_[k] + (value_[k + 1] - value_[k]) * (t - time_[k]) / (time_[k + 1] - time_[k]);
}

// integral from the first corner, negative before it
double Profile::area_to(double t) const
{
    if (t <= time_.front())
        return value_.front() * (t - time_.front());
    if (t >= time_.back())
        return area_.back() + value_.back() * (t - time_.back());
    auto k = std::size_t(std::upper_bound(time_.begin(), time_.end(), t) - time_.begin()) - 1;
    return area_[k] + 0.5 * (value_[k] + at(t)) * (t - time_[k]);
}

double Profile::mean(double from, double to) const
{
    if (time_.empty())
        return 0;
    if (!(to > from))
        return at(from);
    // a span that misses every corner is a trapezoid, without the cancellation of two large areas
    auto first = std::upper_bound(time_.begin(), time_.end(), from);
    if (first == time_.end() || *first >= to)
        return 0.5 * (at(from) + at(to));
    return (area_to(to) - area_to(from)) / (to - from);
}

Profile Profile::plus(const Profile& other, double scale) const
{
    std::vector<double> time = time_;
    time.insert(time.end(), other.time_.begin(), other.time_.end());
    std::sort(time.begin(), time.end());
    time.erase(std::unique(time.begin(), time.end()), time.end());
    std::vector<double> value;
    for (double t : time)
        value.push_back(at(t) + scale * other.at(t));
    return Profile(time, value);
}

Profile SupplySettings::ppm() const
{
    return Profile().plus(vdda, vdda_ppm_mv).plus(vddb, vddb_ppm_mv);
}

void SupplySettings::add(const std::string& supply, const Profile& profile)
{
    if (supply == "vdda")
        vdda = vdda.plus(profile);
    else if (supply == "vddb")
        vddb = vddb.plus(profile);
    else
        throw UsageError("supply '" + supply + "' is neither vdda nor vddb");
}

namespace {

std::vector<double> fields(const std::string& text, const std::string& option, std::string& supply)
{
    auto parts = split(text, ':');
    if (parts.size() != 5)
        throw UsageError("--" + option + " '" + text + "' needs five fields separated by colons");
    supply = parts[0];
    std::vector<double> values;
    for (std::size_t k = 1; k < parts.size(); ++k)
        values.push_back(parse_number(parts[k], "--" + option));
    return values;
}

}  // namespace

void add_supply_step(SupplySettings& supply, const std::string& text)
{
    std::string name;
    auto v = fields(text, "supply-step", name);
    if (!(v[2] > 0) || v[3] < 0 || v[1] < 0)
        throw UsageError("--supply-step '" + text + "': the rise must be positive, start and hold not negative");
    supply.add(name, Profile::step(v[0], v[1] * 1e-6, v[2] * 1e-6, v[3] * 1e-6));
}

void add_supply_ramp(SupplySettings& supply, const std::string& text)
{
    std::string name;
    auto v = fields(text, "supply-ramp", name);
    if (!(v[3] > 0) || v[2] < 0)
        throw UsageError("--supply-ramp '" + text + "': the slew must be positive and the start not negative");
    supply.add(name, Profile::ramp(v[0], v[1], v[2] * 1e-6, v[3] * 1e6));
}

}  // namespace yt
