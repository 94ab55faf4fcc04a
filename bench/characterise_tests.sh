#!/bin/bash
set -uo pipefail

cd "$(dirname "$0")/.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

check() {
    local name=$1
    shift
    if "$@"; then echo "ok: $name"; else echo "failed: $name"; failures=$((failures + 1)); fi
}

# a clock whose frequency steps from old to old + delta at start, settling with time constant tau,
# and an event signal (ref rising or pd falling) at event; times in seconds
clock() {
    awk -v old="$1" -v delta="$2" -v start="$3" -v tau="$4" -v event="$5" -v event_edge="$6" -v stop="$7" 'BEGIN {
        print "time v(out0) v(event)"
        pi = 3.14159265358979
        dt = 2e-12
        phase = 0
        for (t = 0; t <= stop; t += dt) {
            f = old
            if (t > start) f = old + delta * (1 - (tau > 0 ? exp(-(t - start) / tau) : 0))
            phase += f * dt
            level = (event_edge == "rise") == (t >= event) ? 1.8 : 0
            printf "%.6e %.6f %.1f\n", t, 0.9 - 0.9 * cos(2 * pi * phase), level
        }
    }'
}

step() {
    awk -f bench/response.awk -v mode=step -v vdd=1.8 -v before=8 -v after=16 -v grid="0 1 5 10 20 50 100" "$@"
}

value_of() {
    awk -v key="$1" -v index_="${2:-1}" -F ' = ' '$1 == key {
        gsub(/[][]/, "", $2); n = split($2, v, ", "); print v[index_] }'
}

near() {
    awk -v a="$1" -v b="$2" -v tolerance="$3" 'BEGIN { exit !(a != "" && (a - b) ^ 2 <= tolerance ^ 2) }'
}

# instant step up 0.4 ns after the event
clock 800e6 6e6 20.4e-9 0 20e-9 rise 180e-9 > "$work/up.txt"
step "$work/up.txt" > "$work/up.out"
check "instant step: delay" near "$(value_of delay_ns < "$work/up.out")" 0.4 0.05
check "instant step: remaining at 0" near "$(value_of remaining 1 < "$work/up.out")" 1 0
check "instant step: remaining at 5 ns" near "$(value_of remaining 3 < "$work/up.out")" 0 0.02

# step down 1.5 ns after the event, settling with 10 ns; the start is placed in the first cycle
# that has moved 5%, and the remaining fraction counts from there
clock 800e6 -6e6 21.5e-9 10e-9 20e-9 rise 180e-9 > "$work/down.txt"
step "$work/down.txt" > "$work/down.out"
delay=$(value_of delay_ns < "$work/down.out")
check "settling step: delay" near "$delay" 2.2 0.7
check "settling step: remaining at 10 ns" \
    near "$(value_of remaining 4 < "$work/down.out")" "$(awk -v d="$delay" 'BEGIN { print exp(-(10 + d - 1.5) / 10) }')" 0.03
check "settling step: remaining at 20 ns" \
    near "$(value_of remaining 5 < "$work/down.out")" "$(awk -v d="$delay" 'BEGIN { print exp(-(20 + d - 1.5) / 10) }')" 0.03
check "settling step: remaining at 100 ns" near "$(value_of remaining 7 < "$work/down.out")" 0 0.02

