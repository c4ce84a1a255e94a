#include <cmath>
#include <complex>
#include <fstream>

#include "../model/analysis.hpp"
#include "../model/filter.hpp"
#include "../model/filter_fit.hpp"
#include "check.hpp"

using namespace haifrac;
using Complex = std::complex<double>;

namespace {

const double r1 = 21e3, c1 = 56e-12, c2 = 0.8e-12, r3 = 10e3, c3 = 0.4e-12;

// VCTRL for a current step I at t = 0 from rest, from Z(s) = (1 + s R1 C1) / (s D(s)):
//   V(s) = I (1 + s R1 C1) / (s^2 D(s)) = I (a/s^2 + b/s + sum c_k / (s - p_k))
double step_response(double current, double t) {
    const double d0 = c1 + c2 + c3;
    const double d1 = r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2);
    const double d2 = r1 * r3 * c1 * c2 * c3;
    const double a = 1.0 / d0;
    const double b = (r1 * c1 * d0 - d1) / (d0 * d0);
    const double root = std::sqrt(d1 * d1 - 4.0 * d0 * d2);
    double v = a * t + b;
    for (double p : {(-d1 + root) / (2.0 * d2), (-d1 - root) / (2.0 * d2)}) {
        double c = (1.0 + p * r1 * c1) / (p * p * (d1 + 2.0 * d2 * p));
        v += c * std::exp(p * t);
    }
    return current * v;
}

// nodes zero, vcp, vctrl with 1 A into one of them
void solve_nodes(const FilterElements &e, double f, int injected, Complex v[3]) {
    Complex s(0.0, 2.0 * M_PI * f);
    double g1 = 1.0 / e.r1_ohm, g3 = 1.0 / e.r3_ohm;
    Complex m[3][4] = {{g1 + s * e.c1_f, -g1, 0.0, 0.0},
                       {-g1, g1 + g3 + s * e.c2_f, -g3, 0.0},
                       {0.0, -g3, g3 + s * e.c3_f, 0.0}};
    m[injected][3] = 1.0;
    for (int i = 0; i < 3; ++i)
        for (int k = i + 1; k < 3; ++k) {
            Complex factor = m[k][i] / m[i][i];
            for (int j = i; j < 4; ++j)
                m[k][j] -= factor * m[i][j];
        }
    for (int i = 2; i >= 0; --i) {
        Complex sum = m[i][3];
        for (int j = i + 1; j < 3; ++j)
            sum -= m[i][j] * v[j];
        v[i] = sum / m[i][i];
    }
}

std::vector<FilterResponse> synthetic_response(const FilterElements &e) {
    std::vector<FilterResponse> responses;
    for (double f : {1e4, 1e5, 1e6, 1e7, 1e8}) {
        Complex a[3], b[3];
        solve_nodes(e, f, 1, a);
        solve_nodes(e, f, 2, b);
        responses.push_back({f, a[1], a[2], b[1], b[2]});
    }
    return responses;
}

}  // namespace

