#pragma once

#include <vector>

namespace measure {

struct EdgePhase {
    int edges = 0;
    // mean of t - k T at the expected period T
    double first = 0.0;
    // least-squares period
    double period = 0.0;
    // first edge at the expected period at or after release
    double next_edge = 0.0;
    // first edge of the run itself at or after release
    double actual_next_edge = 0.0;
    // frequency error of the edges against the expected period
    double error_ppm = 0.0;
};

EdgePhase edge_phase(const std::vector<double> &edges, double from, double release, double expected_period);

}  // namespace measure
