#!/bin/bash
set -euo pipefail

root=$PWD
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
measure=$root/build/model/measure
cosim=$root/build/cosim/loop_harness.so
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ratio=16
target=$((50 * ratio))e6
start_error_ps=-100
fast_codes=16

# reference edges: the first at 5 ns, then every 20 ns; rst_n rises at 30 ns
period=20e-9
first_edge=5e-9
reset_end=30e-9
# counted from the first edge with rst_n high (edge 0 at 45 ns), div_rst falls after edge 6,
# the held gear takes the decisions of edges 7 to 54 and tracking those of 55 to 110.
# tracking runs 56 cycles, not 40, because the tracking gear pulls in the held gear's
# limit cycle (about 60 ps) at one fine step a cycle, and the locked window must follow it
compare_edge=7
last_edge=110
locked_cycles=16

fail() { echo "loop: $*" >&2; exit 1; }
for file in "$measure" "$cosim" "$cells"; do
    [ -f "$file" ] || fail "$file is missing, run make all first"
done
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done

edge_time() {
    awk -v k="$1" -v p=$period -v f=$first_edge -v r=$reset_end 'BEGIN {
        zero = f + p * (int((r - f) / p) + 1)
        printf "%.6e", zero + k * p }'
}

bit() { echo $(( ($1 >> $2) & 1 )); }
level() { if [ "$1" = 1 ]; then echo "{vdd}"; else echo 0; fi; }

# common part of every deck: models, cells, supplies
preamble() {
    echo "$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/netlist/magvane.spice"
    echo ".include $cells"
    echo ".options method=trap"
    echo
    echo "vdd vdd 0 {vdd}"
    echo "vlogic vdd_logic 0 {vdd}"
    echo
    echo "* 100 fF phase loads"
    for i in $(seq 0 7); do
        echo "xload$i out$i 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
    done
}

# a kit buffer from a constant level onto an input of the ip
constant_input() {
    echo "vlevel_$1 level_$1 0 $(awk -v b="$2" -v v="$vdd" 'BEGIN { print b * v }')"
    echo "xdrive_$1 level_$1 0 0 vdd_logic vdd_logic $1 sky130_fd_sc_hd__buf_2"
}

frequency_of() {
    "$measure" freq "$1" --signal "v(out0)" --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --from "$2" \
        | awk '$1 == "frequency_hz" { print $3 }'
}

# oscillator tuning: the lock code of this corner
tune_deck=$dir/tune.sp
{
    preamble "magvane loop bench, oscillator tuning"
    echo
    constant_input pd 0
    for i in $(seq 0 10); do constant_input fine$i 0; done
    for i in $(seq 0 4); do constant_input band$i 0; done
    echo
    echo "xdco vdd 0 pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
    echo "+ band0 band1 band2 band3 band4 out0 out1 out2 out3 out4 out5 out6 out7 dco"
    echo
    echo "* a noiseless ring rests at its metastable point, so one pair starts apart"
    echo ".ic v(xdco.p0)=$vdd v(xdco.p4)=0"
    echo ".end"
} > "$tune_deck"

tune_log=$dir/tune.log
: > "$tune_log"
coproc TUNE { cd "$dir" && stdbuf -oL -eL ngspice -p "$tune_deck" 2>&1; }

send() {
    local line
    printf '%s\n' "$@" "echo @@ready@@" >&"${TUNE[1]}"
    while IFS= read -r line <&"${TUNE[0]}"; do
        echo "$line" >> "$tune_log"
        [ "$line" = "@@ready@@" ] && return 0
        if echo "$line" | grep -Eqi '^(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix|no such vector'; then
            fail "ngspice: $line (see $tune_log)"
        fi
    done
    fail "ngspice ended early (see $tune_log)"
}
send "set num_threads=1" "set wr_singlescale" "set wr_vecnames"

