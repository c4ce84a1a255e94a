# Split run of the loop bench, sourced by loop.sh in its run folder after the ring sweep and the
# pre-run. It uses loop.sh's band, preset_v, f_preset, kvco, half and loop_deck.

split_settle_model=$root/build/benches/vl/loop_split.so
split_replay_model=$root/build/benches/vl/loop_replay.so
# reference offsets of the transistor cycles, in periods of the output
split_offsets=(0 0.5 -0.5)
split_offset_names=(centred late early)
split_cycles=10
split_release_ns=150
# the settled state is taken at the reference edge nearest this time
split_state_ns=4500

# core without its oscillator chain and divider, with VCTRL as a port after the core's own
split_core() {
    awk '
        BEGIN { split("xldo xring xlshift xoutbuf xdiv", names, " "); for (i in names) drop[names[i]] = 1 }
        tolower($1) == ".subckt" && tolower($2) == "haifrac_core" {
            $2 = "haifrac_core_split"
            print $0 " VCTRL"
            inside = 1
            next
        }
        !inside { next }
        tolower($1) == ".ends" {
            print "* bias sinks in place of the ring and regulator inputs"
            print "xmring IB_RING IB_RING VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58"
            print "xmamp IB_AMP IB_AMP VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58"
            print ".ends haifrac_core_split"
            inside = 0
            closed = 1
            next
        }
        tolower($1) in drop { found[tolower($1)] = 1; next }
        { print }
        END {
            for (name in drop) if (!(name in found)) { print "no " name " in the core" > "/dev/stderr"; exit 1 }
            if (!closed) { print "no haifrac_core subcircuit" > "/dev/stderr"; exit 1 }
        }' "$root/analog/haifrac_core.spice" > haifrac_core_split.spice || die "no split core from haifrac_core.spice"
}

# Whole core with a 0 V source between the pump and the filter. On the filter's side of VCP it
# leaves the operating point as it was; on the pump's side, source stepping failed at ff_cold.
split_sensed_core() {
    awk '
        tolower($1) == ".subckt" && tolower($2) == "haifrac_core" { $2 = "haifrac_core_sensed"; print; inside = 1; next }
        !inside { next }
        tolower($1) == ".ends" { print ".ends haifrac_core_sensed"; inside = 0; next }
        tolower($1) == "xlpf" {
            for (i = 2; i < NF; i++) if (toupper($i) == "VCP") { $i = "LPF_IN"; found++ }
            if (found != 1) { print "filter input is not VCP once" > "/dev/stderr"; exit 1 }
            print "vpump VCP LPF_IN 0"
            print
            next
        }
        { print }
        END { if (found != 1) { print "no filter in the core" > "/dev/stderr"; exit 1 } }
    ' "$root/analog/haifrac_core.spice" > haifrac_core_sensed.spice || die "no sensed core from haifrac_core.spice"
}

# CKINT to CKDIV of the transistor divider at 819.2 MHz, loaded by the pfd, in ps. The clock
# starts high: from low, the operating point failed gmin and source stepping at ff_cold.
split_divider_delay() {
    cat > divider_delay.sp <<DECK
divider delay at ${SIGNOFF_CORNER:-the corner}
.include "${header}"
.include "${netlist}"
.include "${root}/analog/divider.spice"
vdd vdd 0 {vdd}
vck ckint 0 pulse({vdd} 0 1n 50p 50p 0.5604n 1.2207n)
vp4 p4 0 {vdd}
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
xdiv vdd 0 ckint p4 p3 p2 p1 p0 ckdiv ckq divider
xpfd vdd 0 0 0 ckdiv up upb dn dnb pfd
.control
set num_threads=1
${optran}
save v(ckint) v(ckdiv)
tran 5p 120n 0 5p
wrdata divider_delay.txt v(ckint) v(ckdiv)
.endc
.end
DECK
    run_deck "divider_delay"
    # rising crossings after 40 ns, each CKDIV edge against the CKINT edge before it
    awk -v half="$half" '
        NR > 1 && $1 > 40e-9 {
            if (ck_last < half && $2 >= half) ck_edge = t_last + (half - ck_last) * ($1 - t_last) / ($2 - ck_last)
            if (div_last < half && $4 >= half && ck_edge > 0) {
                edge = t_last + (half - div_last) * ($1 - t_last) / ($4 - div_last)
                sum += edge - ck_edge
                n++
            }
        }
        { t_last = $1; ck_last = $2; div_last = $4 }
        END { if (n >= 3) printf "%.1f\n", sum / n * 1e12 }' divider_delay.txt
}

