# Haifrac

Haifrac is a fractional-N clock synthesizer IP for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N.f = 12.8 to 19.2 and delivers 640 to 960 MHz in steps of 47.68 Hz into a 100 fF
load. A charge-pump loop with a 1 MHz bandwidth drives a three-stage current-starved ring on its
own regulated supply, tuned coarsely by a 4-bit switched MIM bank. The feedback divider is an
extended-range 2/3 chain whose ratio is set every divided cycle by a Hosseini-Kennedy MASH 1-1-1,
whose three 20-bit stages feed back a = 3 so that every constant word has a period of exactly
(M - a)^3 = 1048573^3 without dither. Control logic in SystemVerilog starts the blocks, searches
the band, releases the loop and watches lock, and C bring-up code sets a frequency through its
registers.

```
 REF (50 ohm) --> pfd --UP/DN--> cp --VCP--> lpf --VCTRL--> ring --CKR--> lshift --CKBUF--> outbuf --> CKOUT (100 fF)
                   ^ PFDEN                   ^ PRESET,VMID   ^  ^ BAND[3:0]    |
                   | DIVR = CKDIV            |               |  +-- VREG <-- ldo <-- VREF --- bias (IB_*, VREF, VMID)
                   +-- divider + retimer <---------- CKINT ---------------------+
                          ^ P[4:0]       | CKDIV, CKQ
                          +-- logic: mash, sequencer, band search, lock detector, registers <-- register port
```

## Results

The ring is simulated from its extracted layout (Magic, capacitance only) in every bench that holds
it. The other blocks are hand-written SPICE with junction areas and estimated wire loads, marked
schematic. All run in ngspice 45 with the kit's models. Figures marked model come from the
event-driven loop model around the Verilated logic, with its block parameters measured at the
same corner. Each names the run that made it. A figure in bold misses its limit and stands in
`signoff/pending` with its reason.

### Lock on transistors

The loop at 819.2 MHz, released from its own ring sweep with a 5 ns reference step, as the whole
transistor loop at every corner: every block between REF and CKOUT as transistors, the ring from
its extracted layout, 5 us from release (`doc/loop.md`). Every deck of the whole core starts from a
warm state: a 5 us deck from EN of bias, regulator, ring, level shifter and output buffer at the chosen
band and preset, whose node voltages become the core's initial conditions, so the regulator and
ring start settled rather than from a DC operating point. The bench reads the ring's drift over
the first microsecond of a run of the core with the phase detector off (row loop_ring_drift).
Every corner takes the whole run by a fixed rule; the split run of `doc/loop_split.md`, with a
behavioural oscillator in its settling run, is kept outside CI (`make loop-split`). Run: the loop
bench in `bash .ci/run` on a clean clone of 167e8bb, 2026-12-25, extracted ring, warm start. The
operating point of every deck starts from node sets of the core without its divider and of the
divider alone, since the divider's TSPC nodes have no DC state of their own (`doc/failures.md`).

| Figure | tt | ss_hot | ff_cold | Limit (row) |
|---|---|---|---|---|
| PFD phase error, final 100 cycles | 1.681 UI | 1.654 UI | 1.695 UI | at most 2.5 UI (lock_phase, lock_phase_tt) |
| Frequency error, slope of the phase residual | 2.48 ppm | 1.98 ppm | 1.44 ppm | -100 to 100 ppm (lock_frequency, lock_frequency_tt) |
| The same from the raw phase error's slope | -15.98 ppm | -16.48 ppm | -17.02 ppm | none |
| Oscillator against N.f times 50 MHz | 2.42 ppm | 1.96 ppm | 1.13 ppm | -100 to 100 ppm (lock_output, lock_output_tt) |
| Phase residual after the modulator's own phase | 0.031 UI | 0.019 UI | 0.040 UI | at most 0.15 UI (lock_residual) |
| Settled VCTRL, and its span over the window | 0.808 V, 23.2 mV | 0.959 V, 16.6 mV | 0.833 V, 33.4 mV | 0.55 to 1.20 V (lock_vctrl) |
| Divided cycles counted, miscounted | 248, 0 | 247, 0 | 248, 0 | at least 100 (lock_counted_cycles), 0 (lock_count) |
| Pump charge against the phase error, wrong sign | 0 | 0 | 0 | 0 (lock_correction) |
| Supply power, locked | 4.16 mW | 3.68 mW | 4.75 mW | at most 25 mW at tt (power) |
| Ring's drift over the first microsecond | +0.012 % | +0.043 % | +0.012 % | -0.05 to 0.05 % (loop_ring_drift) |
| Model against the run, phase-step response | 9.23 % | 8.23 % | 8.46 % | at most 20 % (model_agreement) |
| Model's oscillator against the core's, at the preset | -1451 ppm | -670 ppm | 5 ppm | none |
| Band and preset, ring sweep | 5 at 0.810 V | 3 at 0.987 V | 9 at 0.834 V | 0.45 to 1.30 V |
| Warm state's frequency; core at the preset against it | 819.47 MHz; 265 ppm | 824.37 MHz; 381 ppm | 819.59 MHz; 116 ppm | none |
| Core at the preset against 819.2 MHz (preset_error_ppm) | 589 ppm | 6698 ppm | 590 ppm | none |
| Decks run again from the preset's VCTRL | 0 | 0 | 0 | none |
| Processor time of the locked run; of the bench | 2283 s; 3370 s | 1971 s; 3106 s | 2537 s; 3741 s | none |

