// Loop model runs for the model bench: fit, lock time and window error
#include "../tools/common.hpp"
#include "measure.hpp"
#include "settings.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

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
      that hold their lock lock_windows (10 us windows judged), lock_err_rms_khz (largest rms) and
      lock_err_worst_khz (largest mean error of a window that starts at or after the lock time).
      Then unended_runs (runs whose last period is in neither Track with the lock flag nor Failed),
      slips (Track left for Acquire with no RATIO write, a slip that the integer check declared)
      and false_slips (those declared while the ring's mean over the 176 periods before lay within
      20 MHz of the target).
  yt_model trace BANDS --ratios R --seeds S --run-us T [loop options]
      One run, printed every microsecond: mode, codes, flags, mean frequency and the periods of the
      microsecond with the counter enabled.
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
      window_err_khz, window_ratio, window_seed, window_count, window_rms_khz, window_lock_us,
      track_count_duty_pct (periods in Track from the lock flag on with the counter enabled, in %),
      and unended_runs, slips and false_slips as lock prints them.
  yt_model supply BANDS --ratios 5888 --seeds 21,22 --vdda-ppm-mv X --vddb-ppm-mv Y [--step-mv 90]
          [--rise-us 1] [--hold-us 100] [--range-mv 90] [loop options]
      Starts in Track at the worst-placed code for the ratio: among the bands that hold the target
      between fine 128 and 895 at the reference trim, where the logic keeps its lock, the code
      nearest either limit. 50 us after the lock flag, for each seed, a step of step-mv on vdda and
      then on vddb in separate runs, rising in rise-us, held hold-us and returning alike. Prints
      supply_start_band, supply_start_fine, supply_step_held (1 when no run left Track or dropped the
      lock flag), and for each supply supply_SUPPLY_slip_cycles (ring cycles less target cycles from
      the step's start to the end of its hold), supply_SUPPLY_window_khz (worst 50 us mean error of
      the windows that overlap either edge) and supply_SUPPLY_recovery_us (from the step's start to
      the end of the first 10 us window after which all are within 100 kHz). Then both supplies
      ramp together from -range-mv to +range-mv, from the worst-placed code at -range-mv, at slews
      doubled or halved from the range in 100 us and narrowed to 10 %: supply_slew_mv_per_us is the
      largest slew whose every 50 us window from the ramp's start to 200 us after its end is within
      100 kHz (0 when none down to a sixteenth of the first), and supply_ramp_held and
      supply_ramp_window_khz are for the ramp at that slew.

BANDS holds rows "band fine freq_hz" at one trim code, or "pvt band fine freq_hz" with a table for
every trim code 0 to 7. A table without trim codes is taken at --pvt-ref (default 4), and each
trim code above it multiplies every frequency by --pvt-gain (default 1.083). Preset starts take the
trim code --pvt-ref.

Loop options: --aperture-ps --delay-ps --counter-edge --count-delay --ripple-end (sextants)
  --start-delay-us --start-tau-us --beta --pn-dbc (1/f^2 part at 10 MHz) --flicker-corner (Hz)
  --start-wave FILE: the DAC current as a share of its operating point against time from bias_en,
  rows "time_s share" from 0, held at the last share after its end, in place of the start delay and tau
  --pvt-gain --pvt-ref --register ADDRESS=DATA (written after reset, repeatable, e.g.
  --register 0x3=0x6b41 for GAIN)
  --dac-fine-small FILE --dac-fine-large FILE --dac-coarse FILE --dac-trim FILE: DAC responses,
  rows "time_ns remaining" with "# step = X" and "# tail_tau_ns = T". A trim change settles as the
  trim table, a band change as the coarse table, and a fine-only change as the two fine tables
  weighted by its size between their steps. A kind without its table acts at once.
  --vdda-ppm-mv --vddb-ppm-mv: ring frequency sensitivity to each supply
  --supply-step SUPPLY:MV:AT_US:RISE_US:HOLD_US and --supply-ramp SUPPLY:FROM_MV:TO_MV:AT_US:SLEW_MV_PER_US
  (repeatable, summed), SUPPLY vdda or vddb
  --count-shift-ppm: ring frequency shift while the counter runs
  --ring-step MHZ@US: the ring frequency steps by MHZ at US (repeatable, summed)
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

