#include "cli.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: startsettle WAVE --from T --vdd V [--columns vref,vmid,vreg,ibf,icp,ckint]\n"
    "                   [--tolerance 0.002] [--periods 16] [--steps 40] [--hold 1e-6] [--average 50e-9]\n"
    "                   [--trace FILE]\n"
    "WAVE is ngspice wrdata of a start-up run, one time value pair a vector in the order of\n"
    "--columns. T is the time at which EN rises (0 for a supply ramp). Each of vref, vmid, vreg,\n"
    "ibf and icp, averaged over AVERAGE seconds, is settled from the last time that it lies outside\n"
    "TOLERANCE of its value at the end of the run. The ring's frequency is taken over PERIODS rising edges of ckint at VDD/2 and\n"
    "is settled from the last window outside TOLERANCE of the final window. Prints each settling\n"
    "time from T in us, the worst of vref, vmid, vreg, ibf and the frequency, and the final\n"
    "frequency. Fails when the ring gives fewer than 4 windows, when a time step in the counted\n"
    "periods is longer than 1/STEPS of the final period, or when a quantity other than icp is\n"
    "still outside its band within HOLD seconds of the end. --trace writes 'time_us ring_freq_rel icp_rel' every\n"
    "50 ns from T, the frequency 0 before its first window.\n";

struct Settled {
    double final_value;
    double settle;
};

// Last time outside the band, or T when the signal never leaves it. The signal is averaged over
// the AVERAGE before each point of a 10 ns grid, because the running ring puts its own ripple on
// the biases.
Settled settle_of(const std::vector<double> &time, const std::vector<double> &value, double from, double tolerance,
                  double average) {
    std::vector<double> grid, mean;
    for (double at = from + average; at <= time.back() + 1e-15; at += 10e-9) {
        grid.push_back(at);
        mean.push_back(measure::time_mean(time, value, at - average, at));
    }
    if (grid.empty())
        throw std::runtime_error("the run is shorter than one average");
    double final_value = mean.back();
    double band = tolerance * std::fabs(final_value);
    double settle = from;
    for (std::size_t i = 0; i < grid.size(); ++i)
        if (std::fabs(mean[i] - final_value) > band)
            settle = i + 1 < grid.size() ? grid[i + 1] : grid[i];
    return {final_value, settle};
}

