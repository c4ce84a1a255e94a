#pragma once

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>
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

// standard output of a tool run with its arguments, standard error dropped
inline std::string run_tool(const std::string &tool, const std::string &arguments, int &status) {
    std::string output;
    FILE *pipe = popen((tool + " " + arguments + " 2>/dev/null").c_str(), "r");
    if (!pipe) {
        status = -1;
        return output;
    }
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    status = pclose(pipe);
    return output;
}

// value of a 'name = value' line of a tool's output, NaN when it is missing
inline double figure(const std::string &output, const std::string &name) {
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind(name + " = ", 0) == 0)
            return std::strtod(line.c_str() + name.size() + 3, nullptr);
    return NAN;
}

// the closing line is read by CI
inline int summary(const char *suite) {
    std::printf("%s: %d passed, %d failed\n", suite, passed, failed);
    return failed == 0 ? 0 : 1;
}

}  // namespace check
