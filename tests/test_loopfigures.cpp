#include "../model/mash.hpp"
#include "check.hpp"
#include "lockmeasure.hpp"
#include "waveform.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <numbers>
#include <random>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#ifndef LOOPMEASURE
#define LOOPMEASURE "build/bin/loopmeasure"
#endif

namespace fs = std::filesystem;

namespace {

const double period = 20e-9;
const double fout = 819.2e6;
const double ratio = 16.0 + 402652.0 / 1048573.0;
const double oscillator_period = period / ratio;

// the lock word's ratios, 16 + y, from a modulator already running
std::vector<int> lock_word_ratios(int count) {
    haifrac::Mash mash(20, 3);
    mash.reset();
    for (int k = 0; k < 1000; ++k)
        mash.step(402652);
    std::vector<int> words;
    for (int k = 0; k < count; ++k)
        words.push_back(haifrac::divide_ratio(16, mash.step(402652)));
    return words;
}

// The case file holds 130 ratios of the lock word, one a line, from the model's modulator after
// 1001 steps. Over its final 100 cycles that pattern alone moves the raw slope by 26 ppm.
std::vector<int> recorded_ratios() {
    const std::string path = "tests/cases/lock_words.txt";
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error("cannot open " + path);
    std::vector<int> words;
    for (int word = 0; input >> word;)
        words.push_back(word);
    if (!input.eof() || words.size() != 130)
        throw std::runtime_error(path + " must hold 130 ratios");
    return words;
}

// A locked loop: the divided edges follow the words at ratio times the reference, offset by the
// residual (UI) of each cycle. The oscillator runs fast by offset_ppm.
struct Locked {
    std::vector<double> ref;
    std::vector<double> divr;
    std::vector<int> words;
};

Locked locked(const std::vector<int> &words, const std::function<double(int)> &residual_ui, double offset_ppm = 0.0) {
    Locked run;
    run.words = words;
    const double divided_period = oscillator_period / (1.0 + offset_ppm * 1e-6);
    double divided = 100e-9 + 0.2 / fout;
    for (std::size_t k = 0; k < words.size(); ++k) {
        run.ref.push_back(100e-9 + k * period);
        run.divr.push_back(divided + residual_ui(int(k)) / fout);
        divided += run.words[k] * divided_period;
    }
    return run;
}

Locked locked(int cycles, const std::function<double(int)> &residual_ui, double offset_ppm = 0.0) {
    return locked(lock_word_ratios(cycles), residual_ui, offset_ppm);
}

measure::PhaseFigures window(const Locked &run, int cycles = 100) {
    return measure::measure_phase(run.ref, run.divr, 0.0, run.ref.back() + period, fout, cycles);
}

// largest deviation from the mean of residual_ui over the window's reference cycles
double expected_residual(const measure::PhaseFigures &phase, const std::function<double(int)> &residual_ui) {
    std::vector<double> values;
    for (std::size_t index : phase.nearest)
        values.push_back(residual_ui(int(index)));
    double mean = 0.0;
    for (double value : values)
        mean += value;
    mean /= double(values.size());
    double worst = 0.0;
    for (double value : values)
        worst = std::max(worst, std::fabs(value - mean));
    return worst;
}

bool throws(const std::function<void()> &action, const std::string &message) {
    try {
        action();
    } catch (const std::runtime_error &error) {
        if (std::string(error.what()).find(message) != std::string::npos)
            return true;
        std::printf("  wrong error: %s\n", error.what());
        return false;
    }
    return false;
}

// known residuals under the lock word's pattern
void test_residual() {
    auto ripple = [](int k) { return 0.35 + 0.08 * std::sin(2.0 * std::numbers::pi * k / 37.0); };
    Locked run = locked(130, ripple);
    measure::PhaseFigures phase = window(run);
    measure::ResidualFigures residual = measure::measure_residual(phase, run.words, ratio);
    check::expect(phase.phase_error_ui > 1.0, "the pattern alone moves the phase error past 1 UI");
    check::near(residual.residual_ui, expected_residual(phase, ripple), 1e-6, "ripple residual");

    // one cycle 0.3 UI late, both signs, the worst larger first and larger last
    for (double sign : {1.0, -1.0}) {
        auto late = [sign](int k) { return k == 60 ? 0.3 * sign : (k == 120 ? 0.1 * sign : 0.0); };
        Locked offset = locked(130, late);
        measure::PhaseFigures offset_phase = window(offset);
        double figure = measure::measure_residual(offset_phase, offset.words, ratio).residual_ui;
        check::near(figure, 0.3 - 0.4 / 100.0, 1e-6, sign > 0 ? "0.3 UI late cycle" : "0.3 UI early cycle");
        auto reversed = [sign](int k) { return k == 120 ? 0.3 * sign : (k == 60 ? 0.1 * sign : 0.0); };
        Locked swapped = locked(130, reversed);
        check::near(measure::measure_residual(window(swapped), swapped.words, ratio).residual_ui, 0.3 - 0.4 / 100.0,
                    1e-6, "0.3 UI cycle last");
    }

    // a settled loop reads zero; words one cycle late or a flipped pattern do not
    auto settled = [](int) { return 0.0; };
    Locked quiet = locked(130, settled);
    measure::PhaseFigures quiet_phase = window(quiet);
    check::near(measure::measure_residual(quiet_phase, quiet.words, ratio).residual_ui, 0.0, 1e-6, "settled loop");
    std::vector<int> late_words(quiet.words.begin() + 1, quiet.words.end());
    check::expect(measure::measure_residual(quiet_phase, late_words, ratio).residual_ui > 1.0,
                  "words one cycle late leave the pattern in");
    std::vector<int> flipped;
    for (int word : quiet.words)
        flipped.push_back(32 - word);
    check::expect(measure::measure_residual(quiet_phase, flipped, 32.0 - ratio).residual_ui > 1.0,
                  "flipped pattern leaves it in twice");

    // a slipped cycle is a jump of a whole ratio
    Locked slipped = quiet;
    slipped.divr.erase(slipped.divr.begin() + 80);
    slipped.words.erase(slipped.words.begin() + 80);
    check::expect(measure::measure_residual(window(slipped), slipped.words, ratio).residual_ui > 5.0,
                  "slipped cycle");

    check::expect(throws([&] { measure::measure_residual(quiet_phase, std::vector<int>(50, 16), ratio); }, "no word"),
                  "too few words fails");
}

// frequency offset under the recorded modulator pattern, both signs
void test_frequency() {
    const std::vector<int> words = recorded_ratios();
    auto steady = [](int) { return 0.2; };
    const Locked centred = locked(words, steady);
    const double pattern_ppm = window(centred).freq_error_ppm;
    check::expect(std::fabs(pattern_ppm) > 20.0, "the pattern alone moves the raw slope past 20 ppm");
    check::near(measure::measure_residual(window(centred), words, ratio).freq_error_ppm, 0.0, 0.02,
                "residual slope on frequency");

    for (double offset : {40.0, -40.0}) {
        const std::string name = offset > 0 ? "40 ppm fast" : "40 ppm slow";
        const Locked run = locked(words, steady, offset);
        const measure::PhaseFigures phase = window(run);
        const double figure = measure::measure_residual(phase, words, ratio).freq_error_ppm;
        check::near(figure, offset, 0.05, name + ": residual slope");
        check::near(phase.freq_error_ppm, offset + pattern_ppm, 0.05, name + ": raw slope holds the pattern");
        check::expect(std::fabs(phase.freq_error_ppm - offset) > 20.0, name + ": raw slope off by over 20 ppm");
    }

    // words one cycle late leave part of the pattern in
    const Locked fast = locked(words, steady, 40.0);
    std::vector<int> late_words(words.begin() + 1, words.end());
    check::expect(std::fabs(measure::measure_residual(window(fast), late_words, ratio).freq_error_ppm - 40.0) > 1.0,
                  "words one cycle late miss the offset");

    std::vector<int> few(words.begin(), words.begin() + 60);
    check::expect(throws([&] { measure::measure_residual(window(fast), few, ratio); }, "no word"),
                  "recorded words short of the window fail");
}

// output edges at ratio times the reference, off by a known amount
std::vector<double> output_edges(double start, double stop, double error_ppm, double jitter, unsigned seed) {
    std::mt19937 random(seed);
    std::normal_distribution<double> noise(0.0, jitter);
    std::vector<double> edges;
    const double output_period = oscillator_period / (1.0 + error_ppm * 1e-6);
    for (double edge = start - 3.1e-10; edge < stop + 1e-9; edge += output_period)
        edges.push_back(edge + noise(random));
    return edges;
}

void test_output() {
    const double start = 1e-6, stop = start + 100 * period;
    for (double error : {150.0, -150.0}) {
        double figure = measure::output_error_ppm(output_edges(start, stop, error, 2e-12, 9), start, stop, 100, ratio);
        check::near(figure, error, 0.5, error > 0 ? "output 150 ppm fast" : "output 150 ppm slow");
        check::expect(std::fabs(figure) > 100.0, "150 ppm lies outside 100 ppm");
    }
    check::near(measure::output_error_ppm(output_edges(start, stop, 0.0, 2e-12, 10), start, stop, 100, ratio), 0.0,
                0.5, "output on frequency");

    // a divider counting 17 for 16 moves the output by some 6 %
    const double seventeen = (17.0 + 402652.0 / 1048573.0) / ratio - 1.0;
    check::near(measure::output_error_ppm(output_edges(start, stop, seventeen * 1e6, 0.0, 11), start, stop, 100, ratio),
                seventeen * 1e6, 1.0, "output of a divider off by one");

    // a missing pulse reads as a slow output
    std::vector<double> missing = output_edges(start, stop, 0.0, 0.0, 12);
    missing.erase(missing.begin() + 800);
    check::expect(measure::output_error_ppm(missing, start, stop, 100, ratio) < -200.0, "missing output pulse");

    check::expect(throws([&] { measure::output_error_ppm({}, start, stop, 100, ratio); }, "too few output edges"),
                  "dead output fails");
    check::expect(throws([&] { measure::output_error_ppm(output_edges(start, start + 5e-9, 0.0, 0.0, 13), start, stop,
                                                         100, ratio); },
                         "too few output edges"),
                  "stopped output fails");
}

// a waveform file with every vector of the loop bench
const char *columns = "ref,divr,ivdd,ckint,ckout,p4,p3,p2,p1,p0,vctrl";

struct Ramp {
    std::vector<double> rises;
    double width;
    double edge;

