#!/bin/sh
# Search logic benches in Icarus

set -u

out="${SIGNOFF_DIR:-build/logic}"
sources="model/pitskim_column.sv model/pitskim_column_analog.sv rtl/sar_logic.sv"
limit=300

mkdir -p "$out" || exit 1

# Compile and run one bench
# Its own figure line is held back and printed at the end, only if both benches ran.
run_bench() {
    bench=$1
    figure=$2

    echo "logic: compiling tb/$bench.sv"
    if ! iverilog -g2012 -Wall -I model -o "$out/$bench.vvp" "tb/$bench.sv" $sources; then
        echo "logic: tb/$bench.sv does not compile" >&2
        return 1
    fi

    echo "logic: running $bench"
    rm -f "$out/$bench.rc"
    { timeout "$limit" vvp -n "$out/$bench.vvp"; echo $? > "$out/$bench.rc"; } 2>&1 \
        | tee "$out/$bench.log" | grep --line-buffered -v "^$figure = "

    status=$(cat "$out/$bench.rc" 2>/dev/null)
    if [ "$status" != 0 ]; then
        echo "logic: $bench stopped with status ${status:-unknown} (124 is the ${limit} s time-out)" >&2
        return 1
    fi

    lines=$(grep -c "^$figure" "$out/$bench.log")
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$bench.log")
    if [ "$lines" != 1 ] || [ -z "$value" ]; then
        echo "logic: $bench printed no single well-formed $figure line" >&2
        return 1
    fi
    eval "$figure=$value"
}

run_bench logic_tb failures || exit 1
run_bench reset_tb unknowns || exit 1

echo "failures = $failures"
echo "unknowns = $unknowns"
