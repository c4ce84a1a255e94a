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
};

// start, search, release and lock at one target, watched for 60 us
Landing land(const Parameters &parameters, const StartupTrace &startup, double target_hz) {
    Loop loop(parameters);
    loop.set_startup(startup);
    Landing landing{target_hz};
    double vctrl_sum = 0.0;
    int vctrl_count = 0;
    const double watch = 60e-6, averaged = 5e-6;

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
    for (const auto &sample : loop.phase_samples())
        if (std::fabs(sample.error_s) > 2.5 * unit_interval)
            last_large = sample.reference_s;

    landing.band = loop.band();
    landing.vctrl = vctrl_sum / vctrl_count;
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
            throw std::runtime_error("usage: haifracmodel loop|agree|fit-filter|sensitivity|benchmark --name value ...");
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
        throw std::runtime_error("unknown command " + command);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}
