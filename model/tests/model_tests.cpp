// Known-answer tests of the loop model's parts
#include "../analog.hpp"
#include "../loop.hpp"
#include "../measure.hpp"
#include "../noise.hpp"
#include "../response.hpp"
#include "../ring.hpp"
#include "../supply.hpp"

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

using namespace yt;

namespace {

int passed = 0, failed = 0;

void check(const std::string& name, double value, double expected, double tolerance)
{
    if (std::fabs(value - expected) <= tolerance) {
        ++passed;
        std::printf("ok    %s\n", name.c_str());
    } else {
        ++failed;
        std::printf("FAIL  %s: %.9g, expected %.9g within %.3g\n", name.c_str(), value, expected, tolerance);
    }
}

constexpr int SEXTANT_OF_STATE[8] = {-1, 4, 2, 3, 0, 5, 1, -1};

// A noiseless ring at 23.5 reference periods advances 141 sextants a period, so from phase
// 0.25 sextant the samples read sextants 0, 3, 0, 3 ... (advance 3 mod 6 every period)
void sampled_advance()
{
    AnalogSettings settings;
    settings.initial_phase = 0.25;
    Analog ring(settings);
    double f = 23.5 * 40e6, period = 25e-9;
    int wrong = 0, previous = -1;
    for (int k = 0; k < 400; ++k) {
        ring.advance(k * period, f);
        int sextant = SEXTANT_OF_STATE[ring.sample(f).state];
        int expected = int(std::floor(std::fmod(0.25 + 141.0 * k, 6.0)));
        if (sextant != expected)
            ++wrong;
        if (k > 0 && (sextant - previous + 6) % 6 != 3)
            ++wrong;
        previous = sextant;
    }
    check("analog_state_advance_23_5", wrong, 0, 0);

    // 23.2 periods: advance 139.2 sextants, so 1 or 2 mod 6, 1.2 on average
    Analog slow(settings);
    f = 23.2 * 40e6;
    long long total = 0;
    previous = SEXTANT_OF_STATE[slow.sample(f).state];
    for (int k = 1; k <= 1000; ++k) {
        slow.advance(k * period, f);
        int sextant = SEXTANT_OF_STATE[slow.sample(f).state];
        total += (sextant - previous + 6) % 6;
        previous = sextant;
    }
    check("analog_state_advance_23_2_mean", double(total) / 1000, 1.2, 0.002);
}

// A phase shift of 1.5 sextants from 0.25 reads sextant 1, and 2 back lands in the last
// sextant of the cycle before
void phase_shift()
{
    AnalogSettings settings;
    settings.initial_phase = 0.25;
    Analog ring(settings);
    ring.shift(1.5);
    check("analog_shift_phase", ring.phase(), 1.75 / 6, 1e-12);
    check("analog_shift_sextant", SEXTANT_OF_STATE[ring.sample(920e6).state], 1, 0);
    ring.shift(-2);
    check("analog_shift_back_phase", ring.phase(), -0.25 / 6, 1e-12);
    check("analog_shift_back_sextant", SEXTANT_OF_STATE[ring.sample(920e6).state], 5, 0);
}

int gray_to_binary(int gray)
{
    return (gray & 0b11100) | (gray & 0b10) | (((gray >> 1) ^ gray) & 1);
}

// Counter: 23 ring cycles a period, so the count advances by 23 mod 32. With the ripple window,
// a sample within it reads the upper bits stale after a carry into bit 2.
void counter()
{
    AnalogSettings settings;
    settings.initial_phase = 3;
    Analog ring(settings);
    double f = 23 * 40e6, period = 25e-9;
    ring.count(true);
    int wrong = 0, previous = gray_to_binary(ring.sample(f).count);
    for (int k = 1; k <= 64; ++k) {
        ring.advance(k * period, f);
        int value = gray_to_binary(ring.sample(f).count);
        if (((value - previous) & 31) != 23)
            ++wrong;
        previous = value;
    }
    check("counter_advance_23", wrong, 0, 0);

    // from 5.5 sextants, 3.25 cycles on lie 1.0 sextant after the 4th counter edge (count 4, a carry
    // into bit 2), inside the ripple window, so bit 2 still reads the old count 3
    settings.initial_phase = 5.5;
    settings.count_delay = 0.8;
    settings.ripple_end = 2.9;
    Analog rippling(settings);
    rippling.count(true);
    f = 920e6;
    rippling.advance(3.25 / f, f);
    check("counter_ripple_stale", gray_to_binary(rippling.sample(f).count), 0, 0);
    rippling.advance(3.25 / f + 2.5 / (6 * f), f);
    check("counter_ripple_settled", gray_to_binary(rippling.sample(f).count), 4, 0);
}

// Band table: band 3 from 850 to 896.5 MHz, fine 512 lies 512/1023 of the way
void bands()
{
    BandTable table;
    for (int band = 0; band < BANDS; ++band) {
        table.low.push_back(800e6 + 15e6 * band);
        table.high.push_back(800e6 + 15e6 * band + 46.5e6);
    }
    table.low[3] = 850e6;
    table.high[3] = 896.5e6;
    check("bands_code_512", table.frequency(3, 512), 850e6 + 46.5e6 * 512 / 1023, 1e-3);
    check("bands_code_0", table.frequency(3, 0), 850e6, 1e-3);
    check("bands_code_1023", table.frequency(3, 1023), 896.5e6, 1e-3);
}

// Trim codes: one table at code 4 scaled by 1.083 a code, so band 3 at fine 512 is 873.25 MHz at
// code 4, 1024.22 MHz at code 6 and 689.61 MHz at code 1. With a table for every code the code picks
// its own table and no factor applies.
void trims()
{
    BandTable table;
    for (int band = 0; band < BANDS; ++band) {
        table.low.push_back(850e6 + 15e6 * (band - 3));
        table.high.push_back(896.5e6 + 15e6 * (band - 3));
    }
    RingTable single{{table}};
    double mid = 850e6 + 46.5e6 * 512 / 1023;
    check("trim_reference", single.frequency(4, 3, 512, 1.083, 4), mid, 1e-3);
    check("trim_up_two", single.frequency(6, 3, 512, 1.083, 4), mid * 1.083 * 1.083, 1e-3);
    check("trim_down_three", single.frequency(1, 3, 512, 1.083, 4), mid / (1.083 * 1.083 * 1.083), 1e-3);
    check("trim_other_reference", single.frequency(1, 3, 512, 1.083, 0), mid * 1.083, 1e-3);
    check("trim_table_at", single.at(6, 1.083, 4).frequency(3, 0), 850e6 * 1.083 * 1.083, 1e-3);

    RingTable measured;
    for (int trim = 0; trim < TRIMS; ++trim) {
        BandTable own = table;
        for (int band = 0; band < BANDS; ++band) {
            own.low[band] += 40e6 * trim;
            own.high[band] += 40e6 * trim;
        }
        measured.trims.push_back(own);
    }
    check("trim_own_table", measured.frequency(6, 3, 0, 1.083, 4), 850e6 + 240e6, 1e-3);
    check("trim_own_table_no_factor", measured.frequency(0, 3, 1023, 2.0, 7), 896.5e6, 1e-3);
}

// f = 1 GHz (I / 100 uA)^0.7 is a power law, which the log-log interpolation passes exactly
void current_fit()
{
    CurrentFit fit;
    for (double amps : {50e-6, 80e-6, 120e-6, 200e-6}) {
        fit.current.push_back(amps);
        fit.frequency.push_back(1e9 * std::pow(amps / 100e-6, 0.7));
        fit.vring.push_back(1.0 + 1000 * amps);
    }
    check("fit_power_law", fit.frequency_at(150e-6), 1e9 * std::pow(1.5, 0.7), 1);
    check("fit_beyond_top", fit.frequency_at(300e-6), 1e9 * std::pow(3.0, 0.7), 1);
    check("fit_beta", fit.beta(), 0.7, 1e-9);
    check("fit_leave_one_out", fit.leave_one_out_pct(), 0, 1e-9);
}

// White FM of L = -100 dBc/Hz at 10 MHz: S_f = 2e4 Hz^2/Hz, Allan deviation sqrt(S_f / (2 tau)),
// 100 kHz at 1 us and 31.6 kHz at 10 us
void white_fm()
{
    NoiseProfile profile;
    profile.level_dbc = -100;
    PhaseNoise noise(profile, 25e-9, 5);
    std::vector<double> f(400000);
    for (auto& value : f)
        value = noise.next();
    check("white_fm_allan_1us", allan_deviation(f, 40), 100e3, 3e3);
    check("white_fm_allan_10us", allan_deviation(f, 400), 31.62e3, 1.5e3);

    profile.level_dbc = -90;
    PhaseNoise louder(profile, 25e-9, 6);
    for (auto& value : f)
        value = louder.next();
    check("white_fm_allan_1us_minus_90", allan_deviation(f, 40), 316.2e3, 10e3);
}

// Flicker FM with a 1 MHz corner on -110 dBc/Hz: h = 2e3 * 1e6 = 2e9 Hz^2, Allan deviation
// sqrt(2 ln2 h) = 52.7 kHz at any tau, with the white part's 10 kHz at 10 us beside it
void flicker_fm()
{
    NoiseProfile profile;
    profile.level_dbc = -110;
    profile.flicker_corner = 1e6;
    PhaseNoise noise(profile, 25e-9, 7);
    std::vector<double> f(2000000);
    for (auto& value : f)
        value = noise.next();
    double expected = std::sqrt(2 * std::log(2.0) * 2e9 + 2e3 / (2 * 10e-6));
    check("flicker_fm_allan_10us", allan_deviation(f, 400), expected, 0.1 * expected);
    expected = std::sqrt(2 * std::log(2.0) * 2e9 + 2e3 / (2 * 100e-6));
    check("flicker_fm_allan_100us", allan_deviation(f, 4000), expected, 0.15 * expected);
    check("raised_profile", profile.raised_to(-85).level_dbc, -85, 0);
    check("raised_profile_keeps_higher", profile.raised_to(-120).level_dbc, -110, 0);
}

// lock time and window error on hand-made cycle counts at 40 MHz, target 920 MHz (23 a period)
void measures()
{
    std::vector<double> cycles(8000, 23.0);
    // 250 kHz high over periods 1000 to 1399: a 10 us window is out while it holds more than 160
    // of those periods, so the last window out ends at 1639
    for (int k = 1000; k < 1400; ++k)
        cycles[k] = 23.0 + 0.25e6 / 40e6;
    auto lock = lock_time(cycles, 40e6, 920e6, 400, 100e3, 4000);
    check("lock_after_excursion", lock.time, 1640 / 40e6, 1e-12);
    check("lock_windows", double(lock.windows), 8000 - 1640 + 1, 0);

    // two excursions of opposite sign, larger one first and then last
    std::vector<double> first(cycles.size(), 23.0), last(cycles.size(), 23.0);
    for (int k = 2000; k < 2400; ++k) {
        first[k] = 23.0 - 0.09e6 / 40e6;
        last[k + 4000] = 23.0 - 0.09e6 / 40e6;
    }
    for (int k = 4000; k < 4400; ++k) {
        first[k] = 23.0 + 0.05e6 / 40e6;
        last[k - 2000] = 23.0 + 0.05e6 / 40e6;
    }
    check("window_worst_first", window_error(first, 40e6, 920e6, 400, 0).worst, -90e3, 1e-3);
    check("window_worst_last", window_error(last, 40e6, 920e6, 400, 0).worst, -90e3, 1e-3);
    check("window_count", double(window_error(first, 40e6, 920e6, 2000, 100).windows), 8000 - 100 - 2000 + 1, 0);

    // still off at the end of the run: no lock
    std::vector<double> drifting(8000, 23.0);
    for (int k = 7000; k < 8000; ++k)
        drifting[k] = 23.01;
    check("lock_lost_at_end", lock_time(drifting, 40e6, 920e6, 400, 100e3, 100).locked, 0, 0);
    // inside from the start but held too briefly to show it
    check("lock_hold_too_short", lock_time(cycles, 40e6, 920e6, 400, 100e3, 7000).locked, 0, 0);
}

// Remaining fraction 1, 0.5, 0 at 0, 2 and 4 ns: the area to 1 ns is 1 - 0.25/2 = 0.875 ns and to
// the end 2 ns. A table ending at 0.5 with a 2 ns tail adds 0.5 * 2 ns beyond its end.
void response_tables()
{
    auto ramp = make_response({0, 2e-9, 4e-9}, {1, 0.5, 0}, 4, 0);
    check("response_value_1ns", ramp.remaining_at(1e-9), 0.75, 1e-12);
    check("response_area_1ns", ramp.area_to(1e-9) * 1e9, 0.875, 1e-9);
    check("response_area_end", ramp.area_to(4e-9) * 1e9, 2, 1e-9);
    check("response_area_after_end", ramp.area_to(9e-9) * 1e9, 2, 1e-9);
    check("response_zero_after_end", ramp.remaining_at(5e-9), 0, 0);

    auto tailed = make_response({0, 1e-9}, {1, 0.5}, 4, 2e-9);
    check("response_tail_value", tailed.remaining_at(3e-9), 0.5 * std::exp(-1.0), 1e-12);
    check("response_tail_area", tailed.area_to(1) * 1e9, 0.75 + 0.5 * 2, 1e-9);
    check("response_tail_area_partial", tailed.area_to(3e-9) * 1e9, 0.75 + 0.5 * 2 * (1 - std::exp(-1.0)), 1e-9);

    auto large = make_response({0, 1e-9}, {1, 0}, 222, 0);
    check("fine_share_small", large_share(2, ramp, large), 0, 0);
    check("fine_share_middle", large_share(113, ramp, large), (113.0 - 4) / 218, 1e-12);
    check("fine_share_large", large_share(400, ramp, large), 1, 0);
}

// Owed frequency of changes made by hand, against a plain sum of each change's remaining fraction
// and a fine numerical integral of that sum
double owed_by_hand(const std::vector<std::pair<double, double>>& changes, const ResponseTable& table, double t)
{
    double sum = 0;
    for (const auto& [time, step] : changes)
        if (t >= time)
            sum += step * table.remaining_at(t - time);
    return sum;
}

double owed_area_by_hand(const std::vector<std::pair<double, double>>& changes, const ResponseTable& table,
                         double from, double to)
{
    const int slices = 200000;
    double h = (to - from) / slices, sum = 0;
    for (int k = 0; k < slices; ++k)
        sum += owed_by_hand(changes, table, from + (k + 0.5) * h);
    return sum * h;
}

void settling_sum()
{
    auto table = make_response({0, 1e-9, 3e-9, 6e-9}, {1, 0.4, -0.05, 0.02}, 4, 5e-9);
    std::vector<std::pair<double, double>> changes = {{0, 1e6}, {2e-9, -3e6}, {2.5e-9, 0.5e6}};
    Settling settling;
    for (const auto& [time, step] : changes)
        settling.add(time, step, table);

    check("settling_owed", settling.owed(4e-9), owed_by_hand(changes, table, 4e-9), 1e-6);
    check("settling_cycles", settling.owed_cycles(2.5e-9, 7e-9), owed_area_by_hand(changes, table, 2.5e-9, 7e-9),
          1e-9);

    // every change in the tail: the shared tail gives the same sum
    settling.retire(9e-9);
    check("settling_tail_joined", double(settling.active()), 0, 0);
    check("settling_tail_owed", settling.owed(12e-9), owed_by_hand(changes, table, 12e-9), 1e-6);
    check("settling_tail_cycles", settling.owed_cycles(10e-9, 40e-9),
          owed_area_by_hand(changes, table, 10e-9, 40e-9), 1e-9);

    // without a tail a change is dropped after its table, and so is a tail that has decayed
    auto short_table = make_response({0, 2e-9}, {1, 0}, 4, 0);
    Settling brief;
    brief.add(0, 1e6, short_table);
    brief.retire(1e-9);
    check("settling_kept_inside_table", double(brief.active()), 1, 0);
    brief.retire(2e-9);
    check("settling_dropped_after_table", brief.empty(), 1, 0);
    settling.retire(9e-9 + 5e-9 * std::log(1e6));
    check("settling_tail_dropped", settling.empty(), 1, 0);
}

// Step of 90 mV from 10 us with 1 us edges held 100 us, and a ramp from -90 to 90 mV at 1.8 mV/us
// from 5 us, which ends at 105 us
void supply_profiles()
{
    auto step = Profile::step(90, 10e-6, 1e-6, 100e-6);
    check("step_before", step.at(9e-6), 0, 0);
    check("step_rising", step.at(10.5e-6), 45, 1e-9);
    check("step_held", step.at(60e-6), 90, 0);
    check("step_back", step.at(112e-6), 0, 0);
    check("step_mean_rising", step.mean(10.4e-6, 10.6e-6), 45, 1e-9);
    check("step_mean_corner", step.mean(10.9e-6, 11.1e-6), 87.75, 1e-9);
    check("step_mean_whole", step.mean(0, 200e-6), 90 * 101e-6 / 200e-6, 1e-9);

    // 25 ns slices across the 1 us rise sum to its exact area
    double area = 0;
    for (int k = 0; k < 60; ++k)
        area += step.mean(9.5e-6 + k * 25e-9, 9.5e-6 + (k + 1) * 25e-9) * 25e-9;
    check("step_slices", area / 1e-6, 45, 1e-9);

    auto ramp = Profile::ramp(-90, 90, 5e-6, 1.8e6);
    check("ramp_before", ramp.at(1e-6), -90, 0);
    check("ramp_middle", ramp.at(55e-6), 0, 1e-9);
    check("ramp_after", ramp.at(300e-6), 90, 0);
    check("ramp_mean", ramp.mean(0, 205e-6), (-90 * 5.0 + 90 * 100.0) / 205, 1e-9);

    SupplySettings supply;
    supply.vdda_ppm_mv = 141.9;
    supply.vddb_ppm_mv = -16.2;
    supply.add("vdda", step);
    supply.add("vddb", ramp);
    check("supply_ppm_held", supply.ppm().at(60e-6), 141.9 * 90 - 16.2 * 9, 1e-6);
    check("supply_ppm_late", supply.ppm().at(150e-6), -16.2 * 90, 1e-6);
}

// A ring that runs at 920 MHz at every code, so the logic's choices leave the frequency alone and
// the ring cycles of a period follow from the supply and the counter alone
LoopSettings flat_ring()
{
    BandTable table;
    table.low.assign(BANDS, 920e6);
    table.high.assign(BANDS, 920e6);
    LoopSettings settings;
    settings.bands.trims.push_back(table);
    settings.preset.enable = true;
    settings.preset.mode = 1;
    settings.preset.coarse = 15;
    return settings;
}

// A 90 mV step on vdda at 141.9 ppm/mV starting inside a period with a 1 us rise: each period gains
// 920 MHz * 1e-6 * 141.9 * (the step's area over the period) cycles on the run without it
void supply_in_loop()
{
    auto settings = flat_ring();
    settings.supply.vdda_ppm_mv = 141.9;
    Loop quiet(settings);
    auto base = quiet.run(40e-6);
    auto profile = Profile::step(90, 10.0123e-6, 1e-6, 5e-6);
    settings.supply.add("vdda", profile);
    Loop stepped(settings);
    auto moved = stepped.run(40e-6);
    double worst = 0;
    for (std::size_t k = 0; k < base.cycles.size(); ++k) {
        double from = double(k) * 25e-9;
        double expected = 920e6 * 1e-6 * 141.9 * profile.mean(from, from + 25e-9) * 25e-9;
        if (k >= 40)
            worst = std::max(worst, std::fabs(moved.cycles[k] - base.cycles[k] - expected));
    }
    check("supply_step_cycles", worst, 0, 1e-8);
}

// The counter shift moves the frequency only in periods where the counter was on from start to end.
// The preset Acquire runs the counter for its first periods, until the loop goes to Track. The codes
// of the two runs part, which the flat ring does not see.
void count_shift()
{
    auto settings = flat_ring();
    Loop plain(settings);
    auto base = plain.run(20e-6);
    settings.count_shift_ppm = 152;
    Loop shifted(settings);
    auto moved = shifted.run(20e-6);
    int counted = 0, quiet = 0, wrong = 0;
    for (std::size_t k = 1; k < base.cycles.size(); ++k) {
        bool on = base.logic[k - 1].count_en && base.logic[k].count_en;
        bool off = !base.logic[k - 1].count_en && !base.logic[k].count_en;
        if (base.logic[k].count_en != moved.logic[k].count_en || base.logic[k - 1].count_en != moved.logic[k - 1].count_en)
            continue;
        double gain = moved.cycles[k] - base.cycles[k];
        if (on) {
            ++counted;
            wrong += std::fabs(gain - 920e6 * 152e-6 * 25e-9) > 1e-8;
        } else if (off) {
            ++quiet;
            wrong += std::fabs(gain) > 1e-8;
        }
    }
    check("count_shift_periods", counted >= 10 && quiet >= 100, 1, 0);
    check("count_shift_cycles", wrong, 0, 0);
}

}  // namespace

int main()
{
    sampled_advance();
    phase_shift();
    counter();
    bands();
    trims();
    current_fit();
    white_fm();
    flicker_fm();
    measures();
    response_tables();
    settling_sum();
    supply_profiles();
    supply_in_loop();
    count_shift();
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
