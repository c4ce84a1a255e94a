#include "mash.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace haifrac {

Mash::Mash(int bits, int feedback) : bits_(bits), feedback_(feedback) {
    if (bits < 2 || bits > 40)
        throw std::invalid_argument("mash width must be 2 to 40 bits");
    modulus_ = std::uint64_t{1} << bits;
    if (feedback < 0 || static_cast<std::uint64_t>(feedback) >= modulus_ / 2)
        throw std::invalid_argument("mash feedback must be 0 to M/2 - 1");
}

void Mash::reset() { state_ = State{}; }

void Mash::seed(std::uint64_t first_residue) {
    reset();
    state_.residue[0] = first_residue % modulus_;
}

int Mash::step(std::uint64_t x) {
    if (!accepts(x))
        throw std::invalid_argument("mash word out of range");

    // stage i: v = x_i + s_i[n-1] + a c_i[n-1], c_i = v div M, s_i = v mod M, x_(i+1) = s_i
    // With a > 1, stages 2 and 3 can reach v >= 2M and carry 2.
    std::array<int, 3> carry{};
    std::uint64_t input = x;
    for (int i = 0; i < 3; ++i) {
        std::uint64_t sum = input + state_.residue[i] + std::uint64_t(feedback_) * state_.carry[i];
        carry[i] = int(sum >> bits_);
        state_.residue[i] = sum & (modulus_ - 1);
        input = state_.residue[i];
    }

    // y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    int y = carry[0] + (carry[1] - state_.carry[1]) + (carry[2] - 2 * state_.carry[2] + state_.carry3_older);

    state_.carry3_older = state_.carry[2];
    state_.carry = carry;
    return y;
}

double hk_pole_gain_db(double alpha, double omega) {
    return 20.0 * std::log10(1.0 / std::sqrt(1.0 + alpha * alpha - 2.0 * alpha * std::cos(omega)));
}

int divide_ratio(int nint, int y) { return std::clamp(nint + y, 8, 31); }

}  // namespace haifrac
