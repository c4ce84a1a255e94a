#include "check.hpp"
#include "temphold.hpp"

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#ifndef VCOHOLD
#define VCOHOLD "build/bin/vcohold"
#endif

namespace fs = std::filesystem;
using measure::BandCurves;
using measure::HoldFigures;

namespace {

const std::vector<double> sweep_points{0.45, 0.55, 0.65, 0.75, 0.875, 1.00, 1.10, 1.20, 1.30};

// f = scale centre (1 + 0.2 (v - 0.875)), centres 1000 MHz down in 25 MHz steps
double frequency(int band, double vctrl, double scale) {
    return scale * (1000 - 25 * band) * (1 + 0.2 * (vctrl - 0.875));
}

std::string vmid_text(double scale) {
    std::ostringstream out;
    out.precision(12);
    for (int band = 0; band < 16; ++band)
        out << band << " 0.875 " << frequency(band, 0.875, scale) << " 0.4\n";
    return out.str();
}

std::string sweep_text(const std::vector<int> &bands, double scale) {
    std::ostringstream out;
    out.precision(12);
    for (int band : bands)
        for (double v : sweep_points)
            out << band << ' ' << v << ' ' << frequency(band, v, scale) << '\n';
    return out.str();
}

BandCurves curves(const std::string &text) {
    std::istringstream input(text);
    return measure::read_band_curves(input, "case");
}

std::vector<int> all_bands() {
    std::vector<int> bands;
    for (int band = 0; band < 16; ++band)
        bands.push_back(band);
    return bands;
}

// hot runs at 'hot' times the cold frequencies
HoldFigures hold(double hot) {
    return measure::measure_hold(curves(vmid_text(1)), curves(vmid_text(hot)), curves(sweep_text(all_bands(), 1)),
                                 curves(sweep_text(all_bands(), hot)));
}

// control voltage at which the band meets the target at that scale
double needed(int band, double target, double scale) {
    return 0.875 + (target / (scale * (1000 - 25 * band)) - 1) / 0.2;
}

bool throws(const std::function<void()> &action) {
    try {
        action();
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

std::string run_tool(const std::string &arguments, int &status) {
    std::string output;
    FILE *pipe = popen((std::string(VCOHOLD) + " " + arguments + " 2>/dev/null").c_str(), "r");
    if (!pipe) {
        status = -1;
        return output;
    }
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    status = pclose(pipe);
    return output;
}

double figure(const std::string &output, const std::string &name) {
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(name + " = ", 0) == 0)
            return std::strtod(line.c_str() + name.size() + 3, nullptr);
    return NAN;
}

}  // namespace

int main() {
    // the search's choice
    {
        std::array<double, 16> vmid{};
        for (int band = 0; band < 16; ++band)
            vmid[band] = 1000 - 25 * band;
        check::expect(measure::chosen_band(vmid, 960) == 2, "960 MHz is nearer band 2 than band 1");
        check::expect(measure::chosen_band(vmid, 970) == 1, "970 MHz is nearer band 1");
        check::expect(measure::chosen_band(vmid, 962.5) == 1, "a tie keeps the faster band");
        check::expect(measure::chosen_band(vmid, 800) == 8, "a target on a band");
        check::expect(measure::chosen_band(vmid, 1100) == 0, "above band 0");
        check::expect(measure::chosen_band(vmid, 500) == 15, "below band 15");
        std::vector<int> bands = measure::chosen_bands(curves(vmid_text(1)));
        check::expect(bands == std::vector<int>({2, 8, 14}), "bands of 640, 800 and 960 MHz");
        bands = measure::chosen_bands(curves(vmid_text(2)));
        check::expect(bands == std::vector<int>({15}), "every target below band 15 gives it once");
    }

    // control voltage from a sweep, inside and beyond its points
    {
        BandCurves sweep = curves(sweep_text({3}, 1));
        check::near(measure::vctrl_for(sweep[3], 925), 0.875, 1e-9, "on a point");
        check::near(measure::vctrl_for(sweep[3], 900), needed(3, 900, 1), 1e-9, "between points");
        check::near(measure::vctrl_for(sweep[3], 700), needed(3, 700, 1), 1e-9, "below the sweep");
        check::near(measure::vctrl_for(sweep[3], 1200), needed(3, 1200, 1), 1e-9, "above the sweep");
        std::map<double, double> bent{{0.45, 600}, {0.875, 700}, {1.30, 900}};
        check::near(measure::vctrl_for(bent, 650), 0.6625, 1e-9, "lower segment");
        check::near(measure::vctrl_for(bent, 800), 1.0875, 1e-9, "upper segment");
        check::near(measure::vctrl_for(bent, 1000), 1.5125, 1e-9, "beyond the upper end");
        check::expect(throws([] { measure::vctrl_for({{0.45, 700}, {0.875, 700}, {1.3, 800}}, 750); }),
                      "a flat curve fails");
        check::expect(throws([] { measure::vctrl_for({{0.875, 700}}, 700); }), "one point fails");
    }

    // no drift, every case stays where the search left it
    {
        HoldFigures f = hold(1);
        check::expect(f.cases.size() == 6, "six cases");
        check::near(f.drift_pct, 0, 1e-9, "no drift");
        check::near(f.worst.margin_v, needed(14, 640, 1) - 0.55, 1e-9, "worst is 640 MHz on band 14");
        check::expect(f.worst.band == 14 && f.worst.target_mhz == 640, "worst band and target");
        check::expect(!f.worst.beyond_sweep, "inside the sweep");
    }

    // 5 % slower when hot, worst at 960 MHz chosen cold on band 2
    {
        HoldFigures f = hold(0.95);
        check::near(f.drift_pct, -5, 1e-9, "drift of band 7");
        check::near(f.worst.vctrl_v, needed(2, 960, 0.95), 1e-9, "960 MHz held hot needs more control");
        check::near(f.worst.margin_v, 1.20 - needed(2, 960, 0.95), 1e-9, "margin to 1.20 V");
        check::expect(f.worst.band == 2 && f.worst.chosen_c == -40, "chosen cold on band 2");
        // chosen hot and held cold, the bands need less control
        double reverse = 1;
        for (const measure::HoldCase &c : f.cases)
            if (c.chosen_c == 125)
                reverse = std::min(reverse, c.margin_v);
        check::near(reverse, needed(6, 800, 1) - 0.55, 1e-9, "800 MHz chosen hot on band 6, held cold");
    }

    // 5 % faster when hot, worst chosen hot
    {
        HoldFigures f = hold(1.05);
        check::near(f.drift_pct, 5, 1e-9, "positive drift");
        check::expect(f.worst.chosen_c == 125, "worst chosen hot");
        check::expect(f.worst.margin_v < 0.05, "margin shrinks");
    }

    // far outside the window, negative margin from the end segment
    {
        HoldFigures f = hold(0.85);
        check::expect(f.worst.margin_v < -0.5, "negative beyond the window");
        check::expect(f.worst.beyond_sweep, "flagged beyond the sweep");
        check::near(f.worst.vctrl_v, needed(2, 960, 0.85), 1e-9, "extrapolated on a straight curve");
    }

    // missing or garbled data
    {
        check::expect(throws([] { curves(""); }), "an empty file fails");
        check::expect(throws([] { curves("3 0.875\n"); }), "a short line fails");
        check::expect(throws([] { curves("3 0.875 9x0\n"); }), "a garbled number fails");
        check::expect(throws([] { curves("16 0.875 900\n"); }), "band 16 fails");
        check::expect(throws([] { curves("3 0.875 900\n3 0.875 910\n"); }), "a repeated point fails");
        check::expect(throws([] { curves("3 0.875 0\n"); }), "a zero frequency fails");
        std::string vmid = vmid_text(1);
        std::string short_vmid = vmid.substr(0, vmid.find("15 "));
        check::expect(throws([&] { measure::chosen_bands(curves(short_vmid)); }), "a band missing at VMID fails");
        check::expect(throws([] {
                          measure::measure_hold(curves(vmid_text(1)), curves(vmid_text(1)),
                                                curves(sweep_text({2, 8}, 1)), curves(sweep_text({2, 8, 14}, 1)));
                      }),
                      "a chosen band without a sweep fails");
        check::expect(throws([] { measure::read_band_curves("tests/cases/no_such_table.txt"); }),
                      "a missing file fails");
    }

    // the tool end to end
    {
        fs::path folder = fs::temp_directory_path() / ("test_vco_hold_" + std::to_string(::getpid()));
        fs::create_directories(folder);
        std::ofstream(folder / "cold.txt") << vmid_text(1);
        std::ofstream(folder / "hot.txt") << vmid_text(0.95);
        std::ofstream(folder / "cold_sweep.txt") << sweep_text({0, 6, 13}, 1);
        std::ofstream(folder / "hot_sweep.txt") << sweep_text({2, 8, 14}, 0.95);
        std::string files = " --cold " + (folder / "cold.txt").string() + " --hot " + (folder / "hot.txt").string() +
                            " --cold-sweep " + (folder / "cold_sweep.txt").string();
        int status = 0;
        std::string output = run_tool("--choose " + (folder / "cold.txt").string(), status);
        check::expect(status == 0 && output == "2 8 14\n", "vcohold --choose prints the bands");
        output = run_tool("--choose " + (folder / "hot.txt").string(), status);
        check::expect(status == 0 && output == "0 6 13\n", "the hot choice, 960 MHz above band 0");
        output = run_tool(files + " --hot-sweep " + (folder / "hot_sweep.txt").string() + " --cases " +
                              (folder / "cases.txt").string(),
                          status);
        check::expect(status == 0, "vcohold runs");
        check::near(figure(output, "temp_hold_margin_v"), 1.20 - needed(2, 960, 0.95), 1e-4, "prints the margin");
        check::near(figure(output, "temp_hold_band"), 2, 0, "prints the band");
        check::near(figure(output, "temp_hold_chosen_c"), -40, 0, "prints where it was chosen");
        check::near(figure(output, "temp_drift_pct"), -5, 1e-3, "prints the drift");
        std::ifstream cases(folder / "cases.txt");
        int lines = 0;
        for (std::string line; std::getline(cases, line);)
            ++lines;
        check::expect(lines == 7, "the cases file holds a header and six cases");
        output = run_tool(files + " --hot-sweep " + (folder / "cold_sweep.txt").string(), status);
        check::expect(status != 0 && output.empty(), "a sweep of other bands fails");
        output = run_tool(files, status);
        check::expect(status != 0 && output.empty(), "a missing option fails");
        output = run_tool(files + " --hot-sweep " + (folder / "none.txt").string(), status);
        check::expect(status != 0 && output.empty(), "a missing file fails");
        fs::remove_all(folder);
    }

    return check::summary("test_vco_hold");
}
