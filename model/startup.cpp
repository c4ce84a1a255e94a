#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "loop_model.hpp"

namespace haifrac {

namespace {

// last sample at or before t, or 0 before the first
std::size_t sample_before(const std::vector<double> &times, double t) {
    auto upper = std::upper_bound(times.begin(), times.end(), t);
    return upper == times.begin() ? 0 : static_cast<std::size_t>(upper - times.begin()) - 1;
}

double along(const std::vector<double> &times, const std::vector<double> &values, double t) {
    if (t <= times.front())
        return values.front();
    if (t >= times.back())
        return 1.0;
    std::size_t i = sample_before(times, t);
    return values[i] + (values[i + 1] - values[i]) * (t - times[i]) / (times[i + 1] - times[i]);
}

}  // namespace

StartupTrace StartupTrace::read(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read start-up trace " + path);

    StartupTrace trace;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        std::string where = path + ":" + std::to_string(number);
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        std::istringstream fields(line);
        std::string time_text, ring_text, pump_text, extra;
        if (!(fields >> time_text >> ring_text >> pump_text) || (fields >> extra))
            throw std::runtime_error(where + ": expected 'time_us ring_freq_rel icp_rel'");
        double time = parse_number(time_text, where) * 1e-6;
        double ring = parse_number(ring_text, where);
        double pump = parse_number(pump_text, where);
        if (time < 0.0)
            throw std::runtime_error(where + ": time before EN");
        if (!trace.time_s.empty() && !(time > trace.time_s.back()))
            throw std::runtime_error(where + ": times must increase");
        if (ring < 0.0 || pump < 0.0)
            throw std::runtime_error(where + ": negative share");
        trace.time_s.push_back(time);
        trace.ring.push_back(ring);
        trace.pump.push_back(pump);
    }
    if (trace.time_s.empty())
        throw std::runtime_error(path + ": no samples");
    if (std::fabs(trace.ring.back() - 1.0) > 2e-3 || std::fabs(trace.pump.back() - 1.0) > 2e-3)
        throw std::runtime_error(path + ": the last sample is not settled (1 and 1 within 0.2 %)");
    return trace;
}

StartupTrace StartupTrace::settled() {
    StartupTrace trace;
    trace.time_s = {0.0};
    trace.ring = {1.0};
    trace.pump = {1.0};
    return trace;
}

double StartupTrace::ring_at(double since_en) const { return along(time_s, ring, since_en); }
double StartupTrace::pump_at(double since_en) const { return along(time_s, pump, since_en); }

// A segment between two samples is cut into equal pieces of at most piece_s where it changes,
// and is one piece where it is flat.
double StartupTrace::next_piece(double since_en) const {
    if (since_en >= time_s.back())
        return std::numeric_limits<double>::infinity();
    if (since_en < time_s.front())
        return time_s.front();
    std::size_t i = sample_before(time_s, since_en);
    double span = time_s[i + 1] - time_s[i];
    bool flat = ring[i] == ring[i + 1] && pump[i] == pump[i + 1];
    double pieces = flat ? 1.0 : std::ceil(span / piece_s * (1.0 - 1e-12));
    double width = span / pieces;
    double index = std::floor((since_en - time_s[i]) / width) + 1.0;
    double end = time_s[i] + index * width;
    while (end <= since_en) {
        index += 1.0;
        end = time_s[i] + index * width;
    }
    return index >= pieces ? time_s[i + 1] : end;
}

}  // namespace haifrac
