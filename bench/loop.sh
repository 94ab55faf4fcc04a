#!/bin/bash
set -euo pipefail

# settling run: it locked 88 to 106 cycles in at ff, ss and tt (8ef3b13 and d78673a), so 200
# edges leave the lock window and a settled read over the last 32 cycles near 80 cycles of margin
settling_start_error_ps=-100
settling_fast_codes=16
settling_last_edge=200

# transistor run: started at the lock code with the integrator at its fraction, in lock from
# edge 8, a reference step at step_edge, read to last_edge. the model's comparison takes the
# mean error of the cycles before the step as its baseline.
# the held gear's limit cycle and the response's slew both scale with the ring's gain, so the
# step is a number of the held gear's proportional steps (Kp over one reference cycle at the
# table's slope), 82, 62 and 79 ps at tt, ss and ff. fewer leave the limit cycle (36 ps peak to
# peak at tt) at the edge of the 30% band in which settling is read, and more lengthen the
# overshoot. the model from the loop bench's tt and ss parameter files (8ef3b13) settles within
# 30% of this step 26 to 33 cycles after it, and the transistor runs after 31 at ss and ff
# and 36 at tt (d78673a, 740fe73), so the run is read to the held gear's last code at edge 68,
# 54 cycles after the step, which keeps settling within two thirds of it.
transistor_step_edge=14
transistor_step_kp=22
transistor_last_edge=68
transistor_gear=3
transistor_kp_lsb=2
baseline_cycles=5

# the replay takes the transistor run's codes from two edges before the step to 16 after it,
# where the model's overshoot builds
replay_first=$((transistor_step_edge - 2))
replay_last=$((transistor_step_edge + 16))

source bench/loop_common.sh

# transistor run, the longest, on a core of its own as soon as the table about the target gives
# the lock code; it takes the detector's offset at its first decision
table_lock_code
transistor_step_ps=$(awk -v k=$transistor_step_kp -v kp=$transistor_kp_lsb -v s="$table_slope" -v n=$ratio -v p=$period \
    'BEGIN { if (s <= 0) exit 1; printf "%.1f", k * kp * s / (50e6 * n) * p * 1e12 }') \
    || fail "the table about the target falls with the code ($table_slope Hz a code)"
echo "transistor run: a step of $transistor_step_ps ps at edge $transistor_step_edge, $transistor_step_kp proportional steps of gear $transistor_gear" >&2
transistor=$dir/transistor
band=$table_band
transistor_deck "$table_code" 1 "$table_integral" > "$transistor.sp"
(
    trap '[ -n "${ngspice_pid:-}" ] && kill "$ngspice_pid" 2> /dev/null' EXIT
    run_loop "$transistor.sp" offset $transistor_step_edge $transistor_step_ps $transistor_last_edge \
        "v(ref) v(div) v(out0) i(vdd)" $transistor_step fixed
) &
transistor_pid=$!

read_characterisation
[ "$band" = "$table_band" ] && [ "$lock_code" = "$table_code" ] \
    || fail "the parameter file gives band $band fine $lock_code, the table about the target band $table_band fine $table_code"

# settling run, on a core of its own beside the transistor run
settling=$dir/settling
settling_deck $((lock_code + settling_fast_codes)) $settling_start_error_ps > "$settling.sp"
(
    trap '[ -n "${ngspice_pid:-}" ] && kill "$ngspice_pid" 2> /dev/null' EXIT
    run_loop "$settling.sp" $settling_start_error_ps 0 0 $settling_last_edge "v(ref) v(div)" 100p
    cycle_table "$settling"
    lock_readout "$settling" $settling_last_edge "settling run"
) > "${settling}_figures.txt" 2> "${settling}_report.txt" &
settling_pid=$!

status=0
wait $transistor_pid || status=$?
transistor_pid=
[ "$status" = 0 ] || fail "the transistor run failed"
cycle_table "$transistor"
cat "${transistor}_cycles.txt" >&2

# the replay of the transistor run's codes into the oscillator deck and the model's oscillator, on
# the transistor run's core beside the readouts below
mkdir -p "$dir/replay"
awk -v a=$replay_first -v b=$replay_last 'NR == FNR { if (FNR > 1) time[$1] = $2; next }
    FNR == 1 { print "edge time_s fine band"; next }
    $1 >= a && $1 <= b && ($1 in time) { print $1, time[$1], $3, $4; rows++ }
    END { exit rows != b - a + 1 }' "${transistor}_phase.txt" "${transistor}_logic.txt" > "$dir/replay/codes.txt" \
    || fail "no codes of edges $replay_first to $replay_last in the transistor run"
bash "$root/bench/replay.sh" "$dir/replay/codes.txt" "$params" "$dir/replay" \
    --preset-fine "$table_code" --preset-band "$table_band" > "$dir/replay_figures.txt" 2> "$dir/replay_report.txt" &
replay_pid=$!