// Runs that end in neither Track with the lock flag nor Failed, and slips declared with the ring at N
struct Endings {
    long long unended = 0, slips = 0, false_slips = 0;

    void add(const Trace& trace, int ratio, int seed)
    {
        auto ending = run_ending(trace);
        slips += (long long)ending.slips;
        false_slips += (long long)ending.false_slips;
        if (!ending.ended) {
            ++unended;
            const auto& last = trace.logic.back();
            std::printf("# run ratio %d seed %d: ends in mode %d with the lock flag %s\n", ratio, seed, last.mode,
                        last.locked ? "up" : "down");
        }
        if (ending.false_slips)
            std::printf("# run ratio %d seed %d: %zu slips declared with the ring at N\n", ratio, seed,
                        ending.false_slips);
    }

    void print() const
    {
        print_count("unended_runs", unended);
        print_count("slips", slips);
        print_count("false_slips", false_slips);
    }
};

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

    double worst = -1, worst_rms = 0, worst_err = 0;
    int worst_ratio = 0, worst_seed = 0, runs = 0, unheld = 0;
    std::size_t windows = 0;
    Endings endings;
    for (int ratio : ratios)
        for (int seed : seeds) {
            auto trace = run_from_reset(settings, ratio, unsigned(seed), run);
            endings.add(trace, ratio, seed);
            auto result = lock_time(trace.cycles, REFERENCE_HZ, ratio * RATIO_STEP_HZ, LOCK_WINDOW, TOLERANCE_HZ,
                                    LOCK_HOLD);
            double time = result.locked ? result.time : run;
            if (result.locked) {
                std::printf("# run ratio %d seed %d: lock %.2f us, then %zu windows of 10 us, %.1f kHz rms, %.1f kHz worst\n",
                            ratio, seed, time * 1e6, result.windows, result.rms / 1e3, result.worst / 1e3);
                windows += result.windows;
                worst_rms = std::max(worst_rms, result.rms);
                worst_err = std::max(worst_err, result.worst);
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
    endings.print();
    // the 10 us error distribution of the runs that hold their lock
    if (windows) {
        print_count("lock_windows", (long long)windows);
        print_value("lock_err_rms_khz", worst_rms / 1e3);
        print_value("lock_err_worst_khz", worst_err / 1e3);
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
    Endings endings;
    int worst_ratio = 0, worst_seed = 0;
    std::size_t count = 0;
    double total_square = 0, shortest_lock = 1e9;
    std::size_t track_periods = 0, counting_periods = 0;
    for (int ratio : ratios)
        for (int seed : seeds) {
            auto trace = run_from_reset(settings, ratio, unsigned(seed), settle + lock_span);
            endings.add(trace, ratio, seed);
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
            for (std::size_t k = first; k < trace.logic.size(); ++k)
                if (trace.logic[k].mode == MODE_TRACK) {
                    ++track_periods;
                    counting_periods += trace.logic[k].count_en ? 1 : 0;
                }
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
    // the integer check's share of the counter in Track
    print_value("track_count_duty_pct", track_periods ? 100.0 * double(counting_periods) / double(track_periods) : 0);
    endings.print();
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
    std::printf("# time_us mode pvt coarse fine locked lock_lost search_failed freq_mhz counting\n");
    for (std::size_t k = 0; k + 40 <= trace.cycles.size(); k += 40) {
        double cycles = 0;
        int counting = 0;
        for (std::size_t i = k; i < k + 40; ++i) {
            cycles += trace.cycles[i];
            counting += trace.logic[i].count_en ? 1 : 0;
        }
        const auto& out = trace.logic[k + 39];
        std::printf("%.2f %d %d %d %d %d %d %d %.4f %d\n", double(k + 40) / REFERENCE_HZ * 1e6, out.mode, out.pvt,
                    out.coarse, out.fine, out.locked, out.lock_lost, out.search_failed,
                    cycles / 40 * REFERENCE_HZ / 1e6, counting);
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
    settings.start_wave = Profile();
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

// Fine codes where Track holds; outside them the logic calls the lock lost (FINE_LOW and
// FINE_HIGH in rtl/yt_logic.sv)
constexpr int TRACK_LOW = 128;
constexpr int TRACK_HIGH = 895;

constexpr std::size_t WINDOW_50US = 2000;
constexpr double SUPPLY_SETTLE = 300e-6;
constexpr double SUPPLY_AFTER = 200e-6;  // judged after a step's return or a ramp's end

struct StartCode {
    int band = -1, fine = 0;
};

// Among the bands whose Track range holds the target, the code that lies nearest either end of it
StartCode worst_placed(const BandTable& bands, double target_hz, double scale)
{
    StartCode worst;
    double margin = 1e9;
    for (int band = 0; band < BANDS; ++band) {
        double low = bands.frequency(band, 0) * scale, high = bands.frequency(band, FINE_TOP) * scale;
        double code = (target_hz - low) / (high - low) * FINE_TOP;
        if (code < TRACK_LOW || code > TRACK_HIGH)
            continue;
        double left = std::min(code - TRACK_LOW, TRACK_HIGH - code);
        if (left < margin) {
            margin = left;
            worst = {band, int(std::lround(code))};
        }
    }
    if (worst.band < 0)
        throw Failure("no band holds the target " + format_number(target_hz / 1e6) + " MHz between fine " +
                      std::to_string(TRACK_LOW) + " and " + std::to_string(TRACK_HIGH));
    return worst;
}

LoopSettings track_settings(LoopSettings settings, unsigned seed, const StartCode& code)
{
    settings.seed = seed;
    settings.preset.enable = true;
    settings.preset.mode = 2;
    settings.preset.coarse = code.band;
    settings.preset.fine = code.fine;
    settings.start_delay = 0;
    settings.start_tau = 0;
    settings.start_wave = Profile();
    return settings;
}

// The period where a step or ramp starts: one 50 us window after the first whole microsecond with
// the lock flag up, so no window that overlaps the disturbance reaches back before the lock flag.
std::size_t disturbance_start(const LoopSettings& settings, const std::string& what)
{
    Loop loop(settings);
    auto trace = loop.run(SUPPLY_SETTLE);
    std::size_t first = 0;
    while (first < trace.logic.size() && !trace.logic[first].locked)
        ++first;
    if (first == trace.logic.size())
        throw Failure(what + ": no lock flag within " + format_number(SUPPLY_SETTLE * 1e6) + " us of the preset start");
    return (first + 39) / 40 * 40 + WINDOW_50US;
}

double mean_error(const std::vector<double>& sum, std::size_t start, std::size_t length, double target_hz)
{
    return (sum[start + length] - sum[start]) / double(length) * REFERENCE_HZ - target_hz;
}

// worst mean error of the windows that overlap [from, to)
double worst_window(const std::vector<double>& sum, std::size_t from, std::size_t to, double target_hz)
{
    std::size_t periods = sum.size() - 1;
    double worst = 0;
    std::size_t first = from + 1 > WINDOW_50US ? from + 1 - WINDOW_50US : 0;
    for (std::size_t start = first; start < to && start + WINDOW_50US <= periods; ++start) {
        double error = mean_error(sum, start, WINDOW_50US, target_hz);
        if (std::fabs(error) > std::fabs(worst))
            worst = error;
    }
    return worst;
}

struct Holding {
    bool held = true;
    std::size_t restarts = 0, first_drop = 0;
    int fine_low = FINE_TOP, fine_high = 0;
};

// the lock flag up and the mode in Track at every period from `from` on
Holding holding(const Trace& trace, std::size_t from)
{
    Holding result;
    for (std::size_t k = from; k < trace.logic.size(); ++k) {
        const auto& out = trace.logic[k];
        result.fine_low = std::min(result.fine_low, out.fine);
        result.fine_high = std::max(result.fine_high, out.fine);
        if (out.mode == MODE_SEARCH && (k == 0 || trace.logic[k - 1].mode != MODE_SEARCH))
            ++result.restarts;
        if ((!out.locked || out.mode != MODE_TRACK) && result.held) {
            result.held = false;
            result.first_drop = k;
        }
    }
    return result;
}

std::vector<double> running_sum(const std::vector<double>& cycles)
{
    std::vector<double> sum(cycles.size() + 1, 0.0);
    for (std::size_t k = 0; k < cycles.size(); ++k)
        sum[k + 1] = sum[k] + cycles[k];
    return sum;
}

struct StepFigures {
    double slip = 0, window = 0, recovery = 0;
    bool held = true, recovered = true;
};

StepFigures supply_step(const LoopSettings& base, const std::string& supply, int seed, std::size_t at,
                        std::size_t rise, std::size_t hold, double step_mv)
{
    LoopSettings settings = base;
    double period = 1 / REFERENCE_HZ;
    settings.supply.add(supply, Profile::step(step_mv, double(at) * period, double(rise) * period,
                                              double(hold) * period));
    std::size_t back = at + rise + hold, end = back + rise;
    Loop loop(settings);
    auto trace = loop.run(double(end) * period + SUPPLY_AFTER);
    auto sum = running_sum(trace.cycles);
    double target = settings.ratio * RATIO_STEP_HZ;
    std::size_t periods = trace.cycles.size();

    StepFigures figures;
    figures.slip = sum[back] - sum[at] - double(back - at) * settings.ratio / 256.0;
    double rising = worst_window(sum, at, at + rise, target), falling = worst_window(sum, back, end, target);
    figures.window = std::max(std::fabs(rising), std::fabs(falling));

    // recovery: the end of the first 10 us window after which every later one is inside
    std::size_t last_bad = 0;
    for (std::size_t e = at + LOCK_WINDOW; e <= periods; ++e)
        if (std::fabs(mean_error(sum, e - LOCK_WINDOW, LOCK_WINDOW, target)) > TOLERANCE_HZ)
            last_bad = e;
    figures.recovery = last_bad ? double(last_bad + 1 - at) * period : 0;
    figures.recovered = last_bad == 0 || periods - (last_bad + 1) >= LOCK_HOLD;

    auto hold_check = holding(trace, at);
    figures.held = hold_check.held;
    std::printf("# run seed %d %s: step at %.1f us, slip %.4f cycles, worst 50 us window %.1f kHz, recovery %.2f us%s, "
                "fine %d to %d, %s\n",
                seed, supply.c_str(), double(at) * period * 1e6, figures.slip, figures.window / 1e3,
                figures.recovery * 1e6, figures.recovered ? "" : " (not held 100 us before the run's end)",
                hold_check.fine_low, hold_check.fine_high,
                hold_check.held ? "lock held in Track"
                                : ("lock dropped at " + format_number(double(hold_check.first_drop) * period * 1e6) +
                                   " us, " + std::to_string(hold_check.restarts) + " search restarts")
                                      .c_str());
    return figures;
}

struct RampFigures {
    double window = 0;
    bool held = true;
};

RampFigures supply_ramp(const LoopSettings& base, int seed, std::size_t at, double range_mv, double slew)
{
    LoopSettings settings = base;
    double period = 1 / REFERENCE_HZ, start = double(at) * period;
    for (const char* supply : {"vdda", "vddb"})
        settings.supply.add(supply, Profile::ramp(-range_mv, range_mv, start, slew * 1e6));
    double end = start + 2 * range_mv / (slew * 1e6);
    Loop loop(settings);
    auto trace = loop.run(end + SUPPLY_AFTER);
    auto sum = running_sum(trace.cycles);
    RampFigures figures;
    figures.window = std::fabs(worst_window(sum, at, trace.cycles.size(), settings.ratio * RATIO_STEP_HZ));
    auto hold_check = holding(trace, at);
    figures.held = hold_check.held;
    std::printf("# run seed %d ramp %.4g mV/us: from %.1f to %.1f us, worst 50 us window %.1f kHz, fine %d to %d, %s\n",
                seed, slew, start * 1e6, end * 1e6, figures.window / 1e3, hold_check.fine_low, hold_check.fine_high,
                hold_check.held ? "lock held in Track"
                                : ("lock dropped at " + format_number(double(hold_check.first_drop) * period * 1e6) +
                                   " us, " + std::to_string(hold_check.restarts) + " search restarts")
                                      .c_str());
    return figures;
}

// Supply step on each supply and a ramp of both across the range, from the worst-placed code that
// the loop can hold in Track
void command_supply(const Options& options)
{
    if (options.positional.size() != 2)
        throw UsageError("supply takes BANDS");
    if (!options.has("vdda-ppm-mv") || !options.has("vddb-ppm-mv"))
        throw UsageError("supply needs --vdda-ppm-mv and --vddb-ppm-mv");
    auto settings = base_settings(options, read_ring_table(options.positional[1]));
    auto ratios = parse_list(options.required("ratios"), "--ratios");
    if (ratios.size() != 1)
        throw UsageError("supply takes one ratio");
    settings.ratio = ratios.front();
    auto seeds = parse_list(options.required("seeds"), "--seeds");
    double step_mv = options.number("step-mv", 90), range_mv = options.number("range-mv", 90);
    double rise_us = options.number("rise-us", 1), hold_us = options.number("hold-us", 100);
    if (!(rise_us > 0) || hold_us < 0 || !(range_mv > 0) || step_mv == 0)
        throw UsageError("--rise-us and --range-mv must be positive, --hold-us not negative and --step-mv not zero");
    double target = settings.ratio * RATIO_STEP_HZ;
    auto rise = std::size_t(std::llround(rise_us * 1e-6 * REFERENCE_HZ));
    auto hold = std::size_t(std::llround(hold_us * 1e-6 * REFERENCE_HZ));
    if (rise == 0)
        throw UsageError("--rise-us is shorter than a reference period");
    print_start(settings);

    // steps, one supply at a time
    auto start = worst_placed(reference_bands(settings), target, 1);
    std::printf("# supply steps: %g mV in %g us held %g us and back, 50 us after the lock flag, "
                "preset in Track at band %d fine %d (trim %d), the code nearest fine %d or %d among the bands "
                "that hold %.4f MHz there\n",
                step_mv, rise_us, hold_us, start.band, start.fine, settings.pvt_reference, TRACK_LOW, TRACK_HIGH,
                target / 1e6);
    bool step_held = true;
    std::map<std::string, StepFigures> worst;
    for (int seed : seeds) {
        auto run = track_settings(settings, unsigned(seed), start);
        std::size_t at = disturbance_start(run, "seed " + std::to_string(seed));
        for (const char* supply : {"vdda", "vddb"}) {
            auto figures = supply_step(run, supply, seed, at, rise, hold, step_mv);
            auto& kept = worst[supply];
            if (std::fabs(figures.slip) > std::fabs(kept.slip))
                kept.slip = figures.slip;
            kept.window = std::max(kept.window, figures.window);
            kept.recovery = std::max(kept.recovery, figures.recovery);
            step_held = step_held && figures.held;
        }
    }

    // ramp of both supplies together, at slews doubled or halved from the range in 100 us and
    // then narrowed to 10 %
    double from_scale = 1 - 1e-6 * (settings.supply.vdda_ppm_mv + settings.supply.vddb_ppm_mv) * range_mv;
    auto ramp_start = worst_placed(reference_bands(settings), target, from_scale);
    std::printf("# supply ramp: vdda and vddb together from -%g to +%g mV 50 us after the lock flag, "
                "preset in Track at band %d fine %d, the code nearest fine %d or %d at -%g mV\n",
                range_mv, range_mv, ramp_start.band, ramp_start.fine, TRACK_LOW, TRACK_HIGH, range_mv);
    std::vector<std::pair<LoopSettings, std::size_t>> ramp_runs;
    for (int seed : seeds) {
        auto run = track_settings(settings, unsigned(seed), ramp_start);
        auto waiting = run;
        for (const char* supply : {"vdda", "vddb"})
            waiting.supply.add(supply, Profile::ramp(-range_mv, -range_mv, 0, 1));
        std::size_t at = disturbance_start(waiting, "seed " + std::to_string(seed) + " at -" + format_number(range_mv) + " mV");
        ramp_runs.emplace_back(run, at);
    }
    std::map<double, RampFigures> tried;
    auto attempt = [&](double slew) {
        RampFigures all;
        for (std::size_t k = 0; k < ramp_runs.size(); ++k) {
            auto figures = supply_ramp(ramp_runs[k].first, seeds[k], ramp_runs[k].second, range_mv, slew);
            all.window = std::max(all.window, figures.window);
            all.held = all.held && figures.held;
        }
        tried[slew] = all;
        return all.window <= TOLERANCE_HZ;
    };
    const double first = 2 * range_mv / 100, fastest = first * 1024, slowest = first / 16;
    double good = 0, bad = 0;
    if (attempt(first)) {
        good = first;
        while (good < fastest && attempt(2 * good))
            good *= 2;
        bad = good < fastest ? 2 * good : 0;
    } else {
        bad = first;
        while (bad > slowest && !attempt(bad / 2))
            bad /= 2;
        good = bad > slowest ? bad / 2 : 0;
    }
    while (good > 0 && bad > 0 && bad / good > 1.1) {
        double middle = std::sqrt(good * bad);
        if (attempt(middle))
            good = middle;
        else
            bad = middle;
    }
    if (good == 0)
        std::printf("# no slew down to %.4g mV/us keeps every 50 us window within %.0f kHz; the ramp figures are "
                    "at that slew\n",
                    slowest, TOLERANCE_HZ / 1e3);
    else if (bad == 0)
        std::printf("# the fastest slew tried, %.4g mV/us, keeps every window inside\n", good);
    const auto& chosen = tried[good > 0 ? good : slowest];

    print_count("supply_start_band", start.band);
    print_count("supply_start_fine", start.fine);
    print_count("supply_step_held", step_held ? 1 : 0);
    for (const char* supply : {"vdda", "vddb"})
        print_value(std::string("supply_") + supply + "_slip_cycles", worst[supply].slip);
    for (const char* supply : {"vdda", "vddb"})
        print_value(std::string("supply_") + supply + "_window_khz", worst[supply].window / 1e3);
    for (const char* supply : {"vdda", "vddb"})
        print_value(std::string("supply_") + supply + "_recovery_us", worst[supply].recovery * 1e6);
    print_count("supply_ramp_held", chosen.held ? 1 : 0);
    print_value("supply_ramp_window_khz", chosen.window / 1e3);
    print_value("supply_slew_mv_per_us", good);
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
    else if (command == "supply")
        command_supply(options);
    else
        throw UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> valued = LOOP_OPTIONS;
    for (const char* name : {"out", "ratios", "seeds", "run-us", "lock-us", "window-us", "band", "fine", "write-cycle",
                             "to", "cycles", "sextants", "step-us", "step-mv", "rise-us", "hold-us", "range-mv"})
        valued.push_back(name);
    return run_tool("yt_model", HELP, argc, argv, body, valued, {});
}
