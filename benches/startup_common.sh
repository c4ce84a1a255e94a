# start-up decks of bias, regulator and ring at the corner in $SIGNOFF_*, for the benches that
# source this file

startup_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$startup_root/benches/shared_common.sh"
source "$startup_root/scripts/bench_cpu.sh"

# the ring's filtered bias, the gate net of its fixed tail
startup_ibf_probe='v(xring.ibf)'

# EN rises at this time in the run from EN, and every run stops at startup_stop_us. A quantity
# must hold its band over the last startup_hold_us, so a run reports settling times up to 4.2 us,
# just past the 4 us row; a later settling fails the bench.
startup_en_ns=50
startup_stop_us=4.6
startup_hold_us=0.4
# The ring runs through the whole run, so the step is fixed: 48 steps a period of band 8 at tt,
# and at least 40 wherever the frequency is counted. With a 100 ps limit the simulator took 17
# steps a period, read the frequency 0.7 % low and left it outside its band at the end.
startup_step_ps=25
startup_steps=40

startup_fail() {
    echo "error: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then tail -n 20 "$2" >&2; fi
    return 1
}

# sequencer constant NAME from an rtl file, as a decimal
startup_constant() {
    local value
    value=$(sed -nE "s/^[[:space:]]*localparam[^=]*[[:space:]]$1[[:space:]]*=[[:space:]]*([0-9]+'d)?([0-9]+)[[:space:]]*;.*/\2/p" "$2")
    if [ -z "$value" ] || [ "$(echo "$value" | wc -l)" -ne 1 ]; then
        startup_fail "cannot read $1 from $2"
        return 1
    fi
    echo "$value"
}

# Time from EN rising to the first CKQ edge that the band search counts, in us. The sequencer
# leaves STARTUP after STARTUP_CYCLES and PRESET after PRESET_CYCLES, the search starts a cycle
# later and opens its window after SETTLE_CYCLES, and the window's first sample passed the two
# synchroniser flops, so it holds the edges from two cycles before the window opens.
startup_count_open_us() {
    local startup preset settle
    startup=$(startup_constant STARTUP_CYCLES "$startup_root/rtl/haifrac_seq.sv") || return 1
    preset=$(startup_constant PRESET_CYCLES "$startup_root/rtl/haifrac_seq.sv") || return 1
    settle=$(startup_constant SETTLE_CYCLES "$startup_root/rtl/haifrac_band.sv") || return 1
    awk -v a="$startup" -v b="$preset" -v c="$settle" 'BEGIN { printf "%.3f\n", (a + b + 1 + c - 2) * 0.02 }'
}

# instance NAME of CELL with its ports by name, from the .subckt line in the netlist, so that a
# port added to the cell fails here until the deck names its net
startup_instance() {
    local name=$1 cell=$2
    shift 2
    awk -v name="$name" -v cell="$cell" -v nets="$*" '
        BEGIN {
            count = split(nets, pairs, " ")
            for (i = 1; i <= count; i++) { split(pairs[i], pair, "="); net[toupper(pair[1])] = pair[2] }
        }
        tolower($1) == ".subckt" && tolower($2) == cell {
            line = name
            for (i = 3; i <= NF; i++) {
                port = toupper($i)
                if (!(port in net)) { print "error: the deck names no net for port " $i " of " cell > "/dev/stderr"; exit 1 }
                line = line " " net[port]
            }
            print line " " cell
            found = 1
            exit
        }
        END { if (!found) exit 1 }' "${SIGNOFF_NETLIST:?}" || { startup_fail "no usable .subckt $cell in the netlist"; return 1; }
}

