# shared timeline and stimulus of the loop benches (sourced)

source "$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)/shared_common.sh"

fout=819.2e6
ref_period_ns=20
# lock word N + X/(M - a), the mean ratio that the output is held to
nint=16
frac=402652
ratio=$(awk -v n="$nint" -v x="$frac" 'BEGIN {printf "%.12f\n", n + x / 1048573}')
# The modulator runs from start_ns. The pre-run holds the reference low and the pfd disabled,
# and runs past release_ns far enough to show the divided clock's first edge after
# release_ns + margin_ns. Up to that edge the locked run is the same circuit, so the edge is the
# same. The pfd is enabled margin_ns before it and the reference rises step_ns after it, so the
# first edge that the pfd sees is the divided clock's.
start_ns=20
fit_from_ns=60
release_ns=200
margin_ns=3
pre_stop_ns=$(( release_ns + margin_ns + 25 ))
never_ns=1000000
step_ns=5
stop_ns=5000
edge_ps=200
# 50 steps a cycle of the output
max_step_ps=24

# The oscillator and its supplies run this long at the band and preset before the whole core
# starts from their node voltages, and the ring's drift is read over this much of the pre-run.
warm_ns=2500
drift_stop_ns=1050

# reference with 200 ps edges, low until first_ns, then rising every 20 ns
reference_pwl() {
    awk -v vdd="$1" -v first="$2" -v period="$ref_period_ns" -v stop="$stop_ns" -v edge="$edge_ps" 'BEGIN {
        printf "+ 0 0"
        for (rise = first; rise + period / 2 + edge / 1000 < stop; rise += period)
            printf "\n+ %.4fn 0 %.4fn %s %.4fn %s %.4fn 0", rise, rise + edge / 1000, vdd, rise + period / 2, vdd, rise + period / 2 + edge / 1000
        printf "\n+ %.4fn 0\n", (first > stop ? first : stop) + 1
    }'
}

# first divided-clock edge after release in the pre-run
next_edge_ns() {
    local next
    next=$(awk -F' = ' '$1 == "actual_next_edge_ns" {print $2}' "$1")
    [ -n "$next" ] || die "no divided-clock phase in $1" "$1"
    echo "$next"
}

# first reference edge after release, the step behind that edge
reference_first_ns() {
    awk -v next_edge="$(next_edge_ns "$1")" -v step="$step_ns" 'BEGIN { printf "%.4f\n", next_edge + step }'
}

# pfd enable, the margin ahead of that edge
enable_ns() {
    awk -v next_edge="$(next_edge_ns "$1")" -v margin="$margin_ns" 'BEGIN { printf "%.4f\n", next_edge - margin }'
}

# phasealign's arguments for a run whose edges are at threshold volts
phase_arguments() {
    echo "--period ${ref_period_ns}e-9 --from ${fit_from_ns}e-9 --release $(( release_ns + margin_ns ))e-9 --threshold $1"
}

# fail with the last lines of a log
die() {
    echo "error: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then tail -n 20 "$2" >&2; fi
    exit 1
}

# ngspice falls back to a transient operating point where gmin and source stepping fail. Its
# default run takes over ten minutes on these decks and can leave the bias unsettled, so it is
# cut to 2 ns and a run that needed it fails.
optran="optran 0 1 1 100p 2n 0"

