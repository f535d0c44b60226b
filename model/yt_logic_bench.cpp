// Self-checking logic bench: the Verilated logic closed around the loop model, case by case
#include "../tools/common.hpp"
#include "measure.hpp"
#include "settings.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

using namespace yt;

namespace {

const char* HELP = R"(yt_logic_bench CASES [loop options]

CASES holds one case a line: a name, then key=value words.
  table=FILE          band table "band fine freq_hz", or "pvt band fine freq_hz" with a table for
                      every trim code, relative to the case file
  scale=S shift_mhz=M the table's frequencies become S * f + M, before the trim's factor
  pvt_gain=G pvt_ref=C  a table without trim codes is taken at trim code C (default 4) and each
                      code above it multiplies every frequency by G (default 1.083)
  ratio=R             ratio word at reset
  run_us=T            run length
  seed=N              noise and sampler seed (default 1)
  pn_dbc=L            1/f^2 noise at 10 MHz (default from --pn-dbc)
  phase=P             initial ring phase in sextants
  aperture_ps=A       sampler aperture (default from --aperture-ps)
  preset=acquire      start in Acquire at the band and fine code nearest the target, at trim code C
  preset_end=E        with preset=acquire, start instead in the band whose fine code for the target
                      lies nearest the low (E=low) or high (E=high) end of the fine range
  write=T:R           RATIO write of word R at T us (repeatable)
  drift=D@T0:T1       frequency drifts by the fraction D from T0 to T1 us
  ring_step=M@T       the ring frequency steps by M MHz at T us (repeatable). The false-lock check
                      rests from the step until the lock flag next falls, for at most 210 us (two
                      intervals of the integer check in Track and its own length)
  expect=lock         lock flag high at the end, 10 us mean within 100 kHz of the target
  expect=failed       failed-search flag at the end and the lock flag never high
  expect=lost         the lock flag high, then lock_lost raised and the band search run again; the
                      end of the run is not judged
  lost=1              the lock flag must also fall during the run (loss of lock)
  held=1              the lock flag must never fall once high, outside RATIO writes, and lock_lost
                      must stay low
  hops=N              exactly N band changes in Track
  no_search=1         the band search must not run again once lock has been flagged
  pvt=N               the trim code in force at the end must be N
  miss=1              a listed miss: the case is known to fail, for the reason in the comment above
                      it. Its failure counts under listed_misses, and a pass counts as a failure.
Every case also fails when the PVT step is entered a second time, and on a false lock: the lock flag high while the 1 us mean frequency lies more
than 1 MHz from the target, outside the 4 periods after a RATIO write, and on a lock flag that
stays high for 8 periods after a RATIO write.
Prints a line for each case, then cases, failures, listed_misses and the names of the listed
misses. --trace NAME writes NAME.trace, that case's mode, codes, flags, ratio and mean frequency
every microsecond. --ports FILE writes the logic's inputs and outputs at every clock edge into
FILE, for a file of one case (flow/run.sh replays them through the routed logic).
)";

struct Case {
    std::string name;
    std::map<std::string, std::vector<std::string>> values;

    std::string get(const std::string& key, const std::string& fallback = "") const
    {
        auto it = values.find(key);
        return it == values.end() ? fallback : it->second.back();
    }
};

std::vector<Case> read_cases(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Failure(path + ": cannot open file");
    std::vector<Case> cases;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::istringstream words(line);
        Case entry;
        if (!(words >> entry.name) || entry.name[0] == '#')
            continue;
        std::string word;
        while (words >> word) {
            auto equals = word.find('=');
            if (equals == std::string::npos || equals == 0)
                throw Failure(path + ": line " + std::to_string(number) + ": '" + word + "' is not key=value");
            entry.values[word.substr(0, equals)].push_back(word.substr(equals + 1));
        }
        for (const char* key : {"table", "ratio", "run_us", "expect"})
            if (entry.get(key).empty())
                throw Failure(path + ": line " + std::to_string(number) + ": case " + entry.name + " has no " + key);
        cases.push_back(entry);
    }
    if (cases.empty())
        throw Failure(path + ": no cases");
    return cases;
}

std::string directory_of(const std::string& path)
{
    auto slash = path.rfind('/');
    return slash == std::string::npos ? "." : path.substr(0, slash);
}

struct Verdict {
    bool pass = true;
    std::string reason;
    void fail(const std::string& why)
    {
        if (pass)
            reason = why;
        else
            reason += "; " + why;
        pass = false;
    }
};

std::string format(const char* pattern, double a, double b = 0)
{
    char text[160];
    std::snprintf(text, sizeof text, pattern, a, b);
    return text;
}

