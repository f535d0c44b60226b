// Event-driven loop: ring phase, samplers and counter around the Verilated logic
#pragma once

#include "analog.hpp"
#include "logic.hpp"
#include "noise.hpp"
#include "response.hpp"
#include "ring.hpp"
#include "supply.hpp"

#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace yt {

constexpr double REFERENCE_HZ = 40e6;
constexpr double RATIO_STEP_HZ = REFERENCE_HZ / 256;

struct LoopSettings {
    RingTable bands;
    NoiseProfile noise;
    unsigned seed = 1;

    double aperture = 0;         // s, sampler gate closing window
    double sampler_delay = 0;    // s, hold instant after the ref edge
    double code_delay = 2e-9;    // s, logic output to DAC current
    int counter_edge = 0;        // sextant whose entry clocks the counter
    double count_delay = 0;      // sextants from that edge to the Gray bits changing
    double ripple_end = 0;       // sextants from that edge to the top counter bit settling
    double start_delay = 0;      // s from bias_en to the first DAC current
    double start_tau = 0;        // s, DAC current settling after that
    // DAC current as a share of its operating point against time from bias_en, measured on
    // transistors; when given it stands in place of start_delay and start_tau
    Profile start_wave;
    double beta = 0.7;           // f against I exponent, for the start-up ramp
    double pvt_gain = 1.083;     // frequency factor a trim code, for a table without trim codes
    int pvt_reference = 4;       // trim code of such a table
    double initial_phase = 0;    // sextants
    SupplySettings supply;
    double count_shift_ppm = 0;  // ring frequency shift while the counter runs

    // DAC step responses; a kind of change without one reaches the ring at once
    std::optional<ResponseTable> dac_fine_small, dac_fine_large, dac_coarse, dac_trim;

    // fractional frequency drift, linear from drift_start to drift_stop
    double drift = 0, drift_start = 0, drift_stop = 0;

    Preset preset;
    int ratio = 5888;
    struct Write {
        double time;
        int ratio;
    };
    std::vector<Write> writes;
    struct PhaseStep {
        double time;
        double sextants;
    };
    std::vector<PhaseStep> phase_steps;
    // ring frequency steps, each added from its time on
    struct RingStep {
        double time;
        double hz;
    };
    std::vector<RingStep> ring_steps;
    // the logic's ports at every clock edge (Logic::record), when a file is named
    std::string port_record;
    // register address and data written once reset is over
    std::vector<std::pair<int, int>> registers;
};

struct Trace {
    std::vector<double> cycles;  // ring cycles in each reference period
    std::vector<int> target;     // ratio word in force in each period
    std::vector<LogicOutputs> logic;
};

// Sequencer states as the logic numbers them (doc/registers.md)
constexpr int MODE_SEARCH = 2;
constexpr int MODE_ACQUIRE = 3;
constexpr int MODE_TRACK = 4;
constexpr int MODE_FAILED = 5;

// How a run ends. A slip is a change from Track to Acquire with no RATIO write, which the logic
// makes only when its integer check finds a whole-cycle slip. It is false when the ring's mean
// frequency over the check span before it lay within half the reference of the target. A run has
// ended when its last period is in Track with the lock flag, or in Failed.
struct RunEnding {
    std::size_t slips = 0, false_slips = 0;
    bool ended = false;
};
RunEnding run_ending(const Trace& trace);

class Loop {
public:
    explicit Loop(const LoopSettings& settings);
    Trace run(double seconds);

    // ring frequency for the given codes at time t, without noise and DAC settling
    double frequency(int trim, int coarse, int fine, double t) const;

private:
    double table_frequency(int trim, int coarse, int fine) const;
    double drift_factor(double t) const;
    double ring_step(double t) const;
    double start_scale(double t) const;
    double running_frequency(double t) const;
    void advance(double to);
    void take_codes(const LogicOutputs& out, double time);

    LoopSettings settings_;
    Logic logic_;
    Analog analog_;
    PhaseNoise noise_;
    double noise_offset_ = 0;

    int coarse_ = 0, fine_ = 0, trim_ = 0;
    bool bias_ = false, ring_ = false, counting_ = false;
    double bias_time_ = 0;
    double table_hz_ = 0;  // table frequency of the codes in force
    Settling settling_;
    Profile supply_ppm_;
};

}  // namespace yt
