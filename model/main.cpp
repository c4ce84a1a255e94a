#include <cmath>
#include <cstdio>
#include <cstring>
#include <ctime>
#include <map>
#include <stdexcept>
#include <string>

#include "loop_model.hpp"

using namespace haifrac;

namespace {

std::map<std::string, std::string> options(int argc, char **argv, int first) {
    std::map<std::string, std::string> found;
    for (int i = first; i < argc; ++i) {
        std::string name = argv[i];
        if (name.rfind("--", 0) != 0 || i + 1 >= argc)
            throw std::runtime_error("expected --name value, got '" + name + "'");
        found[name.substr(2)] = argv[++i];
    }
    return found;
}

std::string required(const std::map<std::string, std::string> &found, const std::string &name) {
    auto it = found.find(name);
    if (it == found.end())
        throw std::runtime_error("--" + name + " is required");
    return it->second;
}

// bring-up as the C code does it: word, enable, start
void start(Loop &loop, double target_hz, double fref) {
    const std::uint32_t cycle = 1048573;
    double ratio = target_hz / fref;
    auto nint = static_cast<std::uint32_t>(std::floor(ratio));
    auto frac = static_cast<std::uint32_t>(std::llround((ratio - nint) * cycle));
    if (frac >= cycle) {
        frac -= cycle;
        ++nint;
    }
    loop.write_register(1, nint);
    loop.write_register(2, frac);
    loop.write_register(0, 9);
    loop.write_register(0, 11);
}

int benchmark(const std::map<std::string, std::string> &found) {
    Parameters parameters = Parameters::read(required(found, "params"));
    Loop loop(parameters);
    start(loop, 819.2e6, parameters.fref_hz);
    loop.run_for(30e-6);

    std::clock_t begin = std::clock();
    loop.run_for(1e-3);
    double cpu = static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;

    std::printf("benchmark_simulated_ms = %.3f\n", 1.0);
    std::printf("benchmark_cpu_s = %.3f\n", cpu);
    std::printf("benchmark_band = %u\n", loop.band());
    std::printf("benchmark_vctrl_v = %.4f\n", loop.vctrl());
    std::printf("benchmark_output_mhz = %.6f\n", loop.output_frequency_hz() * 1e-6);
    std::printf("benchmark_lock = %d\n", loop.locked() ? 1 : 0);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        if (argc < 2)
            throw std::runtime_error("usage: haifracmodel loop|agree|benchmark --params FILE ...");
        std::string command = argv[1];
        auto found = options(argc, argv, 2);
        if (command == "benchmark")
            return benchmark(found);
        throw std::runtime_error("unknown command " + command);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}
