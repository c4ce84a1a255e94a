#!/usr/bin/env bash
# Run by signoff as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
set -euo pipefail
{
root=$(pwd)
source "$root/scripts/bench_cpu.sh"
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
folder=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
half=$(awk -v v="$vdd" 'BEGIN {print v / 2}')
kit_cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
program=$root/build/benches/vl/divider_seq.so
countcheck=$root/build/bin/countcheck

# The vco bench gives 1368.5 MHz for band 0 at 0.875 V at ff_cold on the extracted ring with the
# real bias and regulator, the fastest clock that the band search can meet; 1400 MHz keeps some
# room above it, and the divider also counted right at 1500 MHz at ss_hot and ff_cold.
search_mhz=1400
count_mhz=960

# The ratio program runs 80 divided cycles (1285 CKINT cycles) from the second CKDIV edge after
# release. Fewer counted cycles, or a P that never moved, mean that it did not run.
release_ns=64
least_count_cycles=82
least_search_cycles=10
count_stop_ns=1470
search_stop_ns=180
from_ns=25

die() {
    echo "error: $1" >&2
    if [ -n "${2:-}" ] && [ -f "$2" ]; then tail -n 20 "$2" >&2; fi
    exit 1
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

figure() {
    local value
    value=$(awk -v key="$1" '$1 == key && $2 == "=" {print $3}' "$2" | tail -n 1)
    [ -n "$value" ] || die "no $1 in $2" "$2"
    echo "$value"
}

[ -x "$countcheck" ] || die "$countcheck is missing; run make first"
[ -f "$program" ] || die "$program is missing; run make first"
cd "$folder"
ln -sf "$program" divider_seq.so

# the kit cells around the divider
for cell in inv_1 inv_2 buf_2; do
    awk -v name="sky130_fd_sc_hd__$cell" '$1 == ".subckt" && $2 == name {on = 1} on {print} on && $1 == ".ends" {exit}' "$kit_cells"
done > kit_cells.spice
[ "$(grep -c '^\.ends' kit_cells.spice)" = 3 ] || die "kit cells missing from $kit_cells"

# deck NAME MHZ STOP_NS RUN_PROGRAM MEASURES
deck() {
    local name=$1 mhz=$2 stop=$3 run=$4 measures=$5 step
    # 50 steps a CKINT cycle
    step=$(awk -v f="$mhz" 'BEGIN {printf "%.1f", 1e6 / f / 50}')
    local release="0 0"
    if [ "$run" = yes ]; then
        release="0 0 ${release_ns}n 0 $(awk -v t="$release_ns" 'BEGIN {print t + 0.2}')n ${vdd}"
    fi
    cat > "$name.sp" <<DECK
divider and retimer at ${SIGNOFF_CORNER:-the corner}, ${mhz} MHz
.include "${header}"
.include "${netlist}"
.include "${root}/analog/divider.spice"
.include "kit_cells.spice"
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* clock through a kit inverter, as from lshift
vck ckin 0 pulse(0 {vdd} 0.2n 150p 150p {0.5e-6/${mhz}-150p} {1e-6/${mhz}})
xck ckin 0 0 vdd vdd ckint sky130_fd_sc_hd__inv_2

xdiv vdiv 0 ckint p4 p3 p2 p1 p0 ckdiv ckq divider

* pfd input and its wire, band counter input
cdiv ckdiv 0 10f
xq ckq 0 0 vdd vdd ckqb sky130_fd_sc_hd__inv_1

* ratio program and P register on CKDIV, at 16 until released, through kit buffers
vrun runsource 0 pwl(${release})
aadc [runsource ckdiv] [run clock] adc
.model adc adc_bridge in_low=${half} in_high=${half} rise_delay=1p fall_delay=1p
aprogram [run clock] [q4 q3 q2 q1 q0] null program
* clock to output of a kit dfxtp_1 at ss, 100 C, 1.60 V with a light load (its Liberty)
.model program d_cosim simulation="./divider_seq.so" delay=600p
adac [q4 q3 q2 q1 q0] [d4 d3 d2 d1 d0] dac
.model dac dac_bridge out_low=0 out_high=${vdd} t_rise=100p t_fall=100p
xp4 d4 0 0 vdd vdd p4 sky130_fd_sc_hd__buf_2
xp3 d3 0 0 vdd vdd p3 sky130_fd_sc_hd__buf_2
xp2 d2 0 0 vdd vdd p2 sky130_fd_sc_hd__buf_2
xp1 d1 0 0 vdd vdd p1 sky130_fd_sc_hd__buf_2
xp0 d0 0 0 vdd vdd p0 sky130_fd_sc_hd__buf_2
cp4 p4 0 10f
cp3 p3 0 10f
cp2 p2 0 10f
cp1 p1 0 10f
cp0 p0 0 10f

.control
set num_threads=1
option method=trap
tran ${step}p ${stop}n 0 ${step}p
rusage tranpoints trantime
wrdata ${name}.txt v(ckint) v(ckdiv) v(p4) v(p3) v(p2) v(p1) v(p0)
${measures}
.endc
.end
DECK
    timed "$name.log" ngspice -b "$name.sp" || die "ngspice exited non-zero" "$name.log"
    check_log "$name.log"
    "$countcheck" "$name.txt" --columns ckint,ckdiv,p4,p3,p2,p1,p0 --vdd "$vdd" --from "${from_ns}e-9" --list yes \
        > "$name.count" 2> "$name.err" || die "count of $name failed" "$name.err"
}

# supply current at 16 before release, CKQ's ratio while P holds 16
deck count "$count_mhz" "$count_stop_ns" yes "meas tran idiv avg i(vdiv) from=30n to=63n
let divider_current_ua = -1e6 * idiv
print divider_current_ua"
deck search "$search_mhz" "$search_stop_ns" no "meas tran ckq_period trig v(ckq) val=${half} rise=2 td=${from_ns}n targ v(ckq) val=${half} rise=10 td=${from_ns}n
let ckq_ratio = ckq_period / 8 * ${search_mhz}e6
print ckq_ratio"

# a stall shows as count errors, so a short count without them means the run was cut
counted=$(figure counted_cycles count.count)
searched=$(figure counted_cycles search.count)
if (( counted < least_count_cycles )) && [ "$(figure count_errors count.count)" = 0 ]; then
    die "only $counted divided cycles counted at $count_mhz MHz" count.count
fi
if (( searched < least_search_cycles )) && [ "$(figure count_errors search.count)" = 0 ]; then
    die "only $searched divided cycles counted at $search_mhz MHz" search.count
fi
grep -q '^p_settle_ns = ' count.count || die "P never moved, so the ratio program did not run" count.log

echo "count_errors = $(figure count_errors count.count)"
echo "counted_cycles = $counted"
echo "divider_current_ua = $(figure divider_current_ua count.log)"
# P must settle within three CKINT cycles of the edge on which the retimer raises CKDIV
echo "p_settle_ns = $(figure p_settle_ns count.count)"
awk -v f="$count_mhz" 'BEGIN {printf "p_window_ns = %.4f\n", 3e3 / f}'
echo "search_mhz = $search_mhz"
echo "search_count_errors = $(figure count_errors search.count)"
echo "search_counted_cycles = $searched"
echo "ckq_ratio = $(figure ckq_ratio search.log)"
for name in count search; do
    echo "${name}_tran_points = $(awk -F'= *' '/^Transient timepoints/ {print $2}' "$name.log" | tail -n 1)"
    run_cpu "$name" "$name.log"
done
grep -h '^whole\|^open' count.count search.count | head -n 20 >&2 || true
bench_cpu
exit
}
