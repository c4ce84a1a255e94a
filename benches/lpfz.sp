* lpfz: transimpedance from the pump current to VCTRL, lpf against an ideal filter of the loop values

* lpf under test, preset off, ring input load on VCTRL
VDD vdd 0 {vdd}
VSS vss 0 0
VPRE preset 0 0
VMID vmid 0 0.875
XLPF vdd vss vcp vctrl preset vmid lpf
CRING vctrl 0 0.15p
RDC vcp vmid 1e9
IPUMP 0 vcp dc 0 ac 1m

* ideal filter of the loop values with the same ring load
IIDEAL 0 icp dc 0 ac 1m
RI1 icp izero 10.5k
CI1 izero 0 56p
CI2 icp 0 1.8p
RI3 icp ictrl 10k
CI3 ictrl 0 0.4p
CIRING ictrl 0 0.15p
RIDC icp 0 1e9

.control
set num_threads=1
ac dec 50 100k 100meg
meas ac zt_1meg_kohm find vm(vctrl) at=1e6
meas ac zt_50meg_kohm find vm(vctrl) at=50e6
meas ac zt_ideal_1meg_kohm find vm(ictrl) at=1e6
meas ac zt_ideal_50meg_kohm find vm(ictrl) at=50e6
let zt_err_1meg_db = 20*log10(zt_1meg_kohm/zt_ideal_1meg_kohm)
let zt_err_50meg_db = 20*log10(zt_50meg_kohm/zt_ideal_50meg_kohm)
echo "zt_err_1meg_db = $&zt_err_1meg_db"
echo "zt_err_50meg_db = $&zt_err_50meg_db"
.endc

.end