The frequency error is the slope of the phase residual, after the modulator's own phase; the
slope of the raw phase error carries about 21 ppm rms of that phase over 100 cycles and is printed
beside it. The lock rows read the final 100 reference cycles of the run released with the step;
the plan's two runs side by side, 100 cycles with no step for the lock rows and the step run for
model_agreement, are not built yet (`signoff/pending`, lock_on_transistors). The ring sweep that
finds the preset still starts each deck from its operating point, so the core's frequency at the
preset differs from 819.2 MHz by preset_error_ppm; the loop pulls in from there, and the model
starts from the core's own frequency at the preset.

Before the warm start (CI on aab54e2, every deck from a DC operating point; tt and ff_cold from the
split run's behavioural settling run, ss_hot from the whole run) the same figures read:
PFD phase error 1.708, 1.594 and 1.717 UI, frequency error 30.7, -49.8 and 29.2 ppm (raw slope),
output error 3.5, -31.7 and 1.8 ppm, residual 0.049, 0.039 and 0.065 UI and model_agreement 1.62,
11.83 and 1.79 % at tt, ss_hot and ff_cold. At ss_hot the cold regulator let the ring speed up by
0.56 % over 2 us after the pre-run had read its frequency, which the model, started from that
frequency, could not follow (`doc/failures.md`). The warm start brought model_agreement there from
11.83 to 8.23 % and the model's start from -7444 to -670 ppm. At tt and ff_cold the figure rose from
1.62 and 1.79 % to 9.23 and 8.46 %; the run that it is judged against there now holds the
transistor ring, where it was the settling run's behavioural oscillator, which follows VCTRL at
once. The remaining gap has not been taken apart. Two suspects are known: the model leaves out the ring's
control lag (`signoff/pending`, control_lag), and at tt the band table's band 5 lies 1451 ppm off
the core's own frequency at the preset, while the table's band 0 moves by 0.2 to 0.4 % within its
run (vco_band0_repeat, `doc/failures.md`). How much of each figure either makes has not been
measured.

### Loop model

Run: the model bench (`benches/model.sh`) in `bash .ci/run` on a clean clone of 167e8bb,
2026-12-25 (model, with the pump at ICP 0, reset delay, filter and band table measured at the
corner, extracted ring). One figure each for targets of 640, 800 and 960 MHz.

| Figure | tt | ss_hot | ff_cold | Limit (row) |
|---|---|---|---|---|
| Open-loop unity-gain frequency | 1.043 / 1.046 / 1.020 MHz | 0.796 / 0.811 / 0.863 MHz | 1.261 / 1.196 / 1.191 MHz | 0.7 to 1.3 MHz (loop_bandwidth) |
| Phase margin | 60.7 / 60.7 / 60.7 deg | 61.8 / 61.7 / 61.6 deg | 59.4 / 59.3 / 59.3 deg | at least 55 deg (phase_margin) |
| Lock time from the start write | 18.96 us each | 18.96 / 18.96 / 20.40 us | 18.96 us each | at most 25 us (lock_time) |
| Band and Kvco at the lock point | 11, 248 / 6, 312 / 3, 364 MHz/V | 7, 189 / 3, 240 / 0, 309 MHz/V | 15, 300 / 10, 353 / 6, 422 MHz/V | none |
| Targets whose search the start-up moved by two counts or more | 0 | 0 | 0 | 0 (startup_band) |
| Worst fractional spur, eight words | -46.1 dBc | -49.9 dBc | -42.7 dBc | at most -35 dBc (frac_spur) |
| Pump up / down at ICP 0, reset delay | 32.88 / 32.15 uA, 284 ps | 27.61 / 27.03 uA, 372 ps | 39.04 / 38.17 uA, 228 ps | none |
| R1 fitted from the filter's response | 10.64 kohm | 12.74 kohm | 8.89 kohm | none |

The filter is designed for the extracted ring's gain. Kvco/N at the lock points is 14.8 to
23.4 MHz/V, and R1 is 10.5 kohm (Icp R1 of 0.525 V at the nominal
50 uA), which centres that spread with ICP at its reset code. C1 stays 56 pF and C2 1.8 pF, whose
pole sits near 8 MHz. The ICP trim is not set by the logic yet (no two-point count), so the
crossover follows the ring's gain over corners and targets and spans 0.796 to 1.261 MHz. The
oscillator and pump follow the start-up measured at the corner, and lock time counts from the start
write. At ss_hot 640 MHz lies 3.0 counts from both band 6 and band 7 at VMID, so the search ends in
either by the ring's phase at its windows. It ended in band 7 here, from the start-up trace and from a
settled start alike; an earlier run (391be82) ended in band 6 from the trace, which the
startup_band row takes as a tie. The planted
fault (pump sources at half width) moves loop_bandwidth out of its limit and is caught in the
same CI run. BANDTOL resets to
6 counts, so 640 MHz at ff_cold, about 4.4 counts beyond band 15 at VMID, is released and locks
at 0.783 V. 1 ms of locked loop takes 0.064 s of processor time (`make model-benchmark`).

### Random jitter

Random jitter is an estimate from simulated sensitivities and device noise, never the jitter of a
noiseless run. At tt the model bench runs the ring from a warm state at four lock points, 25
charge kicks into a stage node against the same run without them for the impulse sensitivity,
.noise of the stage devices at the kicks' phases and of the tails into the starved rail, the
ring's gains to tail current and to VREG, and the regulator's, pump's, filter's and reference's
noise, and carries each through the model's loop from 10 kHz to 25 MHz (`doc/model.md`). Run: the
model bench in `bash .ci/run` on a clean clone of 88f810d (extracted ring, schematic elsewhere).

| Lock point | Band, VCTRL | Total | Stages | Tail | Regulator | Pump | Filter | Free-running L at 10 kHz, 100 kHz, 1 MHz |
|---|---|---|---|---|---|---|---|---|
| 640 MHz | 11, 0.922 V | 51.1 ps | 3.3 ps | 50.8 ps | 4.2 ps | 1.1 ps | 1.5 ps | -26.0, -51.3, -80.8 dBc/Hz |
| 819.2 MHz | 6, 0.945 V | 49.0 ps | 3.3 ps | 48.6 ps | 5.0 ps | 1.1 ps | 1.5 ps | -24.4, -49.7, -79.2 dBc/Hz |
| 960 MHz | 3, 0.887 V | 50.6 ps | 3.3 ps | 50.2 ps | 5.4 ps | 0.9 ps | 1.5 ps | -22.7, -48.0, -77.6 dBc/Hz |
| 923 MHz, lowest lock VCTRL | 3, 0.787 V | **52.1 ps** | 3.3 ps | 51.7 ps | 4.8 ps | 1.1 ps | 1.6 ps | -22.4, -47.7, -77.3 dBc/Hz |

The row random_jitter allows 40 ps and the stretch row 30 ps, so both are missed. The reference
adds 0.01 ps. Nearly all of it is the fixed tail's noise current, 189 pA/rtHz at 1 MHz and about
1.04 nA/rtHz at 10 kHz into the rail, which the tail mirrors 22 times from its 20 uA bias copy
(ringtail bench: 186 to 233 pA/rtHz at 1 MHz over the corners, against 60). A filter of 20 kohm and
30 pF at the tail's gate cut the estimate to 25.5 ps (25.1 to 25.5 ps over the four points, the
tail 24.3 to 24.9 ps, deck runs of the same steps outside CI) and the tail to 50.0 to 80.4
pA/rtHz, but with it the start-up at ss_hot and -40 C missed 4 us, so it is not in the ring
(`doc/failures.md`).

