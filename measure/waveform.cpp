#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <stdexcept>

namespace measure {

namespace {

std::vector<std::string> split(const std::string &line) {
    std::vector<std::string> tokens;
    std::size_t position = 0;
    while (true) {
        position = line.find_first_not_of(" \t\r", position);
        if (position == std::string::npos)
            break;
        std::size_t end = line.find_first_of(" \t\r", position);
        tokens.push_back(line.substr(position, end - position));
        position = end;
    }
    return tokens;
}

bool parse_number(const std::string &token, double &value) {
    char *end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end != token.c_str() && *end == '\0' && std::isfinite(value);
}

// the header of set wr_vecnames: time name time name ...
bool is_header(const std::vector<std::string> &tokens) {
    if (tokens.size() % 2 != 0)
        return false;
    for (std::size_t i = 0; i < tokens.size(); i += 2)
        if (tokens[i] != "time")
            return false;
    return true;
}

}  // namespace

double interpolate(const std::vector<double> &time, const std::vector<double> &value, double at) {
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.begin())
        return value.front();
    if (upper == time.end())
        return value.back();
    std::size_t i = upper - time.begin();
    double fraction = (at - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + fraction * (value[i] - value[i - 1]);
}

Table read_wrdata(std::istream &input, const std::string &name) {
    Table table;
    std::string line;
    std::size_t line_number = 0;
    std::size_t width = 0;
    std::vector<double> row;

    auto fail = [&](const std::string &what) {
        throw std::runtime_error(name + ":" + std::to_string(line_number) + ": " + what);
    };

    while (std::getline(input, line)) {
        ++line_number;
        std::vector<std::string> tokens = split(line);
        if (tokens.empty())
            continue;

        if (width == 0 && table.time.empty() && is_header(tokens)) {
            width = tokens.size();
            continue;
        }

        if (width == 0) {
            if (tokens.size() % 2 != 0)
                fail("odd column count " + std::to_string(tokens.size()) + ", expected time value pairs");
            width = tokens.size();
        }
        if (tokens.size() != width)
            fail(std::to_string(tokens.size()) + " columns, expected " + std::to_string(width));
        if (table.columns.empty())
            table.columns.resize(width / 2);

        row.resize(width);
        for (std::size_t i = 0; i < width; ++i)
            if (!parse_number(tokens[i], row[i]))
                fail("not a number: '" + tokens[i] + "'");

        for (std::size_t i = 2; i < width; i += 2)
            if (row[i] != row[0])
                fail("time columns disagree");
        if (!table.time.empty() && row[0] < table.time.back())
            fail("time goes backwards");

        table.time.push_back(row[0]);
        for (std::size_t i = 1; i < width; i += 2)
            table.columns[i / 2].push_back(row[i]);
    }

    if (input.bad())
        throw std::runtime_error(name + ": read failed");
    if (table.time.empty())
        throw std::runtime_error(name + ": empty, no data rows");
    return table;
}

Table read_wrdata(const std::string &path) {
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    return read_wrdata(input, path);
}

std::vector<double> rising_edges(const std::vector<double> &time, const std::vector<double> &value,
                                 double threshold, double hysteresis) {
    const double low = threshold - hysteresis;
    const double high = threshold + hysteresis;
    std::vector<double> edges;
    bool armed = false;
    bool crossed = false;
    double crossing = 0.0;

    // arm below low, take the threshold crossing, commit above high
    for (std::size_t i = 0; i < value.size(); ++i) {
        if (value[i] < low) {
            armed = true;
            crossed = false;
            continue;
        }
        if (!armed)
            continue;
        if (i > 0 && value[i - 1] < threshold && value[i] >= threshold) {
            double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
            crossing = time[i - 1] + fraction * (time[i] - time[i - 1]);
            crossed = true;
        }
        if (crossed && value[i] > high) {
            edges.push_back(crossing);
            armed = false;
            crossed = false;
        }
    }
    return edges;
}

double time_mean(const std::vector<double> &time, const std::vector<double> &value, double start,
                 double stop) {
    if (time.empty() || !(stop > start) || start < time.front() || stop > time.back())
        throw std::runtime_error("averaging window outside the run");

    // trapezoids, the grid is the simulator's own
    std::size_t i = std::upper_bound(time.begin(), time.end(), start) - time.begin();
    double previous_time = start;
    double previous_value = interpolate(time, value, start);
    double area = 0.0;
    for (; i < time.size() && time[i] < stop; ++i) {
        area += 0.5 * (previous_value + value[i]) * (time[i] - previous_time);
        previous_time = time[i];
        previous_value = value[i];
    }
    area += 0.5 * (previous_value + interpolate(time, value, stop)) * (stop - previous_time);
    return area / (stop - start);
}

}  // namespace measure
