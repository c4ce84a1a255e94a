#include <cmath>
#include <stdexcept>

#include "logic.hpp"
#include "loop_model.hpp"
#include "synthesizer.hpp"

namespace haifrac {

struct Loop::State : Listener {
    explicit State(const Parameters &parameters) : parameters(parameters), synthesizer(parameters) {}

    void apply() {
        LogicOutputs out = logic.outputs();
        synthesizer.set_running(out.en);
        synthesizer.set_band(out.band);
        if (out.preset != outputs.preset || !applied)
            synthesizer.set_preset(out.preset);
        if (out.pfden != outputs.pfden || !applied)
            synthesizer.set_pfd_enable(out.pfden);
        synthesizer.set_icp_code(out.icp);
        synthesizer.set_quarter_output(out.en && !out.pfden);
        if (out.lock && !outputs.lock)
            lock_rise = synthesizer.now();
        outputs = out;
        applied = true;
    }

    void reference(bool level, double time) override {
        logic.set_reference(level);
        logic.evaluate();
        if (level && write_pending) {
            logic.set_register_port(false, 0, 0);
            logic.evaluate();
            write_pending = false;
        }
        apply();
        if (level && hook)
            hook(time);
    }

    void divided(bool level, double) override {
        logic.set_divided(level);
        logic.evaluate();
        apply();
    }

    int next_ratio() override { return static_cast<int>(outputs.p); }

    void quarter(bool level, double) override {
        logic.set_quarter(level);
        logic.evaluate();
        apply();
    }

    Parameters parameters;
    Synthesizer synthesizer;
    Logic logic;
    LogicOutputs outputs;
    bool applied = false;
    bool write_pending = false;
    double lock_rise = -1.0;
    std::function<void(double)> hook;
};

Loop::Loop(const Parameters &parameters) : state_(std::make_unique<State>(parameters)) {
    auto &s = *state_;
    s.logic.set_reset(true);
    s.logic.evaluate();
    s.apply();
    run_for(2.0 / parameters.fref_hz);
    s.logic.set_reset(false);
    s.logic.evaluate();
    s.apply();

    // the reset is released through two flops in the reference domain
    run_for(4.0 / parameters.fref_hz);
}

Loop::~Loop() = default;

void Loop::write_register(unsigned address, std::uint32_t value) {
    auto &s = *state_;
    s.logic.set_register_port(true, address, value);
    s.write_pending = true;
    const double half = 0.5 / s.parameters.fref_hz;
    while (s.write_pending)
        s.synthesizer.run_until(s.synthesizer.now() + half, s);
}

std::uint32_t Loop::read_register(unsigned address) { return state_->logic.read_data(address); }

void Loop::run_for(double seconds) {
    auto &s = *state_;
    s.synthesizer.run_until(s.synthesizer.now() + seconds, s);
}

double Loop::now() const { return state_->synthesizer.now(); }
double Loop::vctrl() const { return state_->synthesizer.vctrl(); }
double Loop::output_frequency_hz() const { return state_->synthesizer.frequency(); }
void Loop::set_frequency_error(double fraction) { state_->synthesizer.set_frequency_error(fraction); }
double Loop::vcp() const { return state_->synthesizer.vcp(); }
double Loop::output_cycles() const { return state_->synthesizer.output_cycles(); }
unsigned Loop::band() const { return state_->outputs.band; }
unsigned Loop::icp_code() const { return state_->outputs.icp; }
bool Loop::locked() const { return state_->outputs.lock; }
double Loop::lock_rise_s() const { return state_->lock_rise; }
const std::vector<PhaseSample> &Loop::phase_samples() const { return state_->synthesizer.samples; }
void Loop::clear_phase_samples() { state_->synthesizer.samples.clear(); }
void Loop::on_reference_edge(std::function<void(double)> hook) { state_->hook = std::move(hook); }
void Loop::set_pump_scale(double scale) { state_->synthesizer.set_pump_scale(scale); }
void Loop::set_startup(const StartupTrace &trace) { state_->synthesizer.set_startup(trace); }
double Loop::enable_rise_s() const { return state_->synthesizer.enable_rise(); }

}  // namespace haifrac
