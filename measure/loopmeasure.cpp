#include "cli.hpp"
#include "lockmeasure.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: loopmeasure [--fout 819.2e6] [--cycles 100] [--vdd 1.8] [--threshold VDD/2]\n"
    "                   [--hysteresis 0.1] [--current-sign -1] [--columns ref,divr,ivdd] FILE\n"
    "FILE is written by ngspice wrdata, one time value pair per vector, in the order of --columns.\n"
    "Names other than ref, divr and ivdd mark vectors to skip, and power is printed only with\n"
    "an ivdd vector. A current sign of -1 reads a\n"
    "supplying source as negative, which is ngspice's convention.\n";

std::vector<std::string> split_names(const std::string &text) {
    std::vector<std::string> names;
    std::size_t position = 0;
    while (true) {
        std::size_t comma = text.find(',', position);
        names.push_back(text.substr(position, comma - position));
        if (comma == std::string::npos)
            break;
        position = comma + 1;
    }
    return names;
}

std::size_t find_column(const std::vector<std::string> &names, const std::string &role) {
    std::size_t found = names.size();
    for (std::size_t i = 0; i < names.size(); ++i) {
        if (names[i] != role)
            continue;
        if (found != names.size())
            throw std::runtime_error("--columns names " + role + " twice");
        found = i;
    }
    if (found == names.size())
        throw std::runtime_error("--columns names no " + role + " vector");
    return found;
}

int run(int argc, char **argv) {
    measure::LockSettings settings;
    std::string columns = "ref,divr,ivdd";
    bool threshold_given = false;

    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    const std::string &path = arguments.path;
    for (const auto &[argument, value] : arguments.options) {
        if (argument == "--fout")
            settings.fout = cli::parse_number(argument, value);
        else if (argument == "--cycles") {
            double cycles = cli::parse_number(argument, value);
            if (cycles != std::floor(cycles) || cycles < 2 || cycles > 1e6)
                throw std::runtime_error("--cycles takes a whole number from 2");
            settings.cycles = static_cast<int>(cycles);
        } else if (argument == "--vdd")
            settings.vdd = cli::parse_number(argument, value);
        else if (argument == "--threshold") {
            settings.threshold = cli::parse_number(argument, value);
            threshold_given = true;
        } else if (argument == "--hysteresis")
            settings.hysteresis = cli::parse_number(argument, value);
        else if (argument == "--current-sign") {
            settings.current_sign = cli::parse_number(argument, value);
            if (settings.current_sign != 1.0 && settings.current_sign != -1.0)
                throw std::runtime_error("--current-sign takes 1 or -1");
        } else if (argument == "--columns")
            columns = value;
        else
            throw std::runtime_error("unknown option " + argument);
    }
    if (path.empty())
        throw std::runtime_error("no input file\n" + std::string(usage));
    if (!threshold_given)
        settings.threshold = 0.5 * settings.vdd;
    if (settings.hysteresis < 0.0)
        throw std::runtime_error("--hysteresis must not be negative");

    measure::Table table = measure::read_wrdata(path);
    std::vector<std::string> names = split_names(columns);
    if (names.size() != table.columns.size())
        throw std::runtime_error(path + " holds " + std::to_string(table.columns.size()) +
                                 " vectors, --columns names " + std::to_string(names.size()));

    bool has_supply = std::count(names.begin(), names.end(), "ivdd") > 0;
    measure::LockFigures figures = measure::measure_lock(
        table.time, table.columns[find_column(names, "ref")], table.columns[find_column(names, "divr")],
        has_supply ? table.columns[find_column(names, "ivdd")] : std::vector<double>{}, settings);

    std::printf("phase_error_ui = %.6g\n", figures.phase.phase_error_ui);
    std::printf("phase_mean_ui = %.6g\n", figures.phase.phase_mean_ui);
    std::printf("freq_error_ppm = %.6g\n", figures.phase.freq_error_ppm);
    if (figures.has_power)
        std::printf("power_mw = %.6g\n", figures.power_mw);
    std::printf("ref_edges = %d\n", figures.phase.ref_edges);
    std::printf("divr_edges = %d\n", figures.phase.divr_edges);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