int main() {
    // exact integration against the step response, over steps of uneven length
    {
        LoopFilter filter(r1, c1, c2, r3, c3);
        filter.set_nodes(0.0, 0.0, 0.0);
        const double current = 50e-6;
        double t = 0.0, worst = 0.0;
        for (int k = 0; k < 400; ++k) {
            double h = 1e-10 * (1 + (k * 7) % 13);
            filter.advance(h, current);
            t += h;
            worst = std::max(worst, std::fabs(filter.vctrl() - step_response(current, t)));
        }
        check::near(worst, 0.0, 1e-9, "filter steps follow the step response of Z(s)");
        check::near(filter.vctrl(), step_response(current, t), 1e-9 * std::fabs(step_response(current, t)) + 1e-12,
                    "vctrl after 2.8 us of 50 uA");

        // a factor 2 in the current or a swapped node would be far outside
        check::expect(std::fabs(filter.vctrl() - step_response(2 * current, t)) > 1e-3, "the check sees a factor 2");
        check::expect(std::fabs(filter.vcp() - filter.vctrl()) > 0.0, "vcp and vctrl differ under current");
    }

    // one long step equals many short ones, and the integral of vctrl matches the trapezoid sum
    {
        LoopFilter one(r1, c1, c2, r3, c3), many(r1, c1, c2, r3, c3);
        one.set_nodes(0.9, 0.7, 0.8);
        many.set_nodes(0.9, 0.7, 0.8);
        double vctrl_end, integral;
        one.look_ahead(5e-9, -30e-6, vctrl_end, integral);
        double area = 0.0;
        const int steps = 50000;
        for (int k = 0; k < steps; ++k) {
            double before = many.vctrl();
            many.advance(5e-9 / steps, -30e-6);
            area += 0.5 * (before + many.vctrl()) * 5e-9 / steps;
        }
        check::near(vctrl_end, many.vctrl(), 1e-10, "one step equals many");
        check::near(integral, area, 1e-18, "vctrl integral");
        one.advance(5e-9, -30e-6);
        check::near(one.zero(), many.zero(), 1e-10, "c1 node after one step and many");
    }

    // no current: charge is shared and the nodes meet at the charge-weighted mean
    {
        LoopFilter filter(r1, c1, c2, r3, c3);
        filter.set_nodes(1.0, 0.0, 0.5);
        filter.advance(1e-3, 0.0);
        double mean = (c1 * 1.0 + c3 * 0.5) / (c1 + c2 + c3);
        check::near(filter.vctrl(), mean, 1e-9, "charge sharing");
    }

    // Z(s) of the loop analysis against node analysis of the same elements
    {
        Parameters p{};
        p.r1_ohm = r1; p.c1_f = c1; p.c2_f = c2; p.r3_ohm = r3; p.c3_f = c3;
        FilterElements e{r1, c1, c2, r3, c3};
        for (double f : {1e4, 1e6, 5e7}) {
            Complex v[3];
            solve_nodes(e, f, 1, v);
            Complex z = filter_impedance(p, Complex(0.0, 2.0 * M_PI * f));
            check::near(std::abs(z / v[2] - 1.0), 0.0, 1e-9, "Z(s) at " + std::to_string(f) + " Hz");
            check::near(std::abs(transimpedance(e, f) / v[2] - 1.0), 0.0, 1e-9, "fit model at " + std::to_string(f) + " Hz");
        }
    }

    // the fit returns the elements that made the response, for two sets of elements
    for (FilterElements e : {FilterElements{r1, c1, c2, r3, c3}, FilterElements{24e3, 49e-12, 0.95e-12, 11.4e3, 0.62e-12}}) {
        FilterElements fit = fit_filter(synthetic_response(e), 1e5, 1e7);
        check::near(fit.r1_ohm / e.r1_ohm, 1.0, 1e-6, "fitted r1");
        check::near(fit.c1_f / e.c1_f, 1.0, 1e-6, "fitted c1");
        check::near(fit.c2_f / e.c2_f, 1.0, 1e-6, "fitted c2");
        check::near(fit.r3_ohm / e.r3_ohm, 1.0, 1e-6, "fitted r3");
        check::near(fit.c3_f / e.c3_f, 1.0, 1e-6, "fitted c3");
    }

    // the injections swapped give a different filter, not the same one
    {
        auto responses = synthetic_response({r1, c1, c2, r3, c3});
        for (auto &r : responses) {
            std::swap(r.vcp_a, r.vctrl_b);
            std::swap(r.vctrl_a, r.vcp_b);
        }
        bool refused = false;
        FilterElements fit{};
        try {
            fit = fit_filter(responses, 1e5, 1e7);
        } catch (const std::exception &) {
            refused = true;
        }
        check::expect(refused || std::fabs(fit.c2_f / c2 - 1.0) > 0.1, "swapped injections do not pass as the filter");
    }

    // a missing frequency and a garbled response file fail
    {
        auto responses = synthetic_response({r1, c1, c2, r3, c3});
        responses.erase(responses.begin() + 1);
        bool refused = false;
        try {
            fit_filter(responses, 1e5, 1e7);
        } catch (const std::exception &) {
            refused = true;
        }
        check::expect(refused, "a response without 100 kHz is refused");

        refused = false;
        try {
            read_filter_response("tests/cases/model_garbled_response.txt");
        } catch (const std::exception &) {
            refused = true;
        }
        check::expect(refused, "a garbled response file is refused");

        refused = false;
        try {
            read_filter_response("tests/cases/no_such_file.txt");
        } catch (const std::exception &) {
            refused = true;
        }
        check::expect(refused, "a missing response file is refused");
    }

    return check::summary("test_model_filter");
}
