#!/usr/bin/env bash
# Jitter added by 10 mV peak of 5 MHz on VDD at one corner, against the same run without it, at the
# lock word and at the lowest and highest lock VCTRL over the targets. Run by signoff as a command
# bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD. SUPPLY_RUN=sweep
# runs every band that reaches into the targets in place of those cases, outside CI.
set -euo pipefail
{
root=$(pwd)
source "$root/benches/loop_common.sh"
source "$root/benches/blocks_common.sh"
source "$root/benches/vco_common.sh"
source "$root/scripts/bench_cpu.sh"

header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
half=$(awk -v v="$vdd" 'BEGIN {print v / 2}')
case ${SUPPLY_RUN:-cases} in
    cases) plan=lock ;;
    sweep) plan=sweep ;;
    *) die "SUPPLY_RUN is cases or sweep, not ${SUPPLY_RUN}" ;;
esac
for tool in supplyjitter haifracmodel vcoperiods; do
    [ -x "$root/build/bin/$tool" ] || die "build/bin/$tool is missing; run make first"
done
cd "${SIGNOFF_DIR:?}"
started=$(date +%s)

# ripple and timeline
ripple_mv=10
ripple_hz=5e6
ripple_period_ns=200
fref_mhz=50
# The ripple starts at its crest, since a slow pole driven by a sine from zero leaves an exponential
# whose phase drift is about omega tau times the tone's. The ripple's start and the measured cycle
# are as early as the figure allows. At tt in band 6 at 0.940 V, the ring's open-loop jitter read
# 7.06 ps with the ripple from 20 ns and the cycle from 120 ns, against 7.12 ps with the ripple from
# 60 ns and the cycle from 160 ns. Later cycles of those runs, from 160 to 260 ns, read 6.86 to
# 7.34 ps, and earlier ones read low: 6.94 ps from 100 ns and 6.67 ps from 80 ns.
ripple_from_ns=20
measure_from_ns=120
measure_cycles=1
stop_ns=$(( measure_from_ns + measure_cycles * ripple_period_ns + 2 ))
pump_step_ps=20

# instances shared by every deck of this bench
ring_line="xring vreg 0 vctrl ib_ring fast b3 b2 b1 b0 ckr ring"
lpf_line="xlpf vdd 0 vcp vctrl 0 vmid lpf"

# band bits through 1 kohm from the supply, as the register block drives them
band_ties() {
    local bit
    for bit in 3 2 1 0; do
        if (( ($1 >> bit) & 1 )); then echo "rb$bit b$bit vdd 1k"; else echo "rb$bit b$bit 0 1k"; fi
    done
}

# The ripple is a cosine in 2 ns pieces after a 1 ns rise. The quiet supply has the same
# breakpoints at VDD, so that both runs take the same time steps until the ripple tells them apart.
# A sin source with a phase holds its offset before the delay, so the operating point would differ.
supply_source() {
    awk -v vdd="$vdd" -v mv="$ripple_mv" -v f="$ripple_hz" -v from="$ripple_from_ns" -v stop="$stop_ns" -v kind="$1" 'BEGIN {
        pi = 4 * atan2(1, 1)
        printf "vdd vdd 0 pwl(0 %s %.1fn %s", vdd, from, vdd
        for (t = 1; from + t <= stop + 2; t += 2)
            printf "\n+ %.1fn %.6f", from + t, kind == "ripple" ? vdd + mv * 1e-3 * cos(2 * pi * f * t * 1e-9) : vdd
        printf ")\n"
    }'
}

# pump and filter at the corner for the loop's sensitivity, beside the band table
blocks_run > blocks_run.log 2>&1 &
blocks_pid=$!

# band table and the cases --------------------------------------------------------------------
vco_table bands.txt || die "no band table"
# Every later run of this bench takes the lowest priority, since nothing waits for it. The pump and
# filter runs and the band table keep the bench's, since the model and loop benches may wait for them.
renice -n 19 -p $$ > /dev/null
vmid=$(vco_vmid) || die "no VMID"
"$root/build/bin/supplyjitter" cases --table bands.txt --vmid "$vmid" --plan "$plan" > cases.txt 2> cases.err \
    || die "no cases from the band table" cases.err
echo "vmid_v = $vmid"
echo "candidate target_mhz band vctrl_v kvco_mhz_v reason"
grep '^candidate ' cases.txt
cases=$(awk '$1 == "case" {n++} END {print n + 0}' cases.txt)
(( cases > 0 )) || die "no case in cases.txt" cases.txt

