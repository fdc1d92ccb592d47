#!/usr/bin/env bash
# Logic bench: the self-checking search bench on the model, the clock sequencer's bench and the reset test, built fresh in Icarus

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
params=$root/model/nominal.txt
expected_cases=641
least_reset_checks=1000
least_quadrature_checks=40000

fail() {
    echo "logic: $*" >&2
    exit 1
}

# Work folder, emptied so that nothing is reused from an earlier run
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/logic
else
    work=$root/build/logic_bench
fi
rm -rf "$work"
mkdir -p "$work" || fail "can't make $work"
cd "$work" || fail "can't enter $work"

command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null || fail "vvp is not on PATH"

# Build and run one testbench from its sources; its output goes to NAME.log
run() {
    local name=$1
    shift
    if ! iverilog -g2012 -o "$name.vvp" "$@" "$root/benches/$name.sv" > "$name.compile.log" 2>&1; then
        cat "$name.compile.log" >&2
        fail "$name did not compile (log in $work/$name.compile.log)"
    fi
    vvp -n "$name.vvp" +params="$params" > "$name.log" 2>&1
    local status=$?
    grep -E '^(FAIL|UNKNOWN)' "$name.log" | head -n 40 >&2
    if [ $status -ne 0 ]; then
        tail -n 5 "$name.log" >&2
        fail "$name stopped with status $status (log in $work/$name.log)"
    fi
}

# The one value of a 'NAME = COUNT' line, or a stop
count() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = " "$log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "$log has no single '$name = N' line"
    [[ $lines =~ ^$name\ =\ ([0-9]+)$ ]] || fail "$log: '$lines' is not a count"
    echo "${BASH_REMATCH[1]}"
}

run logic_model "$root/model/miclockin.sv" "$root/rtl/sar_search.sv"
run logic_quadrature "$root/rtl/quadrature.sv"
run logic_reset "$root/model/miclockin.sv" "$root/rtl/sar_search.sv" "$root/rtl/quadrature.sv"

search_failures=$(count failures logic_model.log) || exit 1
search_cases=$(count cases logic_model.log) || exit 1
clock_failures=$(count failures logic_quadrature.log) || exit 1
clock_cases=$(count cases logic_quadrature.log) || exit 1
clock_checks=$(count quadrature_checks logic_quadrature.log) || exit 1
unknowns=$(count reset_unknowns logic_reset.log) || exit 1
checks=$(count reset_checks logic_reset.log) || exit 1

failures=$((search_failures + clock_failures))
cases=$((search_cases + clock_cases))
[ "$cases" -ge "$expected_cases" ] || fail "only $cases cases ran, $expected_cases expected"
[ "$clock_checks" -ge "$least_quadrature_checks" ] ||
    fail "only $clock_checks tick checks of the clock sequencer ran, $least_quadrature_checks expected"
[ "$checks" -ge "$least_reset_checks" ] || fail "only $checks reset checks ran, $least_reset_checks expected"

echo "failures = $failures"
echo "cases = $cases"
echo "reset_unknowns = $unknowns"
