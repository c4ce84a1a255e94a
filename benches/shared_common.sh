# netlist helpers and runs shared between benches, for the benches that source this file

# subcircuits of NETLIST that the named ones use, themselves included, in the netlist's order
cells_used() {
    local netlist=$1
    shift
    awk -v wanted="$*" '
        BEGIN { n = split(wanted, names, " "); for (i = 1; i <= n; i++) need[tolower(names[i])] = 1 }
        # continuation lines joined to the line they continue
        /^\+/ { line[count - 1] = line[count - 1] " " substr($0, 2); next }
        { line[count++] = $0 }
        END {
            for (i = 0; i < count; i++) {
                words = split(line[i], word, " ")
                if (tolower(word[1]) == ".subckt") cell = tolower(word[2])
                else if (cell != "" && tolower(substr(word[1], 1, 1)) == "x") {
                    # the cell is the last word without an equals sign
                    called = ""
                    for (w = 2; w <= words; w++) if (index(word[w], "=") == 0) called = tolower(word[w])
                    calls[cell] = calls[cell] " " called
                }
            }
            do {
                added = 0
                for (cell in need) {
                    m = split(calls[cell], callee, " ")
                    for (j = 1; j <= m; j++) if (!(callee[j] in need)) { need[callee[j]] = 1; added = 1 }
                }
            } while (added)
            for (i = 0; i < count; i++) {
                split(line[i], word, " ")
                if (tolower(word[1]) == ".subckt") inside = (tolower(word[2]) in need)
                if (inside) print line[i]
                if (tolower(word[1]) == ".ends") inside = 0
            }
        }' "$netlist"
}

# spice_init_text prints ngspice's start-up file of the run folder without its source path, which
# names the folder, for the keys of runs that benches share
spice_init_text() {
    if [ -n "${SPICE_USERINIT_DIR:-}" ] && [ -f "$SPICE_USERINIT_DIR/.spiceinit" ]; then
        grep -v '^setcs sourcepath' "$SPICE_USERINIT_DIR/.spiceinit"
    fi
    return 0
}

# shared_run STORE FILES COMMAND... runs COMMAND in the caller's folder and keeps FILES, names in
# that folder, under the folder STORE. Benches that ask for the same STORE, whose name is a key of
# all that the run depends on, wait for the first and copy its FILES rather than run it again, and
# say so on stderr. A failed run keeps nothing, so the next bench to ask runs it itself.
shared_run() {
    local store=$1 files=$2 lock status=0 file
    shift 2
    mkdir -p "$store"
    exec {lock}> "$store/lock"
    flock "$lock"
    if [ -f "$store/made_in" ]; then
        for file in $files; do cp "$store/$file" . || status=1; done
        echo "$(basename "$(dirname "$store")") $(basename "$store"): copied from the run in $(cat "$store/made_in")" >&2
    elif "$@"; then
        for file in $files; do cp "$file" "$store/" || status=1; done
        if (( status == 0 )); then pwd > "$store/made_in"; fi
    else
        status=1
    fi
    exec {lock}>&-
    return "$status"
}

# Processor time. ngspice's "Transient analysis time" is elapsed time, which on a loaded machine
# measures the load rather than the run, so runs are timed by their own user and system time.

# timed LOG COMMAND... runs COMMAND with its output in LOG and its processor seconds in LOG.cpu,
# and returns COMMAND's status. The time is taken in a subshell of its own, whose only child is
# COMMAND: the calling shell's time would also count a background job that it reaps meanwhile.
timed() {
    local log=$1 status=0
    shift
    ( TIMEFORMAT='%3U %3S'; time "$@" > "$log" 2>&1 ) 2> "$log.time" || status=$?
    awk 'NF == 2 && $1 ~ /^[0-9.]+$/ && $2 ~ /^[0-9.]+$/ {printf "%.3f\n", $1 + $2; n++} END {exit n != 1}' \
        "$log.time" > "$log.cpu" || { echo "error: no processor time for $log" >&2; return 1; }
    return "$status"
}

# cpu_seconds LOG... prints the processor seconds of the timed runs, summed, and fails where a run
# has none
cpu_seconds() {
    local log sum=0 seconds
    for log in "$@"; do
        seconds=$(cat "$log.cpu" 2> /dev/null) || { echo "error: no processor time for $log" >&2; return 1; }
        [[ $seconds =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "error: no processor time for $log" >&2; return 1; }
        sum=$(awk -v a="$sum" -v b="$seconds" 'BEGIN {printf "%.1f", a + b}')
    done
    echo "$sum"
}
