// Loop model runs for the model bench: fit, lock time and window error
#include "../tools/common.hpp"
#include "measure.hpp"
#include "settings.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

using namespace yt;

namespace {

const char* HELP = R"(yt_model COMMAND ...

  yt_model fit POINTS CURRENTS --out BANDS
      POINTS rows "band fine vring current freq" (ring points with their DAC current), CURRENTS
      rows "band fine current" at both fine ends of every band. Fits f(I) through the ring
      points and writes the band table "band fine freq_hz" at both fine ends of every band. Prints fit_points, beta, fit_rms_err_pct, f_low_mhz, f_high_mhz.
  yt_model lock BANDS --ratios 5504,5888,6144 --seeds 1,2 --run-us 300 [loop options]
      From reset, the time until the 10 us mean frequency stays within 100 kHz, worst over the
      runs: lock_time_us, lock_ratio, lock_seed, lock_runs, lock_unheld_runs, and over the runs
      that hold their lock lock_windows (10 us windows judged) and lock_err_rms_khz (largest rms).
  yt_model trace BANDS --ratios R --seeds S --run-us T [loop options]
      One run, printed every microsecond: mode, codes, flags and mean frequency.
  yt_model step BANDS --ratios R --band B --fine F --write-cycle K --to R2 --cycles N --out FILE
      Starts in Acquire at band B and fine code F with the ring running, writes RATIO R2 at cycle K
      and runs N more cycles. FILE gets "cycle update fine freq_hz" for the period after every
      cycle from the write on, update 1 on the loop's update cycles; prints step_updates and
      step_final_mhz.
  yt_model phase-step BANDS --ratios R --band B --fine F --sextants S --step-us T --run-us U --out FILE
      Starts in Track at band B and fine code F with the ring running, shifts the ring phase by S
      sextants at T us and runs to U us. FILE gets "time_us phase_error_sextants fine" at every
      microsecond from T - 5 us, the error taken against the ideal phase and the mean of the 5 us
      before the step. Prints phase_left_1us, _2us, _3us, _5us and _10us, the error as a fraction of
      the step at those times after it.
  yt_model window BANDS --ratios ... --seeds ... --lock-us 1000 --window-us 50 [loop options]
      Worst mean error of every 50 us window from the lock flag's first rise, over at least lock-us:
      window_err_khz, window_ratio, window_seed, window_count, window_rms_khz, window_lock_us.

BANDS holds rows "band fine freq_hz" at one trim code, or "pvt band fine freq_hz" with a table for
every trim code 0 to 7. A table without trim codes is taken at --pvt-ref (default 4), and each
trim code above it multiplies every frequency by --pvt-gain (default 1.083). Preset starts take the
trim code --pvt-ref.

Loop options: --aperture-ps --delay-ps --counter-edge --count-delay --ripple-end (sextants)
  --start-delay-us --start-tau-us --beta --pn-dbc (1/f^2 part at 10 MHz) --flicker-corner (Hz)
  --supply-sensitivity (per V) --supply-error (V) --pvt-gain --pvt-ref --register ADDRESS=DATA
  (written after reset, repeatable, e.g. --register 0x3=0x6b41 for GAIN)
A run that does not lock prints the run length as its lock time. The window command fails when
the lock flag has not risen within 300 us.
)";

constexpr std::size_t LOCK_WINDOW = 400;     // 10 us
constexpr double TOLERANCE_HZ = 100e3;
constexpr std::size_t LOCK_HOLD = 4000;      // 100 us shown inside after the lock time

LoopSettings base_settings(const Options& options, const RingTable& bands)
{
    LoopSettings settings;
    settings.bands = bands;
    apply_options(options, settings);
    return settings;
}

Trace run_from_reset(LoopSettings settings, int ratio, unsigned seed, double seconds)
{
    settings.ratio = ratio;
    settings.seed = seed;
    // without a band search in the logic the run starts at the band that the search would pick
    if (!Logic::has_flags())
        settings.preset.coarse = nearest_band(reference_bands(settings), ratio * RATIO_STEP_HZ);
    Loop loop(settings);
    return loop.run(seconds);
}

