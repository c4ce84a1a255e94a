.subckt ldo VDD VSS EN FAST VREF IB VREG

* enable
XM1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 IB ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 GATE EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 CTRL ENB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias. The 400 kHz filter keeps the supply ripple that IB carries out of the 40x tail,
* where it would reach the pass current through the gate mirror.
XM3 IB IB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR6 IB IBFILT VSS sky130_fd_pr__res_high_po w=0.69 l=422.88
XC6 IBFILT VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* filter bypass while FAST is high
XM20 IBFILT FAST IB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier. Degenerated and loaded with 20 pF, it crosses over near 400 kHz,
* well inside the fast loop, and only removes the fast loop's offset.
XM5 LOAD VREF DEGA VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM6 CTRL FB1 DEGB VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR4 DEGA TAIL1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.29
XR5 DEGB TAIL1 VSS sky130_fd_pr__res_high_po w=0.69 l=41.29
* wide, keeps the load above the pair's drains at -40 C in the slow corner
XM7 LOAD LOAD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=64 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM8 CTRL LOAD VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=64 nf=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM9 TAIL1 IBFILT VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC1 CTRL VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* start-up boost. While FAST is high the amplifier gets 5 times its tail and loses its
* degeneration, so it slews CTRL up from 0 V in about 0.4 us. With 9 times the tail the outer
* loop rang and was still 1.4 % low when FAST fell at ss, -40 C.
* 4x, mirrored from IB rather than IBFILT, because the charge that it drops when FAST falls
* took IBFILT about 2 us to recover through the filter, and VREG with it
XM21 TAILB IB VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM22 TAIL1 FAST TAILB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM23 DEGA FAST TAIL1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM24 DEGB FAST TAIL1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fast loop. The pair steers its tail into a pmos diode that the pass device mirrors
* 20x, so the pass gate is referred to VDD and follows the supply ripple.
XM10 GATE CTRL TAIL2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM11 GATEDUMMY FB2 TAIL2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM12 TAIL2 IBFILT VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=320 nf=16 ad=92.8 as=92.8 pd=640.58 ps=640.58
XM13 GATE GATE VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=120 nf=6 ad=34.8 as=34.8 pd=240.58 ps=240.58
* matches the drain ripple of the two sides of the pair
XM16 GATEDUMMY GATEDUMMY VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=120 nf=6 ad=34.8 as=34.8 pd=240.58 ps=240.58

* pass device, 1 um long for output resistance at 5 MHz, in 600 um parts to stay within
* the model's width bins
XM14 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=600 nf=30 ad=174 as=174 pd=1200.58 ps=1200.58
XM17 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=600 nf=30 ad=174 as=174 pd=1200.58 ps=1200.58
XM18 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=600 nf=30 ad=174 as=174 pd=1200.58 ps=1200.58
XM19 VREG GATE VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=600 nf=30 ad=174 as=174 pd=1200.58 ps=1200.58

* feedback divider, FB1 = 6/7 and FB2 = 0.7 of VREG
XR1 VREG FB1 VSS sky130_fd_pr__res_high_po w=1.41 l=42.15
XR2 FB1 FB2 VSS sky130_fd_pr__res_high_po w=1.41 l=46.48
XR3 FB2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=211.23

* output capacitor, 200 pF
XC2 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=160 l=160
XC3 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=160 l=160
XC4 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=160 l=160
XC5 VREG VSS sky130_fd_pr__cap_mim_m3_1 w=160 l=160

* wire
C1 GATE VSS 5f
C2 FB2 VSS 2f
C3 FAST VSS 10f
.ends ldo
