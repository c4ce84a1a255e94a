# Loop benches

The transistor loop bench (`benches/loop.sh`, bench `loop` of `signoff/haifrac.toml`) closes the
whole synthesizer at one corner in ngspice. Every analog block between REF and CKOUT is the
schematic of its leaf, and the modulator is the RTL of `rtl/haifrac_mash.sv`, run by ngspice's
d_cosim. The lock word is 819.2 MHz (N = 16, X = 402652).

## Sequence

1. **Ring sweep.** bias, ldo, ring, lshift and outbuf (into 100 fF) run with VCTRL from a source,
   and 40 periods are counted from 70 ns, after the ring's bias node has settled.
   The band is searched at VCTRL = 0.875 V most significant bit first, as the band search does,
   and the nearer of the bands on either side of 819.2 MHz is kept. The chosen band is then run at
   0.45, 0.65, 1.1 and 1.3 V, and the preset is the control voltage that gives 819.2 MHz by linear
   interpolation. A band that does not reach the target inside 0.45 to 1.30 V fails the bench.
2. **Pre-run.** The whole core starts from its operating point with VCP, VCTRL and the R1-C1
   node at the preset (`.ic`), the phase detector disabled and the reference held low. The
   modulator is started at 20 ns. The run measures CKINT over 100 cycles, which gives the
   preset's frequency error in the core (`preset_error_ppm`), runs to 228 ns, and gives the first
   CKDIV edge after 203 ns. Its first 100 ns give the projection of the whole run.
3. **Locked run.** The same deck runs for 5 us. Up to that CKDIV edge it is the same circuit as
   the pre-run, so the edge falls at the same time. The phase detector is enabled 3 ns
   before it, and the reference rises 5 ns after it and every 20 ns from then on, so the loop is
   released with a 5 ns reference step and the first edge that the phase detector sees is
   CKDIV's.

The release and the step coincide because the R1-C1 zero gives the step response a tail with a
time constant of about 1.2 us. With the step applied 1.3 us after release, that tail alone moved
the frequency figure near 100 ppm. The reference is held low until the step because a predicted
edge was 7 ns off in the first transistor run: with reference edges in the pre-run, the two runs
took different time steps and their divided clocks drifted apart before release.

## Stimulus and loads

| Signal | Source |
|---|---|
| REF | piecewise-linear source with 200 ps edges, low until the step, through 50 ohm |
| PFDEN | step 3 ns before the first CKDIV edge after release, through a sky130_fd_sc_hd__buf_2 |
| P4..P0 | modulator outputs through dac bridges (100 ps edges) and sky130_fd_sc_hd__buf_2 cells |
| CKDIV to the modulator | adc bridge at VDD/2 |
| CKOUT | 100 fF |
| EN, PRESET, BAND3..BAND0 | tied to VDD or VSS |

The time step is at most 24 ps, at least 50 steps a cycle of the output.

## Figures

| Figure | Meaning |
|---|---|
| band, preset_vctrl_v, kvco_mhz_v | result of the ring sweep |
| preset_error_ppm | oscillator frequency in the core at the preset against 819.2 MHz, before release |
| phase_error_ui | largest PFD phase error over the final 100 reference cycles, in periods of 819.2 MHz |
| phase_mean_ui | its mean |
| freq_error_ppm | frequency error of the divided clock from the least-squares slope of the phase error, positive when fast |
| power_mw | mean supply power over the same cycles, logic buffers included |
| ref_edges, divr_edges | edges in the window; a slipped cycle shows as a differing count |
| cosim_early_edges | input edges that reached the RTL before ngspice rejected the analog step in which they fell |
| tran_points, tran_cpu_s | ngspice's own count of time points and transient analysis time of the locked run |
| projection_min | the first 100 ns of the pre-run scaled to 5 us |

The phase error is measured from the REF pin of the core (after 50 ohm) to CKDIV, both at VDD/2,
by `build/bin/loopmeasure`. The modulator's own excursion is within about 2 UI for this word, so
the lock rows leave about 0.5 UI for settling and static offset.

## Operating point

Every deck starts from a DC operating point. Where ngspice's gmin and source stepping both fail,
it falls back to a transient operating point, which took over ten minutes on these decks and can
leave the bias unsettled. The decks cut that fallback to 2 ns (`optran`), and a run that needed it
fails with a message that names the deck. This is the case at ff_cold for the oscillator sweep,
whose operating point does not converge with or without a kick on a ring node, with nodesets on
the ring and the references, or with a shunt resistance on every node. A correction of the preset
by a second pre-run was dropped because that run's operating point did not converge at tt.

## Co-simulation

The modulator runs as a Verilated model (`ngspice vlnggen`), with one input vector
{start, CKDIV} and one output vector P. d_cosim cannot go back in time. When ngspice rejects an
analog step after an input edge has already reached the model, the edge stays applied at the
rejected time, up to one time step (24 ps) early, and ngspice prints "XSPICE time is behind
vtime". The modulator only changes P on that edge, and the divider reads P several nanoseconds
later, so the loop's figures do not move. The count is printed as `cosim_early_edges`. Icarus's
shim stops such a run with a time-reversal error, which is why the transistor loop uses Verilator.

Any event-driven element in a deck roughly doubles ngspice's time points on this circuit (more
rejected steps), which was measured by removing the modulator and its bridges: 1834 against 3545
points over the same 40 ns. That cost is part of every loop run.

## Intermediate loops

`benches/loop_behavioural.sh` closes the loop with a behavioural oscillator (d_osc), divider and
phase detector in Verilog and the plan's filter of ideal elements, in about ten seconds.
`benches/loop_swap.sh 1` puts bias, pfd, cp and lpf in as transistors, and `benches/loop_swap.sh 2`
adds ldo, ring, lshift and outbuf, with the divider still behavioural. Both use the same timeline.
