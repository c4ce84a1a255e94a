#include "cli.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: startsettle WAVE --vdd V --settled WINDOW --slowest TAU [--bound 1e-3]\n"
    "       startsettle WAVE --vdd V --from T --reference FILE [--hold 0.4e-6] [--trace FILE]\n"
    "       each with [--columns vref,vmid,vreg,ibf,tailg,icp,ckint] [--tolerance 0.002]\n"
    "                 [--periods 16] [--steps 40] [--average 50e-9]\n"
    "WAVE is ngspice wrdata of a start-up run, one time value pair a vector in the order of\n"
    "--columns.\n"
    "With --settled, each level is averaged over AVERAGE seconds, and the ring's frequency is its\n"
    "mean over the edges of that time, at the end of the run and WINDOW and twice WINDOW before.\n"
    "Prints each value at the end and its largest distance from its limit in percent, from its\n"
    "last move on a pole of time constant TAU. Fails when a distance other than icp's exceeds\n"
    "BOUND of the value, or when the last move is over 1e-4 of the value and 1.5 times the one\n"
    "before.\n"
    "Otherwise, WAVE is a start-up with EN rising at T (0 for a supply ramp), and FILE holds the\n"
    "settled values as --settled prints them. Each of vref, vmid, vreg, ibf, tailg and icp,\n"
    "averaged over AVERAGE seconds, is settled from the last time that it lies outside TOLERANCE,\n"
    "less the settled value's own distance from its limit, of its settled value. The ring's\n"
    "frequency is taken over PERIODS rising edges of ckint at VDD/2 and is settled from the last\n"
    "window outside its band about its settled value, narrowed in the same way. Prints each\n"
    "settling time from T in us, the worst of all but icp, the same against the run's own end\n"
    "(own_end_), and the final frequency. Fails when the ring gives fewer than 4 windows, when a\n"
    "time step in the counted periods is longer than 1/STEPS of the final period, or when a\n"
    "quantity other than icp is still outside its band within HOLD seconds of the end. --trace\n"
    "writes 'time_us ring_freq_rel icp_rel' every 50 ns from T against the settled values, the\n"
    "frequency 0 before its first window.\n";

const std::vector<std::string> levels = {"vref", "vmid", "vreg", "ibf", "tailg", "icp"};

std::string reference_name(const std::string &level) {
    return "settled_" + level + (level == "icp" ? "_a" : "_v");
}

// The levels are averaged over the AVERAGE before each point of a 10 ns grid, because the running
// ring puts its own ripple on the biases.
struct Grid {
    std::vector<double> time;
    std::vector<double> mean;
};

Grid averaged(const std::vector<double> &time, const std::vector<double> &value, double from, double average) {
    Grid grid;
    for (long k = 0;; ++k) {
        double at = from + average + k * 10e-9;
        if (at > time.back() + 1e-15)
            break;
        at = std::min(at, time.back());
        grid.time.push_back(at);
        grid.mean.push_back(measure::time_mean(time, value, at - average, at));
    }
    if (grid.time.empty())
        throw std::runtime_error("the run is shorter than one average");
    return grid;
}

// first point after which every point lies within the band, or NEVER when none leaves it
double settle_time(const std::vector<double> &time, const std::vector<double> &value, double settled,
                   double tolerance, double never) {
    double band = tolerance * std::fabs(settled);
    double settle = never;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (std::fabs(value[i] - settled) > band)
            settle = i + 1 < time.size() ? time[i + 1] : std::nextafter(time[i], INFINITY);
    return settle;
}

std::vector<double> clock_edges(const measure::Table &table, const std::vector<std::string> &names, double vdd,
                                double from) {
    const std::vector<double> &clock = table.columns[cli::find_column(names, "ckint")];
    std::vector<double> edges = measure::rising_edges(table.time, clock, 0.5 * vdd, 0.1 * vdd);
    edges.erase(edges.begin(), std::lower_bound(edges.begin(), edges.end(), from));
    return edges;
}

