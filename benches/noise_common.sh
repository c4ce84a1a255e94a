# random-jitter runs of the model bench at one lock point (sourced after loop_common.sh)

# Kicks into STAGE1, each after the phase shift of the one before has settled. Their spacing is
# a whole number of cycles plus 1/25 of one, so the 25 kicks step through the cycle. Their signs
# alternate, so that the charge put in does not add up to a current that moves the rail.
noise_kicks=25
noise_kick_cycles=8
noise_lead_cycles=8
noise_kick_fc=5
noise_kick_check_fc=2
# 10 ps a side of a triangle, short against the stage's 100 ps edges
noise_kick_width_ps=10
# 200 steps a cycle
noise_steps=200
# Warm run of 1 us at 12.5 steps a cycle, which leaves the ring in its periodic state. The quiet
# and kicked runs start alike, so a drift common to both cancels, and at tt the quiet runs'
# period moved by at most 0.02 % over their 200 cycles. The coarse step reads the period 0.6 %
# long, which only spaces the kicks.
noise_warm_ns=1000
noise_warm_steps=12.5
# current into RAIL and change of VREG for the ring's gains, both well inside its linear range
noise_rail_ua=1
noise_vreg_mv=5
# settle and count windows of those runs, in cycles
noise_gain_settle=30
noise_gain_count=60
noise_frequencies="dec 10 1k 100meg"

noise_band_lines() {
    local band=$1 bit
    for bit in 3 2 1 0; do
        if (( (band >> bit) & 1 )); then echo "vb$bit b$bit 0 $vdd"; else echo "vb$bit b$bit 0 0"; fi
    done
}

# the oscillator blocks at BAND and VCTRL
noise_blocks() {
    ring_blocks | sed -e "s/^vctrl vctrl 0 .*/vctrl vctrl 0 $2/" -e '/^vb[0-3] /d'
    noise_band_lines "$1"
}

# noise_warm NAME BAND VCTRL PERIOD_PS writes NAME.ic, the oscillator's state after the warm run,
# and NAME.period_ps, its period over the last 100 cycles
noise_warm() {
    local name=$1 band=$2 vctrl=$3 period=$4 step
    step=$(awk -v p="$period" -v n="$noise_warm_steps" 'BEGIN {printf "%.2f", p / n}')
    {
        echo "oscillator warm state at ${SIGNOFF_CORNER:-the corner}, band $band, VCTRL $vctrl V"
        noise_blocks "$band" "$vctrl"
        echo ".options method=trap klu"
        echo ".control"
        echo "set num_threads=1"
        echo "$optran"
        echo "save v(ckint)"
        echo "tran ${step}p ${noise_warm_ns}n 0 ${step}p"
        echo "meas tran warm_period trig v(ckint) val=$half rise=1 td=$(( noise_warm_ns - 200 ))n targ v(ckint) val=$half rise=101 td=$(( noise_warm_ns - 200 ))n"
        echo "wrnodev ${name}_warm.ic"
        echo ".endc"
        echo ".end"
    } > "${name}_warm.sp"
    run_deck "${name}_warm"
    awk '$1 == "warm_period" && $2 == "=" {printf "%.4f\n", $3 * 1e10}' "${name}_warm.log" | tail -n 1 > "$name.period_ps"
    [ -s "$name.period_ps" ] || die "the ring did not run in the warm state" "${name}_warm.log"
    awk '/^\.ic v\(/ && tolower($2) !~ /^v\((vdd|vctrl|b[0-3])\)$/' "${name}_warm.ic" > "$name.ic"
    grep -q '^\.ic v(xring\.stage1)' "$name.ic" || die "no STAGE1 in ${name}_warm.ic" "${name}_warm.log"
}

# 'time_ns sign' of each kick
noise_kick_times() {
    awk -v p="$(cat "$1.period_ps")" -v n="$noise_kicks" -v m="$noise_kick_cycles" -v lead="$noise_lead_cycles" 'BEGIN {
        for (k = 0; k < n; k++) printf "%.5f %d\n", (lead + k * (m + 1 / n)) * p / 1000, k % 2 ? -1 : 1
    }'
}

