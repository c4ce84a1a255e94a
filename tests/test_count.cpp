#include "check.hpp"
#include "count.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#ifndef COUNTCHECK
#define COUNTCHECK "build/bin/countcheck"
#endif

namespace fs = std::filesystem;

namespace {

const double vdd = 1.8;
const double clock_period = 1.0 / 960e6;
const double first_clock = 1e-9;
const double edge = 80e-12;
const double retime_delay = 150e-12;
const double word_delay = 300e-12;

// piecewise-linear signal kept as its corners
struct Signal {
    std::vector<double> time{0.0};
    std::vector<double> value{0.0};

    void step(double at, double to, double width = edge) {
        time.push_back(at - 0.5 * width);
        value.push_back(value.back());
        time.push_back(at + 0.5 * width);
        value.push_back(to);
    }

    double at(double t) const {
        auto upper = std::upper_bound(time.begin(), time.end(), t);
        if (upper == time.begin())
            return value.front();
        if (upper == time.end())
            return value.back();
        std::size_t i = upper - time.begin();
        if (time[i] == time[i - 1])
            return value[i];
        return value[i - 1] + (t - time[i - 1]) / (time[i] - time[i - 1]) * (value[i] - value[i - 1]);
    }
};

// A behavioural divider: cycle k counts ratios[k] CKINT edges and carries words[k] on P. The
// word goes out word_delay after the CKDIV edge that starts its cycle, or one cycle later with
// late_words. CKDIV is high for four CKINT cycles, so its falling edges differ from its rising ones.
struct Run {
    std::vector<int> ratios;
    std::vector<int> words;
    int dropped_clock = -1;
    int stall_after = -1;
    int undefined_cycle = -1;
    bool late_words = false;
    int slow_cycle = -1;
    double slow_delay = 0.0;
    double stop = 0.0;

    std::map<std::string, Signal> signals;
    std::vector<double> divided_edges;

    void build() {
        int clocks = 8;
        for (int ratio : ratios)
            clocks += ratio;
        clocks += 6;
        stop = first_clock + (clocks + 1) * clock_period;

        Signal &ckint = signals["ckint"];
        for (int i = 0; i < clocks; ++i) {
            double rise = first_clock + i * clock_period;
            if (i == dropped_clock)
                continue;
            ckint.step(rise, vdd);
            ckint.step(rise + 0.5 * clock_period, 0.0);
        }

        Signal &ckdiv = signals["ckdiv"];
        std::vector<Signal *> bits;
        for (int bit = 0; bit < 5; ++bit)
            bits.push_back(&signals["p" + std::to_string(bit)]);
        for (int bit = 0; bit < 5; ++bit)
            bits[bit]->step(0.2e-9, ((16 >> bit) & 1) ? vdd : 0.0);
        signals["ref"].step(0.5e-9, vdd);

        int clock = 6;
        for (std::size_t k = 0; k <= ratios.size(); ++k) {
            if (stall_after >= 0 && static_cast<int>(k) > stall_after)
                break;
            double rise = first_clock + clock * clock_period + retime_delay;
            divided_edges.push_back(rise);
            ckdiv.step(rise, vdd);
            ckdiv.step(rise + 4 * clock_period, 0.0);
            std::size_t shown = late_words ? k - 1 : k;
            if (k < words.size() && (!late_words || k > 0)) {
                for (int bit = 0; bit < 5; ++bit) {
                    double level = ((words[shown] >> bit) & 1) ? vdd : 0.0;
                    if (static_cast<int>(k) == undefined_cycle && bit == 2)
                        level = 0.5 * vdd;
                    double delay = static_cast<int>(k) == slow_cycle ? slow_delay : word_delay;
                    bits[bit]->step(rise + delay, level, 100e-12);
                }
            }
            if (k < ratios.size())
                clock += ratios[k];
        }
    }

    // every corner of every signal, so that linear interpolation is exact
    std::vector<double> grid() const {
        std::vector<double> times;
        for (const auto &[name, signal] : signals)
            times.insert(times.end(), signal.time.begin(), signal.time.end());
        times.push_back(stop);
        std::sort(times.begin(), times.end());
        times.erase(std::unique(times.begin(), times.end()), times.end());
        return times;
    }