// the simulator's own steps between two edges, against the ring's period
void check_steps(const std::vector<double> &time, double first, double last, double frequency, double steps) {
    double longest = 0;
    auto step = std::lower_bound(time.begin(), time.end(), first);
    for (; step + 1 != time.end() && *step < last; ++step)
        longest = std::max(longest, *(step + 1) - *step);
    if (longest > 1 / frequency / steps * 1.001)
        throw std::runtime_error("a time step of " + std::to_string(longest * 1e12) + " ps, over 1/" +
                                 std::to_string(static_cast<int>(steps)) + " of the ring's period");
}

// mean frequency over the whole periods between START and STOP
double mean_frequency(const std::vector<double> &edges, double start, double stop) {
    auto first = std::lower_bound(edges.begin(), edges.end(), start);
    auto last = std::upper_bound(edges.begin(), edges.end(), stop);
    if (last - first < 9)
        throw std::runtime_error("fewer than 8 periods of the ring in " + std::to_string((stop - start) * 1e9) + " ns");
    return (last - first - 1) / (*(last - 1) - *first);
}

std::map<std::string, double> read_reference(const std::string &path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot read the settled values in " + path);
    std::map<std::string, double> values;
    std::string line;
    for (int number = 1; std::getline(input, line); ++number) {
        if (!line.empty() && line[0] == '#')
            continue;
        std::size_t equals = line.find(" = ");
        std::string name = equals == std::string::npos ? "" : line.substr(0, equals);
        if (name.empty() || name.find(' ') != std::string::npos)
            throw std::runtime_error(path + ":" + std::to_string(number) + " is not a 'name = value' line");
        if (values.count(name))
            throw std::runtime_error(path + " gives " + name + " twice");
        values[name] = cli::parse_number(name, line.substr(equals + 3));
    }
    std::vector<std::string> quantities = levels;
    quantities.push_back("freq");
    for (const std::string &quantity : quantities) {
        std::string name = quantity == "freq" ? "settled_freq_mhz" : reference_name(quantity);
        std::string error = "settled_" + quantity + "_error_pct";
        if (!values.count(name) || !values.count(error))
            throw std::runtime_error(path + " gives no " + (values.count(name) ? error : name));
        if (values[name] == 0)
            throw std::runtime_error(path + " gives " + name + " as 0");
        if (!(values[error] >= 0))
            throw std::runtime_error(path + " gives a negative " + error);
    }
    return values;
}

// A value on a pole of time constant TAU that moves by LATE over the last window is still
// LATE * r / (1 - r) from its limit, with r = exp(-WINDOW / TAU), and less on a faster pole. The
// moves are too small for a ratio of their own, since VMID and VREF wander by up to 7e-5 with the
// ring running. A last move over 1e-4 of the value and half as large again as the one before
// fails, except for the pump's bias, which gates nothing.
double settled_distance(const std::string &name, double first, double middle, double last, double ratio) {
    double early = std::fabs((middle - first) / last), late = std::fabs((last - middle) / last);
    if (late > 1e-4 && late > 1.5 * early && name != "icp")
        throw std::runtime_error("the run has not settled: " + name + " moves by " + std::to_string(100 * early) +
                                 " % and then by " + std::to_string(100 * late) + " %");
    return late * ratio / (1 - ratio);
}