# a run too short for the grid, no step, and garbled input must fail
check "short run fails" bash -c "! awk -f bench/response.awk -v mode=step -v vdd=1.8 -v before=8 -v after=16 -v grid='0 1 500' $work/up.txt"
clock 800e6 0 20.4e-9 10e-9 20e-9 rise 100e-9 > "$work/flat.txt"
check "no step fails" bash -c "! awk -f bench/response.awk -v mode=step -v vdd=1.8 -v before=8 -v after=16 -v grid='0 1' $work/flat.txt"
sed '500s/.*/1.0e-9 garbled 0/' "$work/up.txt" > "$work/garbled.txt"
check "garbled line fails" bash -c "! awk -f bench/response.awk -v mode=step -v vdd=1.8 -v before=8 -v after=16 -v grid='0 1' $work/garbled.txt"
cut -d ' ' -f 1,2 "$work/up.txt" > "$work/two_columns.txt"
check "missing column fails" bash -c "! awk -f bench/response.awk -v mode=step -v vdd=1.8 -v before=8 -v after=16 -v grid='0 1' $work/two_columns.txt"
check "missing file fails" bash -c "! awk -f bench/response.awk -v mode=step -v vdd=1.8 -v before=8 -v after=16 -v grid='0 1' $work/none.txt 2> /dev/null"

# start: no clock until 50 ns after pd falls at 10 ns, then 400 MHz rising to 800 MHz with 20 ns
awk 'BEGIN {
    print "time v(out0) v(event)"
    pi = 3.14159265358979; dt = 2e-12; phase = 0
    for (t = 0; t <= 300e-9; t += dt) {
        f = t < 60e-9 ? 0 : 800e6 - 400e6 * exp(-(t - 60e-9) / 20e-9)
        phase += f * dt
        printf "%.6e %.6f %.1f\n", t, 0.9 - 0.9 * cos(2 * pi * phase), t < 10e-9 ? 1.8 : 0
    }
}' > "$work/start.txt"
awk -f bench/response.awk -v mode=start -v vdd=1.8 -v settled=800e6 -v spacing=10 "$work/start.txt" > "$work/start.out"
check "start: zero before the first edge" near "$(value_of fraction 5 < "$work/start.out")" 0 0
check "start: fraction 20 ns after it starts" near "$(value_of fraction 8 < "$work/start.out")" 0.816 0.03
check "start: fraction 100 ns after it starts" near "$(value_of fraction 16 < "$work/start.out")" 1 0.01
check "start: time axis" near "$(value_of time_ns 8 < "$work/start.out")" 70 0
check "start without settled fails" bash -c "! awk -f bench/response.awk -v mode=start -v vdd=1.8 -v spacing=10 $work/start.txt"

# divider counts: a clock of 1 ns, rst released at 2 ns and 60 ns, div rising every N clocks
divided() {
    awk -v first="$1" -v second="$2" -v slip="${3:-0}" 'BEGIN {
        print "time clock div rst"
        dt = 0.01e-9
        for (t = 0; t <= 120e-9; t += dt) {
            c = (t - int(t / 1e-9) * 1e-9) < 0.5e-9 ? 1.8 : 0
            rst = (t < 2e-9 || (t >= 55e-9 && t < 60e-9)) ? 1.8 : 0
            if (t < 2e-9) d = 0
            else if (t < 55e-9) { k = int((t - 2.2e-9) / 1e-9); d = (k % first) < first / 2 ? 1.8 : 0 }
            else if (t < 60e-9) d = 0
            else { k = int((t - 60.2e-9) / 1e-9); if (slip && k > 20) k++; d = (k % second) < second / 2 ? 1.8 : 0 }
            printf "%.5e %.1f %.1f %.1f\n", t, c, d, rst
        }
    }'
}
count_of() { awk -F ' = ' '$1 == "count_errors" { print $2 }'; }
count() { awk -f bench/count.awk -v vdd=1.8 -v cycles=4 "$@"; }

