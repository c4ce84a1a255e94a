#include "cli.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: vcoperiods WAVE --schedule FILE --vdd V [--columns ckint,iring] [--steps 50]\n"
    "WAVE is ngspice wrdata of the oscillator's divider clock (ckint) and the regulator's output\n"
    "current into the ring (iring), one time value pair each, in the order of --columns.\n"
    "FILE holds one line a point, 'band vctrl_v from_s to_s', the window in which the point has\n"
    "settled. For each point the rising edges of ckint at VDD/2 inside the window give the\n"
    "frequency over whole periods, first edge to last, and iring is averaged over the same\n"
    "periods. Prints 'band vctrl_v freq_mhz ring_current_ma', one line a point.\n"
    "Fails when a window holds fewer than 4 whole periods, or when a time step inside a window\n"
    "is longer than 1/STEPS of its period.\n";

struct Point {
    int band;
    double vctrl;
    double from;
    double to;
};

std::vector<Point> read_schedule(const std::string &path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    std::vector<Point> points;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        Point point{};
        std::string rest;
        if (!(fields >> point.band >> point.vctrl >> point.from >> point.to) || (fields >> rest))
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": expected 'band vctrl_v from_s to_s'");
        if (point.band < 0 || point.band > 15 || !(point.to > point.from))
            throw std::runtime_error(path + ":" + std::to_string(line_number) + ": bad band or window");
        points.push_back(point);
    }
    if (points.empty())
        throw std::runtime_error(path + ": no points");
    return points;
}

std::vector<std::string> split_names(const std::string &text) {
    std::vector<std::string> names;
    std::stringstream stream(text);
    std::string name;
    while (std::getline(stream, name, ','))
        names.push_back(name);
    return names;
}

std::size_t find_column(const std::vector<std::string> &names, const std::string &role) {
    auto found = std::find(names.begin(), names.end(), role);
    if (found == names.end())
        throw std::runtime_error("--columns names no " + role + " vector");
    if (std::count(names.begin(), names.end(), role) > 1)
        throw std::runtime_error("--columns names " + role + " twice");
    return found - names.begin();
}

int run(int argc, char **argv) {
    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    std::string schedule_path;
    std::string columns = "ckint,iring";
    double vdd = NAN;
    double steps = 50;
    for (const auto &[argument, value] : arguments.options) {
        if (argument == "--schedule")
            schedule_path = value;
        else if (argument == "--vdd")
            vdd = cli::parse_number(argument, value);
        else if (argument == "--columns")
            columns = value;
        else if (argument == "--steps")
            steps = cli::parse_number(argument, value);
        else
            throw std::runtime_error("unknown option " + argument);
    }
    if (arguments.path.empty() || schedule_path.empty() || !(vdd > 0))
        throw std::runtime_error("needs WAVE, --schedule and --vdd\n" + std::string(usage));

    measure::Table table = measure::read_wrdata(arguments.path);
    std::vector<std::string> names = split_names(columns);
    if (names.size() != table.columns.size())
        throw std::runtime_error(arguments.path + " holds " + std::to_string(table.columns.size()) +
                                 " vectors, --columns names " + std::to_string(names.size()));
    const std::vector<double> &time = table.time;
    const std::vector<double> &clock = table.columns[find_column(names, "ckint")];
    const std::vector<double> &current = table.columns[find_column(names, "iring")];
    std::vector<double> edges = measure::rising_edges(time, clock, 0.5 * vdd, 0.1 * vdd);

    for (const Point &point : read_schedule(schedule_path)) {
        if (point.to > time.back())
            throw std::runtime_error("window of band " + std::to_string(point.band) + " at " +
                                     std::to_string(point.vctrl) + " V ends after the run");
        auto first = std::lower_bound(edges.begin(), edges.end(), point.from);
        auto last = std::upper_bound(edges.begin(), edges.end(), point.to);
        long periods = static_cast<long>(last - first) - 1;
        if (periods < 4)
            throw std::runtime_error("band " + std::to_string(point.band) + " at " + std::to_string(point.vctrl) +
                                     " V: " + std::to_string(std::max(periods, 0L)) + " whole periods in its window");
        double start = *first;
        double stop = *(last - 1);
        double period = (stop - start) / periods;

        // the simulator's own steps inside the periods
        auto step_begin = std::lower_bound(time.begin(), time.end(), start);
        auto step_end = std::upper_bound(time.begin(), time.end(), stop);
        double longest = 0;
        for (auto step = step_begin; step != step_end && step + 1 != time.end(); ++step)
            longest = std::max(longest, *(step + 1) - *step);
        if (longest > period / steps * 1.001)
            throw std::runtime_error("band " + std::to_string(point.band) + " at " + std::to_string(point.vctrl) +
                                     " V: a time step of " + std::to_string(longest * 1e12) + " ps, over 1/" +
                                     std::to_string(static_cast<int>(steps)) + " of the period");

        double ring_current = measure::time_mean(time, current, start, stop);
        std::printf("%d %.4f %.4f %.5f\n", point.band, point.vctrl, 1e-6 / period, ring_current * 1e3);
    }
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
