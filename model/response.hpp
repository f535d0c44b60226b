// DAC step responses and the frequency that code changes still owe the ring
#pragma once

#include <string>
#include <vector>

namespace yt {

// Remaining fraction of a code step against the time since the new code reached the DAC
struct ResponseTable {
    std::string path;
    double step = 0;      // size of the measured step: fine LSB, bands or trim codes
    double tail_tau = 0;  // s, decay of the last remaining fraction beyond the table, 0 for none
    std::vector<double> time, remaining;
    std::vector<double> area;  // integral of remaining from 0 to each row, s

    double end() const { return time.back(); }
    double remaining_at(double t) const;
    // integral of the remaining fraction from 0 to t, tail included
    double area_to(double t) const;
};

// Rows "time_ns remaining" with the keyed comments "# step = X" and "# tail_tau_ns = T"
ResponseTable read_response(const std::string& path);
ResponseTable make_response(const std::vector<double>& time, const std::vector<double>& remaining, double step,
                            double tail_tau, const std::string& path = "");

// Share of the large-step table in a fine change of the given size in LSB, linear between the two
// tables' step sizes and clamped at them
double large_share(double size, const ResponseTable& small, const ResponseTable& large);

// The sum of every unfinished code change's step times its remaining fraction. A change whose
// table has run out joins its table's tail, one decaying exponential for all changes of that
// table, so the work a period does not grow with the tail time constant.
class Settling {
public:
    // a change of step_hz taken by the table at time t
    void add(double time, double step_hz, const ResponseTable& table);
    // Hz still owed at t, and its integral over [from, to] in cycles
    double owed(double t) const;
    double owed_cycles(double from, double to) const;
    // moves the changes that have left their tables into the tails; no later call may ask
    // about times before now
    void retire(double now);
    void clear();
    bool empty() const { return changes_.empty() && tails_.empty(); }
    std::size_t active() const { return changes_.size(); }

private:
    struct Change {
        double time, step;
        const ResponseTable* table;
    };
    struct Tail {
        const ResponseTable* table;
        double amplitude, time;  // Hz owed at time
        double largest;          // largest step that joined, Hz
    };
    std::vector<Change> changes_;
    std::vector<Tail> tails_;
};

}  // namespace yt
