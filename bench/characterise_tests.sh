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

# short reads of the band table: below 70% of 800 MHz two bands up, except the reset codes
source <(sed -n "/^far_band() {/,/^}/p" bench/characterise.sh)
declare -F far_band > /dev/null || { echo "failed: bench/characterise.sh has no far_band"; failures=$((failures + 1)); }
short() { target=800e6 far_fraction=0.7 reset_band=16 reset_fine=1024 far_band "$@"; }
status_of() { local status=0; short "$@" || status=$?; echo $status; }
check "short read: 550 MHz two bands up" [ "$(status_of 550e6 20 1024)" = 0 ]
check "short read: 570 MHz two bands up is read whole" [ "$(status_of 570e6 20 1024)" = 1 ]
check "short read: the chain's first band is read whole" [ "$(status_of "" 0 1024)" = 1 ]
check "short read: the reset codes are read whole" [ "$(status_of 300e6 16 1024)" = 1 ]
check "short read: band 16 at fine 0 is short" [ "$(status_of 300e6 16 0)" = 0 ]
check "short read: band and fine of the reset codes taken in order" [ "$(status_of 300e6 1024 16)" = 0 ]
check "short read: a garbled frequency fails" [ "$(status_of 5x0e6 20 1024)" = 2 ]

# band choice: the loop bench's search against the whole table's choice, on a synthetic band table
# with unequal band steps (the characterisation's functions, taken from it as they stand)
functions() {
    local name
    for name in "$@"; do
        sed -n "/^$name() {/,/^}/p" bench/characterise.sh
    done
}
source <(functions choose_band early_band search_band read_once faster cell_skew bisect_flips serial_decisions \
    cycle_decision force_cycle cycle_reading)
for name in choose_band early_band search_band read_once faster cell_skew bisect_flips serial_decisions cycle_decision \
    force_cycle cycle_reading; do
    declare -F "$name" > /dev/null || { echo "failed: bench/characterise.sh has no $name"; failures=$((failures + 1)); }
done

awk 'BEGIN {
    f = 1.1e9
    for (b = 0; b < 32; b++) {
        printf "%d 0 %.3f\n%d 1024 %.3f\n%d 2047 %.3f\n", b, 0.88 * f, b, f, b, (1.07 + 0.002 * (b % 3)) * f
        f /= 1.02 + 0.04 * ((b * 7) % 5) / 4
    }
}' > "$work/bands.txt"
read_point() {
    hertz=$(awk -v b="$1" -v c="$2" '$1 == b && $2 == c { print $3 }' "$work/bands.txt")
    echo "$1 $2" >> "$work/reads.txt"
}
mid() { awk -v b="$1" '$1 == b && $2 == 1024 { print $3 }' "$work/bands.txt"; }
between() { awk -v a="$(mid "$1")" -v b="$(mid "$2")" -v w="$3" 'BEGIN { printf "%.0f", a + w * (b - a) }'; }

