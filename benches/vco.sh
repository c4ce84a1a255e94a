#!/usr/bin/env bash
# Oscillator range, overlap, gain, search reach and temperature hold at one corner. Run by signoff
# as a command bench, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD.
set -euo pipefail
{
root=$(pwd)
source "$root/benches/vco_common.sh"
tool=$root/build/bin/vcomeasure
[ -x "$tool" ] || { echo "error: $tool is missing; run make first" >&2; exit 1; }
cd "${SIGNOFF_DIR:?}"

# the temperature hold beside the band table, at a lower priority, since the model and loop benches
# wait for the table and nothing waits for the hold
( renice -n 5 -p "$BASHPID" > /dev/null && vco_hold ) > hold.log 2> hold.err &
hold_pid=$!
vco_table bands.txt points.txt
vmid=$(vco_vmid)
echo "vmid_v = $vmid"
"$tool" points.txt --current --vmid "$vmid" > measure.log 2> measure.err || { cat measure.err >&2; exit 1; }
cat measure.log

wait "$hold_pid" || { cat hold.err >&2; echo "error: no temperature hold" >&2; exit 1; }
cat hold.log

# ngspice's own accounting, with the band table's runs wherever they ran, and the processor time
# of this bench
logs=(vco_table_fast_0.log vco_table_fast_7.log vco_table_fast_8.log vco_table_0.log vco_table_7.log
    vco_hold_fast_vmid.log vco_hold_fast_cold.log vco_hold_fast_hot.log
    vco_hold_vmid_cold.log vco_hold_vmid_hot.log vco_hold_sweep_cold.log vco_hold_sweep_hot.log)
awk -F'= *' -v runs=${#logs[@]} '/^Transient analysis time/ {sum += $2; n++}
    END {if (n == runs) printf "tran_cpu_s = %.1f\n", sum; else exit 1}' "${logs[@]}" \
    || { echo "error: no transient time in the logs" >&2; exit 1; }
# times runs in this shell, since a pipe would give it a subshell with no children of its own
times > times.log
awk 'NR == 2 {split($1, user, "m"); split($2, kernel, "m");
    printf "bench_cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]}' times.log
exit
}