tuned() {
    local band=$1 fine=$2 commands=() i file=$dir/tune_$1_$2.txt hertz
    for i in $(seq 0 10); do commands+=("alter vlevel_fine$i dc=$(awk -v b="$(bit "$fine" "$i")" -v v="$vdd" 'BEGIN { print b * v }')"); done
    for i in $(seq 0 4); do commands+=("alter vlevel_band$i dc=$(awk -v b="$(bit "$band" "$i")" -v v="$vdd" 'BEGIN { print b * v }')"); done
    send "${commands[@]}" "tran 20p 40n 0 20p" "wrdata $file v(out0)" "destroy all"
    hertz=$(frequency_of "$file" 10n) || fail "no frequency at band $band fine $fine"
    [ -n "$hertz" ] || fail "no frequency at band $band fine $fine"
    echo "band $band fine $fine frequency $hertz" >&2
    rm -f "$file"
    echo "$hertz"
}

# band search at mid code, then the fine code by the secant rule
low=0
high=31
while [ $((high - low)) -gt 1 ]; do
    middle=$(( (low + high) / 2 ))
    if awk -v f="$(tuned $middle 1024)" -v t=$target 'BEGIN { exit !(f >= t) }'; then low=$middle; else high=$middle; fi
done
band=$low
code_a=768
code_b=1280
f_a=$(tuned $band $code_a)
f_b=$(tuned $band $code_b)
for attempt in 1 2; do
    code=$(awk -v a=$code_a -v b=$code_b -v fa="$f_a" -v fb="$f_b" -v t=$target 'BEGIN {
        c = a + (t - fa) * (b - a) / (fb - fa); c = int(c + 0.5); if (c < 0) c = 0; if (c > 2047) c = 2047; print c }')
    f_c=$(tuned $band "$code")
    code_a=$code_b
    f_a=$f_b
    code_b=$code
    f_b=$f_c
done
echo quit >&"${TUNE[1]}"
wait "$TUNE_PID" 2>/dev/null || true
lock_code=$code
awk -v f="$f_c" -v t=$target 'BEGIN { exit !(f > 0.995 * t && f < 1.005 * t) }' \
    || fail "band $band fine $lock_code gives $f_c Hz, not within 0.5% of $target"
preset=$((lock_code + fast_codes))
echo "lock code: band $band fine $lock_code ($f_c Hz); preset fine $preset" >&2

