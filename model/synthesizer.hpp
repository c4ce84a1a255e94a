#pragma once

#include <limits>
#include <vector>

#include "filter.hpp"
#include "loop_model.hpp"

namespace haifrac {

// what the analog part tells the logic, and what it is told back
class Listener {
public:
    virtual ~Listener() = default;
    virtual void reference(bool level, double time) = 0;
    virtual void divided(bool level, double time) = 0;  // after a rising edge the ratio is read
    virtual int next_ratio() = 0;
    virtual void quarter(bool level, double time) = 0;  // CKQ
};

// Pfd, pump, filter, oscillator and divider, driven by edge events. The pump current is constant
// between events, so the filter and the oscillator phase are advanced exactly from one event to
// the next.
class Synthesizer {
public:
    static constexpr double never = std::numeric_limits<double>::infinity();

    explicit Synthesizer(const Parameters &parameters);

    void run_until(double stop, Listener &listener);

    // inputs from the logic; EN rising starts the start-up trace
    void set_running(bool running);
    void set_band(unsigned band) { band_ = band & 15u; }
    void set_preset(bool preset);
    void set_pfd_enable(bool enable);
    void set_icp_code(unsigned code) { icp_code_ = code & 7u; }
    void set_quarter_output(bool enable) { quarter_enabled_ = enable; }
    void set_reference(double first_rise, double period);
    void set_frequency_error(double fraction) { frequency_error_ = fraction; }
    void set_pump_scale(double scale) { pump_scale_ = scale; }
    void set_startup(const StartupTrace &trace) { startup_ = trace; }
    void set_nodes(double vctrl) { filter_.set_nodes(vctrl, vctrl, vctrl); }
    // a divided edge at the present time, which starts a cycle of ratio
    void divided_edge_now(int ratio);

    double now() const { return time_; }
    double vctrl() const { return filter_.vctrl(); }
    double vcp() const { return filter_.vcp(); }
    double frequency() const { return frequency_at(filter_.vctrl()); }
    double output_cycles() const { return static_cast<double>(completed_cycles_) + cycles_; }
    unsigned band() const { return band_; }
    unsigned icp_code() const { return icp_code_; }
    double pump_current() const;
    double enable_rise() const { return enable_rise_; }
    double ring_share() const { return ring_share_; }
    double pump_share() const { return pump_share_; }

    std::vector<PhaseSample> samples;
    bool recording = true;

private:
    double frequency_at(double vctrl) const;
    double slope_at(double vctrl) const;
    double cycles_over(double h) const;
    double time_to_cycles(double target) const;
    void advance(double h);
    void reference_rise(double time);
    void divided_rise(double time);
    void settle_sample(double divided_time);
    void start_piece(double since_enable);

    Parameters parameters_;
    LoopFilter filter_;

    double time_ = 0.0;
    bool running_ = false;
    unsigned band_ = 8;
    bool preset_ = false;
    bool pfd_enable_ = false;
    unsigned icp_code_ = icp_reset_code;
    double frequency_error_ = 0.0;
    double pump_scale_ = 1.0;

    // start-up from EN rising, one piece of constant shares at a time
    StartupTrace startup_ = StartupTrace::settled();
    double enable_rise_ = -1.0;
    double piece_end_ = 0.0;  // since EN
    double next_piece_ = never;
    double ring_share_ = 1.0;
    double pump_share_ = 1.0;

    // reference
    double first_reference_ = 0.0;
    double next_reference_ = never;
    long long reference_edges_ = 0;
    bool reference_level_ = false;
    double reference_period_ = 20e-9;

    // phase detector, up and down flops and the reset that both set start
    bool up_ = false;
    bool down_ = false;
    double reset_at_ = never;

    // oscillator and divider
    long long completed_cycles_ = 0;
    double cycles_ = 0.0;
    int ratio_ = 16;
    double divided_fall_ = never;
    bool quarter_enabled_ = false;
    bool quarter_level_ = false;
    double quarter_cycles_ = 0.0;

    // pairing of reference and divided edges for the phase samples
    double pending_reference_ = -1.0;
    double last_divided_ = -never;
};

}  // namespace haifrac
