#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_model.hpp"
#include "mash.hpp"

using namespace haifrac;

namespace {

constexpr double reference_period = 20e-9;
constexpr std::uint32_t cycle = 1048573;  // M - a
constexpr double count_hz = 6.25e6;       // one count of the search: 8 CKQ periods in 64 reference cycles

// registers
constexpr unsigned ctrl = 0, nint_address = 1, frac_address = 2, band_address = 3, icp_address = 4,
                   bandtol_address = 5, status_address = 6;
constexpr unsigned bandtol_reset = 6;
constexpr std::uint32_t enable = 1, start = 2, manual = 4, modulator = 8;
constexpr std::uint32_t lock_bit = 1, lost_bit = 2, done_bit = 4, error_bit = 8, word_bit = 16;

// limits of the cases
constexpr double frequency_limit_ppm = 100.0;
constexpr double vctrl_low = 0.45, vctrl_high = 1.30;
constexpr double lock_after_start_limit = 25e-6;
constexpr double lock_after_release_limit = 20e-6;
constexpr double startup_limit = 4e-6;     // bias, regulator and ring bias settled after EN
constexpr double bringup_timeout = 50e-6;  // HAIFRAC_LOCK_TIMEOUT_US of the bring-up code

// a localparam of the logic, as the logic itself has it
unsigned rtl_constant(const std::string &path, const std::string &name) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    std::smatch found;
    std::string source = text.str();
    std::regex pattern("localparam\\s+logic\\s*\\[[^\\]]*\\]\\s*" + name + "\\s*=\\s*[0-9]+'d([0-9]+)\\s*;");
    if (!std::regex_search(source, found, pattern))
        throw std::runtime_error("no " + name + " in " + path);
    return unsigned(std::stoul(found[1].str()));
}

// reference cycles of the sequence, read from the logic
struct Timing {
    unsigned startup = 0, preset = 0, settle = 0;

    static Timing read(const std::string &rtl) {
        Timing timing;
        timing.startup = rtl_constant(rtl + "/haifrac_seq.sv", "STARTUP_CYCLES");
        timing.preset = rtl_constant(rtl + "/haifrac_seq.sv", "PRESET_CYCLES");
        timing.settle = rtl_constant(rtl + "/haifrac_band.sv", "SETTLE_CYCLES");
        return timing;
    }

    // from the start's own cycle: start-up, preset, search_go and the first trial's settling
    double first_count_s() const { return (startup + preset + 1 + settle) * reference_period; }
    double calibration_start_s() const { return (startup + preset) * reference_period; }
};

// the same start-up slower or faster by a factor
StartupTrace stretched(const StartupTrace &trace, double factor) {
    StartupTrace result = trace;
    for (double &time : result.time_s)
        time *= factor;
    return result;
}

// the same start-up later by a time, with its first sample held from EN
StartupTrace delayed(const StartupTrace &trace, double delay) {
    StartupTrace result = trace;
    for (double &time : result.time_s)
        time += delay;
    result.time_s.insert(result.time_s.begin(), 0.0);
    result.ring.insert(result.ring.begin(), trace.ring.front());
    result.pump.insert(result.pump.begin(), trace.pump.front());
    return result;
}

// the time from EN until the ring's first edge can come
double ring_dead_s(const StartupTrace &trace) {
    double dead = 0.0;
    for (std::size_t k = 0; k < trace.time_s.size() && trace.ring[k] == 0.0; ++k)
        dead = trace.time_s[k];
    return dead;
}

struct Word {
    unsigned nint;
    std::uint32_t frac;
    double ratio() const { return nint + double(frac) / cycle; }
};

Word word_for(double hz) {
    double ratio = hz / 50e6;
    Word word{unsigned(std::floor(ratio)), 0};
    long long frac = std::llround((ratio - word.nint) * cycle);
    if (frac >= cycle) {
        frac -= cycle;
        ++word.nint;
    }
    word.frac = std::uint32_t(frac);
    return word;
}

struct Status {
    explicit Status(std::uint32_t value)
        : lock(value & lock_bit), lost(value & lost_bit), done(value & done_bit), error(value & error_bit),
          word(value & word_bit), band((value >> 8) & 15) {}
    bool lock, lost, done, error, word;
    unsigned band;
};

Status status(Loop &loop) { return Status(loop.read_register(status_address)); }