# case_field CASE COLUMN prints a column of the case's line: 3 target, 4 band, 5 VCTRL, 6 gain, 7 reason
case_field() {
    local value
    value=$(awk -v n="$1" -v column="$2" '$1 == "case" && $2 == n {print $column}' cases.txt)
    [ -n "$value" ] || die "case $1 has no column $2" cases.txt
    echo "$value"
}

wait "$blocks_pid" || die "no pump or filter parameters" blocks_run.log
trim=$(icp_reset_nodes) || die "no pump trim"

# ring on the rippled supply --------------------------------------------------------------
# Bias, regulator, ring, lshift and outbuf into 100 fF, the pump idle on the filter, which holds
# VCTRL at the lock point from the operating point on. The step is 200 a cycle of the case's target.
# ring_deck NAME ripple|quiet BAND VCTRL TARGET_MHZ
ring_deck() {
    local name=$1 kind=$2 band=$3 vlock=$4 step
    step=$(awk -v f="$5" 'BEGIN {printf "%.1f\n", int(1e7 / (200 * f)) / 10}')
    cat > "$name.sp" <<DECK
ring on the ${kind} supply at ${SIGNOFF_CORNER:-the corner}, band ${band}, VCTRL ${vlock} V
.include "${header}"
.include "${netlist}"
$(supply_source "$kind")

xbias vdd 0 vdd ib_cp ib_ring ib_amp vref vmid fast bias
xldo vdd 0 vdd fast vref ib_amp vreg ldo
$(band_ties "$band")
${ring_line}
xlshift vdd 0 vreg ckr ckint ckbuf lshift
xoutbuf vdd 0 vdd ckbuf ckout outbuf
* the first divider cell and the retimer on ckint, the pad load on ckout
cint ckint 0 10f
cout ckout 0 100f

* pump idle, as between reference edges in lock
xcp vdd 0 ib_cp ${trim} 0 vdd 0 vdd vcp cp
${lpf_line}
.ic v(vcp)=${vlock} v(vctrl)=${vlock} v(xlpf.zero)=${vlock}

.options method=trap klu
.control
set num_threads=1
${optran}
save v(ckout) v(vctrl)
tran ${step}p ${stop_ns}n 0 ${step}p
rusage trantime
wrdata ${name}.txt v(ckout)
wrdata ${name}_vctrl.txt v(vctrl)
.endc
.end
DECK
}

# pump on the rippled supply --------------------------------------------------------------
# REF through 50 ohm and DIVR through a kit inverter from a source in step with it, the phase
# detector and pump active on the filter's settled state, the ring's input on VCTRL. The idle
# pump's inputs are tied as in the ring runs. A phase detector left without edges is no idle pump,
# since its operating point can hold DN high.
# pump_deck NAME ripple|quiet active|idle VCTRL
pump_deck() {
    local name=$1 kind=$2 mode=$3 vlock=$4 pump
    if [ "$mode" = idle ]; then
        pump="xcp vdd 0 ib_cp ${trim} 0 vdd 0 vdd vcp cp"
    else
        pump="xpfd vdd 0 vdd ref divr up upb dn dnb pfd
xcp vdd 0 ib_cp ${trim} up upb dn dnb vcp cp"
    fi
    cat > "$name.sp" <<DECK
pump ${mode} on the ${kind} supply at ${SIGNOFF_CORNER:-the corner}, VCTRL ${vlock} V
.include "${header}"
.include "${netlist}"
.include "supply_cells.spice"
$(supply_source "$kind")

xbias vdd 0 vdd ib_cp ib_ring ib_amp vref vmid fast bias
xldo vdd 0 vdd fast vref ib_amp vreg ldo
* ring bias sink and the regulator's own capacitor
xmring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
creg vreg 0 50p

vref refsource 0 pulse(0 $vdd 10n 200p 200p 9.8n 20n)
rref refsource ref 50
vdiv divsource 0 pulse($vdd 0 10n 200p 200p 9.8n 20n)
rdiv divsource divin 50
xdiv divin 0 0 vdd vdd divr sky130_fd_sc_hd__inv_2

${pump}
${lpf_line}
* the ring's input and wire on VCTRL, as the filter's budget allows
cring vctrl 0 0.15p
.ic v(vcp)=${vlock} v(vctrl)=${vlock} v(xlpf.zero)=${vlock}

.options method=trap klu
.control
set num_threads=1
${optran}
save v(vctrl)
tran ${pump_step_ps}p ${stop_ns}n 0 ${pump_step_ps}p
rusage trantime
wrdata ${name}.txt v(vctrl)
.endc
.end
DECK
}

