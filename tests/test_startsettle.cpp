#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#ifndef STARTSETTLE
#define STARTSETTLE "build/bin/startsettle"
#endif
#ifndef STARTSETTLE_CASES
#define STARTSETTLE_CASES "tests/cases"
#endif

namespace fs = std::filesystem;

namespace {

// EN at 0.1 us; vref rises with a 0.1 us time constant (within 0.2 % 0.621 us later), vreg
// steps to 1.4 V at 1.0 us, ibf carries 1 % of 800 MHz ripple, the tail gate starts 1 % high
// and falls with a 0.2 us time constant from 1.5 us, the ring runs at 800 MHz from 0.2 us and at
// 900 MHz from 1.5 us, with 60 ps edges
struct Start {
    double en = 0.1e-6;
    double vref_tau = 0.1e-6;
    double tail_from = 1.5e-6;
    double tail_tau = 0.2e-6;
    double tail_step = 0.01;
    double ring_on = 0.2e-6;
    double change = 1.5e-6;
    double first = 800e6;
    double second = 900e6;
    double edge = 60e-12;

    double vref(double t) const { return t < en ? 0 : 1.2 * (1 - std::exp(-(t - en) / vref_tau)); }
    double vreg(double t) const { return t < 1.0e-6 ? 0 : 1.4; }
    double ibf(double t) const { return 0.65 * (1 + 0.01 * std::sin(2 * M_PI * 800e6 * t)); }
    double tailg(double t) const {
        return 0.65 * (1 + tail_step * (t < tail_from ? 1 : std::exp(-(t - tail_from) / tail_tau)));
    }

    double cycles(double t) const {
        if (t < ring_on)
            return 0;
        if (t < change)
            return (t - ring_on) * first;
        return (change - ring_on) * first + (t - change) * second;
    }

    double ckint(double t) const {
        if (t < ring_on)
            return 0;
        double period = t < change ? 1 / first : 1 / second;
        double x = (cycles(t) - std::floor(cycles(t))) * period;
        if (x < edge)
            return 1.8 * x / edge;
        if (x < period / 2)
            return 1.8;
        if (x < period / 2 + edge)
            return 1.8 * (1 - (x - period / 2) / edge);
        return 0;
    }
};

void write_wave(const fs::path &path, const Start &start, double step, double stop, bool swapped = false) {
    std::ofstream out(path);
    out.precision(12);
    for (long k = 0; k * step <= stop; ++k) {
        double t = k * step;
        double values[] = {start.vref(t), 0.875, start.vreg(t), start.ibf(t), start.tailg(t), 25e-6, start.ckint(t)};
        if (swapped)
            std::swap(values[0], values[6]);
        for (double value : values)
            out << t << ' ' << value << ' ';
        out << '\n';
    }
}

// a ring at 400 MHz throughout and the tail gate at LIMIT plus AMOUNT times exp(-t / TAU)
void write_tail(const fs::path &path, double limit, double amount, double tau, double stop) {
    Start start;
    start.ring_on = 0;
    start.first = start.second = 400e6;
    start.edge = 0.2e-9;
    std::ofstream out(path);
    out.precision(12);
    for (long k = 0; k * 0.05e-9 <= stop; ++k) {
        double t = k * 0.05e-9;
        double values[] = {1.2, 0.875, 1.4, 0.65, limit + amount * std::exp(-t / tau), 25e-6, start.ckint(t)};
        for (double value : values)
            out << t << ' ' << value << ' ';
        out << '\n';
    }
}

// the settled values of the test start-up with some replaced
void write_reference(const fs::path &path, const std::map<std::string, double> &changes) {
    std::ifstream in(std::string(STARTSETTLE_CASES) + "/startup_settled.txt");
    std::ofstream out(path);
    out.precision(12);
    for (std::string line; std::getline(in, line);) {
        std::string name = line.substr(0, line.find(" = "));
        if (changes.count(name))
            out << name << " = " << changes.at(name) << '\n';
        else
            out << line << '\n';
    }
}

std::map<std::string, double> figures(const std::string &output) {
    std::map<std::string, double> result;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);) {
        std::size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result[line.substr(0, equals)] = std::stod(line.substr(equals + 3));
    }
    return result;
}

std::string run_tool(const std::string &arguments, int &status) {
    return check::run_tool(STARTSETTLE, arguments, status);
}

// mean of one exponential over the 50 ns before T
double tail_mean(double limit, double amount, double tau, double t) {
    return limit + amount * tau / 50e-9 * (std::exp(-(t - 50e-9) / tau) - std::exp(-t / tau));
}

}  // namespace

