# Loop model

The loop model in `model/` is an event-driven simulator of the synthesizer around the Verilated
logic (`haifrac_top`). Reference, oscillator, divider and phase detector edges are events. The pump
current is constant between events, so the filter and the oscillator phase are advanced exactly
from one event to the next. It is built by `mk/model.mk` into `build/lib/libhaifracmodel.a`, with
the Verilated logic and the Verilator runtime inside, and the command-line tool
`build/bin/haifracmodel`. A program that uses it includes `model/loop_model.hpp` and links
`build/lib/libhaifracmodel.a -pthread`.

## Blocks

| Block | Model |
|---|---|
| Phase detector | Tri-state. A reference edge sets UP and a divided edge sets DN while PFDEN is high. When both are set, both clear after the reset delay. PFDEN low holds both clear. |
| Pump | Icp,up while UP, minus Icp,down while DN, each scaled by (20 - ICP_RESET) / (20 - ICP), which is 1 at the reset code, where the block benches measure the pump, and follows the transistor pump's reference trim, and by the start-up trace's icp_rel. It has no compliance limit. |
| Filter | R1-C1 from VCP to ground, C2 at VCP, R3 from VCP to VCTRL with C3. PRESET ties the three nodes to VMID. |
| Oscillator | The band table at the corner, linear in VCTRL between its points and held at its ends, scaled by the start-up trace's ring_freq_rel. It runs while EN is high. |
| Divider | A divided edge after P oscillator cycles, P read from the logic on each divided edge. While PFDEN is low, CKQ toggles every 4 oscillator cycles. |

With node voltages x = (V_zero, V_CP, V_CTRL), the filter is C x' = -G x + e_CP i. Because G is
symmetric, the state is kept in the modes of S = C^-1/2 G C^-1/2 = Q diag(λ) Q^T, and

    e^(A h) = C^-1/2 Q e^(-λ h) Q^T C^1/2

is exact for any step h. The eigenproblem is solved once by Jacobi rotations. The running integral
of VCTRL over a step is exact as well, so the oscillator phase over a step is
f(V0) h + Kvco (∫ VCTRL dt - V0 h), with f and Kvco taken at the VCTRL of the step's start. The
time of the next divided edge is found by Newton's method on that phase.

## Start-up

EN is the register block's enable bit, which rises on the write that sets it. The bring-up code
writes CTRL with the enable and then again with start, so EN leads the start by one reference
cycle, and a start written together with the enable sees both rise on the same edge. From every
rise of EN the oscillator and the pump follow a start-up trace, measured at the corner by
`startup_trace` in `benches/startup_common.sh`. Its text file has one sample a line and `#`
comment lines.

| Column | Meaning |
|---|---|
| time_us | time since EN rose, at least 0 and strictly increasing |
| ring_freq_rel | ring frequency over its settled band-table frequency, 0 while the ring gives no edges |
| icp_rel | the pump's bias current IB_CP over its settled value |

Both shares follow straight lines between samples and hold the first sample's values before it.
The last sample must be within 0.2 % of 1 in both columns, and after it both are exactly 1. A
missing file, a line that is not three numbers, a time that does not increase, a negative share or
an unsettled last sample fails the read. The model holds both shares constant over pieces of at
most 1 ns, each at the value in its middle, so the filter and the phase stay exact within a piece.
A program that builds a `Loop` without a trace gets a settled start, and `haifracmodel loop`
refuses to run without one.

The sequencer waits `STARTUP_CYCLES` (250 reference cycles, 5 us) after the start, then 1 us of
preset, and the search's first count opens 6.18 us after the start. The start-up must settle within
4 us of EN, so a trace within that limit leaves the search and the lock time as a settled start
gives them. A ring that is still dead or slow when a count opens reads low, and the search ends on
the fast side of the right band. With the model bench's parameters at tt, a trace whose ring starts 0.8 us after the
first count has opened ends 640 MHz in band 7 instead of 11, where the loop still locks, but at
0.466 V, outside the 0.55 to 1.20 V window, so lock_time alone does not show it.

