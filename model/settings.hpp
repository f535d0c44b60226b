// Loop settings from command-line options, shared by the model and the logic bench
#pragma once

#include "../tools/common.hpp"
#include "loop.hpp"

#include <string>
#include <vector>

namespace yt {

// options that every loop run takes
extern const std::vector<std::string> LOOP_OPTIONS;

void apply_options(const Options& options, LoopSettings& settings);
std::vector<int> parse_list(const std::string& text, const std::string& what);
// "MHZ@US", a ring frequency step
LoopSettings::RingStep parse_ring_step(const std::string& text, const std::string& what);
// band whose mid-scale lies nearest the target, as the search picks it
int nearest_band(const BandTable& bands, double target_hz);
// the table at the reference trim code, where the preset starts
BandTable reference_bands(const LoopSettings& settings);
std::string describe(const LoopSettings& settings);

}  // namespace yt
