#include "lockmeasure.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace measure {

namespace {

std::size_t nearest(const std::vector<double> &edges, double at) {
    std::size_t after = std::lower_bound(edges.begin(), edges.end(), at) - edges.begin();
    if (after == 0)
        return 0;
    if (after == edges.size())
        return edges.size() - 1;
    return (at - edges[after - 1] <= edges[after] - at) ? after - 1 : after;
}

struct Line {
    double slope = 0.0;
    double intercept = 0.0;
};

Line fit(const std::vector<double> &x, const std::vector<double> &y) {
    const double count = double(x.size());
    double mean_x = 0.0, mean_y = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        mean_x += x[k];
        mean_y += y[k];
    }
    mean_x /= count;
    mean_y /= count;
    double covariance = 0.0, variance = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        covariance += (x[k] - mean_x) * (y[k] - mean_y);
        variance += (x[k] - mean_x) * (x[k] - mean_x);
    }
    Line line;
    line.slope = covariance / variance;
    line.intercept = mean_y - line.slope * mean_x;
    return line;
}

double median_period(const std::vector<double> &edges) {
    std::vector<double> periods;
    for (std::size_t i = 1; i < edges.size(); ++i)
        periods.push_back(edges[i] - edges[i - 1]);
    auto middle = periods.begin() + periods.size() / 2;
    std::nth_element(periods.begin(), middle, periods.end());
    return *middle;
}

// e = -(df/f) fout t when divr runs fast by df/f
double slope_ppm(const std::vector<double> &times, const std::vector<double> &errors_ui, double fout) {
    return -fit(times, errors_ui).slope / fout * 1e6;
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
    figures.fout = fout;
    figures.ref_edges = cycles;
    figures.divr_edges = std::lower_bound(divr.begin(), divr.end(), figures.stop + half) -
                         std::lower_bound(divr.begin(), divr.end(), figures.start + half);
    if (figures.divr_edges == 0)
        throw std::runtime_error("too few edges in the window: no divr edge");

    std::vector<double> &times = figures.times;
    std::vector<double> &errors = figures.errors_ui;
    for (std::size_t k = first; k < usable.size(); ++k) {
        std::size_t index = nearest(divr, usable[k]);
        times.push_back(usable[k]);
        errors.push_back((divr[index] - usable[k]) * fout);
        figures.nearest.push_back(index);
    }

    // worst, mean and least-squares slope of e(t)
    double sum_error = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        figures.phase_error_ui = std::max(figures.phase_error_ui, std::fabs(errors[k]));
        sum_error += errors[k];
    }
    figures.phase_mean_ui = sum_error / count;
    figures.freq_error_ppm = slope_ppm(times, errors, fout);
    return figures;
}

std::vector<EdgeError> edge_errors(const std::vector<double> &ref, const std::vector<double> &divr) {
    if (divr.empty())
        throw std::runtime_error("too few edges: no divr edge in the run");
    std::vector<EdgeError> errors;
    for (double edge : ref) {
        std::size_t index = nearest(divr, edge);
        errors.push_back({edge, divr[index] - edge, index});
    }
    return errors;
}

double output_error_ppm(const std::vector<double> &output_edges, double start, double stop, int cycles,
                        double ratio) {
    if (!(ratio > 0.0) || cycles < 1 || !(stop > start))
        throw std::runtime_error("output error needs a positive ratio and a window");
    std::vector<double> index, times;
    for (double edge : output_edges)
        if (edge >= start && edge <= stop) {
            index.push_back(double(times.size()));
            times.push_back(edge);
        }
    // fewer than a tenth of the expected edges is a dead or stalled output, not a figure
    if (times.size() < 3 || double(times.size()) < 0.1 * cycles * ratio)
        throw std::runtime_error("too few output edges in the window: " + std::to_string(times.size()));

    const double reference_period = (stop - start) / cycles;
    const double period = fit(index, times).slope;
    return (reference_period / (ratio * period) - 1.0) * 1e6;
}

