.subckt bias VDD VSS EN IB_CP IB_RING IB_AMP VREF VMID FAST


* enable
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* beta multiplier, about 3 uA
XM3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4x for the multiplier ratio
XM4 VBP VBN BETAS VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XR1 BETAS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=85.5
* lvt, so that the beta current and the start-up threshold are up by 1.0 V at -40 C,
* before the core can run
XM5 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* beta multiplier start-up
* weak pull-up, well under the sensing current
XM7 KICK1 ENB VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 KICK1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 VBP KICK1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 KICK1 ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable. Every switch on a high-impedance gate is 1 um long, because a minimum-length
* switch leaks enough at 125 C to offset the amplifiers by millivolts.
XM11 VBP EN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 VGC EN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 VGV EN VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bandgap amplifier. The inputs sit a third of the way up each arm, as low as the nmos pair's
* headroom at 125 C allows, so that the offset reaches VBG multiplied by 1.5 times the core's
* ptat gain rather than twice.
* long pair and long, weakly driven lvt loads for matching: the loads' offset is divided by the
* pair's gain over theirs
XM13 LOAD1 ARMB TAIL1 VSS sky130_fd_pr__nfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM14 VGC ARMA TAIL1 VSS sky130_fd_pr__nfet_01v8 L=4 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM15 LOAD1 LOAD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM16 VGC LOAD1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* twice the beta current. At the beta current alone the loop settled with a time constant
* near 0.4 us, and VBG took 3.3 us from EN and 3.9 us from the ramp to come within 0.2 %.
XM17 TAIL1 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC1 VGC VDD sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* Miller capacitor round the core device, about 1 pF. The long pair and the long arm resistors
* put poles near 1 MHz, and with XC1 alone the core oscillated.
XC4 VGC VBG sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* about 0.25 pF across XR4. ARMB sits on about 80 kohm and the pair's gate, so without it the
* input lagged VBG and the core overshot its start by 0.2 V. It also holds the doubled tail free
* of ringing.
XC5 VBG ARMB sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4

* bandgap core, 8:1 emitters. Arm A carries four times the current of arm B (7 and 1.8 uA),
* so that the larger delta VBE lowers the ptat gain that the amplifier's offset sees.
* wide for a low drop at -40 C and 1.71 V
XM18 VBG VGC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=80 nf=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
XR2 VBG ARMA VSS sky130_fd_pr__res_high_po w=1.41 l=198.64
XR3 ARMA EA VSS sky130_fd_pr__res_high_po w=1.41 l=97.82
* arms A and B trimmed together for equal ends at -40 and 125 C
XR4 VBG ARMB VSS sky130_fd_pr__res_high_po w=1.41 l=794.01
XR5 ARMB EB VSS sky130_fd_pr__res_high_po w=1.41 l=391.1
* sets the core current
XR6 EB EC VSS sky130_fd_pr__res_high_po w=1.41 l=224.3
XQ1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ5 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ6 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ7 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ9 VSS VSS EC sky130_fd_pr__pnp_05v5_W3p40L3p40

