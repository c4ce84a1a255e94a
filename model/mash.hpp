#pragma once

#include <array>
#include <cstdint>

namespace haifrac {

// Hosseini-Kennedy MASH 1-1-1 (three HK-EFM1 stages), after "Spur-Free and Stable Digital
// Delta-Sigma Modulator via Using HK-EFM", section 2.1. The conventional MASH is feedback = 0.
class Mash {
public:
    struct State {
        std::array<std::uint64_t, 3> residue{};
        std::array<int, 3> carry{};
        int carry3_older = 0;

        bool operator==(const State &other) const = default;
    };

    explicit Mash(int bits = 20, int feedback = 3);

    void reset();
    void seed(std::uint64_t first_residue);

    // one clock with the constant word x; returns y in -3..+4
    int step(std::uint64_t x);

    // words that keep stage 1 to a single carry, up to M - a
    bool accepts(std::uint64_t x) const { return x < modulus_ && x + feedback_ <= modulus_; }

    std::uint64_t modulus() const { return modulus_; }
    std::uint64_t cycle() const { return modulus_ - feedback_; }
    int bits() const { return bits_; }
    int feedback() const { return feedback_; }
    const State &state() const { return state_; }

private:
    int bits_;
    int feedback_;
    std::uint64_t modulus_;
    State state_;
};

// magnitude of 1 / (1 - alpha z^-1) at z = exp(j omega), in dB
double hk_pole_gain_db(double alpha, double omega);

// divide ratio N + y, held to the divider's 8..31
int divide_ratio(int nint, int y);

// ratio while the modulator is stopped (band search)
constexpr int hold_ratio = 16;

}  // namespace haifrac
