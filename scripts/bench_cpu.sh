# processor time of a command bench and of its runs, for the benches that source this file

source "$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)/benches/shared_common.sh"

# times_seconds FILE prints the seconds in the output of bash's times, the shell's own line and
# its children's line summed, and fails on anything else
times_seconds() {
    awk 'function seconds(field, parts) {
            if (field !~ /^[0-9]+m[0-9]+(\.[0-9]+)?s$/) return -1
            split(field, parts, "m")
            return parts[1] * 60 + substr(parts[2], 1, length(parts[2]) - 1)
        }
        {
            user = seconds($1); kernel = seconds($2)
            if (NF != 2 || user < 0 || kernel < 0) bad = 1
            sum += user + kernel
            lines++
        }
        END {
            if (bad || lines != 2) exit 1
            printf "%.1f\n", sum
        }' "$1"
}

# bench_cpu prints bench_cpu_s, the processor time of the calling shell and of every child that it
# has waited for. It must be called from the bench's main shell, since in a pipe or a command
# substitution times reads a new subshell that has no children.
bench_cpu() {
    local seconds
    times > times.log
    seconds=$(times_seconds times.log) || { echo "error: no processor time in times.log" >&2; return 1; }
    echo "bench_cpu_s = $seconds"
}

# run_cpu NAME LOG... prints NAME_cpu_s, the processor seconds of the runs timed into LOGs
run_cpu() {
    local name=$1 seconds
    shift
    seconds=$(cpu_seconds "$@") || return 1
    echo "${name}_cpu_s = $seconds"
}

# shared_run_noted NAME STORE FILES COMMAND... is shared_run, which also writes NAME.made_in: 'here'
# where COMMAND ran in this call, and otherwise the folder of the bench whose run was copied. The
# folder alone cannot tell, since a bench run again in the same folder copies its earlier run.
shared_run_noted() {
    local name=$1 store=$2 files=$3
    shift 3
    rm -f "$name.ran"
    shared_run "$store" "$files" shared_run_mark "$name.ran" "$@" || return 1
    if [ -f "$name.ran" ]; then echo here; else cat "$store/made_in"; fi > "$name.made_in"
}

shared_run_mark() {
    local mark=$1
    shift
    "$@" && touch "$mark"
}

# shared_cpu NAME LOG... prints NAME_cpu_s for a run of shared_run_noted that this bench made. A
# run copied from another bench is named with the bench and corner that made it, in a line that is
# no figure, so that no run is counted twice.
shared_cpu() {
    local name=$1 made_in seconds
    made_in=$(cat "$name.made_in" 2> /dev/null) && [ -n "$made_in" ] \
        || { echo "error: $name.made_in does not say where the $name run was made" >&2; return 1; }
    shift
    seconds=$(cpu_seconds "$@") || return 1
    if [ "$made_in" = here ]; then
        echo "${name}_cpu_s = $seconds"
    else
        echo "$name run copied from the $(basename "$(dirname "$made_in")") bench at $(basename "$made_in"), $seconds processor seconds there"
    fi
}