    double at(double time) const {
        auto next = std::upper_bound(rises.begin(), rises.end(), time + 0.5 * edge);
        if (next == rises.begin())
            return 0.0;
        double x = time - *(next - 1);
        if (x < 0.5 * edge)
            return 1.8 * (0.5 + x / edge);
        if (x < width - 0.5 * edge)
            return 1.8;
        if (x < width + 0.5 * edge)
            return 1.8 * (0.5 - (x - width) / edge);
        return 0.0;
    }
};

// control voltage falling 0.1 V/us from 0.9 V
double falling_control(double time) { return 0.9 - 0.1e6 * time; }

struct Waveforms {
    Locked run;
    std::vector<double> output;
    double stop;
    std::function<double(double)> control = falling_control;
    // rows left out, as a file with missing samples
    double gap_start = 0.0;
    double gap_stop = 0.0;
};

// P changes 300 ps after the divided edge that starts its cycle, as the modulator's does
void write_waveforms(const fs::path &path, const Waveforms &waves, const std::string &garble = "",
                     bool flat_output = false, int bit_stuck_half = -1) {
    Ramp ref{waves.run.ref, 10e-9, 100e-12};
    Ramp divr{waves.run.divr, 8e-9, 100e-12};
    Ramp ckout{waves.output, 0.5 * oscillator_period, 60e-12};
    std::FILE *file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path.string());
    std::size_t row = 0;
    for (double time = 0.0; time < waves.stop; time += 20e-12, ++row) {
        if (time > waves.gap_start && time < waves.gap_stop)
            continue;
        auto cycle = std::upper_bound(waves.run.divr.begin(), waves.run.divr.end(), time - 300e-12);
        int word = cycle == waves.run.divr.begin() ? 16 : waves.run.words[cycle - waves.run.divr.begin() - 1];
        std::vector<double> values{ref.at(time), divr.at(time), -2e-3, 0.0, flat_output ? 0.0 : ckout.at(time)};
        for (int bit = 4; bit >= 0; --bit)
            values.push_back(bit == bit_stuck_half ? 0.9 : ((word >> bit) & 1) * 1.8);
        values.push_back(waves.control(time));
        for (double value : values)
            std::fprintf(file, "% .10e % .10e ", time, value);
        std::fprintf(file, "\n");
        if (row == 1000 && !garble.empty())
            std::fprintf(file, "%s\n", garble.c_str());
    }
    std::fclose(file);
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

ToolResult run_tool(const std::string &tool, const fs::path &folder, const std::string &arguments) {
    fs::path out = folder / "tool.out", err = folder / "tool.err", status = folder / "tool.status";
    std::string command = "'" + tool + "' " + arguments + " >'" + out.string() + "' 2>'" + err.string() +
                          "'; echo $? >'" + status.string() + "'";
    std::system(command.c_str());
    ToolResult result{read_text(status), read_text(out), read_text(err)};
    if (!result.status.empty() && result.status.back() == '\n')
        result.status.pop_back();
    return result;
}

double figure(const std::string &out, const std::string &name) {
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line))
        if (line.rfind(name + " = ", 0) == 0)
            return std::strtod(line.c_str() + name.size() + 3, nullptr);
    return -1e300;
}

