#!/bin/sh
# Logic bench and reset test of selftest in Icarus, printing failures and x_outputs
set -u

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder" || exit 1

for bench in selftest_tb selftest_reset_tb; do
    rm -f "$folder/$bench.vvp" "$folder/$bench.log"
    iverilog -g2012 -Wall -o "$folder/$bench.vvp" rtl/selftest.sv "tests/logic/$bench.sv" || exit 1
    vvp -n "$folder/$bench.vvp" > "$folder/$bench.log" 2>&1
    status=$?
    grep -v -E '^(failures|x_outputs) = ' "$folder/$bench.log"
    if [ $status -ne 0 ]; then
        echo "$bench ended with status $status" >&2
        exit 1
    fi
done

# Figures only when both benches ran to their last line
failures=$(grep -E '^failures = [0-9]+$' "$folder/selftest_tb.log")
x_outputs=$(grep -E '^x_outputs = [0-9]+$' "$folder/selftest_reset_tb.log")
if [ "$(echo "$failures" | grep -c .)" -ne 1 ] || [ "$(echo "$x_outputs" | grep -c .)" -ne 1 ]; then
    echo "a bench did not print its figure exactly once" >&2
    exit 1
fi
echo "$failures"
echo "$x_outputs"
