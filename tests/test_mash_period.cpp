#include <cstdint>
#include <cstdio>
#include <memory>

#include "Vhaifrac_mash_nine.h"
#include "Vhaifrac_mash_nine___024root.h"
#include "check.hpp"
#include "verilated.h"

namespace {

constexpr std::uint64_t limit = 509;  // 2^9 - 3, prime
constexpr std::uint64_t period = limit * limit * limit;

struct State {
    std::uint32_t residue[3];
    std::uint32_t carry[3];
    std::uint32_t carry_older;
    std::uint32_t p;

    bool operator==(const State &other) const {
        for (int i = 0; i < 3; ++i)
            if (residue[i] != other.residue[i] || carry[i] != other.carry[i])
                return false;
        return carry_older == other.carry_older && p == other.p;
    }
};

// cycles from the first modulated state until that state comes back, up to twice the expected period
std::uint64_t measure_period(std::uint32_t frac) {
    VerilatedContext context;
    Vhaifrac_mash_nine dut(&context);
    auto *root = dut.rootp;
    auto cycle = [&] {
        dut.clk = 1;
        dut.eval();
        dut.clk = 0;
        dut.eval();
    };
    auto state = [&] {
        State s{};
        for (int i = 0; i < 3; ++i) {
            s.residue[i] = root->haifrac_mash__DOT__residue[i];
            s.carry[i] = root->haifrac_mash__DOT__carry[i];
        }
        s.carry_older = root->haifrac_mash__DOT__carry3_older;
        s.p = dut.p;
        return s;
    };

    dut.clk = 0;
    dut.rst_n = 0;
    dut.start = 0;
    dut.nint = 16;
    dut.frac = frac;
    dut.eval();
    dut.rst_n = 1;
    cycle();
    cycle();
    dut.start = 1;
    for (int k = 0; k < 8; ++k)
        cycle();

    const State first = state();
    for (std::uint64_t n = 1; n <= 2 * period; ++n) {
        cycle();
        if (state() == first)
            return n;
    }
    return 0;
}

}  // namespace

int main() {
    for (std::uint32_t frac : {1u, 31u, 100u, 254u, 507u, 508u}) {
        std::uint64_t found = measure_period(frac);
        if (found != period)
            std::printf("  X = %u: period %llu\n", frac, static_cast<unsigned long long>(found));
        check::expect(found == period, "9-bit rtl period of 509^3 for X = " + std::to_string(frac));
    }
    return check::summary("test_mash_period");
}
