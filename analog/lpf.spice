.subckt lpf VDD VSS VCP VCTRL PRESET VMID

* zero, r1 and c1
* r1 uses the 1.41 um strip of the bias reference resistor, so that icp r1 is a resistor ratio
* 10.5 kohm puts the crossover near 1 MHz for the extracted ring's 14 to 23 MHz/V of kvco/n at icp 0
* c1 is 31 units because a mim unit is at most 30 um a side
XR1 VCP ZERO VSS sky130_fd_pr__res_high_po w=1.41 l=45
XC1A ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1B ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1C ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1D ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1E ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1F ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1G ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1H ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1I ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1J ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1K ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1L ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1M ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1N ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1O ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1P ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1Q ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1R ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1S ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1T ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1U ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1V ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1W ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1X ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1Y ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1Z ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1AA ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1AB ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1AC ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1AD ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8
XC1AE ZERO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=29.8

* shunt c2 at the pump node
* 1.8 pF keeps the widest pump pulse in fractional lock (3.1 ns at 50 uA) under 0.1 V on vcp
XC2 VCP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* third pole, r3 and c3
* vctrl may carry at most 0.15 pF more (ring input and wire) before the phase margin budget is spent
XR3 VCP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
XC3 VCTRL VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* preset switches
* transmission gates of lvt devices, because at ss and -40 C a standard nmos or pmos passing vmid
* from a 1.71 V gate has almost no overdrive once the body effect is counted (230 and 2400 kohm um)
* the c1 gate is widest, 0.73 kohm at ss and -40 C, since c1 takes nearly all of the preset charge
* the vcp and vctrl gates are half as wide, since r1 and r3 tie them to c1 anyway, and this keeps
* the off gates' load on vctrl to about 5 ff
XIP PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIPP PRESETB PRESET VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 ZERO PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1P ZERO PRESETB VMID VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 VCP PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2P VCP PRESETB VMID VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3 VCTRL PRESET VMID VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3P VCTRL PRESETB VMID VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* wire
CW1 VCP VSS 5f
CW2 VCTRL VSS 3f
CW3 ZERO VSS 10f
CW4 PRESETB VSS 3f

.ends lpf