# oscillator table of the chosen band from the loop's own sweep, scaled to the core's frequency
# at the preset
split_oscillator_table() {
    awk -v band="$band" -v v0="$preset_v" -v f0="$f_preset" '
        BEGIN { n = 0 }
        $1 == band { v[n] = $2; f[n] = $3; n++ }
        END {
            if (n < 2) exit 1
            for (i = 0; i + 1 < n; i++)
                if (v0 >= v[i] && v0 <= v[i + 1]) at = f[i] + (v0 - v[i]) * (f[i + 1] - f[i]) / (v[i + 1] - v[i])
            if (!at) exit 1
            scale = f0 / at
            printf "%.1f\n", (scale - 1) * 1e6
            cntl = ""; freq = ""
            for (i = 0; i < n; i++) { cntl = cntl " " v[i]; freq = freq " " sprintf("%.6e", f[i] * scale * 1e6) }
            print cntl
            print freq
        }' sweep_band.txt
}

# settling deck NAME STOP_NS FIRST_REFERENCE_NS VECTORS
split_settling_deck() {
    cat > "$1.sp" <<DECK
settling loop at ${SIGNOFF_CORNER:-the corner}, band ${band}, preset ${preset_v} V, behavioural oscillator and divider
.include "${header}"
.include "${netlist}"
.include "haifrac_core_split.spice"
.include "kit_cells.spice"
vdd vdd 0 {vdd}

* reference through 50 ohm
vref refsource 0 pwl
$(reference_pwl "$vdd" "$3")
rref refsource ref 50

* pfd enable ahead of the first divided edge after release, through a kit buffer
venable enablesource 0 pwl(0 0 ${enable_at}n 0 $(awk -v t="$enable_at" 'BEGIN {printf "%.4f", t + 0.2}')n ${vdd})
xenable enablesource 0 0 vdd vdd pfden sky130_fd_sc_hd__buf_2

* the divider's outputs are driven here, and CKQ is left on ground
xcore vdd 0 vdd pfden 0 ref $(band_nodes "$band") ${split_trim} p4 p3 p2 p1 p0 ckdiv 0 ckint vctrl haifrac_core_split

* oscillator from the band table, the ring's input on vctrl as in the filter fit
cring vctrl 0 0.15p
avco vctrl oscillator vco
.model vco d_osc cntl_array=[${split_cntl}] freq_array=[${split_freq}] duty_cycle=0.5 rise_delay=1p fall_delay=1p

* divider and modulator rtl; the output delay is the transistor divider's CKINT to CKDIV
vstart startsource 0 pwl(0 0 ${start_ns}n 0 ${start_ns}.2n ${vdd})
aadc [startsource] [start] adc
.model adc adc_bridge in_low=${half} in_high=${half} rise_delay=1p fall_delay=1p
adivider [start oscillator] [divided q4 q3 q2 q1 q0] divider
.model divider d_cosim simulation="./loop_split.so" delay=${split_delay_ps}p
adac [oscillator divided q4 q3 q2 q1 q0] [ckint ckdiv p4 p3 p2 p1 p0] dac
.model dac dac_bridge out_low=0 out_high=${vdd} t_rise=100p t_fall=100p

.ic v(xcore.vcp)=${preset_v} v(vctrl)=${preset_v} v(xcore.xlpf.zero)=${preset_v}

* KLU runs this deck about a fifth faster; it breaks only .noise
.options klu

.control
set num_threads=1
${optran}
save ${4}
tran ${max_step_ps}p ${2}n 0 ${max_step_ps}p
rusage tranpoints
wrdata $1.txt ${4}
.endc
.end
DECK
}

