#!/usr/bin/env bash
# Intermediate loops between the behavioural and the transistor loop, at the typical corner.
# Stage 1: bias, pfd, cp and lpf as transistors, with a behavioural oscillator and divider.
# Stage 2: the oscillator chain (ldo, ring, lshift, outbuf) as transistors too, with the divider
# still behavioural. The whole transistor loop is the signoff bench 'loop'.
# Usage: loop_swap.sh STAGE RUN_FOLDER [band preset_v kvco_hz_v]
set -euo pipefail
# the body is one block, so that bash has read all of it before it runs (the file may change under a long run)
{
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/loop_common.sh"
source "$root/benches/blocks_common.sh"
source "$root/scripts/bench_cpu.sh"
enable_at=$never_ns

stage=${1:?stage 1 or 2}
folder=${2:?run folder}
band=${3:-5}
preset_v=${4:-0.83}
kvco_hz_v=${5:-105e6}
vdd=1.8
model_file=$root/build/benches/vl/loop_swap.so
[ -f "$model_file" ] || die "$model_file is missing; run make first"
mkdir -p "$folder"
cd "$folder"
ln -sf "$model_file" loop_swap.so
awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' \
    "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > kit_cells.spice

trim=$(icp_reset_nodes) || die "no pump trim"
bits=""
for bit in 3 2 1 0; do
    if (( (band >> bit) & 1 )); then bits+=" vdd"; else bits+=" 0"; fi
done

oscillator() {
    if [ "$stage" = 1 ]; then
        read -r f_low f_high < <(awk -v v0="$preset_v" -v f0="$fout" -v k="$kvco_hz_v" \
            'BEGIN { printf "%.6e %.6e\n", f0 + k * (0 - v0), f0 + k * (1.8 - v0) }')
        echo "* behavioural oscillator, linear through the preset"
        echo "cring vctrl 0 37f"
        echo "avco vctrl clockd vco"
        echo ".model vco d_osc cntl_array=[0 1.8] freq_array=[${f_low} ${f_high}] duty_cycle=0.5 rise_delay=1p fall_delay=1p"
    else
        echo "* transistor oscillator chain"
        echo "xldo vdd 0 vdd fast vref ibamp vreg ldo"
        echo "xring vreg 0 vctrl ibring fast ${bits} ckr ring"
        echo "xlshift vdd 0 vreg ckr ckint ckbuf lshift"
        echo "xoutbuf vdd 0 vdd ckbuf ckout outbuf"
        echo "cout ckout 0 100f"
        echo "cint ckint 0 10f"
        echo "* a window, not one threshold, so the operating point does not flip the clock input"
        echo "aclock [ckint] [clockd] adcclock"
        echo ".model adcclock adc_bridge in_low=0.3 in_high=1.5 rise_delay=1p fall_delay=1p"
    fi
}

# deck NAME STOP_NS FIRST_REFERENCE_NS VECTORS
deck() {
    cat > "$1.sp" <<DECK
loop, stage ${stage} of the swap to transistors
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=${vdd}
.include "${root}/analog/bias.spice"
.include "${root}/analog/ldo.spice"
.include "${root}/analog/ring.spice"
.include "${root}/analog/lshift.spice"
.include "${root}/analog/outbuf.spice"
.include "${root}/analog/pfd.spice"
.include "${root}/analog/cp.spice"
.include "${root}/analog/lpf.spice"
.include "kit_cells.spice"
vdd vdd 0 {vdd}
vref refsource 0 pwl
$(reference_pwl "$vdd" "$3")
rref refsource ref 50
venable enablesource 0 pwl(0 0 ${enable_at}n 0 $(awk -v t="$enable_at" 'BEGIN {printf "%.4f", t + 0.2}')n ${vdd})
xenable enablesource 0 0 vdd vdd pfden sky130_fd_sc_hd__buf_2

xbias vdd 0 vdd ibcp ibring ibamp vref vmid fast bias
xpfd vdd 0 pfden ref divr up upb dn dnb pfd
xcp vdd 0 ibcp ${trim} up upb dn dnb vcp cp
xlpf vdd 0 vcp vctrl 0 vmid lpf
$(if [ "$stage" = 1 ]; then
    echo "xmring ibring ibring 0 0 sky130_fd_pr__nfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58"
    echo "xmamp ibamp ibamp 0 0 sky130_fd_pr__nfet_01v8 l=2 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58"
fi)
$(oscillator)

* behavioural divider with the modulator rtl
vstart startsource 0 pwl(0 0 ${start_ns}n 0 ${start_ns}.2n ${vdd})
adc_start [startsource] [start] adc
.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
adivider [start clockd] [divd] divider
.model divider d_cosim simulation="./loop_swap.so" delay=10p
adac [divd] [diva] dac
.model dac dac_bridge out_low=0 out_high=${vdd} t_rise=50p t_fall=50p
xdivr diva 0 0 vdd vdd divr sky130_fd_sc_hd__buf_2
.ic v(vcp)=${preset_v} v(vctrl)=${preset_v} v(xlpf.zero)=${preset_v}

.control
set num_threads=1
save v(ref) v(divr) v(vctrl)
tran ${max_step_ps}p ${2}n 0 ${max_step_ps}p
rusage tranpoints trantime
wrdata $1.txt ${4}
.endc
.end
DECK
}

deck pre "$pre_stop_ns" "$never_ns" "v(divr)"
timed pre.log ngspice -b pre.sp || die "ngspice exited non-zero" pre.log
check_log pre.log
"$root/build/bin/phasealign" pre.txt $(phase_arguments 0.9) > phase.log 2> phase.err \
    || die "no divided-clock phase before release" phase.err
enable_at=$(enable_ns phase.log)
deck run "$stop_ns" "$(reference_first_ns phase.log)" "v(ref) v(divr) v(vctrl)"
timed run.log ngspice -b run.sp || die "ngspice exited non-zero" run.log
check_log run.log
"$root/build/bin/loopmeasure" run.txt --fout "$fout" --cycles 100 --threshold 0.9 --columns ref,divr,vctrl
echo "tran_points = $(tran_points run.log)"
run_cpu pre pre.log
run_cpu run run.log
bench_cpu
exit
}
