#include <cmath>
#include <complex>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "../model/analysis.hpp"
#include "../model/noise.hpp"
#include "check.hpp"

using namespace haifrac;
using Complex = std::complex<double>;

namespace {

const double fc = 1e6;

// first-order loop G = fc / (j f)
Complex first_order(double f) { return Complex(0.0, -fc / f); }

bool throws(const std::function<void()> &body) {
    try {
        body();
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

Parameters filter() {
    Parameters p{};
    p.r1_ohm = 10.5e3;
    p.c1_f = 56e-12;
    p.c2_f = 1.8e-12;
    p.r3_ohm = 9.8e3;
    p.c3_f = 0.4e-12;
    p.fref_hz = 50e6;
    return p;
}

// Edges at period T from 0, with the kicked run moved after each kick by -h q T / (2 pi), the
// charges alternating in sign. Each kick also sets the kicked run's frequency off by creep times
// its charge, which the line through the lags must remove.
void synthetic_edges(const std::vector<double> &h, double charge, std::vector<double> &quiet, std::vector<double> &kicked,
                     std::vector<double> &kick_times, std::vector<double> &charges, double creep = 0) {
    const double period = 1.25e-9;
    const int lead = 8, spacing = 8, n = static_cast<int>(h.size());
    for (int k = 0; k < n; ++k) {
        kick_times.push_back((lead + k * (spacing + 1.0 / n)) * period);
        charges.push_back(k % 2 ? -charge : charge);
    }
    double steps = 0;
    std::size_t next = 0;
    for (int e = 0; e < lead + spacing * (n + 2); ++e) {
        double edge = e * period;
        while (next < kick_times.size() && kick_times[next] < edge + steps) {
            steps += -h[next] * charges[next] * period / (2.0 * M_PI);
            ++next;
        }
        double lag = steps;
        for (std::size_t j = 0; j < next; ++j)
            lag += creep * charges[j] * (edge - kick_times[j]);
        quiet.push_back(edge);
        kicked.push_back(edge + lag);
    }
}

}  // namespace

int main() {
    // the ring's k/f^2 through 1/(1+G) of a first-order loop is k/(f^2 + fc^2)
    {
        const double k = 3e4, f1 = 10e3, f2 = 25e6;
        auto density = [&](double f) { return ring_to_output(k / (f * f), first_order(f)); };
        double expected = k / fc * (std::atan(f2 / fc) - std::atan(f1 / fc));
        double got = integrate_log(density, f1, f2);
        check::near(got / expected, 1.0, 1e-4, "ring noise through a first-order loop");
        check::near(density(3e6), k / (9e12 + 1e12), 1e-9 * k / 1e13, "ring transfer at 3 MHz");
    }

    // reference timing white noise through G/(1+G) at 819.2 MHz
    {
        const double timing = 4e-34, carrier = 819.2e6, f1 = 10e3, f2 = 25e6;
        auto density = [&](double f) { return reference_to_output(timing, carrier, first_order(f)); };
        double expected = timing * std::pow(2.0 * M_PI * carrier, 2) * fc * (std::atan(f2 / fc) - std::atan(f1 / fc));
        check::near(integrate_log(density, f1, f2) / expected, 1.0, 1e-4, "reference noise through a first-order loop");
        check::expect(density(1e3) > 0.99 * timing * std::pow(2.0 * M_PI * carrier, 2), "reference passes in band");
        check::expect(density(100e6) < 1e-3 * timing * std::pow(2.0 * M_PI * carrier, 2), "reference stopped out of band");
    }

    // VCTRL noise to output phase, open loop: Kvco^2 V / f^2
    {
        double got = vctrl_to_output(1e-16, 150e6, 1e5, Complex(0.0, 0.0));
        check::near(got / (1e-16 * 150e6 * 150e6 / 1e10), 1.0, 1e-12, "VCTRL noise to phase");
        double closed = vctrl_to_output(1e-16, 150e6, 1e5, first_order(1e5));
        check::near(closed / got, 1e-2 / (1.0 + 1e-2), 1e-9, "VCTRL noise suppressed in band");
    }

    // rms jitter of 1 ps at 1 GHz
    check::near(jitter_s(std::pow(2.0 * M_PI * 1e9 * 1e-12, 2), 1e9), 1e-12, 1e-18, "jitter from phase variance");

    // filter noise transfers: the capacitive divider at low frequency, and R1's path closes on the
    // pump's transimpedance
    {
        Parameters p = filter();
        const double total = p.c1_f + p.c2_f + p.c3_f;
        Complex slow(0.0, 2.0 * M_PI * 1.0);
        check::near(std::abs(r1_transfer(p, slow)), p.c1_f / total, 1e-6, "R1 noise at low frequency");
        check::near(std::abs(r3_transfer(p, slow)), (p.c1_f + p.c2_f) / total, 1e-6, "R3 noise at low frequency");
        // a noise voltage in series with R1 equals a current v/R1 pulled from VCP and pushed
        // into the zero node, so at high frequency, where C1 shorts, it acts as -v/R1 at VCP
        Complex fast(0.0, 2.0 * M_PI * 200e6);
        Complex from_current = -filter_impedance(p, fast) / p.r1_ohm;
        Complex zero_path = r1_transfer(p, fast);
        check::near(std::abs(zero_path) / std::abs(from_current), 1.0, 0.02, "R1 noise against the transimpedance");
        check::expect(std::abs(r3_transfer(p, fast)) < 0.2, "R3 noise filtered by C3 at 200 MHz");
    }

    // impulse sensitivity from synthetic edges: h = 1e13 sin(x) + 2e12 rad/C, 25 kicks
    {
        const int n = 25;
        const double charge = 5e-15;
        std::vector<double> h;
        for (int k = 0; k < n; ++k) {
            double phase = 2.0 * M_PI * static_cast<double>(k) / n;
            h.push_back(1e13 * std::sin(phase) + 2e12);
        }
        std::vector<double> quiet, kicked, times, charges;
        synthetic_edges(h, charge, quiet, kicked, times, charges);
        auto kicks = impulse_sensitivity(quiet, kicked, times, charges, 3 * 1.25e-9);
        check::expect(kicks.size() == static_cast<std::size_t>(n), "one sensitivity a kick");
        double worst = 0, worst_phase = 0, lost = 0;
        for (int k = 0; k < n && k < static_cast<int>(kicks.size()); ++k) {
            worst = std::max(worst, std::fabs(kicks[k].h_rad_per_c - h[k]));
            // the kicked run's own phase, behind by the phase lost to the kicks before
            double phase = 2.0 * M_PI * static_cast<double>(k) / n + lost;
            lost += h[k] * charges[k];
            worst_phase = std::max(worst_phase, std::fabs(std::remainder(kicks[k].phase_rad - phase, 2.0 * M_PI)));
        }
        check::near(worst, 0.0, 1e9, "sensitivity of each kick");
        check::near(worst_phase, 0.0, 1e-6, "phase of each kick");
        // the frequency creeping after each kick, 1e-4 of the period a cycle for 5 fC
        std::vector<double> q3, k3, t3, c3;
        synthetic_edges(h, charge, q3, k3, t3, c3, 1e-4 / charge);
        auto crept = impulse_sensitivity(q3, k3, t3, c3, 3 * 1.25e-9);
        double worst_crept = 0;
        for (int k = 0; k < n && k < static_cast<int>(crept.size()); ++k)
            worst_crept = std::max(worst_crept, std::fabs(crept[k].h_rad_per_c - h[k]));
        check::near(worst_crept, 0.0, 2e10, "sensitivity with the frequency creeping after each kick");

        // a later edge is a phase lost
        std::vector<double> one{-4e12, -4e12};
        std::vector<double> q2, k2, t2, c2;
        synthetic_edges(one, charge, q2, k2, t2, c2);
        auto delayed = impulse_sensitivity(q2, k2, t2, c2, 3 * 1.25e-9);
        check::expect(k2[12] > q2[12] && delayed[0].h_rad_per_c < 0, "a delay reads as negative sensitivity");
        check::near(delayed[1].h_rad_per_c, -4e12, 1e8, "second of two kicks of opposite sign");
        check::expect(throws([&] { impulse_sensitivity(quiet, kicked, {times[0]}, {charge}, 3e-9); }), "one kick fails");
        std::vector<double> none(charges.size(), 0.0);
        check::expect(throws([&] { impulse_sensitivity(quiet, kicked, times, none, 3e-9); }), "no charge fails");
        check::expect(throws([&] { impulse_sensitivity(quiet, kicked, times, charges, 9e-9); }),
                      "a settle time past the next kick fails");
    }

    // edges of a sampled sine, linear between samples
    {
        std::vector<double> t, v;
        for (int i = 0; i <= 3500; ++i) {
            t.push_back(i * 1e-12);
            v.push_back(std::sin(2.0 * M_PI * 1e9 * t.back()));
        }
        auto edges = rising_edges(t, v, 0.0);
        check::expect(edges.size() == 3, "three rising edges in 3.5 ns, got " + std::to_string(edges.size()));
        if (edges.size() == 3)
            check::near(edges[1], 2e-9, 1e-15, "second rising edge");
    }

    // one node's phase noise: white through the rms of h, flicker through its mean
    {
        std::vector<Kick> kicks;
        std::vector<Spectrum> currents;
        const int n = 20;
        for (int k = 0; k < n; ++k) {
            double phase = 2.0 * M_PI * (k + 0.5) / n;
            kicks.push_back({0.0, phase, 1e13 * std::cos(phase) + 3e12, 0.0});
            // 1e-24 A^2/Hz white, flicker 1e-20 at 10 kHz and none from 10 MHz
            Spectrum s;
            for (double f = 1e3; f <= 1.01e9; f *= 10) {
                s.f_hz.push_back(f);
                s.density.push_back(1e-24 + (f < 5e6 ? 1e-16 / f : 0.0));
            }
            currents.push_back(s);
        }
        const double f = 10e3;
        double white = (0.5 * 1e26 + 9e24) * 1e-24;
        double flicker = std::pow(3e12, 2) * (currents[0].at(f) - 1e-24);
        check::near(node_phase_noise(kicks, currents, f) / ((white + flicker) / std::pow(2.0 * M_PI * f, 2)), 1.0, 2e-3,
                    "node phase noise from white and flicker");
        // with no mean in h the flicker drops out
        for (auto &kick : kicks)
            kick.h_rad_per_c -= 3e12;
        check::near(node_phase_noise(kicks, currents, f) / (0.5e2 / std::pow(2.0 * M_PI * f, 2)), 1.0, 2e-3,
                    "flicker without a mean in h");
        check::expect(throws([&] { node_phase_noise(kicks, {currents[0]}, f); }), "a spectrum missing for a kick fails");
    }

    // each source of one lock point, open loop, against its formula
    {
        Parameters p = filter();
        NoiseTarget target;
        target.target_hz = 800e6;
        target.ring_hz = 790e6;
        target.kt_hz_a = 7e11;
        target.kvreg_hz_v = 2e8;
        target.pump_duty = 0.05;
        Spectrum flat;
        flat.f_hz = {1e3, 1e6, 1e8};
        flat.density = {4e-24, 4e-24, 4e-24};
        for (int k = 0; k < 4; ++k) {
            target.kicks.push_back({0.0, 2.0 * M_PI * (k + 0.5) / 4, 5e12, 0.0});
            target.stage_noise.push_back(flat);
        }
        target.tail_noise = flat;
        target.vreg_noise = flat;
        target.pump_noise = flat;
        const double kvco = 3e8, jitter = 1e-13, kelvin = 300.15, f = 2e5;
        auto open = [](double) { return Complex(0.0, 0.0); };
        auto sources = noise_sources(target, p, jitter, open, kvco, kelvin);
        std::map<std::string, double> density;
        for (const auto &source : sources)
            density[source.name] = source.density(f);
        const double scale = std::pow(800.0 / 790.0, 2), w = 2.0 * M_PI * f;
        check::near(density["ring_stages"] / (scale * 3.0 * 25e24 * 4e-24 / (w * w)), 1.0, 1e-9, "three stages of noise");
        check::near(density["ring_tail"] / (scale * 49e22 * 4e-24 / (f * f)), 1.0, 1e-9, "tail noise");
        check::near(density["regulator"] / (scale * 4e16 * 4e-24 / (f * f)), 1.0, 1e-9, "regulator noise");
        Complex s(0.0, w);
        double z = std::norm(filter_impedance(p, s));
        check::near(density["pump"] / (0.05 * 4e-24 * z * kvco * kvco / (f * f)), 1.0, 1e-9, "pump noise by its duty");
        double thermal = 4.0 * 1.380649e-23 * kelvin;
        double filter_vctrl = thermal * (p.r1_ohm * std::norm(r1_transfer(p, s)) + p.r3_ohm * std::norm(r3_transfer(p, s)));
        check::near(density["filter"] / (filter_vctrl * kvco * kvco / (f * f)), 1.0, 1e-9, "filter noise");
        check::expect(density["reference"] == 0.0, "no reference noise without a loop");
        auto tight = [](double) { return Complex(1e9, 0.0); };
        for (const auto &source : noise_sources(target, p, jitter, tight, kvco, kelvin))
            if (source.name == "reference")
                check::near(source.density(f) / (2.0 * jitter * jitter / 50e6 * std::pow(2.0 * M_PI * 800e6, 2)), 1.0, 1e-6,
                            "reference noise in a tight loop");
        check::expect(sources.size() == 6, "six sources");
        target.pump_duty = 1.5;
        check::expect(throws([&] { noise_sources(target, p, jitter, open, kvco, kelvin); }), "a duty above 1 fails");
    }

    // the worst of unequal values, in both orders
    check::expect(worst_index({12.0, 47.0}) == 1, "worst second");
    check::expect(worst_index({47.0, 12.0}) == 0, "worst first");
    check::expect(throws([] { worst_index({}); }), "no values fails");

    // band search and the lowest lock point on a made-up table
    {
        BandTable bands;
        bands.vctrl_v = {0.45, 0.875, 1.30};
        for (unsigned band = 0; band < 16; ++band) {
            double centre = 1000e6 * (1.0 - 0.03 * band);
            bands.freq_hz[band] = {0.9 * centre, centre, 1.1 * centre};
        }
        check::expect(searched_band(bands, 0.875, 1000e6) == 0, "band 0 at its own centre");
        check::expect(searched_band(bands, 0.875, 941e6) == 2, "nearest band at 941 MHz");
        check::near(lock_vctrl(bands, 2, 940e6), 0.875, 1e-9, "lock VCTRL at a band centre");
        check::near(lock_vctrl(bands, 0, 950e6), 0.875 - 0.425 * 0.5, 1e-9, "lock VCTRL halfway down");
        LockPoint lowest = lowest_lock(bands, 0.875, 640e6, 960e6, 0.1e6);
        check::expect(lowest.vctrl_v < 0.875, "the lowest lock point lies below VMID");
        for (double target = 640e6; target <= 960e6; target += 1e6) {
            unsigned band = searched_band(bands, 0.875, target);
            check::expect(lock_vctrl(bands, band, target) >= lowest.vctrl_v - 1e-9, "no target locks lower");
        }
    }

    // inputs that are missing or garbled fail
    const std::string cases = CASES;
    check::expect(throws([&] { NoiseInputs::read(cases + "/noise_absent.inputs"); }), "a missing input file fails");
    check::expect(throws([&] { NoiseInputs::read(cases + "/noise_garbled_missing.inputs"); }), "an input without kt fails");
    check::expect(throws([&] { NoiseInputs::read(cases + "/noise_garbled_number.inputs"); }), "a garbled number fails");
    check::expect(throws([&] { NoiseInputs::read(cases + "/noise_garbled_spectrum.inputs"); }), "a garbled spectrum fails");
    check::expect(throws([&] { NoiseInputs::read(cases + "/noise_garbled_kick.inputs"); }), "a kick without noise fails");
    check::expect(!throws([&] { NoiseInputs::read(cases + "/noise_good.inputs"); }), "the good input reads");
    check::expect(throws([&] { read_spectrum(cases + "/noise_garbled.spectrum"); }), "a spectrum out of order fails");

    // the tool: a good input gives a figure, a garbled one or a garbled waveform fails
    {
        int status = 0;
        std::string params = " --params " + cases + "/model_design.params";
        std::string output = check::run_tool(HAIFRACMODEL, "noise" + params + " --inputs " + cases + "/noise_good.inputs", status);
        check::expect(status == 0 && check::figure(output, "rj_ps") > 0, "the tool prints rj_ps");
        check::near(check::figure(output, "rj_ps"), check::figure(output, "rj_819p2_ps"), 1e-9, "one target is the worst");
        check::run_tool(HAIFRACMODEL, "noise" + params + " --inputs " + cases + "/noise_garbled_number.inputs", status);
        check::expect(status != 0, "the tool refuses a garbled input");
        check::run_tool(HAIFRACMODEL, "noise" + params, status);
        check::expect(status != 0, "the tool refuses a run without inputs");
        std::string waves = " --quiet " + cases + "/noise_garbled_wave.txt --kicked " + cases + "/noise_garbled_wave.txt --kicks " +
                            cases + "/noise_kicks.txt --charge 5e-15 --settle-cycles 3 --isf /dev/null --bias /dev/null";
        check::run_tool(HAIFRACMODEL, "isf" + waves, status);
        check::expect(status != 0, "the tool refuses a garbled waveform");
    }

    return check::summary("test_model_noise");
}