### Ring layout

`layout/ring.py` draws the ring and its band bank with klayout.db, reading every size from
`analog/ring.spice`: one row of devices under the VSS rail's taps, the stage nodes on metal3
tracks above them and the static nets below the rail, each bank capacitor directly above its
switch and each fixed capacitor above its stage's PMOS, and the 11.25 um control resistor drawn
straight. The dummy load that holds the ring's supply current sits beside the control mirror.
The bias filter's two MIM capacitors sit above the two tail devices, its resistor folds once under
the lower channel, and VSS and VREG are strapped on metal4 along the row.
The three stages alternate direction so that stage 3's feedback crosses only one stage. Magic
writes each finger as a device of its own, 229 for the ring's 41 transistors; `layout/merge_fingers.py`
merges the fingers of equal width back into devices of nf fingers (40 devices, every capacitor kept),
and that netlist is the ring's extracted netlist in both configurations, while lvs matches Magic's
own extraction. A deck of the ring with its bias and regulator runs about 2.2 times as fast, and
the vco bench's frequencies at tt moved by at most 0.04 % (`doc/failures.md`). Run:
`signoff run signoff/ring.toml` in `bash .ci/run` on a clean clone of 391be82, 2026-12-24
(extracted layout, capacitance only).

| Figure | tt | ss_hot | ff_cold | Limit (row) |
|---|---|---|---|---|
| DRC (KLayout deck and Magic), LVS, extraction | clean, 60 devices and 10 ports match | | | zero errors (drc, lvs, pex) |
| Area | 25703 um^2 | | | none |
| Wiring capacitance | 1435 fF | | | none |
| Worst overlap of adjacent bands, ring alone on 1.40 V with 20 uA | 64.4 % | 45.6 % | 73.0 % | at least 10 % (ring_band_overlap) |
| Band 15 at 0.45 V to band 0 at 1.30 V, same bench | 442.1 to 1285.8 MHz | 382.9 to 1060.8 MHz | 510.3 to 1507.7 MHz | none |
| Planted faults: bits 0 and 3 of the bank swapped, one bank via left out | caught by ring_band_overlap and by lvs | | | caught (faults) |

