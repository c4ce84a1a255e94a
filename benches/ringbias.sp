ring bias supply rejection: ripple of the fixed tail's current from VDD

* blocks as in the core, the ring in band 8 at VMID
vdd vdd 0 {vdd} ac 1
xbias vdd 0 vdd ibcp ibring ibamp vref vmid fast bias
xldo vdd 0 vdd fast vref ibamp vreg ldo
xring vreg 0 vmid ibring fast b3 b2 b1 b0 ckr ring
xlshift vdd 0 vreg ckr ckint ckbuf lshift
xoutbuf vdd 0 vdd ckbuf ckout outbuf
cint ckint 0 20f
cout ckout 0 100f
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
* pump bias sink
xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* A unit of the fixed tail on the ring's filtered bias, its drain held near the rail's level, reads
* the tail's current ripple without loading the ring. The ring's operating point is its metastable
* one, which leaves the bias path where it runs.
xmunit unit xring.ibf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vunit unit 0 0.3

.control
set num_threads=1
op
let unit_dc = -i(vunit)
let unit_ua = unit_dc * 1e6
echo "tail_unit_ua = $&unit_ua"
set unit_s = "$&unit_dc"
ac dec 20 10k 50meg
let ripple_pct = 100 * mag(i(vunit)) / $unit_s
meas ac tail_ripple_5meg find ripple_pct at=5meg > /dev/null
meas ac tail_ripple_peak max ripple_pct from=10k to=25meg > /dev/null
echo "tail_ripple_5meg_pct_v = $&tail_ripple_5meg"
echo "tail_ripple_peak_pct_v = $&tail_ripple_peak"
.endc
.end
