#!/bin/bash
set -euo pipefail

root=$PWD
fail() { echo "characterise: $*" >&2; exit 1; }

usage="usage: bash bench/characterise.sh PARAMS_PATH [--noise] [--target-reltol R] [--target-fixed-step SECONDS]"
params=""
noise=0
target_reltol=""
target_step=""
while [ $# -gt 0 ]; do
    case $1 in
        --noise) noise=1; shift ;;
        --target-reltol) [ $# -ge 2 ] || fail "$usage"; target_reltol=$2; shift 2 ;;
        --target-fixed-step) [ $# -ge 2 ] || fail "$usage"; target_step=$2; shift 2 ;;
        -*) fail "unknown option $1" ;;
        *) [ -z "$params" ] || fail "one parameter file only"; params=$1; shift ;;
    esac
done
[ -n "$params" ] || fail "$usage"
for value in $target_reltol $target_step; do
    awk -v v="$value" 'BEGIN { exit !(v ~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ && v > 0) }' || fail "$value is not a positive number"
done

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
vdd=$SIGNOFF_VDD
measure=$root/build/model/measure
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
response=$root/bench/response.awk
for file in "$measure" "$cells" "$response" "$root/bench/ngspice.sh" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || fail "$file is missing"
done
if [ "$noise" = 1 ]; then
    [ -f "$root/bench/noise.sh" ] || fail "bench/noise.sh is missing, so the noise table can't be written"
fi
source "$root/bench/ngspice.sh"
source "$root/bench/dco_instance.sh"

work=$SIGNOFF_DIR/characterise
rm -rf "$work"
mkdir -p "$work"
# the detector deck's waveform, one file a session
wave=$work/detector.txt

target=800e6
reference_period=20e-9
clock_frequency=800e6
step_codes=64
# the divider's ratio while the detector is read: the loop bench's transistor run divides by 16, and
# the model's own detector stays at the divider's test ratio of 4
detector_ratio=4
[ -z "$target_step" ] || detector_ratio=16
reset_band=16
reset_fine=1024
target_codes="0 256 512 768 1024 1280 1536 1792 2047"
tuning_codes="0 1024 2047"
step_grid="0 1 2 5 10 20 50 100 200 500 1000"

# cycles a point: the period is within 0.1% three cycles after the initial condition
settle_cycles=3
tuning_cycles=2
target_cycles=8

# a band whose chain read the band two above it below 70% of the target lies at least 20% below
# the target at mid code, where calibration never keeps it, so it is read for one cycle after two.
# those bands moved by at most 270 ppm at tt and 320 at ss, inside the 400 ppm of the read's own
# numerics. the fast bands start more slowly in cycles, and read that way bands 0 and 5 came 870 and
# 365 ppm fast at tt.
far_fraction=0.7
far_settle_cycles=2
far_cycles=1

# the band table, the code step and the start read within 400 ppm of a converged step at
# reltol 1e-3 and a hundredth of a period, in two thirds of the time that the header's
# reltol takes at a fiftieth, which reads 550 ppm slow. the step and the start are read
# against their own settled frequency. the table about the target says its settings below.
read_reltol=1e-3
read_steps_per_cycle=100

# the table about the target is read once the ring and dac have settled. three cycles in, the
# ring still runs about 100 ppm (one fine LSB) fast, and the loop bench's lock code comes from here.
# the model takes only the table's shape, which a start error common to every code leaves alone,
# so its table skips half as long.
target_skip=20e-9
model_target_skip=10e-9
steps_per_cycle=50

level() { awk -v b="$1" -v v="$vdd" 'BEGIN { print b * v }'; }
bit() { echo $(( ($1 >> $2) & 1 )); }

preamble() {
    echo "$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/netlist/magvane.spice"
    echo ".include $cells"
    echo ".options method=trap klu noinit"
    echo
    echo "vdd vdd 0 {vdd}"
    echo "vlogic vdd_logic 0 {vdd}"
}

# kit buffer from an alterable level
driven_input() {
    echo "vlevel_$1 level_$1 0 $(level "$2")"
    echo "xdrive_$1 level_$1 0 0 vdd_logic vdd_logic $1 sky130_fd_sc_hd__buf_2"
}


# oscillator at constant codes
static_deck() {
    {
        preamble "magvane characterisation, oscillator at constant codes"
        echo
        driven_input pd 0
        for i in $(seq 0 10); do driven_input fine$i 0; done
        for i in $(seq 0 4); do driven_input band$i 0; done
        echo
        dco_instance
        echo ".save v(out0)"
        echo ".end"
    } > "$1"
}

set_codes() {
    local band=$1 fine=$2 commands=() i
    for i in $(seq 0 10); do commands+=("alter vlevel_fine$i dc=$(level "$(bit "$fine" "$i")")"); done
    for i in $(seq 0 4); do commands+=("alter vlevel_band$i dc=$(level "$(bit "$band" "$i")")"); done
    ngspice_send "${commands[@]}"
}

# frequency at one code, retried once at the measured frequency when the guess ran too few cycles
frequency_at() {
    local band=$1 fine=$2 cycles=$3 guess=$4 skip=${5:-} fixed_step=${6:-} attempt period step from stop
    local file=$work/point_$1_$2.txt result hertz count
    set_codes "$band" "$fine"
    for attempt in 1 2 3; do
        period=$(awk -v f="$guess" 'BEGIN { printf "%.6e", 1 / f }')
        step=${fixed_step:-$(awk -v p="$period" -v n=$steps_per_cycle 'BEGIN { printf "%.4e", p / n }')}
        from=${skip:-$(awk -v p="$period" -v s=$settle_cycles 'BEGIN { printf "%.6e", p * s }')}
        stop=$(awk -v f="$from" -v p="$period" -v c="$cycles" 'BEGIN { printf "%.6e", f + p * (c + 1.2) }')
        ngspice_send "tran $step $stop 0 $step" "wrdata $file v(out0)" "destroy all"

        # a guess far too high leaves too few edges to measure, so the next one is far lower
        if ! result=$("$measure" freq "$file" --signal "v(out0)" --threshold "$(level 0.5)" \
            --from "$from"); then
            [ "$attempt" -lt 3 ] || fail "no frequency at band $band fine $fine"
            guess=$(awk -v f="$guess" 'BEGIN { print 0.4 * f }')
            continue
        fi
        hertz=$(echo "$result" | awk '$1 == "frequency_hz" { print $3 }')
        count=$(echo "$result" | awk '$1 == "cycles" { print $3 }')
        [ -n "$hertz" ] && [ -n "$count" ] || fail "no frequency at band $band fine $fine"
        [ "$count" -ge "$cycles" ] && break
        [ "$attempt" -lt 3 ] || fail "band $band fine $fine ran $count cycles at $hertz Hz"
        guess=$(awk -v f="$hertz" 'BEGIN { print 0.97 * f }')
    done
    rm -f "$file"
    point="$band $fine $hertz"
}

