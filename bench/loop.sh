#!/bin/bash
set -euo pipefail

# settling run: sized from settled reads of this run at every corner
settling_start_error_ps=-100
settling_fast_codes=16
settling_last_edge=300

# transistor run: in lock from edge 9, a reference step at step_edge, read to last_edge
transistor_step_edge=12
transistor_step_ps=160
transistor_last_edge=50
transistor_gear=3

source bench/loop_common.sh

# settling run
settling=$dir/settling
settling_deck $((lock_code + settling_fast_codes)) $settling_start_error_ps > "$settling.sp"
run_loop "$settling.sp" $settling_start_error_ps 0 0 $settling_last_edge "v(ref) v(div)" 100p
cycle_table "$settling"
lock_readout "$settling" $settling_last_edge "settling run"

# transistor run
transistor=$dir/transistor
transistor_deck "$lock_code" 1 > "$transistor.sp"
run_loop "$transistor.sp" "$offset_ps" $transistor_step_edge $transistor_step_ps $transistor_last_edge \
    "v(ref) v(div) v(out0) i(vdd)" 20p
cycle_table "$transistor"
cat "${transistor}_cycles.txt" >&2
count_errors=$(awk -v figure=count -v threshold="$threshold" -v ratio=$ratio -v first=$((first_decision + 1)) \
    -v last=$transistor_last_edge -f "$figures" "${transistor}_wave.txt") || fail "no count readout"
wrong_signs=$(awk -v figure=signs -v offset="$offset_ps" -v aperture="$aperture_ps" -v first=$first_decision \
    -v last=$((transistor_last_edge - 2)) -f "$figures" "${transistor}_phase.txt" "${transistor}_logic.txt") \
    || fail "no sign readout"
echo "count_errors = $count_errors"
echo "wrong_signs = $wrong_signs"

# supply power over the last cycles, every analog block and the phase buffers with their loads
if [ "$SIGNOFF_CORNER" = tt ]; then
    from=$(awk -v k=$((transistor_last_edge - window)) '$1 == k { print $2 }' "${transistor}_phase.txt")
    to=$(awk -v k=$transistor_last_edge '$1 == k { print $2 }' "${transistor}_phase.txt")
    [ -n "$from" ] && [ -n "$to" ] || fail "no reference edges for the power window"
    analog_mw=$(awk -v a="$from" -v b="$to" -v v="$vdd" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == "i(vdd)") c = i; next }
        c && $1 >= a && $1 <= b { if (n++) s += (previous + $c) / 2 * ($1 - t); t = $1; previous = $c }
        END { if (!c || n < 2) exit 1; printf "%.3f", -s / (b - a) * v * 1e3 }' "${transistor}_wave.txt") \
        || fail "no supply current"
    echo "analog_power_mw = $analog_mw"
fi

# comparison with the model from the logic state before the step
if [ ! -x "$model" ]; then
    echo "loop: $model is missing, so settling_error_pct and peak_error_pct are not printed" >&2
    exit 0
fi
read -r step_fine step_integral < <(awk -v k=$((transistor_step_edge - 1)) '$1 == k { print $3, $5 }' "${transistor}_logic.txt")
[ -n "${step_integral:-}" ] || fail "no logic state before the step"
awk -v k=$transistor_step_edge 'NR > 1 && $1 >= k { print $1 - k, $2, $3 }' "${transistor}_cycles.txt" > "$dir/transistor_step.txt"
"$model" step "$params" --fine "$step_fine" --integral "$step_integral" --gear $transistor_gear --band "$band" \
    --ratio $ratio --step-ps $transistor_step_ps --cycles $((transistor_last_edge - transistor_step_edge + 1)) \
    --table "$dir/model_step.txt" > "$dir/model_step.log" 2>&1 || fail "the model's step run failed (see $dir/model_step.log)"
"$model" compare "$dir/model_step.txt" "$dir/transistor_step.txt" --step-ps $transistor_step_ps \
    | grep -E '^(settling_error_pct|peak_error_pct) = ' || fail "the model's comparison failed"