// one case: its checks, its figures, and the misses that it lists
class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    void expect(bool condition, const std::string &what) {
        ++checks_;
        if (!condition)
            misses_.push_back(what);
    }

    void figure(const std::string &text) { figures_.push_back(text); }

    int report() const {
        std::printf("%s %s (%d checks)\n", misses_.empty() ? "pass" : "MISS", name_.c_str(), checks_);
        for (const auto &text : figures_)
            std::printf("    %s\n", text.c_str());
        for (const auto &text : misses_)
            std::printf("    missed: %s\n", text.c_str());
        return int(misses_.size());
    }

private:
    std::string name_;
    int checks_ = 0;
    std::vector<std::string> misses_;
    std::vector<std::string> figures_;
};

std::string format(const char *pattern, double value) {
    char text[160];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// flag history, one status read a reference cycle
struct Watch {
    double from = 0.0;
    double done_at = -1.0, lock_at = -1.0, error_at = -1.0, lost_at = -1.0;
    double vctrl_at_lock = 0.0;
    bool lock_before_done = false;
    bool lock_fell = false;
    bool ever_lost = false, ever_error = false;
    unsigned band_at_done = 0;

    double since(double at) const { return at < 0.0 ? -1.0 : at - from; }
};

// runs until stop() is true or the time is up, reading STATUS after every reference cycle
void watch(Loop &loop, Watch &seen, double seconds, const std::function<bool(const Status &)> &stop = {}) {
    const double end = loop.now() + seconds;
    bool was_locked = false;
    while (loop.now() < end) {
        loop.run_for(reference_period);
        Status flags = status(loop);
        double now = loop.now();
        if (flags.done && seen.done_at < 0.0) {
            seen.done_at = now;
            seen.band_at_done = flags.band;
        }
        if (flags.lock && seen.lock_at < 0.0) {
            seen.lock_at = now;
            seen.vctrl_at_lock = loop.vctrl();
            if (seen.done_at < 0.0)
                seen.lock_before_done = true;
        }
        if (was_locked && !flags.lock)
            seen.lock_fell = true;
        was_locked = flags.lock;
        if (flags.error && seen.error_at < 0.0)
            seen.error_at = now;
        if (flags.lost && seen.lost_at < 0.0)
            seen.lost_at = now;
        seen.ever_lost |= flags.lost;
        seen.ever_error |= flags.error;
        if (stop && stop(flags))
            return;
    }
}

class Bench {
public:
    Bench(const Parameters &parameters, std::string table, const Timing &timing, const StartupTrace &chip)
        : parameters_(parameters), table_(std::move(table)), timing_(timing), chip_(chip) {}

    void run();
    void run_locks();
    int failures() const { return failures_; }
    int cases() const { return cases_; }

private:
    void finish(const Case &one) {
        failures_ += one.report();
        ++cases_;
    }

    void begin(Loop &loop, Word word, std::uint32_t control) {
        loop.write_register(nint_address, word.nint);
        loop.write_register(frac_address, word.frac);
        loop.write_register(ctrl, control);
        loop.write_register(ctrl, control | start);
    }

    double frequency_ppm(Loop &loop, Word word, double window);
    void judge_lock(Case &one, Loop &loop, Word word, const Watch &seen, double release);
    void normal_lock(const std::string &name, double target_hz);
    void registers_after_reset();
    void end_band(unsigned band, double counts_beyond, unsigned tolerance = bandtol_reset);
    void release_phases();
    void integer_word();
    void railed_after_lock();
    void railed_before_lock();
    void refused_word();
    void retune();
    void restart_during_search();
    void manual_band();
    void inside_end_band(unsigned band, double counts_inside, unsigned tolerance, double end_scale = 1.0);
    void sequence(Word word, double seconds);
    void slow_startup(double target_hz);
    void late_startup(double target_hz);

    unsigned nearer_band(double hz) const;
    unsigned settled_band(Word word);

    Parameters parameters_;
    std::string table_;
    Timing timing_;
    StartupTrace chip_;
    int failures_ = 0;
    int cases_ = 0;
};

// mean output frequency over the window from the oscillator's cycle count, against N.f x 50 MHz
double Bench::frequency_ppm(Loop &loop, Word word, double window) {
    double cycles = loop.output_cycles(), time = loop.now();
    loop.run_for(window);
    double frequency = (loop.output_cycles() - cycles) / (loop.now() - time);
    double expected = word.ratio() * parameters_.fref_hz;
    return (frequency / expected - 1.0) * 1e6;
}

unsigned Bench::nearer_band(double hz) const {
    unsigned best = 0;
    for (unsigned band = 1; band < 16; ++band)
        if (std::fabs(std::log(parameters_.bands.frequency(band, parameters_.vmid_v) / hz)) <
            std::fabs(std::log(parameters_.bands.frequency(best, parameters_.vmid_v) / hz)))
            best = band;
    return best;
}

// lock and its time, VCTRL, then the output frequency over 20 us and the flags
void Bench::judge_lock(Case &one, Loop &loop, Word word, const Watch &seen, double release) {
    one.expect(seen.done_at >= 0.0, "calibration done");
    one.expect(seen.lock_at >= 0.0, "lock");
    one.expect(!seen.lock_before_done, "no lock before calibration done");
    one.expect(!seen.ever_error, "no calibration error");
    one.expect(!seen.ever_lost, "no lost lock");
    if (seen.lock_at < 0.0)
        return;

    double after_start = seen.since(seen.lock_at);
    double after_release = seen.lock_at - release;
    one.figure(format("lock %.2f us after start", after_start * 1e6) +
               format(", %.2f us after release", after_release * 1e6));
    one.expect(after_start <= lock_after_start_limit, "lock within 25 us of start");
    one.expect(after_release <= lock_after_release_limit, "lock within 20 us of release");

    one.figure(format("VCTRL at lock %.3f V", seen.vctrl_at_lock));
    one.expect(seen.vctrl_at_lock >= vctrl_low && seen.vctrl_at_lock <= vctrl_high, "VCTRL at lock in 0.45 to 1.30 V");

    loop.run_for(2e-6);
    double ppm = frequency_ppm(loop, word, 20e-6);
    one.figure(format("output %.1f ppm from N.f x 50 MHz", ppm) + format(", VCTRL %.3f V", loop.vctrl()));
    one.expect(std::fabs(ppm) <= frequency_limit_ppm, "output within 100 ppm");
    one.expect(loop.vctrl() >= vctrl_low && loop.vctrl() <= vctrl_high, "VCTRL in 0.45 to 1.30 V");

    Status flags = status(loop);
    one.expect(flags.lock && !flags.lost && flags.done && !flags.error && !flags.word, "flags lock and done only");
}

void Bench::normal_lock(const std::string &name, double target_hz) {
    Case one(name + ", " + table_);
    Word word = word_for(target_hz);
    one.figure("word N " + std::to_string(word.nint) + ", X " + std::to_string(word.frac));

    Loop loop(parameters_);
    begin(loop, word, enable | modulator);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });

    Status flags = status(loop);
    unsigned nearer = nearer_band(target_hz);
    double release = seen.done_at + reference_period;
    one.figure("band " + std::to_string(flags.band) + " (nearest at VMID " + std::to_string(nearer) + ")");
    unsigned low = nearer == 0 ? 0 : nearer - 1, high = std::min(15u, nearer + 1);
    one.expect(flags.band >= low && flags.band <= high, "band next to the nearest at VMID");
    judge_lock(one, loop, word, seen, release);
    finish(one);
}