## Parameter file

One `name = value` line each, all required, any other name refused. Lines may carry `#` comments.

| Name | Unit | Source in the model bench |
|---|---|---|
| icp_up_ua, icp_down_ua | uA | pump driven by the phase detector, VCP held at 0.875 V |
| reset_delay_ps | ps | overlap of UP and DN at VDD/2 in the same run |
| vmid_v | V | VMID of the bias with the filter in preset on it |
| r1_kohm, c1_pf, c2_pf, r3_kohm, c3_pf | kohm, pF | AC fit of two copies of `lpf` with 0.15 pF on VCTRL for the ring's input |
| band_table | path | `vco_table` of `benches/vco_common.sh`, one line a point: `band vctrl_v freq_mhz` |

## Figures

`haifracmodel loop --params FILE --startup FILE` starts the loop as the bring-up code does (NINT
and FRAC, then CTRL = enable and modulator enable, then start), with the oscillator and the pump
following the start-up trace from EN, and prints these figures with `startup_settled_us`, the time
of the trace's last sample.

| Figure | Definition |
|---|---|
| bandwidth_mhz | unity-gain frequency of G(s) = Icp Kvco Z(s) / (N s) e^(-s T/2), one line for each of 640, 800 and 960 MHz, with Icp the mean of up and down at the logic's ICP code and Kvco the band table's slope over ±25 mV where the target locks |
| phase_margin_deg | 180 deg plus the phase of G at that frequency, likewise |
| lock_time_us | from the start write, the later of the lock flag's last rise and the last PFD phase error beyond 2.5 output periods, over 60 us, one line a target, with the start-up trace in effect |
| startup_band_moved | the number of the three targets whose search ends in another band than from a settled start and at least two counts farther from the target, which catches a start-up that outlasts the sequencer's wait even where the loop still locks; each target whose band differs is named by `target_MHZ_band_settled_start` and `target_MHZ_count_excess`, the search's count (8 f/fref at VMID from the band table) of its band less that of the settled start's band, both as distances from the target. Each count is off by up to one CKQ edge, so bands less than two counts apart in distance are a tie that the ring's phase at the windows decides |
| frac_spur_dbc | at N = 16 for X = 1, 2097, 10486, 262143, 524286, 524287, M - a - 2097 and M - a - 1, the largest tone from 10 kHz to 25 MHz of the output phase sampled at the reference edges (2^15 samples from 50 us after the start), with the mean and trend removed and a flat-top window, as 20 log10(A/2) for a peak phase A |

A target or word that does not lock prints `inf` under its figure, and `target_MHZ_locked = 0`
or `spur_xX_locked = 0` beside it. The band, VCTRL and ICP code of each target are printed as
`target_MHZ_*`, and so is Kvco where the target locks.

`haifracmodel fit-filter --response FILE` fits the filter elements to the AC run of the model bench
and refuses a fit that misses the run by more than 0.5 dB anywhere from 10 kHz to 100 MHz.

`make model-benchmark` runs 1 ms of locked loop at 819.2 MHz with the design values and prints the
processor time (`benchmark_cpu_s`). It takes `--startup FILE` as well, and starts settled without it.

## Agreement with the transistor loop

`haifracmodel agree --params FILE --ratios FILE --measured FILE --band B --vctrl V` replays a
transistor run of the loop bench. Optional: `--step` (5e-9 s), `--window` (2e-6 s), and either
`--preset-frequency` (Hz), the core's own oscillator frequency at the preset, or
`--frequency-error`, the fraction by which it runs off the band table there. The files and the definition of `agreement_pct` are given in `model/loop_model.hpp`. The
model starts at the first divided edge of the ratios file with every filter node at the preset
VCTRL, takes each divided cycle's ratio from the file and sees the reference edges of the measured
file. With replayed ratios, a model whose own modulator would start one divided cycle late agrees
to 0.00 %, against 65 % with its own sequence (`make unit`, design values). A loop gain of 1.2
reads 8.8 %, and the continuous linear loop with the half-period delay gives 9.6 % for the same
definition, not 20 %.

