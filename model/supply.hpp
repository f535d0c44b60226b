// Supply offsets against time, and the ring frequency factor that they give
#pragma once

#include <string>
#include <vector>

namespace yt {

// A value against time, linear between corners and flat before the first and after the last
class Profile {
public:
    Profile() = default;
    Profile(std::vector<double> time, std::vector<double> value);

    // moves by size over rise from at, holds for hold, and returns over rise
    static Profile step(double size, double at, double rise, double hold);
    // sits at from until at, then moves to `to` at the slew (per second) and stays
    static Profile ramp(double from, double to, double at, double slew);

    double at(double t) const;
    // exact mean over [from, to]
    double mean(double from, double to) const;
    // this plus scale times other, with the corners of both
    Profile plus(const Profile& other, double scale = 1) const;
    bool empty() const { return time_.empty(); }
    const std::vector<double>& corners() const { return time_; }

private:
    double area_to(double t) const;

    std::vector<double> time_, value_, area_;
};

struct SupplySettings {
    double vdda_ppm_mv = 0, vddb_ppm_mv = 0;  // ring frequency sensitivity, ppm per mV
    Profile vdda, vddb;                       // mV from nominal against time

    // frequency offset in ppm against time
    Profile ppm() const;
    void add(const std::string& supply, const Profile& profile);
};

// "SUPPLY:MV:AT_US:RISE_US:HOLD_US" and "SUPPLY:FROM_MV:TO_MV:AT_US:SLEW_MV_PER_US"
void add_supply_step(SupplySettings& supply, const std::string& text);
void add_supply_ramp(SupplySettings& supply, const std::string& text);

}  // namespace yt
