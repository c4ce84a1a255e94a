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

The loop at 819.2 MHz, released from its own ring sweep with a 5 ns reference step. The
projection of the whole transistor run (527 MOSFETs with the extracted ring) passes 30 minutes a
corner, so every corner takes the split run (`doc/loop_split.md`): a 5 us settling run with bias,
pfd, cp and lpf as transistors around a behavioural oscillator fitted to the corner's ring sweep
and a behavioural divider, then ten reference cycles of the whole transistor loop started in lock,
centred and with the reference 0.5 UI late and early. Run: the loop bench in `bash .ci/run` on a
clean clone of 78f73e8, 2026-12-22, extracted ring. At ff_cold the operating point of each
transistor-cycle deck failed with VCTRL at its settled value, and each deck ran again with VCTRL
alone started at the preset (`op_retries`, `doc/failures.md`).

| Figure | Run | tt | ss_hot | ff_cold | Limit (row) |
|---|---|---|---|---|---|
| PFD phase error, final 100 cycles | settling | 1.703 UI | 1.691 UI | 1.717 UI | at most 2.5 UI (lock_phase, lock_phase_tt) |
| Frequency error from the phase slope | settling | 30.0 ppm | 36.6 ppm | 29.0 ppm | -100 to 100 ppm (lock_frequency, lock_frequency_tt) |
| Oscillator against N.f times 50 MHz | settling | 2.9 ppm | 9.9 ppm | 1.6 ppm | -100 to 100 ppm (lock_output, lock_output_tt) |
| Phase residual after the modulator's own phase | settling | 0.045 UI | 0.033 UI | 0.064 UI | at most 0.15 UI (lock_residual) |
| Model against the settling run, phase-step response | settling | 1.75 % | 1.47 % | 1.77 % | at most 20 % (model_agreement) |
| Divided cycles miscounted | transistor cycles | 0 of 30 | 0 of 30 | 0 of 30 | 0 (lock_count) |
| Pump charge against a 0.5 UI late and early reference, wrong sign | transistor cycles | 0 | 0 | 0 | 0 (lock_correction) |
| Supply power, locked | transistor cycles | 3.35 mW | 2.95 mW | 3.75 mW | at most 25 mW at tt (power) |
| Decks run again from the preset's VCTRL | transistor cycles | 0 | 0 | 4 | none |
| Band and preset | ring sweep | 6 at 0.942 V | 3 at 0.984 V | 9 at 0.834 V | 0.45 to 1.30 V |
| Projection of the whole run | pre-run counts | 38.6 min | 32.5 min | 43.1 min | split above 30 minutes (plan) |

The oscillator of the settling run is behavioural, so its output error is that of the d_osc
clock, not of CKOUT. The whole run is still made where a corner projects under 30 minutes, and
prints the same figures from transistors alone.

### Loop model

Run: the model bench (`benches/model.sh`) in `bash .ci/run` on a clean clone of 78f73e8,
2026-12-22 (model, with the pump at ICP 0, reset delay, filter and band table measured at the
corner, extracted ring). One figure each for targets of 640, 800 and 960 MHz.

| Figure | tt | ss_hot | ff_cold | Limit (row) |
|---|---|---|---|---|
| Open-loop unity-gain frequency | 1.018 / 1.028 / 1.047 MHz | 0.756 / 0.859 / 0.800 MHz | 1.250 / 1.171 / 1.176 MHz | 0.7 to 1.3 MHz (loop_bandwidth) |
| Phase margin | 60.8 / 60.8 / 60.8 deg | 61.8 / 61.7 / 61.8 deg | 59.4 / 59.3 / 59.3 deg | at least 55 deg (phase_margin) |
| Lock time from the start write | 15.96 us each | 15.96 / 15.96 / 17.40 us | 15.96 us each | at most 25 us (lock_time) |
| Band and Kvco at the lock point | 11, 242 / 6, 306 / 3, 374 MHz/V | 7, 178 / 3, 256 / 0, 284 MHz/V | 15, 297 / 10, 345 / 6, 416 MHz/V | none |
| Worst fractional spur, eight words | -45.9 dBc | -50.3 dBc | -42.7 dBc | at most -35 dBc (frac_spur) |
| Pump up / down at ICP 0, reset delay | 32.90 / 32.17 uA, 284 ps | 27.67 / 27.09 uA, 372 ps | 39.04 / 38.17 uA, 228 ps | none |
| R1 fitted from the filter's response | 10.64 kohm | 12.74 kohm | 8.89 kohm | none |

