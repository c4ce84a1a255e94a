#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#ifndef VCOPERIODS
#define VCOPERIODS "build/bin/vcoperiods"
#endif

namespace fs = std::filesystem;

namespace {

// clock of 700 MHz up to 60 ns and 900 MHz after, 30 % duty with 40 ps edges; the ring draws
// 0.3 mA while the clock is high and 0.5 mA while low before 60 ns, 0.8 mA after
struct Clock {
    double change = 60e-9;
    double slow = 1 / 700e6;
    double fast = 1 / 900e6;
    double edge = 40e-12;

    // phase in cycles, continuous across the change
    double cycles(double time) const {
        if (time < change)
            return time / slow;
        return change / slow + (time - change) / fast;
    }

    double voltage(double time) const {
        double period = time < change ? slow : fast;
        double x = (cycles(time) - std::floor(cycles(time))) * period;
        double high = 0.3 * period;
        if (x < edge)
            return 1.8 * x / edge;
        if (x < high)
            return 1.8;
        if (x < high + edge)
            return 1.8 * (1 - (x - high) / edge);
        return 0;
    }

    double current(double time) const {
        if (time >= change)
            return 0.8e-3;
        return voltage(time) > 0.9 ? 0.3e-3 : 0.5e-3;
    }
};

// uneven grid, finer on the edges as the simulator places it
void write_wave(const fs::path &path, double step, double stop) {
    Clock clock;
    std::ofstream out(path);
    out.precision(12);
    for (double time = 0; time <= stop;) {
        out << time << ' ' << clock.voltage(time) << ' ' << time << ' ' << clock.current(time) << '\n';
        double period = time < clock.change ? clock.slow : clock.fast;
        double x = (clock.cycles(time) - std::floor(clock.cycles(time))) * period;
        bool on_edge = x < clock.edge * 1.5 || std::fabs(x - 0.3 * period) < clock.edge * 1.5;
        time += on_edge ? step / 4 : step;
    }
}

std::string run_tool(const std::string &arguments, int &status) {
    return check::run_tool(VCOPERIODS, arguments, status);
}

std::vector<std::vector<double>> rows(const std::string &output) {
    std::vector<std::vector<double>> result;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        std::istringstream fields(line);
        std::vector<double> row;
        for (double value; fields >> value;)
            row.push_back(value);
        result.push_back(row);
    }
    return result;
}

}  // namespace

int main() {
    fs::path folder = fs::temp_directory_path() / ("test_vco_periods_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::string wave = (folder / "wave.txt").string();
    std::string schedule = (folder / "schedule.txt").string();
    write_wave(wave, 20e-12, 120e-9);
    int status = 0;

    // one window each side of the change
    std::ofstream(schedule) << "3 0.45 10e-9 55e-9\n3 0.55 65e-9 115e-9\n";
    auto result = rows(run_tool(wave + " --schedule " + schedule + " --vdd 1.8", status));
    check::expect(status == 0 && result.size() == 2, "two points");
    if (result.size() == 2 && result[0].size() == 4 && result[1].size() == 4) {
        check::near(result[0][0], 3, 0, "band read back");
        check::near(result[0][1], 0.45, 1e-9, "control voltage read back");
        check::near(result[0][2], 700, 0.01, "700 MHz before the change");
        check::near(result[1][2], 900, 0.01, "900 MHz after the change");
        // whole periods at 30 % high: 0.3 x 0.3 + 0.7 x 0.5 mA, edges shared out evenly
        check::near(result[0][3], 0.44, 0.002, "mean current over whole periods");
        check::near(result[1][3], 0.8, 1e-6, "current after the change");
    }

    // columns in the other order
    std::string swapped = (folder / "swapped.txt").string();
    {
        std::ifstream in(wave);
        std::ofstream out(swapped);
        out.precision(12);
        for (double t1, v, t2, i; in >> t1 >> v >> t2 >> i;)
            out << t2 << ' ' << i << ' ' << t1 << ' ' << v << '\n';
    }
    result = rows(run_tool(swapped + " --schedule " + schedule + " --vdd 1.8 --columns iring,ckint", status));
    check::expect(status == 0 && result.size() == 2 && result[1].size() == 4 && std::fabs(result[1][2] - 900) < 0.01,
                  "named columns in either order");

    // failures
    std::string short_window = (folder / "short.txt").string();
    std::ofstream(short_window) << "3 0.45 10e-9 14e-9\n";
    run_tool(wave + " --schedule " + short_window + " --vdd 1.8", status);
    check::expect(status != 0, "a window of under 4 periods fails");

    std::string late = (folder / "late.txt").string();
    std::ofstream(late) << "3 0.45 100e-9 130e-9\n";
    run_tool(wave + " --schedule " + late + " --vdd 1.8", status);
    check::expect(status != 0, "a window past the run fails");

    std::string coarse = (folder / "coarse.txt").string();
    write_wave(coarse, 40e-12, 120e-9);
    run_tool(coarse + " --schedule " + schedule + " --vdd 1.8", status);
    check::expect(status != 0, "steps over 1/50 of the period fail");

    std::string garbled = (folder / "garbled.txt").string();
    std::ofstream(garbled) << "0 0 0 0\n1e-12 0.1 1e-12\n";
    run_tool(garbled + " --schedule " + schedule + " --vdd 1.8", status);
    check::expect(status != 0, "a garbled wave fails");

    std::string bad_schedule = (folder / "bad_schedule.txt").string();
    std::ofstream(bad_schedule) << "3 0.45 10e-9\n";
    run_tool(wave + " --schedule " + bad_schedule + " --vdd 1.8", status);
    check::expect(status != 0, "a garbled schedule fails");

    run_tool((folder / "none.txt").string() + " --schedule " + schedule + " --vdd 1.8", status);
    check::expect(status != 0, "a missing wave fails");

    fs::remove_all(folder);
    return check::summary("test_vco_periods");
}
