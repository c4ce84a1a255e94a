#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string>
#include <unistd.h>

#include "check.hpp"
#include "supplycases.hpp"

namespace {

std::string folder;

// bands 20 MHz apart from 1000 MHz at VMID, straight lines of the given gain over the table's points
measure::VcoTable linear_table(double gain_low, double gain_step, const std::string &name) {
    std::ostringstream text;
    const double points[] = {0.45, 0.55, 0.65, 0.75, 0.875, 1.00, 1.10, 1.20, 1.30};
    for (int band = 0; band < measure::band_count; ++band)
        for (double vctrl : points)
            text << band << " " << vctrl << " " << 1000 - 20 * band + (gain_low + gain_step * band) * (vctrl - 0.875)
                 << "\n";
    std::ofstream(folder + "/" + name) << text.str();
    std::istringstream input(text.str());
    return measure::read_vco_table(input, name);
}

std::string tool(const std::string &arguments, int &status) {
    return check::run_tool(SUPPLYJITTER, arguments, status);
}

measure::WorstCase worst_of(const std::string &text) {
    std::istringstream input(text);
    return measure::worst_case(input, "totals");
}

bool worst_fails(const std::string &text) {
    try {
        worst_of(text);
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

}  // namespace

int main() {
    char pattern[] = "/tmp/test_supplycases_XXXXXX";
    if (!mkdtemp(pattern)) {
        std::printf("FAIL no temporary folder\n");
        return 1;
    }
    folder = pattern;

    // the search's ends: 820 and 800 MHz in bands 9 and 10 at VMID
    std::array<double, measure::band_count> vmid{};
    for (int band = 0; band < measure::band_count; ++band)
        vmid[band] = 1000 - 20 * band;
    auto ends = measure::search_ends(vmid, 815, 6.25);
    check::expect(ends.size() == 1 && ends[0] == 9, "5 against 15 MHz ends in the nearer band only");
    ends = measure::search_ends(vmid, 812, 6.25);
    check::expect(ends.size() == 2 && ends[0] == 9 && ends[1] == 10, "8 against 12 MHz is a tie, nearer first");
    ends = measure::search_ends(vmid, 809, 6.25);
    check::expect(ends.size() == 2 && ends[0] == 10 && ends[1] == 9, "a tie the other way round");
    ends = measure::search_ends(vmid, 640, 6.25);
    check::expect(ends.size() == 1 && ends[0] == 15, "below the slowest band only that band");

    // lock points on straight bands, the gain rising with the band
    measure::VcoTable rising = linear_table(300, 10, "rising.txt");
    measure::SupplyPoint point = measure::lock_point(rising, 9, 819.2);
    check::near(point.vctrl_v, 0.875 - 0.8 / 390, 1e-9, "lock VCTRL of 819.2 MHz in band 9");
    check::near(point.kvco_mhz_v, 390, 1e-6, "gain of band 9");
    bool threw = false;
    try {
        measure::lock_point(rising, 0, 600);
    } catch (const std::exception &) {
        threw = true;
    }
    check::expect(threw, "a target beyond the band's table fails");

    measure::SupplyPlan plan = measure::plan_cases(rising);
    check::expect(plan.cases.size() == 3, "lock word, lowest and highest VCTRL");
    if (plan.cases.size() == 3) {
        check::expect(plan.cases[0].band == 9 && plan.cases[0].reason == "lock", "lock word in band 9 alone");
        check::expect(plan.cases[1].band == 15 && plan.cases[1].reason == "lowest_vctrl", "lowest VCTRL in band 15");
        check::near(plan.cases[1].target_mhz, 640, 1e-6, "lowest VCTRL at 640 MHz");
        check::near(plan.cases[1].vctrl_v, 0.875 - 60.0 / 450, 1e-9, "lowest VCTRL");
        // band 3 is the end of the search up to 13.1 MHz above its VMID frequency, and has the least gain there
        check::expect(plan.cases[2].band == 3 && plan.cases[2].reason == "highest_vctrl", "highest VCTRL in band 3");
        check::near(plan.cases[2].target_mhz, 953.1, 1e-6, "highest VCTRL at 953.1 MHz");
        check::near(plan.cases[2].vctrl_v, 0.875 + 13.1 / 330, 1e-9, "highest VCTRL");
    }
    bool lists_640 = false;
    for (const auto &candidate : plan.candidates)
        lists_640 = lists_640 || (candidate.reason == "target" && std::fabs(candidate.target_mhz - 640) < 1e-6);
    check::expect(lists_640, "640 MHz is a candidate");

    // the gain falling with the band moves the highest VCTRL to the slowest band
    measure::VcoTable falling = linear_table(450, -10, "falling.txt");
    plan = measure::plan_cases(falling);
    check::expect(plan.cases.size() == 3, "three cases on the falling table");
    if (plan.cases.size() == 3) {
        check::near(plan.cases[1].vctrl_v, 0.875 - 60.0 / 300, 1e-9, "lowest VCTRL on the falling table");
        check::expect(plan.cases[2].band == 15, "highest VCTRL in band 15 on the falling table");
        check::near(plan.cases[2].target_mhz, 713.1, 1e-6, "highest VCTRL at 713.1 MHz");
    }

    // a lock word that ties runs in both bands
    measure::SupplyCaseSettings tie;
    tie.lock_mhz = 812;
    plan = measure::plan_cases(rising, tie);
    check::expect(plan.cases.size() == 4, "a tie adds a case");
    if (plan.cases.size() == 4) {
        check::expect(plan.cases[0].band == 9 && plan.cases[1].band == 10, "both bands of the tie");
        check::near(plan.cases[1].vctrl_v, 0.875 + 12.0 / 400, 1e-9, "the slower band's lock VCTRL");
    }

    // the sweep: every band, band 0 above the targets at the nearest target
    plan = measure::plan_sweep(rising);
    check::expect(plan.cases.size() == 16, "every band reaches into the targets");
    if (plan.cases.size() == 16) {
        check::expect(plan.cases[0].reason == "not_searched", "band 0 is not searched");
        check::near(plan.cases[0].target_mhz, 960, 1e-6, "band 0 at 960 MHz");
        check::near(plan.cases[0].vctrl_v, 0.875 - 40.0 / 300, 1e-9, "band 0's VCTRL at 960 MHz");
        check::near(plan.cases[9].target_mhz, 806.9, 1e-6, "band 9 at its lowest target");
    }

    // the worst case in both orders
    measure::WorstCase worst = worst_of("1 12.5\n2 20.25\n3 7\n");
    check::expect(worst.number == 2, "worst case second");
    check::near(worst.total_ps, 20.25, 1e-12, "worst total second");
    worst = worst_of("1 20.25\n2 12.5\n3 7\n");
    check::expect(worst.number == 1, "worst case first");
    check::near(worst.total_ps, 20.25, 1e-12, "worst total first");
    check::expect(worst_fails(""), "no case fails");
    check::expect(worst_fails("1 12.5\n1 13\n"), "a repeated case fails");
    check::expect(worst_fails("1 -2\n"), "a negative total fails");
    check::expect(worst_fails("1 nan\n"), "a NaN total fails");
    check::expect(worst_fails("1 12.5 3\n"), "an extra column fails");

    // the tool
    int status = 0;
    std::string output = tool("cases --table " + folder + "/rising.txt --vmid 0.875 --plan lock", status);
    check::expect(status == 0, "cases of the rising table");
    check::expect(output.find("case 2 640.0 15 0.7417 450.0 lowest_vctrl\n") != std::string::npos, "lowest case line");
    check::expect(output.find("candidate 819.2 9 0.8729 390.0 lock\n") != std::string::npos, "lock word candidate line");
    tool("cases --table " + folder + "/absent.txt --vmid 0.875 --plan lock", status);
    check::expect(status != 0, "a missing table fails");
    tool("cases --table " + std::string(CASES) + "/model_garbled_bands.txt --vmid 0.875 --plan lock", status);
    check::expect(status != 0, "a garbled table fails");
    tool("cases --table " + folder + "/rising.txt --plan lock", status);
    check::expect(status != 0, "no VMID fails");
    tool("cases --table " + folder + "/rising.txt --vmid 0.875 --plan other", status);
    check::expect(status != 0, "an unknown plan fails");
    std::ofstream(folder + "/totals.txt") << "1 12.5\n2 20.25\n";
    output = tool("worst --totals " + folder + "/totals.txt", status);
    check::expect(status == 0, "worst of two totals");
    check::near(check::figure(output, "jitter_pp_ps"), 20.25, 1e-3, "worst jitter printed");
    check::near(check::figure(output, "worst_case"), 2, 1e-9, "worst case printed");
    tool("worst --totals " + std::string(CASES) + "/supply_garbled_totals.txt", status);
    check::expect(status != 0, "garbled totals fail");
    tool("worst --totals " + folder + "/absent.txt", status);
    check::expect(status != 0, "missing totals fail");

    std::system(("rm -rf " + folder).c_str());
    return check::summary("supplycases");
}
