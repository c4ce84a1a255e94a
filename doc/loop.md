# Loop benches

The transistor loop bench (`benches/loop.sh`, bench `loop` of `signoff/haifrac.toml`) closes the
whole synthesizer at one corner in ngspice. Every analog block between REF and CKOUT is the
schematic of its leaf, except the ring, which is its extracted layout with the parallel fingers
merged. The modulator is the RTL of `rtl/haifrac_mash.sv`, run by ngspice's d_cosim. The lock
word is 819.2 MHz (N = 16, X = 402652).

## Sequence

1. **Ring sweep.** bias, ldo, ring, lshift and outbuf (into 100 fF) run with VCTRL from a source,
   and 40 periods are counted from 70 ns, after the ring's bias node has settled.
   The band is searched at VCTRL = 0.875 V most significant bit first, as the band search does,
   and the nearer of the bands on either side of 819.2 MHz is kept. The chosen band is then run at
   the band table's other eight control points (0.45 to 1.30 V) in two decks side by side, and
   the preset is the control voltage that gives 819.2 MHz by linear interpolation. A band that
   does not reach the target inside 0.45 to 1.30 V fails the bench. Every sweep deck starts from
   its own DC operating point, where VREG is still recovering (design review, finding 45). In
   the CI run on 1249033, before the band table started warm, the chosen band read 0.10 to
   0.43 % (tt), 0.42 to 1.60 % (ss_hot) and 0.17 to 0.25 % (ff_cold) below the band table. The
   preset is only where the loop starts, and the core's own frequency there is measured again in
   the pre-run.
2. **Warm state.** bias, ldo, ring, lshift and outbuf into 100 fF start up from EN, which rises
   at 50 ns through 1 kohm, and run for 5 us (`warm_ns`) at the chosen band, with VCTRL held at
   the preset (`warm.sp`). A start from EN holds the ring's tail gate on IBF until FASTR falls,
   as in the chip, where a start from an operating point leaves the gate to follow IBF through
   its filter for microseconds. The deck uses the core's own instance names, KLU and a maximum
   step of 24 ps. The 100 CKINT periods from 4.8 us give `warm_mhz`, and the node voltages at the
   end are written by `wrnodev`. Every node becomes a line `.ic v(xcore.NODE)` of
   `warm_core.ic`, except VDD, VCTRL, CKOUT, EN's source and the band bits, which are ports of
   the core, the bench's or the filter's output. The bench fails if fewer than 100 nodes
   are left, or if VREG or the ring's nodes are missing.
3. **Core operating point.** The whole core's operating point is solved in two parts, the core
   without its divider and the divider alone with its clock at the level that the core gives it,
   because the divider's TSPC nodes have no DC state of their own. Their node voltages are
   written as node sets (`core.nodeset`), from which every later deck of the core starts. The
   node sets leave out the nodes that `.ic` lines hold, and the core's part is solved with the
   warm nodes held.
4. **Pre-run and drift run.** Two decks of the whole core run side by side, each with the phase
   detector disabled, the reference held low and the modulator started at 20 ns. The pre-run
   measures CKINT over cycles 30 to 130, which gives the core's frequency at the preset, runs to
   228 ns, and gives the first CKDIV edge after 203 ns. The drift run (`drift`) is the same deck
   run for 1050 ns (`drift_stop_ns`), with VCTRL held by the filter, and compares the period over
   CKINT rises 2 to 102 with that of 100 periods from 900 ns (`ring_drift_pct`).
5. **Locked run.** The same deck runs for 5 us. Up to that CKDIV edge it is the same circuit as
   the pre-run, so the edge falls at the same time. The phase detector is enabled 3 ns
   before it, and the reference rises 5 ns after it and every 20 ns from then on, so the loop is
   released with a 5 ns reference step and the first edge that the phase detector sees is
   CKDIV's. The run writes REF, CKDIV, the supply current, CKINT (`xcore.ckint`), CKOUT,
   P4..P0 at the divider's pins, VCTRL and the pump current to `loop.txt`. The pump current is
   read by a 0 V source between VCP and the filter's input.

