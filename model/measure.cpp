#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace yt {

namespace {

std::vector<double> prefix(const std::vector<double>& cycles)
{
    std::vector<double> sum(cycles.size() + 1, 0.0);
    for (std::size_t i = 0; i < cycles.size(); ++i)
        sum[i + 1] = sum[i] + cycles[i];
    return sum;
}

}  // namespace

LockResult lock_time(const std::vector<double>& cycles, double reference_hz, double target_hz,
                     std::size_t window, double tolerance_hz, std::size_t hold)
{
    LockResult result;
    auto sum = prefix(cycles);
    std::size_t n = cycles.size();
    if (window == 0 || n < window)
        return result;

    // windows end at period boundary e, for e = window .. n
    std::size_t last_bad = 0;
    for (std::size_t e = window; e <= n; ++e) {
        double error = (sum[e] - sum[e - window]) / double(window) * reference_hz - target_hz;
        if (std::fabs(error) > tolerance_hz)
            last_bad = e;
    }
    std::size_t lock_end = last_bad == 0 ? window : last_bad + 1;
    if (lock_end > n || n - lock_end < hold)
        return result;

    result.locked = true;
    result.time = double(lock_end) / reference_hz;
    double total = 0;
    for (std::size_t e = lock_end; e <= n; ++e) {
        double error = (sum[e] - sum[e - window]) / double(window) * reference_hz - target_hz;
        total += error * error;
        if (e >= lock_end + window)
            result.worst = std::max(result.worst, std::fabs(error));
        ++result.windows;
    }
    result.rms = std::sqrt(total / double(result.windows));
    return result;
}

WindowResult window_error(const std::vector<double>& cycles, double reference_hz, double target_hz,
                          std::size_t window, std::size_t first)
{
    WindowResult result;
    auto sum = prefix(cycles);
    double total = 0;
    for (std::size_t start = first; start + window <= cycles.size(); ++start) {
        double error = (sum[start + window] - sum[start]) / double(window) * reference_hz - target_hz;
        if (std::fabs(error) > std::fabs(result.worst))
            result.worst = error;
        total += error * error;
        ++result.windows;
    }
    if (result.windows)
        result.rms = std::sqrt(total / double(result.windows));
    return result;
}

}  // namespace yt
