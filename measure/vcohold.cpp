#include "cli.hpp"
#include "temphold.hpp"

#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>

namespace {

const char *usage =
    "usage: vcohold --choose VMID\n"
    "       vcohold --cold VMID --hot VMID --cold-sweep SWEEP --hot-sweep SWEEP [--cases FILE]\n"
    "Each file holds 'band vctrl_v freq_mhz' lines from one run at one temperature (further columns\n"
    "are ignored). A VMID file holds every band at 0.875 V, from -40 C (--cold) or 125 C (--hot). A\n"
    "SWEEP file holds the bands chosen at the other temperature over the control points, and the\n"
    "frequency must rise with VCTRL. The search is modelled as in vcomeasure: successive\n"
    "approximation at VMID, then the nearer of the last fast and first slow band.\n"
    "\n"
    "--choose prints the bands that the targets 640, 800 and 960 MHz choose in VMID, ascending.\n"
    "Otherwise the band chosen for each target at -40 C is held at 125 C, and the reverse, and\n"
    "the control voltage that meets the target there is found from the sweep, linear between\n"
    "points and from the end segment beyond them:\n"
    "\n"
    "temp_hold_margin_v     worst over the six cases of the distance of that voltage to the nearer\n"
    "                       edge of 0.55 to 1.20 V, negative outside\n"
    "temp_hold_target_mhz   target of that worst case\n"
    "temp_hold_band         band of that worst case\n"
    "temp_hold_chosen_c     temperature at which that band was chosen\n"
    "temp_hold_vctrl_v      control voltage that it needs at the other temperature\n"
    "temp_drift_pct         band 7 at 0.875 V, 125 C less -40 C, as a share of -40 C\n"
    "\n"
    "--cases FILE writes every case, one a line.\n";

int run(int argc, char **argv) {
    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    if (!arguments.path.empty())
        throw std::runtime_error("unexpected argument " + arguments.path);
    std::string choose, cold, hot, cold_sweep, hot_sweep, cases;
    for (const auto &[argument, value] : arguments.options) {
        if (argument == "--choose")
            choose = value;
        else if (argument == "--cold")
            cold = value;
        else if (argument == "--hot")
            hot = value;
        else if (argument == "--cold-sweep")
            cold_sweep = value;
        else if (argument == "--hot-sweep")
            hot_sweep = value;
        else if (argument == "--cases")
            cases = value;
        else
            throw std::runtime_error("unknown option " + argument);
    }

    if (!choose.empty()) {
        if (!cold.empty() || !hot.empty() || !cold_sweep.empty() || !hot_sweep.empty() || !cases.empty())
            throw std::runtime_error("--choose takes no other option");
        std::string line;
        for (int band : measure::chosen_bands(measure::read_band_curves(choose)))
            line += (line.empty() ? "" : " ") + std::to_string(band);
        std::printf("%s\n", line.c_str());
        return 0;
    }
    if (cold.empty() || hot.empty() || cold_sweep.empty() || hot_sweep.empty())
        throw std::runtime_error("needs --cold, --hot, --cold-sweep and --hot-sweep\n" + std::string(usage));

    measure::HoldFigures figures =
        measure::measure_hold(measure::read_band_curves(cold), measure::read_band_curves(hot),
                              measure::read_band_curves(cold_sweep), measure::read_band_curves(hot_sweep));

    if (!cases.empty()) {
        std::ofstream out(cases);
        if (!out)
            throw std::runtime_error("cannot write " + cases);
        out << "target_mhz chosen_c band held_vctrl_v margin_v beyond_sweep\n";
        char row[160];
        for (const measure::HoldCase &hold : figures.cases) {
            std::snprintf(row, sizeof row, "%.1f %.0f %d %.4f %.4f %d\n", hold.target_mhz, hold.chosen_c, hold.band,
                          hold.vctrl_v, hold.margin_v, hold.beyond_sweep ? 1 : 0);
            out << row;
        }
        if (!out)
            throw std::runtime_error("cannot write " + cases);
    }

    const measure::HoldCase &worst = figures.worst;
    std::printf("temp_hold_margin_v = %.4f\n", worst.margin_v);
    std::printf("temp_hold_target_mhz = %.1f\n", worst.target_mhz);
    std::printf("temp_hold_band = %d\n", worst.band);
    std::printf("temp_hold_chosen_c = %.0f\n", worst.chosen_c);
    std::printf("temp_hold_vctrl_v = %.4f\n", worst.vctrl_v);
    std::printf("temp_drift_pct = %.3f\n", figures.drift_pct);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
