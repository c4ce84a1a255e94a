bias operating point under mismatch

vdd vdd 0 {vdd}
ren vdd en 1k

xb vdd 0 en ibcp ibring ibamp vref vmid fast bias
xl vdd 0 en fast vref ibamp vreg ldo

* receiving diodes of the pump and the ring, 2 mA on vreg
xncp ibcp ibcp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnring ibring ibring 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
rload vreg 0 700

.control
set num_threads=1
op
let vref_v = v(vref)
let vbg_v = v(xb.vbg)
let vmid_v = v(vmid)
echo "vref_v = $&vref_v"
echo "vbg_v = $&vbg_v"
echo "vmid_v = $&vmid_v"
.endc
.end