![Ring layout](doc/ring_layout.png)

### Oscillator

Run: the vco bench in `bash .ci/run` on a clean clone of 167e8bb, 2026-12-25, extracted ring
with bias, ldo, lshift and outbuf into 100 fF (schematic), every band at VCTRL 0.45 to 1.30 V. Every
run of the band table starts from the warm state of a 2.5 us deck at its first band and control
point, and the run from band 0 reads band 0 at 0.45 V again at its end. For the
temperature hold every band runs at VMID at -40 and 125 C with the corner's process and supply,
and the bands that the search picks for 640, 800 and 960 MHz at one temperature are swept at the
other.

| Figure | tt | ss_hot | ff_cold | Limit (row) |
|---|---|---|---|---|
| Band 15 at 0.45 V | 448.6 MHz | 375.3 MHz | 547.3 MHz | at most 640 MHz (range_low) |
| Band 0 at 1.30 V | 1341.1 MHz | 1101.4 MHz | 1594.6 MHz | at least 960 MHz (range_high) |
| Worst overlap of adjacent bands | 75.0 % | 63.9 % | 77.7 % | at least 10 % (band_overlap) |
| Reach margin, worst target | 4.55 % | 1.18 % | 6.24 % | at least 0 (vco_reach_margin) |
| Temperature hold, worst of 640, 800 and 960 MHz | 0.215 V | 0.165 V | 0.188 V | at least 0 (vco_temp_hold) |
| Lowest tuning gain, 0.55 to 1.20 V | 31.1 %/V | 20.5 %/V | 36.6 %/V | at least 17 %/V (vco_gain) |
| Band 0 at 0.45 V read again at the end of its run | **0.33 %** | **0.22 %** | **0.39 %** | at most 0.05 % (vco_band0_repeat) |
| Kvco/N, lowest to highest | 15.8 to 22.1 MHz/V | 10.3 to 18.3 MHz/V | 18.3 to 24.4 MHz/V | none |
| Band 0 at VMID | 1178.6 MHz | 1004.2 MHz | 1373.2 MHz | fastest search clock |
| Ring supply current | 1.10 to 1.12 mA | 1.03 to 1.06 mA | 1.19 to 1.21 mA | none |
| Band 7 at 0.875 V, 125 C against -40 C | +1.69 % | +5.03 % | -1.86 % | none |
| Processor time of the bench | 2020 s | 1724 s | 2615 s | none |

