.subckt cp VDD VSS IB ICP2 ICP1 ICP0 UP UPB DN DNB VCP

* nmos reference, low-voltage cascode
* rb puts the cascode gates about 0.25 V above the mirror gate, which leaves the sink saturated at vcp = 0.45 V
* the nmos mirrors are built of 2 by 4 um fingers so that the trim legs match them, l = 4 against channel-length modulation
XRB IB NG VSS sky130_fd_pr__res_high_po w=1.41 l=40
XMC0 NG IB NS0 VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN0 NS0 NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=26 nf=13 ad=7.54 as=7.54 pd=52.58 ps=52.58

* current trim in the reference
* legs of 1, 2 and 4 fingers join the 13 of the base while their bit is low, so Icp = 25 uA x 26 / (20 - code)
* code 7 is the nominal 50 uA of icp r1, and the codes below reach 0.65 of it for a ring of high gain
* the reference always carries ib, so the trim scales up and down alike and leaves their match alone
XMN01 NT0 NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT0 NS0 ICP0B NT0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN02 NT1 NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1 NS0 ICP1B NT1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN04 NT2 NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 NS0 ICP2B NT2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim bit inverters
XMI0N ICP0B ICP0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI0P ICP0B ICP0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N ICP1B ICP1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1P ICP1B ICP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N ICP2B ICP2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P ICP2B ICP2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down source, 26 fingers, twice the reference at code 7
XMN1 NS1 NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=52 nf=26 ad=15.08 as=15.08 pd=104.58 ps=104.58
XMC1 SN IB NS1 VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pmos reference through a matched cascoded sink
* lvt and 240 um because only 0.41 V is left above vcp = 1.30 V at ss_hot
XMN2 NS2 NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=52 nf=26 ad=15.08 as=15.08 pd=104.58 ps=104.58
XMC2 PG IB NS2 VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP0 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=240 nf=24 ad=69.6 as=69.6 pd=480.58 ps=480.58

* up source
XMP1 SP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=240 nf=24 ad=69.6 as=69.6 pd=480.58 ps=480.58

* steering switches, the idle branch goes to vx
* pmos switches wide to keep their drop near 40 mV at the top of the window
XMS1 VCP DN SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 VX DNB SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 VCP UPB SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS4 VX UP SP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* equalising amplifier, unity gain, vx follows vcp
* an nmos and a pmos pair drive vx in parallel, because neither alone spans 0.45 to 1.30 V
* tails of 25 uA each at code 2, l of 1 and 2 um keep the follower error near 10 mV at the window edges
XMNT TN NG VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=36 nf=18 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMNA NA VCP TN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB VX VX TN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPA NA NA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPB VX NA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMPT TP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=120 nf=12 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPC NC VCP TP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPD VX VX TP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNC NC NC VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMND VX NC VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* reservoir on vx
* 3 pF holds vx within about 40 mV while one source runs into it for 2.4 ns, and sets the dominant pole
XCXA VX VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
XCXB VX VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3

* wire
CW1 SN VSS 5f
CW2 SP VSS 5f
CW3 VX VSS 5f

.ends cp
