#include "ripple.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>
#include <string>

namespace measure {

namespace {

void check_window(double from, int cycles, double frequency) {
    if (!(frequency > 0.0) || !std::isfinite(frequency))
        throw std::runtime_error("the ripple frequency must be positive");
    if (cycles < 1)
        throw std::runtime_error("the window needs at least one whole ripple cycle");
    if (!std::isfinite(from))
        throw std::runtime_error("the window's start is not a number");
}

// the edges' intervals, each within a third of the mean, so that a missing or extra edge fails
double regular_period(const std::vector<double> &edges, const std::string &run) {
    if (edges.size() < 3)
        throw std::runtime_error("the " + run + " run has fewer than three edges in the window");
    double period = (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
    for (std::size_t i = 1; i < edges.size(); ++i) {
        double interval = edges[i] - edges[i - 1];
        if (!(interval > 2.0 * period / 3.0 && interval < 4.0 * period / 3.0))
            throw std::runtime_error("the " + run + " run misses or adds an edge near " +
                                     std::to_string(edges[i] * 1e9) + " ns");
    }
    return period;
}

}  // namespace

ToneFit fit_tone(const std::vector<double> &time, const std::vector<double> &value, double frequency) {
    if (time.size() != value.size())
        throw std::runtime_error("times and values differ in length");
    if (time.size() < 8)
        throw std::runtime_error("a tone fit needs at least eight points, not " + std::to_string(time.size()));

    // centred and scaled time keeps the normal equations well conditioned
    const double centre = 0.5 * (time.front() + time.back());
    const double span = 0.5 * (time.back() - time.front());
    if (!(span > 0.0))
        throw std::runtime_error("the points span no time");
    const double omega = 2.0 * M_PI * frequency;

    std::array<std::array<double, 5>, 4> system{};
    for (std::size_t k = 0; k < time.size(); ++k) {
        const std::array<double, 4> basis{1.0, (time[k] - centre) / span, std::cos(omega * time[k]),
                                          std::sin(omega * time[k])};
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                system[i][j] += basis[i] * basis[j];
            system[i][4] += basis[i] * value[k];
        }
    }

    // elimination with partial pivoting
    for (int column = 0; column < 4; ++column) {
        int pivot = column;
        for (int row = column + 1; row < 4; ++row)
            if (std::fabs(system[row][column]) > std::fabs(system[pivot][column]))
                pivot = row;
        std::swap(system[column], system[pivot]);
        if (std::fabs(system[column][column]) < 1e-12 * static_cast<double>(time.size()))
            throw std::runtime_error("the tone fit is singular: the window is too short for the frequency");
        for (int row = 0; row < 4; ++row) {
            if (row == column)
                continue;
            double factor = system[row][column] / system[column][column];
            for (int j = column; j < 5; ++j)
                system[row][j] -= factor * system[column][j];
        }
    }
    std::array<double, 4> x{};
    for (int i = 0; i < 4; ++i)
        x[i] = system[i][4] / system[i][i];

    ToneFit fit;
    fit.slope = x[1] / span;
    fit.offset = x[0] - fit.slope * centre;
    fit.amplitude = std::hypot(x[2], x[3]);
    fit.points = time.size();
    double low = INFINITY, high = -INFINITY;
    for (std::size_t k = 0; k < time.size(); ++k) {
        double residual = value[k] - fit.offset - fit.slope * time[k];
        low = std::min(low, residual);
        high = std::max(high, residual);
    }
    fit.residual_pp = high - low;
    return fit;
}

EdgeJitter edge_jitter(const std::vector<double> &ripple_edges, const std::vector<double> &quiet_edges,
                       double from, int cycles, double frequency) {
    check_window(from, cycles, frequency);
    const double to = from + cycles / frequency;

    auto within = [&](const std::vector<double> &edges) {
        std::vector<double> kept;
        for (double edge : edges)
            if (edge >= from && edge < to)
                kept.push_back(edge);
        return kept;
    };
    std::vector<double> ripple = within(ripple_edges), quiet = within(quiet_edges);
    const double period = regular_period(quiet, "quiet");
    regular_period(ripple, "ripple");
    for (const auto *edges : {&ripple, &quiet})
        if (edges->front() - from > 1.5 * period || to - edges->back() > 1.5 * period)
            throw std::runtime_error("a run does not cover the window with edges");

    // the nearest quiet edge to the first ripple edge, found among all of them
    auto nearest = std::min_element(quiet_edges.begin(), quiet_edges.end(), [&](double a, double b) {
        return std::fabs(a - ripple.front()) < std::fabs(b - ripple.front());
    });
    std::size_t first = static_cast<std::size_t>(nearest - quiet_edges.begin());
    if (first + ripple.size() > quiet_edges.size())
        throw std::runtime_error("the quiet run ends before the ripple run's last edge in the window");

    std::vector<double> time, difference;
    for (std::size_t i = 0; i < ripple.size(); ++i) {
        double q = quiet_edges[first + i];
        double d = ripple[i] - q;
        if (std::fabs(d) > 0.5 * period)
            throw std::runtime_error("the ripple run's edges slip by half a period or more against the quiet run");
        time.push_back(q);
        difference.push_back(d);
    }

    EdgeJitter result;
    result.fit = fit_tone(time, difference, frequency);
    result.edges = ripple.size();
    result.period = period;
    return result;
}

Samples waveform_difference(const Table &ripple, const Table &quiet, double from, int cycles, double frequency,
                            int points_per_cycle) {
    check_window(from, cycles, frequency);
    for (const auto *table : {&ripple, &quiet}) {
        if (table->columns.size() != 1)
            throw std::runtime_error("each run must hold one vector, not " + std::to_string(table->columns.size()));
        if (table->time.empty() || table->time.front() > from || table->time.back() < from + cycles / frequency)
            throw std::runtime_error("a run does not cover the window");
    }
    Samples samples;
    const int count = cycles * points_per_cycle;
    for (int k = 0; k < count; ++k) {
        double t = from + (k + 0.5) / (points_per_cycle * frequency);
        samples.time.push_back(t);
        samples.value.push_back(interpolate(ripple.time, ripple.columns[0], t) -
                                interpolate(quiet.time, quiet.columns[0], t));
    }
    return samples;
}

}  // namespace measure