# startup_deck NAME START, START 'en' (supply up, EN rising) or 'ramp' (supply from 0 in 1 us
# through the package, EN tied to VDD)
startup_deck() {
    local name=$1 start=$2 vdd=${SIGNOFF_VDD:?}
    {
        echo "bias, regulator and ring start-up from $start at ${SIGNOFF_CORNER:-the corner}"
        echo ".include \"${SIGNOFF_HEADER:?}\""
        echo ".include \"${SIGNOFF_NETLIST:?}\""
        echo
        echo "* supply through the package"
        if [ "$start" = en ]; then
            echo "vsup sup 0 $vdd"
            echo "vensource ensource 0 pwl(0 0 ${startup_en_ns}n 0 $(awk -v t="$startup_en_ns" 'BEGIN {printf "%.1f", t + 0.2}')n $vdd)"
            echo "ren ensource en 1k"
        elif [ "$start" = ramp ]; then
            echo "vsup sup 0 pwl(0 0 1u $vdd)"
            echo "ren vdd en 1k"
        else
            startup_fail "start $start is neither en nor ramp"
            return 1
        fi
        echo "rsup sup vdd 1"
        echo "* band 8, the search's first trial and its reset value, and the filter in preset"
        echo "rb3 vdd b3 1k"
        echo "rb2 b2 0 1k"
        echo "rb1 b1 0 1k"
        echo "rb0 b0 0 1k"
        echo "rpreset vdd preset 1k"
        echo
        echo "* blocks as in the core"
        echo "xbias vdd 0 en ib_cp ib_ring ib_amp vref vmid fast bias"
        echo "xldo vdd 0 en fast vref ib_amp vreg ldo"
        startup_instance xring ring VREG=vreg VSS=0 VCTRL=vctrl IB=ib_ring FAST=fast \
            BAND3=b3 BAND2=b2 BAND1=b1 BAND0=b0 CKR=ckr || return 1
        echo "xlshift vdd 0 vreg ckr ckint ckbuf lshift"
        startup_instance xlpf lpf VDD=vdd VSS=0 VCP=vcp VCTRL=vctrl PRESET=preset VMID=vmid || return 1
        echo
        echo "* loads: the divider's first cell and the retimer on ckint, the output buffer's input on ckbuf"
        echo "cint ckint 0 20f"
        echo "cbuf ckbuf 0 10f"
        echo "* the idle pump's output, and its bias input at trim code 0 as in cp"
        echo "rvcp vcp 0 1e12"
        echo "vicp ib_cp ib_cp_pump 0"
        echo "xrb ib_cp_pump ng 0 sky130_fd_pr__res_high_po w=1.41 l=40"
        echo "xmc0 ng ib_cp_pump ns0 0 sky130_fd_pr__nfet_01v8 l=1 w=20 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58"
        echo "xmn0 ns0 ng 0 0 sky130_fd_pr__nfet_01v8 l=4 w=26 nf=13 ad=7.54 as=7.54 pd=52.58 ps=52.58"
        echo "xmn01 nt0 ng 0 0 sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
        echo "xmt0 ns0 vdd nt0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
        echo "xmn02 nt1 ng 0 0 sky130_fd_pr__nfet_01v8 l=4 w=4 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
        echo "xmt1 ns0 vdd nt1 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
        echo "xmn04 nt2 ng 0 0 sky130_fd_pr__nfet_01v8 l=4 w=8 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58"
        echo "xmt2 ns0 vdd nt2 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
        echo
        echo ".options method=trap"
        echo ".control"
        echo "set num_threads=1"
        echo "save v(vref) v(vmid) v(vreg) $startup_ibf_probe i(vicp) v(ckint)"
        echo "tran ${startup_step_ps}p ${startup_stop_us}u 0 ${startup_step_ps}p"
        echo "rusage trantime"
        echo "wrdata $name.txt v(vref) v(vmid) v(vreg) $startup_ibf_probe i(vicp) v(ckint)"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# startup_run NAME START [TRACE] runs the deck and prints its settling figures, and writes the
# trace of ring frequency and pump bias when TRACE is given
startup_run() {
    local name=$1 start=$2 trace=${3:-} from=0
    startup_deck "$name" "$start" || return 1
    timed "$name.log" ngspice -b "$name.sp" || { startup_fail "ngspice exited non-zero" "$name.log"; return 1; }
    if grep -Eq '^(Error|ERROR|Fatal)|simulation\(s\) aborted|Timestep too small|doAnalyses: TRAN:|Unable to open|no such vector' "$name.log"; then
        startup_fail "ngspice failed in $name" "$name.log"
        return 1
    fi
    if [ "$start" = en ]; then from=$(awk -v t="$startup_en_ns" 'BEGIN {printf "%.4e", (t + 0.1) * 1e-9}'); fi
    "$startup_root/build/bin/startsettle" "$name.txt" --from "$from" --vdd "${SIGNOFF_VDD:?}" \
        --steps "$startup_steps" --hold "${startup_hold_us}e-6" ${trace:+--trace "$trace"} > "$name.figures" 2> "$name.err" \
        || { startup_fail "no settling figures from $name" "$name.err"; return 1; }
    cat "$name.figures"
}

# The run from EN at a corner and temperature is one deck for the settle bench and for the model
# bench's trace, and the planted pump fault reruns the model bench on the same deck. Its key: the
# corner's header without its comments (signoff names a temperature there when a bench sets one),
# the cells that the deck uses, the deck writers, ngspice's start-up file and the settling tool.
startup_en_key() {
    {
        grep -v '^\*' "${SIGNOFF_HEADER:?}"
        cells_used "${SIGNOFF_NETLIST:?}" bias ldo ring lshift lpf
        declare -f cells_used spice_init_text shared_run $(compgen -A function startup_)
        declare -p startup_ibf_probe startup_en_ns startup_stop_us startup_hold_us startup_step_ps startup_steps
        echo "vdd ${SIGNOFF_VDD:?}"
        spice_init_text
        sha256sum < "$startup_root/build/bin/startsettle"
    } | sha256sum | cut -c1-16
}

# startup_en_shared prints the settling figures of the run from EN and leaves its trace in
# startup_en.trace, and in startup_en.made_in where it ran. Its deck, log, processor time, figures
# and trace are kept under build/startup_runs, for the other benches that ask for the same run.
startup_en_shared() {
    local key store
    [ -x "$startup_root/build/bin/startsettle" ] || { startup_fail "build/bin/startsettle is missing; run make first"; return 1; }
    key=$(startup_en_key) || { startup_fail "no key for the run from EN"; return 1; }
    store=$startup_root/build/startup_runs/$key
    shared_run_noted startup_en "$store" "startup_en.sp startup_en.log startup_en.log.cpu startup_en.figures startup_en.trace" \
        startup_run startup_en en startup_en.trace > /dev/null || return 1
    cat startup_en.figures
}

# startup_trace OUTFILE writes the run from EN as 'time_us ring_freq_rel icp_rel' lines
startup_trace() {
    local outfile=${1:?startup_trace needs an output file}
    startup_en_shared > startup_trace.figures || return 1
    cp startup_en.trace "$outfile"
}
