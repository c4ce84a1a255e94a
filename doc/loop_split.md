# Split run of the loop bench

The split run takes the place of the loop bench's locked run (`doc/loop.md`) when the bench runs
with `LOOP_RUN=split` (`make loop-split CORNER=tt`). It is kept outside CI, where every corner
runs the whole transistor loop. It is a settling run with a behavioural oscillator and divider for
the same 5 us, and ten reference cycles of the whole transistor loop started in lock. The ring
sweep, the warm state, the core's operating point, the pre-run and the drift run are those of the
whole run, and the transistor cycles start from the same warm state. The bench prints
`split = 1` and two `run:` lines that name the run behind each figure.

## Settling run

bias, pfd, cp and lpf are the schematics of the core, taken from `analog/haifrac_core.spice` with
the instances of ldo, ring, lshift, outbuf and the divider removed. Diode-connected devices of
the ring's and the regulator's input sizes sink the bias currents that those blocks took.

| Part | Model |
|---|---|
| oscillator | d_osc on VCTRL, the chosen band's nine points of the loop bench's own ring sweep, scaled so that the preset gives the core's own frequency from the pre-run; 0.15 pF on VCTRL for the ring's input |
| divider and retimer | `benches/loop_split.sv` in d_cosim around `rtl/haifrac_mash.sv`; the word loaded on a CKDIV edge is counted in the cycle that this edge starts, as in the transistor divider |
| CKINT to CKDIV delay | the d_cosim output delay, from a run of the transistor divider alone at 819.2 MHz with P at 16, loaded by the pfd (`divider_delay_ps`) |

