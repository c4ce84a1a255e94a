#!/usr/bin/env bash
# Jitter added by 10 mV peak of 5 MHz on VDD at one corner, against the same run without it. Run
# by signoff as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
# SIGNOFF_VDD.
set -euo pipefail
{
root=$(pwd)
source "$root/benches/loop_common.sh"
source "$root/benches/blocks_common.sh"
source "$root/scripts/bench_cpu.sh"

header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
half=$(awk -v v="$vdd" 'BEGIN {print v / 2}')
for tool in supplyjitter haifracmodel; do
    [ -x "$root/build/bin/$tool" ] || die "build/bin/$tool is missing; run make first"
done
cd "${SIGNOFF_DIR:?}"
started=$(date +%s)

# ripple and timeline
ripple_mv=10
ripple_hz=5e6
ripple_period_ns=200
# The ripple starts once the ring's bias has settled and is measured from half a cycle later.
# It starts at its crest, since a slow pole driven by a sine from zero leaves an exponential
# whose phase drift is about omega tau times the tone's.
ripple_from_ns=60
measure_from_ns=160
measure_cycles=1
stop_ns=$(( measure_from_ns + measure_cycles * ripple_period_ns + 2 ))
# 200 steps a cycle at 819.2 MHz
ring_step_ps=6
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

# The ripple is a cosine in 2 ns pieces after a 1 ns rise. A sin source with a phase holds its
# offset before the delay, so the operating point would differ from the quiet run's.
supply_source() {
    if [ "$1" = ripple ]; then
        awk -v vdd="$vdd" -v mv="$ripple_mv" -v f="$ripple_hz" -v from="$ripple_from_ns" -v stop="$stop_ns" 'BEGIN {
            pi = 4 * atan2(1, 1)
            printf "vdd vdd 0 pwl(0 %s %.1fn %s", vdd, from, vdd
            for (t = 1; from + t <= stop + 2; t += 2)
                printf "\n+ %.1fn %.6f", from + t, vdd + mv * 1e-3 * cos(2 * pi * f * t * 1e-9)
            printf ")\n"
        }'
    else
        echo "vdd vdd 0 $vdd"
    fi
}

# pump and filter at the corner for the loop's sensitivity, beside the ring search
blocks_run > blocks_run.log 2>&1 &
blocks_pid=$!
# The model and loop benches may wait for the pump and filter runs, which keep the bench's
# priority. Every later run of this bench takes the lowest, since nothing waits for it.
renice -n 19 -p $$ > /dev/null