Both ends of the range hold with at least 14 % to spare at every corner. A dummy load in the
ring draws from VREG what the tuned tail does not, so the ring's supply current moves by at most 3.2 %
over VCTRL. Without it the same bench read 13.6 %/V at ss_hot (CI on 78f73e8), for the cause
given in `doc/failures.md`. The bank of four capacitor bits steps 3.3 to 8.0 % between adjacent
bands at 0.875 V, not evenly, because the period is linear in the switched capacitance. Band 0
reads 0.22 to 0.39 % faster at the end of its run than at its start, against the 0.05 % of
vco_band0_repeat: the bank's bottom plates behind switches that are off have no DC path and
charge over microseconds (`doc/failures.md`). A weak sink on each plate, drawn
with the tail gate filter, read 0.057 % at tt and was taken out with that filter, and the row
stands in `signoff/pending`. Before the warm start
(CI on aab54e2) its frequencies were within 0.3 % of these, and the reach margin at ss_hot
read 1.22 %. The band
table at a corner is made once, by the first of the vco, model and loop benches to ask for it,
and the other two copy it (`band_table_shared`).

### Blocks

Run: `bash .ci/run` on a clean clone of 391be82, 2026-12-24. The rows with temperatures are taken at
each corner at -40, 27 and 125 C. A figure in bold misses its limit.

| Figure | Value | Limit (row) | Source |
|---|---|---|---|
| Divider, every ratio 9 to 23 at 960 MHz with 15/16 and 13 to 20 in turn | 0 miscounted at tt, ss_hot and ff_cold | 0 (divider_count) | schematic |
| Divider, 16 at the fastest search clock (band 0 at VMID at ff_cold) | 0 miscounted, CKQ = CKINT/8 | 0 (divider_search_count) | schematic |
| VREF over corners and -40 to 125 C | 1.1955 to 1.2037 V | 1.176 to 1.224 V (bias_vref) | schematic |
| VREF over ten fixed-seed mismatch samples at each corner | 1.1817 to 1.2233 V | 1.164 to 1.236 V (bias_vref_mismatch) | schematic |
| VMID | 0.8707 to 0.8772 V | 0.8575 to 0.8925 V (bias_vmid) | schematic |
| Icp times R1, nominal 50 uA and R1 of 10.5 kohm | 0.5344 to 0.5387 V | 0.49875 to 0.55125 V (bias_icp_r1) | schematic |
| VREF at the end of a 100 us supply ramp | 1.1979 to 1.2074 V | 1.176 to 1.224 V (bias_startup_ramp) | schematic |
| Start-up settling from EN and from a 1 us supply ramp, worse start | 1.95 to 3.55 us | at most 4 us (startup_settle) | extracted ring, schematic elsewhere |
| Margin from settling to the search's first count | 2.59 to 4.19 us | at least 0 (startup_margin) | as above |
| VREG at 2 mA | 1.3923 to 1.4012 V | 1.372 to 1.428 V (ldo_vreg) | schematic |
| VREG at 1.0 and 1.25 mA, the ring's own load | 1.3927 to 1.4022 V | 1.372 to 1.428 V (ldo_vreg_ring_low, ldo_vreg_ring_high) | schematic |
| VREG dip and rise at a load step of 1.1 to 1.3 mA and back, 2 ns edges; settling within 1 mV | 19.5 to 26.4 mV and 19.1 to 25.7 mV, highest at 125 C; 0.95 to 2.19 us | at most 28 mV (ldo_step_dip, ldo_step_rise), 2 % of the 1.40 V that ldo_vreg allows | schematic, CI on 167e8bb |
| Regulator rejection at 5 MHz, 2 mA | 35.9 to 63.1 dB | at least 30 dB (ldo_psrr) | schematic |
| Regulator rejection at 5 MHz, 1.25 mA | 30.8 to 43.0 dB | at least 30 dB (ldo_psrr_ring_high) | schematic |
| Regulator rejection at 5 MHz, 1.0 mA | **29.0** to 41.3 dB, 29.02 dB at ss, -40 C | at least 30 dB (ldo_psrr_ring_low) | schematic |
| Dropout at 1.25 mA and at 2 mA, VREG down 1 % | 49.6 to **221.6** mV and 66.7 to **222.3** mV, over 200 mV at -40 C at every corner | at most 200 mV (ldo_dropout_ring, ldo_dropout_2ma) | schematic |
| Jitter from 10 mV peak of 5 MHz on VDD, lock word in both bands of a tie | 9.45 and 11.36 ps at tt (bands 6 and 5), 13.09 ps at ss_hot (band 3), 24.09 and 19.67 ps at ff_cold (bands 9 and 10); the bench timed out at its 60 minutes in CI before its other two cases | at most 25 ps (supply_jitter) | extracted ring, schematic elsewhere, CI on 88f810d |
| Same, lowest lock VCTRL over 640 to 960 MHz | 11.89 ps at tt (919.9 MHz, band 3, 0.779 V), **25.75 ps** at ff_cold (640 MHz, band 15, 0.789 V) | at most 25 ps (supply_jitter) | extracted ring, `signoff sim supply` at tt and ff_cold |
| Ring's tail noise current into the rail at 1 MHz, fixed and tuned tails | **186 to 193** pA/rtHz at tt, **162 to 168** at ss_hot, **224 to 233** at ff_cold; the tail devices' own part 23 to 29 | at most 60 pA/rtHz (ring_tail_noise) | extracted ring, small signal |
| Ring's fixed tail current against VDD at 5 MHz, small signal | 7.57 %/V at tt, 5.35 %/V at ss_hot, 10.23 %/V at ff_cold (`signoff sim ringbias` at each corner) | at most 12 %/V (ring_tail_ripple) | extracted ring, schematic elsewhere |
| VMID ripple and output impedance to 5 MHz, filter released | 0.0013 to 0.024 mV, 1166 to 1526 ohm | at most 5 mV and 2 kohm (vmid_ripple, vmid_rout) | schematic |
| Filter transimpedance error at 1 MHz / 50 MHz, tt | 0.094 / -0.276 dB | within 1 dB (lpf_z_1meg, lpf_z_50meg) | schematic |
| Preset gates, largest resistance | 416 to 1905 ohm (1905 ohm at ss, -40 C, 1.71 V) | at most 3.5 kohm (preset_gate) | schematic |
| VCTRL from VMID during preset, DIVR 5 % fast, from power-up and from 1.2 V | at most 0.0002 mV | at most 20 mV (preset_hold, preset_hold_high) | schematic |
| Pump charge, 3 ns up against 3 ns down pulse at VCP 0.45 and 1.30 V, ICP 7 (50 uA) | 2.02 % at tt, 3.14 % at ss_hot, 2.15 % at ff_cold (worse end) | at most 5 % (pump_pulse_mismatch) | schematic |
| Pump current at ICP 0 to 7, VCP 0.875 V, 25 uA bias | 32.8 to 50.2 uA, steps of 5.1 to 7.7 % | steps at most 8 % and positive (pump_trim_step, pump_trim_monotonic) | schematic |

