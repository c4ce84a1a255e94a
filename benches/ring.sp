Haifrac ring with level shifter and output buffer: frequency, duty cycle, output edges and ring current

* operating point, rerun by hand with other values
.param vctrl=0.83 band=5
.param vreg=1.4 ibias=20u
.param bit3={floor(band/8)} bit2={floor(band/4)-2*floor(band/8)}
.param bit1={floor(band/2)-2*floor(band/4)} bit0={band-2*floor(band/2)}
.param half={vdd/2} low={0.1*vdd} high={0.9*vdd}

* supplies and bias
VDD vdd 0 {vdd}
VREG vreg 0 {vreg}
IIB 0 ib {ibias}

* control inputs through a source impedance
VCTRL vctrl_source 0 {vctrl}
RCTRL vctrl_source vctrl 10k
VB3 band3_source 0 {bit3*vdd}
RB3 band3_source band3 1k
VB2 band2_source 0 {bit2*vdd}
RB2 band2_source band2 1k
VB1 band1_source 0 {bit1*vdd}
RB1 band1_source band1 1k
VB0 band0_source 0 {bit0*vdd}
RB0 band0_source band0 1k
VEN en_source 0 {vdd}
REN en_source en 1k

* blocks and loads
XRING vreg 0 vctrl ib 0 band3 band2 band1 band0 ckr ring
XLSHIFT vdd 0 vreg ckr ckint ckbuf lshift
XOUTBUF vdd 0 en ckbuf ckout outbuf
CDIV ckint 0 10f
CLOAD ckout 0 100f

* The ring has a metastable operating point, so one stage is started low. The fixed tail settles within
* about 30 ns of start-up, so every figure is taken from 40 ns on.
.ic v(xring.stage1)=0 v(xring.stage2)=1.4
.options method=trap
.tran 15p 100n 0 15p

* frequency over 24 cycles
.meas tran first_rise when v(ckout)=half rise=1 td=40n
.meas tran last_rise when v(ckout)=half rise=25 td=40n
.meas tran period param='(last_rise-first_rise)/24'
.meas tran freq_mhz param='1e-6/period'

* duty cycle at CKINT, from the mean rising and falling phases
.meas tran int_rise1 when v(ckint)=half rise=1 td=40n
.meas tran int_rise2 when v(ckint)=half rise=21 td=40n
.meas tran int_fall1 when v(ckint)=half fall=1 td=40n
.meas tran int_fall2 when v(ckint)=half fall=21 td=40n
.meas tran int_high param='(int_fall1+int_fall2-int_rise1-int_rise2)/2'
.meas tran duty_pct param='100*(int_high/period-floor(int_high/period))'

* output edges, 10 to 90 %, folded into one period
.meas tran out_low_rise when v(ckout)=low rise=10 td=40n
.meas tran out_high_rise when v(ckout)=high rise=10 td=40n
.meas tran out_high_fall when v(ckout)=high fall=10 td=40n
.meas tran out_low_fall when v(ckout)=low fall=10 td=40n
.meas tran rise_span param='out_high_rise-out_low_rise'
.meas tran fall_span param='out_low_fall-out_high_fall'
.meas tran ckout_rise_ps param='1e12*(rise_span-period*floor(rise_span/period))'
.meas tran ckout_fall_ps param='1e12*(fall_span-period*floor(fall_span/period))'

* regulated supply current
.meas tran vreg_current avg i(VREG) from=40n to=100n
.meas tran ring_current_ma param='-1e3*vreg_current'

.end
