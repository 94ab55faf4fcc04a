#!/bin/bash
set -u
cd "$(dirname "$0")/.."

figures=bench/loop_figures.awk
cases=tests/cases
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

expect() {
    local want=$1 got
    shift
    if got=$(awk -f $figures "$@" 2> /dev/null) && [ "$got" = "$want" ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "failed: $* gave '${got:-}', expected '$want'"
    fi
}

refuse() {
    if awk -f $figures "$@" > /dev/null 2>&1; then
        failed=$((failed + 1))
        echo "failed: $* was accepted"
    else
        passed=$((passed + 1))
    fi
}

# close() checks a number within a relative tolerance
close() {
    local got=$1 want=$2 tolerance=$3 label=$4
    if awk -v g="$got" -v w="$want" -v t="$tolerance" 'BEGIN { d = g - w; if (d < 0) d = -d; exit !(d <= t * (w < 0 ? -w : w)) }'; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "failed: $label gave $got, expected $want within $tolerance"
    fi
}

# peak to peak with the minimum first, then the maximum first
expect 10.000 -v figure=window -v first=1 -v last=4 $cases/loop_phase.txt
expect 8.000 -v figure=window -v first=2 -v last=5 $cases/loop_phase.txt
refuse -v figure=window -v first=0 -v last=3 $cases/loop_phase_gap.txt
refuse -v figure=window -v first=0 -v last=2 $cases/loop_phase_garbled.txt
refuse -v figure=window -v first=0 -v last=9 $cases/loop_phase.txt
refuse -v figure=window -v first=0 -v last=3 $cases/loop_logic.txt
refuse -v figure=window -v first=0 $cases/loop_phase.txt
refuse -v figure=peak -v first=0 -v last=3 $cases/loop_phase.txt

# lock high in the window
expect 3 -v figure=locked -v first=1 -v last=5 $cases/loop_logic.txt
expect 5 -v figure=locked -v first=2 -v last=7 $cases/loop_logic.txt
refuse -v figure=locked -v first=2 -v last=8 $cases/loop_logic.txt
refuse -v figure=locked -v first=0 -v last=3 $cases/loop_phase.txt

# sign of the code change two edges after each decision, against the offset and half the aperture
expect 1 -v figure=signs -v offset=0 -v aperture=2 -v first=1 -v last=5 $cases/loop_phase.txt $cases/loop_logic.txt
expect 1 -v figure=signs -v offset=2.5 -v aperture=2 -v first=1 -v last=5 $cases/loop_phase.txt $cases/loop_logic.txt
expect 2 -v figure=signs -v offset=-2.5 -v aperture=2 -v first=1 -v last=5 $cases/loop_phase.txt $cases/loop_logic.txt
expect 1 -v figure=signs -v offset=0 -v aperture=8 -v first=1 -v last=5 $cases/loop_phase.txt $cases/loop_logic.txt
expect 0 -v figure=signs -v offset=0 -v aperture=14 -v first=1 -v last=5 $cases/loop_phase.txt $cases/loop_logic.txt
refuse -v figure=signs -v offset=0 -v aperture=2 -v first=1 -v last=6 $cases/loop_phase.txt $cases/loop_logic.txt
refuse -v figure=signs -v offset=0 -v aperture=2 -v first=1 -v last=4 $cases/loop_phase_gap.txt $cases/loop_logic.txt

# settled, drifting and swinging reads of the last 16 cycles
awk 'BEGIN { print "cycle time_s error_ps"; for (k = 0; k < 48; k++) print k, k * 2e-8, (k % 2 ? 10 : -10) }' > "$work/settled.txt"
awk 'BEGIN { print "cycle time_s error_ps"; for (k = 0; k < 48; k++) print k, k * 2e-8, 3 * k }' > "$work/drifting.txt"
awk 'BEGIN { print "cycle time_s error_ps"; for (k = 0; k < 48; k++) print k, k * 2e-8, (k % 2 ? 1 : -1) * (k < 32 ? 30 : 10) }' > "$work/swinging.txt"
expect "settled 0.000 20.000 20.000" -v figure=state -v last=16 "$work/settled.txt"
expect "drifting 48.000 45.000 45.000" -v figure=state -v last=16 "$work/drifting.txt"
expect "swinging 0.000 20.000 60.000" -v figure=state -v last=16 "$work/swinging.txt"
awk 'BEGIN { print "cycle time_s error_ps"; for (k = 0; k < 48; k++) print k, k * 2e-8, (k % 2 ? 32.5 : -32.5) + (k < 32 ? 0 : 22) }' > "$work/moved.txt"
expect "drifting 22.000 65.000 65.000" -v figure=state -v last=16 "$work/moved.txt"
awk 'BEGIN { print "cycle time_s error_ps"; for (k = 0; k < 48; k++) print k, k * 2e-8, (k % 2 ? 32.5 : -32.5) + (k < 32 ? 0 : 12) }' > "$work/moved_less.txt"
expect "settled 12.000 65.000 65.000" -v figure=state -v last=16 "$work/moved_less.txt"
refuse -v figure=state -v last=32 "$work/settled.txt"
awk 'NR == 1 || $1 >= 7' "$work/drifting.txt" > "$work/drifting_late.txt"
expect "drifting 48.000 45.000 45.000" -v figure=state -v last=16 "$work/drifting_late.txt"

# divided edges and oscillator edges per reference cycle, ratio 4: ref every 8 ns, out0 every
# 2 ns, div 0.1 ns after the out0 edge that ends each count
waves() {
    awk -v skip_div="${1:-}" -v glitch="${2:-}" 'function square(t, start, period) {
            x = (t - start) / period - int((t - start) / period + 10) + 10
            return x < 0.5 ? 1 : 0 }
        BEGIN { print "time v(ref) v(div) v(out0)"
            for (i = 0; i <= 1800; i++) {
                t = i * 0.05
                r = t >= 1 ? square(t, 1, 8) : 0
                d = t >= 1.1 ? square(t, 1.1, 8) : 0
                if (skip_div != "" && t >= 8 * skip_div && t < 8 * skip_div + 6) d = 0
                o = square(t, 0.1, 2)
                if (glitch != "" && t > 8 * glitch + 5.3 && t < 8 * glitch + 5.6) o = 1
                printf "%.9e %g %g %g\n", t * 1e-9, r, d, o } }'
}
waves > "$work/good.txt"
waves 4 > "$work/no_div.txt"
waves "" 6 > "$work/glitch.txt"
expect 0 -v figure=count -v threshold=0.5 -v ratio=4 -v first=1 -v last=7 "$work/good.txt"
expect 7 -v figure=count -v threshold=0.5 -v ratio=8 -v first=1 -v last=7 "$work/good.txt"
expect 2 -v figure=count -v threshold=0.5 -v ratio=4 -v first=1 -v last=7 "$work/no_div.txt"
expect 1 -v figure=count -v threshold=0.5 -v ratio=4 -v first=1 -v last=7 "$work/glitch.txt"
refuse -v figure=count -v threshold=0.5 -v ratio=4 -v first=1 -v last=12 "$work/good.txt"
expect "$(printf '2 1\n3 1\n4 0\n5 1')" -v figure=edges -v threshold=0.5 -v first=2 -v last=5 "$work/no_div.txt"
expect "$(printf '0 1\n1 1')" -v figure=edges -v threshold=0.5 -v first=0 -v last=1 "$work/good.txt"
refuse -v figure=edges -v threshold=0.5 -v first=0 -v last=12 "$work/good.txt"
refuse -v figure=count -v threshold=0.5 -v ratio=4 -v first=1 -v last=7 $cases/loop_phase.txt

