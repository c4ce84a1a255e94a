#include "temphold.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

bool parse_number(const std::string &token, double &value) {
    char *end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end != token.c_str() && *end == '\0' && std::isfinite(value);
}

std::string band_name(int band) { return "band " + std::to_string(band); }

std::string celsius(double temperature) { return std::to_string(static_cast<int>(std::lround(temperature))) + " C"; }

}  // namespace

BandCurves read_band_curves(std::istream &input, const std::string &name) {
    BandCurves curves;
    std::string line;
    int line_number = 0;
    bool any = false;

    auto fail = [&](const std::string &what) {
        throw std::runtime_error(name + ":" + std::to_string(line_number) + ": " + what);
    };

    while (std::getline(input, line)) {
        ++line_number;
        std::istringstream stream(line);
        std::vector<std::string> tokens;
        for (std::string token; stream >> token;)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        if (tokens.size() < 3)
            fail("expected 'band vctrl_v freq_mhz'");
        double values[3];
        for (int i = 0; i < 3; ++i)
            if (!parse_number(tokens[i], values[i]))
                fail("not a number: '" + tokens[i] + "'");
        if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] >= band_count)
            fail("band is not 0 to 15");
        if (!(values[2] > 0))
            fail("frequency is not positive");
        int band = static_cast<int>(values[0]);
        if (!curves[band].emplace(values[1], values[2]).second)
            fail(band_name(band) + " repeats " + tokens[1] + " V");
        any = true;
    }
    if (input.bad())
        throw std::runtime_error(name + ": read failed");
    if (!any)
        throw std::runtime_error(name + ": no points");
    return curves;
}

BandCurves read_band_curves(const std::string &path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    return read_band_curves(input, path);
}

std::array<double, band_count> frequencies_at(const BandCurves &curves, double vctrl_v) {
    std::array<double, band_count> freq{};
    for (int band = 0; band < band_count; ++band) {
        auto found = curves[band].lower_bound(vctrl_v - 1e-6);
        if (found == curves[band].end() || std::fabs(found->first - vctrl_v) > 1e-6)
            throw std::runtime_error(band_name(band) + " has no point at " + std::to_string(vctrl_v) + " V");
        freq[band] = found->second;
    }
    return freq;
}

int chosen_band(const std::array<double, band_count> &vmid_mhz, double target_mhz) {
    SearchResult search = search_bands(vmid_mhz, target_mhz);
    double fast = std::fabs(vmid_mhz[search.fast_band] - target_mhz);
    double slow = std::fabs(vmid_mhz[search.slow_band] - target_mhz);
    return slow < fast ? search.slow_band : search.fast_band;
}

double vctrl_for(const std::map<double, double> &curve, double target_mhz) {
    if (curve.size() < 2)
        throw std::runtime_error("fewer than two control points");
    for (auto it = std::next(curve.begin()); it != curve.end(); ++it)
        if (!(it->second > std::prev(it)->second))
            throw std::runtime_error("the frequency does not rise with VCTRL at " + std::to_string(it->first) + " V");

    // the segment that holds the target, or the end segment on its side
    auto upper = std::next(curve.begin());
    while (std::next(upper) != curve.end() && upper->second < target_mhz)
        ++upper;
    auto lower = std::prev(upper);
    double fraction = (target_mhz - lower->second) / (upper->second - lower->second);
    return lower->first + fraction * (upper->first - lower->first);
}

std::vector<int> chosen_bands(const BandCurves &vmid, const HoldSettings &settings) {
    std::array<double, band_count> freq = frequencies_at(vmid, settings.vmid_v);
    std::set<int> bands;
    for (double target : settings.targets_mhz)
        bands.insert(chosen_band(freq, target));
    return {bands.begin(), bands.end()};
}

HoldFigures measure_hold(const BandCurves &cold_vmid, const BandCurves &hot_vmid, const BandCurves &cold_sweep,
                         const BandCurves &hot_sweep, const HoldSettings &settings) {
    std::array<double, band_count> cold = frequencies_at(cold_vmid, settings.vmid_v);
    std::array<double, band_count> hot = frequencies_at(hot_vmid, settings.vmid_v);

    HoldFigures figures;
    auto hold = [&](const std::array<double, band_count> &chosen_at, const BandCurves &held_at, double chosen_c,
                    double held_c) {
        for (double target : settings.targets_mhz) {
            HoldCase result;
            result.target_mhz = target;
            result.chosen_c = chosen_c;
            result.band = chosen_band(chosen_at, target);
            const std::map<double, double> &curve = held_at[result.band];
            if (curve.empty())
                throw std::runtime_error(band_name(result.band) + ", chosen at " + celsius(chosen_c) +
                                         ", has no sweep at " + celsius(held_c));
            try {
                result.vctrl_v = vctrl_for(curve, target);
            } catch (const std::exception &error) {
                throw std::runtime_error(band_name(result.band) + " at " + celsius(held_c) + ": " + error.what());
            }
            result.margin_v =
                std::min(result.vctrl_v - settings.lock_low_v, settings.lock_high_v - result.vctrl_v);
            result.beyond_sweep = target < curve.begin()->second || target > curve.rbegin()->second;
            figures.cases.push_back(result);
        }
    };
    hold(cold, hot_sweep, settings.cold_c, settings.hot_c);
    hold(hot, cold_sweep, settings.hot_c, settings.cold_c);

    figures.worst = *std::min_element(figures.cases.begin(), figures.cases.end(),
                                      [](const HoldCase &a, const HoldCase &b) { return a.margin_v < b.margin_v; });
    int band = settings.drift_band;
    figures.drift_pct = 100 * (hot[band] - cold[band]) / cold[band];
    return figures;
}

}  // namespace measure