# closed loop deck, the reference delayed by shift seconds from the compared edge on
loop_deck() {
    local shift=$1 stop=$2 deck=$3 k t rise fall
    {
        preamble "magvane closed loop on transistors"
        echo
        echo "* reference, 100 ps edges behind 50 ohm and a kit clock buffer"
        printf "vref ref_source 0 pwl(0 0"
        for k in $(seq -3 $((last_edge + 2))); do
            t=$(edge_time "$k")
            [ "$k" -ge $compare_edge ] && t=$(awk -v t="$t" -v s="$shift" 'BEGIN { printf "%.6e", t + s }')
            rise=$(awk -v t="$t" 'BEGIN { printf "%.6e %.6e", t - 50e-12, t + 50e-12 }')
            fall=$(awk -v t="$t" -v p=$period 'BEGIN { printf "%.6e %.6e", t + p / 2 - 50e-12, t + p / 2 + 50e-12 }')
            [ "$(awk -v t="$t" 'BEGIN { print (t > 1e-10) }')" = 1 ] || continue
            set -- $rise $fall
            printf "\n+ %s 0 %s {vdd} %s {vdd} %s 0" "$1" "$2" "$3" "$4"
        done
        echo ")"
        echo "rref ref_source ref_in 50"
        echo "xref_buffer ref_in 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__clkbuf_4"
        echo "vrst rst_n 0 pwl(0 0 $reset_end 0 $(awk -v r=$reset_end 'BEGIN { print r + 1e-10 }') {vdd})"
        echo
        echo "* preset code as constant levels"
        for i in $(seq 0 4); do echo "vpreset_band$i preset_band$i 0 $(level "$(bit $band "$i")")"; done
        for i in $(seq 0 10); do echo "vpreset_fine$i preset_fine$i 0 $(level "$(bit $preset "$i")")"; done
        echo
        echo "* logic, with kit buffers at the boundary"
        echo ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p"
        echo ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p"
        echo ".model magvane_cosim d_cosim simulation=\"$cosim\" delay=100p"
        local analog_in="ref rst_n early_logic div_logic" digital_in="d_ref d_rst_n d_early d_div"
        for i in 4 3 2 1 0; do analog_in+=" preset_band$i"; digital_in+=" d_preset_band$i"; done
        for i in 10 9 8 7 6 5 4 3 2 1 0; do analog_in+=" preset_fine$i"; digital_in+=" d_preset_fine$i"; done
        local outputs="" i
        for i in 10 9 8 7 6 5 4 3 2 1 0; do outputs+=" fine$i"; done
        for i in 4 3 2 1 0; do outputs+=" band$i"; done
        for i in 4 3 2 1 0; do outputs+=" ratio$i"; done
        outputs+=" pd_logic div_rst lock lol cal_fail"
        echo "abridge_in [$analog_in] [$digital_in] logic_in"
        echo "alogic [$digital_in] [$(for name in $outputs; do printf ' d_%s' "$name"; done) ] magvane_cosim"
        echo "abridge_out [$(for name in $outputs; do printf ' d_%s' "$name"; done) ] [$(for name in $outputs; do printf ' logic_%s' "$name"; done) ] logic_out"
        for name in $outputs; do
            case $name in pd_logic|lock|lol|cal_fail) echo "cprobe_$name logic_$name 0 1f" ;;
                *) echo "xdrive_$name logic_$name 0 0 vdd_logic vdd_logic $name sky130_fd_sc_hd__buf_2" ;; esac
        done
        echo "xearly_buffer early 0 0 vdd_logic vdd_logic early_logic sky130_fd_sc_hd__buf_2"
        echo "xdiv_buffer div 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2"
        echo "* the run starts from preset voltages with the bias running, so pd is held low here;"
        echo "* the bias start-up has its own bench"
        constant_input pd 0
        echo
        echo "xdut vdd 0 ref pd div_rst fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
        echo "+ band0 band1 band2 band3 band4 ratio0 ratio1 ratio2 ratio3 ratio4 div early"
        echo "+ out0 out1 out2 out3 out4 out5 out6 out7 magvane"
        echo
        echo ".ic v(xdut.xdco.p0)=$vdd v(xdut.xdco.p4)=0"
        echo
        echo "* the loop's figures are tens of ps over 90 cycles, and a tighter tolerance doubles the run"
        echo ".options reltol=1e-3"
        echo
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "tran 20p $stop 0 20p"
        echo "wrdata $dir/$(basename "$deck" .sp).txt v(ref) v(div) i(vdd)"
        echo ".endc"
        echo ".end"
    } > "$deck"
}

error_at() {
    local table=$1 t
    t=$(awk -v t="$(edge_time "$2")" -v s="${3:-0}" 'BEGIN { printf "%.6e", t + s }')
    awk -v t="$t" 'NR > 1 { d = $2 - t; if (d < 0) d = -d; if (best == "" || d < best) { best = d; e = $3 } }
        END { if (best == "" || best > 1e-9) exit 1; print e }' "$table"
}

