* pump: up and down current at the edges and middle of the compliance window

VDD vdd 0 {vdd}
VSS vss 0 0

* steering drive through kit inverters, up from 0.1 to 1.1 us, down from 1.2 to 2.2 us
VUPN upn 0 pulse({vdd} 0 100n 150p 150p 1u 10u)
VUPP upp 0 pulse(0 {vdd} 100n 150p 150p 1u 10u)
VDNN dnn 0 pulse({vdd} 0 1.2u 150p 150p 1u 10u)
VDNP dnp 0 pulse(0 {vdd} 1.2u 150p 150p 1u 10u)
XIUP upn vss vss vdd vdd up sky130_fd_sc_hd__inv_2
XIUPB upp vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
XIDN dnn vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
XIDNB dnp vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* one pump for each held pump voltage
IB045 vdd ib045 25u
IB088 vdd ib088 25u
IB130 vdd ib130 25u
XCP045 vdd vss ib045 up upb dn dnb vcp045 cp
XCP088 vdd vss ib088 up upb dn dnb vcp088 cp
XCP130 vdd vss ib130 up upb dn dnb vcp130 cp
VCP045 vcp045 0 0.45
VCP088 vcp088 0 0.875
VCP130 vcp130 0 1.30

* pump currents in microamperes, positive into the held node
FS045 0 s045 VCP045 1e6
FS088 0 s088 VCP088 1e6
FS130 0 s130 VCP130 1e6
RS045 s045 0 1
RS088 s088 0 1
RS130 s130 0 1

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
tran 200p 2.4u
meas tran icp_up_045_ua avg v(s045) from=0.8u to=1.1u
meas tran icp_up_088_ua avg v(s088) from=0.8u to=1.1u
meas tran icp_up_130_ua avg v(s130) from=0.8u to=1.1u
meas tran idn045 avg v(s045) from=1.9u to=2.2u > /dev/null
meas tran idn088 avg v(s088) from=1.9u to=2.2u > /dev/null
meas tran idn130 avg v(s130) from=1.9u to=2.2u > /dev/null
meas tran idle088 avg v(s088) from=2.3u to=2.4u > /dev/null
let icp_idle_088_na = idle088*1000
let icp_dn_045_ua = -idn045
let icp_dn_088_ua = -idn088
let icp_dn_130_ua = -idn130
let mm045 = abs(200*(icp_up_045_ua-icp_dn_045_ua)/(icp_up_045_ua+icp_dn_045_ua))
let mm088 = abs(200*(icp_up_088_ua-icp_dn_088_ua)/(icp_up_088_ua+icp_dn_088_ua))
let mm130 = abs(200*(icp_up_130_ua-icp_dn_130_ua)/(icp_up_130_ua+icp_dn_130_ua))
let mismatch_pct = max(mm045, max(mm088, mm130))
echo "icp_dn_045_ua = $&icp_dn_045_ua"
echo "icp_dn_088_ua = $&icp_dn_088_ua"
echo "icp_dn_130_ua = $&icp_dn_130_ua"
echo "icp_idle_088_na = $&icp_idle_088_na"
echo "mismatch_pct = $&mismatch_pct"
.endc

.end
