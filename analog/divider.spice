.subckt divider VDD VSS CKINT P4 P3 P2 P1 P0 CKDIV CKQ

* dynamic cells at the two top rates
Xcell1 VDD VSS CKINT mod2 P0 mod1 out1 div23_tspc
Xcell2 VDD VSS out1 mod3 P1 mod2 out2 div23_tspc

* static cells
Xcell3 VDD VSS out2 mod4 P2 mod3 CKQ div23_cmos

* range extension: P4 on the last cell's MODIN. With P4 low the cell parks
* with mod4 high, so cell 3 ends the chain and the ratio is 8 + P2..P0.
* P must change only in the window after a CKDIV edge, and the chain must
* start at 16 (P4 high, P2 low), or a cell can park with its modulus low.
Xcell4 VDD VSS CKQ P4 P3 mod4 out4 div23_cmos

* retimed from cell 3, whose modulus pulse leads the P reads by three
* CKINT cycles, so the modulator has that long to present the next P
Xretime VDD VSS CKINT mod3 CKDIV retimer

.ends divider
