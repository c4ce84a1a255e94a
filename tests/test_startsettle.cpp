#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#ifndef STARTSETTLE
#define STARTSETTLE "build/bin/startsettle"
#endif

namespace fs = std::filesystem;

namespace {

// EN at 0.1 us; vref rises with a 0.1 us time constant (within 0.2 % 0.621 us later), vreg
// steps to 1.4 V at 1.0 us, ibf carries 1 % of 800 MHz ripple, the ring runs at 800 MHz from
// 0.2 us and at 900 MHz from 1.5 us, with 60 ps edges
struct Start {
    double en = 0.1e-6;
    double change = 1.5e-6;
    double ring_on = 0.2e-6;

    double vref(double t) const { return t < en ? 0 : 1.2 * (1 - std::exp(-(t - en) / 0.1e-6)); }
    double vreg(double t) const { return t < 1.0e-6 ? 0 : 1.4; }
    double ibf(double t) const { return 0.65 * (1 + 0.01 * std::sin(2 * M_PI * 800e6 * t)); }

    double cycles(double t) const {
        if (t < ring_on)
            return 0;
        if (t < change)
            return (t - ring_on) * 800e6;
        return (change - ring_on) * 800e6 + (t - change) * 900e6;
    }

    double ckint(double t) const {
        if (t < ring_on)
            return 0;
        double period = t < change ? 1 / 800e6 : 1 / 900e6;
        double x = (cycles(t) - std::floor(cycles(t))) * period;
        double edge = 60e-12;
        if (x < edge)
            return 1.8 * x / edge;
        if (x < period / 2)
            return 1.8;
        if (x < period / 2 + edge)
            return 1.8 * (1 - (x - period / 2) / edge);
        return 0;
    }
};

void write_wave(const fs::path &path, double step, double stop, bool swapped) {
    Start start;
    std::ofstream out(path);
    out.precision(12);
    for (long k = 0; k * step <= stop; ++k) {
        double t = k * step;
        double values[] = {start.vref(t), 0.875, start.vreg(t), start.ibf(t), 25e-6, start.ckint(t)};
        if (swapped)
            std::swap(values[0], values[5]);
        for (double value : values)
            out << t << ' ' << value << ' ';
        out << '\n';
    }
}

std::map<std::string, double> figures(const std::string &output) {
    std::map<std::string, double> result;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        std::size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return result;
}

std::string run_tool(const std::string &arguments, int &status) {
    return check::run_tool(STARTSETTLE, arguments, status);
}

}  // namespace

int main() {
    fs::path folder = fs::temp_directory_path() / ("test_startsettle_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::string wave = (folder / "wave.txt").string();
    write_wave(wave, 25e-12, 2.2e-6, false);
    int status = 0;

    // known answers from EN, 50 ns averages behind each point
    auto result = figures(run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.5e-6", status));
    check::expect(status == 0 && result.size() == 8, "eight figures");
    check::near(result["settle_vref_us"], 0.621, 0.03, "vref within 0.2 % 6.2 time constants after EN");
    check::near(result["settle_vmid_us"], 0, 1e-9, "a level that never leaves its band settles at EN");
    check::near(result["settle_vreg_us"], 0.95, 0.011, "vreg settles once its average holds the step");
    check::near(result["settle_ibf_us"], 0, 1e-9, "ring ripple over the average is not a settling error");
    check::near(result["settle_freq_us"], 1.4 + 16 / 900e6 * 1e6, 0.002, "frequency settles a window after its change");
    check::near(result["settle_us"], result["settle_freq_us"], 1e-9, "worst of the five");
    check::near(result["ring_freq_mhz"], 900, 0.05, "final frequency");

    // a later start takes its time off every figure
    auto later = figures(run_tool(wave + " --from 0.2e-6 --vdd 1.8 --hold 0.5e-6", status));
    check::near(later["settle_vreg_us"], result["settle_vreg_us"] - 0.1, 1e-6, "times count from EN");

    // columns named in another order
    std::string swapped = (folder / "swapped.txt").string();
    write_wave(swapped, 25e-12, 2.2e-6, true);
    auto named = figures(run_tool(swapped + " --from 0.1e-6 --vdd 1.8 --hold 0.5e-6 --columns ckint,vmid,vreg,ibf,icp,vref",
                                  status));
    check::expect(status == 0 && std::fabs(named["settle_us"] - result["settle_us"]) < 1e-9 &&
                      std::fabs(named["settle_vref_us"] - result["settle_vref_us"]) < 1e-9,
                  "named columns in either order");

    // trace of the ring and the pump bias
    std::string trace = (folder / "trace.txt").string();
    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.5e-6 --trace " + trace, status);
    check::expect(status == 0, "trace written");
    {
        std::ifstream in(trace);
        std::string line;
        double previous = -1, first_ring = -1, last_ring = 0, last_icp = 0;
        bool increasing = true;
        int samples = 0;
        while (std::getline(in, line)) {
            if (line.empty() || line[0] == '#')
                continue;
            std::istringstream fields(line);
            double time, ring, icp;
            fields >> time >> ring >> icp;
            increasing = increasing && time > previous;
            if (samples == 0)
                first_ring = ring;
            previous = time;
            last_ring = ring;
            last_icp = icp;
            ++samples;
        }
        check::expect(samples > 30 && increasing, "trace times increase");
        check::near(first_ring, 0, 0, "no frequency before the ring runs");
        check::near(last_ring, 1, 1e-4, "trace ends settled in frequency");
        check::near(last_icp, 1, 1e-6, "trace ends settled in pump bias");
    }

    // failures
    std::string coarse = (folder / "coarse.txt").string();
    write_wave(coarse, 40e-12, 2.2e-6, false);
    run_tool(coarse + " --from 0.1e-6 --vdd 1.8 --hold 0.5e-6", status);
    check::expect(status != 0, "steps over 1/40 of the period fail");

    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 1.2e-6", status);
    check::expect(status != 0, "a frequency that settles within the hold time of the end fails");

    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.5e-6 --columns vref,vmid,vreg,ibf,icp", status);
    check::expect(status != 0, "a missing column fails");

    std::string garbled = (folder / "garbled.txt").string();
    {
        std::ifstream in(wave);
        std::ofstream out(garbled);
        std::string line;
        for (int i = 0; std::getline(in, line); ++i)
            out << (i == 1000 ? "0 x 0 1 0 1 0 1 0 1 0 1" : line) << '\n';
    }
    run_tool(garbled + " --from 0.1e-6 --vdd 1.8 --hold 0.5e-6", status);
    check::expect(status != 0, "a garbled line fails");

    run_tool(wave + " --vdd 1.8", status);
    check::expect(status != 0, "no EN time fails");

    fs::remove_all(folder);
    std::printf("%d passed, %d failed\n", check::passed, check::failed);
    return check::failed == 0 ? 0 : 1;
}