int main() {
    fs::path folder = fs::temp_directory_path() / ("test_startsettle_" + std::to_string(::getpid()));
    fs::create_directories(folder);
    std::string cases = STARTSETTLE_CASES;
    std::string settled = " --reference " + cases + "/startup_settled.txt";
    std::string wave = (folder / "wave.txt").string();
    write_wave(wave, Start(), 25e-12, 2.2e-6);
    int status = 0;

    // known answers from EN against the settled values, 50 ns averages behind each point
    auto result = figures(run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6" + settled, status));
    check::expect(status == 0 && result.size() == 17, "seventeen figures");
    check::near(result["settle_vref_us"], 0.621, 0.03, "vref within 0.2 % 6.2 time constants after EN");
    check::near(result["settle_vmid_us"], 0, 1e-9, "a level that never leaves its band settles at EN");
    check::near(result["settle_vreg_us"], 0.95, 0.011, "vreg settles once its average holds the step");
    check::near(result["settle_ibf_us"], 0, 1e-9, "ring ripple over the average is not a settling error");
    check::near(result["settle_tailg_us"], 1.4 + 0.2 * std::log(5) + 0.025, 0.015, "tail gate within 0.2 % ln 5 time constants after its fall");
    check::near(result["settle_freq_us"], 1.4 + 16 / 900e6 * 1e6, 0.002, "frequency settles a window after its change");
    check::near(result["settle_us"], result["settle_tailg_us"], 1e-9, "worst of all, the tail gate");
    check::near(result["own_end_settle_tailg_us"], result["settle_tailg_us"], 0.04, "a settled run's own end nearly agrees");
    check::near(result["ring_freq_mhz"], 900, 0.05, "final frequency");

    // a settled value 0.1 % from its limit halves the band
    std::string narrow = (folder / "narrow.txt").string();
    write_reference(narrow, {{"settled_vref_error_pct", 0.1}});
    auto halved = figures(run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6 --reference " + narrow, status));
    check::near(halved["settle_vref_us"], 0.1 * std::log(1000) + 0.025, 0.012, "vref within 0.1 % 6.9 time constants after EN");
    check::near(halved["own_end_settle_vref_us"], result["own_end_settle_vref_us"], 1e-9, "its own end keeps the whole band");
    write_reference(narrow, {{"settled_freq_error_pct", 0.2}});
    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6 --reference " + narrow, status);
    check::expect(status != 0, "a settled value as far from its limit as the tolerance fails");

    // a later start takes its time off every figure
    auto later = figures(run_tool(wave + " --from 0.2e-6 --vdd 1.8 --hold 0.3e-6" + settled, status));
    check::near(later["settle_vreg_us"], result["settle_vreg_us"] - 0.1, 1e-6, "times count from EN");

    // the worst in each order
    Start ring_last;
    ring_last.change = 2.0e-6;
    std::string ring_wave = (folder / "ring_last.txt").string();
    write_wave(ring_wave, ring_last, 25e-12, 2.6e-6);
    auto ring = figures(run_tool(ring_wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6" + settled, status));
    check::near(ring["settle_freq_us"], 1.9 + 16 / 900e6 * 1e6, 0.002, "a later change of frequency");
    check::near(ring["settle_us"], ring["settle_freq_us"], 1e-9, "worst of all, the frequency after the tail gate");
    Start vref_last;
    vref_last.vref_tau = 0.35e-6;
    std::string vref_wave = (folder / "vref_last.txt").string();
    write_wave(vref_wave, vref_last, 25e-12, 2.8e-6);
    auto vref = figures(run_tool(vref_wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6" + settled, status));
    check::near(vref["settle_vref_us"], 0.35 * std::log(500) + 0.025, 0.015, "a slower vref");
    check::near(vref["settle_us"], vref["settle_vref_us"], 1e-9, "worst of all, vref after the tail gate");

    // columns named in another order
    std::string swapped = (folder / "swapped.txt").string();
    write_wave(swapped, Start(), 25e-12, 2.2e-6, true);
    auto named = figures(run_tool(swapped + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6 --columns ckint,vmid,vreg,ibf,tailg,icp,vref" + settled,
                                  status));
    check::expect(status == 0 && std::fabs(named["settle_us"] - result["settle_us"]) < 1e-9 &&
                      std::fabs(named["settle_vref_us"] - result["settle_vref_us"]) < 1e-9,
                  "named columns in either order");

    // A tail 1 % high at 1.5 us with a 2.5 us pole is 0.29 % off at the end of a 4.6 us run and
    // 0.34 % off 0.4 us before it, so it holds 0.2 % of its own end from 3.28 us.
    Start slow;
    slow.tail_tau = 2.5e-6;
    slow.ring_on = 0;
    slow.first = slow.second = 100e6;
    slow.edge = 1e-9;
    std::string slow_wave = (folder / "slow.txt").string();
    write_wave(slow_wave, slow, 0.2e-9, 4.6e-6);
    std::string slow_settled = (folder / "slow_settled.txt").string();
    write_reference(slow_settled, {{"settled_freq_mhz", 100}});
    run_tool(slow_wave + " --from 0.1e-6 --vdd 1.8 --hold 0.4e-6 --reference " + slow_settled, status);
    check::expect(status != 0, "a slow tail fails against its settled value");
    std::string own_end = (folder / "own_end.txt").string();
    write_reference(own_end, {{"settled_freq_mhz", 100},
                              {"settled_tailg_v", tail_mean(0.65, 0.0065 * std::exp(1.5 / 2.5), 2.5e-6, 4.6e-6)},
                              {"settled_tailg_error_pct", 0}});
    auto passed = figures(run_tool(slow_wave + " --from 0.1e-6 --vdd 1.8 --hold 0.4e-6 --reference " + own_end, status));
    check::expect(status == 0, "the slow tail passes against its own end");
    double own_end_time = 1.5 + 2.5 * std::log(1 / (0.2 + 1.002 * std::exp(-3.1 / 2.5))) - 0.1 + 0.025;
    check::near(passed["settle_tailg_us"], own_end_time, 0.015, "slow tail against its own end");
    check::near(passed["own_end_settle_tailg_us"], passed["settle_tailg_us"], 1e-9, "own end figure as with its own end given");

    // trace of the ring and the pump bias against the settled values
    std::string trace = (folder / "trace.txt").string();
    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6 --trace " + trace + settled, status);
    check::expect(status == 0, "trace written");
    {
        std::ifstream in(trace);
        std::string line;
        double previous = -1, first_ring = -1, last_ring = 0, last_icp = 0;
        bool increasing = true;
        int samples = 0;
        while (std::getline(in, line)) {
            if (line.empty() || line[0] == '#')
                continue;
            std::istringstream fields(line);
            double time, ring_share, icp;
            fields >> time >> ring_share >> icp;
            increasing = increasing && time > previous;
            if (samples == 0)
                first_ring = ring_share;
            previous = time;
            last_ring = ring_share;
            last_icp = icp;
            ++samples;
        }
        check::expect(samples > 30 && increasing, "trace times increase");
        check::near(first_ring, 0, 0, "no frequency before the ring runs");
        check::near(last_ring, 1, 1e-4, "trace ends settled in frequency");
        check::near(last_icp, 1, 1e-6, "trace ends settled in pump bias");
    }
    std::string low = (folder / "low.txt").string();
    write_reference(low, {{"settled_icp_a", 50e-6}});
    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6 --trace " + trace + " --reference " + low, status);
    check::expect(status != 0, "a trace that ends at half the settled pump bias fails");

    // Settled values and their largest distance from the limit. The tail gate, falling with a
    // 2 us pole from 7e-4 of 0.65 V above, moves by 9.4e-5 of itself over the last 0.5 us of
    // 1.5 us, which on a 3.4 us pole leaves it 6.3 such moves from its limit.
    std::string still = (folder / "still.txt").string();
    double amount = 0.65 * 7e-4;
    write_tail(still, 0.65, amount, 2e-6, 1.5e-6);
    std::string settled_options = " --vdd 1.8 --settled 0.5e-6 --slowest 3.4e-6";
    auto values = figures(run_tool(still + settled_options, status));
    check::expect(status == 0 && values.size() == 14, "fourteen settled figures");
    double end = tail_mean(0.65, amount, 2e-6, 1.5e-6);
    double move = (end - tail_mean(0.65, amount, 2e-6, 1.0e-6)) / end;
    double moves = std::exp(-0.5 / 3.4) / (1 - std::exp(-0.5 / 3.4));
    check::near(moves, 6.31, 0.01, "6.3 moves on a pole of 6.8 windows");
    check::near(values["settled_tailg_v"], end, 1e-9, "tail gate over the last 50 ns");
    check::near(values["settled_tailg_error_pct"], 100 * moves * std::fabs(move), 1e-5, "tail gate 0.059 % from its limit");
    check::near(values["settled_vref_v"], 1.2, 1e-9, "vref");
    check::near(values["settled_vref_error_pct"], 0, 1e-9, "a still level has no error");
    check::near(values["settled_freq_mhz"], 400, 1e-3, "frequency over the last 50 ns");
    check::near(values["settled_freq_error_pct"], 0, 1e-4, "a steady ring has no error");
    check::near(values["settled_icp_a"], 25e-6, 1e-15, "pump bias");
    auto faster = figures(run_tool(still + " --vdd 1.8 --settled 0.5e-6 --slowest 1.7e-6", status));
    check::near(faster["settled_tailg_error_pct"], values["settled_tailg_error_pct"] * std::exp(-0.5 / 1.7) /
                (1 - std::exp(-0.5 / 1.7)) / moves, 1e-5, "a pole of half the time constant, 2.9 moves");
    std::string rising = (folder / "rising.txt").string();
    write_tail(rising, 0.65, -amount, 2e-6, 1.5e-6);
    auto below = figures(run_tool(rising + settled_options, status));
    check::near(below["settled_tailg_error_pct"], values["settled_tailg_error_pct"], 2e-4, "the same distance from below");
    std::string moving = (folder / "moving.txt").string();
    write_tail(moving, 0.65, 2 * amount, 2e-6, 1.5e-6);
    run_tool(moving + settled_options, status);
    check::expect(status != 0, "twice as far, beyond half the band, fails");
    run_tool(moving + settled_options + " --bound 1.3e-3", status);
    check::expect(status == 0, "the same within a wider bound");
    run_tool(still + settled_options + " --bound 5e-4", status);
    check::expect(status != 0, "a tighter bound fails");
    std::string growing = (folder / "growing.txt").string();
    write_tail(growing, 0.65, 0.65e-5, -0.5e-6, 1.5e-6);
    run_tool(growing + settled_options, status);
    check::expect(status != 0, "a tail gate moving 2.7 times faster fails");
    std::string nearly = (folder / "nearly.txt").string();
    write_tail(nearly, 0.65, 0.65e-7, -0.5e-6, 1.5e-6);
    auto noise = figures(run_tool(nearly + settled_options, status));
    check::expect(status == 0, "a faster move under 1e-4 of the value passes");
    double last_move = (tail_mean(0.65, 0.65e-7, -0.5e-6, 1.5e-6) - tail_mean(0.65, 0.65e-7, -0.5e-6, 1e-6)) /
                       tail_mean(0.65, 0.65e-7, -0.5e-6, 1.5e-6);
    check::near(noise["settled_tailg_error_pct"], 100 * moves * last_move, 1e-6, "its distance from its last move");
    run_tool(still + " --vdd 1.8 --settled 0.5e-6", status);
    check::expect(status != 0, "settled values need the slowest pole");
    run_tool(still + " --vdd 1.8 --settled 0.8e-6 --slowest 3.4e-6", status);
    check::expect(status != 0, "a run shorter than two windows fails");
    run_tool(still + settled_options + " --from 0", status);
    check::expect(status != 0, "settled values take no EN time");

    // failures
    std::string coarse = (folder / "coarse.txt").string();
    write_wave(coarse, Start(), 40e-12, 2.2e-6);
    run_tool(coarse + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6" + settled, status);
    check::expect(status != 0, "steps over 1/40 of the period fail");

    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.5e-6" + settled, status);
    check::expect(status != 0, "a tail gate that settles within the hold time of the end fails");

    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6 --columns vref,vmid,vreg,ibf,icp,ckint" + settled, status);
    check::expect(status != 0, "a missing column fails");

    std::string garbled = (folder / "garbled.txt").string();
    {
        std::ifstream in(wave);
        std::ofstream out(garbled);
        std::string line;
        for (int i = 0; std::getline(in, line); ++i)
            out << (i == 1000 ? "0 x 0 1 0 1 0 1 0 1 0 1 0 1" : line) << '\n';
    }
    run_tool(garbled + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6" + settled, status);
    check::expect(status != 0, "a garbled line fails");

    run_tool(wave + " --vdd 1.8" + settled, status);
    check::expect(status != 0, "no EN time fails");

    // settled values missing or garbled
    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6", status);
    check::expect(status != 0, "no settled values fails");
    run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6 --reference " + (folder / "none.txt").string(), status);
    check::expect(status != 0, "a missing file of settled values fails");
    for (const char *name : {"missing", "noerror", "negative", "garbled", "twice", "zero", "fields", "empty"}) {
        run_tool(wave + " --from 0.1e-6 --vdd 1.8 --hold 0.3e-6 --reference " + cases + "/startup_settled_" + name + ".txt", status);
        check::expect(status != 0, std::string("settled values ") + name + " fail");
    }

    fs::remove_all(folder);
    std::printf("%d passed, %d failed\n", check::passed, check::failed);
    return check::failed == 0 ? 0 : 1;
}
