#!/bin/bash
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
measure=$root/build/model/measure
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
target=800e6
short_cycles=6
long_cycles=200
settle_cycles=3

fail() { echo "dco: $*" >&2; exit 1; }
[ -x "$measure" ] || fail "$measure is missing, build model/ first"
[ -f "$cells" ] || fail "$cells is missing"
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done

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
    echo ".options method=trap"
    echo
    echo "vdd vdd 0 {vdd}"
    echo
    echo "* code inputs through kit buffers"
    for name in "${inputs[@]}"; do
        echo "vlevel_$name level_$name 0 0"
        echo "xdrive_$name level_$name 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"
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
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo ".endc"
    echo ".end"
} > "$deck"

log=$dir/dco.log
: > "$log"
coproc SIM { cd "$dir" && stdbuf -oL -eL ngspice -p "$deck" 2>&1; }

# send commands and wait for their marker, failing on any simulator error
send() {
    local line
    printf '%s\n' "$@" "echo @@ready@@" >&"${SIM[1]}"
    while IFS= read -r line <&"${SIM[0]}"; do
        echo "$line" >> "$log"
        [ "$line" = "@@ready@@" ] && return 0
        if echo "$line" | grep -Eqi '^(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix|no such vector'; then
            fail "ngspice: $line (see $log)"
        fi
    done
    fail "ngspice ended early (see $log)"
}

# band and fine code to dc levels
apply() {
    local band=$1 fine=$2 commands=() i
    for i in $(seq 0 10); do commands+=("alter vlevel_fine$i dc=$(( (fine >> i) & 1 ? 1 : 0 ))*$vdd"); done
    for i in $(seq 0 4); do commands+=("alter vlevel_band$i dc=$(( (band >> i) & 1 ? 1 : 0 ))*$vdd"); done
    send "${commands[@]}"
}

# one transient of settle plus cycles at a guessed frequency, measured by the tool
# A wrong guess (a band far from its neighbour) is retried once at the measured frequency, so that
# every run has its cycles and at least 50 steps a cycle.
declare -A frequency
run() {
    local band=$1 fine=$2 cycles=$3 guess=$4 attempt file period step start stop result hertz count
    file=$dir/run_${band}_${fine}_${cycles}.txt
    apply "$band" "$fine"
    for attempt in 1 2; do
        period=$(awk -v f="$guess" 'BEGIN { printf "%.6e", 1 / f }')
        step=$(awk -v p="$period" 'BEGIN { printf "%.4e", p / 55 }')
        start=$(awk -v p="$period" -v n=$settle_cycles 'BEGIN { printf "%.6e", p * n }')
        stop=$(awk -v p="$period" -v n=$settle_cycles -v m="$cycles" 'BEGIN { printf "%.6e", p * (n + m * (m > 50 ? 1.06 : 1.15) + 2) }')
        send "tran $step $stop 0 $step" "wrdata $file v(out0)" "destroy all"
        [ -s "$file" ] || fail "no waveform for band $band fine $fine"
        result=$("$measure" freq "$file" --signal "v(out0)" --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --from "$start") \
            || fail "measure failed for band $band fine $fine"
        hertz=$(echo "$result" | awk '$1 == "frequency_hz" { print $3 }')
        count=$(echo "$result" | awk '$1 == "cycles" { print $3 }')
        [ -n "$hertz" ] && [ -n "$count" ] || fail "no frequency for band $band fine $fine"
        if [ "$count" -ge "$cycles" ] && awk -v f="$hertz" -v g="$guess" 'BEGIN { exit !(f <= 1.1 * g) }'; then
            break
        fi
        [ "$attempt" = 1 ] || fail "band $band fine $fine ran $count cycles at $hertz Hz against a guess of $guess Hz"
        guess=$(awk -v f="$hertz" 'BEGIN { print f * 0.97 }')
    done
    frequency[$band,$fine,$cycles]=$hertz
    printf '%d %d %d %s\n' "$band" "$fine" "$count" "$hertz" >> "$dir/tuning.txt"
    echo "band $band fine $fine cycles $count frequency $hertz" >&2
    rm -f "$file"
}

echo "band fine cycles frequency_hz" > "$dir/tuning.txt"

# probe for the first guess
apply 0 0
send "tran 10p 20n 0 10p" "wrdata $dir/probe.txt v(out0)" "destroy all"
probe=$("$measure" freq "$dir/probe.txt" --signal "v(out0)" --from 5n | awk '$1 == "frequency_hz" { print $3 }') \
    || fail "the ring does not start at band 0"
[ -n "$probe" ] || fail "the ring does not start at band 0"

# every band at both fine extremes
guess_low=$probe
guess_high=$(awk -v f="$probe" 'BEGIN { print f * 1.3 }')
for band in $(seq 0 31); do
    run "$band" 0 $short_cycles "$guess_low"
    run "$band" 2047 $short_cycles "$guess_high"
    guess_low=${frequency[$band,0,$short_cycles]}
    guess_high=${frequency[$band,2047,$short_cycles]}
done

table=$dir/bands.txt
echo "band low_hz high_hz" > "$table"
for band in $(seq 0 31); do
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

# fastest band whose span holds the target
chosen=$(awk -v t=$target 'NR > 1 && $2 <= t && $3 >= t { print $1; exit }' "$table")
[ -n "$chosen" ] || fail "no band spans $(awk -v t=$target 'BEGIN { print t / 1e6 }') MHz"

# unary segment boundaries and the ends, 200 cycles each
carries=(511 1023 1535)
low=${frequency[$chosen,0,$short_cycles]}
high=${frequency[$chosen,2047,$short_cycles]}
for code in 0 2047 "${carries[@]}" $(for code in "${carries[@]}"; do echo $((code + 1)); done); do
    run "$chosen" "$code" $long_cycles "$(awk -v a="$low" -v b="$high" -v c="$code" 'BEGIN { print a + (b - a) * c / 2047 }')"
done
echo quit >&"${SIM[1]}"
wait "$SIM_PID" || true

steps=$dir/steps.txt
echo "band from to step_hz" > "$steps"
for code in "${carries[@]}"; do
    echo "$chosen $code $((code + 1)) $(awk -v a="${frequency[$chosen,$code,$long_cycles]}" -v b="${frequency[$chosen,$((code + 1)),$long_cycles]}" 'BEGIN { printf "%.1f", b - a }')" >> "$steps"
done
echo "$chosen 0 2047 $(awk -v a="${frequency[$chosen,0,$long_cycles]}" -v b="${frequency[$chosen,2047,$long_cycles]}" 'BEGIN { printf "%.1f", (b - a) / 2047 }')" >> "$steps"
cat "$steps" >&2

# tuning curves for the plot, one block a band
awk 'NR > 1 { print $1, $2, $4 / 1e6 }' "$dir/tuning.txt" | sort -k1,1n -k2,2n -u \
    | awk 'BEGIN { print "# band fine frequency_mhz" } NR > 1 && $1 != band { print ""; print "" } { band = $1; print }' > "$dir/curves.txt"

# fine step
awk 'NR > 1 { step = $4 < 0 ? -$4 : $4; if (worst == "" || step > worst) worst = step; if ($4 <= 0) print "dco: no rise from fine " $2 " to " $3 > "/dev/stderr" }
    END { printf "fine_step_khz = %.2f\n", worst / 1e3 }' "$steps"