The run has the whole run's timeline: modulator start at 20 ns, release with a 5 ns reference
step after a behavioural pre-run that finds the divided clock's phase, and 5 us in all. It gives
phase_error_ui, phase_mean_ui, freq_error_ppm and freq_error_raw_ppm (the slopes of the residual
and of the raw phase error, as in the whole run), output_error_ppm (from the oscillator's edges),
phase_residual_ui and agreement_pct. Its power and edge counts are not printed. settled_vctrl_v
is the settling run's VCTRL at the settled state that the transistor cycles start from, and
vctrl_span_mv is not printed.

## Transistor cycles

The whole core runs from its operating point with VCP, VCTRL and the R1-C1 node set (`.ic`) to
the settling run's values 1 ns before the reference edge nearest 4.5 us, or before its divided
edge where that comes first. The ring and its regulator start from the warm state
(`warm_core.ic`), and the rest of the core from the core's node sets, as in the whole run. A
pre-run with the phase detector disabled gives the first CKDIV edge after 153 ns. From that
edge, `benches/loop_replay.sv` plays the settling run's words from the divided cycle that began
at the chosen edge (`p_replay.mem`), and the reference rises at the settled phase error before
it, then every 20 ns for ten cycles. The phase detector is
enabled 3 ns ahead of the first of the two edges. A 0 V source between VCP and the filter's
input reads the pump current. It is placed on the filter's side because on the pump's side the
operating point at ff_cold failed source stepping.

| Run | Reference |
|---|---|
| centred | at the settled phase |
| late | 0.5 UI (0.61 ns) later |
| early | 0.5 UI earlier |

| Figure | Meaning |
|---|---|
| count_errors, counted_cycles | divided cycles from the first edge after release whose CKINT count differs from P, over the three runs |
| pump_charge_centred_fc, pump_charge_late_fc, pump_charge_early_fc | net pump charge into the filter from the enable to the end of each run |
| correction_sign_errors | offset runs whose charge less the centred run's does not pull the phase back (0 to 2) |
| power_mw | mean supply power of the centred run over its ten cycles |
| cycles_phase_error_ui | largest phase error of the centred run over its last nine cycles |

A late reference leaves the divided clock ahead, so the late run must draw charge that slows
the oscillator and the early run must add charge that speeds it up. The sign of the slope of
the band's frequency against VCTRL (`kvco_mhz_v`) gives which sign of charge that is. Each run
is compared with the centred run because the modulator's own phase over ten cycles is of the
same size as the offset.

The whole run reads the pump current through the same source and prints correction_sign_errors
as well. There, the pump charge of each of the final 100 reference cycles is fitted against the
phase error at its edge, and the slope (`pump_slope_fc_ui`) must have the sign of Kvco.

## Processor time

| Figure | Run |
|---|---|
| settling_tran_points, settling_cpu_s | settling run |
| cycles_tran_points, cycles_cpu_s | the cycles pre-run and the three cycles runs together |

The seconds are processor seconds of the timed runs, as in the whole run, so the three cycles
runs count in full although they run side by side. A deck run a second time counts only its
second run. The split run prints bench_cpu_s as the whole run does, and no run_cpu_s.
d_cosim's warnings are counted over the settling and cycles runs together.

## Operating point

With the netlists of the ring configuration and the 1.8 pF C2, the whole loop deck's operating
point at ff_cold failed gmin and source stepping, with ngspice reporting the modulator clock's
bridge ("Convergence problems at node (clock)"). A hysteresis window on the bridge did not help,
and neither did an AND gate after it, which moved the report to the bridge's own output. The
bridge therefore reads the product of CKDIV and a step to VDD at 1 ns (`bclock`), so that it sees
0 V at the operating point. The modulator holds P at 16 until its first clock edge in either case,
and its start at 20 ns is unchanged.

The divider delay deck starts its clock high for the same reason: from low, the divider's
operating point at ff_cold failed gmin and source stepping.

With the pump trim and the ring's bias share, the operating point at ff_cold failed gmin and
source stepping again, first in the pre-run and then, with the extracted ring, in the transistor
cycles' pre-run, and a copy of the same deck converged or not with the order of its subcircuits.
With the run folder's settings the cycles' deck converges with VCP, VCTRL and the zero node at
the pre-run's preset (0.834 V) and fails at the settled state (0.846 V), and a 1 Tohm shunt on
every node, more gmin and source steps or a larger gmin do not change that. A transistor-cycle
deck whose operating point falls back to the transient one therefore runs once more with VCTRL
alone started at the preset (`run_deck` in `benches/loop_common.sh`). C3 is under 1 % of the
filter's capacitance, so VCTRL follows VCP through R3 within about 10 ns and moves VCP by about
0.1 mV. Once a deck has needed this, every later transistor-cycle deck of the bench starts that
way from the outset. The bench prints the number of decks run twice as `op_retries` and of those
started at the preset from the outset as `op_started_at_preset`. The decks of the whole core
use ngspice's default linear solver, because with KLU the ff_cold operating point failed
(Failures, Loop benches). The settling deck, the warm deck and the ring sweeps use KLU.
The three offset decks (centred, late and early) run side by side, one ngspice each.

## Results of the cold-started runs

Every run below predates the warm start. Each deck started from a DC operating point, and the
pre-run read the core's frequency at the preset while VREG was still recovering. Their
freq_error_ppm is the slope of the raw phase error, and the last row is ngspice's transient
analysis time, which is elapsed time.

The whole tt run is `signoff sim signoff/haifrac.toml loop --corner tt` on the schematic before
the merge of the pump trim and the ring's bias share. The split runs ran the bench's split run on
the same netlists and the same sweep results (band, preset, band table and block parameters) as
a whole run at that corner, with the choice forced, in ngspice without the sign-off's
initialisation file. The ff_cold whole-run column is the earlier sign-off run of the project's
README, on older netlists.

| Figure | tt whole | tt split | ff_cold split | ff_cold whole, earlier |
|---|---|---|---|---|
| phase_error_ui | 1.687 | 1.740 | 1.716 | 1.718 |
| phase_mean_ui | 0.028 | 0.063 | 0.041 | |
| freq_error_ppm, raw slope | -2.5 | 59.4 | 44.1 | 41.1 |
| output_error_ppm | 16.1 | 32.7 | 17.3 | 13.8 |
| phase_residual_ui | 0.033 | 0.051 | 0.049 | 0.048 |
| agreement_pct | 7.4 | 1.7 | 1.7 | 4.5 |
| count_errors | 0 of 248 | 0 of 30 | 0 of 30 | 0 of 248 |
| correction_sign_errors | 0 (55.9 fC/UI) | 0 | 0 | |
| pump charge centred, late, early (fC) | | -33.7, -250.8, 181.3 | -38.8, -271.4, 193.6 | |
| power_mw | 3.019 | 3.029 | 3.592 | 3.58 |
| divider_delay_ps, oscillator_scale_ppm | | 68.3, -3133 | 54.1, 394 | |
| elapsed transient time (s) | 1697 | 152 + 367 | 179 + 387 | 1835 |

The settling run follows the whole run closely. At tt its phase error, taken in blocks of 20
reference cycles against the whole run's, differs by 0.2 UI in the first 0.4 us and by under
0.04 UI over the final 100 cycles. Over that window a difference of 0.04 UI moves the frequency
figure by about 25 ppm, which is the size of the difference in freq_error_ppm. The modulator's
words are the same in both runs cycle for cycle. The centred transistor cycles at tt repeat the
settling run's phase errors at the same edges within 0.03 to 0.08 UI, so the whole loop does
start in lock, and the two offset runs move the pump charge by -217 fC and +215 fC.
