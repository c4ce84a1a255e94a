.subckt lpf VSS VCP VCTRL PRESET VMID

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
* nmos only, since the block has no supply and vmid sits 0.9 V below a preset high
* the c1 switch is widest to charge c1 from the buffered vmid within the 1 us settling time
* the vctrl switch is small to keep charge injection and load off vctrl, which r3 ties to vcp anyway
XMP1 ZERO PRESET VMID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 VCP PRESET VMID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 VCTRL PRESET VMID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire
CW1 VCP VSS 5f
CW2 VCTRL VSS 3f
CW3 ZERO VSS 10f

.ends lpf
