* fingers of an extracted cell, written for the finger merge's tests
.subckt cell A B G VSS
* three fingers of one device, the middle one drawn with drain and source the other way round
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=2
+ l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=7 pd=16 as=11 ps=20 w=2 l=0.5
* the same nets at another length, and another width: devices of their own
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.5
* a device that already has fingers
X5 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=0.5 nf=2
C0 A VSS 1.5f
.ends