# one chain of the band table: every other band at one code, in the open static deck, each
# point guessed from the band two below. the chain's file is replaced whole after each point, so
# that the band and the start can be taken from the table's first bands without a torn line.
chain() {
    local first=$1 fine=$2 out=$3 band guess=600e6 steps_per_cycle=$read_steps_per_cycle
    local whole_settle=$settle_cycles settle_cycles cycles previous="" status
    ngspice_send "option reltol=$read_reltol"
    : > "$out.part"
    for band in $(seq "$first" 2 31); do
        settle_cycles=$whole_settle
        cycles=$tuning_cycles
        status=0
        far_band "$previous" "$band" "$fine" || status=$?
        [ $status != 2 ] || fail "band $band fine $fine follows a garbled frequency $previous"
        if [ $status = 0 ]; then
            settle_cycles=$far_settle_cycles
            cycles=$far_cycles
        fi
        frequency_at "$band" "$fine" $cycles "$guess"
        previous=${point##* }
        echo "$point" >> "$out.part"
        cp "$out.part" "$out.copy"
        mv "$out.copy" "$out"
        # two bands up is slower by up to two band steps, so the guess runs a little long
        guess=$(echo "$point" | awk '{ print 0.85 * $3 }')
    done
    rm -f "$out.part"
}

# whether a chain reads BAND at FINE short, from the frequency of the band two above it (none for
# the chain's first band): status 0 short, 1 whole, 2 for a frequency that is not a number. the
# start is read against the reset codes, so they are read whole.
far_band() {
    [ -n "$1" ] || return 1
    [ "$2 $3" != "$reset_band $reset_fine" ] || return 1
    awk -v f="$1" -v t=$target -v r=$far_fraction 'BEGIN {
        if (f !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/) exit 2
        exit !(f < r * t) }'
}

# the band that calibration keeps: nearest to the target at mid code, moved once toward the centre
# when the target's code lies outside 512 to 1535
choose_band() {
    awk -v t=$target '
        { f[$1, $2] = $3; if ($1 > bands) bands = $1 }
        END {
            best = ""
            for (b = 0; b <= bands; b++) {
                d = f[b, 1024] - t; d = d < 0 ? -d : d
                if (best == "" || d < nearest) { best = b; nearest = d }
            }
            b = best
            low = f[b, 0]; middle = f[b, 1024]; high = f[b, 2047]
            code = t < middle ? 1024 * (t - low) / (middle - low) : 1024 + 1023 * (t - middle) / (high - middle)
            if (code > 1535 && b > 0) b--
            if (code < 512 && b < bands) b++
            print b
        }' "$1"
}

# choose_band's band from the table's first bands, or nothing (status 1) while they can't give it.
# the mid codes must fall band by band over the bands read from band 0, and the last of them lie
# below the target, so that every later band, being slower still, lies further from it. the band
# is then checked against choose_band on the whole table.
early_band() {
    awk -v t=$target -v bands=31 '
        NF != 3 || $3 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ { garbled = 1; exit 1 }
        { f[$1, $2] = $3 }
        END {
            if (garbled) exit 1
            for (last = 0; (last, 1024) in f; last++)
                if (last > 0 && f[last, 1024] >= f[last - 1, 1024]) exit 1
            last--
            if (last < 0 || f[last, 1024] >= t) exit 1
            for (b = 0; b <= last; b++) {
                d = f[b, 1024] - t; d = d < 0 ? -d : d
                if (b == 0 || d < nearest) { best = b; nearest = d }
            }
            b = best
            if (!((b, 0) in f) || !((b, 2047) in f)) exit 1
            low = f[b, 0]; middle = f[b, 1024]; high = f[b, 2047]
            code = t < middle ? 1024 * (t - low) / (middle - low) : 1024 + 1023 * (t - middle) / (high - middle)
            if (code > 1535 && b > 0) b--
            if (code < 512 && b < bands) b++
            if (!((b, 0) in f) || !((b, 1024) in f) || !((b, 2047) in f)) exit 1
            print b
        }' "$1"
}

# the same band from a few reads, as the logic's calibration searches at mid code: binary over the
# bands, where a higher band is slower, then the neighbour across the target, keeping the nearer
# (the lower on a tie). read_point BAND FINE leaves the frequency in hertz, and each point is read
# once. the band's three tuning codes then move it as in choose_band, and the moved band's codes
# are read too, since the parameter file holds the final band's row.
search_band() {
    local best=0 trial bit first first_hz low middle high fine
    declare -A reads=()
    for bit in 4 3 2 1 0; do
        trial=$((best | 1 << bit))
        read_once "$trial" 1024
        faster "$hertz" && best=$trial
    done
    first=$trial
    first_hz=$hertz
    if faster "$first_hz"; then band=$((first == 31 ? 31 : first + 1)); else band=$((first - 1)); fi
    read_once "$band" 1024
    band=$(awk -v a="$first_hz" -v b="$hertz" -v first=$first -v other=$band -v t=$target 'BEGIN {
        da = a > t ? a - t : t - a; db = b > t ? b - t : t - b
        print (db < da || (db == da && other < first)) ? other : first }')

    read_once "$band" 0
    low=$hertz
    read_once "$band" 1024
    middle=$hertz
    read_once "$band" 2047
    high=$hertz
    band=$(awk -v b="$band" -v low="$low" -v middle="$middle" -v high="$high" -v t=$target 'BEGIN {
        code = t < middle ? 1024 * (t - low) / (middle - low) : 1024 + 1023 * (t - middle) / (high - middle)
        if (code > 1535 && b > 0) b--
        if (code < 512 && b < 31) b++
        print b }')
    for fine in 0 1024 2047; do read_once "$band" "$fine"; done
}

read_once() {
    local key="$1 $2"
    [ -n "${reads[$key]:-}" ] || { read_point "$1" "$2"; reads[$key]=$hertz; }
    hertz=${reads[$key]}
}

faster() { awk -v f="$1" -v t=$target 'BEGIN { exit !(f >= t) }'; }

