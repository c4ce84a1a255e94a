#include <cmath>
#include <vector>

#include "../model/analysis.hpp"
#include "../model/spectrum.hpp"
#include "check.hpp"

using namespace haifrac;

namespace {

const double rate = 50e6;

std::vector<double> tones(std::size_t n, std::vector<std::pair<double, double>> list, double trend = 0.0) {
    std::vector<double> samples(n);
    for (std::size_t k = 0; k < n; ++k) {
        samples[k] = trend * static_cast<double>(k) + 0.3;
        for (auto [frequency, amplitude] : list)
            samples[k] += amplitude * std::sin(2.0 * M_PI * frequency * static_cast<double>(k) / rate + 0.4);
    }
    return samples;
}

double db(double ratio) { return 20.0 * std::log10(ratio); }

}  // namespace

int main() {
    const std::size_t n = 1u << 15;
    const double bin = rate / n;

    // a tone between bins keeps its amplitude within 0.1 dB, on a ramp of phase
    {
        Tone tone = largest_tone(tones(n, {{1234.5 * bin, 0.02}}, 1e-3), rate, 10e3, 25e6);
        check::near(db(tone.amplitude / 0.02), 0.0, 0.1, "amplitude of a tone between bins");
        check::near(tone.frequency_hz, 1234.5 * bin, bin, "frequency of the tone");
    }

    // the larger of two tones, in both orders, and a factor 2 is seen
    {
        Tone low_first = largest_tone(tones(n, {{300e3, 0.01}, {7e6, 0.004}}), rate, 10e3, 25e6);
        Tone high_first = largest_tone(tones(n, {{300e3, 0.004}, {7e6, 0.01}}), rate, 10e3, 25e6);
        check::near(low_first.frequency_hz, 300e3, 3 * bin, "larger tone at 300 kHz");
        check::near(high_first.frequency_hz, 7e6, 3 * bin, "larger tone at 7 MHz");
        check::near(db(low_first.amplitude / 0.01), 0.0, 0.1, "its amplitude, first order");
        check::near(db(high_first.amplitude / 0.01), 0.0, 0.1, "its amplitude, second order");
        Tone doubled = largest_tone(tones(n, {{300e3, 0.02}}), rate, 10e3, 25e6);
        check::near(db(doubled.amplitude / low_first.amplitude), 6.02, 0.1, "twice the amplitude reads 6 dB more");
    }

    // a tone below 10 kHz is not counted
    {
        Tone tone = largest_tone(tones(n, {{2e3, 0.05}, {1e6, 0.001}}), rate, 10e3, 25e6);
        check::near(tone.frequency_hz, 1e6, 3 * bin, "tone below the band ignored");
    }

    // too short a record fails
    {
        bool refused = false;
        try {
            largest_tone(std::vector<double>(40, 0.0), rate, 10e3, 25e6);
        } catch (const std::exception &) {
            refused = true;
        }
        check::expect(refused, "a record of 40 samples is refused");
    }

    // R1-C1 alone, with no delay: |G| = K/w sqrt(R1^2 + 1/(w C1)^2), PM = 90 - atan(1/(w R1 C1))
    {
        Parameters p{};
        p.r1_ohm = 20e3;
        p.c1_f = 50e-12;
        p.c2_f = 1e-21;
        p.r3_ohm = 1e-3;
        p.c3_f = 1e-21;
        p.fref_hz = 1e15;
        LinearLoop loop{50e-6, 100e6, 16.0, p};
        double k = 50e-6 * 100e6 / 16.0;
        double low = 1e3, high = 1e9;
        for (int i = 0; i < 200; ++i) {
            double middle = std::sqrt(low * high), w = 2 * M_PI * middle;
            if (k / w * std::sqrt(p.r1_ohm * p.r1_ohm + 1.0 / (w * p.c1_f * w * p.c1_f)) > 1.0)
                low = middle;
            else
                high = middle;
        }
        double w = 2 * M_PI * low;
        check::near(loop.crossover_hz() / low, 1.0, 1e-6, "crossover of R1-C1 alone");
        check::near(loop.phase_margin_deg(), 90.0 - std::atan(1.0 / (w * p.r1_ohm * p.c1_f)) * 180.0 / M_PI, 1e-3,
                    "phase margin of R1-C1 alone");

        // the half-period delay takes w T / 2 off the margin
        p.fref_hz = 50e6;
        LinearLoop delayed{50e-6, 100e6, 16.0, p};
        check::near(loop.phase_margin_deg() - delayed.phase_margin_deg(), w / (2 * 50e6) * 180.0 / M_PI, 1e-3,
                    "sampling delay");

        // twice the pump current moves the crossover up
        LinearLoop stronger{100e-6, 100e6, 16.0, p};
        check::expect(stronger.crossover_hz() > 1.8 * delayed.crossover_hz(), "twice Icp nearly doubles the crossover");
    }

    // the design point of the plan: about 1.0 MHz and 67 deg with 6.3 MHz/V of Kvco/N
    {
        Parameters p{};
        p.r1_ohm = 21e3;
        p.c1_f = 56e-12;
        p.c2_f = 0.8e-12;
        p.r3_ohm = 10e3;
        p.c3_f = 0.4e-12;
        LinearLoop loop{50e-6, 6.3e6 * 16.4, 16.4, p};
        check::near(loop.crossover_hz(), 1.0e6, 0.05e6, "design crossover");
        check::near(loop.phase_margin_deg(), 67.0, 1.5, "design phase margin");
    }

    return check::summary("test_model_figures");
}
