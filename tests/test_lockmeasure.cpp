#include "check.hpp"
#include "lockmeasure.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#ifndef LOOPMEASURE
#define LOOPMEASURE "build/bin/loopmeasure"
#endif

namespace fs = std::filesystem;
using measure::LockFigures;
using measure::LockSettings;

namespace {

const double period = 20e-9;
const double fout = 819.2e6;

// trapezoid pulses, rising crossings of half swing at the listed times
struct PulseTrain {
    std::vector<double> rises;
    double width;
    double rise_time;
    double fall_time;
    double high = 1.8;

    double at(double time) const {
        auto next = std::upper_bound(rises.begin(), rises.end(), time + 0.5 * rise_time);
        if (next == rises.begin())
            return 0.0;
        double x = time - *(next - 1);
        if (x < 0.5 * rise_time)
            return high * (0.5 + x / rise_time);
        if (x < width - 0.5 * fall_time)
            return high;
        if (x < width + 0.5 * fall_time)
            return high * (0.5 - (x - width) / fall_time);
        return 0.0;
    }
};

struct Run {
    std::vector<double> time;
    std::vector<double> ref;
    std::vector<double> divr;
    std::vector<double> current;
};

// supply draws 1 mA while ref is high and 3 mA while low, mean 2.2 mA
const double expected_power_mw = (3e-3 - 2e-3 * 8.0 / 20.0) * 1.8 * 1e3;

// Ref and divr differ in duty and edges, so a falling edge cannot pass for a rising one.
// The grid is finer while ref is high, which makes an unweighted mean of the current wrong.
Run make_run(int cycles, double delay, double offset_ppm, unsigned seed) {
    PulseTrain ref{{}, 8e-9, 150e-12, 250e-12};
    PulseTrain divr{{}, 5e-9, 120e-12, 200e-12};
    for (int k = 0; k < cycles; ++k) {
        ref.rises.push_back(10e-9 + k * period);
        divr.rises.push_back(10e-9 + delay + k * period / (1.0 + offset_ppm * 1e-6));
    }
    const double stop = 10e-9 + (cycles - 1) * period + 12e-9;

    // breakpoints at the corners of ref, as the simulator places them
    std::vector<double> corners;
    for (double rise : ref.rises)
        for (double corner : {rise - 0.5 * ref.rise_time, rise + 0.5 * ref.rise_time,
                              rise + ref.width - 0.5 * ref.fall_time, rise + ref.width + 0.5 * ref.fall_time})
            corners.push_back(corner);

    std::mt19937 random(seed);
    Run run;
    double time = 0.0;
    while (time < stop) {
        run.time.push_back(time);
        run.ref.push_back(ref.at(time));
        run.divr.push_back(divr.at(time));
        run.current.push_back(-3e-3 + 2e-3 * ref.at(time) / 1.8);
        double unit = random() / 4294967296.0;
        double next = time + (ref.at(time) > 0.9 ? 5e-12 + 10e-12 * unit : 20e-12 + 20e-12 * unit);
        auto corner = std::upper_bound(corners.begin(), corners.end(), time);
        time = (corner != corners.end() && *corner < next) ? *corner : next;
    }
    return run;
}

LockFigures lock(const Run &run, int cycles = 100) {
    LockSettings settings;
    settings.cycles = cycles;
    return measure::measure_lock(run.time, run.ref, run.divr, run.current, settings);
}

bool throws(const std::function<void()> &action, const std::string &message) {
    try {
        action();
    } catch (const std::runtime_error &error) {
        if (std::string(error.what()).find(message) != std::string::npos)
            return true;
        std::printf("  wrong error: %s\n", error.what());
        return false;
    }
    return false;
}

std::vector<double> shifted(const std::vector<double> &edges, const std::vector<double> &errors_ui) {
    std::vector<double> result;
    for (std::size_t k = 0; k < edges.size(); ++k)
        result.push_back(edges[k] + errors_ui[k] / fout);
    return result;
}

// wrdata layout: a time and a value column for each vector
void write_wrdata(const fs::path &path, const Run &run, bool header) {
    std::FILE *file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
    if (header)
        std::fprintf(file, " time            v(ref)          time            v(divr)         time            i(vdd)\n");
    for (std::size_t i = 0; i < run.time.size(); ++i) {
        for (double value : {run.ref[i], run.divr[i], run.current[i]})
            std::fprintf(file, "% .8e % .8e ", run.time[i], value);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

void write_text(const fs::path &path, const std::string &text) {
    std::ofstream(path) << text;
}

std::string read_text(const fs::path &path) {
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

struct ToolResult {
    std::string status;
    std::string out;
    std::string err;
};

ToolResult run_tool(const std::string &tool, const fs::path &folder, const std::string &arguments) {
    fs::path out = folder / "tool.out", err = folder / "tool.err", status = folder / "tool.status";
    std::string command = "'" + tool + "' " + arguments + " >'" + out.string() + "' 2>'" + err.string() +
                          "'; echo $? >'" + status.string() + "'";
    std::system(command.c_str());
    ToolResult result{read_text(status), read_text(out), read_text(err)};
    if (!result.status.empty() && result.status.back() == '\n')
        result.status.pop_back();
    return result;
}

void expect_tool_failure(const std::string &tool, const fs::path &folder, const std::string &arguments,
                         const std::string &what) {
    ToolResult result = run_tool(tool, folder, arguments);
    check::expect(result.status == "1", what + ": tool exits 1");
    check::expect(result.out.empty(), what + ": tool prints no figures");
    check::expect(result.err.rfind("error:", 0) == 0, what + ": tool message starts with error:");
}

double figure(const std::string &out, const std::string &name) {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return std::strtod(line.c_str() + name.size() + 3, nullptr);
    return -1e300;
}

// rising edges on a non-uniform grid
void test_edges() {
    Run run = make_run(20, 0.3e-9, 0.0, 1);
    std::vector<double> edges = measure::rising_edges(run.time, run.ref, 0.9, 0.1);
    check::expect(edges.size() == 20, "ref edge count");
    double worst = 0.0;
    for (std::size_t k = 0; k < edges.size() && k < 20; ++k)
        worst = std::max(worst, std::fabs(edges[k] - (10e-9 + k * period)));
    check::near(worst, 0.0, 1e-15, "ref edge times");
}

// hysteresis against ringing
void test_hysteresis() {
    std::vector<double> time{0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11};
    std::vector<double> value{0, 0.5, 1.3, 2.0, 0.85, 1.9, 0.0, 0.95, 0.6, 0.0, 1.8, 1.8};
    std::vector<double> edges = measure::rising_edges(time, value, 0.9, 0.1);
    check::expect(edges.size() == 2, "ringing counted once");
    if (edges.size() == 2) {
        check::near(edges[0], 1.5, 1e-12, "first edge interpolated");
        check::near(edges[1], 9.5, 1e-12, "runt pulse skipped");
    }
}

// known delay, lagging and leading
void test_delay() {
    LockFigures lag = lock(make_run(120, 0.3e-9, 0.0, 2));
    check::near(lag.phase.phase_error_ui, 0.24576, 1e-9, "lag phase error");
    check::near(lag.phase.phase_mean_ui, 0.24576, 1e-9, "lag phase mean");
    check::near(lag.phase.freq_error_ppm, 0.0, 1e-3, "lag frequency error");
    check::expect(lag.phase.ref_edges == 100, "ref edges in window");
    check::expect(lag.phase.divr_edges == 100, "divr edges in window");
    check::near(lag.power_mw, expected_power_mw, 1e-4, "time-weighted power");

    LockFigures lead = lock(make_run(120, -0.3e-9, 0.0, 3));
    check::near(lead.phase.phase_error_ui, 0.24576, 1e-9, "lead phase error");
    check::near(lead.phase.phase_mean_ui, -0.24576, 1e-9, "lead phase mean");
}

// known frequency offset, both signs
void test_offset() {
    LockFigures fast = lock(make_run(120, 0.3e-9, 50.0, 4));
    check::near(fast.phase.freq_error_ppm, 50.0, 1.0, "fast divr frequency error");
    LockFigures slow = lock(make_run(120, 0.3e-9, -50.0, 5));
    check::near(slow.phase.freq_error_ppm, -50.0, 1.0, "slow divr frequency error");
}

// power sign convention
void test_power_sign() {
    Run run = make_run(120, 0.3e-9, 0.0, 6);
    LockSettings settings;
    settings.current_sign = 1.0;
    LockFigures figures = measure::measure_lock(run.time, run.ref, run.divr, run.current, settings);
    check::near(figures.power_mw, -expected_power_mw, 1e-4, "current sign argument");
}

// worst error, larger first and larger last, the edge before the window left out
void test_worst() {
    std::vector<double> ref;
    for (int k = 0; k < 8; ++k)
        ref.push_back(k * period);
    auto phase = [&](const std::vector<double> &errors_ui) {
        return measure::measure_phase(ref, shifted(ref, errors_ui), -10e-9, 155e-9, fout, 4);
    };

    auto first = phase({0, 0, 0, 0.9, 0.5, 0.2, -0.1, 0.3});
    check::near(first.phase_error_ui, 0.5, 1e-9, "worst error first");
    check::near(first.phase_mean_ui, 0.225, 1e-9, "mean with worst first");

    auto last = phase({0, 0, 0, 0.9, 0.3, -0.1, 0.2, -0.5});
    check::near(last.phase_error_ui, 0.5, 1e-9, "worst error last, negative");
    check::near(last.phase_mean_ui, -0.025, 1e-9, "mean with worst last");

    auto magnitude = phase({0, 0, 0, 0, -0.45, 0.2, 0.1, 0.4});
    check::near(magnitude.phase_error_ui, 0.45, 1e-9, "worst by magnitude");
}

// nearest divr edge, the closer one before and the closer one after
void test_nearest() {
    std::vector<double> ref;
    for (int k = 0; k < 8; ++k)
        ref.push_back(k * period);

    std::vector<double> before = shifted(ref, std::vector<double>(8, 0.3));
    before.push_back(ref[6] - 0.2 / fout);
    std::sort(before.begin(), before.end());
    auto early = measure::measure_phase(ref, before, -10e-9, 155e-9, fout, 4);
    check::near(early.phase_mean_ui, (0.3 * 3 - 0.2) / 4, 1e-9, "nearest edge before");
    check::expect(early.divr_edges == 5, "extra divr edge counted");

    std::vector<double> after = shifted(ref, std::vector<double>(8, -0.3));
    after.push_back(ref[6] + 0.2 / fout);
    std::sort(after.begin(), after.end());
    auto late = measure::measure_phase(ref, after, -10e-9, 155e-9, fout, 4);
    check::near(late.phase_mean_ui, (-0.3 * 3 + 0.2) / 4, 1e-9, "nearest edge after");
}

// too few edges
void test_too_few() {
    Run run = make_run(50, 0.3e-9, 0.0, 7);
    check::expect(throws([&] { lock(run); }, "too few edges"), "short run fails");
    Run dead = run;
    std::fill(dead.divr.begin(), dead.divr.end(), 0.0);
    check::expect(throws([&] { lock(dead, 20); }, "too few edges"), "dead divider fails");
}

// A step from 1.0 to 0.5 V at 50 ns in a window from 20 to 80 ns, sampled ten times as densely
// before the step, so that a mean over samples instead of time reads about 0.95 V.
void test_settled() {
    std::vector<double> time, step;
    for (double t = 0.0; t < 50e-9 - 1e-15; t += 0.1e-9)
        time.push_back(t);
    for (double t = 50e-9; t <= 100e-9 + 1e-15; t += 1e-9)
        time.push_back(t);
    for (double t : time)
        step.push_back(t < 50e-9 ? 1.0 : 0.5);
    measure::SettledFigures settled = measure::measure_settled(time, step, 20e-9, 80e-9, 2e-9);
    check::near(settled.mean, 0.75, 1e-3, "step: time-weighted mean");
    check::near(settled.span, 0.5, 1e-9, "step: peak-to-peak");

    // ramps up and down, the window's ends between samples
    std::vector<double> rising, falling;
    for (double t : time) {
        rising.push_back(0.6 + 4e6 * t);
        falling.push_back(1.1 - 4e6 * t);
    }
    measure::SettledFigures up = measure::measure_settled(time, rising, 20.05e-9, 80.5e-9, 2e-9);
    check::near(up.mean, 0.6 + 4e6 * 50.275e-9, 1e-9, "rising ramp: mean at the window's middle");
    check::near(up.span, 4e6 * 60.45e-9, 1e-9, "rising ramp: span");
    measure::SettledFigures down = measure::measure_settled(time, falling, 20.05e-9, 80.5e-9, 2e-9);
    check::near(down.mean, 1.1 - 4e6 * 50.275e-9, 1e-9, "falling ramp: mean at the window's middle");
    check::near(down.span, 4e6 * 60.45e-9, 1e-9, "falling ramp: span");

    // samples missing inside the window, and a window outside the run
    std::vector<double> sparse_time, sparse_value;
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] < 60e-9 || time[i] > 64.5e-9) {
            sparse_time.push_back(time[i]);
            sparse_value.push_back(step[i]);
        }
    check::expect(throws([&] { measure::measure_settled(sparse_time, sparse_value, 20e-9, 80e-9, 2e-9); },
                         "missing samples"),
                  "gap in the window fails");
    check::expect(throws([&] { measure::measure_settled(sparse_time, sparse_value, 20e-9, 62e-9, 2e-9); },
                         "missing samples"),
                  "gap at the window's end fails");
    check::expect(throws([&] { measure::measure_settled(sparse_time, sparse_value, 62e-9, 90e-9, 2e-9); },
                         "missing samples"),
                  "gap at the window's start fails");
    check::near(measure::measure_settled(sparse_time, sparse_value, 20e-9, 59e-9, 2e-9).span, 0.5, 1e-9,
                "window that stops before the gap");
    check::expect(throws([&] { measure::measure_settled(time, step, 20e-9, 120e-9, 2e-9); }, "outside the run"),
                  "window past the run fails");
    std::vector<double> short_column(step.begin(), step.end() - 1);
    check::expect(throws([&] { measure::measure_settled(time, short_column, 20e-9, 80e-9, 2e-9); }, "time grid"),
                  "column shorter than the grid fails");
}

// fault files, each with the message it must raise
struct Fault {
    std::string name;
    std::string text;
    std::string message;
};

const std::string rows =
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 -1.00000000e-03 \n"
    " 1.00000000e-12  1.80000000e-02  1.00000000e-12  0.00000000e+00  1.00000000e-12 -1.00000000e-03 \n";

const std::vector<Fault> faults{
    {"empty", "", "empty"},
    {"garbled",
     rows + " 2.00000000e-12  3.6000O000e-02  2.00000000e-12  0.00000000e+00  2.00000000e-12 -1.00000000e-03 \n",
     "not a number"},
    {"short", rows + " 2.00000000e-12  3.60000000e-02  2.00000000e-12  0.00000000e+00  2.00000000e-12 \n",
     "columns"},
    {"reversed",
     rows + " 0.50000000e-12  3.60000000e-02  0.50000000e-12  0.00000000e+00  0.50000000e-12 -1.00000000e-03 \n",
     "backwards"},
};

// inputs generated into a temporary folder, removed on the way out
struct Cases {
    fs::path folder = fs::temp_directory_path() / ("test_lockmeasure-" + std::to_string(std::random_device{}()));
    Run run = make_run(25, 0.3e-9, 0.0, 8);

    Cases() {
        fs::create_directories(folder);
        write_wrdata(folder / "plain.txt", run, false);
        write_wrdata(folder / "header.txt", run, true);
        for (const Fault &fault : faults)
            write_text(folder / (fault.name + ".txt"), fault.text);
        write_text(folder / "few.txt", rows);
    }
    ~Cases() { fs::remove_all(folder); }

    std::string path(const std::string &name) const { return (folder / (name + ".txt")).string(); }
    std::string quoted(const std::string &name) const { return "'" + path(name) + "'"; }
};

void test_reader(const Cases &cases) {
    LockFigures memory = lock(cases.run, 20);
    for (std::string layout : {"plain", "header"}) {
        measure::Table table = measure::read_wrdata(cases.path(layout));
        check::expect(table.columns.size() == 3 && table.time.size() == cases.run.time.size(), layout + " shape");
        LockSettings settings;
        settings.cycles = 20;
        LockFigures figures =
            measure::measure_lock(table.time, table.columns[0], table.columns[1], table.columns[2], settings);
        check::near(figures.phase.phase_error_ui, memory.phase.phase_error_ui, 1e-4, layout + " phase error");
        check::near(figures.power_mw, memory.power_mw, 1e-4, layout + " power");
    }

    check::expect(throws([&] { measure::read_wrdata(cases.path("missing")); }, "cannot open"), "missing file throws");
    for (const Fault &fault : faults)
        check::expect(throws([&] { measure::read_wrdata(cases.path(fault.name)); }, fault.message),
                      fault.name + " file throws");
}

void test_tool(const std::string &tool, const Cases &cases) {
    check::expect(fs::exists(tool), "tool exists at " + tool);
    ToolResult good = run_tool(tool, cases.folder, "--cycles 20 " + cases.quoted("plain"));
    check::expect(good.status == "0", "tool passes a good file");
    check::expect(good.err.empty(), "tool quiet on stderr");
    std::string names;
    std::istringstream lines(good.out);
    for (std::string line; std::getline(lines, line);)
        names += line.substr(0, line.find(" = ")) + " ";
    check::expect(names == "phase_error_ui phase_mean_ui freq_error_ppm power_mw ref_edges divr_edges ",
                  "tool figure lines");
    check::near(figure(good.out, "phase_error_ui"), 0.24576, 1e-4, "tool phase error");
    check::near(figure(good.out, "power_mw"), expected_power_mw, 1e-3, "tool power");
    check::near(figure(good.out, "ref_edges"), 20, 0, "tool ref edges");

    expect_tool_failure(tool, cases.folder, cases.quoted("missing"), "missing file");
    for (const Fault &fault : faults)
        expect_tool_failure(tool, cases.folder, cases.quoted(fault.name), fault.name + " file");
    expect_tool_failure(tool, cases.folder, cases.quoted("few"), "too few edges");
    expect_tool_failure(tool, cases.folder, "--cycles 100 " + cases.quoted("plain"), "too few cycles");
    expect_tool_failure(tool, cases.folder, "--columns ref,divr " + cases.quoted("plain"), "column names");

    // a third vector other than the supply current: same phase, no power line
    ToolResult unpowered = run_tool(tool, cases.folder, "--cycles 20 --columns ref,divr,vcp " + cases.quoted("plain"));
    check::expect(unpowered.status == "0", "tool passes a file without a supply column");
    check::expect(unpowered.out.find("power_mw") == std::string::npos, "no power without a supply column");
    check::near(figure(unpowered.out, "phase_error_ui"), 0.24576, 1e-4, "phase error without a supply column");
    expect_tool_failure(tool, cases.folder, "--fout fast " + cases.quoted("plain"), "bad option value");
}

// an exception escaping a test is a failure, not an abort
void guarded(const std::string &name, const std::function<void()> &test) {
    try {
        test();
    } catch (const std::exception &error) {
        check::expect(false, name + ": " + error.what());
    }
}

}  // namespace

int main(int argc, char **argv) {
    const std::string tool = argc > 1 ? argv[1] : LOOPMEASURE;

    guarded("edges", test_edges);
    guarded("hysteresis", test_hysteresis);
    guarded("delay", test_delay);
    guarded("offset", test_offset);
    guarded("power sign", test_power_sign);
    guarded("worst", test_worst);
    guarded("nearest", test_nearest);
    guarded("too few", test_too_few);
    guarded("settled", test_settled);
    guarded("files", [&] {
        Cases cases;
        test_reader(cases);
        test_tool(tool, cases);
    });
    return check::summary("test_lockmeasure");
}
