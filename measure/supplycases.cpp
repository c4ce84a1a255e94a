#include "supplycases.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

std::string megahertz(double value) {
    std::ostringstream text;
    text.precision(1);
    text << std::fixed << value << " MHz";
    return text.str();
}

std::array<double, band_count> at_vmid(const VcoTable &table, const SupplyCaseSettings &settings) {
    std::array<double, band_count> vmid{};
    for (int band = 0; band < band_count; ++band)
        vmid[band] = table.frequency(band, settings.vmid_v);
    return vmid;
}

std::vector<double> grid(const SupplyCaseSettings &settings) {
    if (!(settings.target_step_mhz > 0) || !(settings.target_high_mhz >= settings.target_low_mhz))
        throw std::runtime_error("the targets need a positive step and a range in order");
    int steps = static_cast<int>(
        std::lround((settings.target_high_mhz - settings.target_low_mhz) / settings.target_step_mhz));
    std::vector<double> targets;
    for (int k = 0; k <= steps; ++k)
        targets.push_back(settings.target_low_mhz + k * settings.target_step_mhz);
    return targets;
}

// every band's lowest and highest target on the grid, at the lock point there
struct BandEnds {
    std::map<int, SupplyPoint> lowest, highest;
    SupplyPoint low_vctrl, high_vctrl;
};

BandEnds band_ends(const VcoTable &table, const SupplyCaseSettings &settings) {
    const auto vmid = at_vmid(table, settings);
    BandEnds ends;
    bool first = true;
    for (double target : grid(settings))
        for (int band : search_ends(vmid, target, settings.count_mhz)) {
            SupplyPoint point = lock_point(table, band, target);
            if (!ends.lowest.count(band))
                ends.lowest[band] = point;
            ends.highest[band] = point;
            if (first || point.vctrl_v < ends.low_vctrl.vctrl_v)
                ends.low_vctrl = point;
            if (first || point.vctrl_v > ends.high_vctrl.vctrl_v)
                ends.high_vctrl = point;
            first = false;
        }
    return ends;
}

}  // namespace

std::vector<int> search_ends(const std::array<double, band_count> &vmid_mhz, double target_mhz, double count_mhz) {
    SearchResult search = search_bands(vmid_mhz, target_mhz);
    if (search.fast_band == search.slow_band)
        return {search.fast_band};
    double fast = std::fabs(vmid_mhz[search.fast_band] - target_mhz);
    double slow = std::fabs(vmid_mhz[search.slow_band] - target_mhz);
    int nearer = slow < fast ? search.slow_band : search.fast_band;
    int other = nearer == search.fast_band ? search.slow_band : search.fast_band;
    if (std::fabs(fast - slow) < count_mhz)
        return {nearer, other};
    return {nearer};
}

SupplyPoint lock_point(const VcoTable &table, int band, double target_mhz) {
    const std::vector<double> &vctrl = table.vctrl_v;
    const std::vector<double> &freq = table.freq_mhz.at(band);
    for (std::size_t i = 0; i + 1 < vctrl.size(); ++i) {
        if (!(freq[i + 1] > freq[i]))
            throw std::runtime_error(band_name(band) + " does not rise with VCTRL");
        if (target_mhz >= freq[i] && target_mhz <= freq[i + 1]) {
            SupplyPoint point;
            point.target_mhz = target_mhz;
            point.band = band;
            point.kvco_mhz_v = (freq[i + 1] - freq[i]) / (vctrl[i + 1] - vctrl[i]);
            point.vctrl_v = vctrl[i] + (target_mhz - freq[i]) / point.kvco_mhz_v;
            return point;
        }
    }
    throw std::runtime_error(band_name(band) + " does not reach " + megahertz(target_mhz) + " within the table");
}