void Bench::registers_after_reset() {
    Case one("register values after reset");
    Loop loop(parameters_);
    one.expect(loop.read_register(ctrl) == 0, "CTRL 0");
    one.expect(loop.read_register(nint_address) == 16, "NINT 16");
    one.expect(loop.read_register(frac_address) == 0, "FRAC 0");
    one.expect(loop.read_register(band_address) == 8, "BAND 8");
    one.expect(loop.read_register(icp_address) == haifrac::icp_reset_code && loop.icp_code() == haifrac::icp_reset_code,
               "ICP at its reset code, to the pump");
    one.expect(loop.read_register(bandtol_address) == bandtol_reset, "BANDTOL " + std::to_string(bandtol_reset));
    one.expect((loop.read_register(status_address) & 0xff) == 0, "STATUS flags 0");
    one.expect(loop.read_register(7) == 0, "address 7 reads 0");
    loop.write_register(ctrl, start | modulator | manual);
    one.expect(loop.read_register(ctrl) == (modulator | manual), "CTRL start reads 0");
    loop.write_register(icp_address, 0xfff);
    one.expect(loop.read_register(icp_address) == 7 && loop.icp_code() == 7, "ICP 3 bits, to the pump");
    finish(one);
}

// a target beyond band 0 or 15 by a number of search counts, from that band at VMID
void Bench::end_band(unsigned band, double counts_beyond, unsigned tolerance) {
    double at_vmid = parameters_.bands.frequency(band, parameters_.vmid_v);
    double target = at_vmid + (band == 0 ? 1.0 : -1.0) * counts_beyond * count_hz;
    bool inside = counts_beyond < tolerance;
    Case one(format("target %.1f MHz", target * 1e-6) + format(", %.1f counts", counts_beyond) +
             " beyond band " + std::to_string(band) + ", BANDTOL " + std::to_string(tolerance) +
             (inside ? " (inside)" : " (outside)"));
    one.figure("band " + std::to_string(band) + format(" at VMID %.1f MHz", at_vmid * 1e-6) +
               format(", target %+.2f %%", (target / at_vmid - 1.0) * 100.0));

    Word word = word_for(target);
    Loop loop(parameters_);
    if (tolerance != bandtol_reset)
        loop.write_register(bandtol_address, tolerance);
    one.expect(loop.read_register(bandtol_address) == tolerance, "BANDTOL " + std::to_string(tolerance));
    begin(loop, word, enable | modulator);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [inside](const Status &flags) { return inside && (flags.lock || flags.error); });
    Status flags = status(loop);
    one.expect(flags.band == band, "search ends at band " + std::to_string(band));

    if (inside) {
        judge_lock(one, loop, word, seen, seen.done_at + reference_period);
    } else {
        one.expect(seen.done_at >= 0.0 && flags.done, "calibration done");
        one.expect(flags.error, "calibration error");
        one.expect(seen.lock_at < 0.0, "never lock");
        one.expect(loop.phase_samples().empty(), "loop never released (phase detector off)");
        one.expect(std::fabs(loop.vctrl() - parameters_.vmid_v) < 1e-3, "VCTRL held at VMID");
        if (seen.error_at >= 0.0)
            one.figure(format("calibration error %.2f us after start", seen.since(seen.error_at) * 1e6));
    }
    finish(one);
}

