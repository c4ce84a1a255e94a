#include "cli.hpp"
#include "edgephase.hpp"
#include "waveform.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>

namespace {

const char *usage =
    "usage: phasealign --period 20e-9 --from 60e-9 --release 200e-9 [--threshold 0.9] FILE\n"
    "FILE is written by ngspice wrdata with the divided clock as its only vector. Prints the\n"
    "divided clock's first edge at or after release, predicted from its edges\n"
    "before release, and its first edge at or after release in the run itself.\n";

int run(int argc, char **argv) {
    double period = NAN, from = NAN, release = NAN, threshold = 0.9, hysteresis = 0.1;
    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    const std::string &path = arguments.path;
    for (const auto &[argument, text] : arguments.options) {
        double value = cli::parse_number(argument, text);
        if (argument == "--period")
            period = value;
        else if (argument == "--from")
            from = value;
        else if (argument == "--release")
            release = value;
        else if (argument == "--threshold")
            threshold = value;
        else
            throw std::runtime_error("unknown option " + argument);
    }
    if (path.empty() || std::isnan(period) || std::isnan(from) || std::isnan(release))
        throw std::runtime_error(std::string("missing arguments\n") + usage);

    measure::Table table = measure::read_wrdata(path);
    if (table.columns.size() != 1)
        throw std::runtime_error(path + " must hold one vector, not " + std::to_string(table.columns.size()));
    measure::EdgePhase phase = measure::edge_phase(
        measure::rising_edges(table.time, table.columns[0], threshold, hysteresis), from, release, period);

    std::printf("pre_edges = %d\n", phase.edges);
    std::printf("next_edge_ns = %.6f\n", phase.next_edge * 1e9);
    if (std::isnan(phase.actual_next_edge))
        throw std::runtime_error("the run has no edge at or after release");
    std::printf("actual_next_edge_ns = %.6f\n", phase.actual_next_edge * 1e9);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
