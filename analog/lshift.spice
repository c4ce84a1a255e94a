.subckt lshift VDD VSS VREG CKR CKINT CKBUF

* restore
* CKR swings from the ring rail (about 0.3 V) to VREG. The first stage is ratioed so that its threshold
* sits near the middle of that swing, and its pfet is almost off while CKR is high.
XMP1 SHARP1 CKR VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
XMN1 SHARP1 CKR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 SHARP2 SHARP1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 SHARP2 SHARP1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider branch
XMP3 CKINT SHARP2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN3 CKINT SHARP2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output branch
XMP4 CKBUF SHARP2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN4 CKBUF SHARP2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire
C1 CKINT VSS 3f
C2 CKBUF VSS 3f

.ends lshift
