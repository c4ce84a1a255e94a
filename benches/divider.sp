divider ratios, CKQ, supply current and a ratio sequence at 960 MHz

.include analog/divider.spice

.param fck=960e6

Vdd vdd 0 {vdd}
Vamm vdd vdd16 0

* clock, one kit inverter a divider as from lshift
Vck ckin 0 PULSE(0 {vdd} 0.2n 150p 150p {0.5/fck-150p} {1/fck})
Xck8 ckin 0 0 vdd vdd ck8 sky130_fd_sc_hd__inv_2
Xck9 ckin 0 0 vdd vdd ck9 sky130_fd_sc_hd__inv_2
Xck16 ckin 0 0 vdd vdd ck16 sky130_fd_sc_hd__inv_2
Xck23 ckin 0 0 vdd vdd ck23 sky130_fd_sc_hd__inv_2
Xck31 ckin 0 0 vdd vdd ck31 sky130_fd_sc_hd__inv_2
Xckseq ckin 0 0 vdd vdd ckseq sky130_fd_sc_hd__inv_2

* levels and reset
Vhi hisrc 0 {vdd}
Vlo losrc 0 0
Vrst rstsrc 0 PWL(0 0 40n 0 40.15n {vdd})
Xhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
Xlo losrc 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
Xrst rstsrc 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

* every divider starts at 16, as the sequencer holds it, and a flop on its
* own CKDIV loads the ratio under test after reset, as the modulator does
Xd16 vdd16 0 ck16 hi lo lo lo lo div16 ckq16 divider

Xf8 div8 hi rstb 0 0 vdd vdd f8 sky130_fd_sc_hd__dfrtp_1
Xn8 f8 0 0 vdd vdd p4x8 sky130_fd_sc_hd__inv_2
Xb8 f8 0 0 vdd vdd p3x8 sky130_fd_sc_hd__buf_2
Xd8 vdd 0 ck8 p4x8 p3x8 lo lo lo div8 ckq8 divider

Xf9 div9 hi rstb 0 0 vdd vdd f9 sky130_fd_sc_hd__dfrtp_1
Xn9 f9 0 0 vdd vdd p4x9 sky130_fd_sc_hd__inv_2
Xb9 f9 0 0 vdd vdd p3x9 sky130_fd_sc_hd__buf_2
Xd9 vdd 0 ck9 p4x9 p3x9 lo lo p3x9 div9 ckq9 divider

Xf23 div23 hi rstb 0 0 vdd vdd f23 sky130_fd_sc_hd__dfrtp_1
Xb23 f23 0 0 vdd vdd p2x23 sky130_fd_sc_hd__buf_2
Xd23 vdd 0 ck23 hi lo p2x23 p2x23 p2x23 div23 ckq23 divider

Xf31 div31 hi rstb 0 0 vdd vdd f31 sky130_fd_sc_hd__dfrtp_1
Xb31 f31 0 0 vdd vdd p3x31 sky130_fd_sc_hd__buf_2
Xd31 vdd 0 ck31 hi p3x31 p3x31 p3x31 p3x31 div31 ckq31 divider

* 17 and 15 in turn: the flop toggles on every CKDIV edge, 0 gives 17
Xtog divseq tb rstb 0 0 vdd vdd tq sky130_fd_sc_hd__dfrtp_1
Xtinv tq 0 0 vdd vdd tb sky130_fd_sc_hd__inv_2
Xtbuf tq 0 0 vdd vdd tmid sky130_fd_sc_hd__buf_2
Xdseq vdd 0 ckseq tb tmid tmid tmid hi divseq ckqseq divider

* pfd input and modulator clock
C8 div8 0 20f
C9 div9 0 20f
C16 div16 0 20f
C23 div23 0 20f
C31 div31 0 20f
Cseq divseq 0 20f

.control
option method=trap
tran 20p 300n 0 20p

meas tran per8 trig v(div8) val=0.9 td=150n rise=1 targ v(div8) val=0.9 td=150n rise=2
meas tran per9 trig v(div9) val=0.9 td=150n rise=1 targ v(div9) val=0.9 td=150n rise=2
meas tran per16 trig v(div16) val=0.9 td=150n rise=1 targ v(div16) val=0.9 td=150n rise=2
meas tran per23 trig v(div23) val=0.9 td=150n rise=1 targ v(div23) val=0.9 td=150n rise=2
meas tran per31 trig v(div31) val=0.9 td=150n rise=1 targ v(div31) val=0.9 td=150n rise=2
meas tran perq trig v(ckq16) val=0.9 td=150n rise=1 targ v(ckq16) val=0.9 td=150n rise=5
meas tran idd avg i(Vamm) from=150n to=216.6667n
let ratio_8 = per8*960e6
let ratio_9 = per9*960e6
let ratio_16 = per16*960e6
let ratio_23 = per23*960e6
let ratio_31 = per31*960e6
let ckq_ratio = perq*960e6/4
let divider_current_ua = idd*1e6
print ratio_8 ratio_9 ratio_16 ratio_23 ratio_31 ckq_ratio divider_current_ua

* twelve periods of the sequence; the toggle flop read 2 ns after an edge
* gives the ratio of the period that the edge starts
let seq_errors = 0
let k = 1
while k <= 12
  let kn = k + 1
  let tstart = -1
  let tend = -1
  let state = -1
  meas tran tstart when v(divseq)=0.9 td=60n rise=$&k
  meas tran tend when v(divseq)=0.9 td=60n rise=$&kn
  let tread = tstart + 2e-9
  meas tran state find v(tq) at=$&tread
  let expect = 17 - 2*(state gt 0.9)
  let count = (tend - tstart)*960e6
  if (tstart lt 0) | (tend lt 0) | (state lt -0.5) | (abs(count - expect) gt 0.25)
    let seq_errors = seq_errors + 1
  end
  let k = k + 1
end
print seq_errors
.endc

.end
