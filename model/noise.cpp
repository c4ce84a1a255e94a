#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "analysis.hpp"

namespace haifrac {

namespace {

// numeric rows of a file, each of exactly columns fields
std::vector<std::vector<double>> read_rows(const std::string &path, std::size_t columns) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<std::vector<double>> rows;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::string where = path + ":" + std::to_string(number_of_line);
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        std::istringstream fields(line);
        std::vector<double> row;
        for (std::string field; fields >> field;)
            row.push_back(parse_number(field, where));
        if (row.size() != columns)
            throw std::runtime_error(where + ": expected " + std::to_string(columns) + " numbers");
        rows.push_back(row);
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no data");
    return rows;
}

std::string beside(const std::string &base, const std::string &path) {
    if (path.empty() || path.front() == '/')
        return path;
    auto slash = base.rfind('/');
    return slash == std::string::npos ? path : base.substr(0, slash + 1) + path;
}

// Straight line through the lags of the edges of after that lie in (from, to), each against the
// nearest edge of reference, evaluated at time. A line rather than a mean, because a kick also
// moves slow nodes (the rail, the regulator), and the ring's frequency then creeps for tens of
// cycles; the line removes that creep from the step at the kick.
bool lag_at(const std::vector<double> &reference, const std::vector<double> &after, double from, double to,
            double time, double &lag) {
    std::vector<double> t, y;
    for (double edge : after) {
        if (edge <= from || edge >= to)
            continue;
        auto upper = std::lower_bound(reference.begin(), reference.end(), edge);
        double best = INFINITY;
        if (upper != reference.end())
            best = *upper - edge;
        if (upper != reference.begin() && std::fabs(*(upper - 1) - edge) < std::fabs(best))
            best = *(upper - 1) - edge;
        t.push_back(edge - time);
        y.push_back(-best);
    }
    const std::size_t n = t.size();
    if (n < 2)
        return false;
    double mean_t = 0, mean_y = 0;
    for (std::size_t i = 0; i < n; ++i) {
        mean_t += t[i] / n;
        mean_y += y[i] / n;
    }
    double sxx = 0, sxy = 0;
    for (std::size_t i = 0; i < n; ++i) {
        sxx += (t[i] - mean_t) * (t[i] - mean_t);
        sxy += (t[i] - mean_t) * (y[i] - mean_y);
    }
    lag = mean_y - sxy / sxx * mean_t;
    return true;
}

}  // namespace

std::vector<double> rising_edges(const std::vector<double> &time_s, const std::vector<double> &value,
                                 double threshold) {
    if (time_s.size() != value.size())
        throw std::runtime_error("time and value differ in length");
    std::vector<double> edges;
    for (std::size_t i = 1; i < value.size(); ++i)
        if (value[i - 1] < threshold && value[i] >= threshold)
            edges.push_back(time_s[i - 1] +
                            (threshold - value[i - 1]) / (value[i] - value[i - 1]) * (time_s[i] - time_s[i - 1]));
    return edges;
}

