#!/usr/bin/env bash
# Known-answer tests of scripts/bench_cpu.sh, scripts/cpu_report.sh and the exit status of .ci/run.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/scripts/bench_cpu.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"
passed=0
failed=0

check() {
    if [ "$1" = "$2" ]; then
        passed=$(( passed + 1 ))
    else
        failed=$(( failed + 1 ))
        printf 'FAIL: %s\n  expected: %s\n  got:      %s\n' "$3" "$2" "$1"
    fi
}

# output of times
printf '0m1.500s 0m0.250s\n12m3.250s 0m10.500s\n' > times_known.txt
check "$(times_seconds times_known.txt)" "735.5" "both lines of times, minutes and seconds"
printf '0m2.000s 0m0.000s\n0m0.500s 0m0.125s\n' > times_small.txt
check "$(times_seconds times_small.txt)" "2.6" "the shell's own line counts"
printf '0m1.500s 0m0.250s\n' > times_short.txt
times_seconds times_short.txt > /dev/null
check "$?" 1 "one line of times fails"
printf '0m1,500s 0m0.250s\n0m1.500s 0m0.250s\n' > times_comma.txt
times_seconds times_comma.txt > /dev/null
check "$?" 1 "a decimal comma fails"
printf '0m1.500s 0m0.250s\n0m1.500s 0m0.250s\n0m1.500s 0m0.250s\n' > times_long.txt
times_seconds times_long.txt > /dev/null
check "$?" 1 "a third line fails"
: > times_empty.txt
times_seconds times_empty.txt > /dev/null
check "$?" 1 "an empty file fails"
times_seconds times_absent.txt > /dev/null 2>&1
check "$(( $? != 0 ))" 1 "a missing file fails"

