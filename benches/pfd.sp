* pfd: reset overlap at zero phase and the sign of the output for a 1 ns lead and lag

VDD vdd 0 {vdd}
VSS vss 0 0
VHALF half 0 {vdd/2}
VEN en 0 pulse(0 {vdd} 10n 150p 150p 1u 2u)

* reference through 50 ohm, one resistor for each detector
VREF refs 0 pulse(0 {vdd} 20n 200p 200p 9.8n 20n)
RREF0 refs ref0 50
RREF1 refs ref1 50
RREF2 refs ref2 50

* divided clock through kit inverters, zero phase, 1 ns late (reference leads), 1 ns early
VDIV0 divs0 0 pulse({vdd} 0 19.985n 150p 150p 9.85n 20n)
VDIV1 divs1 0 pulse({vdd} 0 20.985n 150p 150p 9.85n 20n)
VDIV2 divs2 0 pulse({vdd} 0 18.985n 150p 150p 9.85n 20n)
XID0 divs0 vss vss vdd vdd div0 sky130_fd_sc_hd__inv_2
XID1 divs1 vss vss vdd vdd div1 sky130_fd_sc_hd__inv_2
XID2 divs2 vss vss vdd vdd div2 sky130_fd_sc_hd__inv_2

XPFD0 vdd vss en ref0 div0 up0 upb0 dn0 dnb0 pfd
XPFD1 vdd vss en ref1 div1 up1 upb1 dn1 dnb1 pfd
XPFD2 vdd vss en ref2 div2 up2 upb2 dn2 dnb2 pfd

* switch gate loads of the pump
CUP0 up0 0 30f
CUPB0 upb0 0 30f
CDN0 dn0 0 10f
CDNB0 dnb0 0 10f
CUP1 up1 0 30f
CUPB1 upb1 0 30f
CDN1 dn1 0 10f
CDNB1 dnb1 0 10f
CUP2 up2 0 30f
CUPB2 upb2 0 30f
CDN2 dn2 0 10f
CDNB2 dnb2 0 10f

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.control
set num_threads=1
tran 5p 100n
let h = v(half)[0]

meas tran enup max v(up0) from=0 to=9n > /dev/null
meas tran endn max v(dn0) from=0 to=9n > /dev/null
let en_low_max_v = max(enup, endn)
echo "en_low_max_v = $&en_low_max_v"
meas tran tref when v(ref0)=$&h rise=1 td=75n > /dev/null
meas tran tdiv when v(div0)=$&h rise=1 td=75n > /dev/null
meas tran tur0 when v(up0)=$&h rise=1 td=75n > /dev/null
meas tran tdr0 when v(dn0)=$&h rise=1 td=75n > /dev/null
meas tran tuf0 when v(up0)=$&h fall=1 td=75n > /dev/null
meas tran tdf0 when v(dn0)=$&h fall=1 td=75n > /dev/null
meas tran tur1 when v(up1)=$&h rise=1 td=75n > /dev/null
meas tran tdr1 when v(dn1)=$&h rise=1 td=75n > /dev/null
meas tran tuf1 when v(up1)=$&h fall=1 td=75n > /dev/null
meas tran tdf1 when v(dn1)=$&h fall=1 td=75n > /dev/null
meas tran tur2 when v(up2)=$&h rise=1 td=75n > /dev/null
meas tran tdr2 when v(dn2)=$&h rise=1 td=75n > /dev/null
meas tran tuf2 when v(up2)=$&h fall=1 td=75n > /dev/null
meas tran tdf2 when v(dn2)=$&h fall=1 td=75n > /dev/null
meas tran tubr0 when v(upb0)=$&h fall=1 td=75n > /dev/null
meas tran tubf0 when v(upb0)=$&h rise=1 td=75n > /dev/null

let input_skew_ps = (tdiv - tref)*1e12
let reset_pulse_ps = (min(tuf0, tdf0) - max(tur0, tdr0))*1e12
let up_minus_dn_zero_ps = ((tuf0 - tur0) - (tdf0 - tdr0))*1e12
let up_minus_dn_lead_ps = ((tuf1 - tur1) - (tdf1 - tdr1))*1e12
let up_minus_dn_lag_ps = ((tuf2 - tur2) - (tdf2 - tdr2))*1e12
let upb_skew_ps = ((tubr0 - tur0) + (tubf0 - tuf0))*0.5e12
echo "input_skew_ps = $&input_skew_ps"
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "up_minus_dn_zero_ps = $&up_minus_dn_zero_ps"
echo "up_minus_dn_lead_ps = $&up_minus_dn_lead_ps"
echo "up_minus_dn_lag_ps = $&up_minus_dn_lag_ps"
echo "upb_skew_ps = $&upb_skew_ps"
.endc

.end
