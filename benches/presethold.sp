* presethold: vctrl held at vmid by the preset while the reference and divided clocks run and the pfd is disabled

* supply ramp, bias enabled with the supply, pfd disabled, preset asserted
VDD vdd 0 pwl(0 0 100n {vdd})
VSS vss 0 0
VPFDEN pfden 0 0
RBIASEN vdd biasen 1k
RPRESET vdd preset 1k

XBIAS vdd vss biasen ibcp ibring ibamp vref vmid fast bias

* loads of the other bias outputs, diode nmos as in the ring and regulator
XMLR ibring ibring vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLA ibamp ibamp vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 50 MHz reference through 50 ohm, divided clock 5 % fast through a kit inverter
VREF refs 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
RREF refs ref 50
VDIV divs 0 pulse({vdd} 0 10n 150p 150p 9.35n 19n)
XIDIV divs vss vss vdd vdd divr sky130_fd_sc_hd__inv_2

XPFD vdd vss pfden ref divr up upb dn dnb pfd
XCP vdd vss ibcp vdd vss vss up upb dn dnb vcp cp
XLPF vss vcp vctrl preset vmid lpf

* ring input load on vctrl
CRING vctrl 0 0.15p

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
tran 100p 3.44u 0 400p
let dev = abs(v(vctrl) - v(vmid))

* first count: 2 us start-up budget, then 1 us of preset, to the end of 72 reference cycles
meas tran devmax max dev from=3u to=3.44u > /dev/null
meas tran vmid_v avg v(vmid) from=3u to=3.44u
let vctrl_dev_mv = devmax*1000

* no figure unless vmid has come up, since a dead bias would hold vctrl at vmid trivially
if (vmid_v lt 0.8) or (vmid_v gt 0.95)
  echo "vmid out of 0.8 to 0.95 V at the first count, no vctrl_dev_mv"
else
  echo "vctrl_dev_mv = $&vctrl_dev_mv"
end
.endc

.end
