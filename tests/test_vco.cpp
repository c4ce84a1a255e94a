#include "check.hpp"
#include "vcotable.hpp"

#include <array>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <unistd.h>

#ifndef VCOMEASURE
#define VCOMEASURE "build/bin/vcomeasure"
#endif

namespace fs = std::filesystem;
using measure::VcoFigures;
using measure::VcoSettings;
using measure::VcoTable;

namespace {

// VMID exactly at its level, for the cases that check the other figures
VcoSettings exact_vmid(double vmid_v = 0.875) {
    VcoSettings settings;
    settings.vmid_v = vmid_v;
    settings.vmid_tolerance_pct = 0;
    return settings;
}

const std::vector<double> points{0.45, 0.55, 0.875, 1.20, 1.30};

// f = centre (1 + gain (v - 0.875)), centres 1000 MHz down in 25 MHz steps, 20 %/V unless changed
struct Bank {
    std::array<double, 16> centre{};
    std::array<double, 16> gain{};
    std::array<double, 16> current{};

    Bank() {
        for (int band = 0; band < 16; ++band) {
            centre[band] = 1000 - 25 * band;
            gain[band] = 0.2;
            current[band] = 0.4;
        }
    }

    std::string text(bool with_current = false) const {
        std::ostringstream out;
        out.precision(10);
        for (int band = 0; band < 16; ++band)
            for (double v : points) {
                out << band << ' ' << v << ' ' << centre[band] * (1 + gain[band] * (v - 0.875));
                if (with_current)
                    out << ' ' << current[band] + 0.1 * (v - 0.875);
                out << '\n';
            }
        return out.str();
    }

