#!/usr/bin/env bash
# Settling run of the loop with a behavioural oscillator, divider and pfd around the modulator rtl.
# The oscillator is linear in vctrl through (preset_v, f_preset_hz) with slope kvco_hz_v, and the
# filter is the plan's, of ideal elements.
# Usage: loop_behavioural.sh RUN_FOLDER [preset_v f_preset_hz kvco_hz_v icp_a]
set -euo pipefail
# the body is one block, so that bash has read all of it before it runs (the file may change under a long run)
{
root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/benches/loop_common.sh"
source "$root/scripts/bench_cpu.sh"
enable_at=$never_ns

folder=${1:?run folder}
preset_v=${2:-0.875}
f_preset_hz=${3:-$fout}
kvco_hz_v=${4:-100e6}
icp_a=${5:-50e-6}
vdd=1.8
vvp_file=$root/build/benches/loop_behavioural.vvp
[ -f "$vvp_file" ] || die "$vvp_file is missing; run make first"
mkdir -p "$folder"
cd "$folder"
ln -sf "$vvp_file" loop_behavioural.vvp

read -r f_low f_high < <(awk -v v0="$preset_v" -v f0="$f_preset_hz" -v k="$kvco_hz_v" \
    'BEGIN { printf "%.6e %.6e\n", f0 + k * (0 - v0), f0 + k * (1.8 - v0) }')

# deck STOP_NS FIRST_REFERENCE_NS VECTORS...
deck() {
    local stop=$1 first=$2
    shift 2
    cat <<DECK
behavioural loop at ${f_preset_hz} Hz preset
vref refa 0 pwl
$(reference_pwl "$vdd" "$first")
vstart starta 0 pwl(0 0 ${start_ns}n 0 ${start_ns}.2n ${vdd})
venable enablea 0 pwl(0 0 ${enable_at}n 0 $(awk -v t="$enable_at" 'BEGIN {printf "%.4f", t + 0.2}')n ${vdd})
aadc [enablea starta refa] [enable start refd] adc
.model adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p
avco vctrl vcod vco
.model vco d_osc cntl_array=[0 1.8] freq_array=[${f_low} ${f_high}] duty_cycle=0.5 rise_delay=1p fall_delay=1p
alogic [enable start refd vcod] [divr dn up] null logic
* the default output delay of 1 ns would read as a phase error
.model logic d_cosim simulation="ivlng" sim_args=["loop_behavioural.vvp"] delay=1p
adac [up dn divr] [upa dna divra] dac
.model dac dac_bridge out_low=0 out_high=${vdd} t_rise=50p t_fall=50p

* pump
gup 0 vcp upa 0 {${icp_a}/${vdd}}
gdn vcp 0 dna 0 {${icp_a}/${vdd}}

* filter
r1 vcp n1 10.5k
c1 n1 0 56p
c2 vcp 0 1.8p
r3 vcp vctrl 10k
c3 vctrl 0 0.4p
.ic v(vcp)=${preset_v} v(n1)=${preset_v} v(vctrl)=${preset_v}

.control
set num_threads=1
tran ${max_step_ps}p ${stop}n 0 ${max_step_ps}p
rusage all
wrdata run.txt $*
.endc
.end
DECK
}

# divided-clock phase before release
deck "$pre_stop_ns" "$never_ns" "v(divra)" > pre.sp
timed pre.log ngspice -b pre.sp || die "ngspice exited non-zero" pre.log
check_log pre.log
mv run.txt pre.txt
"$root/build/bin/phasealign" pre.txt $(phase_arguments 0.9) > phase.log || die "no phase before release" phase.log
first=$(reference_first_ns phase.log)
enable_at=$(enable_ns phase.log)

# settling run
deck "$stop_ns" "$first" "v(refa) v(divra) v(vctrl)" > loop_behavioural.sp
timed loop_behavioural.log ngspice -b loop_behavioural.sp || die "ngspice exited non-zero" loop_behavioural.log
check_log loop_behavioural.log
cat phase.log
"$root/build/bin/loopmeasure" run.txt --fout "$fout" --cycles 100 --threshold 0.9 --columns ref,divr,vctrl
echo "tran_points = $(tran_points loop_behavioural.log)"
run_cpu pre pre.log
run_cpu run loop_behavioural.log
bench_cpu
exit
}