### Logic and software

| Figure | Value | Limit (row) | Source and run |
|---|---|---|---|
| Logic bench around the model | 0 failures in 50 cases | 0 failures, at least 6 cases (logic_bench, logic_cases) | model with made-up band tables, CI on 391be82 |
| Outputs unknown after reset | 0 | 0 (logic_reset) | Icarus reset test, same bench |
| Modulator against its C++ reference | bit-exact over 1.5e5 cycles for 8 words at 20 bits, and every 6-bit word over two periods | bit-exact | RTL in Verilator, `make unit` |
| Modulator period at 9 bits, six words | 509^3 cycles each | (M - a)^3 | RTL in Verilator, `make mash-period` |
| Bring-up at 819.2 MHz, 1.25 GHz, with the chip's start-up | lock seen 19.10 us after start, within 0.2 ppm; calibration error 14.1 us after start | lock; the error flag | model with a made-up band table, `make unit` on 391be82 |

The rows of the specification that are not met or not built yet are listed, each with its reason
and figure, in `signoff/pending`. The design review's findings and their tests are in
`doc/design_review.rst`, and the failures met during design in `doc/failures.md`.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. It judges
two configurations against their locked limits: `signoff/ring.toml` (the drawn ring alone, with
`signoff/ring.limits.toml`) and `signoff/haifrac.toml` (the synthesizer, with
`signoff/haifrac.limits.toml`), where the ring is simulated from its extracted layout. Its last line is the
verdict. Only `SIGNOFF PASS` is signed off: every row of the specification is met at every corner.
`SIGNOFF OPEN` means that everything that failed is on the pending list. The ring's
configuration is signed off (`SIGNOFF PASS ring`). The synthesizer is not signed off yet. `bash
.ci/run` on a clean clone of 88f810d ended in `SIGNOFF OPEN haifrac` after 4619 s on 8 cores, with
55 of 69 items passed, all four planted faults caught and every failed row on the pending list,
but it exited non-zero: the supply bench was stopped at its 60 minutes after two of its four cases
at every corner, so its processor time was missing from the report of `scripts/cpu_report.sh`.
Its limit is now 90 minutes, which that run's timing leaves room for (the loop ended 65 minutes
after the start, and the supply bench's two remaining cases take some 400 processor seconds a
corner), and CI has not been run again since. The result tables above give that run's figures
where they name it. Still open are the reference spur, random jitter and the ring's tail noise,
the supply row at ff_cold, the logic's OpenROAD flow, the regulator's dropout at -40 C and its
rejection at 1.0 mA at ss, -40 C, band 0's repeat within the band table's run, and the budgets
listed at the end of `signoff/pending`. CI's wall time is set by the loop bench, which runs the
whole transistor loop at every corner: its locked run took 2710, 2189 and 2874 processor seconds
at tt, ss_hot and ff_cold, and the bench 3760, 3117 and 4046. The benches that nothing waits for
run at nice 19 and the settle bench at nice 5, so the loop's chain keeps its cores. Every bench
reports its processor seconds (user and system time of its runs), and `.ci/run` prints them after
its wall time (`scripts/cpu_report.sh`). ngspice's "Transient analysis time" is elapsed time and is
not read (`doc/failures.md`).

