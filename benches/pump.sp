* pump: up and down current across the compliance window, 3 ns pulses at its ends, and the trim

VDD vdd 0 {vdd}
VSS vss 0 0

* steering drive through kit inverters
* a 3 ns up pulse at 50 ns and a 3 ns down pulse at 150 ns, then up from 0.4 to 1.4 us and down from 1.5 to 2.5 us
VUPN upn 0 pwl(0 {vdd} 50n {vdd} 50.15n 0 53n 0 53.15n {vdd} 400n {vdd} 400.15n 0 1400n 0 1400.15n {vdd})
VUPP upp 0 pwl(0 0 50n 0 50.15n {vdd} 53n {vdd} 53.15n 0 400n 0 400.15n {vdd} 1400n {vdd} 1400.15n 0)
VDNN dnn 0 pwl(0 {vdd} 150n {vdd} 150.15n 0 153n 0 153.15n {vdd} 1500n {vdd} 1500.15n 0 2500n 0 2500.15n {vdd})
VDNP dnp 0 pwl(0 0 150n 0 150.15n {vdd} 153n {vdd} 153.15n 0 1500n 0 1500.15n {vdd} 2500n {vdd} 2500.15n 0)
XIUP upn vss vss vdd vdd up sky130_fd_sc_hd__inv_2
XIUPB upp vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
XIDN dnn vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
XIDNB dnp vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* one pump for each held pump voltage, trim at code 7, the nominal and largest current
IB045 vdd ib045 25u
IB088 vdd ib088 25u
IB130 vdd ib130 25u
XCP045 vdd vss ib045 vdd vdd vdd up upb dn dnb vcp045 cp
XCP088 vdd vss ib088 vdd vdd vdd up upb dn dnb vcp088 cp
XCP130 vdd vss ib130 vdd vdd vdd up upb dn dnb vcp130 cp
VCP045 vcp045 0 0.45
VCP088 vcp088 0 0.875
VCP130 vcp130 0 1.30

* trim pump at 0.875 V, its code and steering set from the control block
IBT vdd ibt 25u
VT2 icpt2 0 0
VT1 icpt1 0 0
VT0 icpt0 0 0
VTUP upt 0 0
VTUPB upbt 0 0
VTDN dnt 0 0
VTDNB dnbt 0 0
XCPT vdd vss ibt icpt2 icpt1 icpt0 upt upbt dnt dnbt vcpt cp
VCPT vcpt 0 0.875

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1

* static current at every trim code, mean of up and down
op
let level = v(vdd)
set vdd = "$&level"
set previous = 0
set step_max = 0
set step_min = 100
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4) * $vdd
  let bit1 = (floor($code / 2) - 2 * floor($code / 4)) * $vdd
  let bit0 = ($code - 2 * floor($code / 2)) * $vdd
  alter vt2 dc = $&bit2
  alter vt1 dc = $&bit1
  alter vt0 dc = $&bit0
  alter vtup dc = $vdd
  alter vtupb dc = 0
  alter vtdn dc = 0
  alter vtdnb dc = $vdd
  op
  let up = i(vcpt) * 1e6
  set up = "$&up"
  alter vtup dc = 0
  alter vtupb dc = $vdd
  alter vtdn dc = $vdd
  alter vtdnb dc = 0
  op
  let icp = ($up - i(vcpt) * 1e6) / 2
  echo "icp_code{$code}_ua = $&icp"
  if $code > 0
    let step = 100 * (icp - $previous) / $previous
    let step_max = max($step_max, abs(step))
    let step_min = min($step_min, step)
    set step_max = "$&step_max"
    set step_min = "$&step_min"
  end
  set previous = "$&icp"
end
echo "icp_step_max_pct = $step_max"
echo "icp_step_min_pct = $step_min"

* trim pump idle at code 7 through the transients
alter vt2 dc = $vdd
alter vt1 dc = $vdd
alter vt0 dc = $vdd
alter vtup dc = 0
alter vtupb dc = $vdd
alter vtdn dc = 0
alter vtdnb dc = $vdd