The filter is designed for the extracted ring's gain. The ring tunes at 28 to 46 %/V at the lock
points, so Kvco/N is 13.9 to 23.2 MHz/V, and R1 is 10.5 kohm (Icp R1 of 0.525 V at the nominal
50 uA), which centres that spread with ICP at its reset code. C1 stays 56 pF and C2 1.8 pF, whose
pole sits near 8 MHz. The ICP trim is not set by the logic yet (no two-point count), so the
crossover follows the ring's gain over corners and targets and spans 0.756 to 1.250 MHz. The planted
fault (pump sources at half width) moves loop_bandwidth out of its limit and is caught in the
same CI run. BANDTOL resets to
6 counts, so 640 MHz at ff_cold, 4.7 counts beyond band 15 at VMID, is released and locks at
0.775 V. 1 ms of locked loop takes 0.064 s of processor time (`make model-benchmark`). Random
jitter is not estimated yet.

### Ring layout

`layout/ring.py` draws the ring and its band bank with klayout.db, reading every size from
`analog/ring.spice`: one row of devices under the VSS rail's taps, the stage nodes on metal3
tracks above them and the static nets below the rail, each bank capacitor directly above its
switch and each fixed capacitor above its stage's PMOS, and the 11.25 um control resistor drawn
straight. The three stages alternate direction so that stage 3's feedback crosses only one
stage. Run: `signoff run signoff/ring.toml`, 2026-12-22 (extracted layout, capacitance only).

| Figure | tt | ss_hot | ff_cold | Limit (row) |
|---|---|---|---|---|
| DRC (KLayout deck and Magic), LVS, extraction | clean, 43 devices and 9 ports match | | | zero errors (drc, lvs, pex) |
| Area | 9812.7 um^2 | | | none |
| Wiring capacitance | 599.9 fF | | | none |
| Worst overlap of adjacent bands, ring alone on 1.40 V with 20 uA | 60.3 % | 41.7 % | 69.2 % | at least 10 % (ring_band_overlap) |
| Band 15 at 0.45 V to band 0 at 1.30 V, same bench | 448.6 to 1293.6 MHz | 390.6 to 1062.5 MHz | 517.6 to 1515.3 MHz | none |
| Planted faults: bits 0 and 3 of the bank swapped, one bank via left out | caught by ring_band_overlap and by lvs | | | caught (faults) |

![Ring layout](doc/ring_layout.png)

### Oscillator

Run: the vco bench in `bash .ci/run` on a clean clone of 78f73e8, 2026-12-22, extracted ring
with bias, ldo, lshift and outbuf into 100 fF (schematic), every band at VCTRL 0.45 to 1.30 V. For the
temperature hold every band runs at VMID at -40 and 125 C with the corner's process and supply,
and the bands that the search picks for 640, 800 and 960 MHz at one temperature are swept at the
other.

| Figure | tt | ss_hot | ff_cold | Limit (row) |
|---|---|---|---|---|
| Band 15 at 0.45 V | 446.9 MHz | 370.3 MHz | 551.5 MHz | at most 640 MHz (range_low) |
| Band 0 at 1.30 V | 1327.3 MHz | 1067.1 MHz | 1598.5 MHz | at least 960 MHz (range_high) |
| Worst overlap of adjacent bands | 69.3 % | 60.8 % | 72.3 % | at least 10 % (band_overlap) |
| Reach margin, worst target | 4.28 % | 0.44 % | 6.09 % | at least 0 (vco_reach_margin) |
| Temperature hold, worst of 640, 800 and 960 MHz | 0.222 V | 0.182 V | 0.221 V | at least 0 (vco_temp_hold) |
| Lowest tuning gain, 0.55 to 1.20 V | 29.9 %/V | 13.6 %/V | 35.4 %/V | 17 %/V (plan) |
| Kvco/N, lowest to highest | 15.0 to 22.1 MHz/V | 6.8 to 19.0 MHz/V | 17.9 to 24.2 MHz/V | none |
| Band 0 at VMID | 1161.5 MHz | 979.8 MHz | 1368.5 MHz | fastest search clock |
| Ring supply current | 0.46 to 0.82 mA | 0.44 to 0.72 mA | 0.49 to 0.92 mA | none |
| Band 7 at 0.875 V, 125 C against -40 C | +0.65 % | +4.20 % | -3.03 % | none |

Both ends of the range hold with at least 11 % to spare at every corner. The ring runs at 0.866
of its schematic at band 7 and VMID at tt (0.81 at band 0 and 1.30 V, 0.89 at band 15 and 0.45 V;
same bench on the schematic). The tuning gain falls with VCTRL, from about 40 %/V at 0.55 V to
20 %/V at 1.20 V at ss_hot, and at band 1 near 1.20 V it drops to 13.6 %/V, under the plan's
17 %/V. The bank of four capacitor bits steps 2.6 to 9.8 % between adjacent bands, not evenly,
because the period is linear in the switched capacitance. One vco bench takes 32 to 43 minutes of
processor time on the extracted ring, in two runs of eight bands side by side.