void print_trace(const Trace& trace, FILE* file)
{
    std::fprintf(file, "# time_us mode pvt coarse fine locked lock_lost search_failed ratio freq_mhz\n");
    for (std::size_t k = 0; k + 40 <= trace.cycles.size(); k += 40) {
        double cycles = 0;
        for (std::size_t i = k; i < k + 40; ++i)
            cycles += trace.cycles[i];
        const auto& out = trace.logic[k + 39];
        std::fprintf(file, "%.2f %d %d %d %d %d %d %d %d %.4f\n", double(k + 40) / REFERENCE_HZ * 1e6, out.mode,
                     out.pvt, out.coarse, out.fine, out.locked, out.lock_lost, out.search_failed, trace.target[k + 39],
                     cycles / 40 * REFERENCE_HZ / 1e6);
    }
}

Verdict run_case(const Case& entry, const std::string& base, const LoopSettings& defaults, std::string& summary,
                 const std::string& trace_path)
{
    static const std::vector<std::string> known = {"table", "scale", "shift_mhz", "ratio", "run_us", "seed",
                                                   "pn_dbc", "phase", "aperture_ps", "preset", "write", "drift",
                                                   "expect", "lost", "held", "hops", "no_search", "pvt",
                                                   "pvt_gain", "pvt_ref", "miss", "preset_end",
                                                   "ring_step"};
    for (const auto& [key, list] : entry.values)
        if (std::find(known.begin(), known.end(), key) == known.end())
            throw Failure("case " + entry.name + ": unknown key '" + key + "'");

    LoopSettings settings = defaults;
    settings.bands = read_ring_table(base + "/" + entry.get("table"));
    double scale = parse_number(entry.get("scale", "1"), "scale");
    double shift = parse_number(entry.get("shift_mhz", "0"), "shift_mhz") * 1e6;
    if (!(scale > 0))
        throw Failure("case " + entry.name + ": scale must be positive");
    for (auto& table : settings.bands.trims)
        for (int band = 0; band < BANDS; ++band) {
            table.low[band] = table.low[band] * scale + shift;
            table.high[band] = table.high[band] * scale + shift;
        }
    settings.pvt_gain = parse_number(entry.get("pvt_gain", format_number(settings.pvt_gain)), "pvt_gain");
    double reference = parse_number(entry.get("pvt_ref", std::to_string(settings.pvt_reference)), "pvt_ref");
    if (!(settings.pvt_gain > 0) || reference != std::floor(reference) || reference < 0 || reference >= TRIMS)
        throw Failure("case " + entry.name + ": pvt_gain must be positive and pvt_ref a trim code 0 .. 7");
    settings.pvt_reference = int(reference);
    settings.preset.pvt = settings.pvt_reference;
    int expected_trim = -1;
    if (!entry.get("pvt").empty()) {
        double trim = parse_number(entry.get("pvt"), "pvt");
        if (trim != std::floor(trim) || trim < 0 || trim >= TRIMS)
            throw Failure("case " + entry.name + ": pvt must be a trim code 0 .. 7");
        expected_trim = int(trim);
    }
    BandTable reference_table = reference_bands(settings);
    settings.ratio = parse_list(entry.get("ratio"), "ratio").front();
    settings.seed = unsigned(parse_number(entry.get("seed", "1"), "seed"));
    if (!entry.get("pn_dbc").empty())
        settings.noise.level_dbc = parse_number(entry.get("pn_dbc"), "pn_dbc");
    settings.initial_phase = parse_number(entry.get("phase", "0"), "phase");
    if (!entry.get("aperture_ps").empty()) {
        settings.aperture = parse_number(entry.get("aperture_ps"), "aperture_ps") * 1e-12;
        if (settings.aperture < 0)
            throw Failure("case " + entry.name + ": aperture_ps must not be negative");
    }
    double target = settings.ratio * RATIO_STEP_HZ;
    settings.preset.coarse = nearest_band(reference_table, target);
    auto code_in = [&](int band) {
        double low = reference_table.frequency(band, 0), high = reference_table.frequency(band, FINE_TOP);
        return (target - low) / (high - low) * FINE_TOP;
    };
    std::string end = entry.get("preset_end");
    if (!end.empty() && (end != "low" && end != "high"))
        throw Failure("case " + entry.name + ": preset_end must be low or high");
    if (!end.empty() && entry.get("preset") != "acquire")
        throw Failure("case " + entry.name + ": preset_end needs preset=acquire");
    if (entry.get("preset") == "acquire") {
        int band = settings.preset.coarse;
        // the band that holds the target nearest the chosen end of its fine range
        if (!end.empty()) {
            double nearest = 1e9;
            for (int candidate = 0; candidate < BANDS; ++candidate) {
                double code = code_in(candidate);
                if (code < -0.5 || code > FINE_TOP + 0.5)
                    continue;
                double distance = end == "low" ? code : FINE_TOP - code;
                if (distance < nearest) {
                    nearest = distance;
                    band = candidate;
                }
            }
            if (nearest > FINE_TOP)
                throw Failure("case " + entry.name + ": no band holds the target");
            settings.preset.coarse = band;
        }
        settings.preset.enable = true;
        settings.preset.mode = 1;
        settings.preset.fine = std::clamp(int(std::lround(code_in(band))), 0, FINE_TOP);
    } else if (!entry.get("preset").empty()) {
        throw Failure("case " + entry.name + ": preset must be acquire");
    }
    auto found = entry.values.find("write");
    if (found != entry.values.end())
        for (const auto& item : found->second) {
            auto parts = split(item, ':');
            if (parts.size() != 2)
                throw Failure("case " + entry.name + ": write '" + item + "' is not T:R");
            settings.writes.push_back({parse_number(parts[0], "write time") * 1e-6,
                                       parse_list(parts[1], "write ratio").front()});
        }
    auto steps = entry.values.find("ring_step");
    if (steps != entry.values.end())
        for (const auto& item : steps->second)
            settings.ring_steps.push_back(parse_ring_step(item, "ring_step"));
    std::sort(settings.writes.begin(), settings.writes.end(),
              [](const auto& a, const auto& b) { return a.time < b.time; });
    std::string drift = entry.get("drift");
    if (!drift.empty()) {
        auto at = drift.find('@');
        auto span = split(at == std::string::npos ? "" : drift.substr(at + 1), ':');
        if (at == std::string::npos || span.size() != 2)
            throw Failure("case " + entry.name + ": drift '" + drift + "' is not D@T0:T1");
        settings.drift = parse_number(drift.substr(0, at), "drift");
        settings.drift_start = parse_number(span[0], "drift start") * 1e-6;
        settings.drift_stop = parse_number(span[1], "drift stop") * 1e-6;
    }
    double run = parse_number(entry.get("run_us"), "run_us") * 1e-6;
    std::string expect = entry.get("expect");
    if (expect != "lock" && expect != "failed" && expect != "lost")
        throw Failure("case " + entry.name + ": expect must be lock, failed or lost");
    int expected_hops = -1;
    if (!entry.get("hops").empty()) {
        double hops = parse_number(entry.get("hops"), "hops");
        if (hops != std::floor(hops) || hops < 0)
            throw Failure("case " + entry.name + ": hops must be a count");
        expected_hops = int(hops);
    }

    Loop loop(settings);
    Trace trace = loop.run(run);
    std::size_t n = trace.cycles.size();
    if (!trace_path.empty()) {
        FILE* file = open_output(trace_path);
        print_trace(trace, file);
        close_output(file, trace_path);
    }
    Verdict verdict;

    // false lock: flag high with the 1 us mean frequency more than 1 MHz from the target
    std::size_t false_periods = 0, since_write = 1000, writes_kept_lock = 0, searches_after_lock = 0, trim_steps = 0;
    std::size_t hops = 0;
    bool ever_locked = false, fell = false, flagged_lost = false, cleared = true;
    double false_worst = 0, false_first = 0;
    // periods from a ring step in which the lock flag may still be high at N + 1 or N - 1
    constexpr std::size_t SLIP_GRACE = 8400;
    std::size_t grace = 0, step = 0;
    double window = 0;
    for (std::size_t k = 0; k < n; ++k) {
        window += trace.cycles[k];
        if (k >= 40)
            window -= trace.cycles[k - 40];
        since_write = (k > 0 && trace.target[k] != trace.target[k - 1]) ? 0 : since_write + 1;
        const auto& out = trace.logic[k];
        if (since_write == 0)
            cleared = false;
        if (!out.locked)
            cleared = true;
        if (since_write == 8 && !cleared)
            ++writes_kept_lock;
        if (ever_locked && out.mode == 2)
            ++searches_after_lock;
        if (out.mode == 6 && (k == 0 || trace.logic[k - 1].mode != 6))
            ++trim_steps;
        if (k > 0 && out.mode == 4 && trace.logic[k - 1].mode == 4 && out.coarse != trace.logic[k - 1].coarse)
            ++hops;
        while (step < settings.ring_steps.size() && double(k) / REFERENCE_HZ >= settings.ring_steps[step].time) {
            grace = SLIP_GRACE;
            ++step;
        }
        if (grace && (!out.locked || --grace == 0))
            grace = 0;
        ever_locked = ever_locked || out.locked;
        fell = fell || (k > 0 && trace.logic[k - 1].locked && !out.locked && since_write > 0);
        flagged_lost = flagged_lost || out.lock_lost;
        if (out.locked && k >= 40 && since_write > 4 && !grace) {
            double error = window / 40 * REFERENCE_HZ - trace.target[k] * RATIO_STEP_HZ;
            if (std::fabs(error) > 1e6) {
                if (!false_periods)
                    false_first = double(k) / REFERENCE_HZ;
                ++false_periods;
                false_worst = std::max(false_worst, std::fabs(error));
            }
        }
    }
    if (writes_kept_lock)
        verdict.fail("the lock flag stayed high through a RATIO write");
    if (trim_steps > 1)
        verdict.fail(format("the PVT step ran %.0f times", double(trim_steps)));
    if (entry.get("no_search") == "1" && searches_after_lock)
        verdict.fail("the band search ran again after lock");
    if (false_periods)
        verdict.fail(format("false lock over %.0f periods, %.2f MHz off", double(false_periods), false_worst / 1e6) +
                     format(", the first at %.2f us", false_first * 1e6));

    const auto& last = trace.logic.back();
    double final_target = trace.target.back() * RATIO_STEP_HZ;
    auto tail = window_error(trace.cycles, REFERENCE_HZ, final_target, 400, n - 400);
    summary = settings.preset.enable
                  ? format("from band %.0f fine %.0f, ", settings.preset.coarse, settings.preset.fine)
                  : std::string();
    summary += format("final error %.1f kHz, trim %.0f", tail.worst / 1e3, last.pvt) +
              format(" band %.0f fine %.0f", last.coarse, last.fine) + format(" mode %.0f", last.mode) +
              format(", %.0f band hops", double(hops));
    if (expected_hops >= 0 && hops != std::size_t(expected_hops))
        verdict.fail(format("%.0f band hops in Track, expected %.0f", double(hops), expected_hops));
    if (entry.get("held") == "1" && (fell || flagged_lost))
        verdict.fail("the lock flag fell or lock_lost was raised");
    if (expected_trim >= 0 && last.pvt != expected_trim)
        verdict.fail(format("trim %.0f at the end, expected %.0f", last.pvt, expected_trim));
    if (expect == "lock") {
        if (!last.locked)
            verdict.fail("no lock flag at the end");
        if (std::fabs(tail.worst) > 100e3)
            verdict.fail(format("last 10 us mean %.1f kHz from the target", tail.worst / 1e3));
        auto lock = lock_time(trace.cycles, REFERENCE_HZ, final_target, 400, 100e3, 400);
        if (lock.locked && settings.writes.empty() && drift.empty())
            summary += format(", lock %.1f us", lock.time * 1e6);
    } else if (expect == "lost") {
        if (!ever_locked)
            verdict.fail("the lock flag never rose");
        if (!flagged_lost)
            verdict.fail("lock_lost was never raised");
        if (!searches_after_lock)
            verdict.fail("the band search did not run again after lock");
    } else {
        if (!Logic::has_flags())
            verdict.fail("the logic has no failed-search flag");
        else if (!last.search_failed)
            verdict.fail("no failed-search flag at the end");
        if (ever_locked)
            verdict.fail("the lock flag rose");
    }
    if (entry.get("lost") == "1" && !fell && !flagged_lost)
        verdict.fail("the lock flag never fell");
    return verdict;
}