// the modulator enable written at several divider phases after the search
void Bench::release_phases() {
    const double target = 819.2e6;
    Word word = word_for(target);
    unsigned nearer = nearer_band(target);
    double divided = parameters_.bands.frequency(nearer, parameters_.vmid_v) / 16.0;
    double slip = std::fabs(divided * reference_period - 1.0);  // divider cycles a reference cycle

    for (int step = 0; step < 8; ++step) {
        int wait = int(std::lround(step / (8.0 * slip)));
        Case one("release at divider phase " + std::to_string(step) + "/8 (" + std::to_string(wait) +
                 " cycles after calibration done)");
        Loop loop(parameters_);
        begin(loop, word, enable);
        Watch seen;
        seen.from = loop.now();
        watch(loop, seen, 20e-6, [](const Status &flags) { return flags.done; });
        one.expect(seen.done_at >= 0.0, "calibration done while the modulator is off");
        loop.run_for(wait * reference_period);
        one.expect(loop.phase_samples().empty(), "held in preset until the modulator enable");
        loop.write_register(ctrl, enable | modulator);
        double release = loop.now();
        watch(loop, seen, 25e-6, [](const Status &flags) { return flags.lock || flags.error; });
        if (!loop.phase_samples().empty())
            one.figure(format("first phase error after release %.2f ns", loop.phase_samples().front().error_s * 1e9));
        judge_lock(one, loop, word, seen, release);
        finish(one);
    }
}

// a zero FRAC releases the loop as soon as the search ends
void Bench::integer_word() {
    Case one("integer word 800.0 MHz, modulator enable never set");
    Word word = word_for(800e6);
    Loop loop(parameters_);
    begin(loop, word, enable);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    judge_lock(one, loop, word, seen, seen.done_at + reference_period);
    finish(one);
}

// after lock the pump stops and the oscillator runs 2 % fast, as a loop railed at its limit would
void Bench::railed_after_lock() {
    Case one("oscillator 2 % fast after lock with VCTRL held");
    Word word = word_for(819.2e6);
    Loop loop(parameters_);
    begin(loop, word, enable | modulator);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    one.expect(seen.lock_at >= 0.0, "lock first");
    loop.run_for(5e-6);

    loop.set_pump_scale(0.0);
    loop.set_frequency_error(0.02);
    Watch after;
    after.from = loop.now();
    watch(loop, after, 20e-6, [](const Status &flags) { return flags.lost; });
    one.expect(after.lost_at >= 0.0, "lost lock within 20 us");
    if (after.lost_at >= 0.0)
        one.figure(format("lost lock %.2f us after the error", after.since(after.lost_at) * 1e6));
    one.expect(!status(loop).lock, "lock low once lost");

    loop.set_frequency_error(0.0);
    loop.set_pump_scale(1.0);
    loop.run_for(10e-6);
    Status flags = status(loop);
    one.expect(flags.lost, "lost lock sticky after the oscillator recovers");
    one.expect(!flags.error, "no calibration error after lock");
    loop.write_register(status_address, lost_bit);
    one.expect(!status(loop).lost, "lost lock cleared by writing 1");
    finish(one);
}

