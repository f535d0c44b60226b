// Fine-DAC steps over consecutive codes: smallest and largest step, and the steps at unit carries
#include "common.hpp"

#include <cmath>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: dacsteps STEPFILE [--codes N] [--unit U]\n"
    "\n"
    "STEPFILE rows are 'code current_a' for N consecutive codes from 0 (default 1024).\n"
    "A carry is the step into every multiple of U (default 32), where the thermometer\n"
    "units take over from the binary LSBs. Prints fine_codes, fine_lsb_na (the mean\n"
    "step, (I[N-1] - I[0]) / (N - 1)), fine_range_ua, fine_step_min_na with\n"
    "fine_step_min_code (the upper code of that step), fine_step_max_na, carries,\n"
    "carry_step_min_lsb with carry_step_min_code, and carry_step_max_lsb, the carry\n"
    "steps in units of the mean step. A table whose current does not rise from the\n"
    "first code to the last has no LSB and fails.\n";

void run(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected one STEPFILE");
    const std::string path = options.positional[0];
    const double codes_wanted = options.number("codes", 1024);
    const double unit_wanted = options.number("unit", 32);
    if (codes_wanted < 2 || codes_wanted != std::floor(codes_wanted))
        throw yt::UsageError("--codes must be a whole number of at least 2");
    if (unit_wanted < 2 || unit_wanted != std::floor(unit_wanted))
        throw yt::UsageError("--unit must be a whole number of at least 2");
    const long codes = static_cast<long>(codes_wanted);
    const long unit = static_cast<long>(unit_wanted);
    if (codes < 2 * unit)
        throw yt::UsageError("--codes must hold at least one carry (2 * --unit)");

    auto rows = yt::read_table(path, 2);
    if (static_cast<long>(rows.size()) != codes)
        throw yt::Failure(path + ": " + std::to_string(rows.size()) + " codes, expected " + std::to_string(codes));
    for (long k = 0; k < codes; ++k) {
        if (rows[k][0] != static_cast<double>(k))
            throw yt::Failure(path + ": row " + std::to_string(k + 1) + " holds code " + yt::format_number(rows[k][0]) +
                              ", expected " + std::to_string(k));
        if (!std::isfinite(rows[k][1]))
            throw yt::Failure(path + ": current at code " + std::to_string(k) + " is not finite");
    }

    const double range = rows[codes - 1][1] - rows[0][1];
    if (!(range > 0))
        throw yt::Failure(path + ": current does not rise from code 0 to code " + std::to_string(codes - 1));
    const double lsb = range / static_cast<double>(codes - 1);

    double step_min = HUGE_VAL, step_max = -HUGE_VAL, carry_min = HUGE_VAL, carry_max = -HUGE_VAL;
    long step_min_code = 0, carry_min_code = 0, carries = 0;
    for (long k = 1; k < codes; ++k) {
        double step = rows[k][1] - rows[k - 1][1];
        if (step < step_min) {
            step_min = step;
            step_min_code = k;
        }
        step_max = std::max(step_max, step);
        if (k % unit == 0) {
            ++carries;
            if (step < carry_min) {
                carry_min = step;
                carry_min_code = k;
            }
            carry_max = std::max(carry_max, step);
        }
    }

    yt::print_count("fine_codes", codes);
    yt::print_value("fine_lsb_na", lsb * 1e9);
    yt::print_value("fine_range_ua", range * 1e6);
    yt::print_value("fine_step_min_na", step_min * 1e9);
    yt::print_count("fine_step_min_code", step_min_code);
    yt::print_value("fine_step_max_na", step_max * 1e9);
    yt::print_count("carries", carries);
    yt::print_value("carry_step_min_lsb", carry_min / lsb);
    yt::print_count("carry_step_min_code", carry_min_code);
    yt::print_value("carry_step_max_lsb", carry_max / lsb);
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("dacsteps", help_text, argc, argv, run, {"codes", "unit"}, {});
}