* charge of each 3 ns pulse over 60 ns, less the idle current before it
* the pulses get their own run with steps of at most 25 ps, because 200 ps steps misread the charge by several percent
tran 50p 220n 0 25p
meas tran idle045 avg i(vcp045) from=10n to=45n > /dev/null
meas tran idle130 avg i(vcp130) from=10n to=45n > /dev/null
meas tran qu045 integ i(vcp045) from=48n to=108n > /dev/null
meas tran qu130 integ i(vcp130) from=48n to=108n > /dev/null
meas tran qd045 integ i(vcp045) from=148n to=208n > /dev/null
meas tran qd130 integ i(vcp130) from=148n to=208n > /dev/null
let pulse_q_up_045_fc = (qu045 - idle045 * 60n) * 1e15
let pulse_q_up_130_fc = (qu130 - idle130 * 60n) * 1e15
let pulse_q_dn_045_fc = -(qd045 - idle045 * 60n) * 1e15
let pulse_q_dn_130_fc = -(qd130 - idle130 * 60n) * 1e15
let pulse_mismatch_045_pct = abs(200*(pulse_q_up_045_fc-pulse_q_dn_045_fc)/(pulse_q_up_045_fc+pulse_q_dn_045_fc))
let pulse_mismatch_130_pct = abs(200*(pulse_q_up_130_fc-pulse_q_dn_130_fc)/(pulse_q_up_130_fc+pulse_q_dn_130_fc))
let pulse_mismatch_pct = max(pulse_mismatch_045_pct, pulse_mismatch_130_pct)
echo "pulse_q_up_045_fc = $&pulse_q_up_045_fc"
echo "pulse_q_dn_045_fc = $&pulse_q_dn_045_fc"
echo "pulse_q_up_130_fc = $&pulse_q_up_130_fc"
echo "pulse_q_dn_130_fc = $&pulse_q_dn_130_fc"
echo "pulse_mismatch_045_pct = $&pulse_mismatch_045_pct"
echo "pulse_mismatch_130_pct = $&pulse_mismatch_130_pct"
echo "pulse_mismatch_pct = $&pulse_mismatch_pct"

* static up and down current, last 300 ns of each long pulse
tran 200p 2.7u
* pump currents positive into the held node
meas tran iup045 avg i(vcp045) from=1.1u to=1.4u > /dev/null
meas tran iup088 avg i(vcp088) from=1.1u to=1.4u > /dev/null
meas tran iup130 avg i(vcp130) from=1.1u to=1.4u > /dev/null
meas tran idn045 avg i(vcp045) from=2.2u to=2.5u > /dev/null
meas tran idn088 avg i(vcp088) from=2.2u to=2.5u > /dev/null
meas tran idn130 avg i(vcp130) from=2.2u to=2.5u > /dev/null
meas tran idle088 avg i(vcp088) from=2.6u to=2.7u > /dev/null
let icp_up_045_ua = iup045*1e6
let icp_up_088_ua = iup088*1e6
let icp_up_130_ua = iup130*1e6
let icp_idle_088_na = idle088*1e9
let icp_dn_045_ua = -idn045*1e6
let icp_dn_088_ua = -idn088*1e6
let icp_dn_130_ua = -idn130*1e6
let mm045 = abs(200*(icp_up_045_ua-icp_dn_045_ua)/(icp_up_045_ua+icp_dn_045_ua))
let mm088 = abs(200*(icp_up_088_ua-icp_dn_088_ua)/(icp_up_088_ua+icp_dn_088_ua))
let mm130 = abs(200*(icp_up_130_ua-icp_dn_130_ua)/(icp_up_130_ua+icp_dn_130_ua))
let mismatch_pct = max(mm045, max(mm088, mm130))
echo "icp_up_045_ua = $&icp_up_045_ua"
echo "icp_up_088_ua = $&icp_up_088_ua"
echo "icp_up_130_ua = $&icp_up_130_ua"
echo "icp_dn_045_ua = $&icp_dn_045_ua"
echo "icp_dn_088_ua = $&icp_dn_088_ua"
echo "icp_dn_130_ua = $&icp_dn_130_ua"
echo "icp_idle_088_na = $&icp_idle_088_na"
echo "mismatch_pct = $&mismatch_pct"
.endc

.end