// the same oscillator error from release on: no lock, and the calibration error within 20 us
void Bench::railed_before_lock() {
    Case one("oscillator 2 % fast from release with VCTRL held");
    Word word = word_for(819.2e6);
    Loop loop(parameters_);
    begin(loop, word, enable | modulator);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 20e-6, [](const Status &flags) { return flags.done; });
    double release = loop.now();
    loop.set_pump_scale(0.0);
    loop.set_frequency_error(0.02);
    watch(loop, seen, 30e-6);
    one.expect(seen.done_at >= 0.0, "calibration done");
    one.expect(seen.lock_at < 0.0, "never lock");
    one.expect(seen.error_at >= 0.0 && seen.error_at - release <= 20e-6, "calibration error within 20 us of release");
    if (seen.error_at >= 0.0)
        one.figure(format("calibration error %.2f us after release", (seen.error_at - release) * 1e6));
    finish(one);
}

void Bench::refused_word() {
    Case one("FRAC write of M - a and above");
    Loop loop(parameters_);
    loop.write_register(frac_address, 402652);
    one.expect(loop.read_register(frac_address) == 402652 && !status(loop).word, "FRAC 402652 taken");
    loop.write_register(frac_address, cycle);
    one.expect(loop.read_register(frac_address) == 402652, "FRAC = M - a refused, old value kept");
    one.expect(status(loop).word, "word error on M - a");
    loop.write_register(status_address, word_bit);
    one.expect(!status(loop).word, "word error cleared by writing 1");
    loop.write_register(frac_address, 0xfffff);
    one.expect(loop.read_register(frac_address) == 402652 && status(loop).word, "FRAC = 2^20 - 1 refused");
    loop.write_register(frac_address, cycle - 1);
    one.expect(loop.read_register(frac_address) == cycle - 1, "FRAC = M - a - 1 taken");
    one.expect(status(loop).word, "word error sticky");
    loop.write_register(ctrl, enable | modulator | start);
    one.expect(status(loop).word, "word error kept over a start");
    finish(one);
}