### Blocks

| Figure | Value | Limit (row) | Source and run |
|---|---|---|---|
| Divider, every ratio 9 to 23 at 960 MHz with 15/16 and 13 to 20 in turn | 0 of 85 to 86 cycles miscounted at tt, ss_hot and ff_cold | 0 (divider_count) | schematic, `signoff sim ... divider` at each corner |
| Divider, 16 at 1400 MHz (above band 0 at VMID at ff_cold) | 0 of 11 to 13 cycles miscounted, CKQ = CKINT/8 | 0 (divider_search_count) | as above |
| VREF over corners and -40 to 125 C | 1.1957 to 1.2034 V | 1.176 to 1.224 V (bias_vref) | schematic, `signoff sim ... biasreg` at each corner and temperature |
| VMID | 0.8695 to 0.8799 V | 0.8575 to 0.8925 V (bias_vmid) | as above |
| Icp times R1, nominal 50 uA and R1 of 10.5 kohm | 0.5345 to 0.5385 V | 0.49875 to 0.55125 V (bias_icp_r1) | as above |
| VREG at 2 mA | 1.3901 to 1.4055 V | 1.372 to 1.428 V (ldo_vreg) | as above |
| Regulator rejection at 5 MHz, 2 mA | 33.9 to 56.5 dB | at least 30 dB (ldo_psrr) | as above |
| VREF at the end of a 100 us supply ramp | 1.1958 to 1.2034 V | 1.176 to 1.224 V (bias_startup_ramp) | schematic, `signoff sim ... startup` at each corner and temperature |
| VMID ripple and output impedance to 5 MHz, filter released | 0 mV, 1155 to 1513 ohm | at most 5 mV and 2 kohm (vmid_ripple, vmid_rout) | schematic, `signoff sim ... biasreg` at each corner and temperature |
| Filter transimpedance error at 1 MHz / 50 MHz, tt | 0.097 / -0.205 dB | within 1 dB (lpf_z_1meg, lpf_z_50meg) | schematic, `signoff sim ... lpfz` |
| VCTRL from VMID during preset, DIVR 5 % fast | 0.0096 mV at tt, 0.157 mV at ss_hot, 0.0018 mV at ff_cold | at most 20 mV (preset_hold) | schematic, `signoff sim ... presethold` |
| Pump charge, 3 ns up against 3 ns down pulse at VCP 0.45 and 1.30 V, ICP 7 (50 uA) | 2.02 % at tt, 3.14 % at ss_hot, 2.15 % at ff_cold (worse end) | at most 5 % (pump_pulse_mismatch) | schematic, `signoff sim ... pump` at each corner |
| Pump current at ICP 0 to 7, VCP 0.875 V, 25 uA bias | 32.8 to 50.2 uA, steps of 5.1 to 7.7 % | steps at most 8 % and positive (pump_trim_step, pump_trim_monotonic) | as above |

### Logic and software

| Figure | Value | Limit (row) | Source and run |
|---|---|---|---|
| Logic bench around the model | 0 failures in 44 cases | 0 failures, at least 6 cases (logic_bench, logic_cases) | model with made-up band tables, `signoff sim ... logic` |
| Outputs unknown after reset | 0 | 0 (logic_reset) | Icarus reset test, same bench |
| Modulator against its C++ reference | bit-exact over 1.5e5 cycles for 8 words at 20 bits, and every 6-bit word over two periods | bit-exact | RTL in Verilator, `make unit` |
| Modulator period at 9 bits, six words | 509^3 cycles each | (M - a)^3 | RTL in Verilator, `make mash-period` |
| Bring-up at 819.2 MHz, 1.25 GHz | lock 16.03 us after start, within 0.3 ppm; calibration error 11.1 us after start | lock; the error flag | model with a made-up band table, `make unit` |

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
configuration is signed off (`SIGNOFF PASS ring`). The synthesizer is not signed off yet: `bash
.ci/run` on a clean clone of 78f73e8 ends in `SIGNOFF OPEN haifrac`, with the three planted faults
caught, after 6140 s on 8 cores, well over the aim of 30 minutes, because the vco, model and loop
benches each sweep the extracted ring's band table at every corner. Still
open are the reference spur, supply-ripple jitter and random jitter benches, the logic's OpenROAD
flow, and the budgets listed at the end of `signoff/pending`.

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