searched() {
    target=$1
    : > "$work/reads.txt"
    search_band
    echo "$band"
}
same_band() {
    local found old
    found=$(searched "$1")
    old=$(target=$1 choose_band "$work/bands.txt")
    [ "$found" = "$old" ] && { [ -z "${2:-}" ] || [ "$found" = "$2" ]; } \
        || { echo "target $1: search gave band $found, the whole table band $old, expected ${2:-either}"; return 1; }
}
# the target a little either side of the midpoint between bands 5 and 6, and far into band 9
check "band search: just above the midpoint of bands 5 and 6" same_band "$(between 5 6 0.48)" 5
check "band search: just below the midpoint of bands 5 and 6" same_band "$(between 5 6 0.52)" 6
check "band search: at a band's mid code" same_band "$(mid 9)" 9
# near the ends of a band's code, on a table whose bands step by 20 and 30% so that the band
# nearest at mid code can leave the code outside 512 to 1535 and be moved once
awk 'BEGIN {
    f = 1.1e9
    for (b = 0; b < 32; b++) {
        printf "%d 0 %.3f\n%d 1024 %.3f\n%d 2047 %.3f\n", b, 0.88 * f, b, f, b, 1.07 * f
        f /= b % 2 ? 1.3 : 1.2
    }
}' > "$work/steep.txt"
cp "$work/bands.txt" "$work/gentle.txt"
cp "$work/steep.txt" "$work/bands.txt"
check "band search: a code below 512 moves to the slower band" same_band "$(mid 9 | awk '{ printf "%.0f", 0.928 * $1 }')" 10
check "band search: a code above 1535 moves to the faster band" same_band "$(mid 9 | awk '{ printf "%.0f", 1.056 * $1 }')" 8
check "band search: no move in band 0, whose code is above 1535" same_band "$(mid 0 | awk '{ printf "%.0f", 1.06 * $1 }')" 0
check "band search: no move in band 31, whose code is below 512" same_band "$(mid 31 | awk '{ printf "%.0f", 0.9 * $1 }')" 31
cp "$work/gentle.txt" "$work/bands.txt"
check "band search: above the fastest band" same_band 1.3e9 0
check "band search: below the slowest band" same_band 1e8 31
check "band search: the slowest band at its mid code" same_band "$(mid 31)" 31
sweep_failures=0
for w in $(seq 0.05 0.1 0.95); do
    for b in 0 3 14 27 30; do
        same_band "$(between $b $((b + 1)) "$w")" > /dev/null || sweep_failures=$((sweep_failures + 1))
    done
done
check "band search: the same band over a sweep of targets" [ $sweep_failures = 0 ]
searched "$(mid 12)" > /dev/null
check "band search: at most 11 points, each read once" \
    bash -c "[ \$(wc -l < $work/reads.txt) -le 11 ] && [ \$(sort -u $work/reads.txt | wc -l) = \$(wc -l < $work/reads.txt) ]"
check "band search: the final band's three codes are read" \
    bash -c "[ \$(grep -c '^12 ' $work/reads.txt) = 3 ]"
target=800e6

# early band: the chains read k bands of each parity at every code (mid codes ahead by "ahead"
# bands), and the band taken from that part of the table must be the whole table's or none
part() { awk -v k="$1" -v ahead="${2:-0}" '$1 < 2 * k + ($2 == 1024 ? ahead : 0)' "$work/bands.txt"; }
first_answer() {
    local k found
    for k in $(seq 1 16); do
        part "$k" "${2:-0}" > "$work/part.txt"
        if found=$(target=$1 early_band "$work/part.txt"); then echo "$k $found"; return 0; fi
    done
    return 1
}
# a part may give no band, but 16 bands a chain are the whole table, which must give its band
early_agrees() {
    local k found whole
    whole=$(target=$1 choose_band "$work/bands.txt")
    [ -n "$whole" ] || { echo "target $1: no band from the whole table"; return 1; }
    for k in $(seq 0 16); do
        for ahead in 0 2 6; do
            part "$k" "$ahead" > "$work/part.txt"
            if ! found=$(target=$1 early_band "$work/part.txt"); then
                [ "$k" -lt 16 ] && continue
                echo "target $1: no early band from the whole table, which gives $whole"
                return 1
            fi
            [ "$found" = "$whole" ] || { echo "target $1, $k bands a chain: $found against $whole"; return 1; }
        done
    done
}
no_answer() { local found; ! found=$(target=$1 early_band "$2" 2> /dev/null) && [ -z "$found" ]; }
cp "$work/gentle.txt" "$work/bands.txt"
check "early band: just above the midpoint of bands 5 and 6, once band 6 is read" \
    [ "$(first_answer "$(between 5 6 0.48)")" = "4 5" ]
check "early band: just below the midpoint, band 6 once band 6 is read" \
    [ "$(first_answer "$(between 5 6 0.52)")" = "4 6" ]