// locked at 819.2 MHz, a start for 900 MHz without clearing the enable
void Bench::retune() {
    Case one("retune from 819.2 to 900.0 MHz while locked");
    Loop loop(parameters_);
    begin(loop, word_for(819.2e6), enable | modulator);
    Watch first;
    first.from = loop.now();
    watch(loop, first, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    one.expect(first.lock_at >= 0.0, "lock at 819.2 MHz");
    loop.run_for(5e-6);

    Word word = word_for(900e6);
    loop.write_register(nint_address, word.nint);
    loop.write_register(frac_address, word.frac);
    loop.write_register(ctrl, enable | modulator | start);
    Status right_after = status(loop);
    one.expect(!right_after.lock && !right_after.done, "lock and done low on the start's own cycle");

    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    one.expect(!seen.lock_fell, "lock does not rise and fall during the retune");
    judge_lock(one, loop, word, seen, seen.done_at + reference_period);
    finish(one);
}

// a second start after the first trial of the search, with a word on the other side of band 8
void Bench::restart_during_search() {
    Case one("start for 640.0 MHz during the search for 960.0 MHz");
    Loop loop(parameters_);
    begin(loop, word_for(960e6), enable | modulator);
    loop.run_for(5e-6);
    Word word = word_for(640e6);
    loop.write_register(nint_address, word.nint);
    loop.write_register(frac_address, word.frac);
    loop.write_register(ctrl, enable | modulator | start);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    Status flags = status(loop);
    one.figure("band " + std::to_string(flags.band) + " (nearest at VMID " + std::to_string(nearer_band(640e6)) + ")");
    judge_lock(one, loop, word, seen, seen.done_at + reference_period);
    finish(one);
}

// the band register in place of the search
void Bench::manual_band() {
    const double target = 819.2e6;
    unsigned band = nearer_band(target);
    Case one("manual band " + std::to_string(band) + " at 819.2 MHz");
    Word word = word_for(target);
    Loop loop(parameters_);
    loop.write_register(band_address, band);
    begin(loop, word, enable | modulator | manual);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    one.expect(seen.done_at >= 0.0 && seen.since(seen.done_at) < timing_.calibration_start_s() + 0.2e-6,
               "calibration done after the preset, with no search");
    one.expect(status(loop).band == band && loop.read_register(band_address) == band, "band from the register");
    judge_lock(one, loop, word, seen, seen.done_at + reference_period);
    finish(one);
}

// a target between an end band and its neighbour, further than BANDTOL from both
// It lies inside the oscillator's range, so the loop is released. It must lock, or where the
// found band cannot reach the target within the control window, end in the lock detector's error.
// An end_scale other than 1 moves the end band's whole curve, to open a step wider than the pull.
void Bench::inside_end_band(unsigned band, double counts_inside, unsigned tolerance, double end_scale) {
    Parameters parameters = parameters_;
    for (auto &hz : parameters.bands.freq_hz[band])
        hz *= end_scale;
    unsigned neighbour = band == 0 ? 1 : 14;
    double end_hz = parameters.bands.frequency(band, parameters.vmid_v);
    double neighbour_hz = parameters.bands.frequency(neighbour, parameters.vmid_v);
    double target = end_hz + (band == 0 ? -1.0 : 1.0) * counts_inside * count_hz;
    std::string moved;
    if (end_scale != 1.0)
        moved = ", band " + std::to_string(band) + format(" moved %+.0f %%", (end_scale - 1.0) * 100.0);
    Case one(format("target %.1f MHz", target * 1e-6) + format(", %.1f counts inside band ", counts_inside) +
             std::to_string(band) + ", BANDTOL " + std::to_string(tolerance) + moved);
    one.figure("band " + std::to_string(band) + format(" at VMID %.1f MHz", end_hz * 1e-6) +
               format(" (%.2f counts away)", std::fabs(target - end_hz) / count_hz) + ", band " +
               std::to_string(neighbour) + format(" %.1f MHz", neighbour_hz * 1e-6) +
               format(" (%.2f counts away)", std::fabs(target - neighbour_hz) / count_hz));

    Word word = word_for(target);
    Loop loop(parameters);
    loop.write_register(bandtol_address, tolerance);
    one.expect(loop.read_register(bandtol_address) == tolerance, "BANDTOL " + std::to_string(tolerance));
    begin(loop, word, enable | modulator);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 20e-6, [](const Status &flags) { return flags.done; });
    double release = seen.done_at + reference_period;

    // the error flag follows done by a cycle
    loop.run_for(2 * reference_period);
    Status at_done = status(loop);
    one.expect(at_done.done && !at_done.error, "calibration done without calibration error");
    one.expect(at_done.band == band, "search ends at band " + std::to_string(band));

    unsigned found = at_done.band;
    bool reachable = target >= parameters.bands.frequency(found, vctrl_low) &&
                     target <= parameters.bands.frequency(found, vctrl_high);
    one.figure("found band " + std::to_string(found) + (reachable ? ", target within" : ", target beyond") +
               " its range at 0.45 to 1.30 V");
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    one.expect(!loop.phase_samples().empty(), "loop released (phase detector on)");
    if (reachable) {
        judge_lock(one, loop, word, seen, release);
    } else {
        one.expect(seen.lock_at < 0.0, "never lock");
        // A difference of 2 is judged only after the second clearing, and 19 us keeps clear of the
        // 20 us time-out.
        double after_release = seen.error_at - release;
        one.expect(seen.error_at >= 0.0 && after_release > 2e-6 && after_release < 19e-6,
                   "calibration error from a difference of 2, 2 to 19 us after release");
        if (seen.error_at >= 0.0)
            one.figure(format("calibration error %.2f us after release", (seen.error_at - release) * 1e6));
    }
    finish(one);
}

