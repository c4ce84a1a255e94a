#include "lockmeasure.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace measure {

namespace {

double nearest(const std::vector<double> &edges, double at) {
    auto after = std::lower_bound(edges.begin(), edges.end(), at);
    if (after == edges.begin())
        return *after;
    if (after == edges.end())
        return edges.back();
    double before = *(after - 1);
    return (at - before <= *after - at) ? before : *after;
}

double median_period(const std::vector<double> &edges) {
    std::vector<double> periods;
    for (std::size_t i = 1; i < edges.size(); ++i)
        periods.push_back(edges[i] - edges[i - 1]);
    auto middle = periods.begin() + periods.size() / 2;
    std::nth_element(periods.begin(), middle, periods.end());
    return *middle;
}

}  // namespace

PhaseFigures measure_phase(const std::vector<double> &ref, const std::vector<double> &divr,
                           double run_start, double run_stop, double fout, int cycles) {
    if (cycles < 2)
        throw std::runtime_error("cycles must be at least 2");
    if (!(fout > 0.0))
        throw std::runtime_error("fout must be positive");
    if (ref.size() < 2)
        throw std::runtime_error("too few edges: " + std::to_string(ref.size()) + " ref edges in the run");
    if (divr.empty())
        throw std::runtime_error("too few edges: no divr edge in the run");

    // median period, so the reference step does not move it
    const double half = 0.5 * median_period(ref);

    // ref edges whose nearest divr edge can lie inside the run
    std::vector<double> usable;
    for (double edge : ref)
        if (edge - half >= run_start && edge + half <= run_stop)
            usable.push_back(edge);
    const std::size_t count = cycles;
    if (usable.size() < count + 1)
        throw std::runtime_error("too few edges in the window: " + std::to_string(usable.size()) +
                                 " usable ref edges, " + std::to_string(count + 1) + " needed for " +
                                 std::to_string(cycles) + " cycles");

    // the final cycles, each closed by one ref edge
    PhaseFigures figures;
    const std::size_t first = usable.size() - count;
    figures.start = usable[first - 1];
    figures.stop = usable.back();
    figures.ref_edges = cycles;
    figures.divr_edges = std::lower_bound(divr.begin(), divr.end(), figures.stop + half) -
                         std::lower_bound(divr.begin(), divr.end(), figures.start + half);
    if (figures.divr_edges == 0)
        throw std::runtime_error("too few edges in the window: no divr edge");

    std::vector<double> times;
    std::vector<double> errors;
    for (std::size_t k = first; k < usable.size(); ++k) {
        times.push_back(usable[k]);
        errors.push_back((nearest(divr, usable[k]) - usable[k]) * fout);
    }

    // worst, mean and least-squares slope of e(t)
    double sum_time = 0.0;
    double sum_error = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        figures.phase_error_ui = std::max(figures.phase_error_ui, std::fabs(errors[k]));
        sum_time += times[k];
        sum_error += errors[k];
    }
    const double mean_time = sum_time / count;
    figures.phase_mean_ui = sum_error / count;

    double covariance = 0.0;
    double variance = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        covariance += (times[k] - mean_time) * (errors[k] - figures.phase_mean_ui);
        variance += (times[k] - mean_time) * (times[k] - mean_time);
    }
    const double slope = covariance / variance;

    // e = -(df/f) fout t when divr runs fast by df/f
    figures.freq_error_ppm = -slope / fout * 1e6;
    return figures;
}

LockFigures measure_lock(const std::vector<double> &time, const std::vector<double> &ref,
                         const std::vector<double> &divr, const std::vector<double> &supply_current,
                         const LockSettings &settings) {
    if (time.empty())
        throw std::runtime_error("no samples");

    std::vector<double> ref_edges = rising_edges(time, ref, settings.threshold, settings.hysteresis);
    std::vector<double> divr_edges = rising_edges(time, divr, settings.threshold, settings.hysteresis);

    LockFigures figures;
    figures.phase = measure_phase(ref_edges, divr_edges, time.front(), time.back(), settings.fout,
                                  settings.cycles);

    // whole reference cycles; a behavioural run has no supply
    if (supply_current.empty())
        return figures;
    double current = time_mean(time, supply_current, figures.phase.start, figures.phase.stop);
    figures.power_mw = settings.current_sign * current * settings.vdd * 1e3;
    figures.has_power = true;
    return figures;
}

}  // namespace measure