void body(const Options& options)
{
    if (options.positional.size() != 1)
        throw UsageError("one case file expected");
    LoopSettings defaults;
    apply_options(options, defaults);
    const std::string& path = options.positional[0];
    auto cases = read_cases(path);
    std::string base = directory_of(path);

    std::printf("# model: %s\n", describe(defaults).c_str());
    int failures = 0;
    std::vector<std::string> misses;
    std::string traced = options.get("trace");
    for (const auto& entry : cases) {
        std::string listed = entry.get("miss", "0");
        if (listed != "0" && listed != "1")
            throw Failure("case " + entry.name + ": miss must be 0 or 1");
        std::string summary;
        Verdict verdict = run_case(entry, base, defaults, summary, entry.name == traced ? entry.name + ".trace" : "");
        const char* label = "pass";
        if (listed == "1" && verdict.pass) {
            verdict.fail("listed as a miss, but it passes");
            label = "FAIL";
            ++failures;
        } else if (listed == "1") {
            label = "miss";
            misses.push_back(entry.name);
        } else if (!verdict.pass) {
            label = "FAIL";
            ++failures;
        }
        std::printf("# %-4s %s: %s%s%s\n", label, entry.name.c_str(), summary.c_str(), verdict.pass ? "" : ": ",
                    verdict.reason.c_str());
    }
    print_count("cases", (long long)cases.size());
    print_count("failures", failures);
    print_count("listed_misses", (long long)misses.size());
    std::string names;
    for (const auto& name : misses)
        names += " " + name;
    std::printf("# listed misses:%s\n", misses.empty() ? " none" : names.c_str());
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> valued = LOOP_OPTIONS;
    valued.push_back("trace");
    return run_tool("yt_logic_bench", HELP, argc, argv, body, valued, {});
}
