#include <cmath>
#include <string>
#include <vector>

#include "../model/analysis.hpp"
#include "../model/loop_model.hpp"
#include "check.hpp"

using namespace haifrac;

namespace {

const std::string cases = "tests/cases/";

// a third-order MASH sequence about N = 16 for X = 402652 of 2^20, 16 until start
std::vector<RatioEdge> mash_ratios(int count, int start) {
    std::vector<RatioEdge> ratios;
    long long modulus = 1LL << 20, x = 402652, s1 = 0, s2 = 0, s3 = 0;
    int c2_old = 0, c3_old = 0, c3_older = 0;
    for (int k = 0; k < count; ++k) {
        int ratio = 16;
        if (k >= start) {
            s1 += x;
            int c1 = static_cast<int>(s1 / modulus);
            s1 %= modulus;
            s2 += s1;
            int c2 = static_cast<int>(s2 / modulus);
            s2 %= modulus;
            s3 += s2;
            int c3 = static_cast<int>(s3 / modulus);
            s3 %= modulus;
            ratio = 16 + c1 + c2 - c2_old + c3 - 2 * c3_old + c3_older;
            c2_old = c2;
            c3_older = c3_old;
            c3_old = c3;
        }
        ratios.push_back({1e-9 * k, ratio});
    }
    return ratios;
}

bool refused_ratios(const std::string &path) {
    try {
        read_ratios(path);
    } catch (const std::exception &) {
        return true;
    }
    return false;
}

}  // namespace

int main() {
    Parameters design = Parameters::read(cases + "model_design.params");

    // band 6 at the VCTRL that gives 819.2 MHz
    Agreement settings;
    settings.band = 6;
    settings.preset_vctrl_v = 0.875 + (819.2e6 / design.bands.frequency(6, 0.875) - 1.0) / 0.125;
    check::near(design.bands.frequency(6, settings.preset_vctrl_v), 819.2e6, 1e3, "preset for 819.2 MHz");

    // the measured run: the modulator started at the first divided edge
    auto recorded = mash_ratios(4000, 0);
    auto measured = replay(design, settings, recorded);
    check::expect(measured.size() >= 100, "a reference cycle every 20 ns over 2 us");
    check::near(measured.front().error_s, -settings.step_s, 0.2e-9, "the first error is the 5 ns step, divided clock early");

    // a model whose own modulator starts one divided cycle late agrees once the ratios are
    // replayed, and disagrees far beyond the limit when its own sequence is used
    auto late = mash_ratios(4000, 1);
    double replayed = agreement_pct(replay(design, settings, recorded), measured, settings);
    double own_sequence = agreement_pct(replay(design, settings, late), measured, settings);
    std::printf("enable one divided cycle late: %.3f %% replayed, %.1f %% with its own sequence\n", replayed, own_sequence);
    check::near(replayed, 0.0, 0.5, "enable one divided cycle late, ratios replayed");
    check::expect(own_sequence > 40.0, "enable one divided cycle late, own sequence, is caught");

    // loop gain 1.2: the figure that the definition gives, by the continuous linear loop
    const double icp = 0.5 * (design.icp_up_a + design.icp_down_a);
    const double kvco = design.bands.slope(6, settings.preset_vctrl_v);
    LinearLoop nominal{icp, kvco, 16.0 + 402652.0 / 1048576.0, design};
    LinearLoop stronger{1.2 * icp, kvco, nominal.ratio, design};
    auto response = nominal.step_response(settings.step_s, 100);
    auto response_stronger = stronger.step_response(settings.step_s, 100);
    double expected = 0.0;
    for (std::size_t k = 0; k < response.size(); ++k)
        expected = std::max(expected, std::fabs(response[k] - response_stronger[k]));
    expected *= 100.0 / settings.step_s;

    Agreement scaled = settings;
    scaled.pump_scale = 1.2;
    double gain = agreement_pct(replay(design, scaled, recorded), measured, settings);
    std::printf("loop gain 1.2: %.2f %% from the model, %.2f %% by analysis\n", gain, expected);
    check::near(gain, expected, 0.25 * expected, "loop gain 1.2 against the linear loop");
    check::expect(gain > 2.0, "loop gain 1.2 is seen");

    // the worst difference is found wherever it lies, first or last
    {
        std::vector<PhaseSample> a, b;
        for (int k = 0; k < 101; ++k) {
            a.push_back({20e-9 * k, 0.0});
            b.push_back({20e-9 * k, 0.0});
        }
        b.front().error_s = 1e-9;
        b.back().error_s = 0.5e-9;
        check::near(agreement_pct(a, b, settings), 20.0, 1e-9, "largest difference first");
        b.front().error_s = 0.5e-9;
        b.back().error_s = -1e-9;
        check::near(agreement_pct(a, b, settings), 20.0, 1e-9, "largest difference last");

        // a measured run that ends before the window fails
        b.resize(50);
        bool refused = false;
        try {
            agreement_pct(a, b, settings);
        } catch (const std::exception &) {
            refused = true;
        }
        check::expect(refused, "a measured response shorter than the window is refused");
    }

    // file formats
    check::expect(read_ratios(cases + "model_ratios.txt").size() == 3, "ratios file read");
    check::expect(read_phase_samples(cases + "model_measured.txt").size() == 3, "measured file read");
    check::expect(refused_ratios(cases + "model_garbled_ratios.txt"), "a garbled ratios file is refused");
    check::expect(refused_ratios(cases + "no_such_file.txt"), "a missing ratios file is refused");

    return check::summary("test_model_agreement");
}
