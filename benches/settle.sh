#!/usr/bin/env bash
# Start-up of bias, regulator and ring from EN and from a supply ramp, against the band search's
# first count. Run by signoff as a command bench at each corner and temperature.
set -euo pipefail
{
root=$(pwd)
source "$root/benches/startup_common.sh"
source "$root/scripts/bench_cpu.sh"
[ -x "$root/build/bin/startsettle" ] || { echo "error: build/bin/startsettle is missing; run make first" >&2; exit 1; }
count_open=$(startup_count_open_us)
cd "${SIGNOFF_DIR:?}"

# The ramp runs beside the run from EN at the lowest priority, since nothing waits for it. The run
# from EN is shared with the model bench's trace at the corner's own temperature and may be waited
# for, so it keeps the bench's priority.
( renice -n 19 -p "$BASHPID" > /dev/null && startup_run settle_ramp ramp ) > ramp.figures 2> ramp.err &
ramp_pid=$!
startup_en_shared > en.figures
wait "$ramp_pid" || { cat ramp.err >&2; exit 1; }
sed 's/^settle_/en_settle_/; s/^ring_freq_mhz/en_ring_freq_mhz/' en.figures
sed 's/^settle_/ramp_settle_/; s/^ring_freq_mhz/ramp_ring_freq_mhz/' ramp.figures

# worst of both starts against the first count
awk -F' = ' -v open="$count_open" '$1 == "settle_us" {if ($2 + 0 > worst) worst = $2; n++}
    END {
        if (n != 2) exit 1
        printf "count_open_us = %.3f\nstartup_settle_us = %.4f\nstartup_margin_us = %.4f\n", open, worst, open - worst
    }' en.figures ramp.figures || { echo "error: a settling time is missing" >&2; exit 1; }

# processor time of each run and of the bench
shared_cpu startup_en startup_en.log
run_cpu settle_ramp settle_ramp.log
bench_cpu
exit
}
