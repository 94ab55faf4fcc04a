#!/bin/bash
set -euo pipefail

root=$PWD
measure=$root/build/model/measure
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
target=800e6
# 3 and 32 cycles against 4 and 40 moved the range by 0.02%, the fine step by 0.58 kHz and the 800 MHz
# code not at all (tt, 27 C), for a sixth less CPU
short_cycles=3
long_cycles=32
settle_cycles=2
window_cycles=20
steps_per_cycle=55
target_steps_per_cycle=80
step_at=10e-9
step_settle=20e-9
step_span=65e-9
final_skip=30e-9
supply_delta=0.05

fail() { echo "dco: $*" >&2; exit 1; }

# fine step figures from a table of band, from, to and step_hz
# A carry (to = from + 1) whose step does not rise gives the bang-bang loop a local wrong sign, so
# it is counted, while fine_step_khz takes the largest step of either sign.
step_figures() {
    awk 'NR == 1 { if ($0 != "band from to step_hz") { print "dco: no steps header in " FILENAME > "/dev/stderr"; bad = 1; exit 1 } next }
        {
            if (NF != 4 || $1 !~ /^[0-9]+$/ || $2 !~ /^[0-9]+$/ || $3 !~ /^[0-9]+$/ || $4 !~ /^-?[0-9]+(\.[0-9]+)?$/) {
                print "dco: unparsed steps line " NR ": " $0 > "/dev/stderr"; bad = 1; exit 1
            }
            step = $4 < 0 ? -$4 : $4
            if (worst == "" || step > worst) worst = step
            if ($3 == $2 + 1) {
                carries++
                if ($4 <= 0) { reversals++; print "dco: no rise from fine " $2 " to " $3 > "/dev/stderr" }
            }
        }
        END {
            if (bad) exit 1
            if (carries == 0) { print "dco: no carry in the steps table" > "/dev/stderr"; exit 1 }
            printf "fine_step_khz = %.2f\ncarry_reversals = %d\n", worst / 1e3, reversals
        }' "$1"
}
if [ "${1:-}" = --steps ]; then
    [ $# = 2 ] || fail "usage: dco.sh --steps FILE"
    step_figures "$2"
    exit
fi

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
[ -x "$measure" ] || fail "$measure is missing, build model/ first"
[ -f "$cells" ] || fail "$cells is missing"
source "$root/bench/ngspice.sh"

dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
inputs=(pd)
for i in $(seq 0 10); do inputs+=(fine$i); done
for i in $(seq 0 4); do inputs+=(band$i); done

deck=$dir/dco.sp
{
    echo "dco tuning"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/netlist/magvane.spice"
    echo ".include $cells"
    echo ".options method=trap klu"
    echo
    echo "vdd vdd 0 {vdd}"
    echo
    echo "* code inputs through kit inverters, each level source holding the complement"
    for name in "${inputs[@]}"; do
        echo "vlevel_$name level_$name 0 pwl(0 0 1 0)"
        echo "xdrive_$name level_$name 0 0 vdd vdd $name sky130_fd_sc_hd__inv_1"
    done
    echo
    echo "xdco vdd 0 pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
    echo "+ band0 band1 band2 band3 band4 out0 out1 out2 out3 out4 out5 out6 out7 dco"
    echo
    echo "* 100 fF loads"
    for i in $(seq 0 7); do
        echo "xload$i out$i 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
    done
    echo
    echo "* a simulator without noise keeps a symmetric ring at its metastable point, so one pair starts apart"
    echo ".ic v(xdco.p0)=$vdd v(xdco.p4)=0"
    echo
    echo ".control"
    echo "option noinit"
    echo "save v(out0)"
    echo ".endc"
    echo ".end"
} > "$deck"

# code levels, held or stepped at a time
# A bit that changes gets a 50 ps edge at its inverter input.
supply=$vdd
apply() {
    local first_band=$1 first_fine=$2 second_band=$3 second_fine=$4 at=$5 commands=() name bit a b
    commands+=("alter vdd dc=$supply")
    mapfile -t -O 1 commands < <(for name in "${inputs[@]}"; do
        case $name in
            pd) a=0; b=0 ;;
            fine*) bit=${name#fine}; a=$(( (first_fine >> bit) & 1 )); b=$(( (second_fine >> bit) & 1 )) ;;
            band*) bit=${name#band}; a=$(( (first_band >> bit) & 1 )); b=$(( (second_band >> bit) & 1 )) ;;
        esac
        echo "$name $a $b"
    done | awk -v v="$supply" -v t="$at" '{
        if ($2 == $3) level = sprintf("0 %g 1 %g", (1 - $2) * v, (1 - $2) * v)
        else level = sprintf("0 %g %g %g %g %g", (1 - $2) * v, t, (1 - $2) * v, t + 50e-12, (1 - $3) * v)
        print "alter @vlevel_" $1 "[pwl] = [ " level " ]" }')
    [ "${#commands[@]}" = $(( ${#inputs[@]} + 1 )) ] || fail "no levels for band $first_band fine $first_fine"
    ngspice_send "${commands[@]}"
}

# one transient, written for the measurement tool
transient() {
    local step=$1 stop=$2 file=$3
    ngspice_send "tran $step $stop 0 $step" "wrdata $file v(out0)" "destroy all"
    [ -s "$file" ] || fail "no waveform in $file"
}

# frequency between two times, with its cycle count
frequency_of() {
    local file=$1 from=$2 to=$3 result hertz count
    result=$("$measure" freq "$file" --signal "v(out0)" --threshold "$(awk -v v="$supply" 'BEGIN { print v / 2 }')" --from "$from" --to "$to") \
        || fail "measure failed on $file from $from to $to"
    hertz=$(echo "$result" | awk '$1 == "frequency_hz" { print $3 }')
    count=$(echo "$result" | awk '$1 == "cycles" { print $3 }')
    [ -n "$hertz" ] && [ -n "$count" ] || fail "no frequency in $file from $from to $to"
    echo "$hertz $count"
}

# held code, settle plus cycles at a guessed frequency
# A wrong guess (a band far from its neighbour) is retried once at the measured frequency, so that
# every run has its cycles and at least 50 steps a cycle. A fixed step may be given instead. Each
# worker keeps its runs in its own file, which the parent reads once the worker has ended.
declare -A frequency
runs=/dev/null
run() {
    local band=$1 fine=$2 cycles=$3 guess=$4 skip=${5:-} fixed=${6:-} attempt file period step start stop hertz count
    file=$dir/run_${band}_${fine}_${cycles}.txt
    apply "$band" "$fine" "$band" "$fine" 1
    for attempt in 1 2; do
        period=$(awk -v f="$guess" 'BEGIN { printf "%.6e", 1 / f }')
        step=${fixed:-$(awk -v p="$period" -v n=$steps_per_cycle 'BEGIN { printf "%.4e", p / n }')}
        start=${skip:-$(awk -v p="$period" -v n=$settle_cycles 'BEGIN { printf "%.6e", p * n }')}
        # on a whole number of steps: a stop a rounding residue past the last step ended one run at
        # tt in "Timestep too small"
        stop=$(awk -v s="$start" -v p="$period" -v m="$cycles" -v h="$step" \
            'BEGIN { n = int((s + p * (m * 1.1 + 1)) / h) + 1; printf "%.9e", n * h }')
        transient "$step" "$stop" "$file"
        measured=$(frequency_of "$file" "$start" "$stop")
        read -r hertz count <<< "$measured"
        if [ "$count" -ge "$cycles" ] && awk -v f="$hertz" -v g="$guess" 'BEGIN { exit !(f <= 1.1 * g) }'; then
            break
        fi
        [ "$attempt" = 1 ] || fail "band $band fine $fine ran $count cycles at $hertz Hz against a guess of $guess Hz"
        guess=$(awk -v f="$hertz" 'BEGIN { print f * 0.97 }')
    done
    frequency[$band,$fine,$cycles]=$hertz
    printf '%d %d %d %d %s %s\n' "$band" "$fine" "$cycles" "$count" "$hertz" "$supply" >> "$runs"
    echo "band $band fine $fine cycles $count frequency $hertz" >&2
    rm -f "$file"
}

# every run of the workers, back into the parent's table
collect() {
    local band fine cycles count hertz at
    while read -r band fine cycles count hertz at; do
        [ "$at" = "$vdd" ] || continue
        frequency[$band,$fine,$cycles]=$hertz
    done < <(cat "$@")
}

# workers side by side, one ngspice each; a failed worker fails the bench once both have ended
in_parallel() {
    local pids=() worker status=0
    for worker in "$@"; do
        ( $worker ) &
        pids+=($!)
    done
    for worker in "${pids[@]}"; do
        wait "$worker" || status=1
    done
    [ "$status" = 0 ] || fail "a worker failed (see $dir/*.log)"
}

# The band sweep runs at reltol 1e-3. Against 1e-4 it lowers a band's frequency by about 0.3%, far
# inside the range and overlap margins, in a third of the time. Every run about the target keeps 1e-4.
# Two workers take every other band. Two bands up is slower by up to two band steps (17% near band
# 0), so each guess is a little below the band before.
band_worker() {
    local first=$1 band probe count guess_low guess_high
    runs=$dir/runs_bands_$first.txt
    : > "$runs"
    ngspice_start "$deck" "$dir/dco_bands_$first.log"
    ngspice_send "option reltol=1e-3"

    # probe for the first guess
    apply "$first" 0 "$first" 0 1
    transient 10p 20n "$dir/probe_$first.txt"
    measured=$(frequency_of "$dir/probe_$first.txt" 5n 20n)
    read -r probe count <<< "$measured"
    rm -f "$dir/probe_$first.txt"

    guess_low=$probe
    guess_high=$(awk -v f="$probe" 'BEGIN { print f * 1.3 }')
    for band in $(seq "$first" 2 31); do
        run "$band" 0 $short_cycles "$guess_low"
        run "$band" 2047 $short_cycles "$guess_high"
        guess_low=$(awk -v f="${frequency[$band,0,$short_cycles]}" 'BEGIN { print 0.93 * f }')
        guess_high=$(awk -v f="${frequency[$band,2047,$short_cycles]}" 'BEGIN { print 0.93 * f }')
    done
    ngspice_stop
}
even_bands() { band_worker 0; }
odd_bands() { band_worker 1; }
in_parallel even_bands odd_bands
collect "$dir"/runs_bands_*.txt

table=$dir/bands.txt
echo "band low_hz high_hz" > "$table"
for band in $(seq 0 31); do
    [ -n "${frequency[$band,0,$short_cycles]:-}" ] && [ -n "${frequency[$band,2047,$short_cycles]:-}" ] \
        || fail "band $band has no frequency at both fine extremes"
    echo "$band ${frequency[$band,0,$short_cycles]} ${frequency[$band,2047,$short_cycles]}" >> "$table"
done
cat "$table" >&2

# range and overlap
awk 'NR > 1 {
        low[$1] = $2; high[$1] = $3; n = $1 + 1
        if (min == "" || $2 < min) min = $2
        if (max == "" || $3 > max) max = $3
    }
    END {
        worst = ""
        for (b = 0; b + 1 < n; b++) {
            span = high[b] - low[b]; next_span = high[b + 1] - low[b + 1]
            smaller = span < next_span ? span : next_span
            if (smaller <= 0) { print "dco: band " b " or " b + 1 " does not tune" > "/dev/stderr"; exit 1 }
            pct = 100 * (high[b + 1] - low[b]) / smaller
            if (worst == "" || pct < worst) worst = pct
        }
        printf "fmin_mhz = %.3f\nfmax_mhz = %.3f\noverlap_pct = %.2f\n", min / 1e6, max / 1e6, worst
    }' "$table"

# band whose 800 MHz code lies nearest mid-scale, and that code by linear interpolation
read -r chosen centre < <(awk -v t=$target 'NR > 1 && $2 <= t && $3 >= t {
        code = int(2047 * (t - $2) / ($3 - $2) + 0.5); distance = code > 1024 ? code - 1024 : 1024 - code
        if (best == "" || distance < best) { best = distance; band = $1; pick = code }
    }
    END { if (best != "") print band, pick }' "$table")
[ -n "${chosen:-}" ] || fail "no band spans $(awk -v t=$target 'BEGIN { print t / 1e6 }') MHz"
[ "$centre" -ge 512 ] && [ "$centre" -le 1535 ] || fail "the 800 MHz code $centre of band $chosen lies outside 512 to 1535"
echo "band $chosen holds 800 MHz near fine $centre" >&2

# one time step for every run about the target, so that the step error cancels
# At reltol 1e-4 the truncation-error control cut the step to about 8 ps, differently in each run, so
# trtol=1000 holds it fixed. With 80 steps a cycle the interpolated crossings move a 20-cycle window
# by up to 0.04 LSB (55 steps gave 0.13), and a carry step agrees within 0.1 kHz with reltol 1e-5.
fixed_step=$(awk -v f=$target -v n=$target_steps_per_cycle 'BEGIN { printf "%.4e", 1 / f / n }')
guess() { awk -v a="${frequency[$chosen,0,$short_cycles]}" -v b="${frequency[$chosen,2047,$short_cycles]}" -v c="$1" 'BEGIN { print a + (b - a) * c / 2047 }'; }
target_session() {
    runs=$dir/runs_$1.txt
    : > "$runs"
    ngspice_start "$deck" "$dir/dco_$1.log"
    ngspice_send "option reltol=1e-4 trtol=1000"
}

# code step about a held code, against the run held at its second code from time zero
# Each step run holds its first code from time zero, so it starts from that code's settled voltages.
step_stop=$(awk -v a=$step_at -v b=$step_settle -v c=$step_span 'BEGIN { printf "%.6e", a + b + c }')
window_start=$(awk -v a=$step_at -v b=$step_settle 'BEGIN { printf "%.6e", a + b }')
window=$(awk -v f=$target -v n=$window_cycles 'BEGIN { printf "%.6e", n / f }')
settle_step() {
    local first_band=$1 first_fine=$2 second_band=$3 second_fine=$4 final=$5 unit=$6 out=$7 file worst from to least
    file=$dir/step_${first_band}_${first_fine}_${second_band}_${second_fine}.txt
    apply "$first_band" "$first_fine" "$second_band" "$second_fine" $step_at
    transient "$fixed_step" "$step_stop" "$file"
    worst=0
    from=$window_start
    # the window is sized at 800 MHz, so a final far below it holds fewer than 20 cycles
    least=$(awk -v f="$final" -v w="$window" 'BEGIN { print int(0.95 * f * w) - 1 }')
    while awk -v f="$from" -v w="$window" -v s="$step_stop" 'BEGIN { exit !(f + w <= s) }'; do
        to=$(awk -v f="$from" -v w="$window" 'BEGIN { printf "%.6e", f + w }')
        measured=$(frequency_of "$file" "$from" "$to")
        read -r hertz count <<< "$measured"
        [ "$count" -ge "$least" ] || fail "$count cycles in a window of $file, $least expected"
        deviation=$(awk -v h="$hertz" -v f="$final" -v u="$unit" 'BEGIN { printf "%.4f", (h - f) / u }')
        echo "step $first_band,$first_fine to $second_band,$second_fine window from $from: $deviation LSB" >&2
        worst=$(awk -v d="$deviation" -v w="$worst" 'BEGIN { d = d < 0 ? -d : d; printf "%.4f", (d > w ? d : w) }')
        from=$(awk -v f="$from" -v w="$window" 'BEGIN { printf "%.6e", f + w / 2 }')
    done
    echo "$first_band $first_fine $second_band $second_fine $worst" >> "$out"
    rm -f "$file"
}

# unary segment boundaries over 32 cycles, and the 1024-code steps between them
# 512 and 1536 also end the 1024-code steps, so they and their neighbours skip the start as those
# finals do.
carries_worker() {
    local code span_lsb
    target_session carries
    : > "$dir/settle_carries.txt"
    for code in 1023 1024; do
        run "$chosen" "$code" $long_cycles "$(guess "$code")" "" "$fixed_step"
    done
    for code in 511 512 1535 1536; do
        run "$chosen" "$code" $long_cycles "$(guess "$code")" $final_skip "$fixed_step"
    done
    span_lsb=$(awk -v a="${frequency[$chosen,512,$long_cycles]}" -v b="${frequency[$chosen,1536,$long_cycles]}" 'BEGIN { printf "%.6g", (b - a) / 1024 }')
    awk -v b="$span_lsb" 'BEGIN { exit !(b > 0) }' || fail "the fine code does not raise the frequency from 512 to 1536"
    settle_step "$chosen" 512 "$chosen" 1536 "${frequency[$chosen,1536,$long_cycles]}" "$span_lsb" "$dir/settle_carries.txt"
    settle_step "$chosen" 1536 "$chosen" 512 "${frequency[$chosen,512,$long_cycles]}" "$span_lsb" "$dir/settle_carries.txt"
    ngspice_stop
}

# 8-code steps and a band step of 16 about the 800 MHz code, then the supply pushing there
low=$((centre - 4))
high=$((centre + 4))
other=$((chosen + 16 <= 31 ? chosen + 16 : chosen - 16))
steps_worker() {
    local code lsb sign
    target_session steps
    : > "$dir/settle_steps.txt"
    for code in $low $high; do
        run "$chosen" "$code" $long_cycles "$(guess "$code")" $final_skip "$fixed_step"
    done
    lsb=$(awk -v a="${frequency[$chosen,$low,$long_cycles]}" -v b="${frequency[$chosen,$high,$long_cycles]}" 'BEGIN { printf "%.6g", (b - a) / 8 }')
    awk -v a="$lsb" 'BEGIN { exit !(a > 0) }' || fail "the fine code does not raise the frequency about fine $centre"
    settle_step "$chosen" $low "$chosen" $high "${frequency[$chosen,$high,$long_cycles]}" "$lsb" "$dir/settle_steps.txt"
    settle_step "$chosen" $high "$chosen" $low "${frequency[$chosen,$low,$long_cycles]}" "$lsb" "$dir/settle_steps.txt"
    settle_step "$other" $high "$chosen" $high "${frequency[$chosen,$high,$long_cycles]}" "$lsb" "$dir/settle_steps.txt"

    for sign in 1 -1; do
        supply=$(awk -v v="$vdd" -v d=$supply_delta -v s=$sign 'BEGIN { printf "%.4f", v + s * d }')
        run "$chosen" "$centre" $short_cycles $target "" "$fixed_step"
        echo "$sign ${frequency[$chosen,$centre,$short_cycles]}" >> "$dir/pushed.txt"
    done
    ngspice_stop
}
: > "$dir/pushed.txt"
in_parallel carries_worker steps_worker
collect "$dir"/runs_carries.txt "$dir"/runs_steps.txt

# fine step across the major carries and as the average slope
steps=$dir/steps.txt
echo "band from to step_hz" > "$steps"
for code in 511 1023 1535; do
    echo "$chosen $code $((code + 1)) $(awk -v a="${frequency[$chosen,$code,$long_cycles]}" -v b="${frequency[$chosen,$((code + 1)),$long_cycles]}" 'BEGIN { printf "%.1f", b - a }')" >> "$steps"
done
echo "$chosen 0 2047 $(awk -v a="${frequency[$chosen,0,$short_cycles]}" -v b="${frequency[$chosen,2047,$short_cycles]}" 'BEGIN { printf "%.1f", (b - a) / 2047 }')" >> "$steps"
cat "$steps" >&2

step_figures "$steps"

settle=$dir/settle.txt
echo "from_band from_fine to_band to_fine worst_lsb" > "$settle"
cat "$dir/settle_steps.txt" "$dir/settle_carries.txt" >> "$settle"
cat "$settle" >&2
[ "$(wc -l < "$settle")" = 6 ] || fail "the settling table holds $(($(wc -l < "$settle") - 1)) steps, not 5"
awk 'NR > 1 && $5 > worst { worst = $5 } END { printf "dac_settle_lsb = %.3f\n", worst }' "$settle"

# supply pushing at the 800 MHz code
up=$(awk '$1 == 1 { print $2 }' "$dir/pushed.txt")
down=$(awk '$1 == -1 { print $2 }' "$dir/pushed.txt")
[ -n "$up" ] && [ -n "$down" ] || fail "no frequency at the pushed supplies"
awk -v up="$up" -v down="$down" -v d=$supply_delta \
    'BEGIN { printf "supply_pushing_pct_per_v = %.1f\n", 100 * (up - down) / ((up + down) / 2) / (2 * d) }'

# tuning curves for the plot, one block a band
{
    echo "band fine cycles frequency_hz"
    cat "$dir"/runs_*.txt | awk -v v="$vdd" '$6 == v { print $1, $2, $4, $5 }'
} > "$dir/tuning.txt"
awk 'NR > 1 { print $1, $2, $4 / 1e6 }' "$dir/tuning.txt" | sort -k1,1n -k2,2n -u \
    | awk 'BEGIN { print "# band fine frequency_mhz" } NR > 1 && $1 != band { print ""; print "" } { band = $1; print }' > "$dir/curves.txt"
