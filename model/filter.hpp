#pragma once

#include <array>

namespace haifrac {

// R1-C1 from VCP to ground, C2 at VCP, R3 from VCP to VCTRL with C3. The pump current enters VCP.
// With node voltages x = (zero, vcp, vctrl), C x' = -G x + e_vcp i. Because G is symmetric, the
// state is kept in the modes of S = C^-1/2 G C^-1/2 = Q diag(rate) Q^T, where
//   e^(A h) = C^-1/2 Q e^(-rate h) Q^T C^1/2
// is exact for any step h, and so is the running integral of VCTRL that the oscillator needs.
class LoopFilter {
public:
    LoopFilter(double r1, double c1, double c2, double r3, double c3);

    void set_nodes(double zero, double vcp, double vctrl);

    // constant current for h seconds
    void advance(double h, double current);

    // VCTRL and its integral over the next h seconds, without advancing
    void look_ahead(double h, double current, double &vctrl, double &integral) const;

    double zero() const { return node(0); }
    double vcp() const { return node(1); }
    double vctrl() const { return node(2); }
    double node(int index) const;

    const std::array<double, 3> &rates() const { return rate_; }

private:
    using Matrix = std::array<std::array<double, 3>, 3>;

    std::array<double, 3> rate_{};
    Matrix to_node_{};
    Matrix to_mode_{};
    std::array<double, 3> input_{};
    std::array<double, 3> mode_{};
};

// symmetric 3 x 3 eigenproblem by Jacobi rotations: s = q diag(values) q^T
void symmetric_eigen(std::array<std::array<double, 3>, 3> s, std::array<double, 3> &values,
                     std::array<std::array<double, 3>, 3> &q);

}  // namespace haifrac