void expect_failure(const std::string &tool, const fs::path &folder, const std::string &arguments,
                    const std::string &what) {
    ToolResult result = run_tool(tool, folder, arguments);
    check::expect(result.status == "1", what + ": tool exits 1");
    check::expect(result.out.empty(), what + ": tool prints no figures");
    check::expect(result.err.rfind("error:", 0) == 0, what + ": tool message starts with error:");
}

void test_tool(const std::string &tool) {
    fs::path folder = fs::temp_directory_path() / ("test_loopfigures-" + std::to_string(std::random_device{}()));
    fs::create_directories(folder);
    struct Remove {
        fs::path folder;
        ~Remove() { fs::remove_all(folder); }
    } remove{folder};

    auto wobble = [](int k) { return 0.25 + 0.05 * std::cos(2.0 * std::numbers::pi * k / 11.0); };
    Waveforms waves{locked(32, wobble), {}, 0.0};
    waves.stop = waves.run.ref.back() + 15e-9;
    waves.output = output_edges(50e-9, waves.stop, 150.0, 0.0, 14);
    write_waveforms(folder / "loop.txt", waves);

    const std::string file = "'" + (folder / "loop.txt").string() + "'";
    const std::string common = "--cycles 20 --columns " + std::string(columns) + " ";
    char ratio_text[32];
    std::snprintf(ratio_text, sizeof ratio_text, "%.12f", ratio);
    const std::string with_ratio = common + "--ratio " + ratio_text + " ";

    ToolResult good = run_tool(tool, folder,
                               with_ratio + "--ratios '" + (folder / "ratios.txt").string() + "' --phases '" +
                                   (folder / "phases.txt").string() + "' " + file);
    check::expect(good.status == "0", "tool passes the loop bench's vectors");
    if (good.status != "0")
        std::printf("  %s", good.err.c_str());
    check::near(figure(good.out, "output_error_ppm"), 150.0, 1.0, "tool output error");
    measure::PhaseFigures phase = window(waves.run, 20);
    check::near(figure(good.out, "phase_residual_ui"), expected_residual(phase, wobble), 2e-3, "tool phase residual");
    check::expect(figure(good.out, "phase_error_ui") > 0.3, "tool phase error holds the pattern");

    // settled control voltage over the window, 320 to 720 ns
    check::near(figure(good.out, "settled_vctrl_v"), falling_control(520e-9), 1e-6, "tool settled vctrl");
    check::near(figure(good.out, "vctrl_span_mv"), 40.0, 1e-3, "tool vctrl span");

    // ratio file: every divided edge that starts a whole cycle, with that cycle's word
    std::ifstream ratios(folder / "ratios.txt");
    int lines = 0, wrong = 0;
    double time = 0.0;
    int word = 0;
    while (ratios >> time >> word) {
        wrong += std::fabs(time - waves.run.divr[lines]) > 1e-12 || word != waves.run.words[lines];
        ++lines;
    }
    check::expect(lines == int(waves.run.divr.size()) - 1, "one ratio line a whole divided cycle");
    check::expect(wrong == 0, "ratio lines hold the edge and its cycle's word");

    // phase file: every reference edge and its error in seconds, late positive
    std::ifstream phases(folder / "phases.txt");
    lines = 0;
    wrong = 0;
    double error = 0.0;
    while (phases >> time >> error) {
        double expected = waves.run.divr[lines] - waves.run.ref[lines];
        wrong += std::fabs(time - waves.run.ref[lines]) > 1e-12 || std::fabs(error - expected) > 1e-12;
        ++lines;
    }
    check::expect(lines == int(waves.run.ref.size()), "one phase line a reference edge");
    check::expect(wrong == 0, "phase lines hold the edge and the late-positive error");

    // a step in the control voltage at 620 ns, three quarters of the window before it
    Waveforms stepped = waves;
    stepped.control = [](double time) { return time < 620e-9 ? 0.7 : 0.78; };
    write_waveforms(folder / "stepped.txt", stepped);
    ToolResult step = run_tool(tool, folder, with_ratio + "'" + (folder / "stepped.txt").string() + "'");
    check::near(figure(step.out, "settled_vctrl_v"), 0.72, 1e-4, "tool vctrl mean across a step");
    check::near(figure(step.out, "vctrl_span_mv"), 80.0, 1e-3, "tool vctrl span across a step");

    // the residual's slope against the raw one, both signs, and the raw slope alone without P
    for (double offset : {40.0, -40.0}) {
        const std::string name = offset > 0 ? "tool 40 ppm fast" : "tool 40 ppm slow";
        Waveforms shifted{locked(32, [](int) { return 0.25; }, offset), {}, 0.0};
        shifted.stop = shifted.run.ref.back() + 15e-9;
        shifted.output = output_edges(50e-9, shifted.stop, offset, 0.0, 15);
        write_waveforms(folder / "offset.txt", shifted);
        const std::string offset_file = "'" + (folder / "offset.txt").string() + "'";
        ToolResult result = run_tool(tool, folder, with_ratio + offset_file);
        const double expected_raw = window(shifted.run, 20).freq_error_ppm;
        check::near(figure(result.out, "freq_error_ppm"), offset, 0.05, name + ": residual slope");
        check::near(figure(result.out, "freq_error_raw_ppm"), expected_raw, 0.05, name + ": raw slope beside it");
        check::expect(std::fabs(expected_raw - offset) > 100.0, name + ": raw slope off by over 100 ppm");

        ToolResult unmodulated = run_tool(
            tool, folder, "--cycles 20 --ratio " + std::string(ratio_text) +
                              " --columns ref,divr,ivdd,ckint,ckout,x4,x3,x2,x1,x0,vctrl " + offset_file);
        check::near(figure(unmodulated.out, "freq_error_ppm"), expected_raw, 0.05, name + ": raw slope without P");
        check::expect(unmodulated.out.find("freq_error_raw_ppm") == std::string::npos,
                      name + ": no raw line without P");
    }

    // failures
    expect_failure(tool, folder, common + file, "no ratio");
    expect_failure(tool, folder, "--cycles 20 --ratio 16.384 --columns ref,divr,ivdd,ckint,ckout,p4,p3,p2,p1,vcp,vctrl " + file,
                   "four of five P bits");
    expect_failure(tool, folder, "--cycles 20 --ratio 16.384 --columns ref,divr,ivdd,ckint,ckout,p4,p3,p2,p1,p0 " + file,
                   "a vector left out of the names");
    expect_failure(tool, folder, "--cycles 20 --ratio 16.384 --columns ref,divr,ivdd,vctrl,ckout,p4,p3,p2,p1,p0,vctrl " + file,
                   "vctrl named twice");
    expect_failure(tool, folder, with_ratio + "'" + (folder / "missing.txt").string() + "'", "missing file");

    write_waveforms(folder / "garbled.txt", waves, " 1.0e-8 0.0 1.0e-8 0.O");
    expect_failure(tool, folder, with_ratio + "'" + (folder / "garbled.txt").string() + "'", "garbled line");
    write_waveforms(folder / "flat.txt", waves, "", true);
    expect_failure(tool, folder, with_ratio + "'" + (folder / "flat.txt").string() + "'", "output without edges");
    write_waveforms(folder / "half.txt", waves, "", false, 2);
    expect_failure(tool, folder, with_ratio + "'" + (folder / "half.txt").string() + "'", "P bit between levels");

    // 10 ns of rows missing while ref is high, so every rising edge is kept
    Waveforms sparse = waves;
    sparse.gap_start = 502e-9;
    sparse.gap_stop = 512e-9;
    write_waveforms(folder / "sparse.txt", sparse);
    const std::string sparse_arguments = with_ratio + "'" + (folder / "sparse.txt").string() + "'";
    expect_failure(tool, folder, sparse_arguments, "rows missing in the window");
    check::expect(run_tool(tool, folder, sparse_arguments).err.find("missing samples") != std::string::npos,
                  "rows missing in the window: named as missing samples");
}

