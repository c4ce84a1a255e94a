regulator at the ring's load and at 2 mA: output, supply rejection and dropout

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
.endc
.end
