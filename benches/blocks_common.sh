# Block parameters of the loop at the signoff corner, for the model and loop benches (sourced).
# Each function runs one ngspice deck in the caller's folder through SIGNOFF_HEADER and
# SIGNOFF_NETLIST and appends 'name = value' lines to the file it is given.

blocks_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$blocks_root/benches/shared_common.sh"
source "$blocks_root/scripts/bench_cpu.sh"

blocks_fail() {
    echo "error: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then tail -n 20 "$2" >&2; fi
    return 1
}

# ngspice errors that void a run
blocks_check_log() {
    if grep -q '^Note: Transient op started' "$1"; then
        blocks_fail "the operating point of $(basename "$1" .log) did not converge by gmin or source stepping" "$1"
        return 1
    fi
    if grep -Eq '^(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small|doAnalyses:|Unable to open|no such vector' "$1"; then
        blocks_fail "ngspice failed in $(basename "$1")" "$1"
        return 1
    fi
}

# ICP2..ICP0 as supply nodes for the trim that the register block sets at reset
icp_reset_nodes() {
    local code bit nodes=""
    code=$(sed -n "s/.*localparam logic \[2:0\] ICP_RESET = 3'd\([0-7]\);.*/\1/p" "$blocks_root/rtl/haifrac_regs.sv")
    [ -n "$code" ] || { blocks_fail "no ICP_RESET in rtl/haifrac_regs.sv"; return 1; }
    for bit in 2 1 0; do
        if (( (code >> bit) & 1 )); then nodes+=" vdd"; else nodes+=" 0"; fi
    done
    echo "${nodes# }"
}

# value of an echoed 'name = value' line of a log, failing when it is missing
blocks_value() {
    local value
    value=$(awk -v key="$1" '$1 == key && $2 == "=" {print $3}' "$2" | tail -n 1)
    [ -n "$value" ] || { blocks_fail "no $1 in $(basename "$2")" "$2"; return 1; }
    echo "$value"
}

# Pump driven by the phase detector, VCP held at the design VMID, with the bias of the corner.
# The divided clock is late by 2 ns, early by 2 ns, late by 4 ns and early by 4 ns in turn, so
# that the net charge is near zero and the pump's own nodes sit as they do in lock. The charge
# of each cycle is integrated, and a pair on one side gives one current from the change in
# charge, so the input skew of the detector and the reset overlap drop out. The overlap of UP and
# DN in a cycle is the reset delay.
blocks_pump() {
    local outfile=${1:?blocks_pump needs an output file} vdd=${SIGNOFF_VDD:?} half
    local period=20 rounds=12 settle=6 first=100 trim
    half=$(awk -v v="$vdd" 'BEGIN {print v / 2}')
    trim=$(icp_reset_nodes) || return 1

    # the one kit cell used, out of the whole library
    awk '/^\.subckt sky130_fd_sc_hd__inv_2 /,/^\.ends/' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > blocks_cells.spice
    grep -q '^\.ends' blocks_cells.spice || { blocks_fail "sky130_fd_sc_hd__inv_2 not found in the kit"; return 1; }

    {
        echo "pump and phase detector at ${SIGNOFF_CORNER:-the corner}"
        echo ".include \"${SIGNOFF_HEADER:?}\""
        echo ".include \"${SIGNOFF_NETLIST:?}\""
        echo ".include \"blocks_cells.spice\""
        echo "vdd vdd 0 {vdd}"
        echo
        echo "xbias vdd 0 vdd ib_cp ib_ring ib_amp vref vmid fast bias"
        echo "xldo vdd 0 vdd fast vref ib_amp vreg ldo"
        echo "* ring bias sink"
        echo "xmring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58"
        echo "creg vreg 0 50p"
        echo "* the filter in preset, which loads VMID as it does before release"
        echo "xlpf vdd 0 vcp_preset vctrl_preset vdd vmid lpf"
        echo "* ammeter of the pump's bias"
        echo "vibcp ib_cp ib_cp_pump 0"
        echo
        echo "* reference through 50 ohm, divided clock through a kit inverter"
        echo "vref refsource 0 pulse(0 {vdd} ${first}n 200p 200p 9.8n ${period}n)"
        echo "rref refsource ref 50"
        awk -v vdd="$vdd" -v period="$period" -v rounds="$rounds" -v first="$first" 'BEGIN {
            split("2 -2 4 -4", offset, " ")
            printf "vdiv divsource 0 pwl(0 %s", vdd
            for (k = 0; k < 4 * rounds; k++) {
                rise = first + period * k + offset[k % 4 + 1]
                printf "\n+ %.4fn %s %.4fn 0 %.4fn 0 %.4fn %s", rise, vdd, rise + 0.15, rise + period / 2, rise + period / 2 + 0.15, vdd
            }
            printf ")\n"
        }'
        echo "xdiv divsource 0 0 vdd vdd divr sky130_fd_sc_hd__inv_2"
        echo
        echo "xpfd vdd 0 vdd ref divr up upb dn dnb pfd"
        echo "xcp vdd 0 ib_cp_pump $trim up upb dn dnb vcp cp"
        echo "* ammeter and hold at the design VMID"
        echo "vcp vcp 0 0.875"
        echo
        echo ".options method=trap"
        echo ".control"
        echo "set num_threads=1"
        echo "optran 0 1 1 100p 2n 0"
        echo "save i(vcp) i(vibcp) v(up) v(dn) v(vmid)"
        echo "tran 10p $(( first + 4 * rounds * period ))n 0 10p"
        local round kind name start
        for kind in 0 1 2 3; do
            name=(late2 early2 late4 early4)
            echo "let ${name[kind]} = 0"
            for (( round = settle; round < rounds; round++ )); do
                start=$(( first + (4 * round + kind) * period - 8 ))
                echo "meas tran q_${kind}_${round} integ i(vcp) from=${start}n to=$(( start + period ))n"
                echo "let ${name[kind]} = ${name[kind]} + q_${kind}_${round} / $(( rounds - settle ))"
            done
        done
        start=$(( first + (4 * (rounds - 1)) * period - 5 ))
        echo "meas tran up_rise when v(up)=$half rise=1 td=${start}n"
        echo "meas tran up_fall when v(up)=$half fall=1 td=${start}n"
        echo "meas tran dn_rise when v(dn)=$half rise=1 td=${start}n"
        echo "meas tran dn_fall when v(dn)=$half fall=1 td=${start}n"
        echo "meas tran vmid_level avg v(vmid) from=${start}n to=$(( start + 4 * period ))n"
        echo "meas tran ib_level avg i(vibcp) from=${start}n to=$(( start + 4 * period ))n"
        echo "let icp_up_ua = (late4 - late2) / 2e-9 * 1e6"
        echo "let icp_down_ua = (early2 - early4) / 2e-9 * 1e6"
        echo "let reset_delay_ps = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12"
        echo "let ib_cp_ua = ib_level * 1e6"
        echo "echo \"icp_up_ua = \$&icp_up_ua\""
        echo "echo \"icp_down_ua = \$&icp_down_ua\""
        echo "echo \"reset_delay_ps = \$&reset_delay_ps\""
        echo "echo \"vmid_v = \$&vmid_level\""
        echo "echo \"ib_cp_ua = \$&ib_cp_ua\""
        echo ".endc"
        echo ".end"
    } > blocks_pump.sp
    timed blocks_pump.log ngspice -b blocks_pump.sp || { blocks_fail "ngspice exited non-zero" blocks_pump.log; return 1; }
    blocks_check_log blocks_pump.log || return 1

    local value
    for name in icp_up_ua icp_down_ua reset_delay_ps vmid_v; do
        value=$(blocks_value "$name" blocks_pump.log) || return 1
        echo "$name = $value" >> "$outfile"
    done
}

