# oscillator band table at the corner, for the benches that source this file

vco_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$vco_root/benches/shared_common.sh"

# Control points, ascending, and the wait before each is counted. The control mirror runs on a
# few microamps at the low end and settles more slowly there, so the low points wait longer. The
# waits were doubled for a ring that tunes about three times as fast as the first cut: with the
# shorter ones every point lagged the sweep by up to 2 %, and the top segment of band 1 at ss_hot
# read 15.6 %/V against 19.3 %/V on the extracted ring.
vco_vctrl_points=(0.45 0.55 0.65 0.75 0.875 1.00 1.10 1.20 1.30)
vco_settle_points=(90 80 60 45 40 40 40 40 40)

# Warm start. A DC operating point leaves the regulator and ring up to 0.7 % of frequency from
# where they settle about 2 us later, so every run starts from the node voltages of a 2.5 us deck
# of its own at its first band and control point, given as .ic lines. The warm deck takes 4 times
# the run's time step. At tt, band 0 at 0.45 V read the same from its state as from a warm deck at
# the run's own step to within 0.005 %, and that deck took 96 s of processor time against about
# 130 s for 2 us more of the run at its own step, which is the other way to start warm.
vco_warm_ns=2500
vco_warm_step_factor=4
# the first point's wait without a warm start (vco_warm_ns=0)
vco_warmup_ns=100
# four whole periods in a window down to 312 MHz, since band 15 at 0.45 V runs near 350 MHz at ss_hot
vco_window_ns=16

# a temperature in C that the decks run at in place of the corner's own, when set
vco_temperature=

vco_fail() {
    echo "error: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then tail -n 20 "$2" >&2; fi
    return 1
}

# ngspice errors that void a run
vco_check_log() {
    if grep -q '^Note: Transient op started' "$1"; then
        vco_fail "the operating point of $(basename "$1" .log) did not converge by gmin or source stepping" "$1"
        return 1
    fi
    if grep -Eq '^(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN:|Unable to open' "$1"; then
        vco_fail "ngspice failed in $(basename "$1")" "$1"
        return 1
    fi
    if [ -n "$vco_temperature" ] && ! awk -v t="$vco_temperature" '
            /^Doing analysis at TEMP = / {n++; if ($6 + 0 != t + 0) other = 1}
            END {exit !(n > 0 && !other)}' "$1"; then
        vco_fail "$(basename "$1" .log) did not run at $vco_temperature C" "$1"
        return 1
    fi
}

# blocks around the ring, which a bench may define again; they drive ckint and read the ring's
# supply through viring
vco_blocks() {
    echo "vdd vdd 0 {vdd}"
    echo
    echo "* blocks as in the core"
    echo "xbias vdd 0 vdd ib_cp ib_ring ib_amp vref vmid fast bias"
    echo "xldo vdd 0 vdd fast vref ib_amp vreg ldo"
    echo "* a 0 V source reads the regulator's output current"
    echo "viring vreg vreg_ring 0"
    echo "xring vreg_ring 0 vctrl ib_ring fast b3 b2 b1 b0 ckr ring"
    echo "xlshift vdd 0 vreg ckr ckint ckbuf lshift"
    echo "xoutbuf vdd 0 vdd ckbuf ckout outbuf"
    echo
    echo "* loads: about 20 fF of gate in the first divider cell and the retimer, 100 fF on ckout"
    echo "cint ckint 0 20f"
    echo "cout ckout 0 100f"
    echo "* pump bias sink"
    echo "xmcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58"
}