std::vector<Kick> impulse_sensitivity(const std::vector<double> &quiet_edges, const std::vector<double> &kicked_edges,
                                      const std::vector<double> &kick_times_s, const std::vector<double> &charges_c,
                                      double settle_s) {
    const std::size_t n = kick_times_s.size();
    if (n < 2)
        throw std::runtime_error("at least two kicks are needed");
    if (charges_c.size() != n)
        throw std::runtime_error("one charge is needed for each kick");
    for (double charge : charges_c)
        if (!(charge != 0) || !std::isfinite(charge))
            throw std::runtime_error("every kick's charge must be nonzero");
    if (quiet_edges.size() < 4 || kicked_edges.size() < 4)
        throw std::runtime_error("too few edges");
    if (!std::is_sorted(kick_times_s.begin(), kick_times_s.end()))
        throw std::runtime_error("the kick times must ascend");

    // the settled lag on either side of each kick, from the windows before and after it
    const double spacing = kick_times_s[1] - kick_times_s[0];
    const double period = (quiet_edges.back() - quiet_edges.front()) / static_cast<double>(quiet_edges.size() - 1);
    auto window = [&](std::size_t w, double at, double &lag) {
        double from = w == 0 ? kick_times_s[0] - spacing + settle_s : kick_times_s[w - 1] + settle_s;
        double to = w == n ? quiet_edges.back() + 1.0 : kick_times_s[w] - 0.25 * period;
        if (!lag_at(quiet_edges, kicked_edges, from, to, at, lag))
            throw std::runtime_error("fewer than two settled edges " +
                                     (w == 0 ? std::string("before the first kick") : "after kick " + std::to_string(w - 1)));
        if (std::fabs(lag) > 0.25 * period)
            throw std::runtime_error("the kicked run lags by more than a quarter cycle");
    };

    std::vector<Kick> kicks;
    for (std::size_t k = 0; k < n; ++k) {
        const double time = kick_times_s[k];
        double before = 0, after = 0;
        window(k, time, before);
        window(k + 1, time, after);
        // the kicked run's cycle around the kick, from its own edges
        auto next = std::upper_bound(kicked_edges.begin(), kicked_edges.end(), time);
        if (next == kicked_edges.begin() || next == kicked_edges.end())
            throw std::runtime_error("kick " + std::to_string(k) + " lies outside the run's edges");
        auto quiet_next = std::upper_bound(quiet_edges.begin(), quiet_edges.end(), time - before);
        if (quiet_next == quiet_edges.begin() || quiet_next == quiet_edges.end())
            throw std::runtime_error("kick " + std::to_string(k) + " lies outside the quiet run's edges");
        double local = *quiet_next - *(quiet_next - 1);
        double phase = 2.0 * M_PI * (time - *(next - 1)) / local;
        kicks.push_back({time, std::fmod(phase, 2.0 * M_PI), -2.0 * M_PI * (after - before) / local / charges_c[k], before});
    }
    return kicks;
}

double Spectrum::at(double f) const {
    if (f_hz.empty())
        throw std::runtime_error("empty spectrum");
    if (f_hz.size() == 1)
        return density.front();
    std::size_t i = static_cast<std::size_t>(std::upper_bound(f_hz.begin(), f_hz.end(), f) - f_hz.begin());
    i = std::min(std::max<std::size_t>(i, 1), f_hz.size() - 1) - 1;
    double a = std::log(density[i]), b = std::log(density[i + 1]);
    double x = (std::log(f) - std::log(f_hz[i])) / (std::log(f_hz[i + 1]) - std::log(f_hz[i]));
    return std::exp(a + x * (b - a));
}

double white_level(const Spectrum &spectrum) {
    double level = spectrum.density.front();
    for (std::size_t i = 0; i < spectrum.f_hz.size() && spectrum.f_hz[i] <= 30e6 * (1 + 1e-9); ++i)
        level = spectrum.density[i];
    return level;
}

Spectrum read_spectrum(const std::string &path) {
    Spectrum spectrum;
    for (const auto &row : read_rows(path, 2)) {
        if (!(row[0] > 0) || !(row[1] > 0))
            throw std::runtime_error(path + ": frequency and density must be positive");
        if (!spectrum.f_hz.empty() && !(row[0] > spectrum.f_hz.back()))
            throw std::runtime_error(path + ": frequencies must ascend");
        spectrum.f_hz.push_back(row[0]);
        spectrum.density.push_back(row[1] * row[1]);
    }
    if (spectrum.f_hz.size() < 2)
        throw std::runtime_error(path + ": at least two frequencies are needed");
    return spectrum;
}

double node_phase_noise(const std::vector<Kick> &kicks, const std::vector<Spectrum> &currents, double f) {
    if (kicks.size() != currents.size() || kicks.size() < 2)
        throw std::runtime_error("one noise spectrum is needed for each kick");
    std::vector<std::size_t> order(kicks.size());
    for (std::size_t i = 0; i < order.size(); ++i)
        order[i] = i;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return kicks[a].phase_rad < kicks[b].phase_rad; });

    // each kick's share of the cycle, half the way to either neighbour round the circle
    const std::size_t n = order.size();
    double white = 0, flicker = 0, total = 0;
    for (std::size_t j = 0; j < n; ++j) {
        double previous = kicks[order[(j + n - 1) % n]].phase_rad - (j == 0 ? 2.0 * M_PI : 0.0);
        double next = kicks[order[(j + 1) % n]].phase_rad + (j == n - 1 ? 2.0 * M_PI : 0.0);
        double share = 0.5 * (next - previous);
        const Kick &kick = kicks[order[j]];
        const Spectrum &current = currents[order[j]];
        double floor = white_level(current);
        double excess = std::max(current.at(f) - floor, 0.0);
        white += share * kick.h_rad_per_c * kick.h_rad_per_c * floor;
        flicker += share * kick.h_rad_per_c * std::sqrt(excess);
        total += share;
    }
    white /= total;
    flicker /= total;
    return (white + flicker * flicker) / std::pow(2.0 * M_PI * f, 2);
}