# two-exponential fit of the dac settling
settling() {
    awk -v w="$1" -v fast="$2" -v slow="$3" 'BEGIN { n = split("0 1 2 5 10 20 50 100 200 500 1000", t, " ")
        for (i = 1; i <= n; i++) print t[i], w * exp(-t[i] / fast) + (1 - w) * exp(-t[i] / slow) }'
}
read -r weight fast slow < <(settling 0.6 2 100 | awk -v figure=settle -f $figures)
close "$weight" 0.6 0.05 "settle weight"
close "$fast" 2 0.1 "settle fast time"
close "$slow" 100 0.1 "settle slow time"
read -r weight fast slow < <(settling 0.25 10 300 | awk -v figure=settle -f $figures)
close "$weight" 0.25 0.1 "settle weight"
close "$fast" 10 0.1 "settle fast time"
close "$slow" 300 0.1 "settle slow time"
refuse -v figure=settle <(printf '0 1\n5 0.3x\n10 0.1\n')
refuse -v figure=settle <(printf '0 1\n5 0.3\n')
refuse -v figure=settle <(printf '0 1 2\n5 0.3\n10 0.1\n')

# the 800 MHz code between the codes either side of it
printf '0 700e6\n256 750e6\n512 790e6\n768 820e6\n' > "$work/codes.txt"
expect 597 -v figure=code -v target=800e6 "$work/codes.txt"
expect 128 -v figure=code -v target=725e6 "$work/codes.txt"
printf '0 820e6\n256 790e6\n512 750e6\n' > "$work/falling.txt"
expect 85 -v figure=code -v target=810e6 "$work/falling.txt"
expect 597.333 -v figure=code -v target=800e6 -v output=exact "$work/codes.txt"
expect 85.333 -v figure=code -v target=810e6 -v output=exact "$work/falling.txt"
expect 117188 -v figure=code -v target=800e6 -v output=slope "$work/codes.txt"
expect 195312 -v figure=code -v target=725e6 -v output=slope "$work/codes.txt"
expect -117188 -v figure=code -v target=810e6 -v output=slope "$work/falling.txt"
expect "597 6" -v figure=code -v target=800e6 -v output=start "$work/codes.txt"
expect "128 4" -v figure=code -v target=725e6 -v output=start "$work/codes.txt"
expect "85 6" -v figure=code -v target=810e6 -v output=start "$work/falling.txt"
expect "4 2" -v figure=code -v target=800e6 -v output=start <(printf '0 790e6\n4 800.5e6\n')
expect "1 0" -v figure=code -v target=800e6 -v output=start <(printf '0 790e6\n1 810e6\n')
refuse -v figure=code -v target=800e6 -v output=fraction "$work/codes.txt"
refuse -v figure=code -v target=900e6 -v output=start "$work/codes.txt"
refuse -v figure=code -v target=800e6 -v output=start <(printf '0 790e6\n4 8x0e6\n')
refuse -v figure=code -v target=900e6 -v output=slope "$work/codes.txt"
refuse -v figure=code -v target=900e6 "$work/codes.txt"
refuse -v figure=code -v target=800e6 <(printf '0 700e6\n512 790e6\n256 820e6\n')
refuse -v figure=code -v target=800e6 <(printf '0 700e6\n256 7x0e6\n')

# mean supply power: -1 mA for 10 ns, then -3 mA for 10 ns, at 1.8 V, with one 50 ps sample
# across the change
awk 'BEGIN { print "time i(vdd)"; for (i = 0; i <= 400; i++) { t = i * 5e-11; print t, (t < 10e-9 ? -1e-3 : -3e-3) } }' > "$work/supply.txt"
expect 1.800 -v figure=power -v from=0 -v to=9e-9 -v vdd=1.8 "$work/supply.txt"
expect 5.400 -v figure=power -v from=11e-9 -v to=20e-9 -v vdd=1.8 "$work/supply.txt"
expect 3.605 -v figure=power -v from=0 -v to=20e-9 -v vdd=1.8 "$work/supply.txt"
refuse -v figure=power -v from=0 -v to=30e-9 -v vdd=1.8 "$work/supply.txt"
refuse -v figure=power -v from=0 -v to=9e-9 -v vdd=1.8 "$work/good.txt"

echo "loop figures: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