# short run to the first compared edge, to place the start error
loop_deck 0 "$(edge_time $((compare_edge + 2)))" "$dir/start.sp"
(cd "$dir" && ngspice -b start.sp > start.log 2>&1) || fail "ngspice failed on the start run (see $dir/start.log)"
grep -Eqi '^(error|fatal)|timestep too small|aborted' "$dir/start.log" && fail "ngspice error in $dir/start.log"
"$measure" phase "$dir/start.txt" --ref "v(ref)" --div "v(div)" --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    --last 2 --table "$dir/start_phase.txt" > /dev/null || fail "no divided edge in the start run"
start_error=$(error_at "$dir/start_phase.txt" $compare_edge) || fail "no phase error at edge $compare_edge in the start run"
shift_s=$(awk -v e="$start_error" -v s=$start_error_ps 'BEGIN { printf "%.6e", (e - s) * 1e-12 }')
echo "start run: error $start_error ps at edge $compare_edge; reference shifted by $shift_s s" >&2

# the whole run
# past the next reference edge, so that the last compared edge has divided edges on both sides
loop_deck "$shift_s" "$(awk -v t="$(edge_time $((last_edge + 1)))" -v s="$shift_s" 'BEGIN { printf "%.6e", t + s + 2e-9 }')" "$dir/loop.sp"
(cd "$dir" && ngspice -b loop.sp > loop.log 2>&1) || fail "ngspice failed on the loop run (see $dir/loop.log)"
grep -Eqi '^(error|fatal)|timestep too small|aborted' "$dir/loop.log" && fail "ngspice error in $dir/loop.log"
"$measure" phase "$dir/loop.txt" --ref "v(ref)" --div "v(div)" --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    --last $locked_cycles --table "$dir/loop_phase.txt" > "$dir/loop_measure.txt" || fail "phase measurement failed"
cat "$dir/loop_phase.txt" >&2

first=$(error_at "$dir/loop_phase.txt" $compare_edge "$shift_s") || fail "no phase error at edge $compare_edge"
echo "first compared error $first ps" >&2
last_time=$(awk -v t="$(edge_time $last_edge)" -v s="$shift_s" 'BEGIN { printf "%.6e", t + s }')
from_time=$(awk -v t="$(edge_time $((last_edge - locked_cycles + 1)))" -v s="$shift_s" 'BEGIN { printf "%.6e", t + s }')
awk -v a="$from_time" -v b="$last_time" 'NR > 1 && $2 > a - 1e-9 && $2 < b + 1e-9 { n++ } END { exit !(n == '$locked_cycles') }' \
    "$dir/loop_phase.txt" || fail "the last $locked_cycles reference cycles do not all have a divided edge"
lock_pp=$(awk -v a="$from_time" -v b="$last_time" 'NR > 1 && $2 > a - 1e-9 && $2 < b + 1e-9 {
        if (lo == "" || $3 < lo) lo = $3; if (hi == "" || $3 > hi) hi = $3 } END { printf "%.3f", hi - lo }' "$dir/loop_phase.txt")

# supply power over the locked cycles, with the logic at its budget until the flow gives it
end_time=$(awk -v t="$(edge_time $((last_edge + 1)))" -v s="$shift_s" 'BEGIN { printf "%.6e", t + s }')
analog_mw=$(awk -v a="$from_time" -v b="$end_time" -v v="$vdd" '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == "i(vdd)") c = i; next }
    $1 >= a && $1 <= b { if (n++) { s += (last + $c) / 2 * ($1 - t) } t = $1; last = $c }
    END { if (!c || n < 2) exit 1; printf "%.3f", -s / (b - a) * v * 1e3 }' "$dir/loop.txt") || fail "no supply current"
# power_mw waits for the logic's figure from OpenSTA. Until the flow exists the bench prints the
# analog part and the total with the logic at its 1.0 mW budget under names of their own, so that
# no estimate is judged as the power row.
logic_mw=1.0
echo "analog supply $analog_mw mW, logic estimate $logic_mw mW" >&2

echo "lock_pp_ps = $lock_pp"
echo "analog_power_mw = $analog_mw"
echo "estimated_power_mw = $(awk -v a="$analog_mw" -v l=$logic_mw 'BEGIN { printf "%.3f", a + l }')"