# The whole core's operating point as .nodeset lines, which the decks of the core start from with
# their first iteration on. The divider's TSPC nodes have no DC state of their own, and at ff_cold
# gmin and source stepping of the whole core from zero failed in most runs. Without its divider the
# core converged by gmin stepping, the divider alone converged with its clock held at the level that
# the core gives it, and Newton from both sets of node voltages converged at once.
# core_nodeset DECK CORE_FILE CORE_CELL HELD OUT, with HELD the deck's .ic words, left out
core_nodeset() {
    local deck=$1 core_file=$2 cell=$3 held=$4 out=$5 clock
    grep -q '^xdiv ' "$core_file" || die "no divider instance in $core_file"

    # core without its divider, the divider's ports loaded
    sed -e "s/^\.subckt $cell /.subckt ${cell}_open /" \
        -e 's/^xdiv .*/rdivider_out CKDIV VSS 1meg\ncdivider_in CKINT VSS 10f\nrdivider_q CKQ VSS 1meg/' \
        "$core_file" > "${cell}_open.spice"
    awk -v file="$core_file" -v cell="$cell" '
        /^\.ic / {next}
        $0 == ".include \"" file "\"" {print ".include \"" cell "_open.spice\""; next}
        /^xcore / && $NF == cell {$NF = cell "_open"}
        /^\.control/ {print; print "set num_threads=1"; print "op"; print "wrnodev core_open.ic"; skip = 1; next}
        /^\.endc/ {skip = 0}
        !skip' "$deck" > core_open.sp
    timed core_open.log ngspice -b core_open.sp || die "ngspice exited non-zero" core_open.log
    check_log core_open.log
    [ -s core_open.ic ] || die "no node voltages from core_open" core_open.log

    # the divider alone, its clock at the core's level and its word at 0 as the bridges give it
    clock=$(awk -v vdd="$vdd" 'tolower($2) == "v(xcore.ckint)" {print ($4 > vdd / 2 ? vdd : 0)}' core_open.ic)
    [ -n "$clock" ] || die "no divider clock in core_open.ic"
    cat > divider_open.sp <<DECK
divider at the core's operating point
.include "${header}"
.include "${netlist}"
.include "${root}/analog/divider.spice"
vdd vdd 0 {vdd}
vclock ckint 0 ${clock}
xdiv vdd 0 ckint 0 0 0 0 0 ckdiv ckq divider
rq ckq 0 1meg
.control
set num_threads=1
${optran}
op
wrnodev divider_open.ic
.endc
.end
DECK
    timed divider_open.log ngspice -b divider_open.sp || die "ngspice exited non-zero" divider_open.log
    check_log divider_open.log
    [ -s divider_open.ic ] || die "no node voltages from divider_open" divider_open.log

    {
        awk -v held="$held" '
            BEGIN {
                n = split(tolower(held), words, " ")
                for (i = 1; i <= n; i++) {split(words[i], pair, "="); skip[pair[1]] = 1}
                skip["v(ckdiv)"] = 1; skip["v(ckq)"] = 1
            }
            /^\.ic v\(/ && !(tolower($2) in skip) {sub(/^\.ic/, ".nodeset"); print}' core_open.ic
        awk '/^\.ic v\(xdiv\./ {sub(/^\.ic v\(xdiv\./, ".nodeset v(xcore.xdiv."); print}
            /^\.ic v\((ckdiv|ckq)\)/ {sub(/^\.ic/, ".nodeset"); print}' divider_open.ic
    } > "$out"
    grep -q 'xcore\.xdiv\.' "$out" || die "no divider nodes in $out"
}

# ngspice errors that void a run
check_log() {
    if grep -q '^Note: Transient op started' "$1"; then
        die "the operating point of $(basename "$1" .log) did not converge by gmin or source stepping" "$1"
    fi
    if grep -Eq '^(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN:|Unable to open' "$1"; then
        die "ngspice failed in $(basename "$1")" "$1"
    fi
}

# run_deck NAME [START] runs NAME.sp into NAME.log, keeping a failed first log as
# NAME_first.log. Where the operating point falls back to the transient one, the deck runs once
# more with the initial conditions of START (node=value words) in place of its own for those
# nodes, and every later deck of the bench that is given START takes it from the outset. At
# ff_cold the whole core's operating point converged with VCTRL at the preset of 0.834 V and
# failed at the settled 0.846 V, by gmin and by source stepping, with or without a 1 Tohm shunt on
# every node, more steps or a larger gmin. VCTRL's C3 is under 1 % of the filter's capacitance,
# so from the preset it follows VCP through R3 within about 10 ns and moves VCP by about 0.1 mV.
run_deck_from_start=0
run_deck() {
    local name=$1 start=${2:-} started=0
    if [ -n "$start" ] && (( run_deck_from_start )); then
        cp "$name.sp" "${name}_own.sp"
        run_deck_start "$start" "${name}_own.sp" > "$name.sp"
        started=1
    fi
    timed "$name.log" ngspice -b "$name.sp" || die "ngspice exited non-zero" "$name.log"
    # a deck already started from START would only run the same again
    if [ -n "$start" ] && (( !started )) && grep -q '^Note: Transient op started' "$name.log"; then
        mv "$name.log" "${name}_first.log"
        mv "$name.log.cpu" "${name}_first.log.cpu"
        cp "$name.sp" "${name}_first.sp"
        run_deck_start "$start" "${name}_first.sp" > "$name.sp"
        run_deck_from_start=1
        timed "$name.log" ngspice -b "$name.sp" || die "ngspice exited non-zero" "$name.log"
    fi
    check_log "$name.log"
}

# the deck with the .ic values of START's nodes replaced
run_deck_start() {
    awk -v start="$1" '
        BEGIN {n = split(start, words, " "); for (i = 1; i <= n; i++) {split(words[i], pair, "="); value[tolower(pair[1])] = pair[2]}}
        /^\.ic / {
            line = ".ic"
            for (i = 2; i <= NF; i++) {
                split($i, pair, "=")
                node = tolower(pair[1])
                line = line " " pair[1] "=" (node in value ? value[node] : pair[2])
            }
            print line
            next
        }
        {print}' "$2"
}

# control voltage where a band crosses TARGET_MHZ and the gain there, linear between the nearest
# of the "vctrl_v freq_mhz" lines on stdin, which are in ascending VCTRL; prints nothing when the
# band never crosses
# crossing TARGET_MHZ
crossing() {
    awk -v target="$1" -v n=0 '
        NF == 2 { v[n] = $1; f[n] = $2; n++ }
        END {
            for (i = 0; i + 1 < n; i++)
                if ((f[i] - target) * (f[i + 1] - target) <= 0 && f[i + 1] != f[i]) {
                    slope = (f[i + 1] - f[i]) / (v[i + 1] - v[i])
                    printf "%.4f %.3f\n", v[i] + (target - f[i]) / slope, slope
                    exit
                }
        }'
}

# ngspice's own step count
tran_points() { awk -F'= *' '/^Transient timepoints/ {print $2}' "$1" | tail -n 1; }

# ring_blocks [RING_LINE] prints the oscillator and its supplies as in the core, with the instance
# names of the core, so that a node of these decks is the core's node under xcore: bias, ldo, the
# ring (RING_LINE, or the core's own instance), lshift and outbuf into 100 fF, the pump's bias sink,
# VCTRL at 0.875 V and the band bits low. The caller sets header and netlist.
ring_blocks() {
    local ring=${1:-"xring vreg 0 vctrl ib_ring fast b3 b2 b1 b0 ckr ring"} bit
    echo ".include \"$header\""
    echo ".include \"$netlist\""
    echo "vdd vdd 0 {vdd}"
    echo "xbias vdd 0 vdd ib_cp ib_ring ib_amp vref vmid fast bias"
    echo "xldo vdd 0 vdd fast vref ib_amp vreg ldo"
    echo "$ring"
    echo "xlshift vdd 0 vreg ckr ckint ckbuf lshift"
    echo "xoutbuf vdd 0 vdd ckbuf ckout outbuf"
    echo "cint ckint 0 10f"
    echo "cout ckout 0 100f"
    echo "* pump bias sink"
    echo "xmcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 l=1 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58"
    echo "vctrl vctrl 0 0.875"
    for bit in 3 2 1 0; do echo "vb$bit b$bit 0 0"; done
}