check "early band: the fastest band from band 0 and 1 alone" [ "$(first_answer 1.3e9)" = "1 0" ]
check "early band: none below the slowest band, left to the whole table" no_answer 1e8 "$work/bands.txt"
check "early band: mid codes read ahead wait for the band's ends" \
    [ "$(first_answer "$(between 12 13 0.3)" 6)" = "7 12" ]
early_failures=0
for w in $(seq 0.05 0.1 0.95); do
    for b in 0 3 14 27 30; do
        early_agrees "$(between $b $((b + 1)) "$w")" || early_failures=$((early_failures + 1))
    done
done
check "early band: the whole table's band over a sweep of targets and parts" [ $early_failures = 0 ]
cp "$work/steep.txt" "$work/bands.txt"
check "early band: a code below 512 waits for the slower band's row" \
    [ "$(first_answer "$(mid 9 | awk '{ printf "%.0f", 0.928 * $1 }')")" = "6 10" ]
check "early band: the slower band's ends read after its mid code" \
    [ "$(first_answer "$(mid 9 | awk '{ printf "%.0f", 0.928 * $1 }')" 2)" = "6 10" ]
check "early band: a code above 1535 moves to the faster band" \
    [ "$(first_answer "$(mid 9 | awk '{ printf "%.0f", 1.056 * $1 }')")" = "5 8" ]
cp "$work/gentle.txt" "$work/bands.txt"
part 6 > "$work/part.txt"
awk '$1 == 3 && $2 == 1024 { $3 = 1.5e9 } { print }' "$work/part.txt" > "$work/rising.txt"
check "early band: none where a mid code rises with the band" no_answer "$(between 5 6 0.48)" "$work/rising.txt"
sed '$s/.*/11 2047 garbled/' "$work/part.txt" > "$work/garbled_part.txt"
check "early band: a garbled line fails" no_answer "$(between 5 6 0.48)" "$work/garbled_part.txt"
check "early band: a missing file fails" no_answer 8e8 "$work/none.txt"
: > "$work/empty.txt"
check "early band: an empty table fails" no_answer 8e8 "$work/empty.txt"
target=800e6

# detector bisection: a decision early below the flip, with the pin skew 3 ps past the placement
flip_at=()
placed_run() {
    q2=$(awk -v s="$1" -v f="${flip_at[1]}" 'BEGIN { print (s * 1e12 < f) }')
    q4=$(awk -v s="$2" -v f="${flip_at[0]}" 'BEGIN { print (s * 1e12 < f) }')
    pin_skew1=$(awk -v s="$1" 'BEGIN { printf "%.6e", s + 3e-12 }')
    pin_skew0=$(awk -v s="$2" 'BEGIN { printf "%.6e", s + 3e-12 }')
    runs=$((runs + 1))
}
fail() { echo "$*" >&2; exit 1; }
# each place's flips as "late early" in ps; prints the cells and runs of each place
bisect_places() {
    local flips=() centre=() span=() low=() high=() middle=() moving=() pin_low=() pin_high=() q=() pin=()
    local side open runs place
    for place in "$@"; do
        read -r -a flip_at <<< "$place"
        runs=0
        bisect_flips
        flips+=("${pin_low[1]}" "${pin_low[0]}")
        echo "${low[1]} ${high[1]} ${low[0]} ${high[0]} $runs ${pin_low[1]} ${pin_high[1]}"
    done
}
( bisect_places "17.9 17.3" ) > "$work/whole.txt" 2> /dev/null
( bisect_places "17.9 17.3" "18.6 18.2" "16.1 16.0" "17.9 17.3" "25.07 10.07" ) > "$work/places.txt" 2> /dev/null
cell() { awk -v f="$1" 'BEGIN { k = int((f + 20) / 0.15625); print k, k + 1 }'; }
check "bisection: the whole grid in 9 runs, the flip's cell found" \
    [ "$(cut -d ' ' -f 1-5 "$work/whole.txt")" = "$(cell 17.3) $(cell 17.9) 9" ]
