#include <algorithm>
#include <cmath>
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
    int next_ratio() override { return ratio; }
    void quarter(bool, double) override {}

    std::vector<double> edges;
    int ratio = 16;
};

bool refused(const std::string &path) {
    try {
        Parameters::read(path);
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

// static phase error of a loop at ratio 16 with the given pump currents
double static_error(Parameters parameters, double up, double down) {
    parameters.icp_up_a = up;
    parameters.icp_down_a = down;
    Agreement settings;
    settings.band = 7;
    settings.preset_vctrl_v = 1.0245;
    settings.window_s = 30e-6;
    std::vector<RatioEdge> ratios(2000, RatioEdge{0.0, 16});
    auto samples = replay(parameters, settings, ratios);
    return samples.back().error_s;
}

}  // namespace

int main() {
    Parameters design = Parameters::read(cases + "model_design.params");
    const double total = design.c1_f + design.c2_f + design.c3_f;

    // up alone raises vctrl, down alone lowers it, each at its own current
    {
        Parameters p = design;
        p.icp_up_a = 60e-6;
        p.icp_down_a = 40e-6;
        Recorder recorder;

        // the slope after the zero's step, I / (C1 + C2 + C3)
        Synthesizer up(p);
        up.set_pfd_enable(true);
        up.run_until(1e-6, recorder);
        double before = up.vctrl();
        up.run_until(2e-6, recorder);
        check::near(up.vctrl() - before, 60e-6 * 1e-6 / total, 1e-4, "reference alone pumps up at icp_up");

        Synthesizer down(p);
        down.set_reference(1.0, 20e-9);
        down.set_running(true);
        down.set_pfd_enable(true);
        down.run_until(1e-6, recorder);
        before = down.vctrl();
        down.run_until(2e-6, recorder);
        check::near(down.vctrl() - before, -40e-6 * 1e-6 / total, 1e-4, "divided clock alone pumps down at icp_down");
    }

    // the ICP trim follows the transistor pump's reference, 25 uA x 36 / (22 - code)
    {
        check::near(pump_trim(icp_reset_code), 1.0, 1e-12, "the reset code is the measured current");
        check::near(pump_trim(7) / pump_trim(0), 20.0 / 13.0, 1e-12, "codes 0 to 7 span 13 to 20 units");
        check::near(pump_trim(12), pump_trim(4), 1e-12, "three bits of the code");
        double largest = 0.0;
        for (unsigned code = 1; code < 8; ++code) {
            double step = pump_trim(code) / pump_trim(code - 1) - 1.0;
            check::expect(step > 0.0, "current rises with the code");
            largest = std::max(largest, step);
        }
        check::near(largest, 14.0 / 13.0 - 1.0, 1e-12, "largest step from code 6 to 7");

        Parameters p = design;
        Recorder recorder;
        Synthesizer low(p);
        low.set_icp_code(0);
        low.set_pfd_enable(true);
        low.run_until(1e-6, recorder);
        double before = low.vctrl();
        low.run_until(2e-6, recorder);
        check::near(low.vctrl() - before, pump_trim(0) * p.icp_up_a * 1e-6 / total, 1e-4,
                    "reference alone pumps up at code 0's current");
    }

    // the oscillator follows the band table: 16 cycles of band 7 at VMID between divided edges
    {
        Recorder recorder;
        Synthesizer oscillator(design);
        oscillator.set_band(7);
        oscillator.set_preset(true);
        oscillator.set_running(true);
        oscillator.run_until(1e-6, recorder);
        double period = (recorder.edges.back() - recorder.edges.front()) / (recorder.edges.size() - 1);
        check::near(16.0 / period, design.bands.frequency(7, design.vmid_v), 1.0, "divided period at band 7, VMID");
        check::near(design.bands.frequency(7, design.vmid_v), 1150e6 / std::pow(1.056, 7), 1e3, "band table read in MHz");
        check::near(design.bands.slope(7, design.vmid_v), 0.125 * 1150e6 / std::pow(1.056, 7), 1e4, "band table slope");
    }

    // pump mismatch with the reset delay, in both orders: with e = t_div - t_ref, a locked loop
    // has Iup (e + tr) = Idn tr for e > 0 and Iup tr = Idn (tr - e) for e < 0
    {
        double tr = design.reset_delay_s;
        check::near(static_error(design, 60e-6, 40e-6), -tr * (60.0 - 40.0) / 40.0, 1e-12, "static error, up stronger");
        check::near(static_error(design, 40e-6, 60e-6), tr * (60.0 - 40.0) / 40.0, 1e-12, "static error, down stronger");
        check::near(static_error(design, 50e-6, 50e-6), 0.0, 1e-12, "static error, matched");
    }

    // the whole loop with the Verilated logic locks to 819.2 MHz
    {
        Loop loop(design);
        loop.write_register(1, 16);
        loop.write_register(2, 402652);
        loop.write_register(0, 9);
        loop.write_register(0, 11);
        double start = loop.now();
        loop.run_for(25e-6);
        double cycles = loop.output_cycles(), begin = loop.now();
        loop.run_for(100e-6);
        double frequency = (loop.output_cycles() - cycles) / (loop.now() - begin);
        check::expect(loop.locked(), "locked 25 us after the start");
        check::near(loop.lock_rise_s() - start, 19e-6, 1e-6, "lock flag about 19 us after the start");
        check::near(frequency / (50e6 * (16 + 402652.0 / 1048573.0)) - 1.0, 0.0, 2e-6, "mean output frequency");
        check::expect(loop.read_register(2) == 402652, "FRAC reads back");
    }

    // garbled and missing inputs fail
    check::expect(refused(cases + "model_garbled_missing.params"), "a parameter file without c3_pf is refused");
    check::expect(refused(cases + "model_garbled_number.params"), "a parameter that does not parse is refused");
    check::expect(refused(cases + "model_garbled_unknown.params"), "an unknown parameter is refused");
    check::expect(refused(cases + "model_garbled_twice.params"), "a repeated parameter is refused");
    check::expect(refused(cases + "model_garbled_table.params"), "a band table with a band missing is refused");
    check::expect(refused(cases + "no_such_file.params"), "a missing parameter file is refused");

    return check::summary("test_model_parts");
}