void print_start(const LoopSettings& settings)
{
    std::printf("# model: %s\n", describe(settings).c_str());
    if (!Logic::has_flags())
        std::printf("# start: the logic has no band search, so each run starts at the band whose mid-scale "
                    "lies nearest the target\n");
}

void command_fit(const Options& options)
{
    if (options.positional.size() != 3)
        throw UsageError("fit takes POINTS and CURRENTS");
    auto fit = read_ring_points(options.positional[1]);
    auto currents = read_band_currents(options.positional[2]);
    auto bands = bands_from_currents(fit, currents);
    bands.write(options.required("out"));
    print_count("fit_points", (long long)fit.current.size());
    print_value("beta", fit.beta());
    print_value("fit_rms_err_pct", fit.leave_one_out_pct());
    print_value("f_low_mhz", *std::min_element(bands.low.begin(), bands.low.end()) / 1e6);
    print_value("f_high_mhz", *std::max_element(bands.high.begin(), bands.high.end()) / 1e6);
}

void command_lock(const Options& options)
{
    if (options.positional.size() != 2)
        throw UsageError("lock takes BANDS");
    auto settings = base_settings(options, read_ring_table(options.positional[1]));
    auto ratios = parse_list(options.required("ratios"), "--ratios");
    auto seeds = parse_list(options.required("seeds"), "--seeds");
    double run = options.required_number("run-us") * 1e-6;
    print_start(settings);

    double worst = -1, worst_rms = 0;
    int worst_ratio = 0, worst_seed = 0, runs = 0, unheld = 0;
    std::size_t windows = 0;
    for (int ratio : ratios)
        for (int seed : seeds) {
            auto trace = run_from_reset(settings, ratio, unsigned(seed), run);
            auto result = lock_time(trace.cycles, REFERENCE_HZ, ratio * RATIO_STEP_HZ, LOCK_WINDOW, TOLERANCE_HZ,
                                    LOCK_HOLD);
            double time = result.locked ? result.time : run;
            if (result.locked) {
                std::printf("# run ratio %d seed %d: lock %.2f us, then %zu windows of 10 us, %.1f kHz rms\n", ratio,
                            seed, time * 1e6, result.windows, result.rms / 1e3);
                windows += result.windows;
                worst_rms = std::max(worst_rms, result.rms);
            } else {
                std::printf("# run ratio %d seed %d: no lock that holds 100 us within %.0f us\n", ratio, seed,
                            run * 1e6);
                ++unheld;
            }
            ++runs;
            if (time > worst) {
                worst = time;
                worst_ratio = ratio;
                worst_seed = seed;
            }
        }
    if (unheld)
        std::printf("# lock_time_us is the run length: %d of %d runs have no lock that holds\n", unheld, runs);
    print_value("lock_time_us", worst * 1e6);
    print_count("lock_ratio", worst_ratio);
    print_count("lock_seed", worst_seed);
    print_count("lock_runs", runs);
    print_count("lock_unheld_runs", unheld);
    // the 10 us error distribution of the runs that hold their lock
    if (windows) {
        print_count("lock_windows", (long long)windows);
        print_value("lock_err_rms_khz", worst_rms / 1e3);
    }
}