# one point of search_band in the open static deck. the guess lies a few percent below the
# frequency, from the nearest band read at mid code, with 2 to 6% between bands and the fine
# range from 0.89 to 1.08 of mid code.
read_point() {
    local band=$1 fine=$2 steps_per_cycle=$read_steps_per_cycle guess="" key nearest=""
    if [ "$fine" != 1024 ]; then
        guess=$(awk -v f="${reads[$band 1024]}" -v c="$fine" 'BEGIN { print (c == 0 ? 0.84 : 1.01) * f }')
    else
        for key in "${!reads[@]}"; do
            [ "${key#* }" = 1024 ] || continue
            if [ -z "$nearest" ] || [ $(( (${key% *} - band) ** 2 )) -lt $(( (nearest - band) ** 2 )) ]; then
                nearest=${key% *}
            fi
        done
        guess=$(awk -v f="${reads[$nearest 1024]:-}" -v m="${nearest:-16}" -v b="$band" 'BEGIN {
            if (f == "") { print 450e6; exit }
            print 0.95 * f * (b > m ? 1.06 ^ (m - b) : 1.02 ^ (m - b)) }')
    fi
    frequency_at "$band" "$fine" $tuning_cycles "$guess"
    echo "$point" >> "$work/tuning.txt.part"
    hertz=${point##* }
}

# target's fine code by interpolation
target_code() {
    awk -v t=$target '{ code[NR] = $2; f[NR] = $3 }
        END {
            for (i = 1; i < NR; i++)
                if ((f[i] - t) * (f[i + 1] - t) <= 0) {
                    c = code[i] + (t - f[i]) * (code[i + 1] - code[i]) / (f[i + 1] - f[i])
                    printf "%d\n", c + 0.5; exit
                }
            exit 1
        }' "$1"
}

target_table() {
    local band=$1 out=$2 fine guess low high code codes

    # the model takes from this table only its shape between the band table's codes (the
    # fraction of the way from one to the next), so it is read under the band table's numerics,
    # reltol 1e-3 and a hundredth of a period, which read the ring a few hundred ppm slow at
    # every code alike. the loop bench gives its transistor deck's reltol and fixed step
    # instead, since its lock code is read from the table's own frequencies, which move by
    # hundreds of ppm with both, and by a few ppm between the two decks.
    local steps_per_cycle=$read_steps_per_cycle skip=$target_skip
    [ -n "$target_step" ] || skip=$model_target_skip
    if [ -n "$target_step" ]; then
        ngspice_send "option trtol=1000"
    fi
    ngspice_send "option reltol=${target_reltol:-1e-3}"
    low=$(awk -v b="$band" '$1 == b && $2 == 0 { print $3 }' "$work/tuning.txt")
    high=$(awk -v b="$band" '$1 == b && $2 == 2047 { print $3 }' "$work/tuning.txt")
    : > "$out.part"
    for fine in $target_codes; do
        guess=$(awk -v a="$low" -v b="$high" -v c="$fine" 'BEGIN { print 0.97 * (a + (b - a) * c / 2047) }')
        frequency_at "$band" "$fine" $target_cycles "$guess" "$skip" "$target_step"
        echo "$point" >> "$out.part"
    done

    # the codes either side of the target's code
    code=$(target_code "$out.part") || fail "band $band does not reach $target Hz"
    for fine in $code $((code + 1)); do
        guess=$(awk -v a="$low" -v b="$high" -v c="$fine" 'BEGIN { print 0.97 * (a + (b - a) * c / 2047) }')
        frequency_at "$band" "$fine" $target_cycles "$guess" "$skip" "$target_step"
        echo "$point" >> "$out.part"
    done
    # written whole, as the loop bench reads it as soon as it appears
    sort -k2,2n -u "$out.part" > "$out.sorted"
    mv "$out.sorted" "$out"
    rm -f "$out.part"

    # the loop bench's held gear moves the code by up to ten below the target's code and six above,
    # where the table's straight line from the point 160 codes below missed the ring by 11 to 18 ppm
    # at ss. these codes go to the model alone, after the loop bench has taken its lock code.
    [ -n "$target_step" ] || return 0
    : > "$work/target_near.txt.part"
    for fine in $(seq $((code - 10)) 2 $((code + 6))); do
        [ "$fine" -ge 0 ] && [ "$fine" -le 2047 ] && [ "$fine" != "$code" ] || continue
        guess=$(awk -v a="$low" -v b="$high" -v c="$fine" 'BEGIN { print 0.97 * (a + (b - a) * c / 2047) }')
        frequency_at "$band" "$fine" $target_cycles "$guess" "$skip" "$target_step"
        echo "$point" >> "$work/target_near.txt.part"
    done
    mv "$work/target_near.txt.part" "$work/target_near.txt"
}

# fine code step on a reference edge
# Kit flip-flops stand for the logic's code register, each started in its old state by its set or
# reset. The run reads 130 ns past the edge, then continues in 100 ns pieces until the last
# 50 ns move less than half an LSB, or up to 1 us, and the grid stops where the run does. A
# 50 ns window resolves about a tenth of an LSB, so a tenth let the simulator's own noise add
# a piece at random.
step_response() {
    local band=$1 from=$2 to=$3 settled=$4 out=$5 deck=$work/step.sp i kind pin old new
    local period edge stop step file=$work/step.txt piece end before_step latest earlier grid="" g
    period=$(awk -v f="$settled" 'BEGIN { printf "%.6e", 1 / f }')
    edge=$(awk -v p="$period" 'BEGIN { printf "%.6e", 16 * p }')
    stop=$(awk -v e="$edge" 'BEGIN { printf "%.6e", e + 1.06e-6 }')
    step=$(awk -v p="$period" -v n=$read_steps_per_cycle 'BEGIN { printf "%.4e", p / n }')
    {
        preamble "magvane characterisation, fine code step"
        echo
        echo "* reference, 100 ps edges behind 50 ohm and a kit clock buffer"
        echo "vref ref_source 0 pwl(0 0 $(awk -v e="$edge" 'BEGIN { printf "%.6e 0 %.6e", e - 50e-12, e + 50e-12 }') {vdd})"
        echo "rref ref_source ref_in 50"
        echo "xref_buffer ref_in 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__clkbuf_4"
        echo "vinit init 0 pwl(0 0 1n 0 1.1n {vdd})"
        echo
        echo "* code register"
        for i in $(seq 0 10); do
            old=$(bit "$from" "$i")
            new=$(bit "$to" "$i")
            if [ "$old" = 1 ]; then kind=dfstp_1; else kind=dfrtp_1; fi
            echo "vnext_fine$i next_fine$i 0 $(level "$new")"
            echo "xregister_fine$i ref next_fine$i init 0 0 vdd_logic vdd_logic q_fine$i sky130_fd_sc_hd__$kind"
            echo "xdrive_fine$i q_fine$i 0 0 vdd_logic vdd_logic fine$i sky130_fd_sc_hd__buf_2"
        done
        driven_input pd 0
        for i in $(seq 0 4); do driven_input band$i "$(bit "$band" "$i")"; done
        echo
        dco_instance
        echo ".save v(out0) v(ref)"
        echo ".end"
    } > "$deck"
    ngspice_start "$deck" "$work/step.log"
    end=$(awk -v e="$edge" 'BEGIN { printf "%.6e", e + 130e-9 }')
    ngspice_send "option reltol=$read_reltol" "stop when time > $end" "tran $step $stop 0 $step"
    ngspice_send "wrdata $file v(out0) v(ref)"
    before_step=$("$measure" freq "$file" --signal "v(out0)" \
        --threshold "$(level 0.5)" --from "$(awk -v e="$edge" -v p="$period" 'BEGIN { print e - 9 * p }')" --to "$edge" \
        | awk '$1 == "frequency_hz" { print $3 }') || fail "no frequency before the step"
    for piece in $(seq 1 8); do
        latest=$("$measure" freq "$file" --signal "v(out0)" --threshold "$(level 0.5)" \
            --from "$(awk -v t="$end" 'BEGIN { print t - 50e-9 }')" | awk '$1 == "frequency_hz" { print $3 }')
        earlier=$("$measure" freq "$file" --signal "v(out0)" --threshold "$(level 0.5)" \
            --from "$(awk -v t="$end" 'BEGIN { print t - 100e-9 }')" --to "$(awk -v t="$end" 'BEGIN { print t - 50e-9 }')" \
            | awk '$1 == "frequency_hz" { print $3 }')
        [ -n "$latest" ] && [ -n "$earlier" ] || fail "no frequency in the step response"
        echo "step: $piece piece(s), $before_step Hz before, $earlier then $latest Hz" >&2
        awk -v a="$earlier" -v b="$latest" -v f="$before_step" -v n=$step_codes 'BEGIN {
            d = b - a; s = (b - f) / n; exit !(d * d < (0.5 * s) * (0.5 * s)) }' && break
        [ "$piece" -lt 8 ] || break
        end=$(awk -v t="$end" 'BEGIN { printf "%.6e", t + 100e-9 }')
        ngspice_send "delete all" "stop when time > $end" "resume" "wrdata $file v(out0) v(ref)"
    done
    ngspice_stop
    for g in $step_grid; do
        awk -v g="$g" -v e="$edge" -v t="$end" 'BEGIN { exit !(e + g * 1e-9 <= t - 25e-9) }' && grid+=" $g"
    done
    awk -f "$response" -v mode=step -v vdd="$vdd" -v before=8 -v after=16 -v grid="$grid" "$file" > "$out" \
        || fail "no step response (see $file)"
    rm -f "$file"
}

