.subckt ring VREG VSS VCTRL IB FAST BAND3 BAND2 BAND1 BAND0 CKR

* bias and its filter
* IB carries the supply ripple of the bias mirrors, which the tail gates would pass on 22 times.
* About 165 kohm into the MIM puts a pole near 250 kHz on IBC. IBC drives only the copy XMNG and its
* cascode XMNGQ, whose current returns through a PMOS mirror to the diode XMNH, so the tail gates
* stay on a low impedance. With the tail gates on the filter node itself, their gate-drain charge
* held IBF 20 mV off for microseconds after the ring started from its operating point. FAST shorts
* the resistors during the start-up, and the switch is small so that it leaves little charge on IBC
* when it opens.
* Each pair of the copy is cascoded by a lower-threshold device on its own gate, so that both drains
* of a pair sit at the same voltage. With plain mirrors the copy's drains followed a PMOS VSG, which
* falls by 0.24 V from -40 to 125 C, and the tail current rose 7.6 % against IB over that range at ss.
* 20 um2 against flicker, here and in the copy
XMNB SB IB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* holds SB near 0.12 V, just above the mirror's saturation
XMNBQ IB IB SB VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRF1 IB IBM VSS sky130_fd_pr__res_high_po w=0.35 l=90
XRF2 IBM IBC VSS sky130_fd_pr__res_high_po w=0.35 l=90
* top plates on VSS, so that they tie straight to the metal4 strap
XCB1 VSS IBC sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 VSS IBC sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMSB IBC FAST IB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNG SG IBC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNGQ IBP IBC SG VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Standard threshold, so that a low-threshold cascode fits under the shared gate. The width keeps IBP
* at 0.21 V at ss and -40 C, where XMNGQ has least room.
XMPG YG IBP VREG VREG sky130_fd_pr__pfet_01v8 L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* each cascode in its own well on its source
XMPGQ IBP IBP YG YG sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPH YH IBP VREG VREG sky130_fd_pr__pfet_01v8 L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMPHQ IBF IBP YH YH sky130_fd_pr__pfet_01v8_lvt L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* the unit of the fixed tail
XMNH IBF IBF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fixed tail, mirrored from IBF
* 22x, sets the band centre with the tuned tail at VMID
* At the top of the window at ss_hot the rail falls to about 0.11 V and this device leaves
* saturation. Twice the width kept it there, but on the drawn ring alone bands 14 and 15 then met at
* 1.30 V (bit 0's step fell to 0.5 %).
XMNF RAIL IBF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=440 nf=1 ad=127.6 as=127.6 pd=880.58 ps=880.58

* tuned tail
* The control device is degenerated so that its current is nearly linear in VCTRL, and it is low-vt so
* that the lower end of the window (0.45 V) is not lost in subthreshold. Its current reaches the tail
* through its own mirror rather than through IBF, whose filter would slow the tuning path. The
* mirror runs at up to 70 uA so that CTLN, with 5 pF of gate on it, settles within about 20 ns.
XMNC CTLP VCTRL DEGEN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* about 10 kohm, sets kvco
XRD DEGEN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=11.25
* low vsg leaves headroom for mnc
XMPC CTLP CTLP VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMPC2 CTLN CTLP VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMND CTLN CTLN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 6x
XMNT RAIL CTLN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=480 nf=1 ad=139.2 as=139.2 pd=960.58 ps=960.58

* load balance
* The regulator sags by about 40 mV for a microsecond after a step of the ring's current, so a dummy
* load draws what the tuned tail does not, and the supply current stays near its top value at every
* VCTRL. XMNK sinks twice IB, XMPC3 returns half the control current, and XMPZ mirrors the rest 14x,
* as the supply carries about 7 times the control current.
XMNK LOADBAL IBF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPC3 LOADBAL CTLP VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMPY LOADBAL LOADBAL VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPZ VSS LOADBAL VREG VREG sky130_fd_pr__pfet_01v8_lvt L=1 W=140 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58

* ring
* The three stages share one starved rail. The pfet_01v8 has |vt| near 0.95 V at L = 0.3 um, which leaves
* no overdrive at 1.4 V, so the stage devices are low-vt (the pfet at its minimum length of 0.35 um).
XMP1 STAGE1 STAGE3 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN1 STAGE1 STAGE3 RAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMP2 STAGE2 STAGE1 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN2 STAGE2 STAGE1 RAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMP3 STAGE3 STAGE2 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=18 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XMN3 STAGE3 STAGE2 RAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=9 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* fixed load, sets the band ratio
XCF1 STAGE1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCF2 STAGE2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCF3 STAGE3 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* band bank, stage 1
* The period is linear in the switched capacitance, so no weights give equal frequency steps. The
* sizes set the extracted ring's bit weights at VCTRL 0.875 V near the ratios that give the smallest
* largest step for its span of 2.05 to 2.28 (about 1 : 2.07 : 4.3 : 8.9). Each weight falls short of
* its capacitor by 1.0 to 2.5 fF of wiring and off switch drain, which weighs most on the small bits.
* Switch widths scale with their capacitors, so every bit has the same on time constant, and are kept
* small because their off drains stay in series with the bank in band 0.
XC10 STAGE1 BANK10 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
XMS10 BANK10 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XC11 STAGE1 BANK11 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
XMS11 BANK11 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
XC12 STAGE1 BANK12 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
XMS12 BANK12 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
XC13 STAGE1 BANK13 sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
XMS13 BANK13 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.4 nf=1 ad=3.596 as=3.596 pd=25.38 ps=25.38

* band bank, stage 2
XC20 STAGE2 BANK20 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
XMS20 BANK20 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XC21 STAGE2 BANK21 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
XMS21 BANK21 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
XC22 STAGE2 BANK22 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
XMS22 BANK22 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
XC23 STAGE2 BANK23 sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
XMS23 BANK23 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.4 nf=1 ad=3.596 as=3.596 pd=25.38 ps=25.38

* band bank, stage 3
XC30 STAGE3 BANK30 sky130_fd_pr__cap_mim_m3_1 w=2.33 l=2.33
XMS30 BANK30 BAND0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XC31 STAGE3 BANK31 sky130_fd_pr__cap_mim_m3_1 w=3.32 l=3.32
XMS31 BANK31 BAND1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.15 nf=1 ad=0.9135 as=0.9135 pd=6.88 ps=6.88
XC32 STAGE3 BANK32 sky130_fd_pr__cap_mim_m3_1 w=4.74 l=4.74
XMS32 BANK32 BAND2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6.2 nf=1 ad=1.798 as=1.798 pd=12.98 ps=12.98
XC33 STAGE3 BANK33 sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77
XMS33 BANK33 BAND3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12.4 nf=1 ad=3.596 as=3.596 pd=25.38 ps=25.38

* tap
* A replica of a stage on the same rail, so that CKR switches at the middle of the ring swing.
XMPTAP CKR STAGE3 VREG VREG sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNTAP CKR STAGE3 RAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends ring