void command_window(const Options& options)
{
    if (options.positional.size() != 2)
        throw UsageError("window takes BANDS");
    auto settings = base_settings(options, read_ring_table(options.positional[1]));
    auto ratios = parse_list(options.required("ratios"), "--ratios");
    auto seeds = parse_list(options.required("seeds"), "--seeds");
    double lock_span = options.required_number("lock-us") * 1e-6;
    auto window = std::size_t(std::llround(options.required_number("window-us") * 1e-6 * REFERENCE_HZ));
    if (window == 0)
        throw UsageError("--window-us is shorter than a reference period");
    const double settle = 300e-6;
    print_start(settings);

    WindowResult worst;
    int worst_ratio = 0, worst_seed = 0;
    std::size_t count = 0;
    double total_square = 0, shortest_lock = 1e9;
    for (int ratio : ratios)
        for (int seed : seeds) {
            auto trace = run_from_reset(settings, ratio, unsigned(seed), settle + lock_span);
            double target = ratio * RATIO_STEP_HZ;
            // windows start where the lock flag first rises
            std::size_t first = 0;
            while (first < trace.logic.size() && !trace.logic[first].locked)
                ++first;
            if (double(first) / REFERENCE_HZ > settle)
                throw Failure("ratio " + std::to_string(ratio) + " seed " + std::to_string(seed) +
                              ": no lock flag within " + format_number(settle * 1e6) +
                              " us, so no window can be judged");
            auto result = window_error(trace.cycles, REFERENCE_HZ, target, window, first);
            double locked_span = double(trace.cycles.size() - first) / REFERENCE_HZ;
            std::printf("# run ratio %d seed %d: lock flag at %.2f us, %.0f us of lock, %zu windows, worst %.1f kHz, "
                        "%.1f kHz rms\n",
                        ratio, seed, double(first) / REFERENCE_HZ * 1e6, locked_span * 1e6, result.windows,
                        result.worst / 1e3, result.rms / 1e3);
            shortest_lock = std::min(shortest_lock, locked_span);
            count += result.windows;
            total_square += result.rms * result.rms * double(result.windows);
            if (std::fabs(result.worst) >= std::fabs(worst.worst)) {
                worst = result;
                worst_ratio = ratio;
                worst_seed = seed;
            }
        }
    print_value("window_err_khz", std::fabs(worst.worst) / 1e3);
    print_count("window_ratio", worst_ratio);
    print_count("window_seed", worst_seed);
    print_count("window_count", (long long)count);
    print_value("window_rms_khz", std::sqrt(total_square / double(count)) / 1e3);
    print_value("window_lock_us", shortest_lock * 1e6);
}

void command_trace(const Options& options)
{
    if (options.positional.size() != 2)
        throw UsageError("trace takes BANDS");
    auto settings = base_settings(options, read_ring_table(options.positional[1]));
    int ratio = parse_list(options.required("ratios"), "--ratios").front();
    int seed = parse_list(options.required("seeds"), "--seeds").front();
    double run = options.required_number("run-us") * 1e-6;
    auto trace = run_from_reset(settings, ratio, unsigned(seed), run);
    std::printf("# time_us mode pvt coarse fine locked lock_lost search_failed freq_mhz\n");
    for (std::size_t k = 0; k + 40 <= trace.cycles.size(); k += 40) {
        double cycles = 0;
        for (std::size_t i = k; i < k + 40; ++i)
            cycles += trace.cycles[i];
        const auto& out = trace.logic[k + 39];
        std::printf("%.2f %d %d %d %d %d %d %d %.4f\n", double(k + 40) / REFERENCE_HZ * 1e6, out.mode, out.pvt,
                    out.coarse, out.fine, out.locked, out.lock_lost, out.search_failed,
                    cycles / 40 * REFERENCE_HZ / 1e6);
    }
}

// Settings for a run that starts at given codes with the ring already running, in a preset mode
// (1 Acquire, 2 Track)
LoopSettings preset_settings(const Options& options, int mode)
{
    auto settings = base_settings(options, read_ring_table(options.positional[1]));
    settings.ratio = parse_list(options.required("ratios"), "--ratios").front();
    settings.seed = unsigned(parse_list(options.get("seeds", "1"), "--seeds").front());
    settings.preset.enable = true;
    settings.preset.mode = mode;
    settings.preset.coarse = int(options.required_number("band"));
    settings.preset.fine = int(options.required_number("fine"));
    if (settings.preset.coarse < 0 || settings.preset.coarse >= BANDS || settings.preset.fine < 0 ||
        settings.preset.fine > FINE_TOP)
        throw UsageError("--band or --fine lies outside the codes");
    settings.start_delay = 0;
    settings.start_tau = 0;
    return settings;
}

