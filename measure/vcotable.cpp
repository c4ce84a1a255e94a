#include "vcotable.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>

namespace measure {

namespace {

bool parse_number(const std::string &token, double &value) {
    char *end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end != token.c_str() && *end == '\0' && std::isfinite(value);
}

}  // namespace

std::string band_name(int band) { return "band " + std::to_string(band); }

std::vector<double> read_point_line(const std::string &line, const std::string &name, int line_number,
                                    std::size_t least, std::size_t most, const std::string &columns) {
    auto fail = [&](const std::string &what) {
        throw std::runtime_error(name + ":" + std::to_string(line_number) + ": " + what);
    };
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    for (std::string token; stream >> token;)
        tokens.push_back(token);
    if (tokens.empty())
        return {};
    if (tokens.size() < least || tokens.size() > most)
        fail("expected '" + columns + "'");

    std::vector<double> values(tokens.size());
    for (std::size_t i = 0; i < tokens.size(); ++i)
        if (!parse_number(tokens[i], values[i]))
            fail("not a number: '" + tokens[i] + "'");
    if (values[0] != std::floor(values[0]) || values[0] < 0 || values[0] >= band_count)
        fail("band is not 0 to 15");
    if (!(values[2] > 0))
        fail("frequency is not positive");
    return values;
}

double VcoTable::frequency(int band, double vctrl) const {
    const std::vector<double> &freq = freq_mhz.at(band);
    if (vctrl < vctrl_v.front() - 1e-9 || vctrl > vctrl_v.back() + 1e-9)
        throw std::runtime_error(std::to_string(vctrl) + " V is outside the table");
    std::size_t i = std::upper_bound(vctrl_v.begin(), vctrl_v.end(), vctrl) - vctrl_v.begin();
    i = std::clamp<std::size_t>(i, 1, vctrl_v.size() - 1);
    double fraction = (vctrl - vctrl_v[i - 1]) / (vctrl_v[i] - vctrl_v[i - 1]);
    return freq[i - 1] + fraction * (freq[i] - freq[i - 1]);
}

VcoTable read_vco_table(std::istream &input, const std::string &name) {
    struct Row {
        double freq;
        double current;
    };
    std::array<std::map<double, Row>, band_count> bands;
    std::size_t width = 0;
    std::string line;
    int line_number = 0;

    auto fail = [&](const std::string &what) {
        throw std::runtime_error(name + ":" + std::to_string(line_number) + ": " + what);
    };

    while (std::getline(input, line)) {
        ++line_number;
        std::vector<double> values =
            read_point_line(line, name, line_number, 3, 4, "band vctrl_v freq_mhz [ring_current_ma]");
        if (values.empty())
            continue;
        if (width == 0)
            width = values.size();
        if (values.size() != width)
            fail("column count changes");
        int band = static_cast<int>(values[0]);
        Row row{values[2], width == 4 ? values[3] : 0.0};
        if (!bands[band].emplace(values[1], row).second)
            {
            std::ostringstream vctrl;
            vctrl << values[1];
            fail(band_name(band) + " repeats " + vctrl.str() + " V");
        }
    }
    if (input.bad())
        throw std::runtime_error(name + ": read failed");

    VcoTable table;
    for (int band = 0; band < band_count; ++band) {
        if (bands[band].empty())
            throw std::runtime_error(name + ": " + band_name(band) + " is missing");
        std::vector<double> points;
        for (const auto &[vctrl, row] : bands[band]) {
            points.push_back(vctrl);
            table.freq_mhz[band].push_back(row.freq);
            if (width == 4)
                table.current_ma[band].push_back(row.current);
        }
        if (band == 0)
            table.vctrl_v = points;
        else if (points != table.vctrl_v)
            throw std::runtime_error(name + ": " + band_name(band) + " has other control points than band 0");
    }
    if (table.vctrl_v.size() < 2)
        throw std::runtime_error(name + ": fewer than two control points");
    return table;
}

VcoTable read_vco_table(const std::string &path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    return read_vco_table(input, path);
}

SearchResult search_bands(const std::array<double, band_count> &vmid_mhz, double target_mhz) {
    // a higher code is slower, so a bit is kept while the trial is still too fast
    int band = 0;
    for (int bit = 3; bit >= 0; --bit) {
        int trial = band | (1 << bit);
        if (vmid_mhz[trial] > target_mhz)
            band = trial;
    }
    if (band == band_count - 1)
        return {band, band};
    if (band == 0 && vmid_mhz[0] <= target_mhz)
        return {0, 0};
    return {band, band + 1};
}

VcoFigures measure_vco(const VcoTable &table, const VcoSettings &settings) {
    const std::vector<double> &points = table.vctrl_v;
    auto near = [](double a, double b) { return std::fabs(a - b) < 1e-6; };
    if (!near(points.front(), settings.vctrl_low_v) || !near(points.back(), settings.vctrl_high_v))
        throw std::runtime_error("the table must run from " + std::to_string(settings.vctrl_low_v) + " to " +
                                 std::to_string(settings.vctrl_high_v) + " V");

    VcoFigures figures;
    std::array<double, band_count> low{}, high{}, span{};
    for (int band = 0; band < band_count; ++band) {
        low[band] = table.freq_mhz[band].front();
        high[band] = table.freq_mhz[band].back();
        span[band] = high[band] - low[band];
        if (!(span[band] > 0))
            throw std::runtime_error(band_name(band) + " does not rise with VCTRL");
    }

    // VMID at both ends of its tolerance, each inside the lock window
    const double tolerance = settings.vmid_tolerance_pct / 100;
    if (!(tolerance >= 0 && tolerance < 1))
        throw std::runtime_error("the VMID tolerance must be 0 to 100 %");
    const std::array<double, 2> vmid_levels{settings.vmid_v * (1 - tolerance), settings.vmid_v * (1 + tolerance)};
    for (double level : vmid_levels)
        if (!(level > settings.lock_low_v && level < settings.lock_high_v))
            throw std::runtime_error("VMID of " + std::to_string(level) + " V is outside the lock window");
    std::array<std::array<double, band_count>, 2> vmid{}, reach{};
    for (std::size_t side = 0; side < vmid_levels.size(); ++side)
        for (int band = 0; band < band_count; ++band) {
            vmid[side][band] = table.frequency(band, vmid_levels[side]);
            double up = table.frequency(band, settings.lock_high_v) - vmid[side][band];
            double down = vmid[side][band] - table.frequency(band, settings.lock_low_v);
            reach[side][band] = std::min(up, down);
        }

    // range
    figures.f_low_mhz = *std::min_element(low.begin(), low.end());
    figures.f_high_mhz = *std::max_element(high.begin(), high.end());
    figures.fastest_search_mhz = *std::max_element(vmid[1].begin(), vmid[1].end());

    // overlap of adjacent codes
    auto meets_targets = [&](double a, double b) {
        return std::max(a, b) >= settings.target_low_mhz && std::min(a, b) <= settings.target_high_mhz;
    };
    bool any_pair = false;
    for (int band = 0; band + 1 < band_count; ++band) {
        int slow = band + 1;
        bool in_order = table.frequency(band, settings.vmid_v) > table.frequency(slow, settings.vmid_v);
        double inversion = 0;
        for (std::size_t j = 0; j < points.size(); ++j)
            inversion = std::max(inversion, table.freq_mhz[slow][j] - table.freq_mhz[band][j]);
        bool counts = meets_targets(low[band], high[slow]) ||
                      (meets_targets(low[band], high[band]) && meets_targets(low[slow], high[slow]));
        if (!counts)
            continue;
        double overlap = in_order ? high[slow] - low[band] : -inversion;
        double percent = 100 * overlap / std::max(span[band], span[slow]);
        if (!any_pair || percent < figures.overlap_pct) {
            figures.overlap_pct = percent;
            figures.overlap_band = band;
        }
        any_pair = true;
    }
    if (!any_pair)
        throw std::runtime_error("no pair of adjacent codes meets the target range");

    // reach margin over the targets and both VMID levels, and the bands that serve them
    std::array<bool, band_count> serves{};
    const double count_mhz = settings.fref_mhz / settings.count_divide;
    int target_steps = static_cast<int>(
        std::lround((settings.target_high_mhz - settings.target_low_mhz) / settings.target_step_mhz));
    bool first_target = true;
    for (std::size_t side = 0; side < vmid_levels.size(); ++side)
        for (int k = 0; k <= target_steps; ++k) {
            double target = settings.target_low_mhz + k * settings.target_step_mhz;
            const std::array<double, band_count> &at_vmid = vmid[side];
            SearchResult search = search_bands(at_vmid, target);
            double residual = search.fast_band == search.slow_band
                                  ? std::fabs(target - at_vmid[search.fast_band])
                                  : 0.5 * std::fabs(at_vmid[search.fast_band] - at_vmid[search.slow_band]);
            int weaker =
                reach[side][search.fast_band] <= reach[side][search.slow_band] ? search.fast_band : search.slow_band;
            double margin = reach[side][weaker] - residual - count_mhz - settings.drift_pct / 100 * target;
            double percent = 100 * margin / target;
            if (first_target || percent < figures.reach_margin_pct) {
                figures.reach_margin_pct = percent;
                figures.reach_target_mhz = target;
                figures.reach_band = weaker;
                figures.reach_vmid_v = vmid_levels[side];
            }
            first_target = false;
            serves[search.fast_band] = true;
            serves[search.slow_band] = true;
        }

    // gain over the lock window of the serving bands, between neighbouring points
    std::vector<double> lock_points{settings.lock_low_v};
    for (double v : points)
        if (v > settings.lock_low_v + 1e-9 && v < settings.lock_high_v - 1e-9)
            lock_points.push_back(v);
    lock_points.push_back(settings.lock_high_v);
    bool first_gain = true;
    for (int band = 0; band < band_count; ++band) {
        if (!serves[band])
            continue;
        for (std::size_t j = 0; j + 1 < lock_points.size(); ++j) {
            double f0 = table.frequency(band, lock_points[j]);
            double f1 = table.frequency(band, lock_points[j + 1]);
            double kvco = (f1 - f0) / (lock_points[j + 1] - lock_points[j]);
            double ratio = 0.5 * (f0 + f1) / settings.fref_mhz;
            double kvco_n = kvco / ratio;
            if (first_gain || kvco_n < figures.kvco_n_low_mhz_v)
                figures.kvco_n_low_mhz_v = kvco_n;
            if (first_gain || kvco_n > figures.kvco_n_high_mhz_v)
                figures.kvco_n_high_mhz_v = kvco_n;
            first_gain = false;
        }
    }

    // Relative gain (df/dV)/f between neighbouring points of the lock window, f the mean of the
    // two, over every band that reaches into the targets there, picked by the search or not.
    bool first_relative = true;
    for (int band = 0; band < band_count; ++band) {
        double slowest = table.frequency(band, settings.lock_low_v);
        double fastest = table.frequency(band, settings.lock_high_v);
        if (!meets_targets(slowest, fastest))
            continue;
        for (std::size_t j = 0; j + 1 < lock_points.size(); ++j) {
            double f0 = table.frequency(band, lock_points[j]);
            double f1 = table.frequency(band, lock_points[j + 1]);
            double gain = 100 * (f1 - f0) / (lock_points[j + 1] - lock_points[j]) / (0.5 * (f0 + f1));
            if (first_relative || gain < figures.gain_low_pct_v) {
                figures.gain_low_pct_v = gain;
                figures.gain_low_band = band;
            }
            first_relative = false;
        }
    }
    if (first_relative)
        throw std::runtime_error("no band reaches into the target range over the lock window");

    // ring supply current
    if (!table.current_ma[0].empty()) {
        figures.has_current = true;
        figures.ring_current_ma = -std::numeric_limits<double>::infinity();
        figures.ring_current_low_ma = std::numeric_limits<double>::infinity();
        for (const auto &currents : table.current_ma)
            for (double current : currents) {
                figures.ring_current_ma = std::max(figures.ring_current_ma, current);
                figures.ring_current_low_ma = std::min(figures.ring_current_low_ma, current);
            }
    }
    return figures;
}

double band0_repeat_pct(const VcoTable &table, std::istream &repeat, const std::string &name) {
    std::vector<std::vector<double>> readings;
    std::string line;
    int line_number = 0;
    while (std::getline(repeat, line)) {
        ++line_number;
        std::vector<double> values =
            read_point_line(line, name, line_number, 3, 4, "band vctrl_v freq_mhz [ring_current_ma]");
        if (!values.empty())
            readings.push_back(values);
    }
    if (repeat.bad())
        throw std::runtime_error(name + ": read failed");
    if (readings.empty())
        throw std::runtime_error(name + ": no repeat of band 0");
    if (readings.size() > 1)
        throw std::runtime_error(name + ": more than one repeat");
    const std::vector<double> &again = readings.front();
    if (again[0] != 0)
        throw std::runtime_error(name + ": the repeat is of " + band_name(static_cast<int>(again[0])) + ", not band 0");

    const std::vector<double> &points = table.vctrl_v;
    auto point = std::find_if(points.begin(), points.end(), [&](double v) { return std::fabs(v - again[1]) < 1e-6; });
    if (point == points.end()) {
        std::ostringstream vctrl;
        vctrl << again[1];
        throw std::runtime_error(name + ": band 0 has no first reading at " + vctrl.str() + " V");
    }
    double first = table.freq_mhz[0].at(point - points.begin());
    return 100 * std::fabs(again[2] - first) / first;
}

double band0_repeat_pct(const VcoTable &table, const std::string &path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    return band0_repeat_pct(table, input, path);
}

}  // namespace measure