status=0
wait $settling_pid || status=$?
settling_pid=
cat "${settling}_report.txt" >&2
[ "$status" = 0 ] || fail "the settling run failed"
cat "${settling}_figures.txt"

# drift before the step: the ring at the preset code before its first decision reaches the
# dac, against the table that gave the code and against the target, and the error's slope
# once the loop holds it
open_hz=$("$measure" freq "${transistor}_wave.txt" --signal "v(out0)" --threshold "$threshold" \
    --from 40e-9 --to "$(edge_time $((first_decision + 2)))" | awk '$1 == "frequency_hz" { print $3 }')
[ -n "$open_hz" ] || fail "no frequency of the transistor run before its first decision"
table_hz=$(paste -d ' ' <(tr ' ' '\n' <<< "$target_fine") <(tr ' ' '\n' <<< "$target_frequency") \
    | awk -v c="$lock_code" '{ code[NR] = $1; f[NR] = $2 } END { for (i = 1; i < NR; i++)
        if (code[i] <= c && c <= code[i + 1]) { print f[i] + (c - code[i]) * (f[i + 1] - f[i]) / (code[i + 1] - code[i]); exit } }')
[ -n "$table_hz" ] || fail "no table frequency at fine $lock_code"
awk -v f="$open_hz" -v table="$table_hz" -v t="$target_hz" -v c="$lock_code" -v p=$period 'BEGIN {
    printf "transistor run: before its first decision the ring ran at %.3f MHz at fine %d, %.0f ppm from the table (%.2f ps a cycle) and %.0f ppm from the target (%.2f ps a cycle)\n",
        f / 1e6, c, 1e6 * (f - table) / t, 1e12 * p * (table - f) / t, 1e6 * (f - t) / t, 1e12 * p * (t - f) / t }' >&2
awk -v a=$((first_decision + 2)) -v b=$((transistor_step_edge - 1)) 'NR > 1 && $1 >= a && $1 <= b {
        n++; sx += $1; sy += $2; sxx += $1 * $1; sxy += $1 * $2 }
    END { if (n < 3) exit 1
        printf "transistor run: the error moved %.2f ps a cycle over edges %d to %d, before the step (least squares)\n",
            (n * sxy - sx * sy) / (n * sxx - sx * sx), a, b }' "${transistor}_cycles.txt" >&2 \
    || fail "too few cycles before the step"
read -r state drift pp pp_before < <(awk -v k=$transistor_last_edge 'NR == 1 || $1 <= k' "${transistor}_phase.txt" \
    | awk -v figure=state -v last=$window -f "$figures") || fail "no settled read of the transistor run"
echo "transistor run: $state over its last $window cycles (mean moved $drift ps, $pp ps peak to peak, $pp_before ps before)" >&2
count_errors=$(awk -v figure=count -v threshold="$threshold" -v ratio=$ratio -v first=$((first_decision + 1)) \
    -v last=$transistor_last_edge -f "$figures" "${transistor}_wave.txt") || fail "no count readout"
wrong_signs=$(awk -v figure=signs -v offset="$offset_ps" -v aperture="$aperture_ps" -v first=$first_decision \
    -v last=$((transistor_last_edge - 2)) -f "$figures" "${transistor}_phase.txt" "${transistor}_logic.txt") \
    || fail "no sign readout"
echo "count_errors = $count_errors"
echo "wrong_signs = $wrong_signs"

# power at 800 MHz over the last cycles: the supply of every analog block and of the phase
# buffers with their loads, and the logic from this run's own inputs through OpenSTA
if [ "$SIGNOFF_CORNER" = tt ]; then
    first=$((transistor_last_edge - window))
    from=$(awk -v k=$first '$1 == k { print $2 }' "${transistor}_phase.txt")
    to=$(awk -v k=$transistor_last_edge '$1 == k { print $2 }' "${transistor}_phase.txt")
    [ -n "$from" ] && [ -n "$to" ] || fail "no reference edges for the power window"
    analog_mw=$(awk -v figure=power -v from="$from" -v to="$to" -v vdd="$vdd" -f "$figures" "${transistor}_wave.txt") \
        || fail "no supply current"
    echo "analog_power_mw = $analog_mw"

    # row k + 1 of the activity holds what the logic sees after edge k, and row 0 the reset before edge 0
    awk -v figure=edges -v threshold="$threshold" -v first=0 -v last=$((transistor_last_edge - 1)) -f "$figures" \
        "${transistor}_wave.txt" > "${transistor}_edges.txt" || fail "no divided edges for the logic's activity"
    awk 'NR == FNR { edges[$1] = $2; next }
        FNR == 1 { print "# generated by bench/loop.sh from its transistor run"
            print "cycle rst_n early reg_write reg_addr reg_wdata div_edges"; print "0 0 0 0 0 0000 0"; next }
        $1 in edges { printf "%d 1 %d %d %d %04x %d\n", $1 + 1, $2, $9, $10, $11, edges[$1] }' \
        "${transistor}_edges.txt" "${transistor}_logic.txt" > "$dir/logic_activity.txt"
    logic_mw=$(bash "$root/bench/logic_power.sh" "$dir/logic_activity.txt" --from $((first + 1)) --dir "$dir/logic_power" \
        | awk '$1 == "logic_power_mw" && $2 == "=" { print $3 }') || fail "no logic power"
    [ -n "$logic_mw" ] || fail "no logic power"
    echo "logic power $logic_mw mW from OpenSTA on this run's activity, analog $analog_mw mW" >&2
    echo "power_mw = $(awk -v a="$analog_mw" -v l="$logic_mw" 'BEGIN { printf "%.3f", a + l }')"