# value of every vector of a wrdata file at the first row from a time
split_values_at() {
    awk -v at="$2" '$1 >= at { for (i = 2; i <= NF; i += 2) printf "%s%s", $i, (i + 2 <= NF ? " " : "\n"); found = 1; exit }
        END { if (!found) exit 1 }' "$1"
}

split_run() {
    local delay_ps settle_first name index offset first_ref stop charge power
    local counted=0 count_errors=0 sign_errors=0 settle_points settle_cpu cycles_points=0 cycles_cpu=0
    split_trim=$(icp_reset_nodes) || die "no pump trim"
    ln -sf "$split_settle_model" loop_split.so
    ln -sf "$split_replay_model" loop_replay.so
    split_core

    # behavioural parts fitted at the corner
    delay_ps=$(split_divider_delay)
    [ -n "$delay_ps" ] || die "no divider delay" divider_delay.log
    split_delay_ps=$(awk -v d="$delay_ps" 'BEGIN {printf "%.1f\n", (d > 1 ? d : 1)}')
    { read -r split_scale_ppm; read -r split_cntl; read -r split_freq; } < <(split_oscillator_table) \
        || die "band $band has no sweep around $preset_v V in sweep_band.txt"
    [ -n "$split_freq" ] || die "band $band has no sweep around $preset_v V in sweep_band.txt"

    # settling run, released as the whole run is
    enable_at=$never_ns
    split_settling_deck settle_pre "$pre_stop_ns" "$never_ns" "v(ckdiv)"
    run_deck "settle_pre"
    "$root/build/bin/phasealign" settle_pre.txt $(phase_arguments "$half") > settle_phase.log 2> settle_phase.err \
        || die "no divided-clock phase before release" settle_phase.err
    settle_first=$(reference_first_ns settle_phase.log)
    enable_at=$(enable_ns settle_phase.log)
    split_settling_deck settle "$stop_ns" "$settle_first" \
        "v(ref) v(ckdiv) v(ckint) v(p4) v(p3) v(p2) v(p1) v(p0) v(xcore.vcp) v(vctrl) v(xcore.xlpf.zero)"
    run_deck "settle"
    "$root/build/bin/loopmeasure" settle.txt --fout "$fout" --cycles 100 --vdd "$vdd" \
        --columns ref,divr,ckout,p4,p3,p2,p1,p0,vcp,vctrl,zero --ratio "$ratio" \
        --ratios ratios.txt --phases phases.txt > settle_measure.log 2> settle_measure.err \
        || die "loop measurement failed" settle_measure.err
    settle_points=$(tran_points settle.log)
    settle_cpu=$(cpu_seconds settle.log)

    # settled state and words at one reference edge
    local state_ref state_phase state_div state_at vcp_s vctrl_s zero_s
    read -r state_ref state_phase < <(awk -v at="${split_state_ns}e-9" \
        '{d = $1 - at; if (d < 0) d = -d; if (best == "" || d < best) {best = d; t = $1; e = $2}} END {if (best != "") print t, e}' phases.txt)
    [ -n "$state_ref" ] || die "no reference edge near ${split_state_ns} ns" phases.txt
    state_div=$(awk -v r="$state_ref" -v e="$state_phase" 'BEGIN {printf "%.12e\n", r + e}')
    state_at=$(awk -v r="$state_ref" -v d="$state_div" 'BEGIN {printf "%.12e\n", (r < d ? r : d) - 1e-9}')
    read -r _ _ _ _ _ _ _ _ vcp_s vctrl_s zero_s < <(split_values_at settle.txt "$state_at") \
        || die "no settled state at $state_at s" settle.txt
    [ -n "$zero_s" ] || die "no settled state at $state_at s" settle.txt
    awk -v d="$state_div" '{e = $1 - d; if (e < 0) e = -e} on || e < 0.5e-9 {on = 1; printf "%x\n", $2}' ratios.txt \
        | head -n 64 > p_replay.mem
    (( $(wc -l < p_replay.mem) >= split_cycles + 4 )) || die "too few settled words after $state_div s" ratios.txt

    # transistor cycles: the divided clock's phase in the whole core started in lock
    core_include=haifrac_core_sensed.spice
    core_cell=haifrac_core_sensed
    modulator_file=loop_replay.so
    start_at=$never_ns
    initial="v(xcore.vcp)=${vcp_s} v(xcore.vctrl)=${vctrl_s} v(xcore.xlpf.zero)=${zero_s}"
    enable_at=$never_ns
    loop_deck cycles_pre $(( split_release_ns + margin_ns + 25 )) "$never_ns" "v(ckdiv)"
    run_deck "cycles_pre" "v(xcore.vctrl)=$preset_v"
    "$root/build/bin/phasealign" cycles_pre.txt --period "${ref_period_ns}e-9" --from "${fit_from_ns}e-9" \
        --release "$(( split_release_ns + margin_ns ))e-9" --threshold "$half" > cycles_phase.log 2> cycles_phase.err \
        || die "no divided-clock phase before release" cycles_phase.err
    cycles_points=$(( cycles_points + $(tran_points cycles_pre.log) ))
    cycles_cpu=$(cpu_seconds cycles_pre.log)
    local edge
    edge=$(next_edge_ns cycles_phase.log)
    start_at=$(awk -v e="$edge" 'BEGIN {printf "%.4f\n", e - 2}')

    # the three offsets side by side, one ngspice each
    local charges=() pids=()
    for index in "${!split_offsets[@]}"; do
        offset=${split_offsets[index]}
        name=cycles_${split_offset_names[index]}
        first_ref=$(awk -v e="$edge" -v phase="$state_phase" -v ui="$offset" -v f="$fout" \
            'BEGIN {printf "%.4f\n", e - phase * 1e9 + ui / f * 1e9}')
        enable_at=$(awk -v e="$edge" -v r="$first_ref" -v m="$margin_ns" 'BEGIN {printf "%.4f\n", (e < r ? e : r) - m}')
        stop=$(awk -v r="$first_ref" -v n="$split_cycles" -v p="$ref_period_ns" 'BEGIN {printf "%d\n", r + n * p + 3}')
        loop_deck "$name" "$stop" "$first_ref" "$saved" \
            "meas tran pump_charge integ i(v.xcore.vpump) from=${enable_at}n to=${stop}n
meas tran supply_current avg i(vdd) from=${first_ref}n to=$(awk -v r="$first_ref" -v n="$split_cycles" -v p="$ref_period_ns" 'BEGIN {print r + n * p}')n
echo \"pump_charge_c = \$&pump_charge\"
echo \"supply_current_a = \$&supply_current\""
        run_deck "$name" "v(xcore.vctrl)=$preset_v" &
        pids+=($!)
    done
    for index in "${!pids[@]}"; do
        wait "${pids[index]}" || die "the ${split_offset_names[index]} cycles failed"
    done

    for index in "${!split_offsets[@]}"; do
        name=cycles_${split_offset_names[index]}
        charge=$(awk '$1 == "pump_charge_c" && $2 == "=" {print $3}' "$name.log" | tail -n 1)
        [ -n "$charge" ] || die "no pump charge in $name" "$name.log"
        charges+=("$charge")
        "$root/build/bin/countcheck" "$name.txt" --columns "${columns/divr/ckdiv}" --vdd "$vdd" \
            --from "$(awk -v e="$edge" 'BEGIN {print (e - 1) * 1e-9}')" > "$name.count" 2> "$name.err" \
            || die "count check failed" "$name.err"
        count_errors=$(( count_errors + $(awk '$1 == "count_errors" {print $3}' "$name.count") ))
        counted=$(( counted + $(awk '$1 == "counted_cycles" {print $3}' "$name.count") ))
        cycles_points=$(( cycles_points + $(tran_points "$name.log") ))
        cycles_cpu=$(awk -v a="$cycles_cpu" -v b="$(cpu_seconds "$name.log")" 'BEGIN {print a + b}')
    done

    # power of the centred run over its ten cycles, and its phase error over the last nine
    power=$(awk -v v="$vdd" '$1 == "supply_current_a" && $2 == "=" {printf "%.4f\n", -$3 * v * 1e3}' cycles_centred.log | tail -n 1)
    [ -n "$power" ] || die "no supply current in the centred cycles" cycles_centred.log
    "$root/build/bin/loopmeasure" cycles_centred.txt --fout "$fout" --cycles $(( split_cycles - 1 )) --vdd "$vdd" \
        --ratio "$ratio" --columns "$columns" > cycles_measure.log 2> cycles_measure.err \
        || die "cycles measurement failed" cycles_measure.err

    # An offset run must move the pump charge against its offset, seen from the centred run, whose
    # own charge carries the modulator's phase over the ten cycles. A late reference asks for a
    # slower oscillator.
    sign_errors=$(awk -v kvco="$kvco" -v q0="${charges[0]}" -v late="${charges[1]}" -v early="${charges[2]}" 'BEGIN {
        s = kvco > 0 ? 1 : -1
        print ((late - q0) * s < 0 ? 0 : 1) + ((early - q0) * s > 0 ? 0 : 1)
    }')

    # settling-run figures; the power and edge counts of that run are left out
    echo "split = 1"
    echo "run: settling (behavioural oscillator and divider) gives phase_error_ui phase_mean_ui freq_error_ppm output_error_ppm phase_residual_ui agreement_pct"
    echo "run: transistor cycles centred, late and early give count_errors counted_cycles correction_sign_errors, the centred one power_mw"
    echo "divider_delay_ps = $delay_ps"
    echo "oscillator_scale_ppm = $split_scale_ppm"
    grep -Ev '^(power_mw|ref_edges|divr_edges|settled_vctrl_v|vctrl_span_mv) ' settle_measure.log
    echo "settled_vctrl_v = $vctrl_s"
    echo "count_errors = $count_errors"
    echo "counted_cycles = $counted"
    echo "pump_charge_centred_fc = $(awk -v q="${charges[0]}" 'BEGIN {printf "%.2f", q * 1e15}')"
    echo "pump_charge_late_fc = $(awk -v q="${charges[1]}" 'BEGIN {printf "%.2f", q * 1e15}')"
    echo "pump_charge_early_fc = $(awk -v q="${charges[2]}" 'BEGIN {printf "%.2f", q * 1e15}')"
    echo "correction_sign_errors = $sign_errors"
    echo "power_mw = $power"
    echo "cycles_phase_error_ui = $(awk '$1 == "phase_error_ui" {print $3}' cycles_measure.log)"
    # logs of the runs that count, without the first logs of decks run again
    local cycle_logs
    cycle_logs=$(ls cycles_*.log | grep -v '_first\.log$')
    echo "cosim_retried_steps = $(cat settle.log $cycle_logs | grep -c 'XSPICE time is behind vtime' || true)"
    echo "cosim_past_events = $(cat settle.log $cycle_logs | grep -c 'simulated event is in the past' || true)"
    echo "cosim_impossible_delays = $(cat settle.log $cycle_logs | grep -c 'impossible delay' || true)"
    echo "cosim_past_outputs = $(cat settle.log $cycle_logs | grep -c 'requested output in the past' || true)"
    echo "op_retries = $(find . -maxdepth 1 -name '*_first.log' | wc -l)"
    echo "op_started_at_preset = $(find . -maxdepth 1 -name '*_own.sp' | wc -l)"
    echo "settling_tran_points = $settle_points"
    echo "settling_cpu_s = $settle_cpu"
    echo "cycles_tran_points = $cycles_points"
    echo "cycles_cpu_s = $cycles_cpu"
}
