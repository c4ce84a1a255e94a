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
   the band table's other eight control points (0.45 to 1.30 V) in two decks side by side, and
   the preset is the control voltage that gives 819.2 MHz by linear interpolation. A band that
   does not reach the target inside 0.45 to 1.30 V fails the bench. Every sweep deck starts from
   its own operating point, and in the CI run on 1249033 the chosen band read 0.10 to 0.43 % (tt),
   0.42 to 1.60 % (ss_hot) and 0.17 to 0.25 % (ff_cold) below the band table, which is counted
   after microseconds of running ring. The regulator needs about a microsecond to recover from a
   step of the ring's current, which is the likely cause; it was not run down further.
2. **Pre-run.** The whole core starts from its operating point with VCP, VCTRL and the R1-C1
   node at the preset (`.ic`), the phase detector disabled and the reference held low. The
   modulator is started at 20 ns. The run measures CKINT over 100 cycles, which gives the
   preset's frequency error in the core (`preset_error_ppm`), runs to 228 ns, and gives the first
   CKDIV edge after 203 ns. Its first 100 ns give the projection of the whole run.
3. **Locked run.** The same deck runs for 5 us. Up to that CKDIV edge it is the same circuit as
   the pre-run, so the edge falls at the same time. The phase detector is enabled 3 ns
   before it, and the reference rises 5 ns after it and every 20 ns from then on, so the loop is
   released with a 5 ns reference step and the first edge that the phase detector sees is
   CKDIV's. The run writes REF, CKDIV, the supply current, CKINT (`xcore.ckint`), CKOUT and
   P4..P0 at the divider's pins to `loop.txt`.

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
| output_error_ppm | CKOUT frequency against N.f times the reference over the same cycles, positive when fast |
| phase_residual_ui | phase error less the modulator's own phase, largest deviation from its mean over the same cycles |
| power_mw | mean supply power over the same cycles, logic buffers included |
| ref_edges, divr_edges | edges in the window; a slipped cycle shows as a differing count |
| count_errors, counted_cycles | divided cycles from the modulator's start whose CKINT edges differ from the commanded P, and the cycles counted |
| p_settle_ns | latest settling of P after its CKDIV edge, from the count tool |
| cosim_retried_steps | analog steps that ngspice rejected after d_cosim had taken an input edge ("XSPICE time is behind vtime") |
| cosim_past_events, cosim_impossible_delays, cosim_past_outputs | d_cosim's other warnings: "simulated event is in the past", "output scheduled with impossible delay", "client simulator requested output in the past" |
| tran_points, tran_cpu_s | ngspice's own count of time points and transient analysis time of the locked run |
| projection_min | MOSFETs times the pre-run's time points of the first 100 ns scaled to 5 us, times a constant per MOSFET and point (`doc/loop_split.md`) |

The phase error is measured from the REF pin of the core (after 50 ohm) to CKDIV, both at VDD/2,
by `build/bin/loopmeasure`. The modulator's own excursion is within about 2 UI for this word, so
the lock rows leave about 0.5 UI for settling and static offset.

The output error is a least-squares fit of consecutive CKOUT rising edges against their count,
between the first and last reference edge of the window, against N.f = 16 + 402652/1048573 times
the reference. A missing or extra output pulse therefore moves it by about 900 ppm, and a divider
that counts 17 for 16 moves it by about 6 %. Note that the divided clock's own frequency
(freq_error_ppm) cannot see a miscount, because the loop holds CKDIV on the reference whatever
the divider does.

The count errors come from `build/bin/countcheck`, which takes the word on P halfway through
each divided cycle as the ratio of that cycle. The residual uses the same convention. The
modulator loads a word on the CKDIV edge that starts the cycle, and the tt run confirms the
alignment: every one of its 248 cycles holds its own word's count of CKINT edges, while 199 of
them differ from the word of the cycle before.

For the residual, the word of every divided cycle between the window's first CKDIV edge and
each later one is summed, and k times N.f is taken off at the k-th reference edge. That sum is
the modulator's phase in oscillator periods, which the loop cannot follow, and the phase error
less that sum is the loop's own error plus a constant. A slipped cycle shows in it as a jump of
about 16 UI. Its limit (row lock_residual, 0.15 UI) is four times the 0.038 UI that the settled
loop gave at tt, and half of a single cycle 0.3 UI off, which reads 0.297 UI. The same tt run
read 0.24 UI over the 100 cycles from 0.6 us after release and 0.10 UI from 1.8 us, as the R1-C1
tail decayed, so a loop that has not settled within the run fails the row.

## Agreement with the model

The bench takes the blocks at the corner as the model bench does: the pump, phase detector and
filter (`blocks_pump` and `blocks_filter` of `benches/blocks_common.sh`), measured beside the
ring sweep, and the band table (`vco_table` of `benches/vco_common.sh`), which the vco and model
benches share. Only this last step waits for the table, so the transistor runs go on while it is
made. The
measurement tools write two files from the locked run:

