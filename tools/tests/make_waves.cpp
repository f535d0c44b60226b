// Synthetic wrdata waveforms with known answers for the tool tests
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

namespace {

const double pi = 3.14159265358979323846;

// Small fixed generator, so the files are the same on every host
struct Steps {
    std::uint64_t state = 0x9e3779b97f4a7c15ull;
    double uniform()
    {
        state = state * 6364136223846793005ull + 1442695040888963407ull;
        return double(state >> 11) / 9007199254740992.0;
    }
};

// Times from 0 to stop with steps spread over 0.5 .. 1.5 of the mean, plus fixed breakpoints
std::vector<double> time_grid(double stop, double mean_step, std::vector<double> breakpoints = {})
{
    Steps steps;
    std::vector<double> time{0.0};
    std::size_t next = 0;
    while (time.back() < stop) {
        double t = time.back() + mean_step * (0.5 + steps.uniform());
        if (next < breakpoints.size() && t >= breakpoints[next]) {
            if (breakpoints[next] > time.back())
                t = breakpoints[next];
            ++next;
        }
        time.push_back(std::min(t, stop));
        if (t >= stop)
            break;
    }
    return time;
}

using Signal = std::function<double(double)>;

void write(const std::string& path, const std::vector<double>& time, const std::vector<std::string>& names,
           const std::vector<Signal>& signals)
{
    FILE* file = std::fopen(path.c_str(), "w");
    if (!file) {
        std::perror(path.c_str());
        std::exit(1);
    }
    std::fprintf(file, " %-15s", "time");
    for (const auto& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (double t : time) {
        std::fprintf(file, " %.10e", t);
        for (const auto& signal : signals)
            std::fprintf(file, " %.10e", signal(t));
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

// 0 .. 1.8 V square wave of the phase in cycles, linear edges of rise_cycles, rising at whole cycles
double trapezoid(double cycles, double rise_cycles)
{
    double x = cycles - std::floor(cycles) + 0.5 * rise_cycles;
    x -= std::floor(x);
    double high;
    if (x < rise_cycles)
        high = x / rise_cycles;
    else if (x < 0.5)
        high = 1;
    else if (x < 0.5 + rise_cycles)
        high = 1 - (x - 0.5) / rise_cycles;
    else
        high = 0;
    return 1.8 * high;
}

// 0 .. 1 pulse of the phase in cycles, high for the share duty, linear edges of rise_cycles
// centred on the whole cycles (rising) and on duty (falling)
double pulse(double cycles, double duty, double rise_cycles)
{
    double x = cycles - std::floor(cycles);
    double half = 0.5 * rise_cycles;
    if (x < half)
        return (x + half) / rise_cycles;
    if (x < duty - half)
        return 1;
    if (x < duty + half)
        return 1 - (x - duty + half) / rise_cycles;
    if (x < 1 - half)
        return 0;
    return (x - 1 + half) / rise_cycles;
}

// Three ring nodes and a 40 MHz reference whose rising edges sit at a known ring phase
void ring(const std::string& path, double ratio, double phase_sixths)
{
    const double fref = 40e6, fring = ratio * fref, first_edge = 5e-9;
    auto theta = [=](double t) { return 2 * pi * fring * (t - first_edge) + phase_sixths * pi / 3; };
    write(path, time_grid(220e-9, 20e-12), {"v(xosc.a)", "v(xosc.b)", "v(xosc.c)", "v(xosc.d)", "v(ref)"},
          {[=](double t) { return 0.9 + 0.9 * std::sin(theta(t)); },
           [=](double t) { return 0.9 + 0.9 * std::sin(theta(t) - 2 * pi / 3); },
           [=](double t) { return 0.9 + 0.9 * std::sin(theta(t) - 4 * pi / 3); },
           [=](double t) { return 0.9 + 0.9 * std::sin(theta(t)); },
           [=](double t) { return trapezoid(fref * (t - first_edge), 150e-12 * fref); }});
}

// Sine carrier with AM and PM at fm: sidebands (m + beta)/2 above and (m - beta)/2 below
void modulated(const std::string& path, double upper_dbc, double lower_dbc)
{
    const double fc = 920.3e6, fm = 40e6;
    double upper = std::pow(10, upper_dbc / 20), lower = std::pow(10, lower_dbc / 20);
    double m = upper + lower, beta = upper - lower;
    write(path, time_grid(1.02e-6, 20e-12), {"v(lo)"}, {[=](double t) {
              return 0.9 + 0.9 * (1 + m * std::cos(2 * pi * fm * t)) *
                                 std::cos(2 * pi * fc * t + beta * std::sin(2 * pi * fm * t));
          }});
}

// Ring taps at 23.05 reference periods, the sampler flip-flop outputs and a fine code
void sampled_ring(const std::string& folder)
{
    const double fref = 40e6, fring = 23.05 * fref, first = 5e-9, stop = 260e-9;
    const double rise = 10e-12 * fring, latency = 2e-9, flop_edge = 50e-12, aperture = 60e-12;
    // Instants sit 0.05 sextant or more from every tap edge, the closest 9 ps away. The 60 ps apertures
    // of instants 3, 6 and 9 hold an edge (9, 27 and 45 ps in), and instant 2 has one 63 ps after it.
    // The instants step 0.3 sextant and so meet every tenth of one, up to 172 ps (instant 0) before the
    // next edge: only apertures of 175 ps, just under a sextant, hold exactly one edge each.
    const double wide_aperture = 175e-12;
    const double start_cycles = 0.05 / 6;
    const double offsets[3] = {0, 1.0 / 3, 2.0 / 3};
    auto cycles = [=](double t) { return fring * (t - first) + start_cycles; };
    auto instant = [=](int k) { return first + k / fref; };

    // tap edges on breakpoints, so the crossings interpolate exactly
    std::vector<double> breakpoints;
    for (double offset : offsets)
        for (double edge = std::ceil(cycles(0)) + offset; edge < cycles(stop) + 1; edge += 0.5)
            for (double corner : {edge - 0.5 * rise, edge + 0.5 * rise}) {
                double t = first + (corner - start_cycles) / fring;
                if (t > 0 && t < stop)
                    breakpoints.push_back(t);
            }
    std::sort(breakpoints.begin(), breakpoints.end());

    auto tap = [=](int column) {
        return [=](double t) { return trapezoid(cycles(t) - offsets[column], rise); };
    };
    auto tap_bit = [=](double t, int column) {
        double x = cycles(t) - offsets[column];
        return x - std::floor(x) < 0.5 ? 1 : 0;
    };
    auto ring_bit = [=](int k, int column) { return tap_bit(instant(k), column); };
    // State half a sextant after instant k, past the next tap edge when that lies within half a sextant
    auto later_bit = [=](int k, int column) { return tap_bit(instant(k) + 0.5 / 6 / fring, column); };
    // Flip-flop output: the value for instant k appears latency after it, with a short edge
    auto held = [=](std::function<int(int)> bit) {
        return [=](double t) {
            int k = int(std::floor((t - first - latency) * fref));
            double fraction = std::min(1.0, std::max(0.0, (t - instant(k) - latency) / flop_edge));
            return 1.8 * (bit(k - 1) + (bit(k) - bit(k - 1)) * fraction);
        };
    };
    auto code_bit = [](int (*code)(int), int bit) { return [=](int k) { return (code(k) >> bit) & 1; }; };
    int (*stepped)(int) = [](int k) { return k < 5 ? 500 : 519; };
    int (*preset)(int) = [](int) { return 500; };

    std::vector<std::string> names{"v(tap.a)", "v(tap.b)", "v(tap.c)"};
    std::vector<Signal> signals{tap(0), tap(1), tap(2)};
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(s" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) { return ring_bit(k, column); }));
    }
    // complements, as behind inverting taps, which visit the other three sextants
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(n" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) { return 1 - ring_bit(k, column); }));
    }
    // sample 4 forced to 000
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(bad" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) { return k == 4 ? 0 : ring_bit(k, column); }));
    }
    // sample 3 resolved past the edge inside its aperture, sample 2 past the edge just outside
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(late" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) { return k == 3 ? later_bit(k, column) : ring_bit(k, column); }));
    }
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(outside" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) { return k == 2 ? later_bit(k, column) : ring_bit(k, column); }));
    }
    // every sample resolved past the edge inside its wide aperture
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(end" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) { return tap_bit(instant(k) + wide_aperture, column); }));
    }
    // sample 5 with S0 flipped, reading the sextant before while tap B moves in its wide aperture
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(stray" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) {
            bool flipped = k == 5 && column == 2;
            return flipped ? 1 - ring_bit(k, column) : ring_bit(k, column);
        }));
    }
    for (int bit = 9; bit >= 0; --bit) {
        names.push_back("v(fine" + std::to_string(bit) + ")");
        signals.push_back(held(code_bit(stepped, bit)));
    }
    for (int bit = 9; bit >= 0; --bit) {
        names.push_back("v(hold" + std::to_string(bit) + ")");
        signals.push_back(held(code_bit(preset, bit)));
    }
    write(folder + "/cycles.txt", time_grid(stop, 20e-12, breakpoints), names, signals);

    // Hold nodes trailing their taps by 80 ps, and states taking the hold level at the instant. The
    // delayed edges sit 1.4 ps or more from every instant; v(hold.slow) trails tap C by 300 ps.
    const double lag = 80e-12, slow_lag = 300e-12;
    std::vector<double> hold_breakpoints;
    for (double offset : offsets)
        for (double edge = std::floor(cycles(-slow_lag)) + offset; edge < cycles(stop) + 1; edge += 0.5)
            for (double corner : {edge - 0.5 * rise, edge + 0.5 * rise})
                for (double shift : {0.0, lag, slow_lag}) {
                    double t = first + (corner - start_cycles) / fring + shift;
                    if (t > 0 && t < stop)
                        hold_breakpoints.push_back(t);
                }
    std::sort(hold_breakpoints.begin(), hold_breakpoints.end());
    std::vector<std::string> hold_names{"v(tap.a)", "v(tap.b)", "v(tap.c)"};
    std::vector<Signal> hold_signals{tap(0), tap(1), tap(2)};
    for (int column = 0; column < 3; ++column) {
        hold_names.push_back(std::string("v(hold.") + char('a' + column) + ")");
        hold_signals.push_back([=](double t) { return tap(column)(t - lag); });
    }
    hold_names.push_back("v(hold.slow)");
    hold_signals.push_back([=](double t) { return tap(2)(t - slow_lag); });
    // hold node C left at 0.8 V over the end of instant 5's 60 ps aperture
    hold_names.push_back("v(hold.mid)");
    hold_signals.push_back([=](double t) {
        double end = instant(5) + 60e-12;
        return std::fabs(t - end) < 30e-12 ? 0.8 : tap(2)(t - lag);
    });
    for (int column = 0; column < 3; ++column) {
        hold_names.push_back("v(h" + std::to_string(2 - column) + ")");
        hold_signals.push_back(held([=](int k) { return tap_bit(instant(k) - lag, column); }));
    }
    // S0 of sample 5 resolved the other way
    hold_names.push_back("v(hx0)");
    hold_signals.push_back(held([=](int k) { return k == 5 ? 1 - tap_bit(instant(k) - lag, 2) : tap_bit(instant(k) - lag, 2); }));
    write(folder + "/cycles_hold.txt", time_grid(stop, 20e-12, hold_breakpoints), hold_names, hold_signals);

    // ten instants, and eleven plus one past the data, whose last two read beyond its end
    for (int count : {10, 11}) {
        std::string path = folder + (count == 10 ? "/cycles_ref.txt" : "/cycles_ref_late.txt");
        FILE* file = std::fopen(path.c_str(), "w");
        if (!file) {
            std::perror(path.c_str());
            std::exit(1);
        }
        for (int k = 0; k < count; ++k)
            std::fprintf(file, "%.15e\n", instant(k));
        if (count == 11)
            std::fprintf(file, "%.15e\n", 280e-9);
        std::fclose(file);
    }
    for (double width : {aperture, wide_aperture}) {
        std::string path = folder + (width == aperture ? "/cycles_ref_end.txt" : "/cycles_ref_end_wide.txt");
        FILE* file = std::fopen(path.c_str(), "w");
        if (!file) {
            std::perror(path.c_str());
            std::exit(1);
        }
        for (int k = 0; k < 10; ++k)
            std::fprintf(file, "%.15e\n", instant(k) + width);
        std::fclose(file);
    }
}

void kick_waves(const std::string& folder, const std::string& name, double sign);
// Ring at 4 1/15 reference periods with a counter beside it: over 60 instants the sampled position
// steps 0.4 sextant through the counter's four-cycle pattern, meeting each of its 24 sextants.
// The counter value is floor((P - 2) / 6) + 7 for the sampled position P, so its low bits step
// at the entry into sextant 2.
void counted_ring(const std::string& folder)
{
    const double fref = 160e6, fring = (4 + 1.0 / 15) * fref, first = 5e-9, stop = 390e-9;
    const double rise = 10e-12 * fring, latency = 2e-9, flop_edge = 50e-12;
    const double start_cycles = 0.1 / 6;
    const double offsets[3] = {0, 1.0 / 3, 2.0 / 3};
    const int instants = 60, edge = 2, constant = 7;
    auto cycles = [=](double t) { return fring * (t - first) + start_cycles; };
    auto instant = [=](int k) { return first + k / fref; };
    // position in sextants, whole at every tap edge, and the sampled sextant index
    auto position = [=](int k) { return 6 * cycles(instant(k)); };
    auto whole = [=](int k) { return long(std::floor(position(k))) + 5; };
    auto fraction = [=](int k) { return position(k) - std::floor(position(k)); };
    auto index = [=](int k) { return int(whole(k) % 6); };
    auto ideal = [=](int k) {
        long shifted = whole(k) - edge;
        return long(shifted >= 0 ? shifted / 6 : -((-shifted + 5) / 6)) + constant;
    };
    auto distance = [=](int k) { return ((index(k) - edge) % 6 + 6) % 6; };

    std::vector<double> breakpoints;
    for (double offset : offsets)
        for (double tap_edge = std::ceil(cycles(0)) + offset; tap_edge < cycles(stop) + 1; tap_edge += 0.5)
            for (double corner : {tap_edge - 0.5 * rise, tap_edge + 0.5 * rise}) {
                double t = first + (corner - start_cycles) / fring;
                if (t > 0 && t < stop)
                    breakpoints.push_back(t);
            }
    std::sort(breakpoints.begin(), breakpoints.end());
    auto tap = [=](int column) {
        return [=](double t) { return trapezoid(cycles(t) - offsets[column], rise); };
    };
    auto tap_bit = [=](int k, int column) {
        double x = cycles(instant(k)) - offsets[column];
        return x - std::floor(x) < 0.5 ? 1 : 0;
    };
    auto held = [=](std::function<int(int)> bit) {
        return [=](double t) {
            int k = int(std::floor((t - first - latency) * fref));
            double step = std::min(1.0, std::max(0.0, (t - instant(k) - latency) / flop_edge));
            return 1.8 * (bit(k - 1) + (bit(k) - bit(k - 1)) * step);
        };
    };
    // counter bits of a value, K1 and K0 in Gray order
    auto counter_bit = [](long value, int bit) {
        value = ((value % 32) + 32) % 32;
        long low = value & 3;
        if (bit == 1)
            return int(low >> 1);
        if (bit == 0)
            return int((low >> 1) ^ (low & 1));
        return int((value >> bit) & 1);
    };

    std::vector<std::string> names{"v(tap.a)", "v(tap.b)", "v(tap.c)"};
    std::vector<Signal> signals{tap(0), tap(1), tap(2)};
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(s" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) { return tap_bit(k, column); }));
    }
    for (int column = 0; column < 3; ++column) {
        names.push_back("v(bad" + std::to_string(2 - column) + ")");
        signals.push_back(held([=](int k) { return k == 7 ? 0 : tap_bit(k, column); }));
    }
    // exact; low bits stepping 0.6 into sextant 2; stepping 0.6 into sextant 1; upper bits stale
    // in the three sextants from the edge after an entry into 00; one sample at distance 3 off by one
    int misread = 0;
    while (distance(misread) != 3)
        ++misread;
    int stale = 0;
    for (int k = 0; k < instants; ++k)
        if ((ideal(k) & 3) == 0 && distance(k) <= 2)
            ++stale;
    std::vector<std::pair<std::string, std::function<long(int)>>> counters{
        {"exact", ideal},
        {"late", [=](int k) { return ideal(k) - (index(k) == edge && fraction(k) < 0.6 ? 1 : 0); }},
        {"early", [=](int k) { return ideal(k) + (index(k) == (edge + 5) % 6 && fraction(k) >= 0.6 ? 1 : 0); }},
        {"stale", [=](int k) {
             long value = ideal(k);
             return (value & 3) == 0 && distance(k) <= 2 ? value - 4 : value;
         }},
        {"misread", [=](int k) { return ideal(k) + (k == misread ? 1 : 0); }},
    };
    for (const auto& counter : counters)
        for (int bit = 4; bit >= 0; --bit) {
            names.push_back("v(" + counter.first + std::to_string(bit) + ")");
            auto value = counter.second;
            signals.push_back(held([=](int k) { return counter_bit(value(k), bit); }));
        }
    write(folder + "/counted.txt", time_grid(stop, 20e-12, breakpoints), names, signals);

    FILE* file = std::fopen((folder + "/counted_ref.txt").c_str(), "w");
    if (!file) {
        std::perror("counted_ref.txt");
        std::exit(1);
    }
    for (int k = 0; k < instants; ++k)
        std::fprintf(file, "%.15e\n", instant(k));
    std::fclose(file);
    file = std::fopen((folder + "/counted_stale.txt").c_str(), "w");
    if (!file) {
        std::perror("counted_stale.txt");
        std::exit(1);
    }
    std::fprintf(file, "%d\n", stale);
    std::fclose(file);
}

// Ratio step: LO at 920 + 0.5 k MHz in reference period k (edges 1 ns + k * 25 ns), with update
// strobes raised 0.3 ns after edges 1, 3, 7, 11, 15 and 18, ending before edge 20. The 4-bit fine
// code reads 3, then 9 from 0.3 ns after edge 5 and 12 from 0.3 ns after edge 14.
void ratio_step(const std::string& path)
{
    const double period = 25e-9, first_edge = 1e-9, stop = first_edge + 19.5 * period;
    auto frequency = [=](int k) { return 920e6 + 0.5e6 * std::max(k, 0); };
    auto cycles = [=](double t) {
        double phase = 0, from = 0;
        int k = -1;
        while (true) {
            double to = first_edge + (k + 1) * period;
            if (t <= to)
                return phase + frequency(k) * (t - from);
            phase += frequency(k) * (to - from);
            from = to;
            ++k;
        }
    };
    const std::vector<int> strobes{1, 3, 7, 11, 15, 18};
    auto update = [=](double t) {
        for (int k : strobes) {
            double rise = first_edge + k * period + 0.3e-9;
            if (t >= rise && t < rise + period)
                return 1.8 * std::min(1.0, (t - rise) / 100e-12);
        }
        return 0.0;
    };
    auto code = [=](double t) {
        if (t < first_edge + 5 * period + 0.3e-9)
            return 3;
        return t < first_edge + 14 * period + 0.3e-9 ? 9 : 12;
    };
    std::vector<Signal> signals{[=](double t) { return trapezoid(cycles(t), 0.1); },
                                [=](double t) { return trapezoid(40e6 * (t - first_edge), 150e-12 * 40e6); },
                                update};
    for (int bit = 3; bit >= 0; --bit)
        signals.push_back([=](double t) { return 1.8 * ((code(t) >> bit) & 1); });
    write(path, time_grid(stop, 10e-12),
          {"v(lo)", "v(ref)", "v(pupdate)", "v(pfine3)", "v(pfine2)", "v(pfine1)", "v(pfine0)"}, signals);
}

// DAC steps of 1 uA at 20 ns. In the fine case 90 % of the step settles with 5 ns and 10 % with
// 10 us. In the bypass case the second part takes 0.5 us, and 15 us after the step, where tmr
// rises through 0.9 V, the current overshoots by 1 % of the step and comes back with 8 us.
void dac_response_waves(const std::string& folder)
{
    const double start = 20e-9, before = 100e-6, step = 1e-6, open = 15e-6;
    auto current = [=](double fraction) { return before + step * (1 - fraction); };
    Signal fine = [=](double t) {
        double x = t - start;
        return current(x < 0 ? 1 : 0.9 * std::exp(-x / 5e-9) + 0.1 * std::exp(-x / 10e-6));
    };
    Signal bypass = [=](double t) {
        double x = t - start;
        if (x < 0)
            return current(1);
        double fraction = 0.9 * std::exp(-x / 5e-9) + 0.1 * std::exp(-x / 0.5e-6);
        if (x >= open)
            fraction -= 0.01 * std::exp(-(x - open) / 8e-6);
        return current(fraction);
    };
    Signal tmr = [=](double t) { return t < start ? 1.8 : std::min(1.8, 0.9 * (t - start) / open); };
    write(folder + "/dac_fast.txt", time_grid(220e-9, 0.05e-9, {start}), {"i(vring_sense)"}, {fine});
    write(folder + "/dac_slow.txt", time_grid(40.02e-6, 20e-9, {start}), {"i(vring_sense)"}, {fine});
    write(folder + "/dac_bypass_fast.txt", time_grid(220e-9, 0.05e-9, {start}), {"i(vring_sense)"}, {bypass});
    write(folder + "/dac_bypass_slow.txt", time_grid(40.02e-6, 20e-9, {start, start + open}),
          {"i(vring_sense)", "v(xdac.tmr)"}, {bypass, tmr});
}

void run(const std::string& folder)
{
    // edges: 913.7 MHz sine, rising through 0.9 V where the phase is a whole cycle
    const double fsine = 913.7e6, phase = 0.7;
    write(folder + "/sine.txt", time_grid(200e-9, 20e-12), {"v(lo)"},
          {[=](double t) { return 0.9 + 0.9 * std::sin(2 * pi * fsine * t + phase); }});

    ring(folder + "/ring.txt", 22.5, 0.5);
    ring(folder + "/ring_fraction.txt", 22.25, 0.25);
    sampled_ring(folder);
    counted_ring(folder);

    modulated(folder + "/spur_upper.txt", -30, -45);
    modulated(folder + "/spur_lower.txt", -45, -30);

    // square LO, 40 ps edges, edge times moved by 2 ps * sin(2 pi fref t)
    const double fc = 920e6, shift = 2e-12;
    write(folder + "/square_pm.txt", time_grid(1.02e-6, 4e-12), {"v(lo)"}, {[=](double t) {
              return trapezoid(fc * t + fc * shift * std::sin(2 * pi * 40e6 * t), 40e-12 * fc);
          }});

    // supplies: steady pair, pair with correlated ripple, and a current step at 0.5 us
    const double fripple = 10e6;
    auto ripple = [=](double t) { return std::sin(2 * pi * fripple * t); };
    write(folder + "/power.txt", time_grid(1e-6, 0.5e-9, {0.5e-6, 0.5e-6 + 1e-12}),
          {"v(vdda)", "i(vdda)", "v(vddb)", "i(vddb)", "v(vddd)", "i(vddd)"},
          {[=](double) { return 1.8; },
           [=](double t) { return -1e-3 * (1 + 0.5 * ripple(t)); },
           [=](double t) { return 1.8 + 0.1 * ripple(t); },
           [=](double t) { return -2e-3 * (1 + 0.5 * ripple(t)); },
           [=](double) { return 1.2; },
           [=](double t) {
               double fraction = std::min(1.0, std::max(0.0, (t - 0.5e-6) / 1e-12));
               return -1e-3 - 2e-3 * fraction;
           }});

    // LO pulses of 30 and 70 % duty at 920 MHz, 110 ps edges, swinging to a 1.6 V supply with
    // 20 mV of ripple, so they cross half the supply exactly at the edges' middles
    const double flo = 920e6, first_rise = 1.3e-9;
    auto supply = [=](double t) { return 1.6 + 0.02 * std::sin(2 * pi * 37e6 * t); };
    write(folder + "/duty.txt", time_grid(200e-9, 10e-12), {"v(lo30)", "v(lo70)", "v(vddb)"},
          {[=](double t) { return supply(t) * pulse(flo * (t - first_rise), 0.3, 110e-12 * flo); },
           [=](double t) { return supply(t) * pulse(flo * (t - first_rise), 0.7, 110e-12 * flo); },
           supply});

    kick_waves(folder, "kicks_plus", 1);
    kick_waves(folder, "kicks_minus", -1);

    ratio_step(folder + "/ratio_step.txt");
    dac_response_waves(folder);
}

// Reference and kicked ring nodes at 900 MHz with known phase steps, and their kick list.
// A kick at cycle phase x moves the phase by h(x) q, 60 % at once and the rest with a
// 3 ns tail, which a slot of 6 cycles leaves 4 % short. Node kicks follow
// h(x) = h0 + sign h1 sin(2 pi x), the last node kick of twice the charge takes 0.9 of its
// linear step, and the supply kick 0.05 rad/fC.
void kick_waves(const std::string& folder, const std::string& name, double sign)
{
    const double f = 900e6, period = 1 / f, charge = 2e-15, tail = 3e-9;
    const double h0 = 0.02e15, h1 = sign * 0.06e15, supply = 0.05e15;
    const int node_kicks = 16;
    const double start = 5 * period, slot = (6 + 1.0 / node_kicks) * period;
    struct Step {
        double time, shift;
    };
    std::vector<Step> steps;
    auto phase_at = [&](double t) {
        double phase = 0;
        for (const auto& step : steps)
            if (t > step.time)
                phase += step.shift * (1 - 0.4 * std::exp(-(t - step.time) / tail));
        return phase;
    };
    FILE* list = std::fopen((folder + "/" + name + ".kicks").c_str(), "w");
    std::vector<double> breakpoints;
    for (int k = 0; k < node_kicks + 2; ++k) {
        double t = start + k * slot;
        double x = f * t + phase_at(t) / (2 * pi);
        x -= std::floor(x);
        double q = k == node_kicks ? 2 * charge : charge;
        double shift = (h0 + h1 * std::sin(2 * pi * x)) * q;
        if (k == node_kicks)
            shift *= 0.9;
        if (k == node_kicks + 1)
            shift = supply * q;
        steps.push_back({t, shift});
        breakpoints.push_back(t);
        std::fprintf(list, "%.12e %.6e %d\n", t, q, k == node_kicks + 1 ? 1 : 0);
    }
    std::fclose(list);
    double stop = start + (node_kicks + 2) * slot;
    write(folder + "/" + name + ".txt", time_grid(stop, 10e-12, breakpoints), {"v(ref)", "v(kicked)"},
          {[=](double t) { return 0.9 + 0.9 * std::sin(2 * pi * f * t); },
           [=](double t) { return 0.9 + 0.9 * std::sin(2 * pi * f * t + phase_at(t)); }});
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: make_waves FOLDER\n");
        return 2;
    }
    run(argv[1]);
    return 0;
}
