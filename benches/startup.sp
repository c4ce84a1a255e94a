bias and regulator start-up on a slow supply ramp

* supply ramp to the corner's vdd in 100 us through the package, bias enabled with the supply
vsup sup 0 pwl(0 0 100u {vdd})
rsup sup vdd 1
ren vdd en 1k

xb vdd 0 en ibcp ibring ibamp vref vmid fast bias
xl vdd 0 en fast vref ibamp vreg ldo

* receiving diodes of the pump and the ring
xncp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnring ibring ibring 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* filter capacitance on vmid, 2 mA on vreg
xcmid vmid 0 sky130_fd_pr__cap_mim_m3_1 w=173 l=173
rload vreg 0 700

.control
set num_threads=1
tran 10n 100u 0 100n

* vref at the end of the ramp
let last = length(time) - 1
let vref_end = v(vref)
let vref_v = vref_end[last]
echo "vref_v = $&vref_v"

* last sample outside 2 % of 1.2 V, taken as the time vref enters the band
let outside = abs(v(vref) - 1.2) gt 0.024
let time_outside = time * outside
let vref_enter_us = vecmax(time_outside) * 1e6
echo "vref_enter_us = $&vref_enter_us"
.endc
.end