std::vector<int> cycle_words(const std::vector<double> &time, const std::array<const std::vector<double> *, 5> &p,
                             const std::vector<double> &divr_edges, double vdd) {
    for (const std::vector<double> *column : p)
        if (column == nullptr || column->size() != time.size())
            throw std::runtime_error("every P bit needs a column on the time grid");
    std::vector<int> words;
    for (std::size_t i = 0; i + 1 < divr_edges.size(); ++i) {
        const double middle = 0.5 * (divr_edges[i] + divr_edges[i + 1]);
        int word = 0;
        for (int bit = 0; bit < 5; ++bit) {
            const double level = interpolate(time, *p[bit], middle);
            if (level >= 0.3 * vdd && level <= 0.7 * vdd)
                throw std::runtime_error("P bit " + std::to_string(4 - bit) + " between logic levels at " +
                                         std::to_string(middle * 1e9) + " ns");
            word = 2 * word + (level > 0.7 * vdd);
        }
        words.push_back(word);
    }
    return words;
}

ResidualFigures measure_residual(const PhaseFigures &phase, const std::vector<int> &words, double ratio) {
    const std::size_t count = phase.errors_ui.size();
    if (count < 2 || phase.nearest.size() != count || phase.times.size() != count)
        throw std::runtime_error("the residual needs the phase errors of the window");
    if (!(phase.fout > 0.0))
        throw std::runtime_error("the residual needs the output frequency of the window");

    // e_k - (sum of words over the divided cycles from the first edge - k ratio)
    std::vector<double> residual;
    const std::size_t origin = phase.nearest.front();
    double modulator = 0.0;
    std::size_t cycle = origin;
    for (std::size_t k = 0; k < count; ++k) {
        const std::size_t edge = phase.nearest[k];
        if (edge < cycle)
            throw std::runtime_error("divr edges out of order in the window");
        for (; cycle < edge; ++cycle) {
            if (cycle >= words.size())
                throw std::runtime_error("no word for divided cycle " + std::to_string(cycle));
            modulator += words[cycle];
        }
        residual.push_back(phase.errors_ui[k] - (modulator - double(k) * ratio));
    }

    ResidualFigures figures;
    for (double value : residual)
        figures.residual_mean_ui += value;
    figures.residual_mean_ui /= double(count);
    for (double value : residual)
        figures.residual_ui = std::max(figures.residual_ui, std::fabs(value - figures.residual_mean_ui));
    figures.freq_error_ppm = slope_ppm(phase.times, residual, phase.fout);
    return figures;
}

SettledFigures measure_settled(const std::vector<double> &time, const std::vector<double> &value, double start,
                               double stop, double longest_step) {
    if (value.size() != time.size())
        throw std::runtime_error("the settled value needs a column on the time grid");
    if (!(longest_step > 0.0))
        throw std::runtime_error("the settled value needs a positive longest step");

    SettledFigures figures;
    figures.mean = time_mean(time, value, start, stop);

    auto check_step = [&](double from, double to) {
        if (to - from > longest_step)
            throw std::runtime_error("missing samples: no sample from " + std::to_string(from * 1e9) + " to " +
                                     std::to_string(to * 1e9) + " ns in the window");
    };

    // the window's ends and every sample between them
    const std::size_t first = std::upper_bound(time.begin(), time.end(), start) - time.begin();
    const std::size_t last = std::lower_bound(time.begin(), time.end(), stop) - time.begin();
    double low = interpolate(time, value, start), high = low;
    double previous = start;
    for (std::size_t i = first; i < last; ++i) {
        check_step(previous, time[i]);
        low = std::min(low, value[i]);
        high = std::max(high, value[i]);
        previous = time[i];
    }
    check_step(previous, stop);
    const double end = interpolate(time, value, stop);
    figures.span = std::max(high, end) - std::min(low, end);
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
