#pragma once

#include <cmath>
#include <cstdio>
#include <string>

namespace check {

inline int passed = 0;
inline int failed = 0;

inline void expect(bool condition, const std::string &what) {
    if (condition) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double value, double expected, double tolerance, const std::string &what) {
    bool ok = std::isfinite(value) && std::fabs(value - expected) <= tolerance;
    if (!ok)
        std::printf("  got %.9g, expected %.9g within %.3g\n", value, expected, tolerance);
    expect(ok, what);
}

// the closing line is read by CI
inline int summary(const char *suite) {
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check