Every deck of the whole core, the pre-run, drift run and locked run, holds VCP, VCTRL and the
R1-C1 node at the preset (`.ic`) and includes `warm_core.ic` after them. The ring and its
regulator therefore start where the warm deck left them. From a DC operating point VREG recovers
over about 2 us. At ss_hot it read 1.3887 V at 150 ns against 1.39997 V at 2.5 us, and the ring
sped up by 0.56 % over the 2 us after the pre-run had taken its frequency (design review,
finding 45). A ring deck at ss_hot started from the warm state read 825.09 MHz against the
825.00 MHz at which the cold run ended, and drifted 0.014 % over 0.4 us against 0.30 % from cold.

Every corner runs the whole transistor loop as above, in CI and in `make loop` (tt). The bench
prints `split = 0` and a `run:` line that names the whole transistor loop started from the warm
state. With `LOOP_RUN=split` (`make loop-split CORNER=tt`) the split run of `doc/loop_split.md`
takes the locked run's place. It is kept outside CI, and any other value of `LOOP_RUN` fails the
bench.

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
| warm_mhz | oscillator frequency at the end of the warm deck, over 100 CKINT periods from 2.3 us |
| preset_error_ppm | oscillator frequency in the core at the preset against 819.2 MHz, over CKINT cycles 30 to 130 of the pre-run |
| preset_against_warm_ppm | the same frequency against warm_mhz |
| ring_drift_pct | period over CKINT rises 2 to 102 of the drift run against the period over 100 rises from 900 ns, less one, in percent, positive when the ring speeds up |
| phase_error_ui | largest PFD phase error over the final 100 reference cycles, in periods of 819.2 MHz |
| phase_mean_ui | its mean |
| freq_error_ppm | frequency error of the divided clock from the least-squares slope of the phase residual, positive when fast |
| freq_error_raw_ppm | the same from the slope of the phase error itself |
| output_error_ppm | CKOUT frequency against N.f times the reference over the same cycles, positive when fast |
| phase_residual_ui | phase error less the modulator's own phase, largest deviation from its mean over the same cycles |
| settled_vctrl_v, vctrl_span_mv | time-weighted mean of VCTRL over the same cycles, and its peak-to-peak span |
| power_mw | mean supply power over the same cycles, logic buffers included |
| ref_edges, divr_edges | edges in the window; a slipped cycle shows as a differing count |
| count_errors, counted_cycles | divided cycles from the modulator's start whose CKINT edges differ from the commanded P, and the cycles counted |
| p_settle_ns | latest settling of P after its CKDIV edge, from the count tool |
| pump_slope_fc_ui, correction_sign_errors | pump charge of each of the final 100 reference cycles fitted against the phase error at its edge, and 1 where the slope does not take the sign of Kvco |
| cosim_retried_steps | analog steps that ngspice rejected after d_cosim had taken an input edge ("XSPICE time is behind vtime") |
| cosim_past_events, cosim_impossible_delays, cosim_past_outputs | d_cosim's other warnings: "simulated event is in the past", "output scheduled with impossible delay", "client simulator requested output in the past" |
| tran_points | ngspice's own count of time points of the locked run |
| run_cpu_s | processor seconds of the locked run |
| bench_cpu_s | processor seconds of the bench and of every run that it waited for |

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
modulator loads a word on the CKDIV edge that starts the cycle, and a tt run of the results
below confirms the alignment: every one of its 248 cycles holds its own word's count of CKINT
edges, while 199 of them differ from the word of the cycle before.

