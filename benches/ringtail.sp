ring tail noise: noise current of the fixed and tuned tails into the starved rail

* Blocks as in the core, the ring in band 8 at VMID's level. VCTRL is held there by a quiet source,
* since in the loop it comes from the filter and VMID's own noise is not the ring's.
vdd vdd 0 {vdd} ac 1
xbias vdd 0 vdd ibcp ibring ibamp vref vmid fast bias
xldo vdd 0 vdd fast vref ibamp vreg ldo
xring vreg 0 vctrl ibring fast b3 b2 b1 b0 ckr ring
xlshift vdd 0 vreg ckr ckint ckbuf lshift
xoutbuf vdd 0 vdd ckbuf ckout outbuf
cint ckint 0 20f
cout ckout 0 100f
vctrl vctrl 0 0.9
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
* pump bias sink
xmcp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Full-size replicas of the fixed tail (XMNF) and the tuned tail (XMNT) read the tails' noise current
* without a scaled copy. Noiseless followers put the ring's own gate voltages on the first pair, so
* its current carries the gate-borne noise and the replicas' own. The second pair has its gates on
* quiet sources at the same levels and carries the devices' own noise alone. Every drain sits at the
* rail's operating level, and neither pair loads the ring's nets.
efixed gfixed 0 xring.ibf 0 1
etuned gtuned 0 xring.ctln 0 1
xmfixed dfull gfixed 0 0 sky130_fd_pr__nfet_01v8 L=1 W=440 nf=1 ad=127.6 as=127.6 pd=880.58 ps=880.58
xmtuned dfull gtuned 0 0 sky130_fd_pr__nfet_01v8 L=1 W=480 nf=1 ad=139.2 as=139.2 pd=960.58 ps=960.58
vfull rail dfull 0
hfull full 0 vfull 1
vgfixed gfixedq 0 0.6
vgtuned gtunedq 0 0.6
xmfixedq downq gfixedq 0 0 sky130_fd_pr__nfet_01v8 L=1 W=440 nf=1 ad=127.6 as=127.6 pd=880.58 ps=880.58
xmtunedq downq gtunedq 0 0 sky130_fd_pr__nfet_01v8 L=1 W=480 nf=1 ad=139.2 as=139.2 pd=960.58 ps=960.58
vown rail downq 0
hown own 0 vown 1
vrail rail 0 0.3

* started off its metastable point, so that the rail is read while the ring runs
.ic v(xring.stage1)=0 v(xring.stage2)=1.4
.options method=trap

.control
set num_threads=1
op
let vmid_v = v(vmid)
echo "tail_vctrl_v = $&vmid_v"
alter vctrl dc = $&vmid_v

* rail's average while the ring runs, the gates at their operating point
tran 20p 200n 0 20p
meas tran rail_v avg v(xring.rail) from=150n to=200n > /dev/null
set rail_level = "$&rail_v"
op
let gate_v = v(xring.ibf)
let ctln_v = v(xring.ctln)
echo "tail_rail_v = $rail_level"
echo "tail_gate_v = $&gate_v"
alter vrail dc = $rail_level
alter vgfixed dc = $&gate_v
alter vgtuned dc = $&ctln_v
op
let full_ua = 1e6 * i(vfull)
let own_ua = 1e6 * i(vown)
echo "tail_replica_ua = $&full_ua"
echo "tail_replica_quiet_ua = $&own_ua"

* total, then own, each read at exact decade points in pA/rtHz
noise v(full) vdd dec 10 1k 10meg
setplot previous
if abs(frequency[10] - 1e4) > 1 or abs(frequency[20] - 1e5) > 1 or abs(frequency[30] - 1e6) > 1
  echo "error: noise points are not at the decades"
  quit 1
end
let at_10k = 1e12 * onoise_spectrum[10]
let at_100k = 1e12 * onoise_spectrum[20]
let at_1meg = 1e12 * onoise_spectrum[30]
set total_10k = "$&at_10k"
set total_100k = "$&at_100k"
set total_1meg = "$&at_1meg"
noise v(own) vdd dec 10 1k 10meg
setplot previous
let at_100k = 1e12 * onoise_spectrum[20]
let at_1meg = 1e12 * onoise_spectrum[30]
set own_100k = "$&at_100k"
set own_1meg = "$&at_1meg"

* the replicas' own noise is independent of the ring's, so the gate-borne part is the rest
let gate_100k = sqrt($total_100k^2 - $own_100k^2)
let gate_1meg = sqrt($total_1meg^2 - $own_1meg^2)
echo "tail_noise_10k_pa = $total_10k"
echo "tail_noise_100k_pa = $total_100k"
echo "tail_noise_1meg_pa = $total_1meg"
echo "tail_gate_noise_100k_pa = $&gate_100k"
echo "tail_gate_noise_1meg_pa = $&gate_1meg"
echo "tail_own_noise_100k_pa = $own_100k"
echo "tail_own_noise_1meg_pa = $own_1meg"
.endc
.end
