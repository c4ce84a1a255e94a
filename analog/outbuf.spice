.subckt outbuf VDD VSS EN CKBUF CKOUT

* gate
* CKBUF is on the nfet next to the output, EN (static) on the one next to VSS.
XMPA GATED CKBUF VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB GATED EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA GATED CKBUF STACK VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB STACK EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* taper, about 2.5x a stage into 100 fF
XMP1 DRIVE1 GATED VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN1 DRIVE1 GATED VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2 DRIVE2 DRIVE1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMN2 DRIVE2 DRIVE1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.75 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMP3 CKOUT DRIVE2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=19 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58
XMN3 CKOUT DRIVE2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9.5 nf=1 ad=2.755 as=2.755 pd=19.58 ps=19.58

* wire
C1 GATED VSS 1f
C2 DRIVE2 VSS 2f

.ends outbuf
