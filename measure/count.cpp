#include "count.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <stdexcept>

namespace measure {

namespace {

// largest ratio of the chain, the bound for a stalled cycle of unknown word
const int largest_ratio = 31;

// the word on p at one instant, -1 if a bit is between the logic levels
int word_at(const std::vector<double> &time, const std::array<const std::vector<double> *, 5> &p, double at,
            double vdd) {
    int word = 0;
    for (int bit = 0; bit < 5; ++bit) {
        double level = interpolate(time, *p[bit], at);
        if (level > 0.7 * vdd)
            word |= 1 << bit;
        else if (level >= 0.3 * vdd)
            return -1;
    }
    return word;
}

// crossings of the threshold either way
std::vector<double> crossings(const std::vector<double> &time, const std::vector<double> &value, double threshold) {
    std::vector<double> found;
    for (std::size_t i = 1; i < value.size(); ++i) {
        bool before = value[i - 1] >= threshold, after = value[i] >= threshold;
        if (before == after)
            continue;
        double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        found.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return found;
}

int edges_within(const std::vector<double> &edges, double start, double stop) {
    return static_cast<int>(std::lower_bound(edges.begin(), edges.end(), stop) -
                            std::lower_bound(edges.begin(), edges.end(), start));
}

}  // namespace

CountFigures count_cycles(const std::vector<double> &time, const std::vector<double> &ckint,
                          const std::vector<double> &ckdiv, const std::array<const std::vector<double> *, 5> &p,
                          const CountSettings &settings) {
    if (!(settings.vdd > 0.0))
        throw std::runtime_error("the supply must be positive");
    for (const std::vector<double> *column : p)
        if (column == nullptr || column->size() != time.size())
            throw std::runtime_error("every P bit needs a column on the time grid");
    if (ckint.size() != time.size() || ckdiv.size() != time.size() || time.empty())
        throw std::runtime_error("ckint and ckdiv need columns on the time grid");
    if (settings.from >= time.back())
        throw std::runtime_error("--from lies after the end of the run");

    const double threshold = 0.5 * settings.vdd;
    const double hysteresis = 0.1 * settings.vdd;
    std::vector<double> clock_edges = rising_edges(time, ckint, threshold, hysteresis);
    std::vector<double> divided_edges = rising_edges(time, ckdiv, threshold, hysteresis);
    divided_edges.erase(divided_edges.begin(),
                        std::lower_bound(divided_edges.begin(), divided_edges.end(), settings.from));

    std::vector<std::vector<double>> p_crossings;
    for (const std::vector<double> *column : p)
        p_crossings.push_back(crossings(time, *column, threshold));

    CountFigures figures;
    auto miscount = [&](double start, double stop, int edges, int commanded, bool open) {
        ++figures.count_errors;
        figures.miscounts.push_back({start, stop, edges, commanded, open});
    };

    // The word is read halfway through the cycle. The modulator loads it on the CKDIV edge that
    // starts the cycle and it must settle within three CKINT cycles, so by then it has.
    for (std::size_t k = 0; k + 1 < divided_edges.size(); ++k) {
        double start = divided_edges[k], stop = divided_edges[k + 1];
        int edges = edges_within(clock_edges, start, stop);
        int commanded = word_at(time, p, 0.5 * (start + stop), settings.vdd);
        ++figures.counted_cycles;
        if (edges != commanded)
            miscount(start, stop, edges, commanded, false);

        // settling from the CKINT edge before this CKDIV edge to the reading halfway
        auto sampled = std::lower_bound(clock_edges.begin(), clock_edges.end(), start);
        if (sampled == clock_edges.begin())
            continue;
        double from_edge = *(sampled - 1);
        for (const std::vector<double> &bit : p_crossings) {
            auto last = std::upper_bound(bit.begin(), bit.end(), 0.5 * (start + stop));
            if (last == bit.begin() || *(last - 1) <= from_edge)
                continue;
            double settle = *(last - 1) - from_edge;
            if (!figures.p_moved || settle > figures.p_settle)
                figures.p_settle = settle;
            figures.p_moved = true;
        }
    }

    // A stalled chain leaves an open cycle before the first or after the last CKDIV edge. It
    // counts only when it already holds more CKINT edges than its word allows.
    double first = divided_edges.empty() ? time.back() : divided_edges.front();
    int leading = edges_within(clock_edges, settings.from, first);
    if (leading > largest_ratio) {
        ++figures.counted_cycles;
        miscount(settings.from, first, leading, -1, true);
    }
    if (!divided_edges.empty()) {
        double last = divided_edges.back();
        int trailing = edges_within(clock_edges, last, time.back() + 1.0);
        int commanded = word_at(time, p, time.back(), settings.vdd);
        if (trailing > (commanded < 0 ? largest_ratio : commanded)) {
            ++figures.counted_cycles;
            miscount(last, time.back(), trailing, commanded, true);
        }
    }

    if (figures.counted_cycles == 0)
        throw std::runtime_error("no whole divided cycle after --from, and no stall to report");
    return figures;
}

}  // namespace measure