# oscillator start after pd falls, at the reset codes
# The fraction is taken against the frequency at the same codes from the operating point. The run
# continues in 100 ns pieces until the last 50 ns move less than 0.1%, or up to 2 us.
start_response() {
    local settled=$1 out=$2 deck=$work/start.sp i piece step file=$work/start.txt end latest earlier
    step=$(awk -v f="$settled" -v n=$read_steps_per_cycle 'BEGIN { printf "%.4e", 1 / f / n }')
    {
        preamble "magvane characterisation, oscillator start"
        echo
        echo "vpd_source pd_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)"
        echo "xdrive_pd pd_source 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2"
        for i in $(seq 0 10); do driven_input fine$i "$(bit $reset_fine "$i")"; done
        for i in $(seq 0 4); do driven_input band$i "$(bit $reset_band "$i")"; done
        echo
        dco_instance
        echo ".save v(out0) v(pd)"
        echo ".end"
    } > "$deck"
    ngspice_start "$deck" "$work/start.log"
    ngspice_send "option reltol=$read_reltol" "stop when time > 200n" "tran $step 2.005u 0 $step"
    end=200
    for piece in $(seq 1 19); do
        ngspice_send "wrdata $file v(out0) v(pd)"
        latest=$("$measure" freq "$file" --signal "v(out0)" --threshold "$(level 0.5)" --from "$((end - 50))e-9" \
            | awk '$1 == "frequency_hz" { print $3 }') || latest=""
        earlier=$("$measure" freq "$file" --signal "v(out0)" --threshold "$(level 0.5)" --from "$((end - 100))e-9" \
            --to "$((end - 50))e-9" | awk '$1 == "frequency_hz" { print $3 }') || earlier=""
        echo "start: ${end} ns, $earlier then $latest Hz against $settled Hz" >&2
        if [ -n "$latest" ] && [ -n "$earlier" ] \
            && awk -v a="$earlier" -v b="$latest" 'BEGIN { d = (b - a) / b; exit !(d * d < 1e-6) }'; then
            break
        fi
        end=$((end + 100))
        [ "$end" -le 2000 ] || break
        ngspice_send "delete all" "stop when time > ${end}n" "resume"
    done
    ngspice_stop
    awk -f "$response" -v mode=start -v vdd="$vdd" -v settled="$settled" -v spacing=10 "$file" > "$out" \
        || fail "no start-up response (see $file)"
    awk -F ' = ' '$1 == "fraction" { gsub(/[][]/, "", $2); n = split($2, v, ", ")
        printf "start: the oscillator ends at %s of its frequency from the operating point\n", v[n] }' "$out" >&2
    rm -f "$file"
}

# divider and detector, the reference edges as parameters
# Given the loop bench's numerics, the deck takes the transistor run's options, and its clock and
# reference set no breakpoints, as the ring and reference there set none. A pwl reference moved
# the offset by 2 ps at ss, as each breakpoint moves the fixed step's grid.
detector_deck() {
    local deck=$1 period x w k
    period=$(awk -v f=$clock_frequency 'BEGIN { printf "%.6e", 1 / f }')
    {
        preamble "magvane characterisation, divider and detector"
        echo ".param ratio=4 edge1=100n edge2=105n edge3=110n edge4=115n clock_start=1n"
        if [ -n "$target_step" ]; then
            echo ".options trtol=1000"
            [ -z "$target_reltol" ] || echo ".options reltol=$target_reltol"
        fi
        echo
        echo "* a ring-like edge into a phase buffer with its 100 fF load"
        if [ -n "$target_step" ]; then
            # braces are pasted into a b source as bare text, so each is bracketed
            x="(time - ({clock_start}))"
            w="($x - $period * floor($x / $period))"
            echo "bclock clock_source 0 v = {vdd} * max(0, min(1, min($w / 150p, ($period / 2 + 150p - $w) / 150p)))"
        else
            echo "vclock clock_source 0 pulse(0 {vdd} 1n 150p 150p $(awk -v p="$period" 'BEGIN { printf "%.4e %.4e", p / 2 - 150e-12, p }'))"
        fi
        echo "rclock clock_source phase 50"
        echo "xphase vdd 0 phase out0 buffer"
        echo "xload out0 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
        echo
        echo "vratio0 level_ratio0 0 {vdd*(ratio - 2*floor(ratio/2))}"
        echo "vratio1 level_ratio1 0 {vdd*(floor(ratio/2) - 2*floor(ratio/4))}"
        echo "vratio2 level_ratio2 0 {vdd*(floor(ratio/4) - 2*floor(ratio/8))}"
        echo "vratio3 level_ratio3 0 {vdd*(floor(ratio/8) - 2*floor(ratio/16))}"
        echo "vratio4 level_ratio4 0 {vdd*floor(ratio/16)}"
        for i in $(seq 0 4); do
            echo "xdrive_ratio$i level_ratio$i 0 0 vdd_logic vdd_logic ratio$i sky130_fd_sc_hd__buf_2"
        done
        echo "vrst rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)"
        echo "xdrive_rst rst_source 0 0 vdd_logic vdd_logic div_rst sky130_fd_sc_hd__buf_2"
        echo "xdivider vdd 0 out0 ratio0 ratio1 ratio2 ratio3 ratio4 div_rst div divider"
        echo
        if [ -n "$target_step" ]; then
            # a fifth edge at the node edge_at (in ns), which can be altered while a run is stopped, and
            # time as a node, to stop on without a breakpoint
            echo "vedge edge_at 0 1e6"
            echo "btime time_ns 0 v = time * 1e9"
            echo "bref ref_source 0 v = {vdd} * (0"
            for k in 1 2 3 4; do
                echo "+ + max(0, min(1, (time - ({edge$k-50p})) / 100p)) - max(0, min(1, (time - ({edge$k+1.45n})) / 100p))"
            done
            echo "+ + max(0, min(1, (time - (v(edge_at) * 1n - 50p)) / 100p)) - max(0, min(1, (time - (v(edge_at) * 1n + 1.45n)) / 100p))"
            echo "+ )"
        else
            echo "vref ref_source 0 pwl(0 0"
            for k in 1 2 3 4; do
                echo "+ {edge$k-50p} 0 {edge$k+50p} {vdd} {edge$k+1.45n} {vdd} {edge$k+1.55n} 0"
            done
            echo "+ )"
        fi
        echo "rref ref_source ref_in 50"
        echo "xref_buffer ref_in 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__clkbuf_4"
        echo "xsaff vdd 0 ref div early saff"
        echo
        echo "* logic inputs and wiring"
        echo "xearly_buffer early 0 0 vdd_logic vdd_logic early_logic sky130_fd_sc_hd__buf_2"
        echo "xdiv_buffer div 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2"
        echo "cdiv_wire div 0 10f"
        echo
        echo "* the sr latch has a metastable point, so it starts at early=0"
        echo ".nodeset v(early)=0"
        if [ -n "$target_step" ]; then
            echo ".save v(out0) v(div) v(ref) v(early) v(time_ns)"
        else
            echo ".save v(out0) v(div) v(ref) v(early)"
        fi
        echo ".end"
    } > "$deck"
}