// Preset in Acquire at given codes with the ring running, a RATIO write at a given cycle, and the
// ring frequency over each period after every fine-loop update, for the comparison with transistors
void command_step(const Options& options)
{
    if (options.positional.size() != 2)
        throw UsageError("step takes BANDS");
    auto settings = preset_settings(options, 1);
    double write_time = options.required_number("write-cycle") / REFERENCE_HZ;
    settings.writes.push_back({write_time, parse_list(options.required("to"), "--to").front()});
    auto cycles = std::size_t(options.required_number("cycles"));
    Loop loop(settings);
    auto trace = loop.run(write_time + double(cycles) / REFERENCE_HZ);

    auto first = std::size_t(std::llround(write_time * REFERENCE_HZ));
    std::size_t updates = 0;
    FILE* file = open_output(options.required("out"));
    std::fprintf(file, "# cycle update fine freq_hz, the period after every cycle from the write on\n");
    for (std::size_t k = first; k + 1 < trace.cycles.size(); ++k) {
        std::fprintf(file, "%zu %d %d %.3f\n", k - first, int(trace.logic[k].update), trace.logic[k].fine,
                     trace.cycles[k + 1] * REFERENCE_HZ);
        updates += trace.logic[k].update ? 1 : 0;
    }
    close_output(file, options.required("out"));
    print_count("step_updates", (long long)updates);
    print_value("step_final_mhz", trace.cycles.back() * REFERENCE_HZ / 1e6);
}

// A phase step in Track with the ring running, for the loop's step response
void command_phase_step(const Options& options)
{
    if (options.positional.size() != 2)
        throw UsageError("phase-step takes BANDS");
    auto settings = preset_settings(options, 2);
    double sextants = options.required_number("sextants");
    double step_time = options.required_number("step-us") * 1e-6;
    double run = options.required_number("run-us") * 1e-6;
    if (sextants == 0 || std::fabs(sextants) >= 3)
        throw UsageError("--sextants must be non-zero and smaller than 3, the detector's range");
    if (step_time < 10e-6 || run < step_time + 20e-6)
        throw UsageError("--step-us must be at least 10 and --run-us at least 20 more");
    settings.phase_steps.push_back({step_time, sextants});
    Loop loop(settings);
    auto trace = loop.run(run);

    // error in sextants against the ideal phase, the step included from its period on
    auto first = std::size_t(std::llround(step_time * REFERENCE_HZ));
    const double ideal = settings.ratio / 256.0;
    std::vector<double> error(trace.cycles.size());
    double phase = 0;
    for (std::size_t k = 0; k < trace.cycles.size(); ++k) {
        phase += (trace.cycles[k] - ideal) * 6;
        error[k] = phase + (k >= first ? sextants : 0);
    }
    const std::size_t before = 200;  // 5 us
    double baseline = 0;
    for (std::size_t k = first - before; k < first; ++k)
        baseline += error[k];
    baseline /= double(before);

    FILE* file = open_output(options.required("out"));
    std::fprintf(file, "# time_us phase_error_sextants fine, the step of %g sextants at %g us\n", sextants,
                 step_time * 1e6);
    for (std::size_t k = first - before; k < error.size(); k += 40)
        std::fprintf(file, "%.3f %.4f %d\n", double(k) / REFERENCE_HZ * 1e6, error[k] - baseline, trace.logic[k].fine);
    close_output(file, options.required("out"));

    for (int after : {1, 2, 3, 5, 10})
        print_value("phase_left_" + std::to_string(after) + "us",
                    (error[first + std::size_t(after) * 40] - baseline) / sextants);
}

void body(const Options& options)
{
    if (options.positional.empty())
        throw UsageError("no command");
    const std::string& command = options.positional[0];
    if (command == "fit")
        command_fit(options);
    else if (command == "lock")
        command_lock(options);
    else if (command == "window")
        command_window(options);
    else if (command == "trace")
        command_trace(options);
    else if (command == "step")
        command_step(options);
    else if (command == "phase-step")
        command_phase_step(options);
    else
        throw UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> valued = LOOP_OPTIONS;
    for (const char* name : {"out", "ratios", "seeds", "run-us", "lock-us", "window-us", "band", "fine", "write-cycle",
                             "to", "cycles", "sextants", "step-us"})
        valued.push_back(name);
    return run_tool("yt_model", HELP, argc, argv, body, valued, {});
}
