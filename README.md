# Haifrac

Haifrac is a fractional-N clock synthesizer IP for SKY130 at 1.8 V. It multiplies a 50 MHz
reference by N.f = 12.8 to 19.2 and delivers 640 to 960 MHz in steps of 47.68 Hz into a 100 fF
load. A charge-pump loop with a 1 MHz bandwidth drives a three-stage current-starved ring on its
own regulated supply, tuned coarsely by a 4-bit switched MIM bank. The feedback divider is an
extended-range 2/3 chain whose ratio is set every divided cycle by a Hosseini-Kennedy MASH 1-1-1,
whose three 20-bit stages feed back a = 3 so that every constant word has a period of exactly
(M - a)^3 = 1048573^3 without dither.

```
 REF (50 ohm) --> pfd --UP/DN--> cp --VCP--> lpf --VCTRL--> ring --CKR--> lshift --CKBUF--> outbuf --> CKOUT (100 fF)
                   ^ PFDEN                   ^ PRESET,VMID   ^  ^ BAND[3:0]    |
                   | DIVR = CKDIV            |               |  +-- VREG <-- ldo <-- VREF --- bias (IB_*, VREF, VMID)
                   +-- divider + retimer <---------- CKINT ---------------------+
                          ^ P[4:0]
                          +-- haifrac_mash (rtl, clocked by CKDIV)
```

## Results

Every figure below comes from schematic transistors (hand-written SPICE with junction areas and
estimated wire loads, no layout yet) simulated in ngspice 45 with the kit's models, unless the
source column says otherwise. Each names the run that made it.

| Figure | Value | Limit | Source and run |
|---|---|---|---|
| PFD phase error, final 100 cycles, tt / ss_hot | 1.69 / 1.69 UI | at most 2.5 UI (lock_phase_tt, lock_phase) | schematic transistors, loop bench, `signoff run signoff/haifrac.toml` in `.ci/run` on a clean clone, 2026-12-21 |
| Frequency error, final 100 cycles, tt / ss_hot | -3.9 / -61.2 ppm | at most 100 ppm (lock_frequency_tt, lock_frequency) | schematic transistors, loop bench, `signoff run signoff/haifrac.toml` in `.ci/run` on a clean clone, 2026-12-21 |
| Supply power, locked, tt | 3.00 mW | at most 25 mW (power) | schematic transistors, loop bench, `signoff run signoff/haifrac.toml` in `.ci/run` on a clean clone, 2026-12-21 |
| Band and preset for 819.2 MHz, tt / ss_hot | band 5 at 0.838 V / band 1 at 1.152 V | 0.45 to 1.30 V | schematic transistors, the loop bench's own ring sweep, `signoff run signoff/haifrac.toml` in `.ci/run` on a clean clone, 2026-12-21 |
| Loop bench transient time, tt / ss_hot | 1553 / 1327 s (projections from the first 100 ns: 25.3 / 21.5 min) | 30 minutes a corner (plan) | ngspice's own accounting, loop bench, `signoff run signoff/haifrac.toml` in `.ci/run` on a clean clone, 2026-12-21 |
| Loop at ff_cold | no figure: the oscillator decks reach no operating point | lock rows | `signoff run signoff/haifrac.toml` in `.ci/run` on a clean clone, 2026-12-21; listed in `signoff/pending` |
| VREF over corners and -40 to 125 C | 1.1940 to 1.2017 V | 1.176 to 1.224 V (bias_vref) | schematic transistors, bench biasreg at each corner and temperature, `signoff run signoff/haifrac.toml` in `.ci/run`, 2026-12-21 |
| VMID over corners and temperature | 0.8683 to 0.8781 V | 0.8575 to 0.8925 V (bias_vmid) | schematic transistors, biasreg as above |
| Icp times R1 over corners and temperature | 1.0529 to 1.0622 V | 0.9975 to 1.1025 V (bias_icp_r1) | schematic transistors, biasreg as above |
| VREG at 2 mA over corners and temperature | 1.3883 to 1.4031 V | 1.372 to 1.428 V (ldo_vreg) | schematic transistors, biasreg as above |
| Regulator rejection at 5 MHz, 2 mA | 34.1 to 55.7 dB | at least 30 dB (ldo_psrr) | schematic transistors, biasreg as above |
| Ring, band 5 at VCTRL 0.45 / 0.875 / 1.30 V, tt | 783.0 / 823.8 / 869.0 MHz | none | schematic transistors, `signoff sim signoff/haifrac.toml ring --corner tt` with an ideal 1.40 V VREG and 20 uA IB |
| Ring coverage over the 16 bands, tt | 524.8 to 1151.5 MHz | 640 to 960 MHz with 10 % overlap (range rows, vco bench not built) | schematic transistors, ring bench as above, every band |
| Pump current at VCP 0.45 / 0.875 / 1.30 V, tt | up 50.67 / 50.37 / 49.65 uA, down 49.96 / 50.00 / 50.01 uA | none | schematic transistors, `signoff sim signoff/haifrac.toml pump --corner tt` |
| PFD reset overlap, tt / ss_hot / ff_cold | 262.5 / 351.5 / 208.4 ps | 200 to 300 ps (plan) | schematic transistors, `signoff sim signoff/haifrac.toml pfd` at each corner |
| Filter transimpedance error at 1 MHz / 50 MHz, tt | -0.006 / -0.21 dB | within 1 dB (lpf_z_1meg, lpf_z_50meg) | schematic transistors, bench lpfz, `signoff run signoff/haifrac.toml` in `.ci/run`, 2026-12-21 |
| VCTRL from VMID during preset, DIVR 5 % fast, three corners | 0.003 to 0.23 mV | at most 20 mV (preset_hold) | schematic transistors, bench presethold, `signoff run signoff/haifrac.toml` in `.ci/run`, 2026-12-21 |
| Divider ratios for P = 8, 9, 16, 23, 31 at 960 MHz | 8, 9, 16, 23, 31 at tt, ss_hot and ff_cold | exact | schematic transistors, `signoff sim signoff/haifrac.toml divider` at each corner |
| Modulator against its C++ reference | bit-exact over 1.5e5 cycles for 8 words | bit-exact | RTL in Verilator, `make unit` |

