#include "filter_fit.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace haifrac {

namespace {

using Complex = std::complex<double>;

const FilterResponse &at(const std::vector<FilterResponse> &responses, double f_hz) {
    for (const auto &response : responses)
        if (std::fabs(response.f_hz / f_hz - 1.0) < 1e-6)
            return response;
    throw std::runtime_error("the filter response has no point at " + std::to_string(f_hz) + " Hz");
}

double series_r3(const FilterResponse &r) {
    Complex sum = (r.vctrl_b - r.vcp_b) / r.vcp_b + (r.vcp_a - r.vctrl_a) / r.vcp_a;
    return (sum * r.vcp_a).real();
}

Complex shunt_admittance(const FilterResponse &r, double r3) {
    return (1.0 - (r.vcp_a - r.vctrl_a) / r3) / r.vcp_a;
}

}  // namespace

FilterElements fit_filter(const std::vector<FilterResponse> &responses, double low_hz, double high_hz) {
    const FilterResponse &low = at(responses, low_hz);
    const FilterResponse &high = at(responses, high_hz);
    const double w_low = 2.0 * M_PI * low_hz, w_high = 2.0 * M_PI * high_hz;

    FilterElements e{};
    e.r3_ohm = series_r3(low);

    // vcp / vctrl = 1 + s R3 C3
    e.c3_f = (high.vcp_a / high.vctrl_a - 1.0).imag() / (w_high * e.r3_ohm);

    // R1 and C1 where the zero dominates, C2 where R1 does, in turn until they settle
    Complex ya_low = shunt_admittance(low, e.r3_ohm), ya_high = shunt_admittance(high, e.r3_ohm);
    e.c2_f = 0.0;
    for (int iteration = 0; iteration < 100; ++iteration) {
        Complex z1 = 1.0 / (ya_low - Complex(0.0, w_low * e.c2_f));
        e.r1_ohm = z1.real();
        e.c1_f = -1.0 / (w_low * z1.imag());
        Complex branch = 1.0 / (e.r1_ohm + 1.0 / Complex(0.0, w_high * e.c1_f));
        double c2 = (ya_high - branch).imag() / w_high;
        bool settled = std::fabs(c2 - e.c2_f) < 1e-9 * std::fabs(c2);
        e.c2_f = c2;
        if (settled)
            break;
    }
    if (!(e.r1_ohm > 0 && e.c1_f > 0 && e.c2_f > 0 && e.r3_ohm > 0 && e.c3_f > 0))
        throw std::runtime_error("the filter fit gave a non-positive element");
    return e;
}

Complex transimpedance(const FilterElements &e, double f_hz) {
    Complex s(0.0, 2.0 * M_PI * f_hz);
    Complex y1 = 1.0 / (e.r1_ohm + 1.0 / (s * e.c1_f));
    Complex branch = 1.0 / (e.r3_ohm + 1.0 / (s * e.c3_f));
    Complex vcp = 1.0 / (y1 + s * e.c2_f + branch);
    return vcp / (1.0 + s * e.r3_ohm * e.c3_f);
}

std::vector<FilterResponse> read_filter_response(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<FilterResponse> responses;
    std::string line;
    while (std::getline(file, line)) {
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        double values[12];
        for (double &value : values)
            if (!(fields >> value) || !std::isfinite(value))
                throw std::runtime_error(path + ": expected 12 columns of wrdata");
        std::string extra;
        if (fields >> extra)
            throw std::runtime_error(path + ": expected 12 columns of wrdata");
        responses.push_back({values[0], {values[1], values[2]}, {values[4], values[5]},
                             {values[7], values[8]}, {values[10], values[11]}});
    }
    if (responses.empty())
        throw std::runtime_error(path + ": no data");
    return responses;
}

}  // namespace haifrac