For the residual, the word of every divided cycle between the window's first CKDIV edge and
each later one is summed, and k times N.f is taken off at the k-th reference edge. That sum is
the modulator's phase in oscillator periods, which the loop cannot follow, and the phase error
less that sum is the loop's own error plus a constant. A slipped cycle shows in it as a jump of
about 16 UI. Its limit (row lock_residual, 0.15 UI) is four times the 0.038 UI that the settled
loop gave at tt, and half of a single cycle 0.3 UI off, which reads 0.297 UI. The same tt run
read 0.24 UI over the 100 cycles from 0.6 us after release and 0.10 UI from 1.8 us, as the R1-C1
tail decayed, so a loop that has not settled within the run fails the row.

The frequency error is the slope of the residual rather than of the raw phase error (design
review, finding 48), because the raw slope over 100 cycles carries about 21 ppm rms of the
modulator's own phase. On a whole run at tt that started cold, before the warm start, the
raw slope read -16.8 ppm and the residual's slope +1.66 ppm, against an output error of
1.63 ppm. Rows lock_frequency and lock_frequency_tt read freq_error_ppm and so judge the
residual's slope. Their limits are locked and unchanged, and their about-text still says
phase-error slope. Row lock_vctrl holds settled_vctrl_v inside the pull window of 0.55 to
1.20 V, and row lock_counted_cycles needs at least the 100 counted cycles that the lock rows
judge. Row loop_ring_drift holds ring_drift_pct within -0.05 to +0.05 %.

## Agreement with the model

The bench takes the blocks at the corner as the model bench does: the pump, phase detector and
filter (`blocks_pump` and `blocks_filter` of `benches/blocks_common.sh`), measured beside the
ring sweep, and the band table (`vco_table` of `benches/vco_common.sh`), which the vco and model
benches share. Only this last step waits for the table, so the transistor runs go on while it is
made. Every run of the table starts from the warm state of a 5 us deck of its own, started from EN, at its first
band and control point, and the run from band 0 reads band 0 at 0.45 V again at its end (row
vco_band0_repeat of the vco bench, at most 0.05 %). The table's first bands were read on a cold
ring before that (design review, finding 46). The measurement tools write two files from the
locked run:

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

The model sets its oscillator off the band table by the core's frequency at the preset from the
pre-run (agreement_frequency_error_ppm) and keeps that offset for the whole run, so a ring that
drifts after the pre-run departs from the model by its drift. In the whole run at ss_hot of the
CI run on aab54e2, which started cold, the offset was -7444 ppm, and the ring's drift alone
reproduced 12.7 to 14.7 % against the 11.83 % of model_agreement (design review, finding 45).
The warm start and row loop_ring_drift keep that drift out of the figure.

## Processor time

Every ngspice run of the bench is timed by `timed` (`benches/shared_common.sh`), which writes the
user and system seconds of the run to the log's `.cpu` file. The run is timed in a subshell of its
own, because bash's time also counts a background job of the same shell that ends meanwhile.
run_cpu_s is the locked run's figure. bench_cpu_s is read from bash's `times` at the end of the
bench and holds the bench's shell and every child that it waited for, so a shared run (the band
table, the pump and filter) counts only in the bench that made it. ngspice's own transient
analysis time is elapsed time, which under CI's load measured the load rather than the run
(design review, finding 47), and it is not read. `.ci/run` prints its wall time, and
`scripts/cpu_report.sh` prints loop.run_cpu_s at every corner and bench_cpu_s of every command
bench's run folder.

## Results of the cold-started runs

The runs below predate the warm start. Every deck started from a DC operating point, so the
pre-run read the core's frequency while VREG was still recovering, and there was no drift run.
Their freq_error_ppm is the slope of the raw phase error, and the time in the last row is
ngspice's transient analysis time, which is elapsed time. The figures of the warm-started runs
are in the README.