## Random jitter

The random jitter is an estimate from simulated sensitivities and device noise. At tt the model
bench runs the noise decks of `benches/noise_common.sh` on the corner's blocks, and
`haifracmodel noise` carries each source through the linear loop of the Figures section. At the
other corners the bench prints a note and no `rj_ps`.

`haifracmodel noise-targets` takes four lock points from the band table: 640, 819.2 and 960 MHz,
and the target from 640 to 960 MHz (in 0.1 MHz steps) whose lock VCTRL is lowest. Each gets the
band that the search picks at VMID and the VCTRL where that band's curve meets the target.

### Runs

Every deck of a lock point holds bias, ldo, ring, lshift and outbuf as `ring_blocks` gives them,
at the band and VCTRL of that point. Two lock points run side by side, one ngspice each.

| Run | Deck | Result |
|---|---|---|
| warm | 1 us at 12.5 steps a cycle, node voltages saved | the state that the later runs start from |
| quiet, kicked | from the warm state, trap at 200 steps a cycle; the kicked run adds 25 kicks of 5 fC into STAGE1, triangles of 10 ps a side, alternating in sign, 8 cycles and 1/25 of one apart | h(x) in rad/C at 25 phases |
| stage noise | .noise with STAGE1 to 3, RAIL and VREG held by sources at the quiet run's voltages at each kick's phase | noise current into STAGE1, S_i(x, f) |
| tail noise | .noise with the stage nodes held at 0 V, so that the stage devices are off, and RAIL held at its mean over the quiet run | noise current into RAIL of the fixed and tuned tails with their bias chain and the bias block |
| gains | 30 cycles to settle and 60 counted at 50 steps a cycle, for +1 and -1 uA into RAIL, and for VREG held 5 mV above and below its level | Kt (Hz/A) and df/dVREG (Hz/V) |

Once a corner, beside these, the bench runs the regulator's noise (.noise of VREG with bias, ldo and the
ring at its operating point at each lock point), the pump's (both sources on, VCP held at each
lock VCTRL, the corner's bias and the trim at reset), the reference's (the 50 ohm source into the
pfd's REF input at VDD/2, integrated to 100 GHz and divided by the slope of the pump bench's 200 ps
edge), and a second kicked run of 2 fC at the first lock point. The decks carry no `klu` where they
run .noise.

The kicked and quiet runs take rising edges of STAGE1 at the middle of its swing. Each kick also
moves the rail and the regulator, so the ring's frequency creeps for tens of cycles after it. A
straight line is fitted through the lags of the kicked edges over the quiet ones, from 3 cycles
after one kick to a quarter cycle before the next, and the step between the lines on either side
of a kick is its phase shift. The alternating sign keeps the creep of one kick from adding to the
next. `haifracmodel isf` makes this extraction from the two runs' waveforms, refuses kicks that
leave a gap of more than 0.75 rad in the cycle, and writes each kick's bias point for the stage
noise deck. `rj_kick_linearity_pct` compares the rms of h at 5 fC with that at 2 fC.

### Sources

| Source | Output phase noise S_phi(f), one-sided |
|---|---|
| ring_stages | 3 [⟨h² S_w⟩ + ⟨h sqrt(S_i - S_w)⟩²] / (2 pi f)² through \|1/(1+G)\|², with S_w the density at the highest point up to 30 MHz and each kick weighted by its share of the cycle |
| ring_tail | Kt² S_I(f) / f² through \|1/(1+G)\|² |
| regulator | (df/dVREG)² S_V(f) / f² through \|1/(1+G)\|² |
| pump | (d S_w + d² S_flicker) \|Z\|² Kvco² / f² through \|1/(1+G)\|², with d the share of the reference cycle in which the pump is on |
| filter | 4kT R1 and 4kT R3 through their transfers to VCTRL with the pump open, then as the pump |
| reference | 2 σ² / fref, white up to fref/2, through \|2 pi fout G/(1+G)\|² |

