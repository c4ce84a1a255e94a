#include <cmath>
#include <cstdint>
#include <memory>
#include <string>

#include "../model/mash.hpp"
#include "Vhaifrac_mash.h"
#include "Vhaifrac_mash_narrow.h"
#include "check.hpp"
#include "verilated.h"

namespace {

constexpr std::uint32_t limit = 1048573;  // M - a
constexpr int narrow_width = 6;
constexpr std::uint32_t narrow_limit = 61;

// edges from the rise of start to the first modulated ratio: two synchroniser flops, capture, first step
constexpr int start_latency = 4;

template <class Dut, int width>
class Bench {
public:
    Bench() : context(std::make_unique<VerilatedContext>()), dut(std::make_unique<Dut>(context.get())) {
        dut->clk = 0;
        dut->rst_n = 0;
        dut->start = 0;
        dut->nint = 16;
        dut->frac = 0;
        dut->eval();
        dut->rst_n = 1;
        dut->eval();
        cycle();
        cycle();
    }

    ~Bench() { dut->final(); }

    // one rising and one falling edge; inputs change only while clk is low
    void cycle() {
        dut->clk = 1;
        dut->eval();
        dut->clk = 0;
        dut->eval();
    }

    int p() const { return dut->p; }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Dut> dut;
    haifrac::Mash reference{width, 3};
};

using Wide = Bench<Vhaifrac_mash, 20>;
using Narrow = Bench<Vhaifrac_mash_narrow, narrow_width>;

// raises start with the given word and checks the hold, then the ratio against the reference
// for the given number of cycles; returns the mismatches, and the mean ratio through mean
template <class Fixture>
int run_word(Fixture &bench, int nint, std::uint32_t frac, std::uint32_t expected_word, int cycles, double *mean = nullptr) {
    int mismatch = 0;
    bench.dut->nint = nint;
    bench.dut->frac = frac;
    bench.dut->start = 1;
    for (int k = 1; k < start_latency; ++k) {
        bench.cycle();
        mismatch += bench.p() != haifrac::hold_ratio;
    }

    haifrac::Mash &reference = bench.reference;
    reference.reset();
    std::int64_t sum = 0;
    for (int k = 0; k < cycles; ++k) {
        bench.cycle();
        int expected = haifrac::divide_ratio(nint, reference.step(expected_word));
        if (bench.p() != expected && mismatch++ < 5)
            std::printf("  cycle %d: p = %d, reference %d\n", k, bench.p(), expected);
        sum += bench.p();

        // the word inputs are free once captured
        bench.dut->frac = (frac * 2654435761u + k) & (reference.modulus() - 1);
        bench.dut->nint = k & 31;
    }
    if (mean)
        *mean = double(sum) / cycles;
    return mismatch;
}

// lowers start and checks that the ratio returns to the hold within the synchroniser delay
template <class Fixture>
int stop(Fixture &bench, int cycles) {
    bench.dut->start = 0;
    bench.cycle();
    bench.cycle();
    int mismatch = 0;
    for (int k = 0; k < cycles; ++k) {
        bench.cycle();
        mismatch += bench.p() != haifrac::hold_ratio;
    }
    return mismatch;
}

std::string word(int nint, std::uint32_t frac) { return "N=" + std::to_string(nint) + " X=" + std::to_string(frac); }

}  // namespace

int main(int argc, char **argv) {
    Verilated::commandArgs(argc, argv);

    // hold after reset
    {
        Wide bench;
        int wrong = 0;
        for (int k = 0; k < 100; ++k) {
            bench.cycle();
            wrong += bench.p() != haifrac::hold_ratio;
        }
        check::expect(wrong == 0, "p = 16 while not started");
    }

    // bit-exact against the reference, each word from a fresh start
    struct Case {
        int nint;
        std::uint32_t frac;
    };
    for (Case one : {Case{16, 402652}, Case{16, 0}, Case{12, 0}, Case{12, 1}, Case{19, limit - 1}, Case{13, 524287},
                     Case{17, 262143}, Case{15, 2097}}) {
        Wide bench;
        for (int k = 0; k < 10; ++k)
            bench.cycle();
        double mean = 0.0;
        int mismatch = run_word(bench, one.nint, one.frac, one.frac, 150000, &mean);
        check::expect(mismatch == 0, "bit-exact over 1.5e5 cycles, " + word(one.nint, one.frac));
        check::near(mean, one.nint + double(one.frac) / limit, 3e-5, "mean ratio, " + word(one.nint, one.frac));
    }

    // restart, re-capture and refused words on one instance
    {
        Wide bench;
        check::expect(run_word(bench, 16, 402652, 402652, 100000) == 0, "first start");
        check::expect(stop(bench, 50) == 0, "start low returns to 16");
        check::expect(run_word(bench, 18, 100001, 100001, 100000) == 0, "restart re-captures the word from zero state");
        check::expect(stop(bench, 5) == 0, "second stop");
        check::expect(run_word(bench, 14, limit, 100001, 100000) == 0, "X = M-a refused, last word kept, N captured");
        check::expect(stop(bench, 5) == 0, "third stop");
        check::expect(run_word(bench, 16, 0xfffff, 100001, 20000) == 0, "X = 2^20-1 refused, last word kept");
    }

    // asynchronous reset clears the accepted word
    {
        Wide bench;
        run_word(bench, 16, 402652, 402652, 1000);
        bench.dut->rst_n = 0;
        bench.dut->eval();
        check::expect(bench.p() == haifrac::hold_ratio, "reset forces 16 without a clock");
        bench.dut->start = 0;
        bench.cycle();
        bench.dut->rst_n = 1;
        bench.cycle();
        bench.cycle();
        check::expect(run_word(bench, 12, limit, 0, 20000) == 0, "after reset a refused word runs as integer mode");
    }

    // a start held through reset release is seen as a rise
    {
        Wide bench;
        bench.dut->rst_n = 0;
        bench.dut->start = 1;
        bench.dut->eval();
        bench.dut->rst_n = 1;
        int early = 0;
        for (int k = 0; k < 2; ++k) {
            bench.cycle();
            early += bench.p() != haifrac::hold_ratio;
        }
        check::expect(early == 0 && run_word(bench, 16, 402652, 402652, 20000) == 0, "start high across reset release");
    }

    // 6 bits, every word over two full periods of 61^3: carries of 2 occur in stages 2 and 3 once a period
    {
        Narrow bench;
        const int cycles = 2 * 61 * 61 * 61 + 100;
        int failing = 0;
        for (std::uint32_t x = 1; x < narrow_limit; ++x) {
            double mean = 0.0;
            int mismatch = run_word(bench, 16, x, x, cycles, &mean);
            failing += mismatch != 0 || std::abs(mean - (16.0 + double(x) / narrow_limit)) > 1e-3;
            stop(bench, 1);
        }
        check::expect(failing == 0, "6-bit rtl bit-exact for every word over two periods");
        check::expect(run_word(bench, 16, narrow_limit, narrow_limit - 1, 1000) == 0, "6-bit X = M-a refused");
    }

    return check::summary("test_mash_rtl");
}