# ring search -------------------------------------------------------------------------------
# VCTRL and the band bits from sources, the ring loaded as in the core. The bias settles for some
# 30 ns after the operating point, so 20 periods are counted from 60 ns, which band 15 at 0.45 V
# near 350 MHz still fills.
sweep() {
    local name=$1 point band vctrl bit
    shift
    {
        echo "ring sweep at ${SIGNOFF_CORNER:-the corner}"
        ring_blocks "$ring_line"
        echo ".options method=trap klu"
        echo ".control"
        echo "set num_threads=1"
        echo "$optran"
        for point in "$@"; do
            band=${point%:*}
            vctrl=${point#*:}
            for bit in 3 2 1 0; do
                if (( (band >> bit) & 1 )); then echo "alter vb$bit dc=$vdd"; else echo "alter vb$bit dc=0"; fi
            done
            echo "alter vctrl dc=$vctrl"
            echo "tran 14p 120n 0 14p"
            echo "rusage trantime"
            echo "meas tran period_${band}_${vctrl/./p} trig v(ckint) val=$half rise=1 td=60n targ v(ckint) val=$half rise=21 td=60n"
            echo "destroy all"
        done
        echo ".endc"
        echo ".end"
    } > "$name.sp"
    timed "$name.log" ngspice -b "$name.sp" || die "ring sweep failed" "$name.log"
    check_log "$name.log"
}

# frequency in MHz at a band and a control voltage, empty where the ring did not run
sweep_mhz() {
    awk -v key="period_${1}_${2/./p}" '$1 == key && $2 == "=" {printf "%.4f\n", 20e-6 / $3}' "$3" | tail -n 1
}

# band search at the preset level, most significant bit first as the logic does it, keeping the
# nearer of the last two bands
band=0
tried=()
for bit in 3 2 1 0; do
    trial=$(( band | (1 << bit) ))
    sweep "search_$trial" "$trial:0.875"
    f=$(sweep_mhz "$trial" 0.875 "search_$trial.log")
    [ -n "$f" ] || die "the ring did not run in band $trial" "search_$trial.log"
    tried+=("$trial $f")
    # a higher band is slower, so the bit stays while the band is still too fast
    if awk -v f="$f" 'BEGIN {exit !(f > 819.2)}'; then band=$trial; fi
done
if [ "$band" = 0 ]; then
    sweep search_0 "0:0.875"
    f=$(sweep_mhz 0 0.875 search_0.log)
    [ -n "$f" ] || die "the ring did not run in band 0" search_0.log
    tried+=("0 $f")
fi
read -r band f_band < <(printf '%s\n' "${tried[@]}" | awk '{d = $2 - 819.2; if (d < 0) d = -d; print d, $1, $2}' \
    | sort -g | head -n 1 | awk '{print $2, $3}')

wait "$blocks_pid" || die "no pump or filter parameters" blocks_run.log

# The chosen band on both sides of VMID, two decks side by side, and the ends of the pull window
# only where the lock point lies beyond those.
sweep_pair() {
    local low_pid high_pid
    sweep "sweep_$1" "$band:$1" &
    low_pid=$!
    sweep "sweep_$2" "$band:$2" &
    high_pid=$!
    wait "$low_pid" || die "ring sweep of band $band failed" "sweep_$1.log"
    wait "$high_pid" || die "ring sweep of band $band failed" "sweep_$2.log"
    echo "$1 $(sweep_mhz "$band" "$1" "sweep_$1.log")" >> sweep_band.txt
    echo "$2 $(sweep_mhz "$band" "$2" "sweep_$2.log")" >> sweep_band.txt
    awk 'NF != 2 {exit 1}' sweep_band.txt || die "band $band did not run at every control point" sweep_band.txt
}
echo "0.875 $f_band" > sweep_band.txt
sweep_pair 0.70 1.05
if ! sort -g sweep_band.txt | awk 'NR == 1 {low = $2} {high = $2} END {exit !(low <= 819.2 && high >= 819.2)}'; then
    sweep_pair 0.55 1.20
fi
sort -g -o sweep_band.txt sweep_band.txt

# the lock point and the gain there, linear between the nearest points of the band
read -r vlock kvco < <(crossing 819.2 < sweep_band.txt) || true
[ -n "${vlock:-}" ] || die "band $band does not reach 819.2 MHz from 0.55 to 1.20 V: $(tr '\n' ' ' < sweep_band.txt)"
initial="v(vcp)=$vlock v(vctrl)=$vlock v(xlpf.zero)=$vlock"

# ring on the rippled supply --------------------------------------------------------------
# bias, regulator, ring, lshift and outbuf into 100 fF, the pump idle on the filter, which holds
# VCTRL at the lock point from the operating point on
ring_deck() {
    local name=$1 trim
    trim=$(icp_reset_nodes) || die "no pump trim"
    cat > "$name.sp" <<DECK
ring on the ${2} supply at ${SIGNOFF_CORNER:-the corner}, band ${band}, VCTRL ${vlock} V
.include "${header}"
.include "${netlist}"
$(supply_source "$2")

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
.ic ${initial}

.options method=trap klu
.control
set num_threads=1
${optran}
save v(ckout) v(vctrl)
tran ${ring_step_ps}p ${stop_ns}n 0 ${ring_step_ps}p
rusage trantime
wrdata ${name}.txt v(ckout)
wrdata ${name}_vctrl.txt v(vctrl)
.endc
.end
DECK
}

# pump on the rippled supply --------------------------------------------------------------
# REF through 50 ohm and DIVR through a kit inverter from a source in step with it, the phase
# detector and pump active on the filter's settled state, the ring's input on VCTRL
# pump_deck NAME ripple|quiet active|idle. The idle pump's inputs are tied as in the ring runs. A
# phase detector left without edges is no idle pump, since its operating point can hold DN high.
pump_deck() {
    local name=$1 trim pump
    trim=$(icp_reset_nodes) || die "no pump trim"
    if [ "$3" = idle ]; then
        pump="xcp vdd 0 ib_cp ${trim} 0 vdd 0 vdd vcp cp"
    else
        pump="xpfd vdd 0 vdd ref divr up upb dn dnb pfd
xcp vdd 0 ib_cp ${trim} up upb dn dnb vcp cp"
    fi
    cat > "$name.sp" <<DECK
pump ${3} on the ${2} supply at ${SIGNOFF_CORNER:-the corner}, VCTRL ${vlock} V
.include "${header}"
.include "${netlist}"
.include "supply_cells.spice"
$(supply_source "$2")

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
.ic ${initial}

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

awk '/^\.subckt sky130_fd_sc_hd__inv_2 /,/^\.ends/' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > supply_cells.spice
grep -q '^\.ends' supply_cells.spice || die "sky130_fd_sc_hd__inv_2 not found in the kit"

ring_deck ring_ripple ripple
ring_deck ring_quiet quiet
pump_deck pump_ripple ripple active
pump_deck pump_quiet quiet active
pump_deck idle_ripple ripple idle
pump_deck idle_quiet quiet idle

# both ring runs side by side, then the four pump runs side by side
run_pair() {
    local pids=() name
    for name in "$@"; do
        timed "$name.log" ngspice -b "$name.sp" &
        pids+=($!)
    done
    local index=0
    for name in "$@"; do
        wait "${pids[index]}" || die "ngspice exited non-zero" "$name.log"
        index=$(( index + 1 ))
    done
    for name in "$@"; do check_log "$name.log"; done
}
run_pair ring_ripple ring_quiet
run_pair pump_ripple pump_quiet idle_ripple idle_quiet

# loop sensitivity at the ripple frequency ------------------------------------------------
"$root/build/bin/haifracmodel" sensitivity --params blocks.params --kvco "${kvco}e6" --ratio "$ratio" \
    --frequency "$ripple_hz" > sensitivity.log 2> sensitivity.err || die "no loop sensitivity" sensitivity.err
sensitivity=$(blocks_value sensitivity sensitivity.log) || die "no loop sensitivity" sensitivity.log

# measurements ----------------------------------------------------------------------------
window="--from ${measure_from_ns}e-9 --cycles $measure_cycles --frequency $ripple_hz"
"$root/build/bin/supplyjitter" edges --ripple ring_ripple.txt --quiet ring_quiet.txt --threshold "$half" $window \
    > measure_ring.log 2> measure_ring.err || die "no edge measurement" measure_ring.err
"$root/build/bin/supplyjitter" wave --ripple ring_ripple_vctrl.txt --quiet ring_quiet_vctrl.txt $window \
    > measure_ring_vctrl.log 2> measure_ring_vctrl.err || die "no VCTRL measurement of the ring runs" measure_ring_vctrl.err
"$root/build/bin/supplyjitter" wave --ripple pump_ripple.txt --quiet pump_quiet.txt \
    --idle-ripple idle_ripple.txt --idle-quiet idle_quiet.txt $window \
    > measure_pump.log 2> measure_pump.err || die "no VCTRL measurement of the pump runs" measure_pump.err
"$root/build/bin/supplyjitter" edges --ripple ring_quiet.txt --quiet ring_quiet.txt --threshold "$half" $window \
    > /dev/null 2> measure_self.err || die "the edge measurement fails on one run against itself" measure_self.err

ring_pp=$(blocks_value pp_ps measure_ring.log) || die "no edge jitter" measure_ring.log
ring_tone=$(blocks_value tone_pp_ps measure_ring.log) || die "no 5 MHz component" measure_ring.log
edges=$(blocks_value edges measure_ring.log) || die "no edge count" measure_ring.log
period=$(blocks_value period_ps measure_ring.log) || die "no output period" measure_ring.log
vctrl_ring=$(blocks_value tone_pp_uv measure_ring_vctrl.log) || die "no VCTRL ripple in the ring runs" measure_ring_vctrl.log
vctrl_pump=$(blocks_value tone_pp_uv measure_pump.log) || die "no VCTRL ripple in the pump runs" measure_pump.log
vctrl_idle=$(blocks_value idle_tone_pp_uv measure_pump.log) || die "no VCTRL ripple in the idle pump runs" measure_pump.log
vctrl_added=$(blocks_value added_tone_pp_uv measure_pump.log) || die "no VCTRL ripple added by the pump" measure_pump.log

echo "band = $band"
echo "lock_vctrl_v = $vlock"
echo "kvco_mhz_v = $kvco"
awk -v p="$period" 'BEGIN {printf "quiet_freq_mhz = %.2f\n", 1e6 / p}'
echo "sensitivity = $sensitivity"
echo "ring_edges = $edges"
echo "ring_tone_pp_ps = $ring_tone"
echo "ring_open_pp_ps = $ring_pp"
echo "ring_vctrl_ripple_pp_uv = $vctrl_ring"
"$root/build/bin/haifracmodel" sensitivity --params blocks.params --kvco "${kvco}e6" --ratio "$ratio" \
    --frequency "$ripple_hz" | grep -v '^sensitivity' | sed 's/^/loop_/'
echo "pump_vctrl_ripple_pp_uv = $vctrl_pump"
echo "pump_idle_vctrl_ripple_pp_uv = $vctrl_idle"
echo "pump_added_vctrl_ripple_pp_uv = $vctrl_added"
# The ring runs hold the idle pump's VCTRL ripple already, so only what the active phase detector
# and pump add counts here. VCTRL at the ripple frequency moves the output phase by
# Kvco V / (2 pi f) cycles.
awk -v ring="$ring_pp" -v s="$sensitivity" -v kvco="$kvco" -v v="$vctrl_added" -v f="$ripple_hz" -v p="$period" '
    BEGIN {
        pi = 4 * atan2(1, 1)
        pump_open = kvco * 1e6 * v * 1e-6 / (2 * pi * f) * p
        printf "pump_open_pp_ps = %.3f\n", pump_open
        printf "ring_jitter_pp_ps = %.3f\n", ring * s
        printf "pump_jitter_pp_ps = %.3f\n", pump_open * s
        printf "jitter_pp_ps = %.3f\n", (ring + pump_open) * s
    }'

# processor time of each run and of the bench
run_cpu search search_*.log
run_cpu sweep sweep_*.log
for name in ring_ripple ring_quiet pump_ripple pump_quiet idle_ripple idle_quiet; do
    run_cpu "$name" "$name.log"
done
shared_cpu blocks blocks_pump.log blocks_filter.log
bench_cpu
echo "bench_elapsed_s = $(( $(date +%s) - started ))"
exit
}
