#include "cli.hpp"
#include "count.hpp"
#include "waveform.hpp"

#include <array>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

const char *usage =
    "usage: countcheck FILE --columns NAMES --vdd V [--from SECONDS] [--list yes]\n"
    "FILE is written by ngspice wrdata, one time value pair per vector, in the order of --columns\n"
    "(comma separated). ckint, ckdiv and p4 to p0 must be named once each; other names mark\n"
    "vectors to skip. Edges are crossings of VDD/2 with 10 % of VDD hysteresis, and a P bit is 1\n"
    "above 0.7 VDD and 0 below 0.3 VDD.\n"
    "\n"
    "A divided cycle runs from one CKDIV rising edge to the next, and its count is the number of\n"
    "CKINT rising edges within it. The modulator loads a word on the CKDIV rising edge, and the\n"
    "divider counts that word in the cycle that this edge starts, so the commanded ratio is P read\n"
    "halfway through the cycle. The divider needs P settled within three CKINT cycles of the\n"
    "CKINT edge that the retimer samples. A P bit between the levels at that instant is a count\n"
    "error. p_settle_ns is the longest time from that CKINT edge to the last VDD/2 crossing of P\n"
    "before the reading, printed where P moves.\n"
    "\n"
    "A stalled chain is one more error: an open cycle after --from or after the last CKDIV edge\n"
    "that holds more CKINT edges than its word (31 where the word is unknown). Start --from after\n"
    "the divider's first edges. --list yes prints every miscounted cycle after the figures.\n";

int run(int argc, char **argv) {
    measure::CountSettings settings;
    std::string columns;
    bool vdd_given = false;
    bool list = false;

    cli::Arguments arguments = cli::parse_arguments(argc, argv);
    if (arguments.help) {
        std::fputs(usage, stdout);
        return 0;
    }
    for (const auto &[argument, value] : arguments.options) {
        if (argument == "--columns")
            columns = value;
        else if (argument == "--vdd") {
            settings.vdd = cli::parse_number(argument, value);
            vdd_given = true;
        } else if (argument == "--from")
            settings.from = cli::parse_number(argument, value);
        else if (argument == "--list") {
            if (value != "yes" && value != "no")
                throw std::runtime_error("--list takes yes or no");
            list = value == "yes";
        } else
            throw std::runtime_error("unknown option " + argument);
    }
    if (arguments.path.empty())
        throw std::runtime_error("no input file\n" + std::string(usage));
    if (columns.empty())
        throw std::runtime_error("--columns is needed");
    if (!vdd_given || !(settings.vdd > 0.0))
        throw std::runtime_error("--vdd takes the supply in volts");

    measure::Table table = measure::read_wrdata(arguments.path);
    std::vector<std::string> names = cli::split_names(columns);
    if (names.size() != table.columns.size())
        throw std::runtime_error(arguments.path + " holds " + std::to_string(table.columns.size()) +
                                 " vectors, --columns names " + std::to_string(names.size()));

    std::array<const std::vector<double> *, 5> p{};
    for (int bit = 0; bit < 5; ++bit)
        p[bit] = &table.columns[cli::find_column(names, "p" + std::to_string(bit))];
    measure::CountFigures figures =
        measure::count_cycles(table.time, table.columns[cli::find_column(names, "ckint")],
                              table.columns[cli::find_column(names, "ckdiv")], p, settings);

    std::printf("count_errors = %d\n", figures.count_errors);
    std::printf("counted_cycles = %d\n", figures.counted_cycles);
    if (figures.p_moved)
        std::printf("p_settle_ns = %.4f\n", figures.p_settle * 1e9);
    if (list)
        for (const measure::Miscount &miscount : figures.miscounts)
            std::printf("%s cycle %.4f to %.4f ns: %d edges, commanded %d\n", miscount.open ? "open" : "whole",
                        miscount.start * 1e9, miscount.stop * 1e9, miscount.edges, miscount.commanded);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    return cli::guarded([&] { return run(argc, argv); });
}