# noise_kick NAME BAND VCTRL CHARGE_FC runs the ring from NAME.ic with the kicks into STAGE1 at
# CHARGE_FC each, 0 for the quiet run, into NAME_kickCHARGE.txt
noise_kick() {
    local name=$1 band=$2 vctrl=$3 charge=$4 run=${1}_kick$4 period step stop
    period=$(cat "$name.period_ps")
    step=$(awk -v p="$period" -v n="$noise_steps" 'BEGIN {printf "%.3f", p / n}')
    stop=$(awk -v p="$period" -v n="$noise_kicks" -v m="$noise_kick_cycles" -v lead="$noise_lead_cycles" \
        'BEGIN {printf "%.3f", (lead + n * (m + 1 / n) + 1) * p / 1000}')
    {
        echo "impulse sensitivity at ${SIGNOFF_CORNER:-the corner}, band $band, VCTRL $vctrl V, $charge fC a kick"
        noise_blocks "$band" "$vctrl"
        echo "* the quiet run keeps the kicks' breakpoints, so that both runs take the same steps"
        noise_kick_times "$name" | awk -v q="$charge" -v w="$noise_kick_width_ps" '
            BEGIN {printf "ikick 0 xring.stage1 pwl(0 0"}
            {printf "\n+ %.5fn 0 %.5fn %.6gu %.5fn 0", $1 - w / 1000, $1, $2 * q * 1e-15 / (w * 1e-12) * 1e6, $1 + w / 1000}
            END {printf ")\n"}'
        echo ".include \"$name.ic\""
        echo ".options method=trap klu"
        echo ".control"
        echo "set num_threads=1"
        echo "$optran"
        echo "save v(xring.stage1) v(xring.stage2) v(xring.stage3) v(xring.rail) v(vreg)"
        echo "tran ${step}p ${stop}n 0 ${step}p"
        echo "set wr_singlescale"
        echo "wrdata $run.txt v(xring.stage1) v(xring.stage2) v(xring.stage3) v(xring.rail) v(vreg)"
        echo ".endc"
        echo ".end"
    } > "$run.sp"
    run_deck "$run"
    [ -s "$run.txt" ] || die "no waveform from $run" "$run.log"
}

# noise_gains NAME BAND VCTRL KIND prints the ring's frequency from NAME.ic at plus and minus a
# current into RAIL (KIND rail) or a step of VREG (KIND vreg), two runs in one deck, as
# 'KIND_plus_mhz = F' lines. VREG is held by a source in place of the regulator's own level.
noise_gains() {
    local name=$1 band=$2 vctrl=$3 kind=$4 run=${1}_gain_$4 period step stop vreg sign label
    period=$(cat "$name.period_ps")
    step=$(awk -v p="$period" 'BEGIN {printf "%.3f", p / 50}')
    stop=$(awk -v p="$period" -v a="$noise_gain_settle" -v b="$noise_gain_count" 'BEGIN {printf "%.3f", (a + b + 2) * p / 1000}')
    vreg=$(awk 'tolower($2) == "v(vreg)" {print $4}' "$name.ic")
    [ -n "$vreg" ] || die "no VREG in $name.ic"
    {
        echo "ring gain to ${kind} at ${SIGNOFF_CORNER:-the corner}, band $band, VCTRL $vctrl V"
        noise_blocks "$band" "$vctrl"
        if [ "$kind" = rail ]; then echo "irail 0 xring.rail 0"; else echo "vhold vreg 0 $vreg"; fi
        echo ".include \"$name.ic\""
        echo ".options method=trap klu"
        echo ".control"
        echo "set num_threads=1"
        echo "$optran"
        echo "save v(ckint)"
        for sign in plus minus; do
            label=${kind}_$sign
            if [ "$kind" = rail ]; then
                echo "alter irail dc=$([ $sign = plus ] || echo -)${noise_rail_ua}u"
            else
                echo "alter vhold dc=$(awk -v v="$vreg" -v d="$noise_vreg_mv" -v s="$sign" 'BEGIN {printf "%.6f", v + (s == "plus" ? d : -d) / 1000}')"
            fi
            echo "tran ${step}p ${stop}n 0 ${step}p"
            echo "meas tran period_$label trig v(ckint) val=$half rise=$noise_gain_settle targ v(ckint) val=$half rise=$(( noise_gain_settle + noise_gain_count ))"
            echo "let ${label}_mhz = $noise_gain_count / period_$label * 1e-6"
            echo "echo \"${label}_mhz = \$&${label}_mhz\""
        done
        echo ".endc"
        echo ".end"
    } > "$run.sp"
    run_deck "$run"
    for sign in plus minus; do
        grep -q "^${kind}_${sign}_mhz = [0-9]" "$run.log" || die "no ${kind} frequency in $run.log" "$run.log"
    done
    awk -v kind="$kind" '$2 == "=" && ($1 == kind "_plus_mhz" || $1 == kind "_minus_mhz")' "$run.log"
}

