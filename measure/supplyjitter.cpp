#include "cli.hpp"
#include "ripple.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>

namespace {

const char *usage =
    "usage: supplyjitter edges --ripple FILE --quiet FILE --threshold 0.9 --from 300e-9 --cycles 2 --frequency 5e6\n"
    "       supplyjitter wave --ripple FILE --quiet FILE [--idle-ripple FILE --idle-quiet FILE]\n"
    "                         --from 300e-9 --cycles 2 --frequency 5e6\n"
    "Each FILE is written by ngspice wrdata with one vector, from two runs that differ only in the\n"
    "supply ripple. edges compares the rising edges of the clock at the threshold and prints the\n"
    "time error's peak to peak with its linear trend removed (pp_ps) and its component at the\n"
    "ripple frequency (tone_pp_ps). wave does the same for the waveform itself, in microvolts;\n"
    "with an idle pair it also prints the tone of the first pair's difference less the idle\n"
    "pair's (added_tone_pp_uv), as vectors.\n";

int run(int argc, char **argv) {
    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    const std::string &mode = arguments.path;
    if (mode != "edges" && mode != "wave")
        throw std::runtime_error(std::string("the first word must be edges or wave\n") + usage);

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