* core start-up. It holds VGC low until a copy of the core current passes a share of the
* beta current, because a release on VBG left a second state near VBG = 0.55 V.
* a tenth of the core device
XM19 SENSE VGC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.4 of the beta current, so the release comes at 4.0 to 4.3 times the beta current in the
* core, against 4.9 to 6.6 in operation
XM20 SENSE VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* weak pull-up, well under the release pull-down
XM44 KICK2 ENB VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM45 KICK2 SENSE VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 KICK2 ENB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* far stronger than the amplifier's pull-up, which is at most its tail current
XM21 VGC KICK2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost bias, a copy of the beta current that feeds only the boosted follower tails. When the
* boosts open their drains collapse, and on VBN that charge moved the bandgap by 2 % at FAST's fall.
XM68 VBNF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM69 VBNF VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM70 VBNF ENB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up timer
* TIMER is held low while EN is low and while the core start-up pulls VGC down, and is then
* charged by XM49 from the beta current, so FAST falls 1.2 to 2.3 us after EN. In the steady
* state TIMER sits at VDD and no device of the timer conducts.
* 0.4 of the beta current. With half of it FAST fell at 125 C before the regulator's outer
* loop had settled, and VREG then took 3.7 us from the ramp.
XM49 TIMER VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM50 TIMER ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM51 TIMER KICK2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC6 TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
XC7 TIMER VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* long, so that the slow crossing draws little current
XM52 TIMERB TIMER VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM53 TIMERB TIMER VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM54 FASTB TIMERB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM55 FASTB TIMERB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the bypass gates of bias, ldo and ring, about 0.5 pF
XM56 FAST FASTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM57 FAST FASTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* string follower. The amplifier compares 0.8 of the bandgap with 0.8 of the string top,
* because at the full 1.23 V its pair runs out of headroom in the slow corner at -40 C.
* trims VREF to 1.2 V
XR12 VBG VBGDIV VSS sky130_fd_pr__res_high_po w=1.41 l=100.35
XR13 VBGDIV VSS VSS sky130_fd_pr__res_high_po w=1.41 l=442.68
XM24 LOAD2 VTOPDIV TAIL2 VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM25 VGV VBGDIV TAIL2 VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM26 LOAD2 LOAD2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM27 VGV LOAD2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM28 TAIL2 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4x more tail while FAST is high, against the slew of VGV down from VDD. With 8x the
* amplifier's offset moved VREFRAW by about 0.4 % between the two tails at 125 C, which VREF
* then took through its filter after FAST fell.
XM58 TAIL2B VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM59 TAIL2 FAST TAIL2B VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* current outputs, 25 uA a 200 um
* 2 um long so that the outputs track the string branch within about 1 %
XM29 VTOP VGV VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=200 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XM30 IB_CP VGV VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=200 nf=1 ad=58 as=58 pd=400.58 ps=400.58
XM32 IB_AMP VGV VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ring bias, 20 uA at 27 C in two parts
* The ring slows as it warms at a fixed band and VCTRL, so most of IB_RING copies the core
* current, which rises with temperature, and the rest comes from VGV. Moving 0.1 of the 20 uA
* onto the core copy (9 um more on XM46, 16 um less on XM31) raises the ring's change from -40
* to 125 C by 1.3 to 1.7 % of its frequency.
* 4.7 uA
XM31 IB_RING VGV VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=37 nf=1 ad=10.73 as=10.73 pd=74.58 ps=74.58
* 15.5 uA, as long as the core device
* The core of the mismatch repair runs 3 % more current, which took IB_RING 2 to 4 % above the
* currents that the bands are centred on and 640 MHz at ff_cold beyond band 15's tolerance.
XM46 IB_RING VGC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=67.5 nf=1 ad=19.575 as=19.575 pd=135.58 ps=135.58

* reference string, 1.41 um like the loop filter's R1. The 48 kohm below VREFRAW sets
* IB_CP = VREF/48k.
XR7 VTOP VREFRAW VSS sky130_fd_pr__res_high_po w=1.41 l=4.05
XR8 VREFRAW VTOPDIV VSS sky130_fd_pr__res_high_po w=1.41 l=36.08
XR11 VTOPDIV MIDTAP VSS sky130_fd_pr__res_high_po w=1.41 l=17.87
XR9 MIDTAP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=150.53

* reference filter, 160 kHz
XR10 VREFRAW VREF VSS sky130_fd_pr__res_high_po w=0.69 l=210.9
XC2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* filter bypass while FAST is high. The well sits on VREFRAW, so that no junction on VREF leaks
* at 125 C. The half-size dummy takes back the channel charge that the switch leaves on VREF
* when it opens.
XM47 VREF FASTB VREFRAW VREFRAW sky130_fd_pr__pfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM48 VREF FAST VREF VREFRAW sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vmid follower, symmetric ota with 8x outputs, about 1.8 kohm
XM34 MIDA MIDTAP TAIL3 VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM35 MIDB VMID TAIL3 VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM36 MIDA MIDA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM37 MIDB MIDB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM38 VMID MIDA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM39 MIDN MIDB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM40 MIDN MIDN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* short of 8x, cancels the offset from the unequal drain voltages
XM41 VMID MIDN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=27 nf=1 ad=7.83 as=7.83 pd=54.58 ps=54.58
XM42 TAIL3 VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=30 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* 2x more tail while FAST is high, against the slew into the filter's preset capacitor
XM60 TAIL3B VBNF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=60 nf=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM61 TAIL3 FAST TAIL3B VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM43 VMID ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower compensation. Once the filter is released, VMID carries only the off preset switches,
* and without a capacitor of its own the follower oscillated at 100 to 150 MHz.
* 5 pF, unloaded crossover at 17 to 26 MHz, below the mirror poles
XC3 VMID MIDZERO sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* about 500 ohm, a zero near 60 MHz for 70 to 78 deg of margin, and well under 1/gm so that the
* loop gain stays below one past the mirror poles
XR14 MIDZERO VSS VSS sky130_fd_pr__res_high_po w=1.41 l=1

* wire
C1 VBN VSS 2f
C2 VGV VSS 5f
C3 VBG VSS 2f
C4 VREF VSS 5f
C5 MIDTAP VSS 2f
C6 TIMER VSS 2f
C7 FASTB VSS 5f
C8 FAST VSS 20f
.ends bias
