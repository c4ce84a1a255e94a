#!/usr/bin/env bash
# Usage: cpu_report.sh CONFIG OUT [BENCH.FIGURE...]
# Prints each BENCH.FIGURE at every corner of CONFIG and bench_cpu_s of every command bench in
# each of its run folders under OUT/spec, as signoff run leaves them. A missing folder, log or
# figure is printed as missing and makes the exit status 1.
set -euo pipefail
config=${1:?config}
out=${2:?signoff output folder}
shift 2
status=0

# the config and the files that it includes, which hold the corners
files=("$config")
while read -r included; do
    files+=("$included")
done < <(sed -nE 's/^include[[:space:]]*=[[:space:]]*"([^"]+)".*/\1/p' "$config")
for file in "${files[@]}"; do
    [ -f "$file" ] || { echo "error: $file is missing" >&2; exit 1; }
done

# [[corner]] and [[bench]] names, the latter only where the table has a command
corners=$(awk '/^\[/ {table = $0} table == "[[corner]]" && $1 == "name" {gsub(/"/, "", $3); print $3}' "${files[@]}")
benches=$(awk '
    /^\[/ {if (name != "" && command) print name; table = $0; name = ""; command = 0}
    table == "[[bench]]" && $1 == "name" {name = $3; gsub(/"/, "", name)}
    table == "[[bench]]" && $1 == "command" {command = 1}
    END {if (name != "" && command) print name}' "$config")
[ -n "$corners" ] || { echo "error: no corners in ${files[*]}" >&2; exit 1; }

# last value printed as FIGURE in a run's log, or missing
value() {
    local log=$1/command.log
    if [ ! -f "$log" ]; then
        echo "missing (no $log)"
        return 1
    fi
    awk -v key="$2" '$1 == key && $2 == "=" {value = $3} END {
        if (value ~ /^[0-9]+(\.[0-9]+)?$/) print value; else {print "missing"; exit 1}
    }' "$log"
}

for wanted in "$@"; do
    bench=${wanted%%.*}
    figure=${wanted#*.}
    echo "$figure of the $bench bench (processor seconds)"
    for corner in $corners; do
        seconds=$(value "$out/spec/$bench/$corner" "$figure") || status=1
        printf '  %-12s %s\n' "$corner" "$seconds"
    done
done

echo "bench_cpu_s of the command benches (processor seconds)"
total=0
for bench in $benches; do
    folders=$(find "$out/spec/$bench" -mindepth 1 -maxdepth 1 -type d 2> /dev/null | sort) || true
    if [ -z "$folders" ]; then
        printf '  %-12s %-18s %s\n' "$bench" "-" "missing (no run folder)"
        status=1
        continue
    fi
    for folder in $folders; do
        if seconds=$(value "$folder" bench_cpu_s); then
            total=$(awk -v a="$total" -v b="$seconds" 'BEGIN {printf "%.1f", a + b}')
        else
            status=1
        fi
        printf '  %-12s %-18s %s\n' "$bench" "$(basename "$folder")" "$seconds"
    done
done
if (( status == 0 )); then
    printf '  %-31s %s\n' "all" "$total"
else
    printf '  %-31s %s\n' "all" "missing, since a figure above is"
fi
exit "$status"
