#!/bin/bash
set -euo pipefail

dir=${SIGNOFF_DIR:?}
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
