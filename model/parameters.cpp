#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "loop_model.hpp"

namespace haifrac {

namespace {

std::size_t segment(const std::vector<double> &points, double v) {
    auto upper = std::upper_bound(points.begin(), points.end(), v);
    std::size_t index = static_cast<std::size_t>(upper - points.begin());
    if (index == 0)
        return 0;
    return std::min(index - 1, points.size() - 2);
}

}  // namespace

std::string trim(const std::string &text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

double parse_number(const std::string &text, const std::string &where) {
    std::size_t used = 0;
    double value;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception &) {
        throw std::runtime_error(where + ": not a number: '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": not a number: '" + text + "'");
    return value;
}

BandTable BandTable::read(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read band table " + path);

    std::array<std::map<double, double>, 16> points;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::string where = path + ":" + std::to_string(number_of_line);
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        std::istringstream fields(line);
        std::string band_text, vctrl_text, freq_text, extra;
        if (!(fields >> band_text >> vctrl_text >> freq_text) || (fields >> extra))
            throw std::runtime_error(where + ": expected 'band vctrl_v freq_mhz'");
        double band = parse_number(band_text, where);
        double vctrl = parse_number(vctrl_text, where);
        double freq = parse_number(freq_text, where);
        if (band < 0 || band > 15 || band != std::floor(band))
            throw std::runtime_error(where + ": band must be 0 to 15");
        if (!(freq > 0))
            throw std::runtime_error(where + ": frequency must be positive");
        if (!points[static_cast<int>(band)].emplace(vctrl, freq * 1e6).second)
            throw std::runtime_error(where + ": point repeated");
    }

    BandTable table;
    for (const auto &[vctrl, freq] : points[0])
        table.vctrl_v.push_back(vctrl);
    if (table.vctrl_v.size() < 2)
        throw std::runtime_error(path + ": band 0 needs at least two points");
    for (int band = 0; band < 16; ++band) {
        std::vector<double> vctrl;
        for (const auto &[v, f] : points[band]) {
            vctrl.push_back(v);
            table.freq_hz[band].push_back(f);
        }
        if (vctrl != table.vctrl_v)
            throw std::runtime_error(path + ": band " + std::to_string(band) +
                                     " is not on the VCTRL points of band 0");
    }
    return table;
}

double BandTable::frequency(unsigned band, double vctrl) const {
    const auto &f = freq_hz.at(band);
    if (vctrl <= vctrl_v.front())
        return f.front();
    if (vctrl >= vctrl_v.back())
        return f.back();
    std::size_t i = segment(vctrl_v, vctrl);
    return f[i] + (f[i + 1] - f[i]) * (vctrl - vctrl_v[i]) / (vctrl_v[i + 1] - vctrl_v[i]);
}

double BandTable::slope(unsigned band, double vctrl) const {
    const auto &f = freq_hz.at(band);
    if (vctrl < vctrl_v.front() || vctrl >= vctrl_v.back())
        return 0.0;
    std::size_t i = segment(vctrl_v, vctrl);
    return (f[i + 1] - f[i]) / (vctrl_v[i + 1] - vctrl_v[i]);
}

Parameters Parameters::read(const std::string &path, bool bands_required) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read parameter file " + path);

    std::map<std::string, std::string> values;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        std::string where = path + ":" + std::to_string(number_of_line);
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        auto equals = line.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + ": expected 'name = value'");
        std::string name = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        if (name.empty() || value.empty())
            throw std::runtime_error(where + ": expected 'name = value'");
        if (!values.emplace(name, value).second)
            throw std::runtime_error(where + ": " + name + " given twice");
    }

    const std::map<std::string, double> scale = {
        {"icp_up_ua", 1e-6}, {"icp_down_ua", 1e-6}, {"reset_delay_ps", 1e-12},
        {"r1_kohm", 1e3},    {"c1_pf", 1e-12},      {"c2_pf", 1e-12},
        {"r3_kohm", 1e3},    {"c3_pf", 1e-12},      {"vmid_v", 1.0}};
    for (const auto &[name, value] : values)
        if (name != "band_table" && !scale.count(name))
            throw std::runtime_error(path + ": unknown parameter " + name);

    std::map<std::string, double> si;
    for (const auto &[name, factor] : scale) {
        auto found = values.find(name);
        if (found == values.end())
            throw std::runtime_error(path + ": " + name + " is missing");
        double value = parse_number(found->second, path + ": " + name);
        if (!(value > 0))
            throw std::runtime_error(path + ": " + name + " must be positive");
        si[name] = value * factor;
    }

    Parameters parameters;
    auto table = values.find("band_table");
    if (table == values.end() && bands_required)
        throw std::runtime_error(path + ": band_table is missing");
    if (table != values.end()) {
        std::string table_path = table->second;
        if (table_path.front() != '/') {
            auto slash = path.rfind('/');
            if (slash != std::string::npos)
                table_path = path.substr(0, slash + 1) + table_path;
        }
        parameters.bands = BandTable::read(table_path);
    }
    parameters.icp_up_a = si["icp_up_ua"];
    parameters.icp_down_a = si["icp_down_ua"];
    parameters.reset_delay_s = si["reset_delay_ps"];
    parameters.r1_ohm = si["r1_kohm"];
    parameters.c1_f = si["c1_pf"];
    parameters.c2_f = si["c2_pf"];
    parameters.r3_ohm = si["r3_kohm"];
    parameters.c3_f = si["c3_pf"];
    parameters.vmid_v = si["vmid_v"];
    return parameters;
}

}  // namespace haifrac