# A ripple run and its quiet twin side by side, so that what both do alike cancels. No more than
# two ngspice runs of this bench at once.
run_pair() {
    local pids=() name index=0
    for name in "$@"; do
        timed "$name.log" ngspice -b "$name.sp" &
        pids+=($!)
    done
    for name in "$@"; do
        wait "${pids[index]}" || die "ngspice exited non-zero" "$name.log"
        index=$(( index + 1 ))
    done
    for name in "$@"; do check_log "$name.log"; done
}

window="--from ${measure_from_ns}e-9 --cycles $measure_cycles --frequency $ripple_hz"

awk '/^\.subckt sky130_fd_sc_hd__inv_2 /,/^\.ends/' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > supply_cells.spice
grep -q '^\.ends' supply_cells.spice || die "sky130_fd_sc_hd__inv_2 not found in the kit"

# cases -----------------------------------------------------------------------------------
: > totals.txt
for (( n = 1; n <= cases; n++ )); do
    target=$(case_field "$n" 3)
    band=$(case_field "$n" 4)
    vlock=$(case_field "$n" 5)
    kvco=$(case_field "$n" 6)
    reason=$(case_field "$n" 7)
    ring_deck "ring_ripple_$n" ripple "$band" "$vlock" "$target"
    ring_deck "ring_quiet_$n" quiet "$band" "$vlock" "$target"
    run_pair "ring_ripple_$n" "ring_quiet_$n"

    # The pump runs at each case's own VCTRL. At ff_cold the active pump added 176, 192 and 24 uV of
    # tone to VCTRL at 0.789, 0.833 and 0.948 V, so one VCTRL a corner would not bound the others.
    pump_deck "pump_ripple_$n" ripple active "$vlock"
    pump_deck "pump_quiet_$n" quiet active "$vlock"
    pump_deck "idle_ripple_$n" ripple idle "$vlock"
    pump_deck "idle_quiet_$n" quiet idle "$vlock"
    run_pair "pump_ripple_$n" "pump_quiet_$n"
    run_pair "idle_ripple_$n" "idle_quiet_$n"

    "$root/build/bin/supplyjitter" edges --ripple "ring_ripple_$n.txt" --quiet "ring_quiet_$n.txt" --threshold "$half" \
        $window > "measure_ring_$n.log" 2> "measure_ring_$n.err" || die "no edge measurement in case $n" "measure_ring_$n.err"
    "$root/build/bin/supplyjitter" wave --ripple "ring_ripple_${n}_vctrl.txt" --quiet "ring_quiet_${n}_vctrl.txt" $window \
        > "measure_ring_vctrl_$n.log" 2> "measure_ring_vctrl_$n.err" \
        || die "no VCTRL measurement of the ring runs in case $n" "measure_ring_vctrl_$n.err"
    "$root/build/bin/supplyjitter" wave --ripple "pump_ripple_$n.txt" --quiet "pump_quiet_$n.txt" \
        --idle-ripple "idle_ripple_$n.txt" --idle-quiet "idle_quiet_$n.txt" $window \
        > "measure_pump_$n.log" 2> "measure_pump_$n.err" || die "no VCTRL measurement of the pump runs in case $n" "measure_pump_$n.err"
    ratio=$(awk -v f="$target" -v ref="$fref_mhz" 'BEGIN {printf "%.9f\n", f / ref}')
    "$root/build/bin/haifracmodel" sensitivity --params blocks.params --kvco "${kvco}e6" --ratio "$ratio" \
        --frequency "$ripple_hz" > "sensitivity_$n.log" 2> "sensitivity_$n.err" \
        || die "no loop sensitivity in case $n" "sensitivity_$n.err"

    sensitivity=$(blocks_value sensitivity "sensitivity_$n.log") || die "no loop sensitivity in case $n"
    ring_pp=$(blocks_value pp_ps "measure_ring_$n.log") || die "no edge jitter in case $n"
    ring_tone=$(blocks_value tone_pp_ps "measure_ring_$n.log") || die "no 5 MHz component in case $n"
    edges=$(blocks_value edges "measure_ring_$n.log") || die "no edge count in case $n"
    period=$(blocks_value period_ps "measure_ring_$n.log") || die "no output period in case $n"
    vctrl_ring=$(blocks_value tone_pp_uv "measure_ring_vctrl_$n.log") || die "no VCTRL ripple in the ring runs of case $n"
    vctrl_pump=$(blocks_value tone_pp_uv "measure_pump_$n.log") || die "no VCTRL ripple in the pump runs of case $n"
    vctrl_idle=$(blocks_value idle_tone_pp_uv "measure_pump_$n.log") || die "no VCTRL ripple in the idle pump runs of case $n"
    vctrl_added=$(blocks_value added_tone_pp_uv "measure_pump_$n.log") || die "no VCTRL ripple added by the pump in case $n"

    echo "case $n: $target MHz in band $band at $vlock V ($reason)"
    echo "case_${n}_target_mhz = $target"
    echo "case_${n}_band = $band"
    echo "case_${n}_vctrl_v = $vlock"
    echo "case_${n}_kvco_mhz_v = $kvco"
    awk -v p="$period" -v n="$n" 'BEGIN {printf "case_%d_quiet_freq_mhz = %.2f\n", n, 1e6 / p}'
    echo "case_${n}_sensitivity = $sensitivity"
    echo "case_${n}_ring_edges = $edges"
    echo "case_${n}_ring_tone_pp_ps = $ring_tone"
    echo "case_${n}_ring_open_pp_ps = $ring_pp"
    echo "case_${n}_ring_vctrl_ripple_pp_uv = $vctrl_ring"
    echo "case_${n}_pump_vctrl_ripple_pp_uv = $vctrl_pump"
    echo "case_${n}_pump_idle_vctrl_ripple_pp_uv = $vctrl_idle"
    echo "case_${n}_pump_added_vctrl_ripple_pp_uv = $vctrl_added"
    # The ring runs hold the idle pump's VCTRL ripple already, so only what the active phase
    # detector and pump add counts here. VCTRL at the ripple frequency moves the output phase by
    # Kvco V / (2 pi f) cycles.
    awk -v ring="$ring_pp" -v s="$sensitivity" -v kvco="$kvco" -v v="$vctrl_added" -v f="$ripple_hz" -v p="$period" \
        -v n="$n" 'BEGIN {
        pi = 4 * atan2(1, 1)
        pump_open = kvco * 1e6 * v * 1e-6 / (2 * pi * f) * p
        printf "case_%d_pump_open_pp_ps = %.3f\n", n, pump_open
        printf "case_%d_ring_jitter_pp_ps = %.3f\n", n, ring * s
        printf "case_%d_pump_jitter_pp_ps = %.3f\n", n, pump_open * s
        printf "case_%d_jitter_pp_ps = %.3f\n", n, (ring + pump_open) * s
    }' | tee "case_$n.log"
    total=$(blocks_value "case_${n}_jitter_pp_ps" "case_$n.log") || die "no total in case $n"
    echo "$n $total" >> totals.txt
