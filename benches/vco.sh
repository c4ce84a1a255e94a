#!/usr/bin/env bash
# Oscillator range, overlap, gain, search reach and temperature hold at one corner. Run by signoff
# as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
set -euo pipefail
{
root=$(pwd)
source "$root/benches/vco_common.sh"
source "$root/scripts/bench_cpu.sh"
tool=$root/build/bin/vcomeasure
[ -x "$tool" ] || { echo "error: $tool is missing; run make first" >&2; exit 1; }
cd "${SIGNOFF_DIR:?}"

# the temperature hold beside the band table, at the lowest priority, since the model and loop
# benches wait for the table and nothing waits for the hold
( renice -n 19 -p "$BASHPID" > /dev/null && vco_hold ) > hold.log 2> hold.err &
hold_pid=$!
vco_table bands.txt points.txt repeat.txt
vmid=$(vco_vmid)
echo "vmid_v = $vmid"
"$tool" points.txt --current --vmid "$vmid" --repeat repeat.txt > measure.log 2> measure.err || { cat measure.err >&2; exit 1; }
cat measure.log

wait "$hold_pid" || { cat hold.err >&2; echo "error: no temperature hold" >&2; exit 1; }
cat hold.log

# Processor time of the band table's runs where this bench made the table, of the hold's runs and
# of the whole bench. The table's path is its longest short run, then its longer run with its warm
# deck, which is what the model and loop benches wait for.
if (( vco_table_made )); then
    table_cpu=$(cpu_seconds vco_table_fast_{0,7,8}.log vco_table_{0,7}_warm.log vco_table_{0,7}.log)
    echo "table_cpu_s = $table_cpu"
    path_cpu=$(for log in vco_table_fast_{0,7,8}.log; do cpu_seconds "$log"; done | sort -g | tail -n 1)
    path_cpu=$(for first in 0 7; do cpu_seconds "vco_table_${first}_warm.log" "vco_table_$first.log"; done |
        sort -g | awk -v fast="$path_cpu" 'END {printf "%.1f\n", fast + $1}')
    echo "table_path_cpu_s = $path_cpu"
else
    echo "table_cpu_s: not counted here, as the band table was copied"
fi
hold_cpu=$(cpu_seconds vco_hold_fast_{vmid,cold,hot}.log vco_hold_{vmid,sweep}_{cold,hot}{_warm,}.log)
echo "hold_cpu_s = $hold_cpu"
bench_cpu
exit
}
