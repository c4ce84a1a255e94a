#include <cmath>
#include <cstdio>
#include <algorithm>
#include <ctime>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "filter_fit.hpp"
#include "loop_model.hpp"
#include "noise.hpp"
#include "spectrum.hpp"

using namespace haifrac;

namespace {

std::map<std::string, std::string> options(int argc, char **argv, int first) {
    std::map<std::string, std::string> found;
    for (int i = first; i < argc; ++i) {
        std::string name = argv[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= argc)
            throw std::runtime_error("expected --name value, got '" + name + "'");
        found[name.substr(2)] = argv[++i];
    }
    return found;
}

std::string required(const std::map<std::string, std::string> &found, const std::string &name) {
    auto it = found.find(name);
    if (it == found.end())
        throw std::runtime_error("--" + name + " is required");
    return it->second;
}

// a whole option as a finite number
double number(const std::map<std::string, std::string> &found, const std::string &name) {
    return parse_number(required(found, name), "--" + name);
}

// bring-up as the C code does it: word, enable, start; returns the time of the start write
double start(Loop &loop, double target_hz, double fref) {
    const std::uint32_t cycle = 1048573;
    double ratio = target_hz / fref;
    auto nint = static_cast<std::uint32_t>(std::floor(ratio));
    auto frac = static_cast<std::uint32_t>(std::llround((ratio - nint) * cycle));
    if (frac >= cycle) {
        frac -= cycle;
        ++nint;
    }
    loop.write_register(1, nint);
    loop.write_register(2, frac);
    loop.write_register(0, 9);
    double now = loop.now();
    loop.write_register(0, 11);
    return now;
}

struct Landing {
    double target_hz;
    double lock_time_s = -1.0;
    unsigned band = 0;
    double vctrl = 0.0;
    unsigned icp = icp_reset_code;
    bool calibration_error = false;
    double mean_error_s = 0.0;  // mean magnitude of the phase error over the last 5 us
};

// start, search, release and lock at one target, watched for 60 us
Landing land(const Parameters &parameters, const StartupTrace &startup, double target_hz) {
    Loop loop(parameters);
    loop.set_startup(startup);
    Landing landing{target_hz};
    double vctrl_sum = 0.0;
    int vctrl_count = 0;
    const double watch = 60e-6, averaged = 5e-6;
    double error_sum = 0.0;
    int error_count = 0;

    double start_time = start(loop, target_hz, parameters.fref_hz);
    loop.on_reference_edge([&](double time) {
        if (time > start_time + watch - averaged) {
            vctrl_sum += loop.vctrl();
            ++vctrl_count;
        }
    });
    loop.run_for(watch - (loop.now() - start_time));

    const double unit_interval = 1.0 / target_hz;
    double last_large = start_time;
    for (const auto &sample : loop.phase_samples()) {
        if (std::fabs(sample.error_s) > 2.5 * unit_interval)
            last_large = sample.reference_s;
        if (sample.reference_s > start_time + watch - averaged) {
            error_sum += std::fabs(sample.error_s);
            ++error_count;
        }
    }

    landing.band = loop.band();
    landing.vctrl = vctrl_sum / vctrl_count;
    landing.mean_error_s = error_count > 0 ? error_sum / error_count : 0.0;
    landing.icp = loop.icp_code();
    landing.calibration_error = (loop.read_register(6) >> 3) & 1u;
    if (loop.locked() && !((loop.read_register(6) >> 1) & 1u))
        landing.lock_time_s = std::max(loop.lock_rise_s(), last_large) - start_time;
    return landing;
}

// output phase at the reference edges of a settled loop at N = 16, X, in radians
double spur_dbc(const Parameters &parameters, const StartupTrace &startup, std::uint32_t x, double &frequency_hz,
                bool &locked) {
    const std::uint32_t cycle = 1048573;
    const std::size_t record = 1u << 15;
    Loop loop(parameters);
    loop.set_startup(startup);
    loop.write_register(1, 16);
    loop.write_register(2, x);
    loop.write_register(0, 9);
    loop.write_register(0, 11);
    loop.run_for(50e-6);
    locked = loop.locked();

    const double ratio = 16.0 + static_cast<double>(x) / cycle;
    std::vector<double> phase;
    double first = loop.output_cycles();
    loop.on_reference_edge([&](double) {
        if (phase.size() < record)
            phase.push_back(2.0 * M_PI * (loop.output_cycles() - first - ratio * static_cast<double>(phase.size())));
    });
    loop.run_for((record + 2) / parameters.fref_hz);
    locked = locked && loop.locked() && !((loop.read_register(6) >> 1) & 1u);

    Tone tone = largest_tone(phase, parameters.fref_hz, 10e3, 25e6);
    frequency_hz = tone.frequency_hz;
    return 20.0 * std::log10(tone.amplitude / 2.0);
}

int loop_figures(const std::map<std::string, std::string> &found) {
    Parameters parameters = Parameters::read(required(found, "params"));
    StartupTrace startup = StartupTrace::read(required(found, "startup"));
    const double icp_mean = 0.5 * (parameters.icp_up_a + parameters.icp_down_a);
    std::printf("startup_settled_us = %.3f\n", startup.settled_s() * 1e6);

    // A start-up that outlasts the sequencer's wait shows as a search that ends elsewhere than
    // from a settled start, even where the loop still locks in the other band. The search counts
    // CKQ = CKOUT/8 over 64 reference cycles, 8 f/fref, and each count is off by up to one edge,
    // so between two bands whose settled counts at VMID lie less than two counts apart in their
    // distance from the target, the ring's phase at the windows decides; such a tie is printed
    // and is not a moved start. A slow start pushes the search by a whole band step, 3 to 8
    // counts at 640 MHz.
    auto count_distance = [&](unsigned band, double target) {
        return 8.0 * std::fabs(parameters.bands.frequency(band, parameters.vmid_v) - target) / parameters.fref_hz;
    };
    std::vector<Landing> landings;
    unsigned moved = 0;
    for (double target : {640e6, 800e6, 960e6}) {
        landings.push_back(land(parameters, startup, target));
        unsigned settled = land(parameters, StartupTrace::settled(), target).band;
        unsigned band = landings.back().band;
        if (band == settled)
            continue;
        int mhz = static_cast<int>(std::lround(target * 1e-6));
        double excess = count_distance(band, target) - count_distance(settled, target);
        std::printf("target_%d_band_settled_start = %u\n", mhz, settled);
        std::printf("target_%d_count_excess = %.2f\n", mhz, excess);
        if (excess >= 2.0)
            ++moved;
    }
    std::printf("startup_band_moved = %u\n", moved);

    // linear loop where each target lands, none where it does not lock
    for (const auto &landing : landings) {
        int mhz = static_cast<int>(std::lround(landing.target_hz * 1e-6));
        std::printf("target_%d_band = %u\n", mhz, landing.band);
        std::printf("target_%d_vctrl_v = %.4f\n", mhz, landing.vctrl);
        std::printf("target_%d_icp_code = %u\n", mhz, landing.icp);
        if (landing.lock_time_s < 0.0) {
            std::printf("bandwidth_mhz = inf\n");
            std::printf("phase_margin_deg = inf\n");
            continue;
        }
        LinearLoop linear{icp_mean * pump_trim(landing.icp),
                          tuning_slope(parameters.bands, landing.band, landing.vctrl),
                          landing.target_hz / parameters.fref_hz, parameters};
        std::printf("target_%d_kvco_mhz_v = %.2f\n", mhz, linear.kvco_hz_v * 1e-6);
        std::printf("bandwidth_mhz = %.4f\n", linear.crossover_hz() * 1e-6);
        std::printf("phase_margin_deg = %.2f\n", linear.phase_margin_deg());
    }

    for (const auto &landing : landings) {
        int mhz = static_cast<int>(std::lround(landing.target_hz * 1e-6));
        if (landing.calibration_error)
            std::printf("target_%d_calibration_error = 1\n", mhz);
        // a target that never locks has no lock time, and inf leaves the row unmet
        if (landing.lock_time_s < 0.0) {
            std::printf("target_%d_locked = 0\n", mhz);
            std::printf("lock_time_us = inf\n");
        } else {
            std::printf("lock_time_us = %.3f\n", landing.lock_time_s * 1e6);
        }
    }

    const std::uint32_t cycle = 1048573;
    for (std::uint32_t x : {1u, 2097u, 10486u, 262143u, 524286u, 524287u, cycle - 2097u, cycle - 1u}) {
        double frequency = 0.0;
        bool locked = false;
        double dbc = spur_dbc(parameters, startup, x, frequency, locked);
        if (!locked) {
            std::printf("spur_x%u_locked = 0\n", x);
            std::printf("frac_spur_dbc = inf\n");
            continue;
        }
        std::printf("spur_x%u_khz = %.1f\n", x, frequency * 1e-3);
        std::printf("frac_spur_dbc = %.2f\n", dbc);
    }
    return 0;
}

int agree(const std::map<std::string, std::string> &found) {
    Parameters parameters = Parameters::read(required(found, "params"));
    auto ratios = read_ratios(required(found, "ratios"));
    auto measured = read_phase_samples(required(found, "measured"));

    Agreement settings;
    settings.band = static_cast<unsigned>(std::stoul(required(found, "band")));
    settings.preset_vctrl_v = std::stod(required(found, "vctrl"));
    if (found.count("step"))
        settings.step_s = std::stod(found.at("step"));
    if (found.count("window"))
        settings.window_s = std::stod(found.at("window"));
    if (settings.band > 15)
        throw std::runtime_error("--band must be 0 to 15");
    if (found.count("frequency-error") && found.count("preset-frequency"))
        throw std::runtime_error("give --frequency-error or --preset-frequency, not both");
    if (found.count("frequency-error"))
        settings.frequency_error = std::stod(found.at("frequency-error"));

    // the core's own oscillator frequency at the preset, against the band table there
    if (found.count("preset-frequency"))
        settings.frequency_error = std::stod(found.at("preset-frequency")) /
                                   parameters.bands.frequency(settings.band, settings.preset_vctrl_v) - 1.0;
    std::printf("agreement_frequency_error_ppm = %.1f\n", settings.frequency_error * 1e6);
    settings.reference_first_s = measured.front().reference_s;

    auto model = replay(parameters, settings, ratios);
    std::printf("agreement_pct = %.2f\n", agreement_pct(model, measured, settings));
    std::printf("agreement_cycles = %zu\n", model.size());
    return 0;
}

int fit(const std::map<std::string, std::string> &found) {
    auto responses = read_filter_response(required(found, "response"));
    FilterElements e = fit_filter(responses, 1e5, 1e7);

    // the fitted transimpedance against the run at every frequency
    double worst_db = 0.0;
    for (const auto &response : responses) {
        double db = 20.0 * std::log10(std::abs(transimpedance(e, response.f_hz)) / std::abs(response.vctrl_a));
        if (std::fabs(db) > std::fabs(worst_db))
            worst_db = db;
    }
    std::printf("r1_kohm = %.5f\n", e.r1_ohm * 1e-3);
    std::printf("c1_pf = %.5f\n", e.c1_f * 1e12);
    std::printf("c2_pf = %.5f\n", e.c2_f * 1e12);
    std::printf("r3_kohm = %.5f\n", e.r3_ohm * 1e-3);
    std::printf("c3_pf = %.5f\n", e.c3_f * 1e12);
    std::printf("# filter_fit_error_db = %.4f\n", worst_db);
    if (std::fabs(worst_db) > 0.5)
        throw std::runtime_error("the fitted filter misses the run by " + std::to_string(worst_db) + " dB");
    return 0;
}

// the linear loop's sensitivity |1 / (1 + G)| at one frequency, with the pump at its reset trim
int sensitivity(const std::map<std::string, std::string> &found) {
    Parameters parameters = Parameters::read(required(found, "params"), false);
    const double kvco = number(found, "kvco");
    const double ratio = number(found, "ratio");
    const double frequency = number(found, "frequency");
    if (!(kvco > 0.0) || !(ratio > 0.0) || !(frequency > 0.0))
        throw std::runtime_error("--kvco, --ratio and --frequency must be positive");

    LinearLoop linear{0.5 * (parameters.icp_up_a + parameters.icp_down_a) * pump_trim(icp_reset_code), kvco, ratio,
                      parameters};
    const std::complex<double> gain = linear.open_loop(frequency);
    std::printf("bandwidth_mhz = %.4f\n", linear.crossover_hz() * 1e-6);
    std::printf("phase_margin_deg = %.2f\n", linear.phase_margin_deg());
    std::printf("open_loop_db = %.3f\n", 20.0 * std::log10(std::abs(gain)));
    std::printf("open_loop_deg = %.2f\n", std::arg(gain) * 180.0 / M_PI);
    std::printf("sensitivity = %.4f\n", 1.0 / std::abs(1.0 + gain));
    return 0;
}

// lock points of the random-jitter runs from the band table: 640, 819.2 and 960 MHz and the
// target with the lowest lock VCTRL, 'name target_mhz band vctrl_v' lines
int noise_targets(const std::map<std::string, std::string> &found) {
    Parameters parameters = Parameters::read(required(found, "params"));
    auto print = [&](const char *name, double target) {
        unsigned band = searched_band(parameters.bands, parameters.vmid_v, target);
        std::printf("%s %.4f %u %.4f\n", name, target * 1e-6, band, lock_vctrl(parameters.bands, band, target));
    };
    print("640", 640e6);
    print("819p2", 819.2e6);
    print("960", 960e6);
    LockPoint lowest = lowest_lock(parameters.bands, parameters.vmid_v, 640e6, 960e6, 0.1e6);
    print("lowest_vctrl", lowest.target_hz);
    return 0;
}

// columns of a waveform file, 'time value...' lines
std::vector<std::vector<double>> read_columns(const std::string &path, std::size_t columns) {
    std::FILE *file = std::fopen(path.c_str(), "r");
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<std::vector<double>> data(columns);
    char line[4096];
    int number_of_line = 0;
    while (std::fgets(line, sizeof line, file)) {
        ++number_of_line;
        std::vector<double> row;
        char *cursor = line;
        for (;;) {
            char *end = nullptr;
            double value = std::strtod(cursor, &end);
            if (end == cursor)
                break;
            row.push_back(value);
            cursor = end;
        }
        while (*cursor == ' ' || *cursor == '\t' || *cursor == '\r' || *cursor == '\n')
            ++cursor;
        if (row.empty() && *cursor == '\0')
            continue;
        if (row.size() != columns || *cursor != '\0') {
            std::fclose(file);
            throw std::runtime_error(path + ":" + std::to_string(number_of_line) + ": expected " +
                                     std::to_string(columns) + " numbers");
        }
        for (std::size_t c = 0; c < columns; ++c)
            data[c].push_back(row[c]);
    }
    std::fclose(file);
    if (data[0].size() < 2)
        throw std::runtime_error(path + ": no waveform");
    return data;
}

double interpolate(const std::vector<double> &x, const std::vector<double> &y, double at) {
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    if (upper == x.begin() || upper == x.end())
        throw std::runtime_error("time outside the waveform");
    std::size_t i = static_cast<std::size_t>(upper - x.begin());
    return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / (x[i] - x[i - 1]);
}

// Impulse sensitivity from a quiet and a kicked run of STAGE1, whose files hold 'time stage1
// stage2 stage3 rail vreg' lines, and the bias point of each kick from the quiet run at the
// kick's phase
int isf(const std::map<std::string, std::string> &found) {
    auto quiet = read_columns(required(found, "quiet"), 6);
    auto kicked = read_columns(required(found, "kicked"), 6);
    const double charge = number(found, "charge");
    const double settle_cycles = number(found, "settle-cycles");
    // 'time_ns sign' lines, the sign of each kick's charge
    auto kick_columns = read_columns(required(found, "kicks"), 2);
    std::vector<double> kick_times = kick_columns[0], charges = kick_columns[1];
    for (double &time : kick_times)
        time *= 1e-9;
    for (double &sign : charges) {
        if (sign != 1 && sign != -1)
            throw std::runtime_error("a kick's sign must be 1 or -1");
        sign *= charge;
    }

    // threshold at the middle of STAGE1's swing over the kicks
    double low = INFINITY, high = -INFINITY;
    for (std::size_t i = 0; i < quiet[0].size(); ++i)
        if (quiet[0][i] > kick_times.front()) {
            low = std::min(low, quiet[1][i]);
            high = std::max(high, quiet[1][i]);
        }
    if (!(high - low > 0.1))
        throw std::runtime_error("STAGE1 does not swing in the quiet run");
    const double threshold = 0.5 * (low + high);
    auto quiet_edges = rising_edges(quiet[0], quiet[1], threshold);
    auto kicked_edges = rising_edges(kicked[0], kicked[1], threshold);
    if (quiet_edges.size() < 4)
        throw std::runtime_error("too few edges in the quiet run");
    const double period = (quiet_edges.back() - quiet_edges.front()) / static_cast<double>(quiet_edges.size() - 1);
    auto kicks = impulse_sensitivity(quiet_edges, kicked_edges, kick_times, charges, settle_cycles * period);

    // the kicks must spread over the cycle
    std::vector<double> phases;
    for (const auto &kick : kicks)
        phases.push_back(kick.phase_rad);
    std::sort(phases.begin(), phases.end());
    double gap = phases.front() + 2.0 * M_PI - phases.back();
    for (std::size_t k = 1; k < phases.size(); ++k)
        gap = std::max(gap, phases[k] - phases[k - 1]);
    std::printf("isf_largest_gap_rad = %.4f\n", gap);
    if (gap > 0.75)
        throw std::runtime_error("the kicks leave a gap of " + std::to_string(gap) + " rad in the cycle");

    std::FILE *isf_file = std::fopen(required(found, "isf").c_str(), "w");
    std::FILE *bias_file = std::fopen(required(found, "bias").c_str(), "w");
    if (!isf_file || !bias_file)
        throw std::runtime_error("cannot write the kick files");
    double largest = 0, mean = 0;
    for (std::size_t k = 0; k < kicks.size(); ++k) {
        std::fprintf(isf_file, "%.6e %.6f %.6e\n", kicks[k].time_s, kicks[k].phase_rad, kicks[k].h_rad_per_c);
        double at = kicks[k].time_s - kicks[k].delay_before_s;
        std::fprintf(bias_file, "%zu", k);
        for (std::size_t c = 1; c < 6; ++c)
            std::fprintf(bias_file, " %.6f", interpolate(quiet[0], quiet[c], at));
        std::fprintf(bias_file, "\n");
        largest = std::max(largest, std::fabs(kicks[k].h_rad_per_c));
        mean += kicks[k].h_rad_per_c / static_cast<double>(kicks.size());
    }
    std::fclose(isf_file);
    std::fclose(bias_file);
    std::printf("isf_kicks = %zu\n", kicks.size());
    std::printf("isf_period_ps = %.3f\n", period * 1e12);
    std::printf("isf_largest_rad_per_fc = %.5f\n", largest * 1e-15);
    std::printf("isf_mean_rad_per_fc = %.5f\n", mean * 1e-15);
    return 0;
}

// random jitter from the measured noise and sensitivities through the linear loop at each lock point
int noise(const std::map<std::string, std::string> &found) {
    Parameters parameters = Parameters::read(required(found, "params"));
    NoiseInputs inputs = NoiseInputs::read(required(found, "inputs"));
    const double temperature = found.count("temperature") ? number(found, "temperature") : 27.0;
    const double low = 10e3, high = 25e6;
    const double icp_mean = 0.5 * (parameters.icp_up_a + parameters.icp_down_a);

    std::printf("rj_method = estimate from simulated impulse sensitivity and device noise\n");
    std::printf("rj_from_hz = %.0f\n", low);
    std::printf("rj_to_hz = %.0f\n", high);
    std::printf("rj_reference_edge_fs = %.2f\n", inputs.reference_jitter_s * 1e15);
    std::printf("note: the pump's noise is that of both sources on, weighted by the share of the reference cycle in "
                "which the pump is on (the reset overlap and the mean phase error), its flicker by that share squared\n");
    std::vector<double> totals;
    std::vector<std::vector<std::pair<std::string, double>>> by_source;
    for (auto &target : inputs.targets) {
        // the loop's own ICP code and phase error at this target
        Landing landing = land(parameters, StartupTrace::settled(), target.target_hz);
        if (landing.lock_time_s < 0.0)
            throw std::runtime_error("the model does not lock at " + target.name);
        target.pump_duty = std::min(1.0, (parameters.reset_delay_s + landing.mean_error_s) * parameters.fref_hz);
        const double kvco = tuning_slope(parameters.bands, target.band, target.vctrl_v);
        LinearLoop linear{icp_mean * pump_trim(landing.icp), kvco, target.target_hz / parameters.fref_hz, parameters};
        auto g = [&linear](double f) { return linear.open_loop(f); };

        const char *name = target.name.c_str();
        std::printf("rj_%s_target_mhz = %.4f\n", name, target.target_hz * 1e-6);
        std::printf("rj_%s_band = %u\n", name, target.band);
        std::printf("rj_%s_vctrl_v = %.4f\n", name, target.vctrl_v);
        std::printf("rj_%s_icp_code = %u\n", name, landing.icp);
        std::printf("rj_%s_pump_duty = %.4f\n", name, target.pump_duty);
        std::printf("rj_%s_bandwidth_mhz = %.4f\n", name, linear.crossover_hz() * 1e-6);
        std::printf("rj_%s_ring_mhz = %.3f\n", name, target.ring_hz * 1e-6);
        std::printf("rj_%s_tail_gain_mhz_ua = %.4f\n", name, target.kt_hz_a * 1e-12);
        std::printf("rj_%s_vreg_gain_mhz_v = %.2f\n", name, target.kvreg_hz_v * 1e-6);
        for (double f : {10e3, 1e6})
            std::printf("rj_%s_tail_noise_%.0fkhz_pa = %.1f\n", name, f * 1e-3, std::sqrt(target.tail_noise.at(f)) * 1e12);
        for (double f : {10e3, 100e3, 1e6})
            std::printf("ring_l_%s_%.0fkhz_dbc = %.2f\n", name, f * 1e-3,
                        10.0 * std::log10(0.5 * free_running_phase_noise(target, f) *
                                          std::pow(target.target_hz / target.ring_hz, 2)));
        auto sources = noise_sources(target, parameters, inputs.reference_jitter_s, g, kvco, temperature + 273.15);
        double total = 0;
        by_source.emplace_back();
        for (const auto &source : sources) {
            double variance = integrate_log(source.density, low, high);
            total += variance;
            double ps = jitter_s(variance, target.target_hz) * 1e12;
            by_source.back().push_back({source.name, ps});
            std::printf("rj_%s_%s_ps = %.3f\n", name, source.name.c_str(), ps);
        }
        totals.push_back(jitter_s(total, target.target_hz) * 1e12);
        std::printf("rj_%s_ps = %.3f\n", name, totals.back());
    }

    std::size_t worst = worst_index(totals);
    std::printf("rj_worst_target_mhz = %.4f\n", inputs.targets[worst].target_hz * 1e-6);
    for (const auto &[source, ps] : by_source[worst])
        std::printf("rj_%s_ps = %.3f\n", source.c_str(), ps);
    std::printf("rj_ps = %.3f\n", totals[worst]);
    return 0;
}

int benchmark(const std::map<std::string, std::string> &found) {
    Parameters parameters = Parameters::read(required(found, "params"));
    Loop loop(parameters);
    if (found.count("startup"))
        loop.set_startup(StartupTrace::read(found.at("startup")));
    start(loop, 819.2e6, parameters.fref_hz);
    loop.run_for(30e-6);

    std::clock_t begin = std::clock();
    loop.run_for(1e-3);
    double cpu = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;

    std::printf("benchmark_simulated_ms = %.3f\n", 1.0);
    std::printf("benchmark_cpu_s = %.3f\n", cpu);
    std::printf("benchmark_band = %u\n", loop.band());
    std::printf("benchmark_lock = %d\n", loop.locked() ? 1 : 0);
    return loop.locked() ? 0 : 1;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        if (argc < 2)
            throw std::runtime_error("usage: haifracmodel loop|agree|fit-filter|sensitivity|benchmark|noise-targets|isf|noise --name value ...");
        std::string command = argv[1];
        auto found = options(argc, argv, 2);
        if (command == "loop")
            return loop_figures(found);
        if (command == "agree")
            return agree(found);
        if (command == "fit-filter")
            return fit(found);
        if (command == "sensitivity")
            return sensitivity(found);
        if (command == "benchmark")
            return benchmark(found);
        if (command == "noise-targets")
            return noise_targets(found);
        if (command == "isf")
            return isf(found);
        if (command == "noise")
            return noise(found);
        throw std::runtime_error("unknown command " + command);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}
