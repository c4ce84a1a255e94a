#include <algorithm>
#include <array>
#include <cmath>
#include <cstdint>
#include <numbers>
#include <stdexcept>
#include <string>
#include <vector>

#include "../model/mash.hpp"
#include "check.hpp"

using haifrac::Mash;

namespace {

struct Cycle {
    std::uint64_t period = 0;  // 0 when the state did not recur within the limit
    std::int64_t sum = 0;
    int low = 0;
    int high = 0;
};

// Steps past any start-up transient, then counts steps until the whole state recurs.
Cycle measure(Mash &mash, std::uint64_t x, std::uint64_t limit, std::uint64_t seed = 0) {
    mash.seed(seed);
    for (std::uint64_t k = 0; k < 4 * mash.modulus(); ++k)
        mash.step(x);

    const Mash::State mark = mash.state();
    Cycle cycle{0, 0, 4, -3};
    for (std::uint64_t k = 1; k <= limit; ++k) {
        int y = mash.step(x);
        cycle.sum += y;
        cycle.low = std::min(cycle.low, y);
        cycle.high = std::max(cycle.high, y);
        if (mash.state() == mark) {
            cycle.period = k;
            return cycle;
        }
    }
    return cycle;
}

std::string word(const char *label, std::uint64_t x) { return std::string(label) + " X=" + std::to_string(x); }

// The reference with its third stage dropped (mash 1-1), to show that the shaping test below
// catches a second-order modulator. It is a copy, never built into the product.
class TwoStageMash {
public:
    TwoStageMash(int bits, int feedback) : bits_(bits), feedback_(feedback), modulus_(std::uint64_t{1} << bits) {}

    int step(std::uint64_t x) {
        std::array<int, 2> carry{};
        std::uint64_t input = x;
        for (int i = 0; i < 2; ++i) {
            std::uint64_t sum = input + residue_[i] + std::uint64_t(feedback_) * carry_[i];
            carry[i] = int(sum >> bits_);
            residue_[i] = sum & (modulus_ - 1);
            input = residue_[i];
        }
        int y = carry[0] + (carry[1] - carry_[1]);
        carry_ = carry;
        return y;
    }

private:
    int bits_;
    int feedback_;
    std::uint64_t modulus_;
    std::array<std::uint64_t, 2> residue_{};
    std::array<int, 2> carry_{};
};

// Largest excursion of the triple running sum of y - X/(M - a) over one period of the steady
// state. Each sum has its mean over the period taken out, which sets its starting value so
// that a third-order shaped sequence gives a periodic, bounded result.
double triple_sum_excursion(const std::vector<int> &y, double mean) {
    std::vector<double> sum(y.size());
    for (std::size_t k = 0; k < y.size(); ++k)
        sum[k] = y[k] - mean;
    for (int level = 0; level < 3; ++level) {
        double running = 0.0;
        for (double &value : sum)
            value = running += value;
        double average = 0.0;
        for (double value : sum)
            average += value;
        average /= double(sum.size());
        for (double &value : sum)
            value -= average;
    }
    double worst = 0.0;
    for (double value : sum)
        worst = std::max(worst, std::fabs(value));
    return worst;
}

// words 1..M-a-1 whose triple sum leaves M/(M - a), the bound of the third stage's residue
// through the hk pole
template <typename Modulator>
int words_not_third_order(int bits, int feedback) {
    const std::uint64_t modulus = std::uint64_t{1} << bits;
    const std::uint64_t cycle_length = modulus - feedback;
    const std::uint64_t full = cycle_length * cycle_length * cycle_length;
    const double bound = double(modulus) / double(cycle_length);
    int outside = 0;
    for (std::uint64_t x = 1; x < cycle_length; ++x) {
        Modulator modulator(bits, feedback);
        for (std::uint64_t k = 0; k < 4 * modulus; ++k)
            modulator.step(x);
        std::vector<int> y;
        for (std::uint64_t k = 0; k < full; ++k)
            y.push_back(modulator.step(x));
        outside += triple_sum_excursion(y, double(x) / double(cycle_length)) > bound;
    }
    return outside;
}

}  // namespace

