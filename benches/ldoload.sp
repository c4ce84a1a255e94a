regulator at the ring's load and at 2 mA: output, supply rejection, dropout and a load step

* supply and enable
vdd vdd 0 {vdd} ac 1
ren vdd en 1k

xb vdd 0 en ibcp ibring ibamp vref vmid fast bias
xl vdd 0 en fast vref ibamp vreg ldo

* receiving diodes of the pump and the ring, and the filter's preset capacitance on vmid
xncp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnring ibring ibring 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=173 l=173

* the ring's 1.0 to 1.25 mA over corners and temperature, as a resistor at 1.40 V
rload vreg 0 1400

* load step for the transient. With dc 0 it draws nothing in the analyses before it, while the
* transient's own operating point takes the pwl value at 0 s.
iload vreg 0 dc 0 pwl(0 1.1m 0.2u 1.1m 0.202u 1.3m 5.2u 1.3m 5.202u 1.1m)

* regulator copy for the dropout sweep, on its own supply
vdd2 vdd2 0 {vdd}
ib2 vdd2 ib2 10u
xl2 vdd2 0 vdd2 0 vref ib2 vreg2 ldo
rload2 vreg2 0 1400

.control
set num_threads=1

* 1.0 mA
op
let vdd_v = v(vdd)
set vdd_s = "$&vdd_v"
let vreg_1ma_v = v(vreg)
echo "vreg_1ma_v = $&vreg_1ma_v"
let vreg_drop = 0.99 * v(vreg2)
set vreg_drop_s = "$&vreg_drop"
ac dec 20 1meg 10meg
let rej = -db(v(vreg))
meas ac psrr_1ma_db find rej at=5meg
dc vdd2 1.0 $vdd_s 0.002
meas dc dropout_vdd_v find v(vdd2) when v(vreg2) = $vreg_drop_s cross=last
let dropout_1ma_mv = (dropout_vdd_v - $vreg_drop_s) * 1000
echo "dropout_1ma_mv = $&dropout_1ma_mv"

* 1.25 mA
alter rload = 1120
alter rload2 = 1120
op
let vreg_1p25ma_v = v(vreg)
echo "vreg_1p25ma_v = $&vreg_1p25ma_v"
let vreg_drop = 0.99 * v(vreg2)
set vreg_drop_s = "$&vreg_drop"
ac dec 20 1meg 10meg
let rej = -db(v(vreg))
meas ac psrr_1p25ma_db find rej at=5meg
dc vdd2 1.0 $vdd_s 0.002
meas dc dropout_vdd_v find v(vdd2) when v(vreg2) = $vreg_drop_s cross=last
let dropout_1p25ma_mv = (dropout_vdd_v - $vreg_drop_s) * 1000
echo "dropout_1p25ma_mv = $&dropout_1p25ma_mv"

* 2 mA
alter rload = 700
alter rload2 = 700
op
let vreg_drop = 0.99 * v(vreg2)
set vreg_drop_s = "$&vreg_drop"
dc vdd2 1.0 $vdd_s 0.002
meas dc dropout_vdd_v find v(vdd2) when v(vreg2) = $vreg_drop_s cross=last
let dropout_2ma_mv = (dropout_vdd_v - $vreg_drop_s) * 1000
echo "dropout_2ma_mv = $&dropout_2ma_mv"

* 0.5 and 4 mA, rejection only
alter rload = 2800
op
ac dec 20 1meg 10meg
let rej = -db(v(vreg))
meas ac psrr_0p5ma_db find rej at=5meg
alter rload = 350
op
ac dec 20 1meg 10meg
let rej = -db(v(vreg))
meas ac psrr_4ma_db find rej at=5meg

* load step, 1.1 to 1.3 mA and back, on the current source alone
alter rload = 1e12
alter @iload[dc] = 1.1m
op
let vreg_1p1ma = v(vreg)
set vreg_1p1ma_s = "$&vreg_1p1ma"
alter @iload[dc] = 1.3m
op
let vreg_1p3ma = v(vreg)
set vreg_1p3ma_s = "$&vreg_1p3ma"
alter @iload[dc] = 0

* 5 ns steps resolve the settling, and read the dip at tt within 0.03 mV of 1 ns steps
tran 5n 10.2u 0 5n
meas tran vreg_before find v(vreg) at=0.2u > /dev/null
meas tran vreg_high_end find v(vreg) at=5.2u > /dev/null
meas tran vreg_end find v(vreg) at=10.2u > /dev/null
meas tran vreg_low min v(vreg) from=0.2u to=5.2u > /dev/null
meas tran vreg_high max v(vreg) from=5.2u to=10.2u > /dev/null

* each hold must start and end at its operating point
let start_off = abs(vreg_before - $vreg_1p1ma_s)
let high_off = abs(vreg_high_end - $vreg_1p3ma_s)
let end_off = abs(vreg_end - $vreg_1p1ma_s)
if (start_off gt 0.5m) or (high_off gt 0.5m) or (end_off gt 0.5m)
  echo "Error: vreg is not at its operating point at the start or end of a hold"
  quit 1
end

let step_dip_mv = (vreg_before - vreg_low) * 1000
let step_rise_mv = (vreg_high - $vreg_1p1ma_s) * 1000
echo "step_dip_mv = $&step_dip_mv"
echo "step_rise_mv = $&step_rise_mv"

* settling, to the last time step outside 1 mV of the operating point
let up_out = (abs(v(vreg) - $vreg_1p3ma_s) gt 1m) * (time ge 0.2u) * (time le 5.2u)
let down_out = (abs(v(vreg) - $vreg_1p1ma_s) gt 1m) * (time ge 5.2u)
let up_settle = vecmax(time * up_out) - 0.2u
let down_settle = vecmax(time * down_out) - 5.2u
if (up_settle lt 0) or (down_settle lt 0)
  echo "Error: the load step left vreg within 1 mV"
  quit 1
end
let step_settle_ns = (up_settle + down_settle + abs(up_settle - down_settle)) / 2 * 1e9
echo "step_settle_ns = $&step_settle_ns"
.endc
.end