    VcoFigures figures(const VcoSettings &settings = exact_vmid()) const {
        std::istringstream input(text(true));
        return measure::measure_vco(measure::read_vco_table(input, "bank"), settings);
    }
};

bool throws(const std::function<void()> &action) {
    try {
        action();
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

bool table_fails(const std::string &text) {
    return throws([&] {
        std::istringstream input(text);
        measure::measure_vco(measure::read_vco_table(input, "case"), exact_vmid());
    });
}

std::string run_tool(const std::string &arguments, int &status) {
    return check::run_tool(VCOMEASURE, arguments, status);
}

}  // namespace

int main() {
    // even steps: every figure worked by hand
    {
        VcoFigures f = Bank().figures();
        check::near(f.f_low_mhz, 0.915 * 625, 1e-6, "f_low is band 15 at 0.45 V");
        check::near(f.f_high_mhz, 1.085 * 1000, 1e-6, "f_high is band 0 at 1.30 V");
        // 1.085 (c - 25) - 0.915 c over 0.17 c, worst at the slowest counted pair (c = 650)
        check::near(f.overlap_pct, 100 * (1 - 27.125 / (0.17 * 650)), 1e-6, "overlap of the slow pair");
        check::expect(f.overlap_band == 14, "worst pair starts at band 14");
        check::near(f.kvco_n_low_mhz_v, 10 / 1.0325, 1e-6, "lowest Kvco/N, upper segment");
        check::near(f.kvco_n_high_mhz_v, 10 / 0.9675, 1e-6, "highest Kvco/N, lower segment");
        // just below 650 MHz: band 15 reaches 0.065 of 625 MHz, half step 12.5, one count 6.25
        check::near(f.reach_margin_pct, 100 * (40.625 - 12.5 - 6.25 - 0.015 * 649.9) / 649.9, 1e-6,
                    "reach margin just below 650 MHz");
        check::near(f.reach_target_mhz, 649.9, 1e-6, "reach margin target");
        check::expect(f.reach_band == 15, "reach margin band");
        check::near(f.fastest_search_mhz, 1000, 1e-9, "fastest at VMID is band 0");
        check::expect(f.has_current, "current column read");
        check::near(f.ring_current_ma, 0.4 + 0.1 * 0.425, 1e-9, "highest ring current");
        check::near(f.ring_current_low_ma, 0.4 - 0.1 * 0.425, 1e-9, "lowest ring current");
    }

    // relative gain: 20 %/V about VMID, lowest on the upper segment, f the mean of its two points
    {
        VcoFigures f = Bank().figures();
        check::near(f.gain_low_pct_v, 20 / 1.0325, 1e-6, "lowest relative gain, upper segment");
        check::expect(f.gain_low_band >= 0 && f.gain_low_band < 16, "lowest relative gain has a band");

        Bank slow;
        slow.gain[5] = 0.1;
        f = slow.figures();
        check::near(f.gain_low_pct_v, 10 / 1.01625, 1e-6, "lowest relative gain in band 5");
        check::expect(f.gain_low_band == 5, "lowest relative gain band");

        // band 0 stays above 960 MHz over the lock window, so its low gain is not read
        Bank high;
        high.centre[0] = 1100;
        high.gain[0] = 0.1;
        f = high.figures();
        check::near(f.gain_low_pct_v, 20 / 1.0325, 1e-6, "a band above the targets is not read");
        check::expect(f.gain_low_band != 0, "band 0 is not the lowest");

        // band 15 stays below 640 MHz over the lock window
        Bank low;
        low.centre[15] = 600;
        low.gain[15] = 0.1;
        f = low.figures();
        check::near(f.gain_low_pct_v, 20 / 1.0325, 1e-6, "a band below the targets is not read");
        check::expect(f.gain_low_band != 15, "band 15 is not the lowest");
    }

    // worst overlap at the fast end instead; band 0 never serves a target, so its gain is not read
    {
        Bank bank;
        bank.gain[0] = 0.3;
        VcoFigures f = bank.figures();
        check::near(f.f_high_mhz, 1000 * (1 + 0.3 * 0.425), 1e-6, "f_high follows band 0's gain");
        check::near(f.overlap_pct, 100 * (1.085 * 975 - 1000 * (1 - 0.3 * 0.425)) / (0.3 * 0.85 * 1000), 1e-6,
                    "overlap of the fast pair, over the larger span");
        check::expect(f.overlap_band == 0, "worst pair starts at band 0");
        check::near(f.kvco_n_high_mhz_v, 10 / 0.9675, 1e-6, "band 0 serves no target");
    }

    // a pair out of order: bands 7 and 8 swapped
    {
        Bank bank;
        std::swap(bank.centre[7], bank.centre[8]);
        VcoFigures f = bank.figures();
        check::near(f.overlap_pct, -100 * 25 * 1.085 / (0.17 * 825), 1e-6, "out of order is negative");
        check::expect(f.overlap_band == 7, "out-of-order pair starts at band 7");
    }
    {
        Bank bank;
        std::swap(bank.centre[1], bank.centre[2]);
        VcoFigures f = bank.figures();
        check::near(f.overlap_pct, -100 * 25 * 1.085 / (0.17 * 975), 1e-6, "out of order near the top");
        check::expect(f.overlap_band == 1, "out-of-order pair starts at band 1");
    }

    // gain extremes in both band orders
    {
        Bank bank;
        bank.gain[5] = 0.1;
        bank.gain[10] = 0.3;
        VcoFigures f = bank.figures();
        check::near(f.kvco_n_low_mhz_v, 5 / 1.01625, 1e-6, "lowest Kvco/N in band 5");
        check::near(f.kvco_n_high_mhz_v, 15 / 0.95125, 1e-6, "highest Kvco/N in band 10");
        bank.gain[5] = 0.3;
        bank.gain[10] = 0.1;
        f = bank.figures();
        check::near(f.kvco_n_low_mhz_v, 5 / 1.01625, 1e-6, "lowest Kvco/N in band 10");
        check::near(f.kvco_n_high_mhz_v, 15 / 0.95125, 1e-6, "highest Kvco/N in band 5");
    }

    // reach margin worst at the fast end: bands 1 to 3 tune 10 %/V
    {
        Bank bank;
        bank.gain[1] = bank.gain[2] = bank.gain[3] = 0.1;
        VcoFigures f = bank.figures();
        check::near(f.reach_margin_pct, 100 * (0.0325 * 925 - 12.5 - 6.25 - 0.015 * 949.9) / 949.9, 1e-6,
                    "reach margin just below 950 MHz, negative");
        check::expect(f.reach_band == 3, "reach margin band at the fast end");
    }

    // a target above every band at VMID: band 0's own distance counts, not half a step
    {
        Bank bank;
        for (int band = 0; band < 16; ++band)
            bank.centre[band] = 940 - 20 * band;
        VcoFigures f = bank.figures();
        double reach = 0.065 * 940;
        check::near(f.reach_margin_pct, 100 * (reach - 20 - 6.25 - 0.015 * 960) / 960, 1e-6,
                    "reach margin beyond band 0");
        check::expect(f.reach_band == 0, "band 0 serves the top");
        check::near(f.fastest_search_mhz, 940, 1e-9, "fastest at VMID");
    }

    // VMID within its tolerance: the search runs 3 % either side, and the reach shrinks on the side
    // nearer the window's edge
    {
        // centred at 0.875 V both sides lose alike, and the upper side's larger drift decides
        VcoFigures f = Bank().figures(VcoSettings());
        double high = 0.875 * 1.03;
        double scale = 1 + 0.2 * (high - 0.875);
        double margin = 0.2 * 625 * (1.20 - high) - 12.5 * scale - 6.25 - 0.015 * 653.4;
        check::near(f.reach_margin_pct, 100 * margin / 653.4, 1e-6, "reach margin with VMID 3 % high");
        check::near(f.reach_target_mhz, 653.4, 1e-6, "target just below band 14 at the upper VMID");
        check::expect(f.reach_band == 15, "band 15 has the lesser reach");
        check::near(f.reach_vmid_v, high, 1e-9, "the upper VMID is the worse");
        check::near(f.fastest_search_mhz, 1000 * scale, 1e-6, "fastest at the upper VMID");
        check::expect(f.reach_margin_pct < Bank().figures().reach_margin_pct, "the tolerance costs reach");

        // the corner's VMID above the window's centre: the upper side is the worse
        f = Bank().figures([] { VcoSettings s; s.vmid_v = 0.9; return s; }());
        high = 0.9 * 1.03;
        scale = 1 + 0.2 * (high - 0.875);
        margin = 0.2 * 625 * (1.20 - high) - 12.5 * scale - 6.25 - 0.015 * 656.7;
        check::near(f.reach_margin_pct, 100 * margin / 656.7, 1e-6, "reach margin from 0.9 V, 3 % high");
        check::near(f.reach_target_mhz, 656.7, 1e-6, "target below band 14 at 0.927 V");
        check::near(f.reach_vmid_v, high, 1e-9, "0.927 V is the worse");

        // and below it: the lower side is the worse
        f = Bank().figures([] { VcoSettings s; s.vmid_v = 0.85; return s; }());
        double low = 0.85 * 0.97;
        scale = 1 + 0.2 * (low - 0.875);
        margin = 0.2 * 625 * (low - 0.55) - 12.5 * scale - 6.25 - 0.015 * 643.4;
        check::near(f.reach_margin_pct, 100 * margin / 643.4, 1e-6, "reach margin from 0.85 V, 3 % low");
        check::near(f.reach_target_mhz, 643.4, 1e-6, "target below band 14 at 0.8245 V");
        check::near(f.reach_vmid_v, low, 1e-9, "0.8245 V is the worse");

        // a VMID whose tolerance leaves the window fails
        check::expect(throws([] { Bank().figures([] { VcoSettings s; s.vmid_v = 1.19; return s; }()); }),
                      "VMID beyond the window fails");
    }

    // currents in both orders
    {
        Bank bank;
        bank.current[3] = 0.7;
        bank.current[12] = 0.2;
        VcoFigures f = bank.figures();
        check::near(f.ring_current_ma, 0.7 + 0.1 * 0.425, 1e-9, "highest current in band 3");
        check::near(f.ring_current_low_ma, 0.2 - 0.1 * 0.425, 1e-9, "lowest current in band 12");
        bank.current[3] = 0.2;
        bank.current[12] = 0.7;
        f = bank.figures();
        check::near(f.ring_current_ma, 0.7 + 0.1 * 0.425, 1e-9, "highest current in band 12");
        check::near(f.ring_current_low_ma, 0.2 - 0.1 * 0.425, 1e-9, "lowest current in band 3");
    }

    // missing or garbled tables
    {
        std::string good = Bank().text();
        check::expect(!table_fails(good), "the good table reads");
        check::expect(table_fails(""), "empty table fails");
        std::string no_band = good.substr(0, good.find("15 "));
        check::expect(table_fails(no_band), "a missing band fails");
        std::string word = good;
        word.replace(word.find("1000"), 4, "1e3x");
        check::expect(table_fails(word), "a garbled number fails");
        check::expect(table_fails(good + "3 0.6\n"), "a short line fails");
        check::expect(table_fails(good + "3 0.875 900\n"), "a repeated point fails");
        check::expect(table_fails(good + "3 0.9 900\n"), "a band with an extra point fails");
        check::expect(table_fails(good + "16 0.875 900\n"), "band 16 fails");
        check::expect(table_fails(good + "3 0.99 -5\n"), "a negative frequency fails");
        std::string narrow;
        std::istringstream lines(good);
        for (std::string line; std::getline(lines, line);)
            if (line.find(" 0.45 ") == std::string::npos)
                narrow += line + "\n";
        check::expect(table_fails(narrow), "a table that stops short of 0.45 V fails");
        check::expect(throws([] { measure::read_vco_table("tests/cases/no_such_table.txt"); }),
                      "a missing file fails");
    }

    // band 0 read again: band 0 at 1.30 V is 1085 MHz in the table
    {
        std::istringstream input(Bank().text(true));
        VcoTable table = measure::read_vco_table(input, "bank");
        auto repeat = [&](const std::string &text) {
            std::istringstream lines(text);
            return measure::band0_repeat_pct(table, lines, "repeat");
        };
        check::near(repeat("0 1.30 1084.4575\n"), 0.05, 1e-9, "repeat 0.05 % slow");
        check::near(repeat("0 1.30 1085.5425 0.44\n"), 0.05, 1e-9, "repeat 0.05 % fast, with current");
        // in percent of the first reading, not of the repeat
        check::near(repeat("0 1.3 868\n"), 20, 1e-9, "repeat 20 % slow");
        check::near(repeat("\n0 0.45 915\n\n"), 0, 1e-9, "repeat at 0.45 V equal to the first");
        check::near(repeat("0 0.875 1010\n"), 1, 1e-9, "repeat at VMID");
        check::expect(throws([&] { repeat(""); }), "a missing repeat fails");
        check::expect(throws([&] { repeat("\n\n"); }), "a blank repeat fails");
        check::expect(throws([&] { repeat("1 1.30 1060\n"); }), "a repeat of band 1 fails");
        check::expect(throws([&] { repeat("0 1.25 1080\n"); }), "a repeat off the table's points fails");
        check::expect(throws([&] { repeat("0 1.30 1085\n0 1.30 1084\n"); }), "two repeats fail");
        check::expect(throws([&] { repeat("0 1.30\n"); }), "a short repeat line fails");
        check::expect(throws([&] { repeat("0 1.30 x\n"); }), "a garbled repeat fails");
        check::expect(throws([&] { repeat("0 1.30 -1085\n"); }), "a negative repeat fails");
        check::expect(throws([&] { measure::band0_repeat_pct(table, "tests/cases/no_such_repeat.txt"); }),
                      "a missing repeat file fails");
    }

    // the tool end to end
    {
        fs::path folder = fs::temp_directory_path() / ("test_vco_" + std::to_string(::getpid()));
        fs::create_directories(folder);
        std::ofstream(folder / "good.txt") << Bank().text(true);
        std::ofstream(folder / "bare.txt") << Bank().text(false);
        int status = 0;
        std::string output = run_tool((folder / "good.txt").string() + " --current", status);
        check::expect(status == 0, "vcomeasure runs");
        double high = 0.875 * 1.03;
        double scale = 1 + 0.2 * (high - 0.875);
        check::near(check::figure(output, "reach_margin_pct"),
                    100 * (0.2 * 625 * (1.20 - high) - 12.5 * scale - 6.25 - 0.015 * 653.4) / 653.4, 1e-3,
                    "vcomeasure prints the reach margin at the upper VMID");
        check::near(check::figure(output, "reach_vmid_v"), high, 1e-4, "vcomeasure prints the worse VMID");
        check::near(check::figure(output, "overlap_pct"), 100 * (1 - 27.125 / (0.17 * 650)), 1e-3,
                    "vcomeasure prints the overlap");
        check::near(check::figure(output, "vco_fastest_search_mhz"), 1000 * scale, 1e-3,
                    "vcomeasure prints the fastest");
        check::near(check::figure(output, "gain_low_pct_v"), 20 / 1.0325, 1e-3, "vcomeasure prints the lowest gain");
        output = run_tool((folder / "good.txt").string() + " --vmid 0.85", status);
        check::near(check::figure(output, "reach_vmid_v"), 0.85 * 0.97, 1e-4, "--vmid sets the corner's VMID");
        output = run_tool((folder / "good.txt").string() + " --vmid 0.85x", status);
        check::expect(status != 0 && output.empty(), "a garbled --vmid fails");
        output = run_tool((folder / "good.txt").string() + " --vmid", status);
        check::expect(status != 0 && output.empty(), "--vmid without a value fails");
        output = run_tool((folder / "bare.txt").string() + " --current", status);
        check::expect(status != 0 && output.empty(), "--current without a current column fails");
        output = run_tool((folder / "none.txt").string(), status);
        check::expect(status != 0 && output.empty(), "vcomeasure fails on a missing table");
        output = run_tool("tests/cases/vco_garbled.txt", status);
        check::expect(status != 0 && output.empty(), "vcomeasure fails on a garbled table");

        std::string good = (folder / "good.txt").string();
        output = run_tool(good + " --repeat tests/cases/vco_repeat.txt", status);
        check::expect(status == 0, "vcomeasure runs with a repeat");
        check::near(check::figure(output, "band0_repeat_pct"), 0.05, 1e-4, "vcomeasure prints the repeat");
        output = run_tool(good, status);
        check::expect(output.find("band0_repeat_pct") == std::string::npos, "no repeat, no repeat figure");
        output = run_tool(good + " --repeat tests/cases/vco_repeat_empty.txt", status);
        check::expect(status != 0 && output.empty(), "vcomeasure fails on an empty repeat");
        output = run_tool(good + " --repeat tests/cases/vco_repeat_garbled.txt", status);
        check::expect(status != 0 && output.empty(), "vcomeasure fails on a garbled repeat");
        output = run_tool(good + " --repeat " + (folder / "none.txt").string(), status);
        check::expect(status != 0 && output.empty(), "vcomeasure fails on a missing repeat file");
        output = run_tool(good + " --repeat", status);
        check::expect(status != 0 && output.empty(), "--repeat without a value fails");
        fs::remove_all(folder);
    }

    return check::summary("test_vco");
}