int main() {
    // 9-bit hk mash, a = 3: period 509^3 and mean X/509
    {
        Mash mash(9, 3);
        const std::uint64_t full = 509ull * 509 * 509;
        check::expect(full == 131872229ull, "509^3");

        for (std::uint64_t x : {1ull, 201ull, 508ull}) {
            Cycle cycle = measure(mash, x, 2 * full);
            check::expect(cycle.period == full, word("9-bit period", x));
            check::expect(cycle.sum * 509 == std::int64_t(x * cycle.period), word("9-bit mean", x));
            check::expect(cycle.low >= -3 && cycle.high <= 4, word("9-bit y range", x));

            // dc gain of the hk pole against a plain 9-bit accumulator, X/(M - a) over X/M
            if (x == 201) {
                double mean = double(cycle.sum) / double(cycle.period);
                double gain_db = 20.0 * std::log10(mean / (double(x) / 512.0));
                check::near(gain_db, haifrac::hk_pole_gain_db(3.0 / 512.0, 0.0), 1e-9, "9-bit dc gain equals the hk pole");
                check::near(gain_db, 0.0510, 0.0005, "9-bit dc gain 20 log(512/509)");
            }
        }
    }

    // hk pole magnitude 1/|1 - alpha z^-1|, equation 6 of "Spur-Free and Stable Digital Delta-Sigma
    // Modulator via Using HK-EFM"
    check::near(haifrac::hk_pole_gain_db(3.0 / 512.0, 0.0), 0.05, 0.01, "hk pole adds 0.05 dB at low frequency");
    check::near(haifrac::hk_pole_gain_db(3.0 / 512.0, std::numbers::pi), -0.0507, 0.001, "hk pole at half the clock");
    check::near(haifrac::hk_pole_gain_db(3.0 / 1048576.0, 0.0), 2.49e-5, 0.1e-5, "20-bit hk pole");
    check::near(haifrac::hk_pole_gain_db(0.0, 1.0), 0.0, 1e-12, "no pole without feedback");

    // every word 1..M-a-1 at reduced widths with M - a prime
    for (int bits : {4, 5, 6}) {
        Mash mash(bits, 3);
        const std::uint64_t cycle_length = mash.cycle();
        const std::uint64_t full = cycle_length * cycle_length * cycle_length;
        int wrong_period = 0, wrong_mean = 0, wrong_range = 0;
        for (std::uint64_t x = 1; x < cycle_length; ++x) {
            Cycle cycle = measure(mash, x, 2 * full);
            wrong_period += cycle.period != full;
            wrong_mean += cycle.sum * std::int64_t(cycle_length) != std::int64_t(x * full);
            wrong_range += cycle.low < -3 || cycle.high > 4;
        }
        std::string label = std::to_string(bits) + "-bit hk mash, every word: ";
        check::expect(wrong_period == 0, label + "period (M-a)^3");
        check::expect(wrong_mean == 0, label + "mean X/(M-a)");
        check::expect(wrong_range == 0, label + "y in -3..+4");
    }

    // third-order shaping at 6 bits, which a mash 1-1 must fail
    check::expect(words_not_third_order<Mash>(6, 3) == 0, "6-bit hk mash, every word: triple sum of y - X/(M-a) bounded");
    check::expect(words_not_third_order<TwoStageMash>(6, 3) > 0, "6-bit copy without the third stage fails the shaping test");

    // X = M - a shortens the period to (M - a)^2, so the word is refused
    {
        Mash mash(5, 3);
        check::expect(mash.accepts(29) && !mash.accepts(30), "5-bit word limit");
        Cycle cycle = measure(mash, 29, 2 * 29 * 29 * 29);
        check::expect(cycle.period == 29 * 29, "5-bit X = M-a period (M-a)^2");
    }

    // a word that would overflow stage 1 is refused
    {
        Mash mash(20, 3);
        bool thrown = false;
        try {
            mash.step(1048574);
        } catch (const std::invalid_argument &) {
            thrown = true;
        }
        check::expect(thrown, "20-bit X = M-a+1 refused");
    }

    // X = 0 stays at zero
    {
        Mash mash(20, 3);
        mash.reset();
        int nonzero = 0;
        for (int k = 0; k < 100000; ++k)
            nonzero += mash.step(0) != 0;
        check::expect(nonzero == 0, "X = 0 gives y = 0");
        check::expect(mash.state() == Mash::State{}, "X = 0 keeps the zero state");
    }

    // 20 bits: the running sum of y tracks n X/(M - a) within the bound of the cancellation network
    for (std::uint64_t x : {1ull, 402652ull, 524287ull, 1048572ull}) {
        Mash mash(20, 3);
        mash.reset();
        std::int64_t sum = 0;
        double worst = 0.0;
        int low = 4, high = -3;
        const double mean = double(x) / 1048573.0;
        for (int k = 1; k <= 1000000; ++k) {
            int y = mash.step(x);
            sum += y;
            low = std::min(low, y);
            high = std::max(high, y);
            worst = std::max(worst, std::fabs(double(sum) - k * mean));
        }
        check::expect(worst < 4.0, word("20-bit running sum within 4", x));
        check::near(double(sum) / 1e6, mean, 4e-6, word("20-bit mean over 10^6", x));
        check::expect(low >= -3 && high <= 4, word("20-bit y range", x));
    }

    // known answers of the talk "Hardware Efficient Maximum Sequence Length Digital MASH Delta Sigma Modulator"

    // conventional 14-bit mash 1-1-1 with X = 256 from zero: the residues are 256 C(n+k-1, k)
    {
        Mash mash(14, 0);
        mash.reset();
        int mismatch = 0;
        for (std::uint64_t n = 1; n <= 300; ++n) {
            mash.step(256);
            const Mash::State &state = mash.state();
            std::uint64_t expected[3] = {256 * n, 256 * (n * (n + 1) / 2), 256 * (n * (n + 1) * (n + 2) / 6)};
            for (int i = 0; i < 3; ++i)
                mismatch += state.residue[i] != expected[i] % 16384;
        }
        check::expect(mismatch == 0, "14-bit X = 256 residues follow binomials");

        Cycle cycle = measure(mash, 256, 1ull << 20);
        check::expect(cycle.period == 128, "14-bit X = 256 short period 128 from zero");
        Cycle seeded = measure(mash, 256, 1ull << 20, 1);
        check::expect(seeded.period >= 32768, "14-bit X = 256 odd seed reaches 2^15");
    }

    // conventional 10-bit mash 1-1-1 with an odd first-stage seed: at least 2^(n0+1) for every word
    {
        Mash mash(10, 0);
        for (std::uint64_t seed : {1ull, 3ull, 1023ull}) {
            std::uint64_t shortest = ~0ull;
            for (std::uint64_t x = 0; x < 1024; ++x)
                shortest = std::min(shortest, measure(mash, x, 1ull << 24, seed).period);
            check::expect(shortest == 2048, "10-bit odd seed " + std::to_string(seed) + " shortest period 2^11");
        }
        check::expect(measure(mash, 512, 1ull << 24).period == 4, "10-bit X = 512 unseeded period 4");
    }

    // divide ratio
    check::expect(haifrac::divide_ratio(16, -3) == 13 && haifrac::divide_ratio(16, 4) == 20, "ratio N + y");
    check::expect(haifrac::divide_ratio(12, -3) == 9 && haifrac::divide_ratio(19, 4) == 23, "ratio range 9..23");
    check::expect(haifrac::divide_ratio(4, 3) == 8 && haifrac::divide_ratio(30, 4) == 31, "ratio held to 8..31");

    return check::summary("test_mash");
}