The loop figures come from the whole transistor loop (379 MOSFETs) with the modulator RTL in
d_cosim; `doc/loop.md` describes the bench. The CI run of 2026-12-21 ended in `SIGNOFF OPEN` after
1776 s. The rows of the specification that are not met or not built yet are listed, each with its
reason, in `signoff/pending`. The design review's findings and their tests are in `doc/design_review.rst`,
and the failures met during design in `doc/failures.md`.

## Sign-off

The project needs the `signoff` command, which is installed on the project's machines. It judges
the benches against the locked limits in `signoff/haifrac.limits.toml`. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

## Use

Two commands do all the set-up on a fresh machine, each from the repository's root:

| Command | What it does |
|---|---|
| `make loop` | installs what is missing, builds, and runs the whole transistor loop at the typical corner (`signoff sim signoff/haifrac.toml loop --corner tt`), printing its figures |
| `make test` | installs what is missing, builds, runs the unit tests, then `signoff run signoff/haifrac.toml` |

`make loop-behavioural` runs the loop with a behavioural oscillator, divider and phase detector
around the same modulator RTL, in seconds.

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
| P4..P0 | input | division ratio, 8 to 31, from the modulator |
| CKDIV | output | retimed divided clock (DIVR), which clocks the modulator |
| CKQ | output | CKINT / 8 while P = 16, counted by the band search |
| CKOUT | output | synthesizer output |

The leaves and their ports are listed in `signoff/haifrac.toml` and documented in their files.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block, and the levels `divider.spice` and `haifrac_core.spice` |
| `rtl/` | synthesisable SystemVerilog |
| `model/` | the C++ modulator reference |
| `measure/` | the waveform measurement tools of the loop benches |
| `benches/` | ngspice decks and command benches |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/fixtures/` files taken from elsewhere |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failures |

## Tools

ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (with libvvp for d_cosim), Verilator 5, g++ and
GNU make, the SKY130 kit in `$PDK_ROOT`, and `signoff`. `scripts/setup.sh` installs the Debian
packages that are missing and checks that the EDA tools are on the PATH.

## References

- K. Hosseini and M. P. Kennedy, Hardware Efficient Maximum Sequence Length Digital MASH Delta
  Sigma Modulator (talk slides, 2006).
- X. Fan, P. Shi, Y. Liao and J. Tao, Spur-Free and Stable Digital Delta-Sigma Modulator via Using
  HK-EFM, WWIC 2017, section 2.1.
