#include "check.hpp"
#include "edgephase.hpp"

#include <cmath>
#include <stdexcept>
#include <vector>

using measure::edge_phase;

namespace {

std::vector<double> edges(double first, double period, int count) {
    std::vector<double> times;
    for (int k = 0; k < count; ++k)
        times.push_back(first + period * k);
    return times;
}

bool fails(const std::vector<double> &times, double from, double release, double period) {
    try {
        edge_phase(times, from, release, period);
    } catch (const std::runtime_error &) {
        return true;
    }
    return false;
}

}  // namespace

int main() {
    // exact line
    auto phase = edge_phase(edges(3e-9, 19.5e-9, 12), 0.0, 200e-9, 20e-9);
    check::near(phase.period, 19.5e-9, 1e-15, "fitted period");
    check::near(phase.first, 3e-9 + 19.5e-9 * 5 - 20e-9 * 5, 1e-15, "phase at the expected period");
    check::near(phase.next_edge, 3e-9 + 19.5e-9 * 5 + 20e-9 * 5, 1e-15, "next edge after release");
    check::near(phase.error_ppm, (20.0 / 19.5 - 1.0) * 1e6, 1e-3, "fast edges read positive");
    check::expect(phase.edges == 11, "only edges before release are used");

    check::near(phase.actual_next_edge, 3e-9 + 19.5e-9 * 11, 1e-15, "actual next edge");
    phase = edge_phase(edges(3e-9, 19.5e-9, 8), 0.0, 200e-9, 20e-9);
    check::expect(std::isnan(phase.actual_next_edge), "no actual edge after a short run");

    // slow edges read negative
    phase = edge_phase(edges(1e-9, 20.02e-9, 10), 0.0, 200e-9, 20e-9);
    check::near(phase.error_ppm, (20.0 / 20.02 - 1.0) * 1e6, 1e-3, "slow edges read negative");

    // edges before the window are left out
    auto times = edges(1e-9, 20e-9, 10);
    times.front() = -5e-9;
    phase = edge_phase(times, 0.0, 200e-9, 20e-9);
    check::near(phase.first, 21e-9, 1e-15, "an early edge outside the window is ignored");
    check::near(phase.period, 20e-9, 1e-15, "an early edge does not bend the line");

    // a missing edge keeps the others in place
    times = edges(2e-9, 20e-9, 10);
    times.erase(times.begin() + 4);
    phase = edge_phase(times, 0.0, 200e-9, 20e-9);
    check::near(phase.period, 20e-9, 1e-15, "a missing edge does not bend the line");

    // a modulated edge train keeps its mean phase
    times = edges(4e-9, 20e-9, 10);
    for (std::size_t k = 0; k < times.size(); ++k)
        times[k] += (k % 2 ? 1.0 : -1.0) * 1e-9;
    phase = edge_phase(times, 0.0, 200e-9, 20e-9);
    check::near(phase.first, 4e-9, 1e-15, "first edge taken from the whole train");
    check::near(phase.next_edge, 204e-9, 1e-15, "alternating excursions average out");

    // a release on an edge takes that edge
    phase = edge_phase(edges(0.0, 20e-9, 10), 0.0, 160e-9, 20e-9);
    check::near(phase.next_edge, 160e-9, 1e-15, "release on an edge");

    // bad input
    check::expect(fails(edges(1e-9, 20e-9, 2), 0.0, 200e-9, 20e-9), "two edges fail");
    check::expect(fails(edges(1e-9, 20e-9, 10), 0.0, 200e-9, 0.0), "a zero period fails");
    check::expect(fails({1e-9, 2e-9, 21e-9, 41e-9}, 0.0, 200e-9, 20e-9), "a double edge fails");
    return check::summary("test_edgephase");
}
