#include "cli.hpp"
#include "vcotable.hpp"

#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: vcomeasure TABLE [--current] [--vmid V] [--repeat FILE]\n"
    "TABLE holds one line a point, 'band vctrl_v freq_mhz', for bands 0 (fastest) to 15 on the same\n"
    "ascending control points from 0.45 to 1.30 V. With --current a fourth column, the ring's supply\n"
    "current in mA, must be present. Frequencies between points are linear. --vmid gives the corner's\n"
    "own VMID (0.875 V when absent), and the search is modelled at both ends of VMID's tolerance about\n"
    "it (VREF's spread under mismatch, vmid_tolerance_pct in vcotable.hpp): successive approximation\n"
    "from the most significant bit keeps a bit while the trial band is faster than the target, then\n"
    "the nearer of the last fast and first slow band is kept, so either one can end the search.\n"
    "Targets run from 640 to 960 MHz in 0.1 MHz steps. --repeat gives band 0 read again at the end of\n"
    "its run, one line 'band vctrl_v freq_mhz [ring_current_ma]' at a control point of TABLE.\n"
    "\n"
    "f_low_mhz              lowest frequency of any band at 0.45 V\n"
    "f_high_mhz             highest frequency of any band at 1.30 V\n"
    "overlap_pct            worst over adjacent codes b and b+1: band b+1 at 1.30 V less band b at\n"
    "                       0.45 V, as a share of the larger of the two tuning spans (1.30 V less\n"
    "                       0.45 V). Where band b+1 is not slower than band b at VMID, the pair\n"
    "                       is out of order and counts as minus the largest excess of band b+1 over\n"
    "                       band b at any point. A pair counts when the frequencies from band b at\n"
    "                       0.45 V to band b+1 at 1.30 V reach into 640 to 960 MHz, or when both\n"
    "                       bands do\n"
    "overlap_band           faster code of that pair\n"
    "kvco_n_low_mhz_v       lowest Kvco/N, N = f / 50 MHz, between neighbouring points from 0.55 to\n"
    "                       1.20 V, over the bands that the search can keep for some target\n"
    "kvco_n_high_mhz_v      highest of the same\n"
    "gain_low_pct_v         lowest (df/dV)/f in %/V, f the mean of the two points, between\n"
    "                       neighbouring points from 0.55 to 1.20 V, over every band whose\n"
    "                       frequencies from 0.55 to 1.20 V reach into 640 to 960 MHz\n"
    "gain_low_band          band of that lowest gain\n"
    "reach_margin_pct       worst over targets of: the lesser move of the kept band from VMID to\n"
    "                       0.55 V or to 1.20 V, less half the step between the two bands that can\n"
    "                       end the search (or the whole distance from VMID beyond an end band), less\n"
    "                       one count of the search (1/(8 N.f), 6.25 MHz), less 1.5 % of drift, as a\n"
    "                       share of the target, at the worse VMID. Of the two bands, the one with\n"
    "                       the lesser move counts\n"
    "reach_target_mhz       target of that worst case\n"
    "reach_band             band of that worst case\n"
    "reach_vmid_v           VMID of that worst case\n"
    "vco_fastest_search_mhz highest frequency of any band at the upper VMID, the fastest that the\n"
    "                       search meets\n"
    "ring_current_ma        highest supply current of the ring over the table (with --current)\n"
    "ring_current_low_ma    lowest of the same\n"
    "band0_repeat_pct       band 0 read again less its reading in TABLE at the same point, absolute,\n"
    "                       as a share of the reading in TABLE (with --repeat)\n";

int run(int argc, char **argv) {
    // --current takes no value, so it is taken out before the options are read
    bool need_current = false;
    std::vector<char *> rest;
    for (int i = 0; i < argc; ++i) {
        if (i > 0 && std::string(argv[i]) == "--current")
            need_current = true;
        else
            rest.push_back(argv[i]);
    }
    cli::Arguments arguments = cli::parse_arguments(static_cast<int>(rest.size()), rest.data());
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    measure::VcoSettings settings;
    std::string repeat;
    bool has_repeat = false;
    for (const auto &[option, value] : arguments.options) {
        if (option == "--vmid")
            settings.vmid_v = cli::parse_number(option, value);
        else if (option == "--repeat") {
            repeat = value;
            has_repeat = true;
        }
        else
            throw std::runtime_error("unknown option " + option);
    }
    if (arguments.path.empty())
        throw std::runtime_error("no table\n" + std::string(usage));

    measure::VcoTable table = measure::read_vco_table(arguments.path);
    if (need_current && table.current_ma[0].empty())
        throw std::runtime_error(arguments.path + " has no current column");
    measure::VcoFigures figures = measure::measure_vco(table, settings);
    double repeat_pct = has_repeat ? measure::band0_repeat_pct(table, repeat) : 0;

    std::printf("f_low_mhz = %.3f\n", figures.f_low_mhz);
    std::printf("f_high_mhz = %.3f\n", figures.f_high_mhz);
    std::printf("overlap_pct = %.3f\n", figures.overlap_pct);
    std::printf("overlap_band = %d\n", figures.overlap_band);
    std::printf("kvco_n_low_mhz_v = %.4f\n", figures.kvco_n_low_mhz_v);
    std::printf("kvco_n_high_mhz_v = %.4f\n", figures.kvco_n_high_mhz_v);
    std::printf("gain_low_pct_v = %.3f\n", figures.gain_low_pct_v);
    std::printf("gain_low_band = %d\n", figures.gain_low_band);
    std::printf("reach_margin_pct = %.3f\n", figures.reach_margin_pct);
    std::printf("reach_target_mhz = %.1f\n", figures.reach_target_mhz);
    std::printf("reach_band = %d\n", figures.reach_band);
    std::printf("reach_vmid_v = %.4f\n", figures.reach_vmid_v);
    std::printf("vco_fastest_search_mhz = %.3f\n", figures.fastest_search_mhz);
    if (need_current) {
        std::printf("ring_current_ma = %.4f\n", figures.ring_current_ma);
        std::printf("ring_current_low_ma = %.4f\n", figures.ring_current_low_ma);
    }
    if (has_repeat)
        std::printf("band0_repeat_pct = %.4f\n", repeat_pct);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
