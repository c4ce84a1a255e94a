#!/usr/bin/env bash
# The whole transistor loop at one corner, with the modulator rtl in d_cosim. Run by signoff as a
# command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
set -euo pipefail
# the body is one block, so that bash has read all of it before it runs (the file may change under a long run)
{
root=$(pwd)
source "$root/benches/loop_common.sh"
enable_at=$never_ns

header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
folder=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
half=$(awk -v v="$vdd" 'BEGIN{print v/2}')
kit_cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
model_file=$root/build/benches/vl/loop_mash.so
for tool in loopmeasure phasealign countcheck haifracmodel vcoperiods; do
    [ -x "$root/build/bin/$tool" ] || die "build/bin/$tool is missing; run make first"
done
source "$root/benches/blocks_common.sh"
source "$root/benches/vco_common.sh"
[ -f "$model_file" ] || die "$model_file is missing; run make first"
source "$root/benches/loop_split.sh"
cd "$folder"

ln -sf "$model_file" loop_mash.so

# the kit cells that buffer the logic's outputs
awk '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/' "$kit_cells" > kit_cells.spice
grep -q '^\.ends' kit_cells.spice || die "sky130_fd_sc_hd__buf_2 not found in $kit_cells"

# the pump and filter at the corner for the model, beside the ring sweeps below
blocks_run > blocks_run.log 2>&1 &
blocks_pid=$!

band_nodes() {
    local bits="" bit
    for bit in 3 2 1 0; do
        if (( ($1 >> bit) & 1 )); then bits+=" vdd"; else bits+=" 0"; fi
    done
    echo "$bits"
}

# ring sweep ------------------------------------------------------------------------------
# The oscillator is loaded as in the core (lshift, outbuf into 100 fF) with the divider's input
# as a capacitor, since lshift keeps that load off the ring. The ring's bias node settles for
# some 30 ns after the operating point, so 40 periods are counted from 70 ns. The ring starts by
# itself; a kick of .ic on one of its nodes stopped the operating point at ff_cold. Steps of 14 ps
# give 50 a cycle up to 1.43 GHz, above band 0 at VMID at ff_cold.
sweep() {
    local name=$1 point band vctrl bit
    shift
    {
        echo "ring sweep at ${SIGNOFF_CORNER:-the corner}"
        ring_blocks
        echo ".options klu"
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
            echo "tran 14p 160n 0 14p"
            echo "meas tran period_${band}_${vctrl/./p} trig v(ckint) val=$half rise=1 td=70n targ v(ckint) val=$half rise=41 td=70n"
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
    awk -v key="period_${1}_${2/./p}" '$1 == key && $2 == "=" {printf "%.4f\n", 40e-6 / $3}' "$3" | tail -n 1
}

# band search at the preset level, most significant bit first as the logic does it, keeping
# the nearer of the last two bands
band=0
tried=()
for bit in 3 2 1 0; do
    trial=$(( band | (1 << bit) ))
    sweep "search_$trial" "$trial:0.875"
    f=$(sweep_mhz "$trial" 0.875 "search_$trial.log")
    [ -n "$f" ] || die "the ring did not run in band $trial" "search_$trial.log"
    tried+=("$trial $f")
    # a higher band is slower, so keep the bit while the band is still too fast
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

# the chosen band at the band table's control points, in two decks side by side
sweep sweep_band_low "$band:0.45" "$band:0.55" "$band:0.65" "$band:0.75" &
sweep_low_pid=$!
sweep sweep_band_high "$band:1.0" "$band:1.1" "$band:1.2" "$band:1.3" &
sweep_high_pid=$!
wait "$sweep_low_pid" || die "ring sweep of band $band failed" sweep_band_low.log
wait "$sweep_high_pid" || die "ring sweep of band $band failed" sweep_band_high.log
{
    for v in 0.45 0.55 0.65 0.75; do echo "$v $(sweep_mhz "$band" "$v" sweep_band_low.log)"; done
    echo "0.875 $f_band"
    for v in 1.0 1.1 1.2 1.3; do echo "$v $(sweep_mhz "$band" "$v" sweep_band_high.log)"; done
} | awk -v band="$band" 'NF == 2 {print band, $1, $2}' > sweep_band.txt

# control voltage for the target, linear between the nearest points of the band
table=$(awk '{print $2, $3}' sweep_band.txt)
read -r preset_v _ < <(echo "$table" | sort -n | crossing 819.2) || true
[ -n "${preset_v:-}" ] || die "band $band does not reach 819.2 MHz between 0.45 and 1.30 V: $(echo $table)"
kvco=$(echo "$table" | awk '$1 == 0.65 {v = $1; f = $2} $1 == 1.1 {printf "%.2f\n", ($2 - f) / ($1 - v)}')
[ -n "$kvco" ] || die "band $band did not run at 0.65 and 1.1 V: $(echo $table)"

# warm state ------------------------------------------------------------------------------
# A DC operating point leaves the regulator and ring some 0.7 % of frequency from where they
# settle, and they take about 2 us to get there. So the oscillator and its supplies run at the
# band and preset first, and every deck of the whole core starts from their node voltages under
# xcore. The band bits, VDD, VCTRL and CKOUT are the core's ports or the filter's, so they are
# left to the core's own decks.
warm_state() {
    local bit
    {
        echo "warm state at ${SIGNOFF_CORNER:-the corner}, band ${band}, preset ${preset_v} V"
        ring_blocks | sed -e "s/^vctrl vctrl 0 .*/vctrl vctrl 0 ${preset_v}/"
        echo ".options klu"
        echo ".control"
        echo "set num_threads=1"
        echo "$optran"
        for bit in 3 2 1 0; do
            if (( (band >> bit) & 1 )); then echo "alter vb$bit dc=$vdd"; fi
        done
        echo "tran ${max_step_ps}p ${warm_ns}n 0 ${max_step_ps}p"
        echo "meas tran warm_period trig v(ckint) val=$half rise=1 td=$(( warm_ns - 200 ))n targ v(ckint) val=$half rise=101 td=$(( warm_ns - 200 ))n"
        echo "wrnodev warm.ic"
        echo ".endc"
        echo ".end"
    } > warm.sp
    timed warm.log ngspice -b warm.sp || die "the warm state failed" warm.log
    check_log warm.log
    warm_mhz=$(awk '$1 == "warm_period" && $2 == "=" {printf "%.4f\n", 100e-6 / $3}' warm.log | tail -n 1)
    [ -n "$warm_mhz" ] || die "the ring did not run in the warm state" warm.log
    awk '
        /^\.ic v\(/ {
            node = tolower($2)
            sub(/^v\(/, "", node)
            sub(/\)$/, "", node)
            if (node ~ /^(vdd|vctrl|ckout|b[0-3])$/) next
            printf ".ic v(xcore.%s) = %s\n", node, $4
            n++
        }
        END { exit n < 100 }' warm.ic > warm_core.ic || die "too few node voltages in warm.ic" warm.ic
    grep -q '^\.ic v(xcore\.vreg) = ' warm_core.ic || die "no VREG in warm.ic" warm.ic
    grep -q '^\.ic v(xcore\.xring\.' warm_core.ic || die "no ring nodes in warm.ic" warm.ic
}
warm_state
# the warm nodes as node=value words, which the core's node sets leave to the .ic lines
warm_words=$(awk '{printf "%s=%s ", $2, $4}' warm_core.ic)

# whole loop ------------------------------------------------------------------------------
# vectors of the locked run, in the order that the measurement tools are given
saved="v(ref) v(ckdiv) i(vdd) v(xcore.ckint) v(ckout) v(p4) v(p3) v(p2) v(p1) v(p0) v(xcore.vctrl)"
columns="ref,divr,ivdd,ckint,ckout,p4,p3,p2,p1,p0,vctrl"

# the whole core from the sweep's preset, as the pre-run and the locked run take it, with a 0 V
# source that reads the pump current
split_sensed_core
core_include=haifrac_core_sensed.spice
core_cell=haifrac_core_sensed
saved+=" i(v.xcore.vpump)"
columns+=",ipump"
modulator_file=loop_mash.so
start_at=$start_ns
initial="v(xcore.vcp)=${preset_v} v(xcore.vctrl)=${preset_v} v(xcore.xlpf.zero)=${preset_v}"
nodeset_line=""
core_optran=$optran

# deck NAME STOP_NS FIRST_REFERENCE_NS VECTORS [CONTROL_LINES]
loop_deck() {
    local stop=$2 first=$3 vectors=$4 extra=${5:-} bits trim core_line=""
    bits=$(band_nodes "$band")
    trim=$(icp_reset_nodes) || die "no pump trim"
    if [ -n "$core_include" ]; then core_line=".include \"$core_include\""; fi
    cat > "$1.sp" <<DECK
transistor loop at ${SIGNOFF_CORNER:-the corner}, band ${band}, preset ${preset_v} V
.include "${header}"
.include "${netlist}"
.include "${root}/analog/divider.spice"
.include "${root}/analog/haifrac_core.spice"
${core_line}
.include "kit_cells.spice"
vdd vdd 0 {vdd}

* reference through 50 ohm
vref refsource 0 pwl
$(reference_pwl "$vdd" "$first")
rref refsource ref 50

* pfd enable ahead of the first divided edge after release, through a kit buffer
venable enablesource 0 pwl(0 0 ${enable_at}n 0 $(awk -v t="$enable_at" 'BEGIN {printf "%.4f", t + 0.2}')n ${vdd})
xenable enablesource 0 0 vdd vdd pfden sky130_fd_sc_hd__buf_2

xcore vdd 0 vdd pfden 0 ref ${bits} ${trim} p4 p3 p2 p1 p0 ckdiv ckq ckout ${core_cell}
cout ckout 0 100f

* modulator rtl on the divided clock, its ratio through kit buffers
vstart startsource 0 pwl(0 0 ${start_at}n 0 $(awk -v t="$start_at" 'BEGIN {printf "%.4f", t + 0.2}')n ${vdd})
* The divided clock reaches the modulator's bridge from 1 ns. Bridged at the operating point, it
* stopped gmin and source stepping at ff_cold.
vrun runsource 0 pwl(0 0 1n 0 1.2n ${vdd})
bclock clocksource 0 v = v(ckdiv) * v(runsource) / ${vdd}
aadc [startsource clocksource] [start clock] adc
.model adc adc_bridge in_low=${half} in_high=${half} rise_delay=1p fall_delay=1p
amash [start clock] [q4 q3 q2 q1 q0] null mash
* the default output delay of 1 ns would eat the divider's P window
.model mash d_cosim simulation="./${modulator_file}" delay=10p
adac [q4 q3 q2 q1 q0] [d4 d3 d2 d1 d0] dac
.model dac dac_bridge out_low=0 out_high=${vdd} t_rise=100p t_fall=100p
xp4 d4 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_2
xp3 d3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xp2 d2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xp1 d1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xp0 d0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2

* preset from the sweep, or the settled state in the split run, and the warm oscillator
.ic ${initial}
.include "warm_core.ic"
${nodeset_line}

* no KLU here: with it the whole core's operating point at ff_cold failed gmin and source stepping
.control
set num_threads=1
${core_optran}
save ${saved}
tran ${max_step_ps}p ${stop}n 0 ${max_step_ps}p
rusage tranpoints
wrdata $1.txt ${vectors}
${extra}
.endc
.end
DECK
}

# Pump charge in each of the final CYCLES reference cycles against the phase error at its edge,
# with the pump current as vector COLUMN of the wrdata file. A late divided clock must draw
# charge that speeds the oscillator up, so the least-squares slope takes the sign of Kvco, and
# correction_sign_errors is 1 otherwise.
# pump_slope WRDATA PHASES COLUMN CYCLES
pump_slope() {
    tail -n "$4" "$2" | awk -v column="$3" -v period="${ref_period_ns}e-9" -v kvco="$kvco" -v ui="$fout" -v n=0 -v k=0 '
        FNR == NR { edge[n] = $1; phase[n] = $2; bound[n] = $1 - period / 2; n++; next }
        FNR == 1 { bound[n] = edge[n - 1] + period / 2 }
        {
            t = $(2 * column - 1); i = $(2 * column)
            if (FNR > 1) q += (t - t_last) * (i + i_last) / 2
            t_last = t; i_last = i
            while (k <= n && t >= bound[k]) at[k++] = q
        }
        END {
            for (j = 0; j + 1 < k; j++) { x = phase[j] * ui; y = (at[j + 1] - at[j]) * 1e15; m++; sx += x; sy += y; sxx += x * x; sxy += x * y }
            if (m < n - 1 || m < 10 || m * sxx == sx * sx) exit 1
            slope = (m * sxy - sx * sy) / (m * sxx - sx * sx)
            printf "pump_slope_fc_ui = %.4g\n", slope
            printf "correction_sign_errors = %d\n", (slope * kvco > 0 ? 0 : 1)
        }' - "$1"
}

# pre-run to release: the oscillator's frequency at the preset, measured in the whole core
pre_run() {
    loop_deck "$1" "$pre_stop_ns" "$never_ns" "v(ckdiv)" \
        "meas tran ckint_period trig v(xcore.ckint) val=$half rise=30 targ v(xcore.ckint) val=$half rise=130"
    run_deck "$1"
    awk '$1 == "ckint_period" && $2 == "=" {printf "%.6f\n", 100e-6 / $3}' "$1.log" | tail -n 1
}

# the core's own operating point, which every later deck starts from with its first iteration on
loop_deck core "$pre_stop_ns" "$never_ns" "v(ckdiv)"
core_nodeset core.sp "$core_include" "$core_cell" "$initial $warm_words" core.nodeset
nodeset_line=".include \"core.nodeset\""
core_optran="optran 1 1 1 100p 2n 0"

# The ring's drift over the whole core's first microsecond from the warm state, with the pfd
# disabled and VCTRL held by the filter, beside the pre-run. Each window holds 100 periods.
drift_run() {
    loop_deck drift "$drift_stop_ns" "$never_ns" "v(ckdiv)" \
        "meas tran drift_early trig v(xcore.ckint) val=$half rise=2 targ v(xcore.ckint) val=$half rise=102
meas tran drift_late trig v(xcore.ckint) val=$half rise=1 td=$(( drift_stop_ns - 150 ))n targ v(xcore.ckint) val=$half rise=101 td=$(( drift_stop_ns - 150 ))n"
    run_deck drift
    awk '$1 == "drift_early" && $2 == "=" {early = $3} $1 == "drift_late" && $2 == "=" {late = $3}
        END {if (early == "" || late == "") exit 1; printf "ring_drift_pct = %.4f\n", (early / late - 1) * 100}' drift.log
}
drift_run > drift.figures 2> drift.err &
drift_pid=$!

# divided-clock phase before release, and the oscillator's frequency at the preset in the whole core
f_preset=$(pre_run pre)
[ -n "$f_preset" ] || die "no oscillator frequency in the pre-run" pre.log
"$root/build/bin/phasealign" pre.txt $(phase_arguments "$half") \
    > phase.log 2> phase.err || die "no divided-clock phase before release" phase.err

echo "band = $band"
echo "preset_vctrl_v = $preset_v"
echo "warm_mhz = $warm_mhz"
awk -v f="$f_preset" 'BEGIN {printf "preset_error_ppm = %.1f\n", (f / 819.2 - 1) * 1e6}'
awk -v f="$f_preset" -v w="$warm_mhz" 'BEGIN {printf "preset_against_warm_ppm = %.1f\n", (f / w - 1) * 1e6}'
echo "kvco_mhz_v = $kvco"

# Every corner runs the whole transistor loop; the split run is kept for LOOP_RUN=split outside CI.
case ${LOOP_RUN:-whole} in
    whole | split) ;;
    *) die "LOOP_RUN is whole or split, not ${LOOP_RUN}" ;;
esac
if [ "${LOOP_RUN:-whole}" = split ]; then
    source "$root/benches/loop_split.sh"
    split_run
    release_log=settle_phase.log
else
    # whole run
    first=$(reference_first_ns phase.log)
    enable_at=$(enable_ns phase.log)
    loop_deck loop "$stop_ns" "$first" "$saved"
    run_deck "loop"
    "$root/build/bin/loopmeasure" loop.txt --fout "$fout" --cycles 100 --vdd "$vdd" --columns "$columns" \
        --ratio "$ratio" --ratios ratios.txt --phases phases.txt > measure.log 2> measure.err \
        || die "loop measurement failed" measure.err
    # every divided cycle from the modulator's start
    "$root/build/bin/countcheck" loop.txt --columns "${columns/divr/ckdiv}" --vdd "$vdd" --from "${start_ns}e-9" \
        > count.log 2> count.err || die "count check failed" count.err
    pump_slope loop.txt phases.txt 12 100 > correction.log || die "no pump charge against phase" loop.txt
    release_log=phase.log

    echo "split = 0"
    echo "run: whole transistor loop, started from the warm state, gives every figure"
    cat measure.log
    cat count.log
    cat correction.log
    # d_cosim's warnings (see doc/loop.md)
    echo "cosim_retried_steps = $(grep -c 'XSPICE time is behind vtime' loop.log || true)"
    echo "cosim_past_events = $(grep -c 'simulated event is in the past' loop.log || true)"
    echo "cosim_impossible_delays = $(grep -c 'impossible delay' loop.log || true)"
    echo "cosim_past_outputs = $(grep -c 'requested output in the past' loop.log || true)"
    echo "tran_points = $(tran_points loop.log)"
    echo "op_retries = $(find . -maxdepth 1 -name '*_first.log' | wc -l)"
    echo "run_cpu_s = $(cpu_seconds loop.log)"
fi

wait "$drift_pid" || die "no drift of the ring" drift.err
cat drift.figures

# agreement with the model ----------------------------------------------------------------
# The model takes the corner's band table, which the vco and model benches share, and the pump
# and filter measured beside the ring sweeps. Only this step waits for the table.
: > loop.params
vco_table bands.txt || die "no band table"
echo "band_table = bands.txt" >> loop.params
wait "$blocks_pid" || die "no pump or filter parameters" blocks_run.log
cat blocks.params >> loop.params

# The model starts from the release edge with the core's own frequency at the preset and replays
# the divided cycles of the locked or settling run.
awk -v from="$(next_edge_ns "$release_log")" -v half="$ref_period_ns" '$1 >= (from - half / 2) * 1e-9' ratios.txt \
    > ratios_release.txt
"$root/build/bin/haifracmodel" agree --params loop.params --ratios ratios_release.txt --measured phases.txt \
    --band "$band" --vctrl "$preset_v" --preset-frequency "${f_preset}e6" > agree.log 2> agree.err \
    || die "model agreement failed" agree.err
cat agree.log

# processor time of this bench and of every run that it waited for
bench_cpu
exit
}
