// Fine-DAC current at every code from a basis of solved codes, checked at further solved codes
#include "common.hpp"

#include <cmath>
#include <map>
#include <string>
#include <vector>

namespace {

const char* help_text =
    "usage: dacbasis codes [--codes N] [--unit U]\n"
    "       dacbasis table POINTFILE --out TABLE [--codes N] [--unit U] [--limit LSB]\n"
    "\n"
    "Fine code c = U*T + B, with T units on, unit T next and B its binary part\n"
    "(defaults N = 1024, U = 32, so N / U units). 'codes' prints the basis codes, one\n"
    "a line: U*T for every T, U*M + B for every B > 0 at the middle unit M = N / U / 2,\n"
    "U - 1 and N - 1.\n"
    "\n"
    "'table' reads POINTFILE rows 'code current_a' for the basis codes and at least\n"
    "one other code. The units are I(T) = I(U*T + U) - I(U*T), the shares at the\n"
    "middle unit S(B) = (I(U*M + B) - I(U*M)) / I(M), and the shares at unit T\n"
    "S(B) + e(T) S(B) (1 - S(B)) with e(T) = e(0) (M - T) / M. I(U - 1) gives e(0),\n"
    "and I(N - 1) the last unit. Every code is then\n"
    "I(U*T) + I(T) times its share, written as 'code current_a' for all N codes to\n"
    "TABLE. Every code that is not a basis code is a check: the prediction minus the\n"
    "solved current, in LSB of (I(N-1) - I(0)) / (N - 1). Prints basis_codes,\n"
    "check_codes, share_all (S(U - 1)), share_drift (e(0)), basis_check_err_lsb\n"
    "(the error largest in size, signed) and basis_check_err_code. With --limit, a\n"
    "check error larger in size than LSB fails after printing.\n";

struct Layout {
    long codes;
    long unit;
    long units;
    long middle;
};

Layout layout(const yt::Options& options)
{
    const double codes_wanted = options.number("codes", 1024);
    const double unit_wanted = options.number("unit", 32);
    if (codes_wanted != std::floor(codes_wanted) || unit_wanted != std::floor(unit_wanted))
        throw yt::UsageError("--codes and --unit must be whole numbers");
    Layout result{static_cast<long>(codes_wanted), static_cast<long>(unit_wanted), 0, 0};
    if (result.unit < 2 || (result.unit & (result.unit - 1)) != 0)
        throw yt::UsageError("--unit must be a power of 2, at least 2");
    if (result.codes < 4 * result.unit || result.codes % result.unit != 0)
        throw yt::UsageError("--codes must be a multiple of --unit, at least 4 units");
    result.units = result.codes / result.unit;
    result.middle = result.units / 2;
    return result;
}

std::vector<long> basis_codes(const Layout& dac)
{
    std::vector<long> codes;
    for (long t = 0; t < dac.units; ++t)
        codes.push_back(dac.unit * t);
    for (long binary = 1; binary < dac.unit; ++binary)
        codes.push_back(dac.unit * dac.middle + binary);
    codes.push_back(dac.unit - 1);
    codes.push_back(dac.codes - 1);
    return codes;
}

void codes_command(const yt::Options& options)
{
    if (!options.positional.empty())
        throw yt::UsageError("'codes' takes no file");
    for (long code : basis_codes(layout(options)))
        std::printf("%ld\n", code);
}

void table_command(const yt::Options& options)
{
    if (options.positional.size() != 1)
        throw yt::UsageError("expected one POINTFILE");
    const Layout dac = layout(options);
    const std::string path = options.positional[0];
    const std::string out_path = options.required("out");
    const bool limited = options.has("limit");
    const double limit = options.number("limit", 0);
    if (limited && !(limit > 0))
        throw yt::UsageError("--limit must be positive");

    // solved currents by code
    std::map<long, double> solved;
    auto rows = yt::read_table(path, 2);
    for (std::size_t k = 0; k < rows.size(); ++k) {
        const double code = rows[k][0];
        const std::string where = path + ": row " + std::to_string(k + 1);
        if (code != std::floor(code) || code < 0 || code >= static_cast<double>(dac.codes))
            throw yt::Failure(where + " holds code " + yt::format_number(code) + ", outside 0 .. " +
                              std::to_string(dac.codes - 1));
        if (!std::isfinite(rows[k][1]))
            throw yt::Failure(where + ": current is not finite");
        if (!solved.emplace(static_cast<long>(code), rows[k][1]).second)
            throw yt::Failure(where + " repeats code " + std::to_string(static_cast<long>(code)));
    }
    const std::vector<long> basis = basis_codes(dac);
    for (long code : basis)
        if (!solved.count(code))
            throw yt::Failure(path + ": no current at basis code " + std::to_string(code));
    if (solved.size() == basis.size())
        throw yt::Failure(path + ": no check code beside the basis");

    // units and the shares at the middle unit
    std::vector<double> base(dac.units), units(dac.units), shares(dac.unit);
    for (long t = 0; t < dac.units; ++t)
        base[t] = solved.at(dac.unit * t);
    for (long t = 0; t + 1 < dac.units; ++t)
        units[t] = base[t + 1] - base[t];
    if (!(units[0] > 0 && units[dac.middle] > 0))
        throw yt::Failure(path + ": unit 0 or " + std::to_string(dac.middle) + " does not raise the current");
    for (long binary = 1; binary < dac.unit; ++binary)
        shares[binary] = (solved.at(dac.unit * dac.middle + binary) - base[dac.middle]) / units[dac.middle];
    const double share_all = shares[dac.unit - 1];
    if (!(share_all > 0 && share_all < 1))
        throw yt::Failure(path + ": share of all bits is " + yt::format_number(share_all) + " of a unit, outside 0 .. 1");

    // The shares drift with the dumped current, which falls as T rises, as a share's error in
    // S (1 - S), the form that a change of the divider's vring-to-dump ratio takes.
    const double share_all_low = (solved.at(dac.unit - 1) - base[0]) / units[0];
    const double drift = (share_all_low - share_all) / (share_all * (1 - share_all));
    auto share = [&](long t, long binary) {
        const double s = shares[binary];
        return s + drift * static_cast<double>(dac.middle - t) / static_cast<double>(dac.middle) * s * (1 - s);
    };
    const double share_all_top = share(dac.units - 1, dac.unit - 1);
    if (!(share_all_top > 0))
        throw yt::Failure(path + ": share of all bits at the last unit is not positive");
    units[dac.units - 1] = (solved.at(dac.codes - 1) - base[dac.units - 1]) / share_all_top;

    // every code from the basis
    std::vector<double> predicted(dac.codes);
    for (long code = 0; code < dac.codes; ++code) {
        const long t = code / dac.unit, binary = code % dac.unit;
        predicted[code] = base[t] + units[t] * share(t, binary);
    }
    const double lsb = (predicted[dac.codes - 1] - predicted[0]) / static_cast<double>(dac.codes - 1);
    if (!(lsb > 0))
        throw yt::Failure(path + ": current does not rise from code 0 to code " + std::to_string(dac.codes - 1));

    // checks at the codes outside the basis
    double worst = 0;
    long worst_code = -1, checks = 0;
    for (const auto& [code, current] : solved) {
        bool in_basis = false;
        for (long b : basis)
            in_basis = in_basis || b == code;
        if (in_basis)
            continue;
        ++checks;
        const double error = (predicted[code] - current) / lsb;
        if (worst_code < 0 || std::fabs(error) > std::fabs(worst)) {
            worst = error;
            worst_code = code;
        }
    }

    FILE* out = yt::open_output(out_path);
    for (long code = 0; code < dac.codes; ++code)
        std::fprintf(out, "%ld %.12e\n", code, predicted[code]);
    yt::close_output(out, out_path);

    yt::print_count("basis_codes", static_cast<long long>(basis.size()));
    yt::print_count("check_codes", checks);
    yt::print_value("share_all", share_all);
    yt::print_value("share_drift", drift);
    yt::print_value("basis_check_err_lsb", worst);
    yt::print_count("basis_check_err_code", worst_code);
    if (limited && std::fabs(worst) > limit)
        throw yt::Failure(path + ": prediction at code " + std::to_string(worst_code) + " is " +
                          yt::format_number(worst) + " LSB off, beyond the limit of " + yt::format_number(limit));
}

void run(const yt::Options& options)
{
    if (options.positional.empty())
        throw yt::UsageError("expected a command: codes or table");
    const std::string command = options.positional[0];
    yt::Options rest = options;
    rest.positional.erase(rest.positional.begin());
    if (command == "codes")
        codes_command(rest);
    else if (command == "table")
        table_command(rest);
    else
        throw yt::UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    return yt::run_tool("dacbasis", help_text, argc, argv, run, {"codes", "unit", "out", "limit"}, {});
}
