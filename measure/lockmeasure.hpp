#pragma once

#include <array>
#include <vector>

namespace measure {

struct LockSettings {
    double fout = 819.2e6;
    int cycles = 100;
    double vdd = 1.8;
    double threshold = 0.9;
    double hysteresis = 0.1;
    // ngspice gives a supplying source a negative current
    double current_sign = -1.0;
};

struct PhaseFigures {
    double phase_error_ui = 0.0;
    double phase_mean_ui = 0.0;
    // positive when divr runs fast, its edges drifting earlier than ref
    double freq_error_ppm = 0.0;
    int ref_edges = 0;
    int divr_edges = 0;
    double start = 0.0;
    double stop = 0.0;
    double fout = 0.0;
    // the window's ref edges, each with its phase error and the index of its nearest divr edge
    std::vector<double> times;
    std::vector<double> errors_ui;
    std::vector<std::size_t> nearest;
};

struct LockFigures {
    PhaseFigures phase;
    double power_mw = 0.0;
    bool has_power = false;
};

// phase error of one ref edge against its nearest divr edge
struct EdgeError {
    double time = 0.0;
    double error_s = 0.0;
    std::size_t nearest = 0;
};

// The mean holds the modulator's phase at the window's start as well as the static offset, so
// only the deviation from it is a figure.
struct ResidualFigures {
    double residual_ui = 0.0;
    double residual_mean_ui = 0.0;
    // slope of the residual, signed as PhaseFigures::freq_error_ppm
    double freq_error_ppm = 0.0;
};

// a node's mean and peak-to-peak over the window
struct SettledFigures {
    double mean = 0.0;
    double span = 0.0;
};

std::vector<EdgeError> edge_errors(const std::vector<double> &ref, const std::vector<double> &divr);

PhaseFigures measure_phase(const std::vector<double> &ref, const std::vector<double> &divr,
                           double run_start, double run_stop, double fout, int cycles);

LockFigures measure_lock(const std::vector<double> &time, const std::vector<double> &ref,
                         const std::vector<double> &divr, const std::vector<double> &supply_current,
                         const LockSettings &settings);

// Output frequency against ratio times the reference, from a least-squares fit of consecutive
// output edges from start to stop, which span a whole number of reference cycles. Positive when
// the output is fast.
double output_error_ppm(const std::vector<double> &output_edges, double start, double stop, int cycles,
                        double ratio);

// Word on P (p4 first) in the middle of every divided cycle, the ratio that the divider counts in
// it. A bit between 0.3 and 0.7 of the supply fails.
std::vector<int> cycle_words(const std::vector<double> &time, const std::array<const std::vector<double> *, 5> &p,
                             const std::vector<double> &divr_edges, double vdd);

// Phase error after the modulator's own phase, the running sum of words - ratio from the window's
// first divr edge, is taken out. words[i] is the ratio of the cycle from divr edge i to i + 1.
ResidualFigures measure_residual(const PhaseFigures &phase, const std::vector<int> &words, double ratio);

// Time-weighted mean and peak-to-peak from start to stop. A step between samples longer than
// longest_step inside the window fails, since the node is then not sampled there.
SettledFigures measure_settled(const std::vector<double> &time, const std::vector<double> &value, double start,
                               double stop, double longest_step);

}  // namespace measure
