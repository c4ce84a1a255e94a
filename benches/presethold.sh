#!/usr/bin/env bash
# VCTRL against VMID over the search's first count, with the pump idle and the divided clock 5 %
# fast, once from power-up and once from a locked VCTRL of 1.2 V, and the preset gates' resistance.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/benches/blocks_common.sh"
source "$root/scripts/bench_cpu.sh"
vdd=${SIGNOFF_VDD:?}
cd "${SIGNOFF_DIR:?}"

# sequencer and search timing, in reference cycles of 20 ns
rtl_constant() {
    local value
    value=$(sed -n "s/.*localparam logic \[[0-9]*:0\] $1 = [0-9]*'d\([0-9]*\);.*/\1/p" "$root/rtl/$2")
    [ -n "$value" ] || { blocks_fail "no $1 in rtl/$2"; return 1; }
    echo "$value"
}
startup=$(rtl_constant STARTUP_CYCLES haifrac_seq.sv)
preset=$(rtl_constant PRESET_CYCLES haifrac_seq.sv)
settle=$(rtl_constant SETTLE_CYCLES haifrac_band.sv)
window=$(rtl_constant WINDOW_CYCLES haifrac_band.sv)

# The first count opens on the reference edge that follows search_go and SETTLE_CYCLES, but its
# Gray sample is two edges old, and enable rises a cycle after the start. Two cycles early is
# therefore the first divided edge that counts, measured from EN or from the preset's rise.
open_ns=$(( (startup + preset + settle - 2) * 20 ))
close_ns=$(( open_ns + window * 20 ))

awk '/^\.subckt sky130_fd_sc_hd__inv_2 /,/^\.ends/' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > presethold_cells.spice
grep -q '^\.ends' presethold_cells.spice || { blocks_fail "sky130_fd_sc_hd__inv_2 not found in the kit"; exit 1; }

# gate resistance, each filter node forced 1 mV above VMID and from the window's edges
{
    echo "preset gates at ${SIGNOFF_CORNER:-the corner}"
    echo ".include \"${SIGNOFF_HEADER:?}\""
    echo ".include \"${SIGNOFF_NETLIST:?}\""
    echo "vdd vdd 0 {vdd}"
    echo "vpreset preset 0 {vdd}"
    echo "vmid vmid 0 0.875"
    echo "xlpf vdd 0 vcp vctrl preset vmid lpf"
    echo "* r1 and r3 carry no current while all three nodes sit at one voltage"
    echo "vzero xlpf.zero 0 0.876"
    echo "vcp vcp 0 0.876"
    echo "vctrl vctrl 0 0.876"
    echo ".control"
    echo "set num_threads=1"
    echo "foreach level 0.876 0.55 1.2"
    echo "  alter vzero dc = \$level"
    echo "  alter vcp dc = \$level"
    echo "  alter vctrl dc = \$level"
    echo "  op"
    echo "  let zero_ohm = (\$level - 0.875) / (-i(vzero))"
    echo "  let vcp_ohm = (\$level - 0.875) / (-i(vcp))"
    echo "  let vctrl_ohm = (\$level - 0.875) / (-i(vctrl))"
    echo "  echo \"gates from \$level \$&zero_ohm \$&vcp_ohm \$&vctrl_ohm\""
    echo "end"
    echo ".endc"
    echo ".end"
} > presethold_gates.sp
ngspice -b presethold_gates.sp > presethold_gates.log 2>&1 || { blocks_fail "ngspice exited non-zero" presethold_gates.log; exit 1; }
blocks_check_log presethold_gates.log
awk '$1 == "gates" && $2 == "from" {
    level = $3 == 0.876 ? "mid" : ($3 < 0.875 ? "low" : "high")
    split("zero vcp vctrl", name, " ")
    for (k = 1; k <= 3; k++) {
        printf "gate_%s_%s_ohm = %s\n", name[k], level, $(k + 3)
        if ($(k + 3) + 0 > worst) worst = $(k + 3) + 0
    }
    rows++
}
END {
    if (rows != 3) exit 1
    printf "gate_max_ohm = %g\n", worst
}' presethold_gates.log || { blocks_fail "gate resistances missing" presethold_gates.log; exit 1; }