done

# the worst case --------------------------------------------------------------------------
"$root/build/bin/supplyjitter" worst --totals totals.txt > worst.log 2> worst.err || die "no worst case" worst.err
worst=$(blocks_value worst_case worst.log) || die "no worst case" worst.log
blocks_value jitter_pp_ps worst.log > /dev/null || die "no worst jitter" worst.log
echo "cases = $cases"
cat worst.log
echo "band = $(case_field "$worst" 4)"
echo "lock_vctrl_v = $(case_field "$worst" 5)"

# processor time of each run and of the bench
for (( n = 1; n <= cases; n++ )); do
    run_cpu "ring_ripple_$n" "ring_ripple_$n.log"
    run_cpu "ring_quiet_$n" "ring_quiet_$n.log"
    for name in pump_ripple pump_quiet idle_ripple idle_quiet; do
        run_cpu "${name}_$n" "${name}_$n.log"
    done
done
run_cpu vmid vco_vmid.log
if (( vco_table_made )); then
    table_cpu=$(cpu_seconds vco_table_fast_{0,7,8}.log vco_table_{0,7}_warm.log vco_table_{0,7}.log) || die "no processor time of the band table"
    echo "table_cpu_s = $table_cpu"
else
    echo "table_cpu_s: not counted here, as the band table was copied"
fi
shared_cpu blocks blocks_pump.log blocks_filter.log
bench_cpu > bench_cpu.log || die "no processor time of the bench"
cat bench_cpu.log
if (( vco_table_made )); then
    awk -v table="$table_cpu" '$1 == "bench_cpu_s" {printf "bench_cpu_without_table_s = %.1f\n", $3 - table}' bench_cpu.log
fi
echo "bench_elapsed_s = $(( $(date +%s) - started ))"
exit
}