# one run of the detector deck
detector_run() {
    local stop=$1 step=${target_step:-$detector_step}
    shift
    [ -z "$target_step" ] || set -- "alterparam clock_start=${clock_start:-1e-9}" "alterparam ratio=$detector_ratio" "$@"
    ngspice_send "$@" "reset" "tran $step $stop 0 $step" "wrdata $wave v(out0) v(div) v(ref) v(early)" "destroy all"
}

# crossings of a column at half vdd
crossings() {
    awk -v column="$2" -v h="$(level 0.5)" -v direction="${3:-rise}" 'NR > 1 {
        t = $1; v = $column
        if (NR > 2 && direction == "rise" && pv < h && v >= h) printf "%.9e\n", pt + (h - pv) * (t - pt) / (v - pv)
        if (NR > 2 && direction == "fall" && pv >= h && v < h) printf "%.9e\n", pt + (h - pv) * (t - pt) / (v - pv)
        pt = t; pv = v }' "$1"
}

value_at() {
    awk -v column="$2" -v at="$3" 'NR > 1 && $1 >= at { print $column; found = 1; exit } END { exit !found }' "$1"
}

# in the open detector deck
# At the loop bench's fixed step the flip moves by a few ps with the edges' place on the step's
# grid, which the transistor run does not control, so it is read at eight places an eighth of a step
# apart. The offset is the mean flip, and the aperture spans every flip. Four places a quarter step
# apart left a flip of the ss transistor run 0.35 ps beyond the span they read.
# For the loop bench the divider runs at the transistor run's ratio of 16: at ratio 4 the flip at
# ss read about 1.1 ps earlier (23.2 to 23.4 ps against 24.4 to 24.5 at two places), and the ss
# transistor run on 26b4bc0 decided early 23.95 ps after the reference.
# The first place bisects the whole grid in the worker's session. The other seven start from its
# flips in four sessions of their own beside it, places k and k + 4 in one, since the transistor run
# waits at its first decision for the offset. Each session of the kit's models takes about 360 MB,
# so seven at each of three corners beside the model bench's characterisations came within 5 GB of
# the machine's 24. Each place starts its own run from reset, so it reads the same flip in any
# session and order.
detector_sessions=4
detector() {
    local out=$1 place places=() pids=() status=0 file fall rise session last
    flips=()
    if [ -n "$target_step" ]; then
        mapfile -t places < <(awk -v s="$target_step" 'BEGIN { for (i = 0; i < 8; i++) printf "%.6e\n", 1e-9 + i * s / 8 }')
    else
        places=(1e-9)
    fi
    last=$((${#places[@]} - 1))
    detector_place "${places[0]}" "$work/place_0.txt" "$([ $last = 0 ] && echo "$work/clock_to_q.txt")"
    read -r -a flips < "$work/place_0.txt"
    ngspice_stop
    for session in $(seq 1 $((last < detector_sessions ? last : detector_sessions))); do
        ( ngspice_start "$work/detector.sp" "$work/detector_$session.log"
          wave=$work/detector_$session.txt
          for place in $(seq "$session" "$detector_sessions" "$last"); do
              detector_place "${places[place]}" "$work/place_$place.txt" "$([ "$place" = $last ] && echo "$work/clock_to_q.txt")"
          done
          ngspice_stop ) &
        pids+=($!)
    done
    for place in "${pids[@]}"; do
        wait "$place" || status=1
    done
    [ "$status" = 0 ] || fail "a place of the detector failed (see $work/detector_*.log)"
    # the caller's divider run takes a session of its own, as it did the first place's
    ngspice_start "$work/detector.sp" "$work/detector.log"
    for place in $(seq 1 "$last"); do
        read -r -a file < "$work/place_$place.txt" && [ ${#file[@]} = 2 ] || fail "no flips from place $place"
        flips+=("${file[@]}")
    done
    read -r fall rise < "$work/clock_to_q.txt" || fail "no clock to q"
    {
        printf '%s\n' "${flips[@]}" | awk '{ s += $1; if (NR == 1 || $1 < low) low = $1; if (NR == 1 || $1 > high) high = $1 }
            END { printf "offset_ps = %.3f\naperture_ps = %.3f\n", 1e12 * s / NR, 1e12 * (high - low) }'
        echo "clk_to_q_ps = $(awk -v a="$fall" -v b="$rise" 'BEGIN { printf "%.1f", 1e12 * (a > b ? a : b) }')"
    } > "$out"
    echo "detector: q falls $fall, rises $rise" >&2
}

# the skews at the flips after early and after late with the clock from clock_start, as a line
# "skew1 skew0" in a file, and with a third argument, the clock to q 50 ps either side of the
# flips (falling after early, rising after late) as "fall rise" in that file
detector_place() {
    local clock_start=$1 out=$2 q_out=${3:-} rises r middle1 middle0 skew1 skew0 fall rise
    local t1 t2 t3 t4 q2 q4 side open decide decided=()
    local span=() low=() high=() middle=() moving=() pin_low=() pin_high=() q=() pin=()
    if [ -n "$target_step" ]; then
        decide=cycle_decision
        cycles_begin "$clock_start"
    else
        decide=serial_decisions

        # divided edges, and the reference buffer's delay from an edge placed before them
        detector_run 25n "alterparam edge1=3n" "alterparam edge2=70n" "alterparam edge3=80n" "alterparam edge4=90n"
        mapfile -t rises < <(crossings "$wave" 3)
        [ "${#rises[@]}" -ge 4 ] || fail "the divider gives ${#rises[@]} edges in the first run at ratio $detector_ratio"
        r=("${rises[@]:0:4}")
        ref_delay=$(crossings "$wave" 4 | awk '{ printf "%.6e", $1 - 3e-9; exit }')
        [ -n "$ref_delay" ] || fail "no reference edge"
    fi

    bisect_flips
    middle1=$(awk -v a="$(cell_skew "${low[1]}")" -v b="$(cell_skew "${high[1]}")" 'BEGIN { printf "%.6e", (a + b) / 2 }')
    middle0=$(awk -v a="$(cell_skew "${low[0]}")" -v b="$(cell_skew "${high[0]}")" 'BEGIN { printf "%.6e", (a + b) / 2 }')
    skew1=$(awk -v a="${pin_low[1]}" -v b="${pin_high[1]}" 'BEGIN { printf "%.6e", (a + b) / 2 }')
    skew0=$(awk -v a="${pin_low[0]}" -v b="${pin_high[0]}" 'BEGIN { printf "%.6e", (a + b) / 2 }')
    echo "$skew1 $skew0" > "$out"
    echo "detector: clock from $clock_start, skew at the flip after early $skew1, after late $skew0${cycle:+, $cycle divided cycles}" >&2
    [ -n "$q_out" ] || return 0

    if [ -n "$target_step" ]; then
        [ "$state" = 1 ] || force_cycle 1
        detector_cycle "$(awk -v m="$middle1" 'BEGIN { print m + 50e-12 }')"
        t2=$cycle_ref
        q2=$state
        detector_cycle "$(awk -v m="$middle0" 'BEGIN { print m - 50e-12 }')"
        t4=$cycle_ref
        q4=$state
    else
        placed_run "$(awk -v m="$middle1" 'BEGIN { print m + 50e-12 }')" "$(awk -v m="$middle0" 'BEGIN { print m - 50e-12 }')"
    fi
    [ "$q2" = 0 ] && [ "$q4" = 1 ] || fail "the detector decides wrongly 50 ps from its offset"
    fall=$(crossings "$wave" 5 fall | awk -v t="$t2" '$1 > t { print $1 - t; exit }')
    rise=$(crossings "$wave" 5 rise | awk -v t="$t4" '$1 > t { print $1 - t; exit }')
    [ -n "$fall" ] && [ -n "$rise" ] || fail "no detector output edge"
    echo "$fall $rise" > "$q_out"
}

# bisect the skew t_div - t_ref after an early (side 1) and after a late decision (side 0) on a
# grid of 512 cells from -20 to 60 ps, keeping the skews measured at the pins on either side of
# each flip. the first place bisects the whole grid, and later places 32 cells about its flip.
# a side that closes on an untested end of its bracket has its flip outside, and continues in
# twice the span beyond that end, so every place ends in the cell that the whole grid gives.
# $decide tests the middle of one or both open sides, and names them in decided.
bisect_flips() {
    for side in 1 0; do
        if [ ${#flips[@]} = 0 ]; then
            low[side]=0; high[side]=512
        else
            low[side]=$((centre[side] - 16)); high[side]=$((centre[side] + 16))
            [ "${low[side]}" -ge 0 ] || { high[side]=$((high[side] - low[side])); low[side]=0; }
            [ "${high[side]}" -le 512 ] || { low[side]=$((low[side] - high[side] + 512)); high[side]=512; }
        fi
        span[side]=$((high[side] - low[side]))
        pin_low[side]=""
        pin_high[side]=""
    done
    while true; do
        open=0
        for side in 1 0; do
            moving[side]=0
            if [ $((high[side] - low[side])) = 1 ] && [ -z "${pin_high[side]}" ]; then
                [ "${high[side]}" -lt 512 ] || fail "the detector's flip lies outside -20 to 60 ps"
                span[side]=$((2 * span[side]))
                high[side]=$((low[side] + span[side] > 512 ? 512 : low[side] + span[side]))
            elif [ $((high[side] - low[side])) = 1 ] && [ -z "${pin_low[side]}" ]; then
                [ "${low[side]}" -gt 0 ] || fail "the detector's flip lies outside -20 to 60 ps"
                span[side]=$((2 * span[side]))
                low[side]=$((high[side] - span[side] < 0 ? 0 : high[side] - span[side]))
            fi
            if [ $((high[side] - low[side])) -gt 1 ]; then
                middle[side]=$(( (low[side] + high[side]) / 2 ))
                moving[side]=1
                open=1
            fi
        done
        [ $open = 1 ] || break
        decided=()
        ${decide:-serial_decisions}
        [ ${#decided[@]} != 0 ] || fail "no side of the detector was decided"
        for side in "${decided[@]}"; do
            if [ "${q[side]}" = 1 ]; then
                low[side]=${middle[side]}; pin_low[side]=${pin[side]}
            else
                high[side]=${middle[side]}; pin_high[side]=${pin[side]}
            fi
        done
    done
    [ ${#flips[@]} != 0 ] || centre=("${low[0]}" "${low[1]}")
}

# a cell's edge as a skew in seconds
cell_skew() { awk -v k="$1" 'BEGIN { printf "%.6e", (-20 + k * 0.15625) * 1e-12 }'; }

# both open sides from one run of four reference edges
serial_decisions() {
    placed_run "$(cell_skew "${middle[1]}")" "$(cell_skew "${middle[0]}")"
    q=("$q4" "$q2")
    pin=("$pin_skew0" "$pin_skew1")
    decided=()
    for side in 1 0; do
        [ "${moving[side]}" = 0 ] || decided+=("$side")
    done
}

# one run with the reference at skew s1 after an early decision and s0 after a late one
placed_run() {
    local s1=$1 s0=$2 refs divs
    t1=$(awk -v r="${r[0]}" -v d="$ref_delay" 'BEGIN { printf "%.6e", r + 1.25e-9 - d }')
    t2=$(awk -v r="${r[1]}" -v d="$ref_delay" -v s="$s1" 'BEGIN { printf "%.6e", r - s - d }')
    t3=$(awk -v r="${r[2]}" -v d="$ref_delay" 'BEGIN { printf "%.6e", r - 1.25e-9 - d }')
    t4=$(awk -v r="${r[3]}" -v d="$ref_delay" -v s="$s0" 'BEGIN { printf "%.6e", r - s - d }')
    detector_run "$(awk -v t="$t4" 'BEGIN { printf "%.6e", t + 2.2e-9 }')" \
        "alterparam edge1=$t1" "alterparam edge2=$t2" "alterparam edge3=$t3" "alterparam edge4=$t4"
    mapfile -t refs < <(crossings "$wave" 4)
    [ "${#refs[@]}" = 4 ] || fail "the reference gives ${#refs[@]} edges, not 4"
    t2=${refs[1]}
    t4=${refs[3]}
    q2=$(value_at "$wave" 5 "$(awk -v t="$t2" 'BEGIN { print t + 1.2e-9 }')" | awk -v h="$(level 0.5)" '{ print ($1 > h) }')
    q4=$(value_at "$wave" 5 "$(awk -v t="$t4" 'BEGIN { print t + 1.2e-9 }')" | awk -v h="$(level 0.5)" '{ print ($1 > h) }')
    q1=$(value_at "$wave" 5 "$(awk -v t="${refs[0]}" 'BEGIN { print t + 1.2e-9 }')" | awk -v h="$(level 0.5)" '{ print ($1 > h) }')
    q3=$(value_at "$wave" 5 "$(awk -v t="${refs[2]}" 'BEGIN { print t + 1.2e-9 }')" | awk -v h="$(level 0.5)" '{ print ($1 > h) }')
    [ "$q1" = 1 ] && [ "$q3" = 0 ] || fail "the detector misses a decision 1.25 ns from a divided edge"
    mapfile -t divs < <(crossings "$wave" 3)
    pin_skew1=$(printf '%s\n' "${divs[@]}" | awk -v t="$t2" '{ d = $1 - t; if (best == "" || d * d < best * best) best = d } END { printf "%.6e", best }')
    pin_skew0=$(printf '%s\n' "${divs[@]}" | awk -v t="$t4" '{ d = $1 - t; if (best == "" || d * d < best * best) best = d } END { printf "%.6e", best }')
}

# For the loop bench a place is read from one run that carries a decision every divided cycle.
# The run stops after each reference edge, and the next edge is placed from the decisions read so
# far, so a side is tested whenever the decision before leaves the latch on that side, and a
# forced decision 1.25 ns from the divided edge comes only where the open side is the other.
# The run stops on the node time_ns, since a stop on time sets a breakpoint, and a breakpoint
# moves the fixed step's grid.
# The divided edges from the second on repeat every 16 clock periods to within a femtosecond, so
# each is placed from the second. Cycle 1 holds a forced early decision and cycle 0 none.
cycle_limit=64
cycles_begin() {
    local divs refs stop
    cycle=0
    stop=$(awk -v n=$cycle_limit -v f=$clock_frequency 'BEGIN { printf "%.6e", 10e-9 + (n + 1) * 16 / f }')
    ngspice_send "alterparam clock_start=$1" "alterparam ratio=$detector_ratio" "alterparam edge1=1" "alterparam edge2=1" \
        "alterparam edge3=1" "alterparam edge4=1" "reset" "alter vedge dc=3" "delete all" "stop when v(time_ns) > 8" \
        "tran $target_step $stop 0 $target_step" "wrdata $wave v(out0) v(div) v(ref) v(early)"
    mapfile -t divs < <(crossings "$wave" 3)
    mapfile -t refs < <(crossings "$wave" 4)
    [ "${#divs[@]}" = 1 ] && [ "${#refs[@]}" = 1 ] || fail "${#divs[@]} divided and ${#refs[@]} reference edges in the first 8 ns, not one each"
    ref_delay=$(awk -v t="${refs[0]}" 'BEGIN { printf "%.6e", t - 3e-9 }')
    divided=${divs[0]}
    divided_cycle=0
    force_cycle 1
    divided=$(awk -v t="$cycle_ref" -v p="$cycle_pin" 'BEGIN { printf "%.9e", t + p }')
    divided_cycle=1
}

cycle_decision() {
    local side=$state
    [ "${moving[side]}" = 1 ] || side=$((1 - state))
    [ "$side" = "$state" ] || force_cycle "$side"
    detector_cycle "$(cell_skew "${middle[side]}")"
    decided=("$side")
    q[side]=$state
    pin[side]=$cycle_pin
}

# a decision 1.25 ns from the divided edge, to leave the latch on the given side
force_cycle() {
    detector_cycle "$([ "$1" = 1 ] && echo -1.25e-9 || echo 1.25e-9)"
    [ "$state" = "$1" ] || fail "the detector misses a decision 1.25 ns from a divided edge"
}

# the next divided cycle with the reference at the skew given, its decision left in state
detector_cycle() {
    local skew=$1 edge
    cycle=$((cycle + 1))
    [ $cycle -le $cycle_limit ] || fail "no flips within $cycle_limit divided cycles"
    edge=$(awk -v r="$divided" -v k=$((cycle - divided_cycle)) -v f=$clock_frequency -v s="$skew" -v d="$ref_delay" \
        'BEGIN { printf "%.9f", 1e9 * (r + k * 16 / f - s - d) }')
    ngspice_send "alter vedge dc=$edge" "delete all" "stop when v(time_ns) > $(awk -v e="$edge" 'BEGIN { print e + 2 }')" \
        "resume" "wrdata $wave v(out0) v(div) v(ref) v(early)"
    cycle_reading "$wave" "$edge"
    awk -v s="$skew" -v p="$cycle_pin" 'BEGIN { exit !((s - p) ^ 2 < 25e-24) }' \
        || fail "cycle $cycle reads a skew of $cycle_pin at the pins, placed at $skew"
    state=$cycle_q
}

# the reference edge after edge_ns in a waveform "time out0 div ref early", its decision 1.2 ns
# later, and the skew to the nearest divided edge, as cycle_ref, cycle_q and cycle_pin
cycle_reading() {
    local reading
    reading=$(awk -v edge="$2" -v h="$(level 0.5)" '
        NR == 1 { next }
        NF != 5 || $0 !~ /^[-+0-9.eE \t]+$/ { exit 1 }
        {
            t = $1
            if (NR > 2 && pdiv < h && $3 >= h) div[n++] = pt + (h - pdiv) * (t - pt) / ($3 - pdiv)
            if (NR > 2 && ref == "" && t > 1e-9 * edge - 50e-12 && pref < h && $4 >= h) ref = pt + (h - pref) * (t - pt) / ($4 - pref)
            if (ref != "" && q == "" && t >= ref + 1.2e-9) q = $5 > h
            pt = t; pdiv = $3; pref = $4
        }
        END {
            if (ref == "" || q == "" || n == 0) exit 1
            for (i = 0; i < n; i++) { d = div[i] - ref; if (i == 0 || d * d < best * best) best = d }
            printf "%.9e %d %.6e\n", ref, q, best
        }' "$1") || fail "no decision after the reference edge at $2 ns in $1"
    read -r cycle_ref cycle_q cycle_pin <<< "$reading"
}

# divider delay from the out0 edge that ends a count, and duty, at N = 16, in the open detector deck
divider() {
    local out=$1 stop
    stop=$(awk -v f=$clock_frequency 'BEGIN { printf "%.6e", 3e-9 + 26 / f }')
    detector_run "$stop" "alterparam ratio=16" "alterparam edge1=200n" "alterparam edge2=210n" "alterparam edge3=220n" "alterparam edge4=230n"
    crossings "$wave" 2 > "$work/clock_edges.txt"
    crossings "$wave" 3 > "$work/div_rises.txt"
    crossings "$wave" 3 fall > "$work/div_falls.txt"
    awk -v f=$clock_frequency -v n=16 '
        FILENAME ~ /clock_edges/ { clock[c++] = $1; next }
        FILENAME ~ /div_rises/ { rise[r++] = $1; next }
        { fall[d++] = $1 }
        END {
            if (r < 2) { print "characterise: divider gives " r " rising edges at N = 16" > "/dev/stderr"; exit 1 }
            count = 0
            for (k = 0; k < c; k++) if (clock[k] > rise[0] - 0.5 / f && clock[k] <= rise[1] - 0.5 / f) count++
            if (count != n) { print "characterise: a divided period holds " count " clock edges" > "/dev/stderr"; exit 1 }

            # delay from the last out0 edge before the divided edge
            last = ""
            for (k = 0; k < c; k++) if (clock[k] < rise[1]) last = clock[k]
            high = ""
            for (k = 0; k < d; k++) if (fall[k] > rise[0] && high == "") high = fall[k] - rise[0]
            if (high == "" || last == "") { print "characterise: no divided period" > "/dev/stderr"; exit 1 }
            printf "delay_ps = %.1f\nhigh_fraction = %.4f\n", 1e12 * (rise[1] - last), high / (rise[1] - rise[0])
        }' "$work/clock_edges.txt" "$work/div_rises.txt" "$work/div_falls.txt" > "$out" || fail "no divider figures"
}

# the workers take a core each: the band table's six chains (two band parities at three codes),
# the table about the target, the step, the start, the detector and the noise run. the table
# about the target runs in a session of its own, so that no option of the band table stays.
worker_chain() {
    local first=$1 fine=$2 name=chain_$1_$2
    static_deck "$work/$name.sp"
    ngspice_start "$work/$name.sp" "$work/$name.log"
    chain "$first" "$fine" "$work/$name.txt"
    ngspice_stop
    touch "$work/$name.done"
}

worker_target() {
    if [ -n "$target_step" ]; then
        static_deck "$work/static_0.sp"
        ngspice_start "$work/static_0.sp" "$work/static_0.log"
        ngspice_send "option reltol=$read_reltol"
        : > "$work/tuning.txt.part"
        search_band
        ngspice_stop
        sort -k1,1n -k2,2n "$work/tuning.txt.part" > "$work/tuning.txt"
        rm -f "$work/tuning.txt.part"
    else
        band_from_chains
    fi
    echo "$band" > "$work/band.txt.part"
    mv "$work/band.txt.part" "$work/band.txt"

    static_deck "$work/target.sp"
    ngspice_start "$work/target.sp" "$work/target.log"
    target_table "$band" "$work/target.txt"
    ngspice_stop
}

# the band as soon as the chains' first bands give it, or from the whole table. tuning.txt holds
# the points read by then, and the whole table is checked against it once every chain ends.
band_from_chains() {
    local done
    while true; do
        [ ! -f "$work/failed" ] || exit 1
        done=$(chains_done)
        sort -k1,1n -k2,2n "$work"/chain_*.txt > "$work/tuning.txt.part"
        band=$(early_band "$work/tuning.txt.part") && break
        if [ "$done" = "$chains" ]; then
            band=$(choose_band "$work/tuning.txt.part")
            break
        fi
        sleep 1
    done
    mv "$work/tuning.txt.part" "$work/tuning.txt"
    echo "characterise: band $band from $(wc -l < "$work/tuning.txt") of $((chains * 16)) points" >&2
}

chains_done() { find "$work" -maxdepth 1 -name 'chain_*.done' | wc -l; }

# the code step about the 800 MHz code of the band table's three codes, beside the table about
# the target: the model takes the step's settling as a fraction of the step, which a few tens
# of codes do not move. the step stays inside one unary segment of 512 codes, since a step across
# a segment's edge also switches every binary bit and reads that carry's glitch, over four times
# the step at 2 ns (ss on a1313f8), which is no code change's ordinary settling.
worker_step() {
    local band code low high edge
    wait_for "$work/band.txt"
    band=$(cat "$work/band.txt")
    code=$(awk -v b="$band" '$1 == b' "$work/tuning.txt" | target_code /dev/stdin) \
        || fail "band $band of the band table does not reach $target Hz"
    low=$((code - step_codes / 2))
    high=$((code + step_codes / 2))
    edge=$((high / 512 * 512))
    if [ $edge -gt $low ]; then
        if [ $code -ge $edge ]; then
            low=$edge
            high=$((edge + step_codes))
        else
            high=$((edge - 1))
            low=$((high - step_codes))
        fi
    fi
    [ $low -ge 0 ] && [ $high -le 2047 ] || fail "the step about code $code leaves the fine range"
    step_response "$band" $low $high "$target" "$work/step.out"
}

worker_detector() {
    detector_step=$(awk -v f=$clock_frequency -v n=$steps_per_cycle 'BEGIN { printf "%.4e", 1 / f / n }')
    detector_deck "$work/detector.sp"
    ngspice_start "$work/detector.sp" "$work/detector.log"
    detector "$work/detector.out"
    divider "$work/divider.out"
    ngspice_stop
}

# the start at the reset codes, as soon as their chain has read them
worker_start() {
    local settled="" done
    while true; do
        [ ! -f "$work/failed" ] || exit 1
        done=$(chains_done)
        settled=$(reset_frequency)
        [ -z "$settled" ] || break
        [ "$done" != "$chains" ] || fail "the band table has no band $reset_band at fine $reset_fine"
        sleep 1
    done
    start_response "$settled" "$work/start.out"
}

reset_frequency() {
    awk -v b=$reset_band -v c=$reset_fine '$1 == b && $2 == c { print $3 }' "$work"/chain_*.txt
}

# the noise run takes its 800 MHz code from the band table, 35 LSB from the table about the
# target at tt, and the phase noise changes little over that distance
worker_noise() {
    local band
    wait_for "$work/band.txt"
    band=$(cat "$work/band.txt")
    {
        echo "# generated by bench/characterise.sh from the band table, for bench/noise.sh"
        echo "[target]"
        echo "frequency_hz = $target"
        echo "band = $band"
        echo "fine = [$(echo $tuning_codes | row)]"
        echo "hz = [$(band_row "$band")]"
    } > "$work/noise_params.toml"
    bash "$root/bench/noise.sh" "$work/noise_params.toml" || fail "bench/noise.sh failed"
}

wait_for() {
    while [ ! -f "$1" ]; do
        [ ! -f "$work/failed" ] || exit 1
        sleep 1
    done
}

row() { tr '\n' ' ' | sed 's/ *$//; s/ \+/, /g'; }

# one band of a band table at the tuning codes, as a toml row
band_row() {
    local fine
    for fine in $tuning_codes; do awk -v b="$1" -v c="$fine" '$1 == b && $2 == c { print $3 }' "${2:-$work/tuning.txt}"; done | row
}

workers=(worker_target worker_detector worker_step)
chains=0
if [ -z "$target_step" ]; then
    for first in 0 1; do
        for fine in $tuning_codes; do
            : > "$work/chain_${first}_$fine.txt"
            workers+=("worker_chain $first $fine")
            chains=$((chains + 1))
        done
    done
    workers+=(worker_start)
fi
[ "$noise" = 0 ] || workers+=(worker_noise)
pids=()
for worker in "${workers[@]}"; do
    ( $worker || { touch "$work/failed"; exit 1; } ) &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
[ "$status" = 0 ] || fail "a measurement failed (see $work)"

# parameter file
if grep -q '^\* ring_core$' "$SIGNOFF_NETLIST"; then netlist=schematic; else netlist=extracted; fi
band=$(cat "$work/band.txt")
table=$work/tuning.txt
if [ -z "$target_step" ]; then
    table=$work/band_table.txt
    sort -k1,1n -k2,2n "$work"/chain_*.txt > "$table"
    whole=$(choose_band "$table")
    [ "$whole" = "$band" ] || fail "the whole band table keeps band $whole, not band $band from its first bands, as its mid codes do not fall band by band"
fi

[ -z "$target_step" ] || [ -s "$work/target_near.txt" ] || fail "no codes about the target's code"

# the loop bench's file holds the target band's row alone and no bias start, which its step run
# does without
table_bands=$(seq 0 31)
[ -z "$target_step" ] || table_bands=$band
{
    echo "# generated by bench/characterise.sh"
    echo "corner = \"$SIGNOFF_CORNER\""
    echo "netlist = \"$netlist\""
    echo "vdd = $vdd"
    echo "temp = $SIGNOFF_TEMP"
    echo
    echo "[tuning]"
    [ -z "$target_step" ] || echo "band = $band"
    echo "fine = [$(echo $tuning_codes | row)]"
    echo "hz = ["
    for b in $table_bands; do
        echo "  [$(band_row "$b" "$table")],"
    done
    echo "]"
    echo
    echo "[target]"
    echo "frequency_hz = $target"
    echo "band = $band"
    echo "fine = [$(awk '{ print $2 }' "$work/target.txt" | row)]"
    echo "hz = [$(awk '{ print $3 }' "$work/target.txt" | row)]"
    if [ -n "$target_step" ]; then
        echo "near_fine = [$(awk '{ print $2 }' "$work/target_near.txt" | row)]"
        echo "near_hz = [$(awk '{ print $3 }' "$work/target_near.txt" | row)]"
    fi
    echo
    echo "[dac]"
    cat "$work/step.out"
    echo
    echo "[detector]"
    cat "$work/detector.out"
    echo
    echo "[divider]"
    cat "$work/divider.out"
    if [ -z "$target_step" ]; then
        echo
        echo "[bias]"
        cat "$work/start.out"
    fi
} > "$params.part"

# every tuning row holds a value for each fine code
awk -v n="$(echo $tuning_codes | wc -w)" -v bands="$(echo $table_bands | wc -w)" \
    '/^  \[/ { if (split($0, v, ",") != n + 1) exit 1; rows++ } END { exit rows != bands }' "$params.part" \
    || fail "the tuning table is incomplete"
mv "$params.part" "$params"
echo "characterise: wrote $params" >&2

if [ "$noise" = 1 ]; then
    sed -n '/^\[noise\]/,$p' "$work/noise_params.toml" >> "$params"
    grep -q '^\[noise\]' "$params" || fail "bench/noise.sh wrote no [noise] table"
fi