// divided ratios from the oscillator's cycle count at every divided edge, against the C++ modulator
void Bench::sequence(Word word, double seconds) {
    Case one("modulator sequence, N " + std::to_string(word.nint) + ", X " + std::to_string(word.frac) +
             format(", %.0f us locked", seconds * 1e6));
    Loop loop(parameters_);
    begin(loop, word, enable | modulator);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    one.expect(seen.lock_at >= 0.0, "lock");

    // oscillator cycles at each reference edge; a divided edge lies error_s away from its reference edge
    std::vector<std::pair<double, double>> edges;
    loop.on_reference_edge([&](double time) { edges.emplace_back(time, loop.output_cycles()); });
    loop.clear_phase_samples();
    double cycles = loop.output_cycles(), time = loop.now();
    watch(loop, seen, seconds);
    loop.on_reference_edge({});
    double frequency = (loop.output_cycles() - cycles) / (loop.now() - time);
    one.expect(!seen.ever_lost && !seen.ever_error, "no lost lock or calibration error");

    std::vector<double> divided;
    std::size_t next = 0;
    for (const auto &sample : loop.phase_samples()) {
        while (next < edges.size() && edges[next].first < sample.reference_s)
            ++next;
        if (next < edges.size() && edges[next].first == sample.reference_s)
            divided.push_back(edges[next].second + sample.error_s * frequency);
    }
    std::vector<int> ratios;
    double worst_residue = 0.0;
    for (std::size_t k = 1; k < divided.size(); ++k) {
        double span = divided[k] - divided[k - 1];
        ratios.push_back(int(std::lround(span)));
        worst_residue = std::max(worst_residue, std::fabs(span - std::lround(span)));
    }
    one.expect(ratios.size() > 1000, "over 1000 divided cycles recovered");
    one.expect(worst_residue < 0.1, "every divided cycle a whole number of oscillator cycles");

    // the recorded stretch must appear in the reference sequence from the modulator's start
    Mash reference(20, 3);
    std::vector<int> expected;
    const std::size_t earliest = 4000;
    for (std::size_t k = 0; k < earliest + ratios.size(); ++k)
        expected.push_back(divide_ratio(int(word.nint), reference.step(word.frac)));
    std::size_t best_matches = 0, best_offset = 0;
    for (std::size_t offset = 0; offset < earliest; ++offset) {
        std::size_t matches = 0;
        for (std::size_t k = 0; k < ratios.size(); ++k)
            matches += ratios[k] == expected[offset + k];
        if (matches > best_matches) {
            best_matches = matches;
            best_offset = offset;
        }
        if (matches == ratios.size())
            break;
    }
    one.figure(std::to_string(ratios.size()) + " divided cycles, " + std::to_string(best_matches) +
               " equal to the reference from its cycle " + std::to_string(best_offset) +
               format(", worst residue %.3f cycles", worst_residue));
    one.expect(!ratios.empty() && best_matches == ratios.size(), "bit-exact against the C++ modulator");
    finish(one);
}

// band that the search ends at from a settled start
unsigned Bench::settled_band(Word word) {
    Loop loop(parameters_);
    begin(loop, word, enable | modulator);
    Watch seen;
    watch(loop, seen, 20e-6, [](const Status &flags) { return flags.done; });
    return seen.band_at_done;
}

// the chip's start-up slowed to settle at the 4 us limit after EN, so that the ring gives no
// edges for its first microseconds and runs slow while it comes up
void Bench::slow_startup(double target_hz) {
    StartupTrace trace = stretched(chip_, startup_limit / chip_.settled_s());
    Word word = word_for(target_hz);
    Case one(format("start-up settled %.1f us after EN", trace.settled_s() * 1e6) +
             format(", ring dead for %.2f us", ring_dead_s(trace) * 1e6) + format(", %.1f MHz", target_hz * 1e-6));
    one.figure(format("first count opens %.2f us after start", timing_.first_count_s() * 1e6));
    unsigned expected = settled_band(word);

    Loop loop(parameters_);
    loop.set_startup(trace);
    begin(loop, word, enable | modulator);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, 40e-6, [](const Status &flags) { return flags.lock || flags.error; });
    Status flags = status(loop);
    one.figure("band " + std::to_string(flags.band) + " (settled start " + std::to_string(expected) + ")");
    one.expect(flags.band == expected, "band as from a settled start");
    judge_lock(one, loop, word, seen, seen.done_at + reference_period);
    finish(one);
}

// The ring gives no edges until 0.5 us after the first count opens, so the search cannot be
// right. It is judged as the bring-up code sees it, polling STATUS up to its time-out: a
// calibration error, or a lock whose output is the word's frequency for 20 us after.
void Bench::late_startup(double target_hz) {
    double en_to_first_count = timing_.first_count_s() + reference_period;
    StartupTrace trace = delayed(chip_, en_to_first_count + 0.5e-6 - ring_dead_s(chip_));
    Word word = word_for(target_hz);
    Case one(format("ring dead for %.2f us after EN", ring_dead_s(trace) * 1e6) +
             format(", past the first count, %.1f MHz", target_hz * 1e-6));
    one.figure(format("first count opens %.2f us after EN", en_to_first_count * 1e6) +
               format(", start-up settled %.2f us after EN", trace.settled_s() * 1e6));
    unsigned expected = settled_band(word);

    Loop loop(parameters_);
    loop.set_startup(trace);
    begin(loop, word, enable | modulator);
    Watch seen;
    seen.from = loop.now();
    watch(loop, seen, bringup_timeout, [](const Status &flags) { return flags.lock || flags.error; });
    Status flags = status(loop);
    std::string band = "band " + std::to_string(flags.band) + " (settled start " + std::to_string(expected) + ")";

    if (flags.lock) {
        double ppm = frequency_ppm(loop, word, 20e-6);
        Status after = status(loop);
        one.figure(format("lock %.2f us after start", seen.since(seen.lock_at) * 1e6) + " in " + band +
                   format(", output %.1f ppm", ppm) + format(", VCTRL %.3f V", loop.vctrl()));
        one.expect(std::fabs(ppm) <= frequency_limit_ppm, "a lock that the bring-up code reports is within 100 ppm");
        one.expect(after.lock && !after.lost && !after.error, "still locked 20 us after, no lost lock");
        one.expect(loop.vctrl() >= vctrl_low && loop.vctrl() <= vctrl_high, "VCTRL in 0.45 to 1.30 V");
    } else if (flags.error) {
        one.figure(format("calibration error %.2f us after start", seen.since(seen.error_at) * 1e6) + " in " + band +
                   (flags.band == expected ? "" : ", a wrong band"));
        one.expect(seen.lock_at < 0.0, "no lock before the calibration error");
    } else {
        one.figure("neither lock nor calibration error in " + band);
        one.expect(false, "lock or calibration error within the bring-up code's 50 us");
    }
    finish(one);
}