// word order on P: p4 is the most significant bit
void test_words() {
    std::vector<double> time{0.0, 10e-9, 20e-9, 30e-9, 40e-9};
    std::vector<double> high(5, 1.8), low(5, 0.0);
    std::array<const std::vector<double> *, 5> sixteen{&high, &low, &low, &low, &low};
    std::vector<int> words = measure::cycle_words(time, sixteen, {5e-9, 25e-9, 35e-9}, 1.8);
    check::expect(words.size() == 2 && words[0] == 16 && words[1] == 16, "p4 alone reads 16");
    std::array<const std::vector<double> *, 5> nineteen{&high, &low, &low, &high, &high};
    check::expect(measure::cycle_words(time, nineteen, {5e-9, 25e-9}, 1.8).front() == 19, "p4 p1 p0 read 19");
    std::vector<double> middle(5, 0.9);
    std::array<const std::vector<double> *, 5> undecided{&high, &low, &middle, &low, &low};
    check::expect(throws([&] { measure::cycle_words(time, undecided, {5e-9, 25e-9}, 1.8); }, "between logic levels"),
                  "undecided bit fails");
}

void guarded(const std::string &name, const std::function<void()> &test) {
    try {
        test();
    } catch (const std::exception &error) {
        check::expect(false, name + ": " + error.what());
    }
}

}  // namespace

int main(int argc, char **argv) {
    const std::string tool = argc > 1 ? argv[1] : LOOPMEASURE;
    guarded("residual", test_residual);
    guarded("frequency", test_frequency);
    guarded("output", test_output);
    guarded("words", test_words);
    guarded("tool", [&] { test_tool(tool); });
    return check::summary("test_loopfigures");
}