divided 4 10 > "$work/divided.txt"
check "count: right ratios" near "$(count -v ratios="4 10" "$work/divided.txt" | count_of)" 0 0
check "count: ratios swapped" near "$(count -v ratios="10 4" "$work/divided.txt" | count_of)" 8 0
check "count: one ratio off" near "$(count -v ratios="4 11" "$work/divided.txt" | count_of)" 4 0
divided 4 10 1 > "$work/slipped.txt"
check "count: a slipped cycle" near "$(count -v ratios="4 10" "$work/slipped.txt" | count_of)" 1 0
check "count: too few cycles" near "$(awk -f bench/count.awk -v vdd=1.8 -v cycles=8 -v ratios="4 10" "$work/divided.txt" | count_of)" 4 0
check "count: a missing release fails" bash -c "! awk -f bench/count.awk -v vdd=1.8 -v cycles=4 -v ratios='4 10 12' $work/divided.txt"
sed '900s/.*/4.0e-9 1.8 x 0/' "$work/divided.txt" > "$work/divided_garbled.txt"
check "count: a garbled line fails" bash -c "! awk -f bench/count.awk -v vdd=1.8 -v cycles=4 -v ratios='4 10' $work/divided_garbled.txt"

# dac and bias split: the dac device has 3 of flicker and 2 of white at the offset, the bias resistor
# 1 of white only (densities in MHz^2/Hz, so 1e12 in Hz^2/Hz)
split() { awk -v groups="dac=xdco.xdac. bias=xdco.xbias." -v offset=1e6 -v fm_high=30e6 -v scale=1e12 -f bench/noise_split.awk "$@"; }
high_of() { awk -v g="$1" '$1 == g { print $3 }'; }
{
    echo "frequency onoise_spectrum frequency onoise.m.xdco.xdac.xa.msky130_fd_pr__nfet_01v8 onoise.m.xdco.xdac.xa.msky130_fd_pr__nfet_01v8.1overf onoise.m.xdco.xdac.xa.msky130_fd_pr__nfet_01v8.id onoise_r.xdco.xbias.xr.rbody onoise_r.xdco.xbias.xr.rbody_1overf onoise_r.xdco.xbias.xr.rbody_thermal"
    echo "1e6 6 1e6 5 3 2 1 0 1"
    echo "3e7 2.1 3e7 2.08 0.08 2 0.02 0 0.02"
} > "$work/fm_noise.txt"
printf 'source low high\nbias 1e12 0.02e12\ndac 5e12 2.08e12\n' > "$work/fm_groups.txt"
split "$work/fm_noise.txt" "$work/fm_groups.txt" > "$work/fm.txt"
check "noise split: dac upper point" near "$(high_of dac < "$work/fm.txt")" 2.1e12 1e9
check "noise split: low-passed white kept white" near "$(high_of bias < "$work/fm.txt")" 1e12 1e9
check "noise split: offset kept" near "$(awk '$1 == "dac" { print $2 }' "$work/fm.txt")" 5e12 1e9
sed 's/1overf/other/g' "$work/fm_noise.txt" > "$work/fm_noise_no_parts.txt"
check "noise split: no flicker parts fails" bash -c "! awk -v groups='dac=xdco.xdac. bias=xdco.xbias.' -v offset=1e6 -v fm_high=30e6 -v scale=1e12 -f bench/noise_split.awk $work/fm_noise_no_parts.txt $work/fm_groups.txt > /dev/null 2>&1"
sed '2s/^1e6/2e6/' "$work/fm_noise.txt" > "$work/fm_noise_wrong_row.txt"
check "noise split: a row off the offset fails" bash -c "! awk -v groups='dac=xdco.xdac. bias=xdco.xbias.' -v offset=1e6 -v fm_high=30e6 -v scale=1e12 -f bench/noise_split.awk $work/fm_noise_wrong_row.txt $work/fm_groups.txt > /dev/null 2>&1"
printf 'source low high\ndac 5e12 2.08e12\n' > "$work/fm_groups_short.txt"
check "noise split: a missing group fails" bash -c "! awk -v groups='dac=xdco.xdac. bias=xdco.xbias.' -v offset=1e6 -v fm_high=30e6 -v scale=1e12 -f bench/noise_split.awk $work/fm_noise.txt $work/fm_groups_short.txt > /dev/null 2>&1"

echo "$failures failed"
[ "$failures" -eq 0 ]
