* haifrac synthesizer core, leaves only; routes between blocks are loaded inside the receiving leaf
.subckt haifrac_core VDD VSS EN PFDEN PRESET REF BAND3 BAND2 BAND1 BAND0 ICP2 ICP1 ICP0 P4 P3 P2 P1 P0 CKDIV CKQ CKOUT

* references and supplies
xbias VDD VSS EN IB_CP IB_RING IB_AMP VREF VMID FAST bias
xldo VDD VSS EN FAST VREF IB_AMP VREG ldo

* oscillator and output
xring VREG VSS VCTRL IB_RING FAST BAND3 BAND2 BAND1 BAND0 CKR ring
xlshift VDD VSS VREG CKR CKINT CKBUF lshift
xoutbuf VDD VSS EN CKBUF CKOUT outbuf

* phase detector, pump and filter
xpfd VDD VSS PFDEN REF CKDIV UP UPB DN DNB pfd
xcp VDD VSS IB_CP ICP2 ICP1 ICP0 UP UPB DN DNB VCP cp
xlpf VDD VSS VCP VCTRL PRESET VMID lpf

* feedback divider
xdiv VDD VSS CKINT P4 P3 P2 P1 P0 CKDIV CKQ divider
.ends haifrac_core
