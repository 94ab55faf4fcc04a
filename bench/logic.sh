#!/bin/bash
set -euo pipefail

dir=${SIGNOFF_DIR:?}
bench=build/model/logic_bench/logic_bench
params=tests/cases/params_tt.toml

read -r -a sources <<< "$(make -s -f rtl/rtl.mk print-sources)"
if [ "${#sources[@]}" -eq 0 ]; then
    echo "logic: rtl/rtl.mk lists no sources" >&2
    exit 1
fi

iverilog -g2012 -o "$dir/reset_test.vvp" tb/reset_test.sv "${sources[@]}" >&2

# the test exits non-zero on any unknown output, after printing its count
status=0
vvp -n "$dir/reset_test.vvp" > "$dir/reset_test.log" 2>&1 || status=$?
cat "$dir/reset_test.log" >&2
count=$(awk '$1 == "reset_unknowns" && $2 == "=" { print $3 }' "$dir/reset_test.log")
if [ -z "$count" ]; then
    echo "logic: the reset test printed no count (exit $status)" >&2
    exit 1
fi
echo "reset_unknowns = $count"

# a failed check of the reset values fails the bench even with no unknown output
if [ "$status" -ne 0 ] && [ "$count" = 0 ]; then
    echo "logic: the reset test failed (exit $status)" >&2
    exit 1
fi

# self-checking bench around the loop model
if [ ! -x "$bench" ]; then
    echo "logic: $bench is missing (make all builds it)" >&2
    exit 1
fi
if [ ! -f "$params" ]; then
    echo "logic: the parameter file $params is missing" >&2
    exit 1
fi

status=0
"$bench" "$params" > "$dir/logic_bench.log" 2>&1 || status=$?
cat "$dir/logic_bench.log" >&2
if [ "$status" -ne 0 ]; then
    echo "logic: the self-checking bench did not run (exit $status)" >&2
    exit 1
fi
failures=$(awk '$1 == "failures" && $2 == "=" { print $3 }' "$dir/logic_bench.log")
if ! [[ "$failures" =~ ^[0-9]+$ ]]; then
    echo "logic: the self-checking bench printed no failure count" >&2
    exit 1
fi
echo "failures = $failures"
