#pragma once

#include <istream>
#include <string>
#include <vector>

namespace measure {

// one column per wrdata (time, value) pair, all on one time grid
struct Table {
    std::vector<double> time;
    std::vector<std::vector<double>> columns;
};

Table read_wrdata(std::istream &input, const std::string &name);
Table read_wrdata(const std::string &path);

std::vector<double> rising_edges(const std::vector<double> &time, const std::vector<double> &value,
                                 double threshold, double hysteresis);

// linear between samples, held at the ends
double interpolate(const std::vector<double> &time, const std::vector<double> &value, double at);

double time_mean(const std::vector<double> &time, const std::vector<double> &value, double start,
                 double stop);

}  // namespace measure