# vco_deck NAME STOP_NS MAX_STEP_PS PLAN CONTROL_LINES [IC_FILE]
# PLAN holds 'band vctrl_v start_ns' lines: the band and control voltage applied from start_ns.
# IC_FILE holds .ic lines that the deck starts from.
vco_deck() {
    local name=$1 stop=$2 step=$3 plan=$4 extra=$5 ic=${6:-} vdd=${SIGNOFF_VDD:?}
    {
        echo "oscillator band table at ${SIGNOFF_CORNER:-the corner}${vco_temperature:+, $vco_temperature C}"
        echo ".include \"${SIGNOFF_HEADER:?}\""
        if [ -n "$vco_temperature" ]; then echo ".temp $vco_temperature"; fi
        echo ".include \"${SIGNOFF_NETLIST:?}\""
        vco_blocks
        echo
        echo "* control through the filter's 10 kohm, band bits through 1 kohm with 200 ps edges"
        awk -v vdd="$vdd" -v n=0 '
            { band[n] = $1; vctrl[n] = $2; start[n] = $3; n++ }
            END {
                printf "vctrlsource vctrlsource 0 pwl(0 %s", vctrl[0]
                for (i = 1; i < n; i++)
                    if (vctrl[i] != vctrl[i - 1])
                        printf "\n+ %.3fn %s %.3fn %s", start[i], vctrl[i - 1], start[i] + 1, vctrl[i]
                printf ")\n"
                for (bit = 3; bit >= 0; bit--) {
                    level = int(band[0] / 2 ^ bit) % 2
                    printf "vb%dsource b%dsource 0 pwl(0 %s", bit, bit, level * vdd
                    for (i = 1; i < n; i++) {
                        next_level = int(band[i] / 2 ^ bit) % 2
                        if (next_level != level)
                            printf "\n+ %.3fn %s %.3fn %s", start[i], level * vdd, start[i] + 0.2, next_level * vdd
                        level = next_level
                    }
                    printf ")\n"
                    printf "rb%d b%dsource b%d 1k\n", bit, bit, bit
                }
            }' "$plan"
        echo "rctrl vctrlsource vctrl 10k"
        if [ -n "$ic" ]; then
            echo
            echo "* warm state"
            cat "$ic"
        fi
        echo
        echo "* KLU runs these decks about 10 % faster; it breaks only .noise, which no deck here runs"
        echo ".options method=trap klu"
        echo ".control"
        echo "set num_threads=1"
        echo "* a run that falls back to a transient operating point fails, so that one is cut short"
        echo "optran 0 1 1 100p 2n 0"
        echo "save v(ckint) i(viring)"
        echo "tran ${step}p ${stop}n 0 ${step}p"
        echo "rusage trantime"
        echo "$extra"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# vco_vmid prints the corner's VMID, from an operating point of the blocks with the ring at band 0
vco_vmid() {
    local run=vco_vmid vmid
    {
        echo "VMID at ${SIGNOFF_CORNER:-the corner}${vco_temperature:+, $vco_temperature C}"
        echo ".include \"${SIGNOFF_HEADER:?}\""
        if [ -n "$vco_temperature" ]; then echo ".temp $vco_temperature"; fi
        echo ".include \"${SIGNOFF_NETLIST:?}\""
        vco_blocks
        echo "vctrlsource vctrl 0 0.875"
        for bit in 3 2 1 0; do echo "vb${bit}source b$bit 0 0"; done
        echo ".control"
        echo "set num_threads=1"
        echo "op"
        echo "echo \"vmid_level = \$&v(vmid)\""
        echo ".endc"
        echo ".end"
    } > "$run.sp"
    timed "$run.log" ngspice -b "$run.sp" || { vco_fail "ngspice exited non-zero" "$run.log"; return 1; }
    vco_check_log "$run.log" || return 1
    vmid=$(awk '$1 == "vmid_level" && $2 == "=" {print $3}' "$run.log" | tail -n 1)
    awk -v v="$vmid" 'BEGIN {exit !(v + 0 > 0.5 && v + 0 < 1.2)}' || { vco_fail "no VMID in $run.log" "$run.log"; return 1; }
    echo "$vmid"
}

# vco_schedule RUN BAND... writes RUN.plan and RUN.schedule for the bands in turn over the control
# points, and prints the run's stop time in ns. The control is swept up and down in turn, so that a
# band change keeps it.
vco_schedule() {
    local run=${1:?vco_schedule needs a run name} position=0 start=0 band order index vctrl settle from
    shift
    : > "$run.plan"
    : > "$run.schedule"
    for band in "$@"; do
        order=()
        for (( index = 0; index < ${#vco_vctrl_points[@]}; index++ )); do
            if (( position % 2 == 0 )); then order+=("$index"); else order=("$index" "${order[@]}"); fi
        done
        for index in "${order[@]}"; do
            vctrl=${vco_vctrl_points[index]}
            echo "$band $vctrl $start" >> "$run.plan"
            settle=${vco_settle_points[index]}
            if (( start == 0 && vco_warm_ns == 0 )); then settle=$vco_warmup_ns; fi
            from=$(( start + settle ))
            start=$(( from + vco_window_ns ))
            echo "$band $vctrl ${from}e-9 ${start}e-9" >> "$run.schedule"
        done
        position=$(( position + 1 ))
    done
    echo "$start"
}

# vco_warm RUN MAX_STEP_PS writes RUN.ic, the warm state at the first line of RUN.plan, from the
# deck RUN_warm
vco_warm() {
    local run=$1 warm=${1}_warm step
    step=$(awk -v step="$2" -v factor="$vco_warm_step_factor" 'BEGIN {printf "%.1f\n", step * factor}')
    head -n 1 "$run.plan" | awk '{print $1, $2, 0}' > "$warm.plan"
    rm -f "$warm.ic"
    vco_deck "$warm" "$vco_warm_ns" "$step" "$warm.plan" "wrnodev $warm.ic"
    timed "$warm.log" ngspice -b "$warm.sp" || { vco_fail "ngspice exited non-zero" "$warm.log"; return 1; }
    vco_check_log "$warm.log" || return 1
    awk -v stop="$vco_warm_ns" '/^\* Recorded at simulation time: / {found = ($NF * 1e9 > stop - 0.01)}
        END {exit !found}' "$warm.ic" 2> /dev/null \
        || { vco_fail "no warm state at $vco_warm_ns ns from $warm" "$warm.log"; return 1; }
    grep '^\.ic v(' "$warm.ic" > "$run.ic"
    grep -q '^\.ic v(xring\.' "$run.ic" || { vco_fail "no ring nodes in $warm.ic" "$warm.log"; return 1; }
}

# vco_run RUN STOP_NS MAX_STEP_PS OUTFILE runs the plan and schedule of vco_schedule, from a warm
# state unless vco_warm_ns is 0, and appends 'band vctrl_v freq_mhz ring_current_ma' lines to OUTFILE
vco_run() {
    local run=$1 stop=$2 step=$3 outfile=$4 vdd=${SIGNOFF_VDD:?} ic=
    if (( vco_warm_ns > 0 )); then
        vco_warm "$run" "$step" || return 1
        ic=$run.ic
    fi
    vco_deck "$run" "$stop" "$step" "$run.plan" "wrdata $run.txt v(ckint) i(viring)" "$ic"
    timed "$run.log" ngspice -b "$run.sp" || { vco_fail "ngspice exited non-zero" "$run.log"; return 1; }
    vco_check_log "$run.log" || return 1
    "$vco_root/build/bin/vcoperiods" "$run.txt" --schedule "$run.schedule" --vdd "${vco_swing:-$vdd}" --columns ckint,iring \
        >> "$outfile" 2> "$run.err" || { vco_fail "no band table from $run" "$run.err"; return 1; }
}

# time step for 50 points a cycle at FREQ_MHZ less ALLOWANCE_PCT
vco_step_ps() {
    awk -v f="$1" -v allowance="$2" 'BEGIN {printf "%.1f\n", int(1e7 / (50 * f * (1 + allowance / 100))) / 10}'
}

# vco_wait PID... waits for every background run and fails if any failed
vco_wait() {
    local pid status=0
    for pid in "$@"; do wait "$pid" || status=1; done
    return "$status"
}

# vco_repeat RUN START_NS adds band 0 at the lowest control point, read again from START_NS, to
# RUN.plan and to RUN.repeat, and prints the run's new stop time in ns. That point is band 0's
# first reading, the one that a cold start would leave furthest off, and it waits twice as long as
# in the sweep, since the control falls from the top.
vco_repeat() {
    local run=$1 start=$2 vctrl=${vco_vctrl_points[0]} from
    from=$(( start + 2 * vco_settle_points[0] ))
    echo "0 $vctrl $start" >> "$run.plan"
    echo "0 $vctrl ${from}e-9 $(( from + vco_window_ns ))e-9" > "$run.repeat"
    echo "$(( from + vco_window_ns ))"
}

# vco_table_run FIRST LAST STEP_PS sweeps bands FIRST to LAST into vco_table_FIRST.points, and the
# run from band 0 reads band 0 again at its end into vco_repeat.txt
vco_table_run() {
    local first=$1 last=$2 step_ps=$3 run=vco_table_$1 stop
    : > "$run.points"
    stop=$(vco_schedule "$run" $(seq "$first" "$last"))
    if (( first == 0 )); then stop=$(vco_repeat "$run" "$stop"); fi
    vco_run "$run" "$stop" "$step_ps" "$run.points" || return 1
    if (( first == 0 )); then
        "$vco_root/build/bin/vcoperiods" "$run.txt" --schedule "$run.repeat" --vdd "${vco_swing:-${SIGNOFF_VDD:?}}" \
            --columns ckint,iring > vco_repeat.txt 2> "$run.repeat.err" \
            || { vco_fail "no repeat of band 0 from $run" "$run.repeat.err"; return 1; }
    fi
}

# The table's key: the corner's header, the cells that the decks use, the deck writers, ngspice's
# start-up file and the period tool. The vco, model and loop benches at a corner make the same
# table, so they share one.
vco_table_key() {
    local cells
    cells=$(vco_blocks | awk 'tolower(substr($1, 1, 1)) == "x" { for (w = 2; w <= NF; w++) if (index($w, "=") == 0) last = $w; print last }')
    {
        cat "${SIGNOFF_HEADER:?}"
        cells_used "${SIGNOFF_NETLIST:?}" $cells
        declare -f cells_used spice_init_text shared_run $(compgen -A function vco_)
        declare -p vco_vctrl_points vco_settle_points vco_warm_ns vco_warm_step_factor vco_warmup_ns vco_window_ns \
            vco_temperature
        echo "swing ${vco_swing:-} vdd ${SIGNOFF_VDD:?}"
        spice_init_text
        sha256sum < "$vco_root/build/bin/vcoperiods"
    } | sha256sum | cut -c1-16
}

# vco_table OUTFILE [POINTS [REPEAT]] writes 'band vctrl_v freq_mhz' lines for every band, POINTS
# with the ring's supply current in mA as a fourth column, and REPEAT with band 0 read again at the
# end of its run. It runs in the caller's folder on
# SIGNOFF_HEADER and SIGNOFF_NETLIST (bias, ldo, ring, lshift, outbuf) and needs build/bin/vcoperiods.
# The first bench to ask for a table makes it in its own folder and keeps it under
# build/vco_tables; a bench that asks for the same table waits for that one and copies it, with
# the runs' decks and logs, and says so. vco_table_made is 1 where the table was made, 0 where copied.
vco_table() {
    local outfile=${1:?vco_table needs an output file} points=${2:-} repeat=${3:-} key store made_in files
    [ -x "$vco_root/build/bin/vcoperiods" ] || { vco_fail "$vco_root/build/bin/vcoperiods is missing; run make first"; return 1; }
    key=$(vco_table_key) || { vco_fail "no key for the band table"; return 1; }
    store=$vco_root/build/vco_tables/$key
    files=$(echo vco_table_fast_{0,7,8}.{sp,log,log.cpu,plan} vco_table_{0,7}.{sp,log,log.cpu,plan,schedule,points,err} \
        vco_table_0.repeat vco_points.txt vco_repeat.txt)
    if (( vco_warm_ns > 0 )); then files+=" $(echo vco_table_{0,7}_warm.{sp,log,log.cpu,plan,ic})"; fi
    shared_run "$store" "$files" vco_table_make || return 1
    made_in=$(cat "$store/made_in")
    if [ "$made_in" = "$(pwd)" ]; then
        vco_table_made=1
        echo "band_table_shared = 0"
    else
        vco_table_made=0
        echo "band table: copied from the run in $made_in"
        echo "band_table_shared = 1"
    fi
    sort -k1,1n -k2,2g vco_points.txt | awk '{printf "%d %s %s\n", $1, $2, $3}' > "$outfile"
    if [ -n "$points" ]; then sort -k1,1n -k2,2g vco_points.txt > "$points"; fi
    if [ -n "$repeat" ]; then cp vco_repeat.txt "$repeat"; fi
}

# the band table's runs into vco_points.txt
vco_table_make() {
    local first band pids=() steps=()
    : > vco_points.txt

    # Each run's fastest point first, to set its time step at 50 a cycle there. Band 0 switches in
    # no bank capacitor, so it is the fastest of bands 0 to 6. Bands 8 to 15 all hold bit 3, so
    # the faster of bands 7 and 8 is the fastest of the second run, whatever the bank's weights.
    for band in 0 7 8; do
        vco_fast_step "$band" > "vco_table_fast_$band.step" &
        pids+=($!)
    done
    vco_wait "${pids[@]}" || return 1
    steps+=("$(cat vco_table_fast_0.step)")
    steps+=("$(sort -g vco_table_fast_7.step vco_table_fast_8.step | head -n 1)")

    # Two runs side by side, one ngspice each, each after its own warm deck. The slow bands take the
    # longer time step, so the second run holds nine bands and both take about as long.
    pids=()
    vco_table_run 0 6 "${steps[0]}" &
    pids+=($!)
    vco_table_run 7 15 "${steps[1]}" &
    pids+=($!)
    vco_wait "${pids[@]}" || return 1
    for first in 0 7; do cat "vco_table_$first.points" >> vco_points.txt; done
}

# vco_fast_mhz RUN BAND VCTRL prints the frequency in MHz of a short run at BAND and VCTRL, read
# while the bias is still settling (band 0 at 1.30 V read within 0.05 % of the table at tt and
# ff_cold)
vco_fast_mhz() {
    local run=$1 band=$2 vctrl=$3 half fast_mhz
    half=$(awk -v v="${vco_swing:-${SIGNOFF_VDD:?}}" 'BEGIN {print v / 2}')
    echo "$band $vctrl 0" > "$run.plan"
    vco_deck "$run" 90 10 "$run.plan" \
        "meas tran fast_period trig v(ckint) val=$half rise=1 td=50n targ v(ckint) val=$half rise=13 td=50n"
    timed "$run.log" ngspice -b "$run.sp" || { vco_fail "ngspice exited non-zero" "$run.log"; return 1; }
    vco_check_log "$run.log" || return 1
    fast_mhz=$(awk '$1 == "fast_period" && $2 == "=" {printf "%.3f\n", 12e-6 / $3}' "$run.log" | tail -n 1)
    [ -n "$fast_mhz" ] || { vco_fail "band $band did not run at $vctrl V" "$run.log"; return 1; }
    echo "$fast_mhz"
}

# vco_fast_step BAND prints the time step in ps for 50 points a cycle at BAND and 1.30 V, 2 %
# below the bound, since the bias is still settling in that short run
vco_fast_step() {
    local fast_mhz
    fast_mhz=$(vco_fast_mhz "vco_table_fast_$1" "$1" 1.30) || return 1
    vco_step_ps "$fast_mhz" 2
}

# vco_hold prints the temperature hold at the corner's process and supply: every band at VMID at
# -40 and at 125 C, then the bands that the targets choose at each of them swept at the other. It
# needs build/bin/vcohold. Its time steps come from short runs of its own rather than from the band
# table, so that it runs beside the table.
vco_hold() {
    local tool=$vco_root/build/bin/vcohold
    local temperature other run stop fast_mhz step_ps bands lowest
    local -A name=([-40]=cold [125]=hot)
    [ -x "$tool" ] || { vco_fail "$tool is missing; run make first"; return 1; }

    # A run at the other end of the temperature range can be faster than the corner's own, so the
    # step leaves 15 % for it. Band 0 is the fastest at VMID.
    fast_mhz=$(vco_fast_mhz vco_hold_fast_vmid 0 0.875) || return 1
    step_ps=$(vco_step_ps "$fast_mhz" 15)
    # both temperatures side by side, one ngspice each
    local pids=()
    for temperature in -40 125; do
        run=vco_hold_vmid_${name[$temperature]}
        : > "$run.points"
        # 30 ns a band read within 0.2 % of the sweeps' 0.875 V points at tt
        stop=$(vco_vctrl_points=(0.875); vco_settle_points=(30); vco_schedule "$run" $(seq 0 15))
        vco_temperature=$temperature vco_run "$run" "$stop" "$step_ps" "$run.points" &
        pids+=($!)
    done
    vco_wait "${pids[@]}" || return 1

    # a higher band is slower, so the lowest chosen band at 1.30 V sets each sweep's step
    pids=()
    for temperature in -40 125; do
        if (( temperature < 0 )); then other=125; else other=-40; fi
        bands=$("$tool" --choose "vco_hold_vmid_${name[$other]}.points") || return 1
        run=vco_hold_sweep_${name[$temperature]}
        : > "$run.points"
        (
            lowest=$(printf '%s\n' $bands | sort -n | head -n 1)
            [ -n "$lowest" ] || { vco_fail "no band chosen at $other C"; exit 1; }
            fast_mhz=$(vco_fast_mhz "vco_hold_fast_${name[$temperature]}" "$lowest" 1.30) || exit 1
            step_ps=$(vco_step_ps "$fast_mhz" 15)
            # the pull window's points only, since the margin is judged against 0.55 to 1.20 V
            stop=$(vco_vctrl_points=("${vco_vctrl_points[@]:1:7}"); vco_settle_points=("${vco_settle_points[@]:1:7}")
                vco_schedule "$run" $bands)
            vco_temperature=$temperature vco_run "$run" "$stop" "$step_ps" "$run.points"
        ) &
        pids+=($!)
    done
    vco_wait "${pids[@]}" || return 1

    "$tool" --cold vco_hold_vmid_cold.points --hot vco_hold_vmid_hot.points \
        --cold-sweep vco_hold_sweep_cold.points --hot-sweep vco_hold_sweep_hot.points --cases vco_hold_cases.txt
}
