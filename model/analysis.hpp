#pragma once

#include <complex>
#include <vector>

#include "loop_model.hpp"

namespace haifrac {

// filter transimpedance VCTRL / Icp, with D(s) = d0 + d1 s + d2 s^2:
//   Z(s) = (1 + s R1 C1) / (s D(s))
//   d0 = C1 + C2 + C3, d1 = R1 C1 (C2 + C3) + R3 C3 (C1 + C2), d2 = R1 R3 C1 C2 C3
std::complex<double> filter_impedance(const Parameters &parameters, std::complex<double> s);

// the linear loop at one operating point, with the half-period sampling delay
struct LinearLoop {
    double icp_a;       // mean of up and down, trim included
    double kvco_hz_v;
    double ratio;       // N.f
    Parameters parameters;

    // G(s) = Icp Kvco Z(s) / (N s) e^(-s T/2)
    std::complex<double> open_loop(double f_hz) const;
    double crossover_hz() const;
    double phase_margin_deg() const;

    // PFD phase error for a reference step late by step_s, sampled at the reference edges from
    // the step on, from the continuous loop with the delay as a first-order Pade section
    std::vector<double> step_response(double step_s, int cycles) const;
};

// local tuning slope of a band, a central difference over +-delta of the table
double tuning_slope(const BandTable &bands, unsigned band, double vctrl, double delta = 0.025);

}  // namespace haifrac