double integrate_log(const std::function<double(double)> &density, double f1, double f2, int per_decade) {
    if (!(f1 > 0) || !(f2 > f1))
        throw std::runtime_error("integration needs 0 < f1 < f2");
    int steps = std::max(2, static_cast<int>(std::ceil(per_decade * std::log10(f2 / f1))));
    const double step = std::log(f2 / f1) / steps;
    double sum = 0, previous = density(f1) * f1;
    for (int i = 1; i <= steps; ++i) {
        double f = f1 * std::exp(step * i);
        double value = density(f) * f;
        sum += 0.5 * (previous + value) * step;
        previous = value;
    }
    return sum;
}

double jitter_s(double phase_variance, double carrier_hz) { return std::sqrt(phase_variance) / (2.0 * M_PI * carrier_hz); }

// Branches from VCP: C2, R1 + C1 and R3 + C3, with VCTRL across C3. A noise voltage in series
// with R1 drives VCP through the R1 branch against the other two.
std::complex<double> r1_transfer(const Parameters &p, std::complex<double> s) {
    const std::complex<double> y1 = 1.0 / (p.r1_ohm + 1.0 / (s * p.c1_f));
    const std::complex<double> y2 = s * p.c2_f;
    const std::complex<double> y3 = 1.0 / (p.r3_ohm + 1.0 / (s * p.c3_f));
    const std::complex<double> divider = 1.0 / (1.0 + s * p.r3_ohm * p.c3_f);
    return divider * y1 / (y1 + y2 + y3);
}

std::complex<double> r3_transfer(const Parameters &p, std::complex<double> s) {
    const std::complex<double> y1 = 1.0 / (p.r1_ohm + 1.0 / (s * p.c1_f));
    const std::complex<double> y2 = s * p.c2_f;
    const std::complex<double> y3 = 1.0 / (p.r3_ohm + 1.0 / (s * p.c3_f));
    const std::complex<double> divider = 1.0 / (1.0 + s * p.r3_ohm * p.c3_f);
    return divider * (y1 + y2) / (y1 + y2 + y3);
}

double ring_to_output(double ring_phase, std::complex<double> g) { return ring_phase / std::norm(1.0 + g); }

double vctrl_to_output(double vctrl_density, double kvco_hz_v, double f, std::complex<double> g) {
    return vctrl_density * std::pow(kvco_hz_v / f, 2) / std::norm(1.0 + g);
}

double reference_to_output(double timing_density, double carrier_hz, std::complex<double> g) {
    return timing_density * std::pow(2.0 * M_PI * carrier_hz, 2) * std::norm(g / (1.0 + g));
}