int run(int argc, char **argv) {
    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    std::string columns = "vref,vmid,vreg,ibf,icp,ckint";
    std::string trace_path;
    double from = NAN;
    double vdd = NAN;
    double tolerance = 0.002;
    double periods = 16;
    double steps = 40;
    double hold = 1e-6;
    double average = 50e-9;
    for (const auto &[argument, value] : arguments.options) {
        if (argument == "--columns")
            columns = value;
        else if (argument == "--trace")
            trace_path = value;
        else if (argument == "--from")
            from = cli::parse_number(argument, value);
        else if (argument == "--vdd")
            vdd = cli::parse_number(argument, value);
        else if (argument == "--tolerance")
            tolerance = cli::parse_number(argument, value);
        else if (argument == "--periods")
            periods = cli::parse_number(argument, value);
        else if (argument == "--steps")
            steps = cli::parse_number(argument, value);
        else if (argument == "--hold")
            hold = cli::parse_number(argument, value);
        else if (argument == "--average")
            average = cli::parse_number(argument, value);
        else
            throw std::runtime_error("unknown option " + argument);
    }
    if (arguments.path.empty() || !(from >= 0) || !(vdd > 0))
        throw std::runtime_error("needs WAVE, --from and --vdd\n" + std::string(usage));
    if (!(tolerance > 0) || !(periods >= 1) || periods != std::floor(periods) || !(steps > 0) || !(hold >= 0) || !(average > 0))
        throw std::runtime_error("bad --tolerance, --periods, --steps or --hold");

    measure::Table table = measure::read_wrdata(arguments.path);
    std::vector<std::string> names = cli::split_names(columns);
    if (names.size() != table.columns.size())
        throw std::runtime_error(arguments.path + " holds " + std::to_string(table.columns.size()) +
                                 " vectors, --columns names " + std::to_string(names.size()));
    const std::vector<double> &time = table.time;
    double stop = time.back();
    if (!(stop > from + hold))
        throw std::runtime_error("the run ends before T plus the hold time");

    // supplies and biases
    const char *levels[] = {"vref", "vmid", "vreg", "ibf", "icp"};
    std::vector<Settled> settled;
    for (const char *name : levels) {
        const std::vector<double> &value = table.columns[cli::find_column(names, name)];
        Settled result = settle_of(time, value, from, tolerance, average);
        if (result.final_value == 0)
            throw std::runtime_error(std::string(name) + " ends at 0");
        // the pump's bias is traced for the model but gates nothing here
        if (std::string(name) != "icp" && result.settle > stop - hold)
            throw std::runtime_error(std::string(name) + " is outside its band within the hold time of the end");
        settled.push_back(result);
    }

    // ring frequency over whole windows of rising edges
    const std::vector<double> &clock = table.columns[cli::find_column(names, "ckint")];
    std::vector<double> edges = measure::rising_edges(time, clock, 0.5 * vdd, 0.1 * vdd);
    std::size_t span = static_cast<std::size_t>(periods);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), from));
    if (edges.size() < 4 * span + 1)
        throw std::runtime_error("the ring gives " + std::to_string(edges.size()) + " edges, fewer than 4 windows");
    std::vector<double> window_time, frequency;
    for (std::size_t i = span; i < edges.size(); ++i) {
        window_time.push_back(edges[i]);
        frequency.push_back(periods / (edges[i] - edges[i - span]));
    }
    double final_frequency = frequency.back();
    double frequency_settle = window_time.front();
    for (std::size_t i = 0; i < frequency.size(); ++i)
        if (std::fabs(frequency[i] - final_frequency) > tolerance * final_frequency)
            frequency_settle = i + 1 < frequency.size() ? window_time[i + 1] : window_time[i];
    if (frequency_settle > stop - hold)
        throw std::runtime_error("the ring's frequency is outside its band within the hold time of the end");

    // the simulator's own steps over the counted periods
    double longest = 0;
    auto step = std::lower_bound(time.begin(), time.end(), edges.front());
    for (; step + 1 != time.end() && *step < edges.back(); ++step)
        longest = std::max(longest, *(step + 1) - *step);
    if (longest > 1 / final_frequency / steps * 1.001)
        throw std::runtime_error("a time step of " + std::to_string(longest * 1e12) + " ps, over 1/" +
                                 std::to_string(static_cast<int>(steps)) + " of the ring's period");

    double worst = std::max(frequency_settle, settled[0].settle);
    for (std::size_t i = 1; i < 4; ++i)
        worst = std::max(worst, settled[i].settle);
    for (std::size_t i = 0; i < 5; ++i)
        std::printf("settle_%s_us = %.4f\n", levels[i], (settled[i].settle - from) * 1e6);
    std::printf("settle_freq_us = %.4f\n", (frequency_settle - from) * 1e6);
    std::printf("settle_us = %.4f\n", (worst - from) * 1e6);
    std::printf("ring_freq_mhz = %.3f\n", final_frequency * 1e-6);

    if (!trace_path.empty()) {
        std::ofstream trace(trace_path);
        if (!trace)
            throw std::runtime_error("cannot write " + trace_path);
        const std::vector<double> &icp = table.columns[cli::find_column(names, "icp")];
        double icp_final = settled[4].final_value;
        trace << "# start-up from EN: time_us ring_freq_rel icp_rel\n";
        long samples = static_cast<long>(std::floor((stop - from) / 50e-9 + 1e-9));
        double ring_last = 0, icp_last = 0;
        for (long k = 0; k <= samples; ++k) {
            double at = from + k * 50e-9;
            double ring = at < window_time.front() ? 0 : measure::interpolate(window_time, frequency, at) / final_frequency;
            double bias = measure::time_mean(time, icp, std::max(time.front(), at - average), std::max(time.front() + average, at)) / icp_final;
            // before the bias starts its input reads a small reverse charging current, and the
            // pump then gives none
            bias = std::max(0.0, bias);
            char line[96];
            std::snprintf(line, sizeof line, "%.3f %.6f %.6f\n", k * 0.05, ring, bias);
            trace << line;
            ring_last = ring;
            icp_last = bias;
        }
        if (std::fabs(ring_last - 1) > tolerance || std::fabs(icp_last - 1) > tolerance)
            throw std::runtime_error("the trace's last sample is not settled");
        if (!trace)
            throw std::runtime_error("cannot write " + trace_path);
    }
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
