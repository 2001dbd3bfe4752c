#!/bin/sh
# ----------------------------------------------------------------------------
# run_logic.sh : logic testbench and reset test of the converter model
# ----------------------------------------------------------------------------

set -eu

build=build/logic
model="model/aticyc_stage_model.sv model/aticyc_model.sv rtl/aticyc_seq.sv"
mkdir -p "$build"

fail() {
    echo "logic: $1" >&2
    exit 1
}

# compile and run each bench, keeping its log
for bench in logic_tb reset_tb; do
    rm -f "$build/$bench.vvp" "$build/$bench.log"
    iverilog -g2012 -Wall -o "$build/$bench.vvp" "tests/logic/$bench.sv" $model \
        > "$build/$bench.compile.log" 2>&1 \
        || { cat "$build/$bench.compile.log" >&2; fail "$bench does not compile"; }
    vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1 \
        || { tail -n 20 "$build/$bench.log" >&2; fail "$bench stopped before its end"; }
done

# Take each figure from the last lines of its bench, so that a run which
# stops early or prints a figure twice fails here.
figure() {
    value=$(grep -E "^$2 = [0-9]+$" "$build/$1.log" | sed 's/.* = //')
    [ -n "$value" ] || fail "$2 missing from $1"
    [ "$(echo "$value" | wc -l)" -eq 1 ] || fail "$2 printed more than once by $1"
    echo "$value"
}

failures=$(figure logic_tb failures)
checks=$(figure logic_tb checks)
unknown=$(figure reset_tb unknown_outputs)

echo "failures = $failures"
echo "checks = $checks"
echo "unknown_outputs = $unknown"