SupplyPlan plan_cases(const VcoTable &table, const SupplyCaseSettings &settings) {
    const auto vmid = at_vmid(table, settings);
    SupplyPlan plan;

    std::vector<double> named = settings.fixed_targets_mhz;
    named.push_back(settings.lock_mhz);
    std::sort(named.begin(), named.end());
    named.erase(std::unique(named.begin(), named.end()), named.end());
    for (double target : named)
        for (int band : search_ends(vmid, target, settings.count_mhz)) {
            SupplyPoint point = lock_point(table, band, target);
            point.reason = target == settings.lock_mhz ? "lock" : "target";
            plan.candidates.push_back(point);
        }

    BandEnds ends = band_ends(table, settings);
    for (auto &[band, point] : ends.lowest) {
        point.reason = "band_lowest";
        plan.candidates.push_back(point);
        SupplyPoint high = ends.highest.at(band);
        high.reason = "band_highest";
        plan.candidates.push_back(high);
    }

    for (int band : search_ends(vmid, settings.lock_mhz, settings.count_mhz)) {
        SupplyPoint point = lock_point(table, band, settings.lock_mhz);
        point.reason = "lock";
        plan.cases.push_back(point);
    }
    ends.low_vctrl.reason = "lowest_vctrl";
    ends.high_vctrl.reason = "highest_vctrl";
    for (const SupplyPoint &extreme : {ends.low_vctrl, ends.high_vctrl}) {
        bool repeated = std::any_of(plan.cases.begin(), plan.cases.end(), [&](const SupplyPoint &point) {
            return point.band == extreme.band && std::fabs(point.target_mhz - extreme.target_mhz) < 1e-6;
        });
        if (!repeated)
            plan.cases.push_back(extreme);
    }
    return plan;
}

SupplyPlan plan_sweep(const VcoTable &table, const SupplyCaseSettings &settings) {
    const auto vmid = at_vmid(table, settings);
    BandEnds ends = band_ends(table, settings);
    SupplyPlan plan;
    for (int band = 0; band < band_count; ++band) {
        double slowest = table.frequency(band, settings.lock_low_v);
        double fastest = table.frequency(band, settings.lock_high_v);
        if (fastest < settings.target_low_mhz || slowest > settings.target_high_mhz)
            continue;
        SupplyPoint point;
        if (ends.lowest.count(band)) {
            point = ends.lowest.at(band);
            point.reason = "band_lowest";
        } else {
            double target = std::clamp(vmid[band], settings.target_low_mhz, settings.target_high_mhz);
            point = lock_point(table, band, target);
            point.reason = "not_searched";
        }
        plan.candidates.push_back(point);
        plan.cases.push_back(point);
    }
    if (plan.cases.empty())
        throw std::runtime_error("no band reaches into " + megahertz(settings.target_low_mhz) + " to " +
                                 megahertz(settings.target_high_mhz));
    return plan;
}

WorstCase worst_case(std::istream &input, const std::string &name) {
    WorstCase worst;
    std::set<int> seen;
    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> words;
        for (std::string word; stream >> word;)
            words.push_back(word);
        if (words.empty())
            continue;
        auto fail = [&](const std::string &what) {
            throw std::runtime_error(name + ":" + std::to_string(line_number) + ": " + what);
        };
        if (words.size() != 2)
            fail("expected 'case total_ps'");
        char *end = nullptr;
        long number = std::strtol(words[0].c_str(), &end, 10);
        if (*end != '\0' || number < 1)
            fail("the case is not a number from 1");
        double total = std::strtod(words[1].c_str(), &end);
        if (words[1].empty() || *end != '\0' || !std::isfinite(total))
            fail("not a number: '" + words[1] + "'");
        if (total < 0)
            fail("negative jitter");
        if (!seen.insert(static_cast<int>(number)).second)
            fail("case " + words[0] + " repeats");
        if (worst.number < 0 || total > worst.total_ps)
            worst = {static_cast<int>(number), total};
    }
    if (input.bad())
        throw std::runtime_error(name + ": read failed");
    if (worst.number < 0)
        throw std::runtime_error(name + ": no case");
    return worst;
}

}  // namespace measure
