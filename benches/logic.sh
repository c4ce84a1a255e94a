#!/usr/bin/env bash
# The logic's bench: the Icarus reset test, then the self-checking cases around the loop model.
# Run by signoff as a command bench in SIGNOFF_DIR; both programs are built by make.
set -euo pipefail
root=$(pwd)
source "$root/scripts/bench_cpu.sh"
folder=${SIGNOFF_DIR:?}
reset_test=$root/build/benches/logic_reset.vvp
bench=$root/build/bin/logic_bench
tables=(logic logic_slow logic_fast)
# a start-up in the chip's shape, which the start-up cases slow down and delay
startup=$root/tests/cases/startup_chip.txt
parameters=()
for table in "${tables[@]}"; do
    parameters+=("$root/tests/cases/$table.params")
done

die() {
    echo "error: $*" >&2
    exit 1
}

for file in "$reset_test" "$bench" "${parameters[@]}" "$startup"; do
    [ -f "$file" ] || die "$file is missing (make builds the two programs)"
done
cd "$folder"

# reset test
# It stops with a non-zero status on any unknown output, after printing the count, which is
# then judged as a figure. A missing count fails the bench.
vvp -n "$reset_test" > reset.log 2>&1 || true
unknowns=$(awk '/^reset_unknowns = [0-9]+$/ { print $3 }' reset.log)
[ -n "$unknowns" ] || { cat reset.log; die "the reset test printed no reset_unknowns"; }
grep -E '^(reset test:|unknown output)' reset.log || true

# cases around the model, every one on the first table and the locks on the other two
"$bench" --rtl "$root/rtl" --startup "$startup" "${parameters[@]}" > bench.log 2>&1 || { cat bench.log; die "logic_bench stopped"; }
cat bench.log
grep -qE '^failures = [0-9]+$' bench.log || die "logic_bench printed no failures"
grep -qE '^cases = [0-9]+$' bench.log || die "logic_bench printed no cases"
grep -qE '^startup_cycles = [0-9]+$' bench.log || die "logic_bench printed no startup_cycles"
echo "reset_unknowns = $unknowns"
bench_cpu
