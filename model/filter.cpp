#include "filter.hpp"

#include <cmath>
#include <stdexcept>

namespace haifrac {

namespace {

// phi1 = (1 - e^-x) / x and phi2 = (x - 1 + e^-x) / x^2, by series near x = 0
void phi(double x, double &phi1, double &phi2) {
    if (std::fabs(x) < 1e-4) {
        phi1 = 1.0 - x / 2.0 + x * x / 6.0;
        phi2 = 0.5 - x / 6.0 + x * x / 24.0;
        return;
    }
    double decay = std::exp(-x);
    phi1 = (1.0 - decay) / x;
    phi2 = (x - 1.0 + decay) / (x * x);
}

}  // namespace

void symmetric_eigen(std::array<std::array<double, 3>, 3> s, std::array<double, 3> &values,
                     std::array<std::array<double, 3>, 3> &q) {
    q = {{{1, 0, 0}, {0, 1, 0}, {0, 0, 1}}};
    for (int sweep = 0; sweep < 50; ++sweep) {
        double off = s[0][1] * s[0][1] + s[0][2] * s[0][2] + s[1][2] * s[1][2];
        double scale = s[0][0] * s[0][0] + s[1][1] * s[1][1] + s[2][2] * s[2][2];
        if (off <= 1e-30 * scale)
            break;
        for (int p = 0; p < 2; ++p)
            for (int r = p + 1; r < 3; ++r) {
                if (s[p][r] == 0.0)
                    continue;
                double theta = (s[r][r] - s[p][p]) / (2.0 * s[p][r]);
                double t = (theta >= 0 ? 1.0 : -1.0) / (std::fabs(theta) + std::sqrt(theta * theta + 1.0));
                double c = 1.0 / std::sqrt(t * t + 1.0);
                double sn = t * c;
                for (int k = 0; k < 3; ++k) {
                    double a = s[k][p], b = s[k][r];
                    s[k][p] = c * a - sn * b;
                    s[k][r] = sn * a + c * b;
                }
                for (int k = 0; k < 3; ++k) {
                    double a = s[p][k], b = s[r][k];
                    s[p][k] = c * a - sn * b;
                    s[r][k] = sn * a + c * b;
                }
                for (int k = 0; k < 3; ++k) {
                    double a = q[k][p], b = q[k][r];
                    q[k][p] = c * a - sn * b;
                    q[k][r] = sn * a + c * b;
                }
            }
    }
    for (int i = 0; i < 3; ++i)
        values[i] = s[i][i];
}

LoopFilter::LoopFilter(double r1, double c1, double c2, double r3, double c3) {
    if (!(r1 > 0 && c1 > 0 && c2 > 0 && r3 > 0 && c3 > 0))
        throw std::invalid_argument("filter elements must be positive");

    const double g1 = 1.0 / r1, g3 = 1.0 / r3;
    const Matrix g = {{{g1, -g1, 0.0}, {-g1, g1 + g3, -g3}, {0.0, -g3, g3}}};
    const std::array<double, 3> root = {std::sqrt(c1), std::sqrt(c2), std::sqrt(c3)};

    Matrix s{};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            s[i][j] = g[i][j] / (root[i] * root[j]);

    Matrix q;
    symmetric_eigen(s, rate_, q);

    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j) {
            to_node_[i][j] = q[i][j] / root[i];
            to_mode_[j][i] = q[i][j] * root[i];
        }

    // current into vcp
    for (int j = 0; j < 3; ++j)
        input_[j] = q[1][j] / root[1];
}

void LoopFilter::set_nodes(double zero, double vcp, double vctrl) {
    const std::array<double, 3> x = {zero, vcp, vctrl};
    for (int j = 0; j < 3; ++j) {
        mode_[j] = 0.0;
        for (int i = 0; i < 3; ++i)
            mode_[j] += to_mode_[j][i] * x[i];
    }
}

double LoopFilter::node(int index) const {
    double v = 0.0;
    for (int j = 0; j < 3; ++j)
        v += to_node_[index][j] * mode_[j];
    return v;
}

void LoopFilter::advance(double h, double current) {
    for (int j = 0; j < 3; ++j) {
        double phi1, phi2;
        phi(rate_[j] * h, phi1, phi2);
        mode_[j] = (1.0 - rate_[j] * h * phi1) * mode_[j] + input_[j] * current * h * phi1;
    }
}

void LoopFilter::look_ahead(double h, double current, double &vctrl, double &integral) const {
    vctrl = 0.0;
    integral = 0.0;
    for (int j = 0; j < 3; ++j) {
        double phi1, phi2;
        phi(rate_[j] * h, phi1, phi2);
        double later = (1.0 - rate_[j] * h * phi1) * mode_[j] + input_[j] * current * h * phi1;
        double area = mode_[j] * h * phi1 + input_[j] * current * h * h * phi2;
        vctrl += to_node_[2][j] * later;
        integral += to_node_[2][j] * area;
    }
}

}  // namespace haifrac
