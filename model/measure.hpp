// Lock time and window error from the ring cycles counted in each reference period
#pragma once

#include <cstddef>
#include <vector>

namespace yt {

struct LockResult {
    bool locked = false;
    double time = 0;          // s from the first period, end of the first window that stays inside
    std::size_t windows = 0;  // windows judged after that time
    double rms = 0;           // rms error of those windows, Hz
    double worst = 0;         // largest |error| of the windows that start at or after that time, Hz
};

// cycles[k]: ring cycles in reference period k. A window of `window` periods is inside when
// its mean frequency lies within tolerance of target. The run must go on for `hold` periods
// past the lock time, so a lock that the run cannot show to stay is no lock.
LockResult lock_time(const std::vector<double>& cycles, double reference_hz, double target_hz,
                     std::size_t window, double tolerance_hz, std::size_t hold);

struct WindowResult {
    std::size_t windows = 0;
    double worst = 0;  // largest |mean error|, Hz, signed as found
    double rms = 0;
};

// Every window of `window` periods that starts at or after period `first`, sliding by one period
WindowResult window_error(const std::vector<double>& cycles, double reference_hz, double target_hz,
                          std::size_t window, std::size_t first);

}  // namespace yt