check "bisection: the pins read either side of the flip" \
    near "$(awk '{ print 1e12 * ($6 + $7) / 2 }' "$work/whole.txt")" "$(awk 'BEGIN { print 17.3 + 3 }')" 0.08
check "bisection: the first of several places as the whole grid" [ "$(head -n 1 "$work/places.txt")" = "$(cat "$work/whole.txt")" ]
check "bisection: a later place near the first in 5 runs" \
    [ "$(sed -n 2p "$work/places.txt" | cut -d ' ' -f 1-5)" = "$(cell 18.2) $(cell 18.6) 5" ]
check "bisection: a later place 1.8 ps below in 5 runs" \
    [ "$(sed -n 3p "$work/places.txt" | cut -d ' ' -f 1-5)" = "$(cell 16.0) $(cell 16.1) 5" ]
check "bisection: flips 7 ps either side of the first found beyond the bracket" \
    [ "$(sed -n 5p "$work/places.txt" | cut -d ' ' -f 1-4)" = "$(cell 10.07) $(cell 25.07)" ]
check "bisection: the retry beyond the bracket in 11 runs" \
    [ "$(sed -n 5p "$work/places.txt" | cut -d ' ' -f 5)" = 11 ]
check "bisection: a flip outside -20 to 60 ps fails" bash -c "! ( $(declare -f bisect_places bisect_flips cell_skew serial_decisions placed_run fail); bisect_places '70 17' ) > /dev/null 2>&1"

# the same places read one decision a cycle: the fake latch decides against the flip of the side
# that its last decision left, so a test made on the other side reads the other flip
detector_cycle() {
    local skew=$1
    cycle=$((cycle + 1))
    cycle_pin=$(awk -v s="$skew" 'BEGIN { printf "%.6e", s + 3e-12 }')
    state=$(awk -v s="$skew" -v f="${flip_at[state]}" 'BEGIN { print (s * 1e12 < f) }')
}
cycle_places() {
    local flips=() centre=() span=() low=() high=() middle=() moving=() pin_low=() pin_high=() q=() pin=() decided=()
    local side open place decide=cycle_decision cycle state
    for place in "$@"; do
        read -r -a flip_at <<< "$place"
        cycle=0
        state=1
        bisect_flips
        flips+=("${pin_low[1]}" "${pin_low[0]}")
        echo "${low[1]} ${high[1]} ${low[0]} ${high[0]} $cycle ${pin_low[1]} ${pin_high[1]}"
    done
}
without_counts() { cut -d ' ' -f 1-4,6-7 "$@"; }
places="17.9 17.3|18.6 18.2|16.1 16.0|17.9 17.3|25.07 10.07|10.07 25.07|16.4 17.9"
IFS='|' read -r -a place_list <<< "$places"
( bisect_places "${place_list[@]}" ) > "$work/serial_places.txt" 2> /dev/null
( cycle_places "${place_list[@]}" ) > "$work/cycle_places.txt" 2> /dev/null
check "cycles: the serial reading's cells and pins at every place, flips in both orders" \
    [ "$(without_counts "$work/cycle_places.txt")" = "$(without_counts "$work/serial_places.txt")" \
    -a "$(wc -l < "$work/serial_places.txt")" = 7 -a "$(cut -d ' ' -f 1 "$work/serial_places.txt" | sort -u | wc -l)" -ge 5 ]
check "cycles: the whole grid in 18 to 22 cycles" \
    awk 'NR == 1 { exit !($5 >= 18 && $5 <= 22) }' "$work/cycle_places.txt"
check "cycles: a later place near the first in 10 to 12 cycles" \
    awk 'NR == 2 { exit !($5 >= 10 && $5 <= 12) }' "$work/cycle_places.txt"
check "cycles: a flip outside -20 to 60 ps fails" \
    bash -c "! ( $(declare -f cycle_places bisect_flips cell_skew cycle_decision force_cycle detector_cycle fail); cycle_places '17 70' ) > /dev/null 2>&1"