# one transient from power-up (power) or from the filter at 1.2 V with the bias settled (high)
hold_deck() {
    local start=$1 stop_ns
    {
        echo "preset hold from $start at ${SIGNOFF_CORNER:-the corner}"
        echo ".include \"${SIGNOFF_HEADER:?}\""
        echo ".include \"${SIGNOFF_NETLIST:?}\""
        echo ".include \"presethold_cells.spice\""
        echo "vss vss 0 0"
        if [ "$start" = power ]; then
            echo "* supply ramp, bias enabled and preset asserted with the supply"
            echo "vdd vdd 0 pwl(0 0 100n {vdd})"
            echo "rbiasen vdd biasen 1k"
            echo "rpreset vdd preset 1k"
            stop_ns=$close_ns
        else
            echo "* bias settled, preset rising at 20 ns from a filter held at 1.2 V"
            echo "vdd vdd 0 {vdd}"
            echo "rbiasen vdd biasen 1k"
            echo "vpreset presets 0 pwl(0 0 20n 0 20.1n {vdd})"
            echo "rpreset presets preset 1k"
            echo ".ic v(xlpf.zero)=1.2 v(vcp)=1.2 v(vctrl)=1.2"
            stop_ns=$(( close_ns + 20 ))
        fi
        echo "vpfden pfden 0 0"
        echo
        echo "xbias vdd vss biasen ibcp ibring ibamp vref vmid fast bias"
        echo "* loads of the other bias outputs, diode nmos as in the ring and regulator"
        echo "xmlr ibring ibring vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
        echo "xmla ibamp ibamp vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58"
        echo
        echo "* 50 MHz reference through 50 ohm, divided clock 5 % fast through a kit inverter"
        echo "vref refs 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)"
        echo "rref refs ref 50"
        echo "vdiv divs 0 pulse({vdd} 0 10n 150p 150p 9.35n 19n)"
        echo "xidiv divs vss vss vdd vdd divr sky130_fd_sc_hd__inv_2"
        echo
        echo "xpfd vdd vss pfden ref divr up upb dn dnb pfd"
        echo "xcp vdd vss ibcp vdd vss vss up upb dn dnb vcp cp"
        echo "xlpf vdd vss vcp vctrl preset vmid lpf"
        echo "* ring input on vctrl"
        echo "cring vctrl 0 0.15p"
        echo
        echo ".control"
        echo "set num_threads=1"
        echo "save v(vctrl) v(vmid) v(vcp) v(xlpf.zero)"
        echo "tran 100p ${stop_ns}n 0 400p"
        local offset=0
        [ "$start" = power ] || offset=20
        echo "meas tran vmid_v avg v(vmid) from=$(( open_ns + offset ))n to=$(( close_ns + offset ))n"
        echo "let dev = abs(v(vctrl) - v(vmid))"
        echo "meas tran dev_max max dev from=$(( open_ns + offset ))n to=$(( close_ns + offset ))n"
        echo "let dev_mv = dev_max * 1000"
        echo "echo \"dev_mv = \$&dev_mv\""
        if [ "$start" = high ]; then
            echo "* settled within 1 % of the 0.325 V step, at C1, VCTRL and VMID alike"
            echo "let miss = max(abs(v(xlpf.zero) - vmid_v), max(abs(v(vctrl) - vmid_v), abs(v(vmid) - vmid_v)))"
            echo "meas tran miss_end find miss at=${stop_ns}n"
            echo "if miss_end lt 3.25m"
            echo "  meas tran settled_at when miss=3.25m fall=last"
            echo "  let settle_us = (settled_at - 20e-9) * 1e6"
            echo "  echo \"settle_us = \$&settle_us\""
            echo "else"
            echo "  echo \"not settled by the end of the first count\""
            echo "end"
        fi
        echo ".endc"
        echo ".end"
    } > "presethold_$start.sp"
    timed "presethold_$start.log" ngspice -b "presethold_$start.sp" || { blocks_fail "ngspice exited non-zero" "presethold_$start.log"; return 1; }
    blocks_check_log "presethold_$start.log"
}

# A dead bias would hold VCTRL at VMID trivially, so VMID must be up within 0.8 to 0.95 V.
hold_vmid_check() {
    local level
    level=$(awk '$1 == "vmid_v" && $2 == "=" {print $3}' "presethold_$1.log" | tail -n 1)
    [ -n "$level" ] || { blocks_fail "no vmid_v in presethold_$1.log" "presethold_$1.log"; return 1; }
    awk -v v="$level" 'BEGIN {exit !(v >= 0.8 && v <= 0.95)}' \
        || { blocks_fail "VMID is $level V at the first count from $1, outside 0.8 to 0.95 V"; return 1; }
    echo "vmid_${1}_v = $level"
}

echo "first count from ${open_ns} to ${close_ns} ns (STARTUP_CYCLES $startup, PRESET_CYCLES $preset)"
hold_deck power
hold_deck high
hold_vmid_check power
hold_vmid_check high
power_mv=$(blocks_value dev_mv presethold_power.log)
high_mv=$(blocks_value dev_mv presethold_high.log)
echo "vctrl_dev_mv = $power_mv"
echo "vctrl_dev_high_mv = $high_mv"

# only printed, since the settling time is set by VMID's buffer more than by the gates
if grep -q '^not settled' presethold_high.log; then
    echo "the preset from 1.2 V has not settled within 1 % by the end of the first count"
else
    settle_us=$(blocks_value settle_us presethold_high.log)
    echo "preset_settle_us = $settle_us"
fi

# processor time of the two transients and of the bench
run_cpu hold_power presethold_power.log
run_cpu hold_high presethold_high.log
bench_cpu
