#pragma once

#include <cstddef>
#include <vector>

#include "waveform.hpp"

namespace measure {

// least-squares fit of y = offset + slope t + a cos(2 pi f t) + b sin(2 pi f t)
struct ToneFit {
    double offset = 0.0;
    double slope = 0.0;
    double amplitude = 0.0;    // sqrt(a^2 + b^2), half the tone's peak to peak
    double residual_pp = 0.0;  // peak to peak of y less the fitted line, the tone kept in
    std::size_t points = 0;
};

ToneFit fit_tone(const std::vector<double> &time, const std::vector<double> &value, double frequency);

// Rising edges of a run with supply ripple against those of the same run without it, over
// whole ripple cycles from `from`. The first edge in the window is paired with the nearest quiet
// edge and the rest in turn; the time differences are fitted against the quiet edges' times.
struct EdgeJitter {
    ToneFit fit;
    std::size_t edges = 0;
    double period = 0.0;  // mean quiet period in the window
};

EdgeJitter edge_jitter(const std::vector<double> &ripple_edges, const std::vector<double> &quiet_edges,
                       double from, int cycles, double frequency);

// a waveform of the ripple run less that of the quiet run, resampled on a uniform grid of
// points_per_cycle a ripple cycle over the window, as (time, difference)
struct Samples {
    std::vector<double> time, value;
};

Samples waveform_difference(const Table &ripple, const Table &quiet, double from, int cycles, double frequency,
                            int points_per_cycle = 200);

}  // namespace measure