| Figure | tt | ss_hot | ff_cold | tt, first run |
|---|---|---|---|---|
| band, preset_vctrl_v | 5, 0.8267 V | 1, 1.1448 V | 12, 0.9331 V | 5, 0.8380 V |
| preset_error_ppm | -207.9 | 474.6 | -643.4 | -162.9 |
| kvco_mhz_v | 103.4 | 97.2 | 103.8 | 103.6 |
| phase_error_ui | 1.697 | 1.687 | 1.718 | 1.694 |
| freq_error_ppm, raw slope | -2.0 | -60.8 | -3.5 | -3.9 |
| output_error_ppm | 16.5 | -42.5 | 14.9 | 14.6 |
| phase_residual_ui | 0.041 | 0.047 | 0.049 | 0.038 |
| count_errors | 0 of 248 cycles | 0 of 248 cycles | 0 of 248 cycles | 0 of 248 cycles |
| power_mw | 3.02 | 2.62 | 3.58 | 3.00 |
| agreement_pct | 8.0 | 10.3 | 5.6 | 8.1 |
| cosim_retried_steps, other d_cosim warnings | 2, none | 0, none | 0, none | 3, none |
| tran_points, elapsed transient time (s) | 459939, 1691 | 391480, 1300 | 499966, 1835 | 460281, 1477 |

Every run is `signoff sim signoff/haifrac.toml loop --corner CORNER` on the schematic, one
corner at a time, started cold. The bias differs between them. The first tt run had the first
cut's start-up, which releases on VBG. The ss_hot and ff_cold runs had the release on a copy of
the core current (at 0.35 and 0.4 of the beta current), and the final tt run had, in addition,
the compensated VMID follower. The tt and ff_cold figures are the bench's own. The ss_hot run
predates the agreement, and the first tt run predates the output, residual and count tools and
the agreement. For those, the figures were taken afterwards from the run's own files with the
same tools, and the blocks for the agreement were measured on the run's own netlists at its
corner.

## Operating point

Every deck starts from a DC operating point. Where ngspice's gmin and source stepping both fail,
it falls back to a transient operating point, which took over ten minutes on these decks and can
leave the bias unsettled. The decks cut that fallback to 2 ns (`optran`), and a run that needed it
fails with a message that names the deck. With the first cut's bias start-up this was the case at
ff_cold, where the bandgap had a second state, and the start-up now releases on the core current.
The divider's TSPC nodes still left gmin and source stepping of the whole core from zero failing
in most runs at ff_cold, which the node sets of step 3 avoid. A correction of the preset by a
second pre-run was dropped because that run's operating point did not converge at tt.

The `.ic` lines of a whole-core deck hold their nodes while ngspice solves the operating point and
release them when the transient starts. The bias and the divider are therefore solved around
the warm ring and regulator and the preset on the filter.

## Co-simulation

The modulator runs as a Verilated model (`ngspice vlnggen`), with one input vector
{start, CKDIV} and one output vector P. d_cosim cannot go back in time. When ngspice rejects an
analog step after an input edge has already reached the model, the edge stays applied at the
rejected time, up to one time step (24 ps) early, and ngspice prints "XSPICE time is behind
vtime" for each retried step. The modulator only changes P on that edge, and the divider reads P
several nanoseconds later, so the loop's figures do not move. The count is printed as
`cosim_retried_steps`, and d_cosim's other warnings each have a count of their own. Icarus's
shim stops such a run with a time-reversal error, which is why the transistor loop uses
Verilator.

Any event-driven element in a deck roughly doubles ngspice's time points on this circuit (more
rejected steps), which was measured by removing the modulator and its bridges: 1834 against 3545
points over the same 40 ns. That cost is part of every loop run.

## Intermediate loops

`benches/loop_behavioural.sh` closes the loop with a behavioural oscillator (d_osc), divider and
phase detector in Verilog and the plan's filter of ideal elements, in about ten seconds.
`benches/loop_swap.sh 1` puts bias, pfd, cp and lpf in as transistors, and `benches/loop_swap.sh 2`
adds ldo, ring, lshift and outbuf, with the divider still behavioural. Both use the same timeline.
