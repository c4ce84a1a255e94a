bias and regulator operating point, resistor ratios and supply rejection

* supply and enable
vdd vdd 0 {vdd} ac 1
vbm vdd vddb 0
ren vdd en 1k

xb vddb 0 en ibcp ibring ibamp vref vmid fast bias
xl vdd 0 en fast vref ibamp vreg ldo

* receiving diodes of the pump and the ring
vcp ibcp ibcpd 0
xncp ibcpd ibcpd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vring ibring ibringd 0
xnring ibringd ibringd 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loop filter on vmid, in preset for the operating point and released at 1 us, 2 mA on vreg
xlpf vdd 0 vcp vctrl preset vmid lpf
vpre presets 0 {vdd}
vrelease presets presetr pwl(0 0 1u 0 1.0002u {vdd})
rpre presetr preset 1k
* dc path for the released filter
rcp vcp 0 1e12
rload vreg 0 700
izm 0 vmid dc 0 ac 0

* 10.5 kohm strip of the loop filter's R1
vr1 r1a 0 1
xr1 r1a 0 0 sky130_fd_pr__res_high_po w=1.41 l=44.92

* regulator copy for the dropout sweep, 4 mA
vdd2 vdd2 0 {vdd}
ib2 vdd2 ib2 10u
xl2 vdd2 0 vdd2 0 vref ib2 vreg2 ldo
il2 vreg2 0 4m

.control
op
let vref_v = v(vref)
let vmid_v = v(vmid)
let ib_cp_ua = i(vcp) * 1e6
let ib_ring_ua = i(vring) * 1e6
let r1_ohm = 1 / (-i(vr1))
let icp_r1_v = 2 * i(vcp) * r1_ohm
let vreg_v = v(vreg)
let dropout_mv = (v(vdd) - v(vreg)) * 1000
let bias_power_uw = i(vbm) * v(vdd) * 1e6
let vreg4 = 0.99 * v(vreg2)
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
set vreg4_s = "$&vreg4"
echo "vref_v = $&vref_v"
echo "vmid_v = $&vmid_v"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_ring_ua = $&ib_ring_ua"
echo "icp_r1_v = $&icp_r1_v"
echo "vreg_v = $&vreg_v"
echo "dropout_mv = $&dropout_mv"
echo "bias_power_uw = $&bias_power_uw"

ac dec 20 10k 100meg
let rej = -db(v(vreg))
meas ac psrr_5meg_db find rej at=5meg

alter @vdd[acmag] = 0
alter @izm[acmag] = 1
ac dec 10 10k 10meg
meas ac vmid_rout_ohm find vm(vmid) at=100k

* output impedance with the filter released, worst up to 5 MHz
alter vpre = 0
ac dec 20 10k 5meg
meas ac rout_peak max vm(vmid) > /dev/null
echo "vmid_rout_5meg_ohm = $&rout_peak"
alter vpre = $vdd_s

dc vdd2 1.0 $vdd_s 0.002
meas dc dropout_vdd_v find v(vdd2) when v(vreg2) = $vreg4_s cross=last
let dropout_4ma_mv = (dropout_vdd_v - $vreg4_s) * 1000
echo "dropout_4ma_mv = $&dropout_4ma_mv"

* vmid after the release, with only the off preset switches on it
tran 0.1n 3u 0 0.1n
meas tran vmid_max max v(vmid) from=1.5u to=3u > /dev/null
meas tran vmid_min min v(vmid) from=1.5u to=3u > /dev/null
let vmid_ripple_mv = (vmid_max - vmid_min) * 1000
echo "vmid_ripple_mv = $&vmid_ripple_mv"
meas tran vmid_settled avg v(vmid) from=2.5u to=3u > /dev/null
let vmid_error = abs(v(vmid) - vmid_settled)
meas tran vmid_step max vmid_error from=1u to=1.5u > /dev/null
let vmid_release_step_mv = vmid_step * 1000
echo "vmid_release_step_mv = $&vmid_release_step_mv"
.endc
.end
