#pragma once

#include "vcotable.hpp"

#include <istream>
#include <string>
#include <vector>

namespace measure {

struct SupplyCaseSettings {
    // the corner's own VMID
    double vmid_v = 0.875;
    double lock_mhz = 819.2;
    double target_low_mhz = 640;
    double target_high_mhz = 960;
    double target_step_mhz = 0.1;
    std::vector<double> fixed_targets_mhz{640, 800, 960};
    // one count of the search, the reference over the count's divider
    double count_mhz = 50.0 / 8;
    double lock_low_v = 0.55;
    double lock_high_v = 1.20;
};

// a target in a band at its lock point, read off the band's curve in the table
struct SupplyPoint {
    double target_mhz = 0;
    int band = -1;
    double vctrl_v = 0;
    double kvco_mhz_v = 0;
    std::string reason;
};

struct SupplyPlan {
    std::vector<SupplyPoint> candidates;
    std::vector<SupplyPoint> cases;
};

// Bands that the search can end in for a target: the nearer at VMID of the pair that ends it, and
// the other one too where their distances from the target differ by less than one count.
std::vector<int> search_ends(const std::array<double, band_count> &vmid_mhz, double target_mhz, double count_mhz);

// control voltage at which the band meets the target, linear between the table's points, and the
// gain of that segment; throws where the band does not reach the target within the table
SupplyPoint lock_point(const VcoTable &table, int band, double target_mhz);

// The lock word in every band the search can end in, and the lowest and highest lock point that
// the search can reach over the targets. Candidates are the fixed targets, the lock word and each
// band's lowest and highest target, in every band the search can end in there.
SupplyPlan plan_cases(const VcoTable &table, const SupplyCaseSettings &settings = SupplyCaseSettings());

// Every band that reaches into the targets over the lock window, at its lowest lock point that the
// search can reach, or, in a band that the search never ends in, at the target nearest its
// frequency at VMID.
SupplyPlan plan_sweep(const VcoTable &table, const SupplyCaseSettings &settings = SupplyCaseSettings());

struct WorstCase {
    int number = -1;
    double total_ps = 0;
};
// the case of the largest total among 'case total_ps' lines; throws on no case, a garbled line, a
// repeated case or a negative total
WorstCase worst_case(std::istream &input, const std::string &name);

}  // namespace measure
