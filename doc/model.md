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

## Limits of the model

The pump has no compliance limit, so VCP may leave the supply in the release transient (down to
-0.05 V for 960 MHz with the model bench's parameters at tt). The oscillator has no noise, so the model prints no random jitter.
