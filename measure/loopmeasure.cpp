#include "cli.hpp"
#include "lockmeasure.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: loopmeasure [--fout 819.2e6] [--cycles 100] [--vdd 1.8] [--threshold VDD/2]\n"
    "                   [--hysteresis 0.1] [--current-sign -1] [--columns ref,divr,ivdd]\n"
    "                   [--ratio N.f] [--ratios FILE] [--phases FILE] FILE\n"
    "FILE is written by ngspice wrdata, one time value pair per vector, in the order of --columns.\n"
    "The vectors read are ref, divr, ivdd, ckout, vctrl and p4 to p0; other names mark vectors\n"
    "to skip. Power is printed only with an ivdd vector. A current sign of -1 reads a supplying\n"
    "source as negative, which is ngspice's convention. With ckout, output_error_ppm compares the\n"
    "output against --ratio times the reference. With vctrl, settled_vctrl_v and vctrl_span_mv\n"
    "are its time-weighted mean and peak-to-peak over the window, which must hold a sample in\n"
    "every tenth of a reference cycle. With all of p4 to p0, phase_residual_ui is the phase error\n"
    "after the modulator's own phase is taken out, freq_error_ppm is the slope of that residual\n"
    "and freq_error_raw_ppm the slope of the phase error itself, which is freq_error_ppm without\n"
    "them. --ratios writes one line a divided cycle (its first divr edge, s, and its ratio), and\n"
    "--phases one line a ref edge (its time and the phase error to the nearest divr edge, s,\n"
    "positive when divr is late).\n";

bool has_column(const std::vector<std::string> &names, const std::string &role) {
    return std::count(names.begin(), names.end(), role) > 0;
}

int run(int argc, char **argv) {
    measure::LockSettings settings;
    std::string columns = "ref,divr,ivdd";
    bool threshold_given = false;
    double ratio = 0.0;
    std::string ratios_path, phases_path;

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
        else if (argument == "--ratio") {
            ratio = cli::parse_number(argument, value);
            if (!(ratio >= 8.0 && ratio < 32.0))
                throw std::runtime_error("--ratio takes the mean division ratio, 8 to 32");
        } else if (argument == "--ratios")
            ratios_path = value;
        else if (argument == "--phases")
            phases_path = value;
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
    std::vector<std::string> names = cli::split_names(columns);
    if (names.size() != table.columns.size())
        throw std::runtime_error(path + " holds " + std::to_string(table.columns.size()) +
                                 " vectors, --columns names " + std::to_string(names.size()));

    const std::array<const char *, 5> bit_names{"p4", "p3", "p2", "p1", "p0"};
    int bits_named = 0;
    for (const char *bit : bit_names)
        bits_named += has_column(names, bit);
    if (bits_named != 0 && bits_named != 5)
        throw std::runtime_error("--columns names " + std::to_string(bits_named) + " of p4 to p0, not all five");
    const bool has_words = bits_named == 5;
    const bool has_output = has_column(names, "ckout");
    if ((has_output || has_words) && ratio == 0.0)
        throw std::runtime_error("ckout and p4 to p0 need --ratio");
    if (!ratios_path.empty() && !has_words)
        throw std::runtime_error("--ratios needs p4 to p0");

    const std::vector<double> &time = table.time;
    const std::vector<double> &ref = table.columns[cli::find_column(names, "ref")];
    const std::vector<double> &divr = table.columns[cli::find_column(names, "divr")];
    bool has_supply = has_column(names, "ivdd");
    measure::LockFigures figures = measure::measure_lock(
        time, ref, divr, has_supply ? table.columns[cli::find_column(names, "ivdd")] : std::vector<double>{}, settings);

    std::vector<double> divr_edges = measure::rising_edges(time, divr, settings.threshold, settings.hysteresis);
    double output_error = 0.0;
    if (has_output) {
        std::vector<double> output_edges = measure::rising_edges(
            time, table.columns[cli::find_column(names, "ckout")], settings.threshold, settings.hysteresis);
        output_error = measure::output_error_ppm(output_edges, figures.phase.start, figures.phase.stop,
                                                 settings.cycles, ratio);
    }
    std::vector<int> words;
    measure::ResidualFigures residual;
    if (has_words) {
        std::array<const std::vector<double> *, 5> p{};
        for (std::size_t bit = 0; bit < 5; ++bit)
            p[bit] = &table.columns[cli::find_column(names, bit_names[bit])];
        words = measure::cycle_words(time, p, divr_edges, settings.vdd);
        residual = measure::measure_residual(figures.phase, words, ratio);
    }
    measure::SettledFigures control;
    const bool has_control = has_column(names, "vctrl");
    if (has_control) {
        const double reference_period = (figures.phase.stop - figures.phase.start) / settings.cycles;
        control = measure::measure_settled(time, table.columns[cli::find_column(names, "vctrl")],
                                           figures.phase.start, figures.phase.stop, 0.1 * reference_period);
    }

    if (!ratios_path.empty()) {
        std::FILE *file = std::fopen(ratios_path.c_str(), "w");
        if (!file)
            throw std::runtime_error("cannot write " + ratios_path);
        for (std::size_t i = 0; i < words.size(); ++i)
            std::fprintf(file, "%.12e %d\n", divr_edges[i], words[i]);
        if (std::fclose(file) != 0)
            throw std::runtime_error("cannot write " + ratios_path);
    }
    if (!phases_path.empty()) {
        std::vector<double> ref_edges = measure::rising_edges(time, ref, settings.threshold, settings.hysteresis);
        std::FILE *file = std::fopen(phases_path.c_str(), "w");
        if (!file)
            throw std::runtime_error("cannot write " + phases_path);
        for (const measure::EdgeError &edge : measure::edge_errors(ref_edges, divr_edges))
            std::fprintf(file, "%.12e %.6e\n", edge.time, edge.error_s);
        if (std::fclose(file) != 0)
            throw std::runtime_error("cannot write " + phases_path);
    }

    std::printf("phase_error_ui = %.6g\n", figures.phase.phase_error_ui);
    std::printf("phase_mean_ui = %.6g\n", figures.phase.phase_mean_ui);
    if (has_words) {
        std::printf("freq_error_ppm = %.6g\n", residual.freq_error_ppm);
        std::printf("freq_error_raw_ppm = %.6g\n", figures.phase.freq_error_ppm);
    } else
        std::printf("freq_error_ppm = %.6g\n", figures.phase.freq_error_ppm);
    if (has_output)
        std::printf("output_error_ppm = %.6g\n", output_error);
    if (has_words)
        std::printf("phase_residual_ui = %.6g\n", residual.residual_ui);
    if (has_control) {
        std::printf("settled_vctrl_v = %.6g\n", control.mean);
        std::printf("vctrl_span_mv = %.6g\n", control.span * 1e3);
    }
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
