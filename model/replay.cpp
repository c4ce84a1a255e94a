#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "loop_model.hpp"
#include "synthesizer.hpp"

namespace haifrac {

namespace {

// two numbers a line, nothing else; # starts a comment
std::vector<std::pair<double, double>> read_pairs(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read " + path);
    std::vector<std::pair<double, double>> pairs;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        line = line.substr(0, line.find('#'));
        std::istringstream fields(line);
        double first, second;
        std::string extra;
        if (!(fields >> first)) {
            if (line.find_first_not_of(" \t\r") == std::string::npos)
                continue;
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected two numbers");
        }
        if (!(fields >> second) || (fields >> extra) || !std::isfinite(first) || !std::isfinite(second))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected two numbers");
        if (!pairs.empty() && !(first > pairs.back().first))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": times must rise");
        pairs.emplace_back(first, second);
    }
    if (pairs.empty())
        throw std::runtime_error(path + ": no data");
    return pairs;
}

class Replayer : public Listener {
public:
    explicit Replayer(const std::vector<RatioEdge> &ratios) : ratios_(ratios) {}

    void reference(bool, double) override {}
    void divided(bool, double) override {}
    void quarter(bool, double) override {}

    int next_ratio() override {
        if (next_ >= ratios_.size())
            throw std::runtime_error("the ratios end before the window");
        return ratios_[next_++].ratio;
    }

private:
    const std::vector<RatioEdge> &ratios_;
    std::size_t next_ = 1;
};

}  // namespace

std::vector<RatioEdge> read_ratios(const std::string &path) {
    std::vector<RatioEdge> ratios;
    for (auto [time, ratio] : read_pairs(path)) {
        if (ratio != std::floor(ratio) || ratio < 1 || ratio > 63)
            throw std::runtime_error(path + ": ratio " + std::to_string(ratio) + " is not a divider ratio");
        ratios.push_back({time, static_cast<int>(ratio)});
    }
    return ratios;
}

std::vector<PhaseSample> read_phase_samples(const std::string &path) {
    std::vector<PhaseSample> samples;
    for (auto [time, error] : read_pairs(path))
        samples.push_back({time, error});
    return samples;
}

std::vector<PhaseSample> replay(const Parameters &parameters, const Agreement &settings,
                                const std::vector<RatioEdge> &ratios) {
    if (ratios.empty())
        throw std::runtime_error("no ratios to replay");
    const double origin = ratios.front().time_s;
    const double first = settings.reference_first_s >= 0.0 ? settings.reference_first_s : origin + settings.step_s;
    if (!(first > origin))
        throw std::runtime_error("the first reference edge must follow the first divided edge");

    Synthesizer synthesizer(parameters);
    synthesizer.set_band(settings.band);
    synthesizer.set_nodes(settings.preset_vctrl_v);
    synthesizer.set_frequency_error(settings.frequency_error);
    synthesizer.set_pump_scale(settings.pump_scale);
    synthesizer.set_icp_code(icp_reset_code);
    synthesizer.set_reference(first - origin, 1.0 / parameters.fref_hz);
    synthesizer.set_running(true);
    synthesizer.set_pfd_enable(true);
    synthesizer.divided_edge_now(ratios.front().ratio);

    Replayer replayer(ratios);
    synthesizer.run_until(first - origin + settings.window_s + 1.0 / parameters.fref_hz, replayer);

    std::vector<PhaseSample> samples;
    for (const auto &sample : synthesizer.samples)
        samples.push_back({sample.reference_s + origin, sample.error_s});
    return samples;
}

double agreement_pct(const std::vector<PhaseSample> &model, const std::vector<PhaseSample> &measured,
                     const Agreement &settings) {
    if (measured.empty() || model.empty())
        throw std::runtime_error("no phase samples to compare");
    const double first = measured.front().reference_s;
    const double period = model.size() > 1 ? model[1].reference_s - model[0].reference_s : 20e-9;
    if (measured.back().reference_s < first + settings.window_s - period)
        throw std::runtime_error("the measured response ends before the window");

    double worst = 0.0;
    std::size_t compared = 0, j = 0;
    for (const auto &sample : measured) {
        if (sample.reference_s > first + settings.window_s)
            break;
        while (j < model.size() && model[j].reference_s < sample.reference_s - period / 4)
            ++j;
        if (j >= model.size() || std::fabs(model[j].reference_s - sample.reference_s) > period / 4)
            throw std::runtime_error("no model cycle at the reference edge " + std::to_string(sample.reference_s));
        worst = std::max(worst, std::fabs(model[j].error_s - sample.error_s));
        ++compared;
    }
    if (compared < 2)
        throw std::runtime_error("fewer than two reference cycles in the window");
    return 100.0 * worst / settings.step_s;
}

}  // namespace haifrac