### Start-up, presets, bandgap and supply ripple

The bias's start-up flag FAST is high while EN is low and stays high after EN until a timer on 0.4
of the beta current has charged 3.4 pF. While EN is low every boost that it drives is off. While it
is high after EN the VREF filter and the regulator's bias filter are bypassed, the string and VMID
followers and the regulator's amplifier run at raised currents, and the regulator's control node
is held at ground while EN is low. The sequencer waits 250 reference cycles (5 us) before its 1 us
preset, so the search's first count opens 6.14 us after EN, and the loop model's ring and pump
follow the start-up that its bench measures at the corner. The settle bench (bias, ldo, lshift and
lpf in preset, schematic, with the extracted ring at band 8, worst of VREF, VMID, VREG, the ring's
bias and its frequency within 0.2 %, worse of EN and a 1 us supply ramp) reads 2.75 to 3.04 us at
tt, 2.72 to 3.27 us at ss_hot and 1.95 to 2.67 us at ff_cold over -40, 27 and 125 C against 4 us,
which leaves at least 2.87 us before the first count (CI on aab54e2, with the ring's fingers
merged; 2.76 to 3.55 us on 391be82 with Magic's netlist as written). The presets are
low-threshold transmission gates, at most 1.9 kohm at ss, -40 C and 1.71 V,
and hold VCTRL within 0.0002 mV of VMID over the first count from power-up and from 1.2 V at every
corner and at -40, 27 and 125 C (presethold, schematic, CI on 391be82). VREF holds 1.182 to
1.223 V over ten fixed-seed mismatch samples at each corner (biasmismatch, schematic, same run).

IB_RING carries the supply ripple of the bias mirrors, which the ring's fixed tail would pass on 22
times. The ring filters it with about 165 kohm and 3.6 pF (a pole near 250 kHz) and returns a copy
of the filtered current to a diode on the tail's gates through a mirror cascoded on each pair's
gate. The copy moves by at most 0.7 % from -40 to 125 C and sits 0.3 to 1 % under IB (schematic, DC). FAST shorts the
filter's resistors during the start-up. Without the filter the supply bench read 55.9, 34.8 and
74.1 ps (9d8ab7d).

The supply bench takes the corner's shared band table and runs the lock word in every band that
the search can end in, both bands where their distances from the target differ by less than one
count, and the targets of the lowest and the highest lock VCTRL over 640 to 960 MHz, each with its
own pump runs, and the worst case is the row. The ring's part rises as the lock VCTRL falls, so at
ff_cold 640 MHz in band 15 at 0.789 V reads 25.75 ps (ring 22.59, pump 3.16 ps), over the 25 ps,
and the lock word reads 24.09 ps in band 9 and 19.67 ps in band 10 (`signoff sim supply` at
ff_cold; the same two lock-word figures in CI on 88f810d). `make supply-sweep` runs every band
outside CI, and `doc/supply_sweep.md` holds its results at tt and ff_cold, where bands 13 and 15
are over 25 ps. The bench takes 750 to 780 processor seconds a corner, and in CI on 88f810d it ran
at the lowest priority while the loop ran and timed out at its 60 minutes after two of its four
cases at every corner.

## Use

Two commands do all the set-up on a fresh machine, each from the repository's root:

| Command | What it does |
|---|---|
| `make loop` | installs what is missing, builds, and runs the whole transistor loop at the typical corner (`signoff sim signoff/haifrac.toml loop --corner tt`), printing its figures |
| `make test` | installs what is missing, builds (the ring's GDS included), runs the unit tests, then `signoff run signoff/ring.toml` and `signoff run signoff/haifrac.toml` |

`make loop-behavioural` runs the loop with a behavioural oscillator, divider and phase detector
around the same modulator RTL, in seconds. `make model-benchmark` times 1 ms of the loop model, and
`make mash-period` runs the modulator's 9-bit period test (about 100 s).

`build/bin/haifracword 819.2M` prints the word for a target (N, X and the exact frequency).
`make build/gds/ring.gds` draws the ring from `analog/ring.spice`, and `make ring-picture` renders
`doc/ring_layout.png` from it.

## Core ports

`analog/haifrac_core.spice` holds the leaves. Its ports are:

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| EN | input | bias, regulator and output buffer on |
| PFDEN | input | phase detector enabled; low holds both flops in reset so the pump is idle |
| PRESET | input | ties VCP, VCTRL and the R1-C1 node to VMID |
| REF | input | 50 MHz reference, through 50 ohm |
| BAND3..BAND0 | input | band code, 0 fastest, 15 slowest |
| ICP2..ICP0 | input | pump current trim, 25 uA x 26 / (20 - ICP) from the 25 uA bias, 32.5 uA at code 0 to 50 uA at code 7 |
| P4..P0 | input | division ratio, 8 to 31, from the modulator |
| CKDIV | output | retimed divided clock (DIVR), which clocks the modulator |
| CKQ | output | CKINT / 8 while P = 16, counted by the band search |
| CKOUT | output | synthesizer output |

The leaves and their ports are listed in `signoff/haifrac.toml` and documented in their files.

## Registers

The logic's top is `rtl/haifrac_top.sv`. Its register port is synchronous to REF, with a 3-bit
address and 20-bit data.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 start, 2 manual band, 3 modulator enable | 0 | start reads 0 and starts a calibration |
| 1 | NINT | 4:0 | 16 | integer part N |
| 2 | FRAC | 19:0 | 0 | fraction X; a write of M - a or more is refused and sets the word error |
| 3 | BAND | 3:0 | 8 | manual band; reads the found band after a calibration |
| 4 | ICP | 2:0 | 0 | pump current, 13 / (20 - ICP) of the nominal 50 uA (32.5 to 50 uA); the filter is designed for the reset code |
| 5 | BANDTOL | 2:0 | 6 | end-band error threshold in search counts |
| 6 | STATUS | 0 lock, 1 lost lock, 2 calibration done, 3 calibration error, 4 word error, 11:8 band | 0 | writing 1 clears a sticky bit (1, 3, 4) |

`sw/README.md` gives the bring-up sequence and the word arithmetic, and `doc/model.md` the model.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and the levels `divider.spice` and `haifrac_core.spice` |
| `rtl/` | synthesisable SystemVerilog: modulator, sequencer, band search, lock detector, registers and top |
| `model/` | the event-driven loop model and the C++ modulator reference |
| `measure/` | the waveform measurement tools of the benches |
| `sw/` | the C bring-up code and its word tool |
| `benches/` | ngspice decks and command benches |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults, `tests/fixtures/` files taken from elsewhere |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `layout/` | the ring's layout script, which reads its sizes from `analog/ring.spice`, and its picture script |
| `doc/` | design review, failures, loop benches, the split run, loop model, the ring's picture |

## Tools

ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Verilator 5, g++ and GNU make, KLayout's Python
module (`$PYTHON_EXE`, or `python3`), the SKY130 kit in `$PDK_ROOT`, and `signoff`. `scripts/setup.sh` installs the Debian packages that are missing and
checks that the EDA tools are on the PATH.

## References

- K. Hosseini and M. P. Kennedy, Hardware Efficient Maximum Sequence Length Digital MASH Delta
  Sigma Modulator (talk slides, 2006).
- X. Fan, P. Shi, Y. Liao and J. Tao, Spur-Free and Stable Digital Delta-Sigma Modulator via Using
  HK-EFM, WWIC 2017, section 2.1.