| File | One line a | Columns |
|---|---|---|
| `ratios.txt` | divided cycle | its first CKDIV edge (s), its ratio |
| `phases.txt` | reference edge | its time (s), the nearest CKDIV edge less that time (s) |

`ratios_release.txt` holds the lines of `ratios.txt` from the release edge on.
`haifracmodel agree` starts the model at that edge with the filter at the preset, the chosen band
and the core's own frequency at the preset (`--preset-frequency`, from the pre-run), replays
those ratios against the same reference edges, and prints agreement_pct, the largest difference
of the two phase errors over the 2 us after the step as a share of the 5 ns step. Ratios shifted
by one cycle against their edges read 90 % on the tt run's files, against 8.1 % as recorded.

## Results

| Figure | tt | ss_hot | ff_cold | tt, first run |
|---|---|---|---|---|
| band, preset_vctrl_v | 5, 0.8267 V | 1, 1.1448 V | 12, 0.9331 V | 5, 0.8380 V |
| preset_error_ppm | -207.9 | 474.6 | -643.4 | -162.9 |
| kvco_mhz_v | 103.4 | 97.2 | 103.8 | 103.6 |
| phase_error_ui | 1.697 | 1.687 | 1.718 | 1.694 |
| freq_error_ppm | -2.0 | -60.8 | -3.5 | -3.9 |
| output_error_ppm | 16.5 | -42.5 | 14.9 | 14.6 |
| phase_residual_ui | 0.041 | 0.047 | 0.049 | 0.038 |
| count_errors | 0 of 248 cycles | 0 of 248 cycles | 0 of 248 cycles | 0 of 248 cycles |
| power_mw | 3.02 | 2.62 | 3.58 | 3.00 |
| agreement_pct | 8.0 | 10.3 | 5.6 | 8.1 |
| cosim_retried_steps, other d_cosim warnings | 2, none | 0, none | 0, none | 3, none |
| tran_points, tran_cpu_s | 459939, 1691 | 391480, 1300 | 499966, 1835 | 460281, 1477 |
| projection_min | 27.6 | 19.5 | 37.2 | 23.7 |

Every run is `signoff sim signoff/haifrac.toml loop --corner CORNER` on the schematic, one
corner at a time. The bias differs between them. The first tt run had the first cut's start-up,
which releases on VBG. The ss_hot and ff_cold runs had the release on a copy of the core current
(at 0.35 and 0.4 of the beta current), and the final tt run had, in addition, the compensated
VMID follower. The tt and ff_cold figures are the bench's own. The ss_hot run predates the
agreement, and the first tt run predates the output, residual and count tools and the agreement.
For those, the figures were taken afterwards from the run's own files with the same tools, and
the blocks for the agreement were measured on the run's own netlists at its corner.

## Operating point

Every deck starts from a DC operating point. Where ngspice's gmin and source stepping both fail,
it falls back to a transient operating point, which took over ten minutes on these decks and can
leave the bias unsettled. The decks cut that fallback to 2 ns (`optran`), and a run that needed it
fails with a message that names the deck. With the first cut's bias start-up this was the case at
ff_cold, where the bandgap had a second state. Since the start-up releases on the core current,
every deck of the bench reaches its operating point at the three corners. A correction of the
preset by a second pre-run was dropped because that run's operating point did not converge at tt.

A corner whose projection passes 30 minutes runs the split run in place of the whole run. The
projection and the split run are described in `doc/loop_split.md`.

## Co-simulation

The modulator runs as a Verilated model (`ngspice vlnggen`), with one input vector
{start, CKDIV} and one output vector P. d_cosim cannot go back in time. When ngspice rejects an
analog step after an input edge has already reached the model, the edge stays applied at the
rejected time, up to one time step (24 ps) early, and ngspice prints "XSPICE time is behind
vtime" for each retried step. The modulator only changes P on that edge, and the divider reads P
several nanoseconds later, so the loop's figures do not move. The count is printed as
`cosim_retried_steps`, and d_cosim's other warnings each have a count of their own. Icarus's shim stops such a run with a
time-reversal error, which is why the transistor loop uses Verilator.

Any event-driven element in a deck roughly doubles ngspice's time points on this circuit (more
rejected steps), which was measured by removing the modulator and its bridges: 1834 against 3545
points over the same 40 ns. That cost is part of every loop run.

## Intermediate loops

`benches/loop_behavioural.sh` closes the loop with a behavioural oscillator (d_osc), divider and
phase detector in Verilog and the plan's filter of ideal elements, in about ten seconds.
`benches/loop_swap.sh 1` puts bias, pfd, cp and lpf in as transistors, and `benches/loop_swap.sh 2`
adds ldo, ring, lshift and outbuf, with the divider still behavioural. Both use the same timeline.
