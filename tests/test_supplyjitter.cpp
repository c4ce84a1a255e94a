#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <unistd.h>

#include "check.hpp"
#include "ripple.hpp"

namespace {

const double clock_hz = 819.2e6, ripple_hz = 5e6, vdd = 1.8;
std::string folder;

// a clock of 50 ps edges whose rising edges are moved by shift(t), from 0 to 720 ns
void write_clock(const std::string &name, const std::function<double(double)> &shift, double skip_at = -1.0) {
    std::ofstream file(folder + "/" + name);
    file.precision(17);
    const double period = 1.0 / clock_hz, edge = 50e-12;
    file << "0 0\n";
    for (int k = 1; k * period < 720e-9; ++k) {
        double rise = k * period + shift(k * period);
        double fall = rise + period / 2;
        if (skip_at > 0 && std::fabs(rise - skip_at) < period / 2) {
            file << rise - edge / 2 << " 0\n" << fall + edge / 2 << " 0\n";
            continue;
        }
        file << rise - edge / 2 << " 0\n"
             << rise + edge / 2 << " " << vdd << "\n"
             << fall - edge / 2 << " " << vdd << "\n"
             << fall + edge / 2 << " 0\n";
    }
}

void write_wave(const std::string &name, const std::function<double(double)> &value) {
    std::ofstream file(folder + "/" + name);
    file.precision(17);
    for (int k = 0; k <= 7200; ++k) {
        double t = k * 0.1e-9;
        file << t << " " << value(t) << "\n";
    }
}

std::string tool(const std::string &arguments, int &status) {
    return check::run_tool(SUPPLYJITTER, arguments, status);
}

std::string edges(const std::string &ripple, const std::string &quiet, const std::string &window, int &status) {
    return tool("edges --ripple " + folder + "/" + ripple + " --quiet " + folder + "/" + quiet +
                    " --threshold 0.9 " + window,
                status);
}

double sine(double t, double amplitude) { return amplitude * std::sin(2.0 * M_PI * ripple_hz * t + 0.7); }

}  // namespace

