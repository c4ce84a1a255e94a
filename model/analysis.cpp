#include "analysis.hpp"

#include <array>
#include <cmath>
#include <stdexcept>

namespace haifrac {

std::complex<double> filter_impedance(const Parameters &p, std::complex<double> s) {
    const double d0 = p.c1_f + p.c2_f + p.c3_f;
    const double d1 = p.r1_ohm * p.c1_f * (p.c2_f + p.c3_f) + p.r3_ohm * p.c3_f * (p.c1_f + p.c2_f);
    const double d2 = p.r1_ohm * p.r3_ohm * p.c1_f * p.c2_f * p.c3_f;
    return (1.0 + s * p.r1_ohm * p.c1_f) / (s * (d0 + s * (d1 + s * d2)));
}

std::complex<double> LinearLoop::open_loop(double f_hz) const {
    const std::complex<double> s(0.0, 2.0 * M_PI * f_hz);
    const double period = 1.0 / parameters.fref_hz;
    return icp_a * kvco_hz_v * filter_impedance(parameters, s) / (ratio * s) * std::exp(-s * period / 2.0);
}

// |G| falls monotonically, so the crossover is found by bisection in log frequency
double LinearLoop::crossover_hz() const {
    double low = 1e3, high = parameters.fref_hz;
    if (std::abs(open_loop(low)) < 1.0 || std::abs(open_loop(high)) > 1.0)
        throw std::runtime_error("no unity-gain crossover between 1 kHz and the reference");
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop(middle)) > 1.0)
            low = middle;
        else
            high = middle;
    }
    return std::sqrt(low * high);
}

double LinearLoop::phase_margin_deg() const {
    return 180.0 + std::arg(open_loop(crossover_hz())) * 180.0 / M_PI;
}

// States: filter nodes (zero, vcp, vctrl) and the phase error e = t_div - t_ref, which is 0
// before the step. The mean pump current is Icp e(t - T/2) / T, and e falls at
// Kvco vctrl / (N fref).
std::vector<double> LinearLoop::step_response(double step_s, int cycles) const {
    const Parameters &p = parameters;
    const double period = 1.0 / p.fref_hz;
    const int substeps = 2000;
    const int delay_steps = substeps / 2;
    const double h = period / substeps;

    std::vector<double> history;
    auto delayed_error = [&](double steps_ago_from_last) {
        // linear between stored points, 0 before the step
        double position = static_cast<double>(history.size()) - 1.0 - steps_ago_from_last;
        if (position < 0.0)
            return 0.0;
        auto index = static_cast<std::size_t>(position);
        if (index + 1 >= history.size())
            return history.back();
        double fraction = position - static_cast<double>(index);
        return history[index] + fraction * (history[index + 1] - history[index]);
    };

    using State = std::array<double, 4>;
    auto derivative = [&](const State &x, double offset) {
        const double current = icp_a * delayed_error(delay_steps - offset) / period;
        State dx{};
        dx[0] = (x[1] - x[0]) / (p.r1_ohm * p.c1_f);
        dx[1] = (current - (x[1] - x[0]) / p.r1_ohm - (x[1] - x[2]) / p.r3_ohm) / p.c2_f;
        dx[2] = (x[1] - x[2]) / (p.r3_ohm * p.c3_f);
        dx[3] = -kvco_hz_v * x[2] / (ratio * p.fref_hz);
        return dx;
    };

    State x{0.0, 0.0, 0.0, -step_s};
    history.push_back(x[3]);
    std::vector<double> response;
    for (int k = 0; k < cycles; ++k) {
        response.push_back(x[3]);
        for (int i = 0; i < substeps; ++i) {
            State k1 = derivative(x, 0.0), y{}, k2, k3, k4;
            for (int j = 0; j < 4; ++j) y[j] = x[j] + 0.5 * h * k1[j];
            k2 = derivative(y, 0.5);
            for (int j = 0; j < 4; ++j) y[j] = x[j] + 0.5 * h * k2[j];
            k3 = derivative(y, 0.5);
            for (int j = 0; j < 4; ++j) y[j] = x[j] + h * k3[j];
            k4 = derivative(y, 1.0);
            for (int j = 0; j < 4; ++j) x[j] += h / 6.0 * (k1[j] + 2.0 * k2[j] + 2.0 * k3[j] + k4[j]);
            history.push_back(x[3]);
        }
    }
    return response;
}

double tuning_slope(const BandTable &bands, unsigned band, double vctrl, double delta) {
    double low = std::max(vctrl - delta, bands.vctrl_v.front());
    double high = std::min(vctrl + delta, bands.vctrl_v.back());
    if (!(high > low))
        throw std::runtime_error("VCTRL outside the band table");
    return (bands.frequency(band, high) - bands.frequency(band, low)) / (high - low);
}

}  // namespace haifrac
