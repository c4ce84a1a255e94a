Haifrac modulator rtl in d_cosim: lock word ratio sequence on a 50 MHz divided clock

* divided clock of 819.2 MHz / 16.384, and start at 200 ns, each through 1 kohm into a kit buffer
vvdd vdd 0 {vdd}
vck ck_src 0 pulse(0 {vdd} 10n 150p 150p 9.85n 20n)
rck ck_src ck_in 1k
xbck ck_in 0 0 vdd vdd ckdiv sky130_fd_sc_hd__buf_2
vstart start_src 0 pwl(0 0 200n 0 200.15n {vdd})
rstart start_src start_in 1k
xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
cck ckdiv 0 2f  $ wire
cstart start 0 2f  $ wire

* bridges and rtl
* The bridges and the cosim output take 10 to 50 ps in place of the 1 ns default. Three default
* delays would put about 3 ns between ckdiv and P, some 2.5 ring periods, where a kit flip-flop
* takes a few hundred ps from clock to output.
aadc [ckdiv start] [ckdiv_d start_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
amash [start_d ckdiv_d] [p4_d p3_d p2_d p1_d p0_d] mash
.model mash d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/loop_mash.vvp"] delay=10p
adac [p4_d p3_d p2_d p1_d p0_d] [p4_dac p3_dac p2_dac p1_dac p0_dac] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* ratio bits through 1 kohm into kit buffers, as the divider sees them
r4 p4_dac p4_in 1k
r3 p3_dac p3_in 1k
r2 p2_dac p2_in 1k
r1 p1_dac p1_in 1k
r0 p0_dac p0_in 1k
xb4 p4_in 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_2
xb3 p3_in 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xb2 p2_in 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xb1 p1_in 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xb0 p0_in 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
c4 p4 0 5f  $ wire and cell input
c3 p3 0 5f  $ wire and cell input
c2 p2 0 5f  $ wire and cell input
c1 p1 0 5f  $ wire and cell input
c0 p0 0 5f  $ wire and cell input

.control
option method=trap
tran 200p 20.5u

* P read at each falling ckdiv edge, half a cycle after it changed (rising edges at 10 ns + 20 ns k)
let ratio = (v(p4)*16 + v(p3)*8 + v(p2)*4 + v(p1)*2 + v(p0)) / v(vdd)
let cycles = 1000
let p_sum = 0
let p_min = 99
let p_max = -99
let p_unsettled = 0
let k = 0
while k < cycles
let tread = 420n + 20n*k
let p_sample = -1
meas tran p_sample find ratio at=$&tread
let p_level = floor(p_sample + 0.5)
let p_sum = p_sum + p_level
if p_level lt p_min
let p_min = p_level
end
if p_level gt p_max
let p_max = p_level
end
if abs(p_sample - p_level) gt 0.05
let p_unsettled = p_unsettled + 1
end
let k = k + 1
end
let p_mean = p_sum / cycles

* hold before start
meas tran p_before find ratio at=190n
print p_mean p_min p_max p_unsettled p_before
.endc
.end
