#include "check.hpp"

#include "haifrac.h"

#include <cmath>
#include <limits>
#include <set>
#include <string>

using check::expect;
using check::near;

namespace {

constexpr double fref = 50e6;
constexpr double modulus = 1048573.0;
constexpr double step = fref / modulus;

struct Answer {
    int result;
    haifrac_word word;
};

Answer word_for(double target_hz) {
    Answer answer{0, {99, 99}};
    answer.result = haifrac_word_for(target_hz, &answer.word);
    return answer;
}

void expect_word(double target_hz, int result, unsigned nint, std::uint32_t frac,
                 const std::string &what) {
    Answer answer = word_for(target_hz);
    expect(answer.result == result, what + ": result " + std::to_string(answer.result));
    expect(answer.word.nint == nint && answer.word.frac == frac,
           what + ": word " + std::to_string(answer.word.nint) + " " +
               std::to_string(answer.word.frac));
}

void expect_refused(double target_hz, int result, const std::string &what) {
    Answer answer = word_for(target_hz);
    expect(answer.result == result, what + ": result " + std::to_string(answer.result));
    expect(answer.word.nint == 99 && answer.word.frac == 99, what + ": word left alone");
}

}  // namespace

int main() {
    // known words
    expect_word(819.2e6, HAIFRAC_OK, 16, 402652, "819.2 MHz");
    haifrac_word lock_word{16, 402652};
    near(haifrac_word_frequency(&lock_word), 819199998.4741167, 1e-4, "819.2 MHz word frequency");
    near(haifrac_word_frequency(&lock_word) - 819.2e6, -1.5258833, 1e-4, "819.2 MHz error");

    expect_word(640e6, HAIFRAC_OK, 12, 838858, "640 MHz");
    haifrac_word low_word{12, 838858};
    near(haifrac_word_frequency(&low_word), 639999980.9264591, 1e-4, "640 MHz word frequency");
    expect_word(960e6, HAIFRAC_OK, 19, 209715, "960 MHz");
    haifrac_word high_word{19, 209715};
    near(haifrac_word_frequency(&high_word), 960000019.0735409, 1e-4, "960 MHz word frequency");

    // step
    haifrac_word next_word{16, 402653};
    near(haifrac_word_frequency(&next_word) - haifrac_word_frequency(&lock_word), 47.6838522,
         1e-6, "step between adjacent words");
    expect_word(819.2e6 + step, HAIFRAC_OK, 16, 402653, "819.2 MHz plus one step");
    expect_word(819.2e6 - step, HAIFRAC_OK, 16, 402651, "819.2 MHz less one step");

    // rounding at both ends of X
    expect_word(16 * fref + 0.4 * step, HAIFRAC_OK, 16, 0, "0.4 step above N rounds down");
    expect_word(16 * fref + 0.6 * step, HAIFRAC_OK, 16, 1, "0.6 step above N rounds up");
    expect_word(17 * fref - 0.6 * step, HAIFRAC_OK, 16, 1048572, "0.6 step below N + 1 gives M - a - 1");
    expect_word(17 * fref - 0.4 * step, HAIFRAC_OK, 17, 0, "0.4 step below N + 1 carries into N");
    expect_word(16 * fref, HAIFRAC_OK, 16, 0, "integer ratio 16");

    // every word in the range within half a step of its target
    double worst = 0.0;
    bool frac_in_range = true, ok_in_range = true;
    for (int i = 0; i <= 20000; ++i) {
        double target = 640e6 + (320e6 - 1e4) * i / 20000.0 + 0.37 * i;
        Answer answer = word_for(target);
        ok_in_range = ok_in_range && answer.result == HAIFRAC_OK;
        frac_in_range = frac_in_range && answer.word.frac < 1048573u;
        worst = std::fmax(worst, std::fabs(haifrac_word_frequency(&answer.word) - target));
    }
    expect(ok_in_range, "every target in 640 to 960 MHz gives HAIFRAC_OK");
    expect(frac_in_range, "every FRAC below M - a");
    expect(worst <= 0.5 * step + 1e-6 && worst > 0.45 * step,
           "largest error over the range is half a step (" + std::to_string(worst) + " Hz)");

    // ratio boundaries
    expect_word(11 * fref, HAIFRAC_OUTSIDE_RANGE, 11, 0, "ratio 11 taken");
    expect_word(11 * fref + 0.6 * step, HAIFRAC_OUTSIDE_RANGE, 11, 1, "one step above 11 taken");
    expect_word(11 * fref - 0.4 * step, HAIFRAC_OUTSIDE_RANGE, 11, 0, "0.4 step below 11 rounds to 11");
    expect_refused(11 * fref - 0.6 * step, HAIFRAC_BAD_RATIO, "0.6 step below 11 refused");
    expect_refused(10.5 * fref, HAIFRAC_BAD_RATIO, "ratio 10.5 refused");
    expect_refused(27 * fref, HAIFRAC_BAD_RATIO, "ratio 27 refused");
    expect_refused(27 * fref + 0.6 * step, HAIFRAC_BAD_RATIO, "one step above 27 refused");
    expect_refused(27 * fref - 0.4 * step, HAIFRAC_BAD_RATIO, "0.4 step below 27 carries to 27, refused");
    expect_word(27 * fref - 0.6 * step, HAIFRAC_OUTSIDE_RANGE, 26, 1048572, "0.6 step below 27 taken");
    expect_refused(100e6, HAIFRAC_BAD_RATIO, "100 MHz refused");
    expect_refused(5e9, HAIFRAC_BAD_RATIO, "5 GHz refused");
    expect_refused(1e300, HAIFRAC_BAD_RATIO, "1e300 Hz refused");
    expect_refused(1e-300, HAIFRAC_BAD_RATIO, "1e-300 Hz refused");

    // bad targets
    expect_refused(0.0, HAIFRAC_BAD_TARGET, "zero");
    expect_refused(-0.0, HAIFRAC_BAD_TARGET, "negative zero");
    expect_refused(-819.2e6, HAIFRAC_BAD_TARGET, "negative");
    expect_refused(std::numeric_limits<double>::quiet_NaN(), HAIFRAC_BAD_TARGET, "NaN");
    expect_refused(std::numeric_limits<double>::infinity(), HAIFRAC_BAD_TARGET, "infinity");
    expect_refused(-std::numeric_limits<double>::infinity(), HAIFRAC_BAD_TARGET, "negative infinity");

    // out-of-range warning
    expect_word(1.25e9, HAIFRAC_OUTSIDE_RANGE, 25, 0, "1.25 GHz warned, word given");
    haifrac_word far_word{25, 0};
    near(haifrac_word_frequency(&far_word), 1.25e9, 1e-6, "1.25 GHz word frequency");
    expect(word_for(639.99e6).result == HAIFRAC_OUTSIDE_RANGE, "639.99 MHz warned");
    expect(word_for(960.01e6).result == HAIFRAC_OUTSIDE_RANGE, "960.01 MHz warned");
    expect(word_for(640.01e6).result == HAIFRAC_OK, "640.01 MHz in range");
    expect(word_for(959.99e6).result == HAIFRAC_OK, "959.99 MHz in range");
    expect(HAIFRAC_OUTSIDE_RANGE > 0, "the warning is positive");
    expect(haifrac_word_for(819.2e6, nullptr) == HAIFRAC_OK, "null word only checks");

    // every result has its own text
    std::set<std::string> texts;
    const int results[] = {HAIFRAC_OK,         HAIFRAC_OUTSIDE_RANGE,     HAIFRAC_BAD_TARGET,
                           HAIFRAC_BAD_RATIO,  HAIFRAC_BAD_PORT,          HAIFRAC_WORD_REFUSED,
                           HAIFRAC_CALIBRATION_ERROR, HAIFRAC_LOCK_TIMEOUT, 12345};
    for (int result : results)
        texts.insert(haifrac_result_text(result));
    expect(texts.size() == sizeof results / sizeof results[0], "result texts are distinct");

    return check::summary("test_sw_word");
}