# bench_cpu counts a waited child, here about 0.5 s of processor time, which timed measures too
busy() { awk 'BEGIN {for (i = 0; i < 2e7; i++) sum += i}'; }
bench=$( (
    timed busy.log busy &
    wait $!
    bench_cpu
) )
child=$(cat busy.log.cpu)
check "$(awk -v b="${bench#bench_cpu_s = }" -v c="$child" 'BEGIN {print (c > 0.1 && b >= c - 0.05 && b < c + 1)}')" 1 \
    "bench_cpu_s ($bench) holds the waited child's $child s"

# A run timed beside a background job of the same shell that finishes meanwhile, here about 0.5 s
# of processor time beside a sleep of 1.5 s, must not take that job's time.
busy &
timed sleep.log sleep 1.5
wait
check "$(awk -v c="$(cat sleep.log.cpu)" 'BEGIN {print (c < 0.1)}')" 1 "a timed run takes no other child's time ($(cat sleep.log.cpu) s)"

# shared runs
echo 1.25 > pump.log.cpu
echo 2.25 > filter.log.cpu
made() { printf 'made here\n' > made.txt; }
store=$work/store
shared_run_noted blocks "$store" made.txt made 2> /dev/null
check "$(shared_cpu blocks pump.log filter.log)" "blocks_cpu_s = 3.5" "a run made here is a figure"
mkdir -p again
(cd again && shared_run_noted blocks "$store" made.txt made 2> /dev/null)
check "$(cat again/blocks.made_in)" "$work" "a copied run names the folder that made it"
echo /project/build/signoff/haifrac/spec/model/tt > blocks.made_in
check "$(shared_cpu blocks pump.log filter.log)" \
    "blocks run copied from the model bench at tt, 3.5 processor seconds there" "a copied run names its bench and corner"
shared_run_noted blocks "$store" made.txt made 2> /dev/null
check "$(cat blocks.made_in)" "$work" "a run copied into the folder that made it is no run of this call"
rm blocks.made_in
shared_cpu blocks pump.log filter.log > /dev/null 2>&1
check "$?" 1 "a run that names no folder fails"
echo here > blocks.made_in
shared_cpu blocks pump.log absent.log > /dev/null 2>&1
check "$?" 1 "a run without its processor time fails"
echo 1.5 > first.log.cpu
echo 2.0 > second.log.cpu
check "$(run_cpu sweep first.log second.log)" "sweep_cpu_s = 3.5" "the processor time of two runs"

# report of the run folders
mkdir -p project/signoff
cat > project/signoff/test.limits.toml <<'EOF'
[[corner]]
name = "tt"
vdd = 1.8

[[corner]]
name = "ss_hot"
vdd = 1.71
EOF
cat > project/signoff/test.toml <<'EOF'
include = "signoff/test.limits.toml"

[[bench]]
name = "alpha"
command = "bash benches/alpha.sh"

[[bench]]
name = "gamma"
deck = "benches/gamma.sp"

[[bench]]
name = "beta"
command = "bash benches/beta.sh"

[[spec]]
name = "row"
figure = "alpha.bench_cpu_s"
EOF
report_folders() {
    rm -rf project/out
    mkdir -p project/out/spec/alpha/tt project/out/spec/alpha/ss_hot project/out/spec/beta/tt_temp_-40
    printf 'cpu_s = 1\nbench_cpu_s = 12.5\ncpu_s = 100.25\n' > project/out/spec/alpha/tt/command.log
    printf 'cpu_s = 7\nbench_cpu_s = 30\n' > project/out/spec/alpha/ss_hot/command.log
    printf 'error: a line of stderr\nbench_cpu_s = 0.5\n' > project/out/spec/beta/tt_temp_-40/command.log
}
report() { (cd project && bash "$root/scripts/cpu_report.sh" signoff/test.toml out alpha.cpu_s); }

report_folders
text=$(report)
check "$?" 0 "a whole report passes"
check "$(echo "$text" | awk '$1 == "tt" || $1 == "ss_hot" {print $1, $2}' | tr '\n' ' ')" "tt 100.25 ss_hot 7 " \
    "the last cpu_s at each corner"
check "$(echo "$text" | awk '$1 == "alpha" || $1 == "beta" {print $2, $3}' | tr '\n' ' ')" \
    "ss_hot 30 tt 12.5 tt_temp_-40 0.5 " "bench_cpu_s in every run folder"
check "$(echo "$text" | awk '$1 == "all" {print $2}')" "43.0" "the total of the benches"
check "$(echo "$text" | grep -c gamma)" 0 "a deck bench is left out"

report_folders
rm project/out/spec/alpha/ss_hot/command.log
text=$(report)
check "$?" 1 "a missing log fails"
check "$(echo "$text" | grep -c '^  ss_hot       missing')" 1 "a missing log is printed as missing"

report_folders
printf 'bench_cpu_s = 12.5x\ncpu_s = 3\n' > project/out/spec/alpha/tt/command.log
text=$(report)
check "$?" 1 "a garbled figure fails"
check "$(echo "$text" | awk '$1 == "alpha" && $2 == "tt" {print $3}')" "missing" "a garbled figure is printed as missing"
check "$(echo "$text" | awk '$1 == "all" {print $2}')" "missing," "no total over a missing figure"

report_folders
rm -r project/out/spec/beta
text=$(report)
check "$?" 1 "a bench without a run folder fails"
check "$(echo "$text" | awk '$1 == "beta" {print $3}')" "missing" "a bench without a run folder is printed as missing"

report_folders
printf 'bench_cpu_s = 12.5\n' > project/out/spec/alpha/tt/command.log
text=$(report)
check "$?" 1 "a missing cpu_s fails"

# .ci/run against a make whose test target passes or fails
mkdir -p project/.ci project/scripts
cp "$root/.ci/run" project/.ci/run
cp "$root/scripts/setup.sh" "$root/scripts/cpu_report.sh" project/scripts/
cp project/signoff/test.toml project/signoff/haifrac.toml
sed -i 's/^name = "alpha"/name = "loop"/' project/signoff/haifrac.toml
cat > project/Makefile <<'EOF'
test:
	mkdir -p build/signoff/haifrac/spec/loop/tt build/signoff/haifrac/spec/loop/ss_hot build/signoff/haifrac/spec/beta/tt
	printf 'run_cpu_s = 40\nbench_cpu_s = 41\n' > build/signoff/haifrac/spec/loop/tt/command.log
	printf 'run_cpu_s = 50\nbench_cpu_s = 51\n' > build/signoff/haifrac/spec/loop/ss_hot/command.log
	printf 'bench_cpu_s = 2\n' > build/signoff/haifrac/spec/beta/tt/command.log
	test "$(RESULT)" = pass
EOF
ci() { (cd project && rm -rf build && RESULT=$1 bash .ci/run 2>&1); }
text=$(ci pass)
check "$?" 0 "ci passes with make test and every figure"
check "$(echo "$text" | grep -c '^ci wall time: [0-9]* s$')" 1 "ci prints its wall time after a pass"
check "$(echo "$text" | awk '$1 == "all" {print $2}')" "94.0" "ci prints the benches' total"
text=$(ci fail)
check "$?" 2 "ci keeps make's status when make test fails"
check "$(echo "$text" | grep -c '^ci wall time: [0-9]* s$')" 1 "ci prints its wall time after a failure"
check "$(echo "$text" | awk '$1 == "ss_hot" {print $2}')" "50" "ci prints the figures after a failure"
sed -i '/ss_hot\/command.log$/d' project/Makefile
text=$(ci pass)
check "$?" 1 "ci fails on a missing figure after make test passes"

echo "test_cpu: $passed passed, $failed failed"
(( failed == 0 ))