int settled_values(const measure::Table &table, const std::vector<std::string> &names, double vdd, double average,
                   double window, double slowest, double bound, double steps) {
    const std::vector<double> &time = table.time;
    double stop = time.back();
    if (!(stop - 2 * window - average >= time.front()))
        throw std::runtime_error("the run is shorter than two windows and one average");

    std::vector<std::string> lines;
    std::string moving;
    auto add = [&](const std::string &level, const std::string &name, const double (&value)[3], double unit) {
        double distance = settled_distance(level, value[0], value[1], value[2], std::exp(-window / slowest));
        char line[160];
        std::snprintf(line, sizeof line, "%s = %.9g\n", name.c_str(), value[2] * unit);
        lines.push_back(line);
        std::snprintf(line, sizeof line, "settled_%s_error_pct = %.6f\n", level.c_str(), 100 * distance);
        lines.push_back(line);
        if (!(distance <= bound) && level != "icp" && moving.empty())
            moving = level + " may be " + std::to_string(100 * distance) + " % from its settled value";
    };

    for (const std::string &level : levels) {
        const std::vector<double> &value = table.columns[cli::find_column(names, level)];
        double points[3];
        for (int k = 0; k < 3; ++k) {
            double end = stop - (2 - k) * window;
            points[k] = measure::time_mean(time, value, end - average, end);
        }
        if (points[2] == 0)
            throw std::runtime_error(level + " ends at 0");
        add(level, reference_name(level), points, 1);
    }

    std::vector<double> edges = clock_edges(table, names, vdd, time.front());
    double points[3];
    for (int k = 0; k < 3; ++k) {
        double end = stop - (2 - k) * window;
        points[k] = mean_frequency(edges, end - average, end);
    }
    add("freq", "settled_freq_mhz", points, 1e-6);
    check_steps(time, stop - 2 * window - average, stop, points[2], steps);

    if (!moving.empty())
        throw std::runtime_error("the run has not settled: " + moving);
    for (const std::string &line : lines)
        std::fputs(line.c_str(), stdout);
    return 0;
}

