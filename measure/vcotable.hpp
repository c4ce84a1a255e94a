#pragma once

#include <array>
#include <istream>
#include <string>
#include <vector>

namespace measure {

constexpr int band_count = 16;

// 'band vctrl_v freq_mhz [ring_current_ma]' lines, every band on the same ascending points
struct VcoTable {
    std::vector<double> vctrl_v;
    std::array<std::vector<double>, band_count> freq_mhz;
    std::array<std::vector<double>, band_count> current_ma;  // empty without the fourth column

    double frequency(int band, double vctrl) const;
};

// Numbers of one table line 'band vctrl_v freq_mhz ...', none for a blank line. The line must hold
// from least to most columns, the band 0 to 15 and the frequency above zero; otherwise this throws
// with NAME:LINE and the expected columns.
std::vector<double> read_point_line(const std::string &line, const std::string &name, int line_number,
                                    std::size_t least, std::size_t most, const std::string &columns);

std::string band_name(int band);

VcoTable read_vco_table(std::istream &input, const std::string &name);
VcoTable read_vco_table(const std::string &path);

struct VcoSettings {
    double vctrl_low_v = 0.45;
    double vctrl_high_v = 1.30;
    // the corner's own VMID
    double vmid_v = 0.875;
    // VMID is a fixed tap of VREF, so it carries VREF's spread under mismatch, held to 3 % by the
    // row bias_vref_mismatch; the search may run anywhere in that band about vmid_v
    double vmid_tolerance_pct = 3;
    double lock_low_v = 0.55;
    double lock_high_v = 1.20;
    double target_low_mhz = 640;
    double target_high_mhz = 960;
    double target_step_mhz = 0.1;
    double fref_mhz = 50;
    double count_divide = 8;
    double drift_pct = 1.5;
};

struct VcoFigures {
    double f_low_mhz = 0;
    double f_high_mhz = 0;
    double overlap_pct = 0;
    int overlap_band = -1;  // faster code of the worst pair
    double kvco_n_low_mhz_v = 0;
    double kvco_n_high_mhz_v = 0;
    double gain_low_pct_v = 0;
    int gain_low_band = -1;
    double reach_margin_pct = 0;
    double reach_target_mhz = 0;
    int reach_band = -1;
    double reach_vmid_v = 0;
    double fastest_search_mhz = 0;
    bool has_current = false;
    double ring_current_ma = 0;
    double ring_current_low_ma = 0;
};

// band that a successive-approximation search at VMID keeps for a target, with its partner:
// the nearer of the two is chosen, so either can end the search within one count
struct SearchResult {
    int fast_band;
    int slow_band;  // equal to fast_band at the ends of the bank
};

SearchResult search_bands(const std::array<double, band_count> &vmid_mhz, double target_mhz);

VcoFigures measure_vco(const VcoTable &table, const VcoSettings &settings = VcoSettings());

// Band 0 read again at the end of its run: REPEAT holds exactly one 'band vctrl_v freq_mhz
// [ring_current_ma]' line, band 0 at a control point of TABLE. Returns the difference from the
// table's reading there, absolute, in percent of the table's reading. Throws on anything else.
double band0_repeat_pct(const VcoTable &table, std::istream &repeat, const std::string &name);
double band0_repeat_pct(const VcoTable &table, const std::string &path);

}  // namespace measure