// calibration and lock across the range, and between two bands
void Bench::run_locks() {
    normal_lock("lock at 819.2 MHz", 819.2e6);
    normal_lock("lock at 640.0 MHz", 640.0e6);
    normal_lock("lock at 960.0 MHz", 960.0e6);
    normal_lock("lock at 649.99995 MHz (N 12, X of M - a - 1)", 649.99995e6);
    unsigned band = nearer_band(819.2e6);
    double midway = std::sqrt(parameters_.bands.frequency(band, parameters_.vmid_v) *
                              parameters_.bands.frequency(band + 1, parameters_.vmid_v));
    normal_lock(format("lock at %.3f MHz", midway * 1e-6) + ", midway between bands " + std::to_string(band) +
                    " and " + std::to_string(band + 1),
                midway);
}

void Bench::run() {
    registers_after_reset();
    refused_word();

    run_locks();
    integer_word();

    end_band(15, 2.0);
    end_band(15, 4.5);
    end_band(15, 7.5);
    end_band(0, 2.0);
    end_band(0, 7.5);
    end_band(15, 4.5, 3);
    // The step from band 14 to 15 is under 4 counts, so BANDTOL 0 keeps a target 1 count inside
    // band 15 further than BANDTOL from both counts, each read to within one count.
    inside_end_band(0, 2.5, 1);
    inside_end_band(15, 1.0, 0);

    // end steps wider than the pull
    inside_end_band(0, 19.0, 3, 1.2);
    inside_end_band(15, 8.0, 3, 0.85);
    manual_band();

    release_phases();
    railed_after_lock();
    railed_before_lock();
    retune();
    restart_during_search();

    for (double target : {640e6, 819.2e6, 960e6})
        slow_startup(target);
    for (double target : {640e6, 819.2e6, 960e6})
        late_startup(target);

    sequence(word_for(819.2e6), 60e-6);
    sequence(Word{16, 1}, 200e-6);
    sequence(Word{16, 524287}, 200e-6);
}

}  // namespace

// every case on the first table, and the locks alone on the others
int main(int argc, char **argv) {
    const std::string usage = "usage: logic_bench --rtl FOLDER --startup TRACE PARAMETER_FILE [PARAMETER_FILE ...]";
    try {
        std::string rtl, startup;
        std::vector<std::string> tables;
        for (int i = 1; i < argc; ++i) {
            std::string argument = argv[i];
            if ((argument == "--rtl" || argument == "--startup") && i + 1 < argc)
                (argument == "--rtl" ? rtl : startup) = argv[++i];
            else if (argument.rfind("--", 0) == 0)
                throw std::runtime_error(usage);
            else
                tables.push_back(argument);
        }
        if (rtl.empty() || startup.empty() || tables.empty())
            throw std::runtime_error(usage);
        Timing timing = Timing::read(rtl);
        StartupTrace chip = StartupTrace::read(startup);
        std::printf("startup_cycles = %u\n", timing.startup);

        int failures = 0, cases = 0;
        for (std::size_t i = 0; i < tables.size(); ++i) {
            const std::string &path = tables[i];
            Bench bench(Parameters::read(path), path.substr(path.rfind('/') + 1), timing, chip);
            if (i == 0)
                bench.run();
            else
                bench.run_locks();
            failures += bench.failures();
            cases += bench.cases();
        }
        std::printf("failures = %d\n", failures);
        std::printf("cases = %d\n", cases);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
    return 0;
}
