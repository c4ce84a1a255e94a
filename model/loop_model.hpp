#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <string>
#include <vector>

namespace haifrac {

// Band table file: one point a line, "band vctrl_v freq_mhz", 16 bands (0 fastest) on the same
// ascending VCTRL points. Lines starting with # are comments.
struct BandTable {
    std::vector<double> vctrl_v;
    std::array<std::vector<double>, 16> freq_hz;

    static BandTable read(const std::string &path);

    // piecewise linear in VCTRL, held at the end points outside the table
    double frequency(unsigned band, double vctrl) const;
    double slope(unsigned band, double vctrl) const;  // Hz/V, zero outside the table
};

// Parameter file: "name = value" lines with icp_up_ua, icp_down_ua, reset_delay_ps, r1_kohm,
// c1_pf, c2_pf, r3_kohm, c3_pf, vmid_v and band_table = PATH (relative to the parameter file's
// folder unless absolute). Every name is required once; an unknown name, a repeated name or a
// value that does not parse fails the read. Without bands_required the table may be left out, and
// bands stays empty.
struct Parameters {
    BandTable bands;
    double icp_up_a, icp_down_a, reset_delay_s, r1_ohm, c1_f, c2_f, r3_ohm, c3_f, vmid_v,
        fref_hz = 50e6;

    static Parameters read(const std::string &path, bool bands_required = true);
};

// a whole finite number, or an error that names where it was read
double parse_number(const std::string &text, const std::string &where);

// text without its leading and trailing blanks
std::string trim(const std::string &text);

// Start-up of the analog from EN rising, one sample a line: "time_us ring_freq_rel icp_rel", with
// the ring's frequency over its settled band-table frequency (0 while it gives no edges) and the
// pump's bias current over its settled value. Lines starting with # are comments. Times are at
// least 0 and strictly increasing, and the last sample must be settled (1 and 1 within 0.2 %).
// Between samples both follow straight lines, before the first sample they hold its values, and
// after the last one they are exactly 1.
struct StartupTrace {
    std::vector<double> time_s, ring, pump;

    static StartupTrace read(const std::string &path);
    static StartupTrace settled();  // one sample at 0 with both at 1

    double settled_s() const { return time_s.back(); }
    double ring_at(double since_en) const;
    double pump_at(double since_en) const;

    // The model holds both shares constant over pieces of at most piece_s, each at the value in
    // its middle, which is the mean of the straight line over it. next_piece gives the end of the
    // piece that starts at since_en, or infinity from the last sample on.
    static constexpr double piece_s = 1e-9;
    double next_piece(double since_en) const;
};

// ICP at reset, as in the logic's register block; the block benches measure the pump at this code
constexpr unsigned icp_reset_code = 0;

// pump current at an ICP code over that at the reset code, (20 - reset) / (20 - code), as the
// transistor pump's reference trim gives it
double pump_trim(unsigned code);

// one reference cycle of the phase detector, taken while it is enabled
struct PhaseSample {
    double reference_s;  // reference rising edge
    double error_s;      // nearest divided edge minus that reference edge
};

// The whole loop around the Verilated logic (haifrac_top). Time starts at 0 with the logic in
// reset; the constructor releases rst_n after two reference cycles and returns four cycles
// later, when the register port takes writes. EN is the register block's enable, which rises on
// the enable write, and the oscillator and pump follow the start-up trace from there.
class Loop {
public:
    explicit Loop(const Parameters &parameters);
    ~Loop();
    Loop(const Loop &) = delete;
    Loop &operator=(const Loop &) = delete;

    void write_register(unsigned address, std::uint32_t value);  // takes one REF cycle
    std::uint32_t read_register(unsigned address);
    void run_for(double seconds);
    double now() const;                 // seconds
    double vctrl() const;
    double output_frequency_hz() const; // oscillator, from the band table at the present VCTRL
    void set_frequency_error(double fraction);  // bench hook: the oscillator runs this far off

    // probes for the model's own figures
    double vcp() const;
    double output_cycles() const;  // oscillator cycles since the start
    unsigned band() const;
    unsigned icp_code() const;
    bool locked() const;
    double lock_rise_s() const;  // last rising edge of the lock flag, negative before one
    const std::vector<PhaseSample> &phase_samples() const;
    void clear_phase_samples();
    void on_reference_edge(std::function<void(double time_s)> hook);

    // bench hook: the pump current scaled on top of the ICP trim
    void set_pump_scale(double scale);

    // the analog's start-up from every rise of EN, settled unless set; set it while EN is low
    void set_startup(const StartupTrace &trace);
    double enable_rise_s() const;  // last rise of EN, negative before one

private:
    struct State;
    std::unique_ptr<State> state_;
};

// Agreement with a transistor run of the loop bench.
//
// The transistor run is released from a preset (band, VCTRL) with the phase detector enabled
// just before the first divided edge after release, and the reference rising step_s after that
// edge, then every reference period. Its files are:
//   ratios:   one line a CKDIV rising edge, "time_s ratio", where ratio is the count of CKINT
//             cycles from that edge to the next, in time order from the release on;
//   measured: one line a reference cycle, "ref_edge_time_s phase_error_s", the phase error
//             being the nearest CKDIV edge minus the reference edge, from the step on.
// The model starts at the first CKDIV edge in the ratios file with every filter node at the
// preset VCTRL and the oscillator from the band table (set off by frequency_error when given),
// takes each divided cycle's ratio from the file, and sees the same reference edges. Both
// responses are compared reference cycle by reference cycle over window_s after the first
// reference edge:
//   agreement_pct = 100 max |error_model - error_measured| / step_s
struct Agreement {
    unsigned band = 0;
    double preset_vctrl_v = 0.0;
    double step_s = 5e-9;
    double window_s = 2e-6;
    double frequency_error = 0.0;
    double pump_scale = 1.0;
    double reference_first_s = -1.0;  // negative: the first CKDIV edge plus step_s
};

struct RatioEdge {
    double time_s;
    int ratio;
};

std::vector<RatioEdge> read_ratios(const std::string &path);
std::vector<PhaseSample> read_phase_samples(const std::string &path);

// the model's own response to the same preset, step and ratios
std::vector<PhaseSample> replay(const Parameters &parameters, const Agreement &settings,
                                const std::vector<RatioEdge> &ratios);

// largest difference over the window, in percent of the step
double agreement_pct(const std::vector<PhaseSample> &model, const std::vector<PhaseSample> &measured,
                     const Agreement &settings);

}  // namespace haifrac
