#include "edgephase.hpp"

#include <cmath>
#include <stdexcept>

namespace measure {

EdgePhase edge_phase(const std::vector<double> &edges, double from, double release, double expected_period) {
    if (!(expected_period > 0.0))
        throw std::runtime_error("the expected period must be positive");

    std::vector<double> times;
    for (double edge : edges)
        if (edge >= from && edge <= release)
            times.push_back(edge);
    if (times.size() < 3)
        throw std::runtime_error("too few edges before release: " + std::to_string(times.size()));

    // index each edge by whole expected periods, so a missing edge keeps its place
    double sum_k = 0.0, sum_t = 0.0, sum_kk = 0.0, sum_kt = 0.0;
    int previous = -1;
    for (double time : times) {
        int k = static_cast<int>(std::lround((time - times.front()) / expected_period));
        if (k <= previous)
            throw std::runtime_error("edges closer than half the expected period");
        previous = k;
        sum_k += k;
        sum_t += time;
        sum_kk += double(k) * k;
        sum_kt += k * time;
    }

    // The fitted period is noisy over a few modulated edges, so the phase is taken at the
    // expected period, which averages the modulator's excursion.
    EdgePhase phase;
    double n = static_cast<double>(times.size());
    phase.edges = static_cast<int>(times.size());
    phase.period = (n * sum_kt - sum_k * sum_t) / (n * sum_kk - sum_k * sum_k);
    phase.first = (sum_t - expected_period * sum_k) / n;
    phase.next_edge = phase.first + expected_period * std::ceil((release - phase.first) / expected_period);
    phase.error_ppm = (expected_period / phase.period - 1.0) * 1e6;

    // a run that reaches past release gives its own next edge
    phase.actual_next_edge = NAN;
    for (double edge : edges)
        if (edge >= release) {
            phase.actual_next_edge = edge;
            break;
        }
    return phase;
}

}  // namespace measure