int main() {
    char pattern[] = "/tmp/test_supplyjitter_XXXXXX";
    if (!mkdtemp(pattern)) {
        std::printf("FAIL no temporary folder\n");
        return 1;
    }
    folder = pattern;
    const std::string window = "--from 300e-9 --cycles 2 --frequency 5e6";

    // a line and a tone fitted together over whole cycles
    {
        std::vector<double> time, value;
        for (int k = 0; k < 400; ++k) {
            double t = 300e-9 + k * 1e-9;
            time.push_back(t);
            value.push_back(2e-3 + 5e3 * t + 3e-6 * std::cos(2.0 * M_PI * ripple_hz * t) -
                            4e-6 * std::sin(2.0 * M_PI * ripple_hz * t));
        }
        measure::ToneFit fit = measure::fit_tone(time, value, ripple_hz);
        check::near(fit.amplitude, 5e-6, 1e-9, "tone amplitude beside a line");
        check::near(fit.slope, 5e3, 1e-3, "slope of the line");
        check::near(fit.residual_pp, 10e-6, 0.01e-6, "peak to peak with the line removed");
    }

    // quiet clock against clocks with a known sinusoidal time error and a trend
    write_clock("quiet.txt", [](double) { return 0.0; });
    write_clock("ripple10.txt", [](double t) { return 3e-12 + 40e-6 * t + sine(t, 10e-12); });
    write_clock("ripple20.txt", [](double t) { return -2e-12 - 30e-6 * t + sine(t, 20e-12); });
    write_clock("skipped.txt", [](double t) { return sine(t, 10e-12); }, 450e-9);
    int status = 0;
    std::string output = edges("ripple10.txt", "quiet.txt", window, status);
    check::expect(status == 0, "edges of a 10 ps error run");
    check::near(check::figure(output, "tone_pp_ps"), 20.0, 0.05, "10 ps amplitude is 20 ps of tone peak to peak");
    check::near(check::figure(output, "pp_ps"), 20.0, 0.1, "10 ps amplitude is 20 ps peak to peak with the trend removed");
    check::near(check::figure(output, "trend_ppm"), 40.0, 0.01, "trend of 40 ppm");
    check::near(check::figure(output, "period_ps"), 1e12 / clock_hz, 0.01, "quiet period");
    check::near(check::figure(output, "edges"), 328.0, 1.0, "edges in two ripple cycles");

    output = edges("ripple20.txt", "quiet.txt", window, status);
    check::expect(status == 0, "edges of a 20 ps error run");
    check::near(check::figure(output, "tone_pp_ps"), 40.0, 0.1, "twice the error gives twice the tone");
    check::near(check::figure(output, "pp_ps"), 40.0, 0.2, "twice the error gives twice the peak to peak");
    check::near(check::figure(output, "trend_ppm"), -30.0, 0.01, "trend of the other sign");

    // the runs swapped turn the sign of the trend only
    output = edges("quiet.txt", "ripple10.txt", window, status);
    check::expect(status == 0, "edges with the runs swapped");
    check::near(check::figure(output, "pp_ps"), 20.0, 0.1, "swapped runs keep the peak to peak");
    check::near(check::figure(output, "trend_ppm"), -40.0, 0.05, "swapped runs turn the trend");

    output = edges("quiet.txt", "quiet.txt", window, status);
    check::expect(status == 0, "a run against itself");
    check::near(check::figure(output, "pp_ps"), 0.0, 1e-4, "a run against itself has no jitter");

    // failures
    edges("skipped.txt", "quiet.txt", window, status);
    check::expect(status != 0, "a missing edge fails");
    edges("ripple10.txt", "absent.txt", window, status);
    check::expect(status != 0, "a missing file fails");
    tool("edges --ripple " + std::string(CASES) + "/supply_garbled.txt --quiet " + folder + "/quiet.txt --threshold 0.9 " +
             window, status);
    check::expect(status != 0, "a garbled file fails");
    edges("ripple10.txt", "quiet.txt", "--from 600e-9 --cycles 2 --frequency 5e6", status);
    check::expect(status != 0, "a window past the end of the runs fails");
    edges("ripple10.txt", "quiet.txt", "--from 300e-9 --cycles 1.5 --frequency 5e6", status);
    check::expect(status != 0, "part of a ripple cycle fails");
    tool("edges --ripple " + folder + "/ripple10.txt --quiet " + folder + "/quiet.txt " + window, status);
    check::expect(status != 0, "no threshold fails");

    // a control voltage with 50 uV of tone on a drift shared by both runs
    write_wave("vquiet.txt", [](double t) { return 0.9 + 2e3 * t; });
    write_wave("vripple.txt", [](double t) { return 0.9 + 2e3 * t + 1e-5 + sine(t, 50e-6); });
    write_wave("vripple2.txt", [](double t) { return 0.9 + 2e3 * t + sine(t, 100e-6); });
    output = tool("wave --ripple " + folder + "/vripple.txt --quiet " + folder + "/vquiet.txt " + window, status);
    check::expect(status == 0, "wave of a 50 uV tone");
    check::near(check::figure(output, "tone_pp_uv"), 100.0, 0.2, "50 uV amplitude is 100 uV peak to peak");
    output = tool("wave --ripple " + folder + "/vripple2.txt --quiet " + folder + "/vquiet.txt " + window, status);
    check::near(check::figure(output, "tone_pp_uv"), 200.0, 0.4, "twice the tone");
    // the idle pair's tone is taken off as a vector: in phase it halves, in antiphase it adds
    write_wave("vhalf.txt", [](double t) { return 0.9 - 1e3 * t + sine(t, 25e-6); });
    write_wave("vanti.txt", [](double t) { return 0.9 + sine(t, -25e-6); });
    write_wave("vflat.txt", [](double) { return 0.9; });
    output = tool("wave --ripple " + folder + "/vripple.txt --quiet " + folder + "/vquiet.txt --idle-ripple " + folder +
                      "/vhalf.txt --idle-quiet " + folder + "/vflat.txt " + window,
                  status);
    check::expect(status == 0, "wave with an idle pair");
    check::near(check::figure(output, "idle_tone_pp_uv"), 50.0, 0.1, "idle tone");
    check::near(check::figure(output, "added_tone_pp_uv"), 50.0, 0.2, "idle tone in phase is taken off");
    output = tool("wave --ripple " + folder + "/vripple.txt --quiet " + folder + "/vquiet.txt --idle-ripple " + folder +
                      "/vanti.txt --idle-quiet " + folder + "/vflat.txt " + window,
                  status);
    check::near(check::figure(output, "added_tone_pp_uv"), 150.0, 0.3, "idle tone in antiphase adds");
    tool("wave --ripple " + folder + "/vripple.txt --quiet " + folder + "/vquiet.txt --idle-ripple " + folder +
             "/vanti.txt " + window,
         status);
    check::expect(status != 0, "half an idle pair fails");
    tool("wave --ripple " + folder + "/vripple.txt --quiet " + folder + "/vquiet.txt --from 600e-9 --cycles 2 --frequency 5e6",
         status);
    check::expect(status != 0, "a wave window past the end fails");

    std::system(("rm -rf " + folder).c_str());
    return check::summary("supplyjitter");
}
