#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "../model/loop_model.hpp"
#include "../model/synthesizer.hpp"
#include "check.hpp"

using namespace haifrac;

namespace {

const std::string cases = "tests/cases/";

struct Recorder : Listener {
    void reference(bool, double) override {}
    void divided(bool level, double time) override {
        if (level)
            edges.push_back(time);
    }
    int next_ratio() override { return 16; }
    void quarter(bool, double) override {}

    std::vector<double> edges;
};

bool refused(const std::string &path) {
    try {
        StartupTrace::read(path);
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

}  // namespace

int main() {
    Parameters design = Parameters::read(cases + "model_design.params");
    const double total = design.c1_f + design.c2_f + design.c3_f;
    StartupTrace step = StartupTrace::read(cases + "startup_step.txt");
    StartupTrace chip = StartupTrace::read(cases + "startup_chip.txt");

    // samples, straight lines between them, the first held before and 1 after the last
    {
        check::expect(chip.time_s.size() == 12, "twelve samples in the chip's trace");
        check::near(chip.time_s[1], 0.3e-6, 1e-15, "time read in microseconds");
        check::near(chip.settled_s(), 3.6e-6, 1e-15, "settled at the last sample");
        check::near(chip.ring_at(1.6e-6), 0.55, 1e-12, "ring share at a sample");
        check::near(chip.ring_at(1.425e-6), 0.375, 1e-12, "ring share halfway between samples");
        check::near(chip.pump_at(0.45e-6), 0.25, 1e-12, "pump share halfway between samples");
        check::near(chip.ring_at(1.0e-6), 0.0, 0.0, "ring dead at 1 us");
        check::near(step.ring_at(0.2e-6), 0.0, 0.0, "first ring share held before the first sample");
        check::near(step.pump_at(0.2e-6), 0.5, 0.0, "first pump share held before the first sample");
        check::near(step.ring_at(0.75e-6), 0.25, 1e-12, "ring share a quarter of the way");
        check::near(step.pump_at(1.25e-6), 0.875, 1e-12, "pump share three quarters of the way");
        check::near(chip.ring_at(10e-6), 1.0, 0.0, "ring settled after the last sample");
        check::near(chip.pump_at(10e-6), 1.0, 0.0, "pump settled after the last sample");
    }

    // pieces: one before the first sample, then 1000 of 1 ns up to 1.5 us, then none
    {
        int pieces = 0;
        double at = 0.0, widest = 0.0;
        bool forward = true;
        while (pieces < 5000) {
            double end = step.next_piece(at);
            if (std::isinf(end))
                break;
            forward = forward && end > at;
            if (pieces > 0)
                widest = std::max(widest, end - at);
            at = end;
            ++pieces;
        }
        check::expect(forward, "every piece ends after it starts");
        check::expect(pieces == 1001, "1001 pieces, got " + std::to_string(pieces));
        check::near(at, 1.5e-6, 1e-15, "the last piece ends at the last sample");
        check::near(widest, 1e-9, 1e-15, "pieces of 1 ns on the ramp");
        check::near(step.next_piece(0.0), 0.5e-6, 1e-15, "before the first sample, one piece");
        check::expect(std::isinf(StartupTrace::settled().next_piece(0.0)), "a settled start has no piece");
    }

    // the oscillator: no edges while dead, then cycles as the integral of the ring's share
    {
        const unsigned band = 7;
        const double f = design.bands.frequency(band, design.vmid_v);
        Recorder recorder;
        Synthesizer oscillator(design);
        oscillator.set_startup(step);
        oscillator.set_band(band);
        oscillator.set_preset(true);
        oscillator.set_running(true);
        oscillator.run_until(0.5e-6, recorder);
        check::expect(recorder.edges.empty() && oscillator.output_cycles() == 0.0, "no cycles while the ring is dead");
        oscillator.run_until(1.5e-6, recorder);
        check::near(oscillator.output_cycles(), 0.5 * f * 1e-6, 1e-3, "half the cycles over the ramp");
        oscillator.run_until(2.5e-6, recorder);
        check::near(oscillator.output_cycles(), 1.5 * f * 1e-6, 1e-3, "full rate after the last sample");
        check::near(recorder.edges.front(), 0.5e-6 + std::sqrt(32.0 / f * 1e-6), 2e-12,
                    "first divided edge after 16 cycles of the ramp");

        // EN low stops the ring, and its next rise starts the trace again
        oscillator.set_running(false);
        oscillator.run_until(3e-6, recorder);
        double cycles = oscillator.output_cycles();
        oscillator.set_running(true);
        check::near(oscillator.enable_rise(), 3e-6, 1e-15, "EN rise at 3 us");
        oscillator.run_until(3.5e-6, recorder);
        check::near(oscillator.output_cycles(), cycles, 0.0, "dead again for 0.5 us after EN rises again");
        oscillator.run_until(4.5e-6, recorder);
        check::near(oscillator.output_cycles() - cycles, 0.5 * f * 1e-6, 1e-3, "the ramp again");
    }

    // the pump at half its current while the trace holds it there
    {
        Recorder recorder;
        Synthesizer pump(design);
        pump.set_startup(step);
        pump.set_pfd_enable(true);
        pump.set_running(true);
        pump.run_until(0.2e-6, recorder);
        double before = pump.vctrl();
        pump.run_until(0.45e-6, recorder);
        check::expect(recorder.edges.empty(), "no divided edge while the ring is dead");
        check::near(pump.vctrl() - before, 0.5 * design.icp_up_a * 0.25e-6 / total, 1e-3,
                    "reference alone pumps up at half of icp_up");
    }

    // EN follows the register's enable, which rises on the enable write, not on the start
    {
        Loop loop(design);
        loop.set_startup(chip);
        loop.write_register(1, 16);
        loop.write_register(2, 402652);
        loop.write_register(0, 2);
        check::expect(loop.enable_rise_s() < 0.0, "a start without enable leaves EN low");
        double before = loop.now();
        loop.write_register(0, 9);
        double enable = loop.enable_rise_s();
        check::expect(enable > before && enable <= loop.now(), "EN rises on the enable write");
        loop.write_register(0, 11);
        double start = loop.now();
        check::near(loop.enable_rise_s(), enable, 0.0, "the start leaves EN where it rose");
        loop.run_for(enable + 1.19e-6 - loop.now());
        check::near(loop.output_cycles(), 0.0, 0.0, "no ring edge 1.19 us after EN");
        loop.run_for(0.2e-6);
        check::expect(loop.output_cycles() > 10.0, "ring running 1.39 us after EN");
        loop.run_for(25e-6);
        check::expect(loop.locked(), "locked after the chip's start-up");
        check::near(loop.lock_rise_s() - start, 19e-6, 1e-6, "lock flag about 19 us after the start");
    }

    // the tool needs a trace, and names the targets whose search a late ring moved
    {
        int status = 0;
        const std::string parameters = "--params " + cases + "logic.params";
        check::run_tool(HAIFRACMODEL, "loop " + parameters, status);
        check::expect(status != 0, "loop without --startup fails");
        check::run_tool(HAIFRACMODEL, "loop " + parameters + " --startup " + cases + "startup_garbled_order.txt", status);
        check::expect(status != 0, "loop with a garbled trace fails");

        std::string chip_run = check::run_tool(HAIFRACMODEL, "loop " + parameters + " --startup " + cases + "startup_chip.txt", status);
        check::expect(status == 0, "loop with the chip's trace runs");
        check::near(check::figure(chip_run, "startup_band_moved"), 0.0, 0.0, "no band moved by the chip's start-up");
        check::near(check::figure(chip_run, "lock_time_us"), 18.96, 0.01, "lock 18.96 us after the start write");
        check::near(check::figure(chip_run, "startup_settled_us"), 3.6, 1e-9, "start-up settled at 3.6 us");

        std::string late_run = check::run_tool(HAIFRACMODEL, "loop " + parameters + " --startup " + cases + "startup_late.txt", status);
        check::expect(status == 0, "loop with the late trace runs");
        check::near(check::figure(late_run, "startup_band_moved"), 2.0, 0.0, "two bands moved by the late start-up");
        check::near(check::figure(late_run, "target_640_band_settled_start"), 13.0, 0.0, "640 MHz in band 13 from a settled start");
        check::near(check::figure(late_run, "target_640_band"), 7.0, 0.0, "and in band 7 with the ring dead at the first count");
        check::near(check::figure(late_run, "target_800_band_settled_start"), 8.0, 0.0, "800 MHz in band 8 from a settled start");
        check::near(check::figure(late_run, "target_960_band"), 3.0, 0.0, "960 MHz in band 3 either way");
        check::expect(std::isnan(check::figure(late_run, "target_960_band_settled_start")), "960 MHz not named as moved");
        check::expect(late_run.find("lock_time_us = inf") != std::string::npos, "lock_time inf where a target never locks");
        check::expect(check::figure(late_run, "target_640_count_excess") >= 2.0, "640 MHz moved by at least two counts");

        // 640 MHz midway between bands 13 and 14: the chip's trace and a settled start end on either
        // side of the tie, which the count's one-edge resolution cannot tell apart
        std::string tie_run = check::run_tool(HAIFRACMODEL, "loop --params " + cases + "logic_tie.params --startup " + cases + "startup_chip.txt", status);
        check::expect(status == 0, "loop with the tie table runs");
        check::near(check::figure(tie_run, "target_640_band"), 13.0, 0.0, "640 MHz in band 13 with the chip's start-up");
        check::near(check::figure(tie_run, "target_640_band_settled_start"), 14.0, 0.0, "and in band 14 from a settled start");
        check::near(check::figure(tie_run, "target_640_count_excess"), 0.0, 0.01, "both bands equally far from the target");
        check::near(check::figure(tie_run, "startup_band_moved"), 0.0, 0.0, "a tie is not a moved start");
    }

    // garbled and missing traces fail
    check::expect(refused(cases + "startup_garbled_order.txt"), "times that do not increase are refused");
    check::expect(refused(cases + "startup_garbled_fields.txt"), "a line of two fields is refused");
    check::expect(refused(cases + "startup_garbled_number.txt"), "a share that does not parse is refused");
    check::expect(refused(cases + "startup_garbled_unsettled.txt"), "a last sample 1 % short is refused");
    check::expect(refused(cases + "startup_garbled_early.txt"), "a sample before EN is refused");
    check::expect(refused(cases + "startup_garbled_negative.txt"), "a negative share is refused");
    check::expect(refused(cases + "startup_garbled_empty.txt"), "a trace of comments only is refused");
    check::expect(refused(cases + "no_such_file.txt"), "a missing trace is refused");
    check::expect(!refused(cases + "startup_chip.txt"), "the chip's trace is read");

    return check::summary("test_model_startup");
}