NoiseInputs NoiseInputs::read(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    NoiseInputs inputs;
    std::vector<std::map<std::string, std::string>> blocks;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::string where = path + ":" + std::to_string(number_of_line);
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        auto equals = line.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + ": expected 'name = value'");
        std::string name = trim(line.substr(0, equals)), value = trim(line.substr(equals + 1));
        if (name.empty() || value.empty())
            throw std::runtime_error(where + ": expected 'name = value'");
        if (name == "reference_jitter_s") {
            if (!blocks.empty() || inputs.reference_jitter_s >= 0)
                throw std::runtime_error(where + ": reference_jitter_s goes once, before the targets");
            inputs.reference_jitter_s = parse_number(value, where);
            if (!(inputs.reference_jitter_s >= 0))
                throw std::runtime_error(where + ": reference_jitter_s must not be negative");
            continue;
        }
        if (name == "target")
            blocks.emplace_back();
        if (blocks.empty())
            throw std::runtime_error(where + ": " + name + " before the first target");
        if (!blocks.back().emplace(name, value).second)
            throw std::runtime_error(where + ": " + name + " given twice for one target");
    }
    if (inputs.reference_jitter_s < 0)
        throw std::runtime_error(path + ": reference_jitter_s is missing");
    if (blocks.empty())
        throw std::runtime_error(path + ": no target");

    const std::set<std::string> known = {"target", "target_mhz", "band", "vctrl_v", "ring_mhz", "kt_hz_a",
                                         "kvreg_hz_v", "isf", "stage_noise", "tail_noise", "vreg_noise", "pump_noise"};
    for (const auto &block : blocks) {
        for (const auto &name : known)
            if (!block.count(name))
                throw std::runtime_error(path + ": target " + block.at("target") + " has no " + name);
        for (const auto &[name, value] : block)
            if (!known.count(name))
                throw std::runtime_error(path + ": unknown name " + name);
        auto number = [&](const std::string &name) { return parse_number(block.at(name), path + ": " + name); };

        NoiseTarget target;
        target.name = block.at("target");
        target.target_hz = number("target_mhz") * 1e6;
        double band = number("band");
        if (band < 0 || band > 15 || band != std::floor(band))
            throw std::runtime_error(path + ": band must be 0 to 15");
        target.band = static_cast<unsigned>(band);
        target.vctrl_v = number("vctrl_v");
        target.ring_hz = number("ring_mhz") * 1e6;
        target.kt_hz_a = number("kt_hz_a");
        target.kvreg_hz_v = number("kvreg_hz_v");
        if (!(target.target_hz > 0) || !(target.ring_hz > 0))
            throw std::runtime_error(path + ": target " + target.name + " needs positive frequencies");

        std::string isf = beside(path, block.at("isf"));
        for (const auto &row : read_rows(isf, 3))
            target.kicks.push_back({row[0], row[1], row[2], 0.0});
        if (target.kicks.size() < 2)
            throw std::runtime_error(isf + ": at least two kicks are needed");

        std::string stage = beside(path, block.at("stage_noise"));
        std::vector<std::vector<std::pair<double, double>>> points(target.kicks.size());
        for (const auto &row : read_rows(stage, 3)) {
            if (row[0] < 0 || row[0] != std::floor(row[0]) || row[0] >= static_cast<double>(points.size()))
                throw std::runtime_error(stage + ": kick index " + std::to_string(row[0]) + " out of range");
            points[static_cast<std::size_t>(row[0])].push_back({row[1], row[2]});
        }
        for (std::size_t k = 0; k < points.size(); ++k) {
            Spectrum spectrum;
            for (const auto &[f, density] : points[k]) {
                if (!(f > 0) || !(density > 0) || (!spectrum.f_hz.empty() && !(f > spectrum.f_hz.back())))
                    throw std::runtime_error(stage + ": kick " + std::to_string(k) +
                                             " needs positive densities at ascending frequencies");
                spectrum.f_hz.push_back(f);
                spectrum.density.push_back(density * density);
            }
            if (spectrum.f_hz.size() < 2)
                throw std::runtime_error(stage + ": kick " + std::to_string(k) + " has too few frequencies");
            target.stage_noise.push_back(spectrum);
        }
        target.tail_noise = read_spectrum(beside(path, block.at("tail_noise")));
        target.vreg_noise = read_spectrum(beside(path, block.at("vreg_noise")));
        target.pump_noise = read_spectrum(beside(path, block.at("pump_noise")));
        inputs.targets.push_back(target);
    }
    return inputs;
}

double free_running_phase_noise(const NoiseTarget &target, double f) {
    return 3.0 * node_phase_noise(target.kicks, target.stage_noise, f) +
           target.kt_hz_a * target.kt_hz_a * target.tail_noise.at(f) / (f * f);
}

