#pragma once

#include "vcotable.hpp"

#include <array>
#include <istream>
#include <map>
#include <string>
#include <vector>

namespace measure {

// frequency against control voltage of the bands run at one temperature
using BandCurves = std::array<std::map<double, double>, band_count>;

// 'band vctrl_v freq_mhz' lines, further columns ignored
BandCurves read_band_curves(std::istream &input, const std::string &name);
BandCurves read_band_curves(const std::string &path);

// every band's frequency at the control voltage, which each band must hold
std::array<double, band_count> frequencies_at(const BandCurves &curves, double vctrl_v);

// band that the search keeps for a target, the nearer at VMID of the pair that ends it (the
// faster one on a tie)
int chosen_band(const std::array<double, band_count> &vmid_mhz, double target_mhz);

// control voltage at which a rising curve meets the target, linear between points and from the
// end segment beyond them
double vctrl_for(const std::map<double, double> &curve, double target_mhz);

struct HoldSettings {
    double vmid_v = 0.875;
    double lock_low_v = 0.55;
    double lock_high_v = 1.20;
    std::vector<double> targets_mhz{640, 800, 960};
    double cold_c = -40;
    double hot_c = 125;
    int drift_band = 7;
};

struct HoldCase {
    double target_mhz = 0;
    double chosen_c = 0;  // the band is chosen here and held at the other temperature
    int band = -1;
    double vctrl_v = 0;
    double margin_v = 0;  // to the nearer edge of the lock window, negative outside
    bool beyond_sweep = false;
};

struct HoldFigures {
    std::vector<HoldCase> cases;
    HoldCase worst;
    double drift_pct = 0;  // drift band at VMID, hot less cold over cold
};

// the bands that the targets choose at one temperature, ascending and each once
std::vector<int> chosen_bands(const BandCurves &vmid, const HoldSettings &settings = HoldSettings());

HoldFigures measure_hold(const BandCurves &cold_vmid, const BandCurves &hot_vmid, const BandCurves &cold_sweep,
                         const BandCurves &hot_sweep, const HoldSettings &settings = HoldSettings());

}  // namespace measure
