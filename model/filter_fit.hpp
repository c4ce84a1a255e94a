#pragma once

#include <complex>
#include <string>
#include <vector>

namespace haifrac {

// One frequency of an AC run of two copies of the filter, 1 A injected at VCP in the first and
// at VCTRL in the second.
struct FilterResponse {
    double f_hz;
    std::complex<double> vcp_a, vctrl_a, vcp_b, vctrl_b;
};

struct FilterElements {
    double r1_ohm, c1_f, c2_f, r3_ohm, c3_f;
};

// Elements of R1-C1 and C2 at VCP, R3 to VCTRL with C3, from two frequencies of the response.
// With I3 = (vcp - vctrl)/R3 = s C3 vctrl and Ya = s C2 + 1/(R1 + 1/(s C1)) the admittance at
// VCP without the R3 branch:
//   1 = vcp_a Ya + (vcp_a - vctrl_a)/R3     (injection at VCP)
//   (vctrl_b - vcp_b)/R3 = vcp_b Ya         (injection at VCTRL)
// which give R3 and Ya at each frequency, then R1, C1 and C2 from Ya at low_hz and high_hz.
FilterElements fit_filter(const std::vector<FilterResponse> &responses, double low_hz, double high_hz);

// VCTRL / I at the VCP injection, from the elements
std::complex<double> transimpedance(const FilterElements &elements, double f_hz);

// ngspice wrdata of v(vcp_a) v(vctrl_a) v(vcp_b) v(vctrl_b) from an AC run
std::vector<FilterResponse> read_filter_response(const std::string &path);

}  // namespace haifrac
