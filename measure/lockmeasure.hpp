#pragma once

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
};

struct LockFigures {
    PhaseFigures phase;
    double power_mw = 0.0;
    bool has_power = false;
};

PhaseFigures measure_phase(const std::vector<double> &ref, const std::vector<double> &divr,
                           double run_start, double run_stop, double fout, int cycles);

LockFigures measure_lock(const std::vector<double> &time, const std::vector<double> &ref,
                         const std::vector<double> &divr, const std::vector<double> &supply_current,
                         const LockSettings &settings);

}  // namespace measure
