#include <cmath>
#include <complex>
#include <string>

#include "check.hpp"

namespace {

// the design filter's VCTRL / Icp from its elements, node by node
std::complex<double> loop_gain(double kvco, double f) {
    const double icp = 50e-6, r1 = 21e3, c1 = 56e-12, c2 = 0.8e-12, r3 = 10e3, c3 = 0.4e-12;
    const double ratio = 16.384, period = 20e-9;
    const std::complex<double> s(0.0, 2.0 * M_PI * f);
    std::complex<double> zero_branch = r1 + 1.0 / (s * c1), third_branch = r3 + 1.0 / (s * c3);
    std::complex<double> vcp = 1.0 / (s * c2 + 1.0 / zero_branch + 1.0 / third_branch);
    std::complex<double> vctrl = vcp / (s * c3) / third_branch;
    return icp * kvco * vctrl / (ratio * s) * std::exp(-s * period / 2.0);
}

double expected(double kvco, double f) { return 1.0 / std::abs(1.0 + loop_gain(kvco, f)); }

std::string run(const std::string &arguments, int &status) {
    return check::run_tool(HAIFRACMODEL, "sensitivity --params " + std::string(CASES) + "/" + arguments, status);
}

}  // namespace

int main() {
    int status = 0;
    std::string output = run("supply_loop.params --kvco 300e6 --ratio 16.384 --frequency 5e6", status);
    check::expect(status == 0, "sensitivity without a band table");
    check::near(check::figure(output, "sensitivity"), expected(300e6, 5e6), 1e-4, "sensitivity at 5 MHz");

    // a gain twice as high moves the crossover, and the figure with it
    output = run("supply_loop.params --kvco 600e6 --ratio 16.384 --frequency 5e6", status);
    check::near(check::figure(output, "sensitivity"), expected(600e6, 5e6), 1e-4, "sensitivity at twice the gain");
    check::expect(std::fabs(expected(600e6, 5e6) - expected(300e6, 5e6)) > 0.05, "the gains' figures differ");

    // below the crossover the loop suppresses, far above it passes
    output = run("supply_loop.params --kvco 300e6 --ratio 16.384 --frequency 1e5", status);
    check::near(check::figure(output, "sensitivity"), expected(300e6, 1e5), 1e-4, "sensitivity at 100 kHz");
    check::expect(check::figure(output, "sensitivity") < 0.05, "the loop suppresses at 100 kHz");
    output = run("supply_loop.params --kvco 300e6 --ratio 16.384 --frequency 40e6", status);
    check::near(check::figure(output, "sensitivity"), 1.0, 0.02, "no suppression at 40 MHz");

    // failures
    run("supply_loop.params --ratio 16.384 --frequency 5e6", status);
    check::expect(status != 0, "no gain fails");
    run("supply_loop.params --kvco 300e6x --ratio 16.384 --frequency 5e6", status);
    check::expect(status != 0, "a garbled gain fails");
    run("supply_loop.params --kvco -300e6 --ratio 16.384 --frequency 5e6", status);
    check::expect(status != 0, "a negative gain fails");
    run("model_garbled_number.params --kvco 300e6 --ratio 16.384 --frequency 5e6", status);
    check::expect(status != 0, "a garbled parameter file fails");
    run("absent.params --kvco 300e6 --ratio 16.384 --frequency 5e6", status);
    check::expect(status != 0, "a missing parameter file fails");
    return check::summary("sensitivity");
}