# .noise wants an input source with an AC value, and no source of the circuit has one
noise_input() {
    echo "vnoise noise_input 0 dc 0 ac 1"
    echo "rnoise noise_input 0 1k"
}

# noise analyses of NAME.sp that write each output density, in V/rtHz of the sensing node, to
# FILE as 'f_hz density' lines: 'FILE OUTPUT' words, with the alter lines before each in ALTERS
# (one string a run, lines split by ;)
noise_analysis_lines() {
    local file=$1 output=$2 alters=$3
    echo "$alters" | tr ';' '\n' | sed '/^ *$/d'
    echo "noise v($output) vnoise $noise_frequencies"
    echo "setplot noise1"
    echo "wrdata $file.raw onoise_spectrum"
    echo "setplot const"
    echo "destroy all"
}

# wrdata's frequency and real density columns of FILE.raw as FILE, failing on none
noise_spectrum_file() {
    awk 'NF >= 2 && $1 + 0 > 0 {print $1, $2; n++} END {exit n < 10}' "$1.raw" > "$1" \
        || die "no noise spectrum in $1.raw"
}

# noise_stage NAME BAND VCTRL writes NAME_stage.txt, the noise current into STAGE1 at each kick's
# bias point with STAGE1 to 3, RAIL and VREG held there ('kick f_hz density' lines), and
# NAME_tail, the noise current into RAIL from the tail and its bias chain, with the stage
# devices off and RAIL at its mean over the quiet run
noise_stage() {
    local name=$1 band=$2 vctrl=$3 run=${1}_stage kick s1 s2 s3 rail vreg mean_rail
    mean_rail=$(awk 'NR > 1 {sum += ($5 + rail) / 2 * ($1 - t); span += $1 - t} {t = $1; rail = $5}
        END {if (span > 0) printf "%.6f\n", sum / span}' "${name}_kick0.txt")
    [ -n "$mean_rail" ] || die "no RAIL in ${name}_kick0.txt"
    read -r _ s1 s2 s3 rail vreg < <(head -n 1 "$name.bias")
    {
        echo "noise into STAGE1 and RAIL at ${SIGNOFF_CORNER:-the corner}, band $band, VCTRL $vctrl V"
        noise_blocks "$band" "$vctrl"
        echo "vhold1 xring.stage1 0 $s1"
        echo "vhold2 xring.stage2 0 $s2"
        echo "vhold3 xring.stage3 0 $s3"
        echo "vholdrail xring.rail 0 $rail"
        echo "vholdreg vreg 0 $vreg"
        echo "hstage stage_current 0 vhold1 1"
        echo "hrail rail_current 0 vholdrail 1"
        noise_input
        echo "* no KLU, which breaks .noise"
        echo ".control"
        echo "set num_threads=1"
        echo "$optran"
        while read -r kick s1 s2 s3 rail vreg; do
            noise_analysis_lines "${run}_$kick" stage_current \
                "alter vhold1 dc=$s1;alter vhold2 dc=$s2;alter vhold3 dc=$s3;alter vholdrail dc=$rail;alter vholdreg dc=$vreg"
        done < "$name.bias"
        noise_analysis_lines "${name}_tail" rail_current \
            "alter vhold1 dc=0;alter vhold2 dc=0;alter vhold3 dc=0;alter vholdrail dc=$mean_rail;alter vholdreg dc=$(awk 'tolower($2) == "v(vreg)" {print $4}' "$name.ic")"
        echo ".endc"
        echo ".end"
    } > "$run.sp"
    run_deck "$run"
    : > "$run.txt"
    while read -r kick _; do
        noise_spectrum_file "${run}_$kick"
        awk -v k="$kick" '{print k, $1, $2}' "${run}_$kick" >> "$run.txt"
    done < "$name.bias"
    noise_spectrum_file "${name}_tail"
    echo "$mean_rail" > "$name.mean_rail"
}

# noise_regulator LIST writes NAME_vreg for each 'name target_mhz band vctrl_v' line of LIST:
# the noise of VREG from bias and ldo with the ring at its operating point
noise_regulator() {
    local list=$1 run=noise_vreg name target band vctrl bit
    read -r _ _ band vctrl < <(head -n 1 "$list")
    {
        echo "regulator noise at ${SIGNOFF_CORNER:-the corner}"
        noise_blocks "$band" "$vctrl"
        noise_input
        echo ".control"
        echo "set num_threads=1"
        echo "$optran"
        while read -r name target band vctrl; do
            alters="alter vctrl dc=$vctrl"
            for bit in 3 2 1 0; do
                if (( (band >> bit) & 1 )); then alters+=";alter vb$bit dc=$vdd"; else alters+=";alter vb$bit dc=0"; fi
            done
            noise_analysis_lines "${name}_vreg" vreg "$alters"
        done < "$list"
        echo ".endc"
        echo ".end"
    } > "$run.sp"
    run_deck "$run"
    while read -r name _; do noise_spectrum_file "${name}_vreg"; done < "$list"
}

# noise_inband LIST writes NAME_pump for each line of LIST, the pump's output noise current with
# both sources on and VCP at the lock VCTRL, and noise_reference.txt with reference_noise_v, the
# rms noise of the reference input from its 50 ohm source into the pfd
noise_inband() {
    local list=$1 run=noise_inband trim name target band vctrl
    trim=$(icp_reset_nodes) || die "no pump trim at reset"
    read -r _ _ _ vctrl < <(head -n 1 "$list")
    {
        echo "pump and reference noise at ${SIGNOFF_CORNER:-the corner}"
        echo ".include \"$header\""
        echo ".include \"$netlist\""
        echo "vdd vdd 0 {vdd}"
        echo "xbias vdd 0 vdd ib_cp ib_ring ib_amp vref vmid fast bias"
        echo "xldo vdd 0 vdd fast vref ib_amp vreg ldo"
        echo "* ring bias sink"
        echo "xmring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58"
        echo "creg vreg 0 50p"
        echo "* both sources on, as through the reset overlap"
        echo "vup up 0 $vdd"
        echo "vupb upb 0 0"
        echo "vdn dn 0 $vdd"
        echo "vdnb dnb 0 0"
        echo "xcp vdd 0 ib_cp $trim up upb dn dnb vcp cp"
        echo "vcp vcp 0 $vctrl"
        echo "hpump pump_current 0 vcp 1"
        noise_input
        echo "* reference at the middle of its edge through the 50 ohm source"
        echo "vreference refsource 0 dc $half ac 1"
        echo "rreference refsource ref 50"
        echo "xpfd vdd 0 vdd ref divr pfdup pfdupb pfddn pfddnb pfd"
        echo "vdivr divr 0 0"
        echo ".control"
        echo "set num_threads=1"
        echo "$optran"
        while read -r name target band vctrl; do
            noise_analysis_lines "${name}_pump" pump_current "alter vcp dc=$vctrl"
        done < "$list"
        echo "noise v(ref) vreference dec 10 1k 100g"
        echo "setplot noise2"
        echo "echo \"reference_noise_v = \$&onoise_total\""
        echo ".endc"
        echo ".end"
    } > "$run.sp"
    run_deck "$run"
    while read -r name _; do noise_spectrum_file "${name}_pump"; done < "$list"
    grep '^reference_noise_v = [0-9]' "$run.log" > noise_reference.txt || die "no reference noise in $run.log" "$run.log"
}

# noise_target NAME BAND VCTRL TARGET_MHZ: every run of one lock point, one ngspice at a time,
# into NAME.inputs, the target's lines of the model's noise inputs
noise_target() {
    local name=$1 band=$2 vctrl=$3 target=$4 period charge gains kt kvreg
    period=$(awk -v f="$target" 'BEGIN {printf "%.4f", 1e6 / f}')
    noise_warm "$name" "$band" "$vctrl" "$period"
    noise_kick_times "$name" > "$name.kicks"
    for charge in 0 "$noise_kick_fc"; do noise_kick "$name" "$band" "$vctrl" "$charge"; done
    noise_isf "$name" "$noise_kick_fc" > "$name.isf_figures"
    noise_stage "$name" "$band" "$vctrl"
    gains=$( { noise_gains "$name" "$band" "$vctrl" rail; noise_gains "$name" "$band" "$vctrl" vreg; } )
    echo "$gains" > "$name.gains"

    # a current into RAIL is current that the stages no longer draw, so the ring slows
    kt=$(echo "$gains" | awk '$1 == "rail_plus_mhz" {p = $3} $1 == "rail_minus_mhz" {m = $3}
        END {if (p != "" && m != "") printf "%.6e\n", (m - p) * 1e6 / (2 * '"$noise_rail_ua"'e-6)}')
    kvreg=$(echo "$gains" | awk '$1 == "vreg_plus_mhz" {p = $3} $1 == "vreg_minus_mhz" {m = $3}
        END {if (p != "" && m != "") printf "%.6e\n", (p - m) * 1e6 / (2 * '"$noise_vreg_mv"'e-3)}')
    [ -n "$kt" ] && [ -n "$kvreg" ] || die "no ring gains for $name"
    {
        echo "target = $name"
        echo "target_mhz = $target"
        echo "band = $band"
        echo "vctrl_v = $vctrl"
        echo "ring_mhz = $(awk '$1 == "isf_period_ps" {printf "%.4f\n", 1e6 / $3}' "$name.isf_figures")"
        echo "kt_hz_a = $kt"
        echo "kvreg_hz_v = $kvreg"
        echo "isf = $name.isf"
        echo "stage_noise = ${name}_stage.txt"
        echo "tail_noise = ${name}_tail"
        echo "vreg_noise = ${name}_vreg"
        echo "pump_noise = ${name}_pump"
    } > "$name.inputs"
}

# noise_isf NAME CHARGE_FC writes NAME.isf and NAME.bias from the quiet and kicked runs
noise_isf() {
    local name=$1 charge=$2
    "$tool" isf --quiet "${name}_kick0.txt" --kicked "${name}_kick$charge.txt" --kicks "$name.kicks" \
        --charge "${charge}e-15" --settle-cycles 3 --isf "$name.isf" --bias "$name.bias" 2> "${name}_isf.err" \
        || die "no impulse sensitivity for $name" "${name}_isf.err"
}

# noise_run LIST runs the lock points of LIST ('name target_mhz band vctrl_v' lines), two at a time,
# then the regulator, pump and reference, and writes noise.inputs
noise_run() {
    local list=$1 name target band vctrl pids=() status=0 check slope
    while read -r name target band vctrl; do
        noise_target "$name" "$band" "$vctrl" "$target" > "${name}_target.log" 2>&1 &
        pids+=($!)
        if (( ${#pids[@]} == 2 )); then
            for pid in "${pids[@]}"; do wait "$pid" || status=1; done
            pids=()
        fi
    done < "$list"
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    if (( status )); then
        for name in $(awk '{print $1}' "$list"); do tail -n 20 "${name}_target.log" >&2; done
        die "a lock point's noise runs failed"
    fi

    # the kick's linearity at the first lock point, and the blocks off the ring
    read -r check _ band vctrl < <(head -n 1 "$list")
    noise_kick "$check" "$band" "$vctrl" "$noise_kick_check_fc" > noise_check.log 2>&1 &
    pids=($!)
    noise_regulator "$list" > noise_vreg_run.log 2>&1 &
    pids+=($!)
    for pid in "${pids[@]}"; do wait "$pid" || status=1; done
    (( status == 0 )) || { tail -n 20 noise_check.log noise_vreg_run.log >&2; die "the regulator or the kick check failed"; }
    noise_inband "$list"
    (
        noise_kick_fc=$noise_kick_check_fc
        "$tool" isf --quiet "${check}_kick0.txt" --kicked "${check}_kick$noise_kick_fc.txt" --kicks "$check.kicks" \
            --charge "${noise_kick_fc}e-15" --settle-cycles 3 --isf "${check}_check.isf" --bias "${check}_check.bias"
    ) > noise_check.isf_figures 2> noise_check.err || die "no impulse sensitivity at $noise_kick_check_fc fC" noise_check.err

    # reference edges of 200 ps across VDD, as the pump bench drives them
    slope=$(awk -v v="$vdd" 'BEGIN {print v / 200e-12}')
    {
        awk -v s="$slope" '$1 == "reference_noise_v" {printf "reference_jitter_s = %.6e\n", $3 / s}' noise_reference.txt
        for name in $(awk '{print $1}' "$list"); do cat "$name.inputs"; done
    } > noise.inputs
}