detector_cycle() { cycle=$((cycle + 1)); cycle_pin=0; state=0; }
check "cycles: a forced decision that goes the other way fails" \
    bash -c "! ( $(declare -f cycle_places bisect_flips cell_skew cycle_decision force_cycle detector_cycle fail); cycle_places '17.9 17.3' ) > /dev/null 2>&1"

# reading a cycle: 100 ps ramps sampled every 20 ps, ref at 5.1 and 25.1 ns, div at 5.43 and
# 25.1 ns plus the skew, early at 25.6 ns to the level given
cycle_wave() {
    awk -v skew="$1" -v early="$2" 'function ramp(t, at) { return 1.8 * (t < at - 50e-12 ? 0 : t > at + 50e-12 ? 1 : (t - at + 50e-12) / 100e-12) }
        BEGIN {
            print "time v(out0) v(div) v(ref) v(early)"
            for (k = 0; k <= 1400; k++) {
                t = k * 20e-12
                div = ramp(t, 5.43e-9) - ramp(t, 15.43e-9) + ramp(t, 25.1e-9 + skew)
                ref = ramp(t, 5.1e-9) - ramp(t, 6.6e-9) + ramp(t, 25.1e-9)
                printf "%.8e %.8e %.8e %.8e %.8e\n", t, 0.9, div, ref, early * ramp(t, 25.6e-9)
            }
        }'
}
vdd=1.8
level() { awk -v b="$1" -v v="$vdd" 'BEGIN { print b * v }'; }
reads() {
    local cycle_ref cycle_q cycle_pin
    cycle_reading "$1" "$2" || return 1
    awk -v r="$cycle_ref" -v q="$cycle_q" -v p="$cycle_pin" -v er="$3" -v eq="$4" -v ep="$5" \
        'BEGIN { exit !((r - er) ^ 2 < 1e-30 && q == eq && (p - ep) ^ 2 < 1e-30) }'
}
cycle_wave 17.7e-12 1 > "$work/cycle_early.txt"
cycle_wave -20e-12 0 > "$work/cycle_late.txt"
check "cycle reading: div 17.7 ps after ref, early" reads "$work/cycle_early.txt" 24.95 25.1e-9 1 17.7e-12
check "cycle reading: div 20 ps before ref, late" reads "$work/cycle_late.txt" 24.95 25.1e-9 0 -20e-12
check "cycle reading: the reference edge after the one asked for is not taken" \
    bash -c "! ( $(declare -f reads cycle_reading level fail); vdd=1.8; reads $work/cycle_early.txt 4.9 25.1e-9 1 17.7e-12 ) 2> /dev/null"
sed '900s/.*/1.798e-08 0.9 garbled 1.8 0/' "$work/cycle_early.txt" > "$work/cycle_garbled.txt"
check "cycle reading: a garbled line fails" \
    bash -c "! ( $(declare -f cycle_reading level fail); vdd=1.8; cycle_reading $work/cycle_garbled.txt 24.95 ) 2> /dev/null"
cut -d ' ' -f 1-4 "$work/cycle_early.txt" > "$work/cycle_columns.txt"
check "cycle reading: a missing column fails" \
    bash -c "! ( $(declare -f cycle_reading level fail); vdd=1.8; cycle_reading $work/cycle_columns.txt 24.95 ) 2> /dev/null"
check "cycle reading: no reference edge after the one asked for fails" \
    bash -c "! ( $(declare -f cycle_reading level fail); vdd=1.8; cycle_reading $work/cycle_early.txt 26.5 ) 2> /dev/null"
check "cycle reading: a missing file fails" \
    bash -c "! ( $(declare -f cycle_reading level fail); vdd=1.8; cycle_reading $work/none.txt 24.95 ) 2> /dev/null"

echo "$failures failed"
[ "$failures" -eq 0 ]