The three stage nodes share one h(x), shifted by a third of the cycle, so the stage noise counts
three times. The ring's sources are scaled from the ring's measured frequency to the target's. The
pump's noise is weighted by its duty d because it reaches the filter only through the reset
overlap and the phase error. d is (reset_delay_ps + the mean phase error) fref, with the phase
error taken from the model over the last 5 us of a 60 us lock at the target, which also gives the
ICP code of G. The thermal noise is at 27 C. The rms jitter is sqrt(∫ S_phi df) / (2 pi fout) from
10 kHz to 25 MHz, and L(f) = S_phi / 2.

`haifracmodel noise --params FILE --inputs FILE` reads the bench's `noise.inputs`:
`reference_jitter_s` once, then for each lock point `target`, `target_mhz`, `band`, `vctrl_v`,
`ring_mhz`, `kt_hz_a`, `kvreg_hz_v` and the files `isf` (`time_s phase_rad h_rad_per_c`),
`stage_noise` (`kick f_hz density`), `tail_noise`, `vreg_noise` and `pump_noise` (`f_hz density`).
Densities are in A or V per root Hz. A missing name, file or kick, a number that does not parse or a
spectrum out of order fails the read.

| Figure | Definition |
|---|---|
| rj_ps | the worst lock point's rms jitter, all sources |
| rj_SOURCE_ps | each source at that lock point |
| rj_NAME_ps, rj_NAME_SOURCE_ps | each lock point (640, 819p2, 960, lowest_vctrl) |
| ring_l_NAME_10khz_dbc, _100khz_, _1000khz_ | the free-running ring's L(f), stages and tail with its chain |
| rj_NAME_tail_gain_mhz_ua, rj_NAME_vreg_gain_mhz_v | Kt and df/dVREG |

### Figures

Model bench at tt (`signoff sim model --corner tt` on 5f5efd6), with the extracted ring and the
schematic of the other blocks:

| Lock point | Band, VCTRL | rj | Stages | Tail | Regulator | Pump | Filter | L at 10 kHz, 100 kHz, 1 MHz |
|---|---|---|---|---|---|---|---|---|
| 640 MHz | 11, 0.922 V | 51.1 ps | 3.3 ps | 50.8 ps | 4.2 ps | 1.1 ps | 1.5 ps | -26.0, -51.3, -80.8 dBc/Hz |
| 819.2 MHz | 6, 0.945 V | 49.0 ps | 3.3 ps | 48.6 ps | 5.0 ps | 1.1 ps | 1.5 ps | -24.4, -49.7, -79.2 dBc/Hz |
| 960 MHz | 3, 0.887 V | 50.6 ps | 3.3 ps | 50.2 ps | 5.4 ps | 0.9 ps | 1.5 ps | -22.7, -48.0, -77.6 dBc/Hz |
| 923 MHz (lowest VCTRL) | 3, 0.787 V | 52.1 ps | 3.3 ps | 51.7 ps | 4.8 ps | 1.1 ps | 1.6 ps | -22.4, -47.7, -77.3 dBc/Hz |

The reference adds 0.01 ps (32 fs on each edge). The tail's noise current into RAIL is 1.04 nA/rtHz
at 10 kHz and 189 pA/rtHz at 1 MHz at every lock point, and the ring moves 0.68 to 1.02 MHz per uA of
it. The 2 fC and 5 fC kicks agree to 0.07 %. The noise runs took 644 processor seconds (noise_cpu_s).

Not counted: the phase detector's and the divider's own noise, and the modulator's quantization,
which is deterministic and is judged as the fractional spur. The sources are summed as
uncorrelated, although the bias block feeds both the regulator's reference and the ring's bias.

## Limits of the model

The pump has no compliance limit, so VCP may leave the supply in the release transient (down to
-0.05 V for 960 MHz with the model bench's parameters at tt). The event-driven model's oscillator has no noise. The random jitter is estimated apart from it, as above.
