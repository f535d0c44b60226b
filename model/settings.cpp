#include "settings.hpp"

#include <cmath>
#include <cstdio>
#include <utility>

namespace yt {

const std::vector<std::string> LOOP_OPTIONS = {
    "aperture-ps", "delay-ps", "counter-edge", "count-delay", "ripple-end", "start-delay-us",
    "start-tau-us", "beta", "pn-dbc", "flicker-corner", "pvt-gain", "pvt-ref", "register", "dac-fine-small",
    "dac-fine-large", "dac-coarse", "dac-trim", "vdda-ppm-mv", "vddb-ppm-mv", "supply-step", "supply-ramp",
    "count-shift-ppm", "ports", "ring-step", "start-wave"};

namespace {

void read_responses(const Options& options, LoopSettings& settings)
{
    if (options.has("dac-fine-small") != options.has("dac-fine-large"))
        throw UsageError("--dac-fine-small and --dac-fine-large go together");
    if (options.has("dac-fine-small")) {
        settings.dac_fine_small = read_response(options.required("dac-fine-small"));
        settings.dac_fine_large = read_response(options.required("dac-fine-large"));
        if (!(settings.dac_fine_large->step > settings.dac_fine_small->step))
            throw UsageError("--dac-fine-large must be measured at a larger step than --dac-fine-small");
    }
    if (options.has("dac-coarse"))
        settings.dac_coarse = read_response(options.required("dac-coarse"));
    if (options.has("dac-trim"))
        settings.dac_trim = read_response(options.required("dac-trim"));
}

std::string response_text(const std::optional<ResponseTable>& table, const char* unit)
{
    if (!table)
        return "";
    char text[160];
    std::snprintf(text, sizeof text, "the %g %s table (%.1f ns, tail %.2f ns)", table->step, unit,
                  table->end() * 1e9, table->tail_tau * 1e9);
    return text;
}

// "time_from_bias_en_s share" rows from time 0, increasing, each share between 0 and 2
void read_start_wave(const std::string& path, LoopSettings& settings)
{
    if (settings.start_delay > 0 || settings.start_tau > 0)
        throw UsageError("--start-wave stands in place of --start-delay-us and --start-tau-us");
    std::vector<double> time, share;
    for (const auto& row : read_table(path, 2)) {
        if (!time.empty() && !(row[0] > time.back()))
            throw Failure(path + ": time " + format_number(row[0]) + " does not increase");
        if (!(row[1] >= 0 && row[1] <= 2))
            throw Failure(path + ": share " + format_number(row[1]) + " at " + format_number(row[0]) +
                          " s lies outside 0 .. 2");
        time.push_back(row[0]);
        share.push_back(row[1]);
    }
    if (time.size() < 2 || time.front() != 0)
        throw Failure(path + ": needs at least two rows, the first at time 0");
    settings.start_wave = Profile(std::move(time), std::move(share));
}

}  // namespace

void apply_options(const Options& options, LoopSettings& settings)
{
    settings.aperture = options.number("aperture-ps", 0) * 1e-12;
    settings.sampler_delay = options.number("delay-ps", 0) * 1e-12;
    settings.counter_edge = int(options.number("counter-edge", 0));
    settings.count_delay = options.number("count-delay", 0);
    settings.ripple_end = options.number("ripple-end", settings.count_delay);
    settings.start_delay = options.number("start-delay-us", 0) * 1e-6;
    settings.start_tau = options.number("start-tau-us", 0) * 1e-6;
    if (options.has("start-wave"))
        read_start_wave(options.required("start-wave"), settings);
    settings.beta = options.number("beta", 0.7);
    settings.noise.level_dbc = options.number("pn-dbc", -200);
    settings.noise.flicker_corner = options.number("flicker-corner", 0);
    settings.supply.vdda_ppm_mv = options.number("vdda-ppm-mv", 0);
    settings.supply.vddb_ppm_mv = options.number("vddb-ppm-mv", 0);
    for (const auto& item : options.all("supply-step"))
        add_supply_step(settings.supply, item);
    for (const auto& item : options.all("supply-ramp"))
        add_supply_ramp(settings.supply, item);
    settings.count_shift_ppm = options.number("count-shift-ppm", 0);
    for (const auto& item : options.all("ring-step"))
        settings.ring_steps.push_back(parse_ring_step(item, "--ring-step"));
    settings.port_record = options.get("ports");
    read_responses(options, settings);
    settings.pvt_gain = options.number("pvt-gain", 1.083);
    double reference = options.number("pvt-ref", 4);
    if (!(settings.pvt_gain > 0) || reference != std::floor(reference) || reference < 0 || reference >= TRIMS)
        throw UsageError("--pvt-gain must be positive and --pvt-ref a trim code 0 .. 7");
    settings.pvt_reference = int(reference);
    settings.preset.pvt = settings.pvt_reference;
    for (const auto& item : options.all("register")) {
        auto parts = split(item, '=');
        if (parts.size() != 2)
            throw UsageError("--register '" + item + "' is not ADDRESS=DATA");
        settings.registers.emplace_back(int(std::stol(parts[0], nullptr, 0)), int(std::stol(parts[1], nullptr, 0)));
    }
    if (settings.aperture < 0 || settings.sampler_delay < 0 || settings.start_delay < 0 || settings.start_tau < 0 ||
        settings.noise.flicker_corner < 0 || !(settings.beta > 0))
        throw UsageError("aperture, delays, time constants and flicker corner must not be negative, beta positive");
}

LoopSettings::RingStep parse_ring_step(const std::string& text, const std::string& what)
{
    auto at = text.find('@');
    if (at == std::string::npos)
        throw UsageError(what + " '" + text + "' is not MHZ@US");
    double mhz = parse_number(text.substr(0, at), what);
    double us = parse_number(text.substr(at + 1), what);
    if (us < 0)
        throw UsageError(what + " '" + text + "': the time must not be negative");
    return {us * 1e-6, mhz * 1e6};
}

std::vector<int> parse_list(const std::string& text, const std::string& what)
{
    std::vector<int> list;
    for (const auto& item : split(text, ',')) {
        double value = parse_number(item, what);
        if (value != std::floor(value) || value < 0)
            throw UsageError(what + ": '" + item + "' is not a whole number");
        list.push_back(int(value));
    }
    if (list.empty())
        throw UsageError(what + " is empty");
    return list;
}

int nearest_band(const BandTable& bands, double target_hz)
{
    int best = 0;
    for (int band = 1; band < BANDS; ++band)
        if (std::fabs(bands.frequency(band, 512) - target_hz) < std::fabs(bands.frequency(best, 512) - target_hz))
            best = band;
    return best;
}

BandTable reference_bands(const LoopSettings& settings)
{
    return settings.bands.at(settings.pvt_reference, settings.pvt_gain, settings.pvt_reference);
}

std::string describe(const LoopSettings& s)
{
    char start[160];
    if (s.start_wave.empty())
        std::snprintf(start, sizeof start, "start %.2f us + tau %.2f us", s.start_delay * 1e6, s.start_tau * 1e6);
    else
        std::snprintf(start, sizeof start, "start as the measured wave of %zu samples over %.1f us, last share %.5f",
                      s.start_wave.corners().size(), s.start_wave.corners().back() * 1e6,
                      s.start_wave.at(s.start_wave.corners().back()));
    char text[640];
    std::snprintf(text, sizeof text,
                  "aperture %.0f ps, sampler delay %.1f ps, counter edge %d, count delay %.2f and ripple end %.2f "
                  "sextants, %s, beta %.3f, noise %.1f dBc/Hz at 10 MHz with flicker "
                  "corner %.3g Hz, trim gain %.3f a code from code %d",
                  s.aperture * 1e12, s.sampler_delay * 1e12, s.counter_edge, s.count_delay, s.ripple_end,
                  start, s.beta, s.noise.level_dbc, s.noise.flicker_corner,
                  s.pvt_gain, s.pvt_reference);
    std::string line = text;
    line += s.dac_fine_small ? ", fine changes settle as " + response_text(s.dac_fine_small, "LSB") + " to " +
                                   response_text(s.dac_fine_large, "LSB")
                             : ", fine changes act at once";
    line += s.dac_coarse ? ", band changes settle as " + response_text(s.dac_coarse, "band")
                         : ", band changes act at once";
    line += s.dac_trim ? ", trim changes settle as " + response_text(s.dac_trim, "code") : ", trim changes act at once";
    std::snprintf(text, sizeof text,
                  ", supply %.2f ppm/mV on vdda and %.2f ppm/mV on vddb, count shift %.1f ppm",
                  s.supply.vdda_ppm_mv, s.supply.vddb_ppm_mv, s.count_shift_ppm);
    line += text;
    for (const auto& step : s.ring_steps) {
        std::snprintf(text, sizeof text, ", ring step %.3f MHz at %.2f us", step.hz / 1e6, step.time * 1e6);
        line += text;
    }
    return line;
}

}  // namespace yt