std::vector<NoiseSource> noise_sources(const NoiseTarget &target, const Parameters &parameters,
                                       double reference_jitter_s, const std::function<std::complex<double>(double)> &g,
                                       double kvco_hz_v, double temperature_k) {
    if (!(target.pump_duty >= 0 && target.pump_duty <= 1))
        throw std::runtime_error("the pump's duty must be 0 to 1");
    const double boltzmann = 1.380649e-23;
    const double carrier = target.target_hz;
    // the ring's phase noise scales as the carrier squared at a given offset
    const double scale = std::pow(carrier / target.ring_hz, 2);
    std::vector<NoiseSource> sources;
    sources.push_back({"ring_stages", [&target, g, scale](double f) {
                           return ring_to_output(scale * 3.0 * node_phase_noise(target.kicks, target.stage_noise, f), g(f));
                       }});
    sources.push_back({"ring_tail", [&target, g, scale](double f) {
                           return ring_to_output(scale * target.kt_hz_a * target.kt_hz_a * target.tail_noise.at(f) / (f * f), g(f));
                       }});
    sources.push_back({"regulator", [&target, g, scale](double f) {
                           return ring_to_output(scale * target.kvreg_hz_v * target.kvreg_hz_v * target.vreg_noise.at(f) / (f * f), g(f));
                       }});
    // The pump adds its noise only while a source is on, for the reset overlap and the phase
    // error, so its white part is weighted by the duty and its slow part by the duty squared.
    sources.push_back({"pump", [&target, g, &parameters, kvco_hz_v](double f) {
                           const Spectrum &pump = target.pump_noise;
                           double floor = white_level(pump);
                           double current = target.pump_duty * floor +
                                            target.pump_duty * target.pump_duty * std::max(pump.at(f) - floor, 0.0);
                           std::complex<double> s(0.0, 2.0 * M_PI * f);
                           double vctrl = current * std::norm(filter_impedance(parameters, s));
                           return vctrl_to_output(vctrl, kvco_hz_v, f, g(f));
                       }});
    const double thermal = 4.0 * boltzmann * temperature_k;
    sources.push_back({"filter", [g, &parameters, kvco_hz_v, thermal](double f) {
                           std::complex<double> s(0.0, 2.0 * M_PI * f);
                           double vctrl = thermal * (parameters.r1_ohm * std::norm(r1_transfer(parameters, s)) +
                                                     parameters.r3_ohm * std::norm(r3_transfer(parameters, s)));
                           return vctrl_to_output(vctrl, kvco_hz_v, f, g(f));
                       }});
    // each reference edge's timing error is white up to half the reference
    const double timing = 2.0 * reference_jitter_s * reference_jitter_s / parameters.fref_hz;
    sources.push_back({"reference", [g, timing, carrier](double f) { return reference_to_output(timing, carrier, g(f)); }});
    return sources;
}

std::size_t worst_index(const std::vector<double> &values) {
    if (values.empty())
        throw std::runtime_error("no values");
    std::size_t worst = 0;
    for (std::size_t i = 1; i < values.size(); ++i)
        if (values[i] > values[worst])
            worst = i;
    return worst;
}

unsigned searched_band(const BandTable &bands, double vmid_v, double target_hz) {
    // a higher band is slower, so a bit is kept while the trial is still too fast
    unsigned band = 0;
    for (int bit = 3; bit >= 0; --bit) {
        unsigned trial = band | (1u << bit);
        if (bands.frequency(trial, vmid_v) > target_hz)
            band = trial;
    }
    if (band == 15 || (band == 0 && bands.frequency(0, vmid_v) <= target_hz))
        return band;
    double fast = std::fabs(bands.frequency(band, vmid_v) - target_hz);
    double slow = std::fabs(bands.frequency(band + 1, vmid_v) - target_hz);
    return slow < fast ? band + 1 : band;
}

double lock_vctrl(const BandTable &bands, unsigned band, double target_hz) {
    const auto &v = bands.vctrl_v;
    const auto &f = bands.freq_hz.at(band);
    for (std::size_t i = 1; i < f.size(); ++i)
        if (!(f[i] > f[i - 1]))
            throw std::runtime_error("band " + std::to_string(band) + " does not rise with VCTRL");
    // the segment that holds the target, or the end segment on its side
    std::size_t upper = 1;
    while (upper + 1 < f.size() && f[upper] < target_hz)
        ++upper;
    return v[upper - 1] + (target_hz - f[upper - 1]) / (f[upper] - f[upper - 1]) * (v[upper] - v[upper - 1]);
}

LockPoint lowest_lock(const BandTable &bands, double vmid_v, double low_hz, double high_hz, double step_hz) {
    if (!(step_hz > 0) || !(high_hz >= low_hz))
        throw std::runtime_error("the target range is empty");
    LockPoint lowest{low_hz, 0, INFINITY};
    for (double target = low_hz; target <= high_hz + 0.5 * step_hz; target += step_hz) {
        double clipped = std::min(target, high_hz);
        unsigned band = searched_band(bands, vmid_v, clipped);
        double vctrl = lock_vctrl(bands, band, clipped);
        if (vctrl < lowest.vctrl_v)
            lowest = {clipped, band, vctrl};
    }
    return lowest;
}

}  // namespace haifrac