    void write(const fs::path &path, const std::vector<std::string> &order) const {
        std::ofstream output(path);
        char buffer[64];
        for (double t : grid()) {
            for (const std::string &name : order) {
                std::snprintf(buffer, sizeof buffer, " %.12e %.9e", t, signals.at(name).at(t));
                output << buffer;
            }
            output << " \n";
        }
    }
};

const std::vector<std::string> order{"ref", "p0", "ckdiv", "p3", "ckint", "p1", "p4", "p2"};
const std::string columns = "ref,p0,ckdiv,p3,ckint,p1,p4,p2";

std::vector<int> modulated(int cycles, unsigned seed) {
    std::mt19937 random(seed);
    std::uniform_int_distribution<int> ratio(9, 23);
    std::vector<int> words{16, 16};
    for (int k = 0; k < cycles; ++k)
        words.push_back(k % 3 == 0 ? 15 + (k / 3) % 2 : ratio(random));
    return words;
}

std::string read_text(const fs::path &path) {
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

struct ToolResult {
    std::string status;
    std::string out;
    std::string err;
};

struct Cases {
    fs::path folder = fs::temp_directory_path() / ("test_count-" + std::to_string(std::random_device{}()));
    std::string tool;

    explicit Cases(std::string tool_path) : tool(std::move(tool_path)) { fs::create_directories(folder); }
    ~Cases() { fs::remove_all(folder); }

    std::string quoted(const std::string &name) const { return "'" + (folder / (name + ".txt")).string() + "'"; }

    ToolResult run(const std::string &arguments) const {
        fs::path out = folder / "tool.out", err = folder / "tool.err", status = folder / "tool.status";
        std::string command = "'" + tool + "' " + arguments + " >'" + out.string() + "' 2>'" + err.string() +
                              "'; echo $? >'" + status.string() + "'";
        std::system(command.c_str());
        ToolResult result{read_text(status), read_text(out), read_text(err)};
        if (!result.status.empty() && result.status.back() == '\n')
            result.status.pop_back();
        return result;
    }

    ToolResult count(const std::string &name, const std::string &extra = "") const {
        return run(quoted(name) + " --columns " + columns + " --vdd 1.8 " + extra);
    }

    void expect_failure(const std::string &arguments, const std::string &what) const {
        ToolResult result = run(arguments);
        check::expect(result.status == "1", what + ": tool exits 1");
        check::expect(result.out.empty(), what + ": tool prints no figures");
        check::expect(result.err.rfind("error:", 0) == 0, what + ": message starts with error:");
    }
};

double figure(const std::string &out, const std::string &name) {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return std::strtod(line.c_str() + name.size() + 3, nullptr);
    return -1.0;
}

int whole_cycles(const Run &run) { return static_cast<int>(run.divided_edges.size()) - 1; }

// divide by 17 while commanded 16: every cycle wrong
void test_divide_by_17(const Cases &cases) {
    Run run;
    run.words.assign(24, 16);
    run.ratios.assign(24, 17);
    run.build();
    run.write(cases.folder / "div17.txt", order);
    ToolResult result = cases.count("div17");
    check::expect(result.status == "0", "divide by 17: tool runs");
    check::expect(figure(result.out, "counted_cycles") == whole_cycles(run), "divide by 17: every cycle counted");
    check::expect(figure(result.out, "count_errors") == whole_cycles(run), "divide by 17: every cycle wrong");
}

// a modulated sequence counted right, and the same with its words one cycle late
void test_modulated(const Cases &cases) {
    Run run;
    run.words = modulated(60, 3);
    run.ratios = run.words;
    run.build();
    run.write(cases.folder / "modulated.txt", order);
    ToolResult result = cases.count("modulated");
    check::expect(result.status == "0", "modulated: tool runs");
    check::expect(figure(result.out, "counted_cycles") == whole_cycles(run), "modulated: every cycle counted");
    check::expect(figure(result.out, "count_errors") == 0, "modulated: no error");

    Run late = run;
    late.signals.clear();
    late.divided_edges.clear();
    late.late_words = true;
    late.build();
    late.write(cases.folder / "late.txt", order);
    ToolResult shifted = cases.count("late");
    check::expect(figure(shifted.out, "count_errors") > 0.5 * whole_cycles(late),
                  "words one cycle late: most cycles wrong");

    // p0 and p4 exchanged
    ToolResult swapped =
        cases.run(cases.quoted("modulated") + " --columns ref,p4,ckdiv,p3,ckint,p1,p0,p2 --vdd 1.8");
    check::expect(figure(swapped.out, "count_errors") > 0.5 * whole_cycles(run), "p0 and p4 swapped: most cycles wrong");

    // columns in another order, with a skipped vector
    std::vector<std::string> other{"p4", "p3", "p2", "p1", "p0", "ckint", "ckdiv", "ref"};
    run.write(cases.folder / "reordered.txt", other);
    ToolResult reordered =
        cases.run(cases.quoted("reordered") + " --columns p4,p3,p2,p1,p0,ckint,ckdiv,vctrl --vdd 1.8");
    check::expect(figure(reordered.out, "count_errors") == 0, "reordered columns: no error");
    check::expect(figure(reordered.out, "counted_cycles") == whole_cycles(run), "reordered columns: every cycle");

    // early cycles left out by --from
    Run early = run;
    early.signals.clear();
    early.divided_edges.clear();
    for (int k = 0; k < 5; ++k)
        early.ratios[k] = early.words[k] + 1;
    early.build();
    early.write(cases.folder / "early.txt", order);
    double from = 0.5 * (early.divided_edges[5] + early.divided_edges[6]);
    char option[64];
    std::snprintf(option, sizeof option, "--from %.6e", from);
    ToolResult all = cases.count("early");
    ToolResult later = cases.count("early", option);
    check::expect(figure(all.out, "count_errors") == 5, "five wrong early cycles");
    check::expect(figure(later.out, "count_errors") == 0, "wrong cycles before --from left out");
    check::expect(figure(later.out, "counted_cycles") == whole_cycles(early) - 6, "cycles after --from");
}

// 103 whole cycles, the lock run's 100 and a few more; then one ratio one long, and one short
void test_known_length(const Cases &cases) {
    Run run;
    run.words = modulated(101, 11);
    run.ratios = run.words;
    run.build();
    run.write(cases.folder / "length.txt", order);
    ToolResult result = cases.count("length");
    check::expect(result.status == "0", "103 cycles: tool runs");
    check::expect(figure(result.out, "counted_cycles") == 103, "103 cycles: exactly 103 counted");
    check::expect(figure(result.out, "count_errors") == 0, "103 cycles: no error");

    for (int change : {1, -1}) {
        const int cycle = change > 0 ? 40 : 77;
        const std::string name = change > 0 ? "one ratio long" : "one ratio short";
        Run wrong = run;
        wrong.signals.clear();
        wrong.divided_edges.clear();
        wrong.ratios[cycle] += change;
        wrong.build();
        wrong.write(cases.folder / "wrong.txt", order);
        ToolResult counted = cases.count("wrong", "--list yes");
        check::expect(figure(counted.out, "count_errors") == 1, name + ": count_errors 1");
        check::expect(figure(counted.out, "counted_cycles") == 103, name + ": still 103 counted");
        char listed[96];
        std::snprintf(listed, sizeof listed, "whole cycle %.4f to %.4f ns: %d edges, commanded %d",
                      wrong.divided_edges[cycle] * 1e9, wrong.divided_edges[cycle + 1] * 1e9,
                      wrong.words[cycle] + change, wrong.words[cycle]);
        check::expect(counted.out.find(listed) != std::string::npos, name + ": listed as its own cycle");
    }
}

// one CKINT edge lost inside a cycle
void test_dropped_edge(const Cases &cases) {
    Run run;
    run.words = modulated(40, 5);
    run.ratios = run.words;
    run.dropped_clock = 6 + run.ratios[0] + run.ratios[1] + run.ratios[2] + 4;
    run.build();
    run.write(cases.folder / "dropped.txt", order);
    ToolResult result = cases.count("dropped", "--list yes");
    check::expect(figure(result.out, "count_errors") == 1, "dropped edge: exactly one error");
    check::expect(figure(result.out, "counted_cycles") == whole_cycles(run), "dropped edge: every cycle counted");
    std::string expected = ": " + std::to_string(run.words[3] - 1) + " edges, commanded " + std::to_string(run.words[3]);
    check::expect(result.out.find(expected) != std::string::npos, "dropped edge: listed in cycle 3");
}

// P settling from the retimed CKINT edge, a slow word early and late
void test_settle(const Cases &cases) {
    Run run;
    run.words = modulated(40, 7);
    run.ratios = run.words;
    run.build();
    run.write(cases.folder / "settle.txt", order);
    check::near(figure(cases.count("settle").out, "p_settle_ns"), 0.45, 0.002, "P settles 450 ps after CKINT");

    for (int slow : {4, 35}) {
        Run late = run;
        late.signals.clear();
        late.divided_edges.clear();
        late.slow_cycle = slow;
        late.slow_delay = 900e-12;
        late.build();
        late.write(cases.folder / "slow.txt", order);
        ToolResult result = cases.count("slow");
        check::near(figure(result.out, "p_settle_ns"), 1.05, 0.002, "slowest word in cycle " + std::to_string(slow));
        check::expect(figure(result.out, "count_errors") == 0, "slow word still counted right");
    }

    Run still;
    still.words.assign(20, 16);
    still.ratios = still.words;
    still.build();
    still.write(cases.folder / "still.txt", order);
    ToolResult steady = cases.count("still");
    check::expect(steady.out.find("p_settle_ns") == std::string::npos, "no settling figure where P holds");
}

// the chain stops after ten cycles while CKINT runs on
void test_stall(const Cases &cases) {
    Run run;
    run.words.assign(30, 16);
    run.ratios = run.words;
    run.stall_after = 10;
    run.build();
    run.write(cases.folder / "stall.txt", order);
    ToolResult result = cases.count("stall");
    check::expect(figure(result.out, "count_errors") == 1, "stall: one error");
    check::expect(figure(result.out, "counted_cycles") == 11, "stall: ten whole cycles and the open one");

    // no CKDIV edge at all after --from
    char option[64];
    std::snprintf(option, sizeof option, "--from %.6e", run.divided_edges.back() + 1e-9);
    ToolResult silent = cases.count("stall", option);
    check::expect(figure(silent.out, "count_errors") == 1, "no divided edge after --from: one error");
}

// a P bit between the levels
void test_undefined_word(const Cases &cases) {
    Run run;
    run.words.assign(20, 16);
    run.ratios = run.words;
    run.undefined_cycle = 7;
    run.build();
    run.write(cases.folder / "undefined.txt", order);
    ToolResult result = cases.count("undefined");
    check::expect(figure(result.out, "count_errors") == 1, "undefined P bit: one error");
}

void test_bad_inputs(const Cases &cases) {
    const std::string good = cases.quoted("div17");
    std::string text = read_text(cases.folder / "div17.txt");
    std::size_t cut = text.find('\n', text.size() / 2);
    std::ofstream(cases.folder / "garbled.txt") << text.substr(0, cut + 1) << " 1.0e-9 0.0O 1.0e-9\n"
                                                << text.substr(cut + 1);
    std::ofstream(cases.folder / "empty.txt") << "";

    cases.expect_failure(cases.quoted("missing") + " --columns " + columns + " --vdd 1.8", "missing file");
    cases.expect_failure(cases.quoted("garbled") + " --columns " + columns + " --vdd 1.8", "garbled file");
    cases.expect_failure(cases.quoted("empty") + " --columns " + columns + " --vdd 1.8", "empty file");
    cases.expect_failure(good + " --columns ref,p0,ckdiv,p3,ckint,p1,p4,x --vdd 1.8", "p2 not named");
    cases.expect_failure(good + " --columns ref,p0,ckdiv,p3,p2,p1,p4,x --vdd 1.8", "ckint not named");
    cases.expect_failure(good + " --columns ref,p0,ckdiv,p3,ckint,p1,p4 --vdd 1.8", "one name short");
    cases.expect_failure(good + " --columns ref,p0,ckdiv,p3,ckint,p1,p4,p4 --vdd 1.8", "p4 named twice");
    cases.expect_failure(good + " --columns " + columns, "no supply");
    cases.expect_failure(good + " --vdd 1.8", "no columns");
    cases.expect_failure(good + " --columns " + columns + " --vdd 1.8 --from 1e-3", "--from after the run");
    cases.expect_failure(good + " --columns " + columns + " --vdd 1.8 --from 20e-9 --form 1", "unknown option");

    // too short for one whole cycle, and no stall
    Run brief;
    brief.words.assign(1, 16);
    brief.ratios = brief.words;
    brief.build();
    brief.write(cases.folder / "brief.txt", order);
    char option[64];
    std::snprintf(option, sizeof option, "--from %.6e", brief.divided_edges.back() - 1e-9);
    cases.expect_failure(cases.quoted("brief") + " --columns " + columns + " --vdd 1.8 " + option,
                         "no whole cycle");
}

}  // namespace

int main(int argc, char **argv) {
    Cases cases(argc > 1 ? argv[1] : COUNTCHECK);
    test_divide_by_17(cases);
    test_modulated(cases);
    test_known_length(cases);
    test_dropped_edge(cases);
    test_settle(cases);
    test_stall(cases);
    test_undefined_word(cases);
    test_bad_inputs(cases);
    return check::summary("test_count");
}