# Two copies of the filter at the corner with the preset off, 1 A of AC current into VCP of the
# first and into VCTRL of the second, fitted by haifracmodel fit-filter. VCTRL carries the
# ring's input as the 0.15 pF that the phase margin budget allows for it.
blocks_filter() {
    local outfile=${1:?blocks_filter needs an output file}
    local tool=$blocks_root/build/bin/haifracmodel
    [ -x "$tool" ] || { blocks_fail "$tool is missing; run make first"; return 1; }
    {
        echo "filter elements at ${SIGNOFF_CORNER:-the corner}"
        echo ".include \"${SIGNOFF_HEADER:?}\""
        echo ".include \"${SIGNOFF_NETLIST:?}\""
        echo "vdd vdd 0 {vdd}"
        echo "vpreset preset 0 0"
        echo "vmid vmid 0 0.875"
        echo "xa vdd 0 vcp_a vctrl_a preset vmid lpf"
        echo "xb vdd 0 vcp_b vctrl_b preset vmid lpf"
        echo "cring_a vctrl_a 0 0.15p"
        echo "cring_b vctrl_b 0 0.15p"
        echo "* dc paths for the operating point, far above the filter's impedance"
        echo "rdc_a vcp_a vmid 1e12"
        echo "rdc_b vcp_b vmid 1e12"
        echo "ia 0 vcp_a dc 0 ac 1"
        echo "ib 0 vctrl_b dc 0 ac 1"
        echo ".control"
        echo "set num_threads=1"
        echo "ac dec 1 1e4 1e8"
        echo "wrdata blocks_filter.txt v(vcp_a) v(vctrl_a) v(vcp_b) v(vctrl_b)"
        echo ".endc"
        echo ".end"
    } > blocks_filter.sp
    timed blocks_filter.log ngspice -b blocks_filter.sp || { blocks_fail "ngspice exited non-zero" blocks_filter.log; return 1; }
    blocks_check_log blocks_filter.log || return 1
    "$tool" fit-filter --response blocks_filter.txt >> "$outfile" 2> blocks_filter.err \
        || { blocks_fail "no filter fit" blocks_filter.err; return 1; }
}

# pump and filter into blocks.params, for a bench that runs them in the background
blocks_make() {
    : > blocks.params
    blocks_pump blocks.params && blocks_filter blocks.params
}

# The loop, model and supply benches at a corner measure the same pump and filter, and the planted
# pump fault reruns the model bench. The key: the corner's header, the cells that the decks use,
# the trim at reset, the deck writers, ngspice's start-up file and the filter's fitting tool.
blocks_key() {
    {
        cat "${SIGNOFF_HEADER:?}"
        cells_used "${SIGNOFF_NETLIST:?}" bias ldo lpf pfd cp
        icp_reset_nodes
        declare -f cells_used spice_init_text shared_run $(compgen -A function blocks_)
        echo "vdd ${SIGNOFF_VDD:?} kit ${PDK_ROOT:?}"
        spice_init_text
        sha256sum < "$blocks_root/build/bin/haifracmodel"
    } | sha256sum | cut -c1-16
}

# blocks_run writes blocks.params, made here or copied from the bench that made it, and in
# blocks.made_in where it was made
blocks_run() {
    local key store
    key=$(blocks_key) || { blocks_fail "no key for the pump and filter runs"; return 1; }
    store=$blocks_root/build/block_runs/$key
    shared_run_noted blocks "$store" \
        "blocks.params blocks_cells.spice blocks_pump.sp blocks_pump.log blocks_pump.log.cpu blocks_filter.sp blocks_filter.log blocks_filter.log.cpu blocks_filter.txt" \
        blocks_make
}