fi

status=0
wait $replay_pid || status=$?
replay_pid=
cat "$dir/replay_report.txt" >&2
[ "$status" = 0 ] || fail "the replay failed"
cat "$dir/replay/replay_phase.txt" "$dir/replay_figures.txt" >&2
grep -E '^replay_phase_ps = ' "$dir/replay_figures.txt" || fail "no replay figure"

# comparison with the model from the transistor run's own state at the first baseline cycle,
# with the transistor run's decisions until the step, since the transistors' threshold moves
# within the aperture from place to place. after the step the model takes a decision inside the
# aperture on the level at the offset, as a noiseless latch takes it, and its log lists them.
# logic row k holds the decision at edge k and the code after it, which the decision at edge
# k - 2 set, and the decision at edge k - 1 is still in the pipeline.
[ -x "$model" ] || fail "$model is missing, run make all first"
start_edge=$((transistor_step_edge - baseline_cycles))
read -r start_fine start_integral < <(awk -v k=$start_edge '$1 == k { print $3, $5 }' "${transistor}_logic.txt")
start_early=$(awk -v k=$((start_edge - 2)) '$1 == k { print $2 }' "${transistor}_logic.txt")
start_pending=$(awk -v k=$((start_edge - 1)) '$1 == k { print $2 }' "${transistor}_logic.txt")
start_error=$(awk -v k=$start_edge 'NR > 1 && $1 == k { print $2 }' "${transistor}_cycles.txt")
decisions=$(awk -v a=$start_edge -v b=$((transistor_step_edge - 1)) 'NR > 1 && $1 >= a && $1 <= b { print $2 }' \
    "${transistor}_logic.txt" | paste -sd,)
[ -n "${start_integral:-}" ] && [ -n "$start_early" ] && [ -n "$start_pending" ] \
    || fail "no logic state at edge $start_edge"
[ -n "$start_error" ] || fail "no transistor error at edge $start_edge"
[ "$(tr -cd , <<< "$decisions" | wc -c)" = $((baseline_cycles - 1)) ] || fail "no decisions at edges $start_edge to $((transistor_step_edge - 1))"
awk -v k=$transistor_step_edge -v b=$baseline_cycles 'NR == 1 { print "cycle error_ps fine"; next }
    $1 >= k - b { print $1 - k, $2, $3 }' "${transistor}_cycles.txt" > "$dir/transistor_step.txt"
"$model" step "$params" --fine "$start_fine" --integral "$start_integral" --gear $transistor_gear --band "$band" \
    --ratio $ratio --step-ps $transistor_step_ps --cycles $((transistor_last_edge - transistor_step_edge + 1)) \
    --early "$start_early" --pending "$start_pending" --error-ps "$start_error" --before $baseline_cycles \
    --decisions "$decisions" --scale table \
    --table "$dir/model_step.txt" > "$dir/model_step.log" 2>&1 \
    || fail "the model's step run failed (see $dir/model_step.log)"
cat "$dir/model_step.log" >&2
# a response that does not settle within the run leaves both comparison rows without a figure,
# so they fail as not measured while the rows above are judged
status=0
"$model" compare "$dir/model_step.txt" "$dir/transistor_step.txt" --step-ps $transistor_step_ps > "$dir/compare.txt" \
    2> "$dir/compare_errors.txt" || status=$?
cat "$dir/compare_errors.txt" "$dir/compare.txt" >&2
if [ $status -ne 0 ]; then
    [ $status -eq 1 ] && grep -q 'response: compare: the error does not settle within 30% of the step' "$dir/compare_errors.txt" \
        || fail "the model's comparison failed"
    echo "loop: settling_error_pct and peak_error_pct not measured, as a step response did not settle within the run" >&2
    exit 0
fi
grep -E '^(settling_error_pct|peak_error_pct) = ' "$dir/compare.txt" || fail "no comparison figures"
awk -v r=$((transistor_last_edge - transistor_step_edge)) '$1 == "transistor_settling_cycles" && $3 > 2 * r / 3 {
    printf "loop: the transistor response settles %d cycles after the step, beyond two thirds of the %d read\n", $3, r }' \
    "$dir/compare.txt" >&2
