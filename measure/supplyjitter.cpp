#include "cli.hpp"
#include "ripple.hpp"
#include "supplycases.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>

namespace {

const char *usage =
    "usage: supplyjitter edges --ripple FILE --quiet FILE --threshold 0.9 --from 300e-9 --cycles 2 --frequency 5e6\n"
    "       supplyjitter wave --ripple FILE --quiet FILE [--idle-ripple FILE --idle-quiet FILE]\n"
    "                         --from 300e-9 --cycles 2 --frequency 5e6\n"
    "       supplyjitter cases --table FILE --vmid 0.875 --plan lock|sweep\n"
    "       supplyjitter worst --totals FILE\n"
    "Each FILE is written by ngspice wrdata with one vector, from two runs that differ only in the\n"
    "supply ripple. edges compares the rising edges of the clock at the threshold and prints the\n"
    "time error's peak to peak with its linear trend removed (pp_ps) and its component at the\n"
    "ripple frequency (tone_pp_ps). wave does the same for the waveform itself, in microvolts;\n"
    "with an idle pair it also prints the tone of the first pair's difference less the idle\n"
    "pair's (added_tone_pp_uv), as vectors.\n"
    "\n"
    "cases reads the band table ('band vctrl_v freq_mhz' lines, every band on the same points) and\n"
    "prints 'candidate TARGET_MHZ BAND VCTRL_V KVCO_MHZ_V REASON' lines and the chosen 'case N ...'\n"
    "lines. The search is successive approximation at VMID, ending in the nearer of the last fast\n"
    "and first slow band, or in either where their distances differ by less than one count\n"
    "(6.25 MHz). Targets run from 640 to 960 MHz in 0.1 MHz steps. The lock plan holds 819.2 MHz in\n"
    "each band the search can end in, and the lowest and the highest lock VCTRL over the targets.\n"
    "The sweep plan holds every band that reaches into the targets over 0.55 to 1.20 V, at its\n"
    "lowest lock VCTRL, or at the target nearest its VMID frequency where the search never ends in it.\n"
    "\n"
    "worst reads 'case total_ps' lines and prints worst_case and jitter_pp_ps.\n";

void print_point(const char *kind, int number, const measure::SupplyPoint &point) {
    std::printf("%s", kind);
    if (number > 0)
        std::printf(" %d", number);
    std::printf(" %.1f %d %.4f %.1f %s\n", point.target_mhz, point.band, point.vctrl_v, point.kvco_mhz_v,
                point.reason.c_str());
}

int plan(const cli::Arguments &arguments) {
    std::string table_path, kind;
    measure::SupplyCaseSettings settings;
    bool has_vmid = false;
    for (const auto &[argument, text] : arguments.options) {
        if (argument == "--table")
            table_path = text;
        else if (argument == "--vmid") {
            settings.vmid_v = cli::parse_number(argument, text);
            has_vmid = true;
        } else if (argument == "--plan")
            kind = text;
        else
            throw std::runtime_error("unknown option " + argument);
    }
    if (table_path.empty() || !has_vmid || kind.empty())
        throw std::runtime_error(std::string("cases needs --table, --vmid and --plan\n") + usage);
    if (kind != "lock" && kind != "sweep")
        throw std::runtime_error("--plan is lock or sweep, not " + kind);
    if (!(settings.vmid_v > settings.lock_low_v && settings.vmid_v < settings.lock_high_v))
        throw std::runtime_error("VMID is outside the lock window");

    measure::VcoTable table = measure::read_vco_table(table_path);
    measure::SupplyPlan plan = kind == "lock" ? measure::plan_cases(table, settings) : measure::plan_sweep(table, settings);
    for (const auto &point : plan.candidates)
        print_point("candidate", 0, point);
    int number = 0;
    for (const auto &point : plan.cases)
        print_point("case", ++number, point);
    return 0;
}

int worst(const cli::Arguments &arguments) {
    std::string path;
    for (const auto &[argument, text] : arguments.options) {
        if (argument == "--totals")
            path = text;
        else
            throw std::runtime_error("unknown option " + argument);
    }
    if (path.empty())
        throw std::runtime_error(std::string("worst needs --totals\n") + usage);
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    measure::WorstCase worst = measure::worst_case(input, path);
    std::printf("worst_case = %d\n", worst.number);
    std::printf("jitter_pp_ps = %.3f\n", worst.total_ps);
    return 0;
}

int run(int argc, char **argv) {
    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    const std::string &mode = arguments.path;
    if (mode == "cases")
        return plan(arguments);
    if (mode == "worst")
        return worst(arguments);
    if (mode != "edges" && mode != "wave")
        throw std::runtime_error(std::string("the first word must be edges, wave, cases or worst\n") + usage);

    std::string ripple_path, quiet_path, idle_ripple_path, idle_quiet_path;
    double threshold = NAN, from = NAN, cycles = NAN, frequency = NAN;
    for (const auto &[argument, text] : arguments.options) {
        if (argument == "--ripple")
            ripple_path = text;
        else if (argument == "--quiet")
            quiet_path = text;
        else if (argument == "--idle-ripple")
            idle_ripple_path = text;
        else if (argument == "--idle-quiet")
            idle_quiet_path = text;
        else if (argument == "--threshold")
            threshold = cli::parse_number(argument, text);
        else if (argument == "--from")
            from = cli::parse_number(argument, text);
        else if (argument == "--cycles")
            cycles = cli::parse_number(argument, text);
        else if (argument == "--frequency")
            frequency = cli::parse_number(argument, text);
        else
            throw std::runtime_error("unknown option " + argument);
    }
    if (ripple_path.empty() || quiet_path.empty() || std::isnan(from) || std::isnan(cycles) ||
        std::isnan(frequency) || (mode == "edges" && std::isnan(threshold)))
        throw std::runtime_error(std::string("missing arguments\n") + usage);
    if (idle_ripple_path.empty() != idle_quiet_path.empty())
        throw std::runtime_error("--idle-ripple and --idle-quiet go together");
    if (mode == "edges" && !idle_ripple_path.empty())
        throw std::runtime_error("edges takes no idle pair");
    if (cycles != std::floor(cycles))
        throw std::runtime_error("--cycles takes a whole number of ripple cycles");

    measure::Table ripple = measure::read_wrdata(ripple_path);
    measure::Table quiet = measure::read_wrdata(quiet_path);
    for (const auto *table : {&ripple, &quiet})
        if (table->columns.size() != 1)
            throw std::runtime_error("each file must hold one vector");

    if (mode == "edges") {
        // 5 % of the threshold rejects the simulator's ripple on a settled level
        const double hysteresis = 0.05 * threshold;
        auto edges = measure::edge_jitter(measure::rising_edges(ripple.time, ripple.columns[0], threshold, hysteresis),
                                          measure::rising_edges(quiet.time, quiet.columns[0], threshold, hysteresis),
                                          from, static_cast<int>(cycles), frequency);
        std::printf("edges = %zu\n", edges.edges);
        std::printf("period_ps = %.4f\n", edges.period * 1e12);
        std::printf("trend_ppm = %.3f\n", edges.fit.slope * 1e6);
        std::printf("tone_pp_ps = %.4f\n", 2.0 * edges.fit.amplitude * 1e12);
        std::printf("pp_ps = %.4f\n", edges.fit.residual_pp * 1e12);
    } else {
        const int whole = static_cast<int>(cycles);
        auto active = measure::waveform_difference(ripple, quiet, from, whole, frequency);
        auto tone = measure::fit_tone(active.time, active.value, frequency);
        std::printf("points = %zu\n", tone.points);
        std::printf("trend_uv_us = %.4f\n", tone.slope);
        std::printf("tone_pp_uv = %.4f\n", 2.0 * tone.amplitude * 1e6);
        std::printf("pp_uv = %.4f\n", tone.residual_pp * 1e6);
        if (!idle_ripple_path.empty()) {
            auto idle = measure::waveform_difference(measure::read_wrdata(idle_ripple_path),
                                                     measure::read_wrdata(idle_quiet_path), from, whole, frequency);
            auto idle_tone = measure::fit_tone(idle.time, idle.value, frequency);
            for (std::size_t k = 0; k < active.value.size(); ++k)
                active.value[k] -= idle.value[k];
            auto added = measure::fit_tone(active.time, active.value, frequency);
            std::printf("idle_tone_pp_uv = %.4f\n", 2.0 * idle_tone.amplitude * 1e6);
            std::printf("added_tone_pp_uv = %.4f\n", 2.0 * added.amplitude * 1e6);
        }
    }
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
