#pragma once

#include <complex>
#include <functional>
#include <string>
#include <vector>

#include "loop_model.hpp"

namespace haifrac {

// rising crossings of a sampled waveform through threshold, linear between samples
std::vector<double> rising_edges(const std::vector<double> &time_s, const std::vector<double> &value,
                                 double threshold);

// One kick of the impulse-sensitivity run. The phase is that of the kicked node's rising edge
// before the kick, as a fraction of the cycle in radians, and delay_before_s is how far the kicked
// run's edges lag the quiet run's just before it.
struct Kick {
    double time_s;
    double phase_rad;
    double h_rad_per_c;
    double delay_before_s;
};

// Phase shift per unit charge at each kick, from the rising edges of a quiet run and of the same
// run with charges_c[k] put into the node at kick_times_s[k]. The shift is the step at the kick
// between straight lines through the kicked edges' lags, each over the edges that lie more than
// settle_s after one kick and more than a quarter cycle before the next. A later edge is a phase
// lost, so h < 0 where a kick delays the ring.
std::vector<Kick> impulse_sensitivity(const std::vector<double> &quiet_edges, const std::vector<double> &kicked_edges,
                                      const std::vector<double> &kick_times_s, const std::vector<double> &charges_c,
                                      double settle_s);

// A sampled density over frequency, in unit^2/Hz, read log-log between points and held flat in
// slope beyond the ends
struct Spectrum {
    std::vector<double> f_hz, density;

    double at(double f_hz) const;
};

// The white part of a device's noise, its density at the highest point up to 30 MHz. Above that
// the devices' own capacitance shunts the noise current from a held node.
double white_level(const Spectrum &spectrum);

// 'f_hz density_per_root_hz' lines, ascending; # starts a comment
Spectrum read_spectrum(const std::string &path);

// Phase noise of the free-running ring from one node's kicks and the noise current into that
// node at each kick's bias point: the white part (white_level) through the
// rms of h, the rest (flicker) through its mean, each kick weighted by its share of the cycle.
// One-sided, rad^2/Hz.
double node_phase_noise(const std::vector<Kick> &kicks, const std::vector<Spectrum> &currents, double f_hz);

// integral of density over f1 to f2, trapezoids on a logarithmic grid
double integrate_log(const std::function<double(double)> &density, double f1_hz, double f2_hz,
                     int per_decade = 400);

// rms jitter in seconds of an integrated one-sided phase noise (rad^2) at carrier_hz
double jitter_s(double phase_variance, double carrier_hz);

// filter's voltage at VCTRL for a noise voltage in series with R1 or with R3, the pump open
std::complex<double> r1_transfer(const Parameters &parameters, std::complex<double> s);
std::complex<double> r3_transfer(const Parameters &parameters, std::complex<double> s);

// Output phase noise, rad^2/Hz, of one source through the loop with open-loop gain g at f_hz.
// The ring's own phase noise goes through 1 / (1 + G); a noise at VCTRL in V^2/Hz through
// 2 pi Kvco / s / (1 + G); a timing noise of the reference edges in s^2/Hz through
// 2 pi fout G / (1 + G).
double ring_to_output(double ring_phase, std::complex<double> g);
double vctrl_to_output(double vctrl_density, double kvco_hz_v, double f_hz, std::complex<double> g);
double reference_to_output(double timing_density, double carrier_hz, std::complex<double> g);

// One lock point's measured inputs, as the model bench writes them
struct NoiseTarget {
    std::string name;
    double target_hz = 0, vctrl_v = 0, ring_hz = 0, kt_hz_a = 0, kvreg_hz_v = 0, pump_duty = -1;
    unsigned band = 0;
    std::vector<Kick> kicks;
    std::vector<Spectrum> stage_noise;
    Spectrum tail_noise, vreg_noise, pump_noise;
};

// 'name = value' lines, each 'target = NAME' starting a lock point, with the files named
// relative to the input file's folder:
//   reference_jitter_s = S (before the first target)
//   target = NAME, target_mhz, band, vctrl_v, ring_mhz, kt_hz_a, kvreg_hz_v,
//   isf = FILE ('time_s phase_rad h_rad_per_c' lines), stage_noise = FILE ('kick f_hz density'
//   lines), tail_noise, vreg_noise, pump_noise = FILE ('f_hz density' lines)
struct NoiseInputs {
    double reference_jitter_s = -1;
    std::vector<NoiseTarget> targets;

    static NoiseInputs read(const std::string &path);
};

// one source's output phase noise density in rad^2/Hz
struct NoiseSource {
    std::string name;
    std::function<double(double)> density;
};

// the sources of one lock point, given its open-loop gain, Kvco and pump
std::vector<NoiseSource> noise_sources(const NoiseTarget &target, const Parameters &parameters,
                                       double reference_jitter_s, const std::function<std::complex<double>(double)> &g,
                                       double kvco_hz_v, double temperature_k);

// free-running ring's phase noise (stages and tail with its bias chain), rad^2/Hz
double free_running_phase_noise(const NoiseTarget &target, double f_hz);

// index of the largest value, the first of equal ones
std::size_t worst_index(const std::vector<double> &values);

// lock points of the band table: the band that the search at VMID picks and the VCTRL where that
// band's curve meets the target
struct LockPoint {
    double target_hz;
    unsigned band;
    double vctrl_v;
};
unsigned searched_band(const BandTable &bands, double vmid_v, double target_hz);
double lock_vctrl(const BandTable &bands, unsigned band, double target_hz);
// the target between low_hz and high_hz, in steps of step_hz, with the lowest lock VCTRL
LockPoint lowest_lock(const BandTable &bands, double vmid_v, double low_hz, double high_hz, double step_hz);

}  // namespace haifrac