int settling(const measure::Table &table, const std::vector<std::string> &names, double vdd, double from,
             const std::map<std::string, double> &reference, double tolerance, double average, double hold,
             double periods, double steps, const std::string &trace_path) {
    const std::vector<double> &time = table.time;
    double stop = time.back();
    if (!(stop > from + hold))
        throw std::runtime_error("the run ends before T plus the hold time");

    // Each band is narrowed by its settled value's distance from the limit, so that a value within
    // it is within TOLERANCE of the limit.
    auto narrowed = [&](const std::string &quantity) {
        double band = tolerance - reference.at("settled_" + quantity + "_error_pct") / 100;
        if (!(band > 0))
            throw std::runtime_error("the settled " + quantity + " is farther from its limit than the tolerance");
        return band;
    };

    // supplies and biases
    std::map<std::string, double> settle, own_end;
    std::string late;
    for (const std::string &level : levels) {
        Grid grid = averaged(time, table.columns[cli::find_column(names, level)], from, average);
        double settled = reference.at(reference_name(level));
        settle[level] = settle_time(grid.time, grid.mean, settled, narrowed(level), from);
        own_end[level] = settle_time(grid.time, grid.mean, grid.mean.back(), tolerance, from);
        // the pump's bias is traced for the model but gates nothing here
        if (level != "icp" && settle[level] > stop - hold && late.empty())
            late = level + " is outside its band within the hold time of the end, " +
                   std::to_string(100 * (grid.mean.back() / settled - 1)) + " % from its settled value there";
    }

    // ring frequency over whole windows of rising edges
    std::vector<double> edges = clock_edges(table, names, vdd, from);
    std::size_t span = static_cast<std::size_t>(periods);
    if (edges.size() < 4 * span + 1)
        throw std::runtime_error("the ring gives " + std::to_string(edges.size()) + " edges, fewer than 4 windows");
    std::vector<double> window_time, frequency;
    for (std::size_t i = span; i < edges.size(); ++i) {
        window_time.push_back(edges[i]);
        frequency.push_back(periods / (edges[i] - edges[i - span]));
    }
    double settled_frequency = reference.at("settled_freq_mhz") * 1e6;
    settle["freq"] = settle_time(window_time, frequency, settled_frequency, narrowed("freq"), window_time.front());
    own_end["freq"] = settle_time(window_time, frequency, frequency.back(), tolerance, window_time.front());
    if (settle["freq"] > stop - hold && late.empty())
        late = "the ring's frequency is outside its band within the hold time of the end, " +
               std::to_string(100 * (frequency.back() / settled_frequency - 1)) + " % from its settled value there";
    if (!late.empty())
        throw std::runtime_error(late);
    check_steps(time, edges.front(), edges.back(), frequency.back(), steps);

    // worst of all but the pump's bias
    std::vector<std::string> judged = {"vref", "vmid", "vreg", "ibf", "tailg", "freq"};
    double worst = from, own_end_worst = from;
    for (const std::string &name : judged) {
        worst = std::max(worst, settle[name]);
        own_end_worst = std::max(own_end_worst, own_end[name]);
    }
    std::vector<std::string> printed = levels;
    printed.push_back("freq");
    for (const std::string &name : printed)
        std::printf("settle_%s_us = %.4f\n", name.c_str(), (settle[name] - from) * 1e6);
    std::printf("settle_us = %.4f\n", (worst - from) * 1e6);
    for (const std::string &name : printed)
        std::printf("own_end_settle_%s_us = %.4f\n", name.c_str(), (own_end[name] - from) * 1e6);
    std::printf("own_end_settle_us = %.4f\n", (own_end_worst - from) * 1e6);
    std::printf("ring_freq_mhz = %.3f\n", frequency.back() * 1e-6);

    if (!trace_path.empty()) {
        std::ofstream trace(trace_path);
        if (!trace)
            throw std::runtime_error("cannot write " + trace_path);
        const std::vector<double> &icp = table.columns[cli::find_column(names, "icp")];
        double icp_settled = reference.at(reference_name("icp"));
        trace << "# start-up from EN: time_us ring_freq_rel icp_rel\n";
        long samples = static_cast<long>(std::floor((stop - from) / 50e-9 + 1e-9));
        double ring_last = 0, icp_last = 0;
        for (long k = 0; k <= samples; ++k) {
            double at = from + k * 50e-9;
            double ring = at < window_time.front() ? 0 : measure::interpolate(window_time, frequency, at) / settled_frequency;
            double bias = measure::time_mean(time, icp, std::max(time.front(), at - average), std::max(time.front() + average, at)) / icp_settled;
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

int run(int argc, char **argv) {
    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    std::string columns = "vref,vmid,vreg,ibf,tailg,icp,ckint";
    std::string trace_path, reference_path;
    double from = NAN;
    double vdd = NAN;
    double tolerance = 0.002;
    double periods = 16;
    double steps = 40;
    double hold = 0.4e-6;
    double average = 50e-9;
    double window = NAN;
    double bound = 1e-3;
    double slowest = NAN;
    for (const auto &[argument, value] : arguments.options) {
        if (argument == "--columns")
            columns = value;
        else if (argument == "--trace")
            trace_path = value;
        else if (argument == "--reference")
            reference_path = value;
        else if (argument == "--settled")
            window = cli::parse_number(argument, value);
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
        else if (argument == "--slowest")
            slowest = cli::parse_number(argument, value);
        else if (argument == "--bound")
            bound = cli::parse_number(argument, value);
        else
            throw std::runtime_error("unknown option " + argument);
    }
    if (arguments.path.empty() || !(vdd > 0))
        throw std::runtime_error("needs WAVE and --vdd\n" + std::string(usage));
    if (!(tolerance > 0) || !(periods >= 1) || periods != std::floor(periods) || !(steps > 0) || !(hold >= 0) ||
        !(average > 0) || !(window > 0 || std::isnan(window)) || !(bound > 0) || !(slowest > 0 || std::isnan(slowest)))
        throw std::runtime_error("bad --tolerance, --periods, --steps, --hold, --average, --settled, --slowest or --bound");

    measure::Table table = measure::read_wrdata(arguments.path);
    std::vector<std::string> names = cli::split_names(columns);
    if (names.size() != table.columns.size())
        throw std::runtime_error(arguments.path + " holds " + std::to_string(table.columns.size()) +
                                 " vectors, --columns names " + std::to_string(names.size()));

    if (!std::isnan(window)) {
        if (!reference_path.empty() || !trace_path.empty() || !std::isnan(from))
            throw std::runtime_error("--settled takes no --reference, --trace or --from");
        if (std::isnan(slowest))
            throw std::runtime_error("--settled needs --slowest");
        return settled_values(table, names, vdd, average, window, slowest, bound, steps);
    }
    if (!(from >= 0) || reference_path.empty())
        throw std::runtime_error("needs --from and --reference, or --settled\n" + std::string(usage));
    return settling(table, names, vdd, from, read_reference(reference_path), tolerance, average, hold, periods, steps,
                    trace_path);
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
