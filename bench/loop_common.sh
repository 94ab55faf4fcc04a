root=$PWD
dir=${SIGNOFF_DIR:-}
vdd=${SIGNOFF_VDD:-}
measure=$root/build/model/measure
model=$root/build/model/magvane_model
cosim=$root/build/cosim/loop_harness.so
cells=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
figures=$root/bench/loop_figures.awk
params=$dir/params.toml

fail() { echo "$(basename "$0" .sh): $*" >&2; exit 1; }
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$measure" "$cosim" "$cells" "$figures" "$root/bench/ngspice.sh" "$root/bench/characterise.sh"; do
    [ -f "$file" ] || fail "$file is missing, run make all first"
done
source "$root/bench/ngspice.sh"

# waveforms stay only while a run is read
cleanup() {
    [ -n "${ngspice_pid:-}" ] && kill "$ngspice_pid" 2> /dev/null
    [ -n "${characterise_pid:-}" ] && kill "$characterise_pid" 2> /dev/null && wait "$characterise_pid"
    [ -n "${transistor_pid:-}" ] && kill "$transistor_pid" 2> /dev/null && wait "$transistor_pid"
    [ -n "${settling_pid:-}" ] && kill "$settling_pid" 2> /dev/null && wait "$settling_pid"
    [ -n "${replay_pid:-}" ] && kill "$replay_pid" 2> /dev/null && wait "$replay_pid"
    rm -f "$dir"/*_wave.txt
}
trap cleanup EXIT

# reference edges: edge k at first_edge + k * period, rst_n rises before edge 0. the logic
# loads the preset on edge 5, releases div_rst on edge 6 and samples its first decision
# at edge 7. the divided clock's phase is set from edge 8 on, after that decision.
ratio=16
period=20e-9
first_edge=5e-9
first_decision=7

# transistor deck's tolerance and fixed step, under which the characterisation also reads the
# table about the target, so that the lock code holds in that deck. at trtol 1, which ngspice
# sets for xspice devices, the step follows the whole deck, and at reltol 1e-3 the ring in the
# loop ran 327 ppm below the same table read in the oscillator's own deck (tt). at a fixed
# 20 ps the two decks agree within 7 ppm and the run takes half the time.
transistor_reltol=1e-3
transistor_step=20e-12
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

window=16

edge_time() {
    awk -v k="$1" -v p=$period -v f=$first_edge -v s="${2:-0}" 'BEGIN { printf "%.6e", f + k * p + s }'
}


# the characterisation runs beside the bench. its table about the target, and with it the lock
# code, is written before its detector and code step end (table_lock_code), and the whole
# parameter file at its end (read_characterisation).
rm -f "$params" "$dir/characterise_failed"
( bash "$root/bench/characterise.sh" --target-reltol $transistor_reltol --target-fixed-step $transistor_step "$params" \
    || { touch "$dir/characterise_failed"; exit 1; } ) &
characterise_pid=$!

wait_for_file() {
    while [ ! -f "$1" ]; do
        [ ! -f "$dir/characterise_failed" ] || fail "characterisation failed"
        sleep 1
    done
}

# the 800 MHz code of a table of lines "fine hz", or another output of loop_figures' code
# figure (exact, slope or start) as the second argument
code_of_table() {
    awk -v figure=code -v target="$1" -v output="${2:-}" -f "$figures"
}

# band, lock code, slope and the held gear's start from the characterisation's table about the
# target, once it is written
table_lock_code() {
    local table=$dir/characterise/target.txt target exact
    wait_for_file "$dir/characterise/band.txt"
    wait_for_file "$table"
    table_band=$(cat "$dir/characterise/band.txt")
    target=$(awk -v n=$ratio 'BEGIN { print 50e6 * n }')
    table_code=$(awk '{ print $2, $3 }' "$table" | code_of_table "$target") \
        || fail "band $table_band does not reach the target in $table"
    exact=$(awk '{ print $2, $3 }' "$table" | code_of_table "$target" exact) || fail "no lock code in $table"
    table_slope=$(awk '{ print $2, $3 }' "$table" | code_of_table "$target" slope) || fail "no tuning slope in $table"
    read -r table_preset table_integral < <(awk '{ print $2, $3 }' "$table" | code_of_table "$target" start) \
        && [ "$table_preset" = "$table_code" ] || fail "no held gear start in $table"
    echo "lock code from the table about the target: band $table_band fine $exact, $table_slope Hz a code, so preset $table_code and integrator $table_integral/8" >&2
}

read_params() {
    python3 - "$params" << 'EOF' || fail "unreadable parameter file $params"
import sys, tomllib
with open(sys.argv[1], "rb") as handle:
    p = tomllib.load(handle)
def show(name, value):
    if isinstance(value, list):
        value = " ".join(repr(float(v)) for v in value)
    elif isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SystemExit(f"{name} is not a number")
    print(f"{name}='{value}'")
target, dac, divider, detector = p["target"], p["dac"], p["divider"], p["detector"]
if len(target["fine"]) != len(target["hz"]) or len(dac["time_ns"]) != len(dac["remaining"]):
    raise SystemExit("rows of unequal length in [target] or [dac]")
for name, value in [("band", target["band"]), ("target_hz", target["frequency_hz"]),
                    ("target_fine", target["fine"]), ("target_frequency", target["hz"]),
                    ("dac_delay_ns", dac["delay_ns"]), ("dac_time_ns", dac["time_ns"]),
                    ("dac_remaining", dac["remaining"]), ("divider_delay_ps", divider["delay_ps"]),
                    ("divider_high", divider["high_fraction"]), ("offset_ps", detector["offset_ps"]),
                    ("aperture_ps", detector["aperture_ps"])]:
    show(name, value)
EOF
}
# the whole parameter file, once the characterisation has ended
read_characterisation() {
    local status=0
    wait "$characterise_pid" || status=$?
    characterise_pid=
    [ "$status" = 0 ] || fail "characterisation failed"
    eval "$(read_params)"
    band=${band%.*}
    awk -v t="$target_hz" -v n=$ratio 'BEGIN { exit !(t == 50e6 * n) }' || fail "[target] is at $target_hz Hz, not at ratio $ratio"

    # the 800 MHz code in the target band
    lock_code=$(paste -d ' ' <(tr ' ' '\n' <<< "$target_fine") <(tr ' ' '\n' <<< "$target_frequency") \
        | code_of_table "$target_hz") || fail "band $band does not reach $target_hz Hz"
    echo "lock code: band $band fine $lock_code" >&2

    read -r settle_weight settle_fast_ns settle_slow_ns < <(paste -d ' ' \
        <(tr ' ' '\n' <<< "$dac_time_ns") <(tr ' ' '\n' <<< "$dac_remaining") | awk -v figure=settle -f "$figures") \
        || fail "no fit to the dac settling"
    echo "dac settling: $settle_weight with $settle_fast_ns ns, the rest with $settle_slow_ns ns" >&2
}

level() { awk -v b=$(( ($1 >> $2) & 1 )) -v v="$vdd" 'BEGIN { print b * v }'; }

# models, cells, supplies, the reference and the logic with its boundary
deck_common() {
    local title=$1 preset=$2 held=$3 integral=${5:-0} i analog_in digital_in outputs name
    echo "$title"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/netlist/magvane.spice"
    echo ".include $cells"
    echo ".options method=trap"
    echo
    echo "vdd vdd 0 {vdd}"
    echo "vlogic vdd_logic 0 {vdd}"
    echo
    echo "* reference, 100 ps edges behind 50 ohm and a kit clock buffer. vshift (in ns) delays"
    echo "* every later edge when it is altered in the low half of a cycle."
    echo "vshift shift 0 0"
    local x="(time - $first_edge - 1e-9 * v(shift) + 50p)"
    local w="($x - $period * floor($x / $period))"
    echo "bref ref_source 0 v = {vdd} * max(0, min(1, min($w / 100p, ($period / 2 + 100p - $w) / 100p)))"
    echo "rref ref_source ref_in 50"
    echo "xref_buffer ref_in 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__clkbuf_4"
    echo "vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})"
    echo "vheld held 0 $( [ "$held" = 1 ] && echo "{vdd}" || echo 0)"
    echo
    echo "* preset code"
    for i in $(seq 0 4); do echo "vpreset_band$i preset_band$i 0 $(level "$band" "$i")"; done
    for i in $(seq 0 10); do echo "vpreset_fine$i preset_fine$i 0 $(level "$preset" "$i")"; done
    for i in $(seq 0 3); do echo "vpreset_integral$i preset_integral$i 0 $(level "$integral" "$i")"; done
    echo
    echo "* logic in verilator, the decision and divided clock through kit buffers"
    echo ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p"
    echo ".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p"
    echo ".model magvane_cosim d_cosim simulation=\"$cosim\" delay=${4:-100p}"
    echo "xearly_buffer early 0 0 vdd_logic vdd_logic early_logic sky130_fd_sc_hd__buf_2"
    echo "xdiv_buffer div 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2"
    analog_in="ref rst_n early_logic div_logic held"
    for i in 4 3 2 1 0; do analog_in+=" preset_band$i"; done
    for i in 10 9 8 7 6 5 4 3 2 1 0; do analog_in+=" preset_fine$i"; done
    for i in 3 2 1 0; do analog_in+=" preset_integral$i"; done
    digital_in=$(for name in $analog_in; do printf ' d_%s' "$name"; done)
    outputs=""
    for i in 10 9 8 7 6 5 4 3 2 1 0; do outputs+=" code_fine$i"; done
    for i in 4 3 2 1 0; do outputs+=" code_band$i"; done
    for i in 4 3 2 1 0; do outputs+=" ratio$i"; done
    outputs+=" pd_logic div_rst lock lol cal_fail"
    echo "abridge_in [$analog_in ] [$digital_in ] logic_in"
    echo "alogic [$digital_in ] [$(for name in $outputs; do printf ' d_%s' "$name"; done) ] magvane_cosim"
    echo
    echo "* the logic sends each code bit as its difference from the preset"
    for i in $(seq 0 10); do
        echo "abridge_fine$i [d_code_fine$i] [logic_fine$i] logic_out"
        echo "xcode_fine$i logic_fine$i preset_fine$i 0 0 vdd_logic vdd_logic fine$i sky130_fd_sc_hd__xor2_1"
    done
}

deck_end() {
    echo
    echo ".save $1"
    echo ".end"
}

# oscillator and divider behavioural, fitted to the parameter file. phase counts
# oscillator cycles beyond the target frequency, and frequency is in MHz from it.
settling_deck() {
    local preset=$1 start_error_ps=$2 bits="" i codes="" delay_s
    deck_common "magvane loop bench, settling run" "$preset" 0 "$(awk -v d="$dac_delay_ns" 'BEGIN { printf "%.4gn", d }')"
    echo
    echo "* oscillator"
    for i in $(seq 0 10); do bits+=" + $((1 << i)) * v(fine$i)"; done
    echo "bcode code 0 v = (0$bits) / {vdd}"
    codes=$(paste -d ' ' <(tr ' ' '\n' <<< "$target_fine") <(tr ' ' '\n' <<< "$target_frequency") \
        | awk -v t="$target_hz" '{ printf "%s, %.6f, ", $1, ($2 - t) / 1e6 }')
    echo "bfinal final 0 v = pwl(v(code), ${codes%, })"
    echo "bfast 0 fast i = 1e-9 * (v(final) - v(fast)) / ${settle_fast_ns}n"
    echo "cfast fast 0 1n"
    echo "bslow 0 slow i = 1e-9 * (v(final) - v(slow)) / ${settle_slow_ns}n"
    echo "cslow slow 0 1n"
    echo "bphase 0 phase i = 1e-9 * 1e6 * ($settle_weight * v(fast) + (1 - $settle_weight) * v(slow))"
    echo "cphase phase 0 1n"
    echo
    echo "* divider, free running at ratio $ratio. its rising edge follows by delay_ps the"
    echo "* oscillator edge that ends a count, and the oscillator's phase is placed so that"
    echo "* the first decision sees about the start error."
    delay_s=$(awk -v d="$divider_delay_ps" 'BEGIN { printf "%.6e", d * 1e-12 - 40e-12 }')
    local start_cycles
    start_cycles=$(awk -v f="$target_hz" -v n=$ratio -v t="$(edge_time $first_decision "${start_error_ps}e-12")" -v d="$delay_s" \
        'BEGIN { c = f * (t - d); printf "%.6f", c - n * int(c / n) }')
    local u="((${target_hz} * (time - $delay_s) + v(phase) - $start_cycles) / $ratio)"
    local w="($u - floor($u))"
    echo "bdivider divider_out 0 v = {vdd} * max(0, min(1, min($w, $divider_high - $w) * $ratio / ($target_hz * 80p)))"
    echo "xdivider_buffer divider_out 0 0 vdd_logic vdd_logic div sky130_fd_sc_hd__buf_2"
    echo
    echo "* detector on transistors, with the div route of the top level"
    echo "xsaff vdd 0 ref div early saff"
    echo "cdiv_wire div 0 10f"
    echo
    echo "* the phase integrates a current into a capacitor, which has no operating point of its own"
    echo ".ic v(phase)=0"
    deck_end "v(ref) v(div)"
}

# every analog block on transistors
transistor_deck() {
    local preset=$1 held=$2 integral=${3:-0} i name
    deck_common "magvane loop bench, transistor run" "$preset" "$held" "" "$integral"
    for i in $(seq 0 4); do
        echo "abridge_band$i [d_code_band$i] [logic_band$i] logic_out"
        echo "xcode_band$i logic_band$i preset_band$i 0 0 vdd_logic vdd_logic band$i sky130_fd_sc_hd__xor2_1"
    done
    for name in ratio4 ratio3 ratio2 ratio1 ratio0 div_rst; do
        echo "abridge_$name [d_$name] [logic_$name] logic_out"
        echo "xdrive_$name logic_$name 0 0 vdd_logic vdd_logic $name sky130_fd_sc_hd__buf_2"
    done
    echo "* the run starts from the preset's settled voltages with the bias running, so pd"
    echo "* is held low. the bias start-up has its own bench."
    echo "vlevel_pd level_pd 0 0"
    echo "xdrive_pd level_pd 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2"
    echo
    echo "* 100 fF phase loads"
    for i in $(seq 0 7); do
        echo "xload$i out$i 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
    done
    echo
    echo "xdut vdd 0 ref pd div_rst fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
    echo "+ band0 band1 band2 band3 band4 ratio0 ratio1 ratio2 ratio3 ratio4 div early"
    echo "+ out0 out1 out2 out3 out4 out5 out6 out7 magvane"
    echo
    echo "* a noiseless ring rests at its metastable point, so one pair starts apart"
    echo ".ic v(xdut.xdco.p0)=$vdd v(xdut.xdco.p4)=0"
    echo
    echo "* the loop's figures are tens of ps, and a tighter tolerance doubles the run. the step"
    echo "* is held at the largest (xtrtol in the run), and the lock code comes from a table read"
    echo "* under the same options."
    echo ".options reltol=$transistor_reltol"

    deck_end "v(ref) v(div) v(out0) i(vdd)"
}


# the time of the divided edge nearest reference edge k, as t_div - t_ref in ps
divided_error() {
    local k=$1 name=$2 t_ref t_div
    ngspice_send "meas tran ${name}_ref when v(ref)=$threshold rise=1 td=$(edge_time "$k" -5e-9)" \
        "meas tran ${name}_div when v(div)=$threshold rise=1 td=$(edge_time "$k" -10e-9)"
    t_ref=$(ngspice_value "${name}_ref")
    t_div=$(ngspice_value "${name}_div")
    awk -v r="$t_ref" -v d="$t_div" -v e="$(edge_time "$k")" 'BEGIN {
        if (r < e - 1e-9 || r > e + 1e-9 || d > r + 10e-9) exit 1
        printf "%.3f", (d - r) * 1e12 }' || fail "no divided edge near reference edge $k"
}

ngspice_value() {
    local value
    ngspice_send "print $1"
    value=$(grep -E "^$1 += " "$ngspice_log" | tail -n 1 | awk '{ print $3 }')
    [ -n "$value" ] || fail "ngspice gave no value for $1"
    echo "$value"
}

# pause in the low half of the cycle after edge k, where neither shift puts an edge.
# breakpoints are deleted by number, because delete all also drops the saved vectors.
stop_number=
pause_after() {
    local k=$1 shift_ns=$2
    [ -n "$stop_number" ] && ngspice_send "delete $stop_number"
    ngspice_send "stop when time > $(edge_time "$k" "$(awk -v s="$shift_ns" 'BEGIN { print (s > 0 ? s : 0) * 1e-9 + 11e-9 }')")" "status"
    stop_number=$(grep -E '^[0-9]+ +stop when' "$ngspice_log" | tail -n 1 | awk '{ print $1 }')
    [ -n "$stop_number" ] || fail "ngspice listed no breakpoint"
}

# run past edge last + 1, with the reference shifted after the first decision so that the
# error from edge first_decision + 1 on is target_ps, and by step_ps more after step_edge.
# a deck with an oscillator on transistors runs at the fixed step of the table about the
# target (fixed given), which xtrtol allows, as ngspice holds trtol at 1 for xspice devices.
run_loop() {
    local deck=$1 target_ps=$2 step_edge=$3 step_ps=$4 last=$5 vectors=$6 largest_step=$7 fixed=${8:-} start shift_ns
    local started=$SECONDS
    ngspice_start "$deck" "${deck%.sp}.log"
    [ -z "$fixed" ] || ngspice_send "set xtrtol=1000"
    pause_after $first_decision 0
    ngspice_send "tran $largest_step $(edge_time $((last + 1)) 10e-9) 0 $largest_step"
    start=$(divided_error $first_decision first)
    # a run started before the characterisation's end takes the detector's offset from the
    # parameter file here
    if [ "$target_ps" = offset ]; then
        wait_for_file "$params"
        eval "$(read_params)"
        target_ps=$offset_ps
    fi
    shift_ns=$(awk -v e="$start" -v t="$target_ps" 'BEGIN { printf "%.6f", (e - t) / 1000 }')
    awk -v s="$shift_ns" 'BEGIN { exit !(s > -8 && s < 8) }' || fail "start error $start ps is out of reach"
    echo "$(basename "$deck"): $start ps at edge $first_decision, the reference shifted by $shift_ns ns" >&2
    pause_after $first_decision "$shift_ns"
    ngspice_send "resume" "alter vshift dc=$shift_ns"
    if [ "$step_edge" -gt 0 ]; then
        pause_after $((step_edge - 1)) "$(awk -v s="$shift_ns" -v d="$step_ps" 'BEGIN { print s + d / 1000 }')"
        ngspice_send "resume"
        shift_ns=$(awk -v s="$shift_ns" -v d="$step_ps" 'BEGIN { printf "%.6f", s + d / 1000 }')
        ngspice_send "alter vshift dc=$shift_ns"
    fi
    ngspice_send "delete $stop_number" "resume"
    stop_number=
    ngspice_send "wrdata ${deck%.sp}_wave.txt $vectors"
    ngspice_stop
    { echo "edge early fine band integral lock lol div_rst reg_write reg_addr reg_wdata"
      grep -ao 'logic_cycle [-0-9 ]*' "${deck%.sp}.log" | cut -d ' ' -f 2-; } > "${deck%.sp}_logic.txt"
    [ "$(wc -l < "${deck%.sp}_logic.txt")" -gt $((last + 1)) ] || fail "the logic printed too few cycles in $deck"
    "$measure" phase "${deck%.sp}_wave.txt" --ref "v(ref)" --div "v(div)" --threshold "$threshold" \
        --last $window --table "${deck%.sp}_phase.txt" > /dev/null || fail "phase measurement failed on $deck"
    echo "$(basename "$deck"): $(( (SECONDS - started + 30) / 60 )) minutes" >&2
}

# one line a cycle: error, code and lock, for the log and the plot
cycle_table() {
    awk 'NR == FNR { if (FNR > 1) error[$1] = $3; next }
        FNR == 1 { print "cycle error_ps fine integral lock"; next }
        $1 in error { printf "%d %.3f %d %d %d\n", $1, error[$1], $3, $5, $6 }' "$1_phase.txt" "$1_logic.txt" > "$1_cycles.txt"
}

# lock_pp_ps and locked_cycles over the last cycles up to edge last, with a settled read
lock_readout() {
    local run=$1 last=$2 label=$3 first lock_pp locked state drift pp pp_before
    cat "${run}_cycles.txt" >&2
    first=$((last - window + 1))
    lock_pp=$(awk -v figure=window -v first=$first -v last="$last" -f "$figures" "${run}_phase.txt") \
        || fail "no phase error in the last $window cycles of the $label"
    locked=$(awk -v figure=locked -v first=$first -v last="$last" -f "$figures" "${run}_logic.txt") \
        || fail "no lock readout in the $label"
    read -r state drift pp pp_before < <(awk -v k="$last" 'NR == 1 || $1 <= k' "${run}_phase.txt" \
        | awk -v figure=state -v last=$window -f "$figures") || fail "no settled read of the $label"
    echo "$label: $state over its last $window cycles (mean moved $drift ps, $pp ps peak to peak, $pp_before ps before), lock high in $locked of them" >&2
    if [ "$state" = drifting ]; then
        echo "$label: not locked, the error drifts" >&2
    fi
    echo "lock_pp_ps = $lock_pp"
    echo "locked_cycles = $locked"
}
