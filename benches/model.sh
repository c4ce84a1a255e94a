#!/usr/bin/env bash
# The loop model at one corner, with its parameters measured on the blocks at that corner. Run by
# signoff as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
# SIGNOFF_VDD.
set -euo pipefail
{
root=$(pwd)
source "$root/benches/blocks_common.sh"
source "$root/scripts/bench_cpu.sh"
source "$root/benches/vco_common.sh"
startup_functions=$root/benches/startup_common.sh
[ -f "$startup_functions" ] || { echo "error: $startup_functions is missing, so there is no start-up trace" >&2; exit 1; }
source "$startup_functions"
declare -F startup_trace > /dev/null || { echo "error: $startup_functions defines no startup_trace" >&2; exit 1; }

: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${SIGNOFF_VDD:?}"
tool=$root/build/bin/haifracmodel
[ -x "$tool" ] || { echo "error: $tool is missing; run make first" >&2; exit 1; }
cd "${SIGNOFF_DIR:?}"
started=$(date +%s)

# Pump, filter and the analog's start-up from EN run beside the band table, which the vco bench
# may still be making. The model's oscillator and pump follow that start-up.
blocks_run > blocks_run.log 2>&1 &
blocks_pid=$!
startup_trace startup.txt > startup_run.log 2>&1 &
startup_pid=$!

# block parameters
: > model.params
vco_table bands.txt
echo "band_table = bands.txt" >> model.params
wait "$blocks_pid" || { cat blocks_run.log >&2; echo "error: no pump or filter parameters" >&2; exit 1; }
cat blocks.params >> model.params
grep -v "^band_table" model.params | sed "s/^# //"
grep "^ib_cp_ua = " blocks_pump.log
awk '$1 == "icp_up_ua" {up = $3} $1 == "icp_down_ua" {down = $3}
    END {printf "pump_mismatch_pct = %.2f\n", 200 * (up - down) / (up + down)}' model.params

wait "$startup_pid" || { cat startup_run.log >&2; echo "error: startup_trace made no trace" >&2; exit 1; }
[ -s startup.txt ] || { echo "error: startup_trace left startup.txt empty" >&2; exit 1; }

# the model at those parameters
"$tool" loop --params model.params --startup startup.txt > model.out 2> model.err || status=$?
cat model.out
if [ "${status:-0}" != 0 ]; then
    cat model.err >&2
    exit "$status"
fi

# Random jitter at tt only, where its rows are judged. The runs take some 650 processor seconds.
if [ "${SIGNOFF_CORNER:-}" = tt ]; then
    source "$root/benches/loop_common.sh"
    source "$root/benches/noise_common.sh"
    header=$SIGNOFF_HEADER
    netlist=$SIGNOFF_NETLIST
    vdd=$SIGNOFF_VDD
    half=$(awk -v v="$vdd" 'BEGIN {print v / 2}')
    "$tool" noise-targets --params model.params > noise_targets.txt 2> noise_targets.err \
        || { cat noise_targets.err >&2; echo "error: no lock points for the noise runs" >&2; exit 1; }
    awk '{printf "noise_target_%s = %s MHz, band %s, VCTRL %s V\n", $1, $2, $3, $4}' noise_targets.txt | sed "s/^/# /"
    noise_run noise_targets.txt
    first=$(head -n 1 noise_targets.txt | awk '{print $1}')
    cat "$first.isf_figures"
    # rms sensitivity at the main kick against the smaller one
    awk 'NR == FNR {main += $3 * $3; n++; next} {check += $3 * $3; m++}
        END {if (!(n > 0 && m == n && check > 0)) exit 1; printf "rj_kick_linearity_pct = %.2f\n", 100 * (sqrt(main / check) - 1)}' \
        "$first.isf" "${first}_check.isf" || { echo "error: the two kick sizes cannot be compared" >&2; exit 1; }
    "$tool" noise --params model.params --inputs noise.inputs > noise.out 2> noise.err || { cat noise.err >&2; exit 1; }
    cat noise.out
    run_cpu noise $(ls *_warm.log *_kick*.log *_stage.log *_gain_rail.log *_gain_vreg.log noise_vreg.log noise_inband.log | grep -v '^vco_table' | sort -u)
else
    echo "note: the random-jitter runs are made at tt only, so there is no rj_ps at ${SIGNOFF_CORNER:-this corner}"
fi

# processor time of the shared runs and of the bench
shared_cpu blocks blocks_pump.log blocks_filter.log
shared_cpu startup_en startup_en.log
bench_cpu
echo "bench_elapsed_s = $(( $(date +%s) - started ))"
}
