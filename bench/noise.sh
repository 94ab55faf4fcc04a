#!/bin/bash
set -euo pipefail

root=$PWD
params=${1:-}
tool=$root/build/model/noise/phase_noise
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
offset=1e6
device_high=1e9
fm_high=30e6
steps_isf=200
steps_frequency=100
settle_cycles=6
gain_cycles=10
kick_spacing=3
kick_amplitude=200e-6
kick_edge=2e-12
kick_flat=16e-12
injection=5e-6
sample_points=24
declare -A kicks_per_group=([output]=10 [railn]=7 [railp]=7)
groups=(output railn railp)
sources=(vn_branch vp_branch main latch dac bias)

fail() { echo "noise: $*" >&2; exit 1; }

[ -n "$params" ] || fail "usage: bash bench/noise.sh PARAMS_PATH"
[ -f "$params" ] || fail "no parameter file $params"
! grep -q '^\[noise\]' "$params" || fail "$params already holds a [noise] table"
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
[ -f "$SIGNOFF_HEADER" ] || fail "no header $SIGNOFF_HEADER"
[ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
[ -x "$tool" ] || fail "$tool is missing, build model/ first"
[ -f "$cells" ] || fail "$cells is missing"
command -v ngspice > /dev/null || fail "ngspice is not installed"

# a fully-on nfet_g5v0d10v5 gives negative thermal noise in this kit, so none may sit in the noise path
if grep -qi 'g5v0d10v5' "$SIGNOFF_NETLIST" "$root/netlist/magvane.spice"; then
    fail "the netlist holds an nfet_g5v0d10v5 or pfet_g5v0d10v5, whose .noise is wrong in this kit"
fi

source "$root/bench/ngspice.sh"

dir=$SIGNOFF_DIR/noise
rm -rf "$dir"
mkdir -p "$dir"
vdd=$SIGNOFF_VDD
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
log=$dir/ngspice.log

calc() { awk "BEGIN { printf \"%.9g\", $1 }"; }
field() { awk -v key="$1" '$1 == key { print $2 }'; }
bit() { echo $(( ($1 >> $2) & 1 )); }
joined() { local item out=""; for item in "$@"; do out+="${out:+, }$item"; done; echo "$out"; }

# codes: the 800 MHz code first, then three more across the band
target=$("$tool" target "$params") || fail "no 800 MHz code in $params"
band=$(echo "$target" | field band)
code800=$(echo "$target" | field fine)
codes=("$code800")
for code in 256 1024 1792 512 1536; do
    [ ${#codes[@]} -lt 4 ] || break
    [ $(( code > code800 ? code - code800 : code800 - code )) -ge 64 ] && codes+=("$code")
done
echo "noise: band $band, 800 MHz at fine $code800, codes ${codes[*]}" >&2

inputs=(pd)
for i in $(seq 0 10); do inputs+=(fine$i); done
for i in $(seq 0 4); do inputs+=(band$i); done

# code inputs through kit buffers, the dco and its loads
dco_circuit() {
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/netlist/magvane.spice"
    echo ".include $cells"
    echo
    echo "vdd vdd 0 {vdd}"
    for name in "${inputs[@]}"; do
        echo "vlevel_$name level_$name 0 0 ac 0"
        echo "xdrive_$name level_$name 0 0 vdd vdd $name sky130_fd_sc_hd__buf_2"
    done
    echo
    echo "xdco vdd 0 pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
    echo "+ band0 band1 band2 band3 band4 out0 out1 out2 out3 out4 out5 out6 out7 dco"
    for i in $(seq 0 7); do
        echo "xload$i out$i 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
    done
}

apply_code() {
    local fine=$1 commands=() i
    for i in $(seq 0 10); do commands+=("alter vlevel_fine$i dc=$(calc "$(bit "$fine" "$i") * $vdd")"); done
    for i in $(seq 0 4); do commands+=("alter vlevel_band$i dc=$(calc "$(bit "$band" "$i") * $vdd")"); done
    ngspice_send "${commands[@]}"
}

rail_n=xdco.xring.xstage0.railn
rail_p=xdco.xring.xstage0.railp
declare -A kick_node=([output]=xdco.p4 [railn]=$rail_n [railp]=$rail_p)
bias_vectors="v(xdco.p0) v(xdco.p4) v(xdco.p7) v($rail_n) v($rail_p) v(xdco.vn) v(xdco.vp)"
bias_columns="v(xdco.p0),v(xdco.p4),v(xdco.p7),v($rail_n),v($rail_p),v(xdco.vn),v(xdco.vp)"

# frequency and mean controls over whole cycles after the settling time
cycle_of() {
    local file=$1 period=$2
    "$tool" cycle "$file" --signal "v(xdco.p0)" --threshold "$half" --from "$(calc "$settle_cycles * $period")" \
        --columns "v(xdco.vn),v(xdco.vp)" || fail "no cycle in $file"
}

tuning_of() {
    local result=$1
    echo "$(echo "$result" | field frequency_hz),$(echo "$result" | field "v(xdco.vn)"),$(echo "$result" | field "v(xdco.vp)")"
}

# kick times from the measured period, each group's kicks spread over one cycle
kick_schedule() {
    local period=$1 index=0 group j count
    echo "group time charge"
    for group in "${groups[@]}"; do
        count=${kicks_per_group[$group]}
        for j in $(seq 0 $((count - 1))); do
            echo "$group $(calc "($settle_cycles + $index * $kick_spacing + $j / $count) * $period + $kick_edge + $kick_flat / 2") \
$(calc "$kick_amplitude * ($kick_flat + $kick_edge)")"
            index=$((index + 1))
        done
        index=$((index + 1))
    done
}

pulse_shape() {
    local group=$1 schedule=$2
    awk -v g="$group" -v e="$kick_edge" -v w="$kick_flat" 'NR > 1 && $1 == g {
            start = $2 - e - w / 2
            printf " %.6e 0 %.6e 1 %.6e 1 %.6e 0", start, start + e, start + e + w, start + 2 * e + w
        }' "$schedule"
}

# transient deck
period=$(calc "1 / $(echo "$target" | field frequency_hz)")
schedule=$dir/kicks.txt
isf_deck=$dir/dco_noise.sp
{
    echo "dco transient for phase noise"
    dco_circuit
    echo
    echo "* charge kicks, scaled to zero in the unkicked run so that both runs share their breakpoints"
    echo "vkick_scale kick_scale 0 0"
    for group in "${groups[@]}"; do
        echo "bkick_$group 0 ${kick_node[$group]} i = v(kick_scale) * v(shape_$group) * $kick_amplitude"
    done
    echo
    echo "* current into a control, for the oscillator's gain to it"
    echo "vinject_vn inject_vn 0 0"
    echo "vinject_vp inject_vp 0 0"
    echo "binject_vn 0 xdco.vn i = v(inject_vn)"
    echo "binject_vp 0 xdco.vp i = v(inject_vp)"
    echo
    echo "* a simulator without noise keeps a symmetric ring at its metastable point, so one pair starts apart"
    echo ".ic v(xdco.p0)=$vdd v(xdco.p4)=0"
    echo "* klu: phase noise within 0.01 dB of the default solver's, its runs in 70% of the time (tt)"
    echo ".options method=trap klu"
    echo ".save $bias_vectors"
} > "$isf_deck.head"

# frequency and controls at a code, alone and with a small current into vn and then vp.
# at a fixed hundredth of a period (trtol 1000) the gains read within 0.25% of a 400th at trtol
# 1, as at the truncation error's own step under a fiftieth, and the frequency 0.07% slow, where
# that read 0.13% slow in 1.4 times the time (one code at tt)
measure_tuning() {
    measure_base "$@"
    measure_gains "$@"
}

measure_base() {
    local fine=$1 tag=$2 guess=$3 step stop
    step=$(calc "$guess / $steps_frequency")
    stop=$(calc "($settle_cycles + $gain_cycles) * $guess")
    apply_code "$fine"
    ngspice_send "option trtol=1000"
    ngspice_send "tran $step $stop 0 $step" "wrdata $dir/base_$tag.txt v(xdco.p0) v(xdco.vn) v(xdco.vp)" "destroy all"
    tuning[$tag]=$(tuning_of "$(cycle_of "$dir/base_$tag.txt" "$guess")")
    ngspice_send "option trtol=7"
    rm -f "$dir/base_$tag.txt"
}

# against the base run's tuning at the same code
measure_gains() {
    local fine=$1 tag=$2 guess=$3 step stop vn_step vp_step
    step=$(calc "$guess / $steps_frequency")
    stop=$(calc "($settle_cycles + $gain_cycles) * $guess")
    apply_code "$fine"
    ngspice_send "option trtol=1000"
    ngspice_send "alter vinject_vn dc=$injection" "tran $step $stop 0 $step" \
        "wrdata $dir/vn_$tag.txt v(xdco.p0) v(xdco.vn) v(xdco.vp)" "destroy all" "alter vinject_vn dc=0"
    vn_step=$(cycle_of "$dir/vn_$tag.txt" "$guess")
    ngspice_send "alter vinject_vp dc=$injection" "tran $step $stop 0 $step" \
        "wrdata $dir/vp_$tag.txt v(xdco.p0) v(xdco.vn) v(xdco.vp)" "destroy all" "alter vinject_vp dc=0"
    vp_step=$(cycle_of "$dir/vp_$tag.txt" "$guess")
    ngspice_send "option trtol=7"
    rm -f "$dir/vn_$tag.txt" "$dir/vp_$tag.txt"

    gain[$tag]=$("$tool" sensitivity --base "${tuning[$tag]}" --vn-step "$(tuning_of "$vn_step")" \
        --vp-step "$(tuning_of "$vp_step")") || fail "no control gain at fine $fine"
    echo "noise: fine $fine: f, vn, vp = ${tuning[$tag]}; $(echo "${gain[$tag]}" | tr '\n' ' ')" >&2
}

declare -A tuning gain

# the kick shapes need the measured period, so this deck is written once that is known
kick_deck() {
    local measured=$1
    kick_schedule "$measured" > "$schedule"
    {
        cat "$isf_deck.head"
        for group in "${groups[@]}"; do
            echo "vshape_$group shape_$group 0 pwl(0 0$(pulse_shape "$group" "$schedule"))"
        done
        echo ".end"
    } > "$isf_deck"
}

# a short probe sets the period that places the kicks, and its session then takes the gains at
# that code beside the kicked run
probe_period=$period
{ cat "$isf_deck.head"; for group in "${groups[@]}"; do echo "vshape_$group shape_$group 0 0"; done
  echo ".end"; } > "$dir/probe.sp"
probe_run() {
    ngspice_start "$dir/probe.sp" "$dir/probe.log"
    measure_base "$code800" 0 "$probe_period"
    echo "${tuning[0]}" > "$dir/tuning_0.txt.part"
    mv "$dir/tuning_0.txt.part" "$dir/tuning_0.txt"
    measure_gains "$code800" 0 "$probe_period"
    ngspice_stop
    echo "${gain[0]}" > "$dir/gain_0.txt"
}
probe_run &
probe_pid=$!
while [ ! -f "$dir/tuning_0.txt" ]; do
    kill -0 $probe_pid 2> /dev/null || { wait $probe_pid || true; fail "the probe failed (see $dir/probe.log)"; }
    sleep 0.2
done
tuning[0]=$(cat "$dir/tuning_0.txt")
period=$(calc "1 / $(echo "${tuning[0]}" | cut -d, -f1)")

kick_deck "$period"

# kicked and unkicked runs at the 800 MHz code
total_kicks=$(( $(awk 'NR > 1' "$schedule" | wc -l) ))
isf_cycles=$(( settle_cycles + (total_kicks + ${#groups[@]}) * kick_spacing + 2 ))
step=$(calc "$period / $steps_isf")
stop=$(calc "$isf_cycles * $period")
kicked_run() {
    ngspice_start "$isf_deck" "$dir/kicked.log"
    apply_code "$code800"
    ngspice_send "alter vkick_scale dc=1" "tran $step $stop 0 $step" "wrdata $dir/kicked.txt v(xdco.p0) v(xdco.p4)" "destroy all"
    ngspice_stop
}

# the other codes: gains, then one cycle of bias points at the jitter step
other_codes() {
    local index fine guess measured step
    ngspice_start "$isf_deck" "$dir/codes.log"
    for index in $(seq 1 $((${#codes[@]} - 1))); do
        fine=${codes[$index]}
        guess=$(calc "1 / $("$tool" target "$params" --fine "$fine" | field frequency_hz)")
        measure_tuning "$fine" "$index" "$guess"
        measured=$(calc "1 / $(echo "${tuning[$index]}" | cut -d, -f1)")
        step=$(calc "$measured / $steps_isf")
        ngspice_send "tran $step $(calc "($settle_cycles + 3) * $measured") 0 $step" \
            "wrdata $dir/cycle_$index.txt $bias_vectors" "destroy all"
        "$tool" samples "$dir/cycle_$index.txt" --signal "v(xdco.p0)" --threshold "$half" --points $sample_points \
            --columns "$bias_columns" > "$dir/bias_$index.txt" || fail "no bias points at fine $fine"
        rm -f "$dir/cycle_$index.txt"
        echo "${tuning[$index]}" > "$dir/tuning_$index.txt"
        echo "${gain[$index]}" > "$dir/gain_$index.txt"
    done
    ngspice_stop
}

# the kicked run and the other codes on cores of their own
kicked_run &
kicked_pid=$!
other_codes &
codes_pid=$!
ngspice_start "$isf_deck" "$log"
apply_code "$code800"
ngspice_send "tran $step $stop 0 $step" "wrdata $dir/unkicked.txt $bias_vectors" "destroy all"
ngspice_stop
wait $kicked_pid || fail "the kicked run failed (see $dir/kicked.log)"
wait $probe_pid || fail "the gains at fine $code800 failed (see $dir/probe.log)"
gain[0]=$(cat "$dir/gain_0.txt") || fail "no control gain at fine $code800"
isf_summary=$("$tool" isf --kicked "$dir/kicked.txt" --unkicked "$dir/unkicked.txt" --kicks "$schedule" \
    --signals "v(xdco.p0),v(xdco.p4)" --threshold "$half" --guard "$(calc "$kick_edge * 2 + $kick_flat")" \
    --fold railn,railp --table "$dir/isf.txt") || fail "no ISF from the kicks"
echo "noise: ISF at fine $code800 over $isf_cycles cycles (rad/C)" >&2
echo "$isf_summary" | column -t >&2
"$tool" samples "$dir/unkicked.txt" --signal "v(xdco.p0)" --threshold "$half" --points $sample_points \
    --columns "$bias_columns" > "$dir/bias_0.txt" || fail "no bias points at fine $code800"
rm -f "$dir/kicked.txt" "$dir/unkicked.txt"

wait $codes_pid || fail "the other codes failed (see $dir/codes.log)"
for index in $(seq 1 $((${#codes[@]} - 1))); do
    tuning[$index]=$(cat "$dir/tuning_$index.txt") && gain[$index]=$(cat "$dir/gain_$index.txt") \
        || fail "no tuning at fine ${codes[$index]}"
done

# device channel noise at the cycle's bias points
# name source group count polarity, then the drain, gate, source and body of stage 0 (outn is p4, inp is p7)
roles=(
    "xsn vn_branch railn 4 n railn vn 0 0"
    "xsp vp_branch railp 4 p railp vp vdd vdd"
    "xmn1 main output 8 n p4 p7 railn 0"
    "xmp1 main output 8 p p4 p7 railp vdd"
    "xln1 latch output 8 n p4 p0 railn 0"
    "xlp1 latch output 8 p p4 p0 railp vdd"
)
stage_device() {
    awk -v name="$1" 'tolower($1) == ".subckt" && $2 == "ring_stage" { inside = 1; next }
        inside && tolower($1) == ".ends" { exit }
        inside && $1 == name { print }' "$SIGNOFF_NETLIST"
}
length_of() { stage_device "$1" | tr ' ' '\n' | awk -F= '$1 == "l" { print $2 }'; }

voltage_of() {
    local sample=$1 node=$2
    case $node in
        0) echo 0 ;;
        vdd) echo "$vdd" ;;
        railn) echo "$sample" | field "v($rail_n)" ;;
        railp) echo "$sample" | field "v($rail_p)" ;;
        *) echo "$sample" | field "v(xdco.$node)" ;;
    esac
}

# one copy of each device for every code and bias point, each held by its own sources, with the
# drain currents summed by a chain of current-controlled sources so that one .noise run gives them all
device_deck=$dir/devices.sp
instances=$dir/instances.txt
echo "instance code source group polarity length_um count phase" > "$instances"
{
    echo "ring device noise"
    echo ".include $SIGNOFF_HEADER"
    echo ".options sparse"
    previous=0
    for index in $(seq 0 $((${#codes[@]} - 1))); do
        header=$(head -1 "$dir/bias_$index.txt")
        point=0
        while read -r row; do
            sample=$(paste <(echo "$header" | tr ' ' '\n') <(echo "$row" | tr ' ' '\n'))
            phase=$(echo "$sample" | field phase)
            for role in "${roles[@]}"; do
                set -- $role
                instance=x${index}_${point}_$1
                line=$(stage_device "$1")
                length=$(length_of "$1")
                [ -n "$line" ] && [ -n "$length" ] || fail "no device $1 with a length in ring_stage of $SIGNOFF_NETLIST"
                echo "$line" | awk -v i="$instance" '{ $1 = i; $2 = "d_" i; $3 = "g_" i; $4 = "s_" i; $5 = "b_" i; print }'
                echo "vd_$instance d_$instance 0 $(voltage_of "$sample" "$6")"
                echo "vg_$instance g_$instance 0 $(voltage_of "$sample" "$7") ac 0"
                echo "vs_$instance s_$instance 0 $(voltage_of "$sample" "$8")"
                echo "vb_$instance b_$instance 0 $(voltage_of "$sample" "$9")"
                echo "hsense_$instance sense_$instance $previous vd_$instance 1"
                previous=sense_$instance
                echo "$instance $index $2 $3 $5 $length $4 $phase" >> "$instances"
            done
            point=$((point + 1))
        done < <(tail -n +2 "$dir/bias_$index.txt")
    done
    echo "vinput input 0 0 ac 1"
    echo "rinput input 0 1k"
    echo ".control"
    echo "set sqrnoise"
    echo ".endc"
    echo ".end"
} > "$device_deck"

ngspice_start "$device_deck" "$log"
ngspice_send "noise v($previous) vinput lin 2 $offset $device_high 1" "setplot noise1" \
    "wrdata $dir/device_noise.txt all" "destroy all"

# thresholds of the starving devices at the first bias point of the 800 MHz code, printed beside the fitted p Vt
ngspice_send "op" "print @m.x0_0_xsn.msky130_fd_pr__nfet_01v8[vth]" "print @m.x0_0_xsp.msky130_fd_pr__pfet_01v8[vth]"
vtn=$(awk '$1 == "@m.x0_0_xsn.msky130_fd_pr__nfet_01v8[vth]" { value = $3 } END { print value }' "$log")
vtp=$(awk '$1 == "@m.x0_0_xsp.msky130_fd_pr__pfet_01v8[vth]" { value = $3 } END { print value < 0 ? -value : value }' "$log")
ngspice_stop
[ -n "$vtn" ] && [ -n "$vtp" ] || fail "no threshold for the starving devices"

"$tool" contributions "$dir/device_noise.txt" --instances yes 2>> "$log" > "$dir/device_densities.txt" \
    || fail "no device noise contributions"
for index in $(seq 0 $((${#codes[@]} - 1))); do
    awk -v code="$index" 'NR == FNR { if (FNR > 1) { low[$1] = $2; high[$1] = $3 }; next }
        FNR == 1 { print "source group polarity length_um count device phase low high"; next }
        $2 == code {
            if (!($1 in low)) { print "noise: no noise from " $1 > "/dev/stderr"; exit 1 }
            print $3, $4, $5, $6, $7, $1, $8, low[$1], high[$1]
        }' "$dir/device_densities.txt" "$instances" | sed -E 's/ x[0-9]+_[0-9]+_(x[a-z0-9]+) / \1 /' \
        > "$dir/devices_$index.txt" || fail "device noise table at code index $index"
    [ "$(wc -l < "$dir/devices_$index.txt")" = $((sample_points * ${#roles[@]} + 1)) ] \
        || fail "device noise table at code index $index is short"
done

# dac and bias noise on vn and vp, weighted by the measured gains, at each code's operating point
fm_deck=$dir/fm.sp
{
    echo "dac and bias noise as frequency noise"
    dco_circuit
    echo
    echo "* frequency deviation in MHz for the voltages on vn and vp"
    echo "vgain_vn gain_vn 0 0"
    echo "vgain_vp gain_vp 0 0"
    echo "bfrequency deviation 0 v = v(gain_vn) * v(xdco.vn) + v(gain_vp) * v(xdco.vp)"
    echo ".options sparse"
    echo ".control"
    echo "set sqrnoise"
    echo ".endc"
    echo ".end"
} > "$fm_deck"
ngspice_start "$fm_deck" "$log"
for index in $(seq 0 $((${#codes[@]} - 1))); do
    apply_code "${codes[$index]}"
    kvn=$(echo "${gain[$index]}" | field kvn_hz_per_v)
    kvp=$(echo "${gain[$index]}" | field kvp_hz_per_v)
    ngspice_send "alter vgain_vn dc=$(calc "$kvn / 1e6")" "alter vgain_vp dc=$(calc "$kvp / 1e6")" \
        "noise v(deviation) vlevel_pd lin 2 $offset $fm_high 1" "setplot noise1" "wrdata $dir/fm_noise_$index.txt all" \
        "destroy all"
    "$tool" contributions "$dir/fm_noise_$index.txt" --group dac=xdco.xdac. --group bias=xdco.xbias. \
        2>> "$log" | awk 'NR == 1 { print; next } { print $1, $2 * 1e12, $3 * 1e12 }' > "$dir/fm_measured_$index.txt" \
        || fail "no dac and bias contributions at code index $index"
    [ "$(wc -l < "$dir/fm_measured_$index.txt")" = 3 ] || fail "no dac and bias contributions at code index $index"

    # A group whose noise is low-passed below fm_high falls faster than 1/f, and the two-point split
    # would give it a negative white part. The split is therefore taken from the devices' own flicker
    # and white parts at the offset, and the upper point is rewritten to match it.
    awk -v groups="dac=xdco.xdac. bias=xdco.xbias." -v offset="$offset" -v fm_high="$fm_high" -v scale=1e12 \
        -f "$root/bench/noise_split.awk" "$dir/fm_noise_$index.txt" "$dir/fm_measured_$index.txt" \
        > "$dir/fm_$index.txt" 2>> "$log" || fail "no flicker and white split of the dac and bias noise at code index $index"
    rm -f "$dir/fm_noise_$index.txt"
done

# controls across the simulated span for the carried curve
curve_codes=$( (seq "$(printf '%s\n' "${codes[@]}" | sort -n | head -1)" 64 "$(printf '%s\n' "${codes[@]}" | sort -n | tail -1)"
    printf '%s\n' "${codes[@]}") | sort -n -u)
for fine in $curve_codes; do
    commands=()
    for i in $(seq 0 10); do commands+=("alter vlevel_fine$i dc=$(calc "$(bit "$fine" "$i") * $vdd")"); done
    ngspice_send "${commands[@]}" "op" "print v(xdco.vn) v(xdco.vp)"
done
ngspice_stop
awk '$1 == "v(xdco.vn)" { vn = $3 } $1 == "v(xdco.vp)" { print vn, $3 }' "$log" | tail -n "$(echo "$curve_codes" | wc -l)" \
    > "$dir/controls.txt"

# L(f) at the offset for every code
results=$dir/results.txt
echo "code source thermal_dbc flicker_dbc" > "$results"
for index in $(seq 0 $((${#codes[@]} - 1))); do
    extra=()
    [ "$index" = 0 ] && extra=(--parts "$dir/parts.txt")
    "$tool" estimate --isf "$dir/isf.txt" --devices "$dir/devices_$index.txt" --fm "$dir/fm_$index.txt" \
        --low "$offset" --high "$device_high" --fm-high "$fm_high" --offset "$offset" "${extra[@]}" \
        > "$dir/estimate_$index.txt" || fail "no estimate at fine ${codes[$index]}"
    awk -v code="$band/${codes[$index]}" 'NR > 1 { print code, $0 }' "$dir/estimate_$index.txt" >> "$results"
done
for source in "${sources[@]}"; do
    for index in $(seq 0 $((${#codes[@]} - 1))); do
        grep -q "^$band/${codes[$index]} $source " "$results" || fail "no $source figure at fine ${codes[$index]}"
    done
done
worst=$("$tool" worst "$results") || fail "no worst code"

# the flicker carried from the 800 MHz code by the tuning-dependent equation, with its p Vt fitted to the
# other simulated codes, for the curve between them
simulated=$dir/simulated.txt
echo "fine source frequency_hz vn vp flicker_dbc" > "$simulated"
for index in $(seq 0 $((${#codes[@]} - 1))); do
    awk -v code="$band/${codes[$index]}" -v fine="${codes[$index]}" -v tuning="${tuning[$index]}" '
        BEGIN { split(tuning, t, ",") } $1 == code { print fine, $2, t[1], t[2], t[3], $4 }' "$results" >> "$simulated"
done
carry() {
    "$tool" carry --parts "$dir/parts.txt" --simulated "$simulated" --reference "$code800" --to "$1" --vdd "$vdd"
}
echo "noise: flicker at 1 MHz, simulated at each code's own bias points against carried from fine $code800 (dBc/Hz)" >&2
for index in $(seq 1 $((${#codes[@]} - 1))); do
    carried=$(carry "${tuning[$index]}") || fail "no carry to fine ${codes[$index]}"
    echo "$carried" | awk -v code="${codes[$index]}" -v band="$band" -v results="$results" -v vtn="$vtn" -v vtp="$vtp" '
        BEGIN { while ((getline line < results) > 0) { split(line, f, " "); simulated[f[1] "," f[2]] = f[4] } }
        NR > 1 { printf "  fine %s %-10s simulated %8.2f carried %8.2f  p Vt %.3f V (starving Vt %.3f n, %.3f p)\n",
                 code, $1, simulated[band "/" code "," $1], $2, $3, vtn, vtp }' >&2
done

# the curve's carrier comes from this bench's own runs, interpolated between the simulated codes
measured_tuning=$dir/measured_tuning.toml
{
    echo "[target]"
    echo "frequency_hz = $(echo "${tuning[0]}" | cut -d, -f1)"
    echo "band = $band"
    order=$(for index in $(seq 0 $((${#codes[@]} - 1))); do echo "${codes[$index]} $(echo "${tuning[$index]}" | cut -d, -f1)"; done | sort -n)
    echo "fine = [$(joined $(echo "$order" | awk '{ print $1 }'))]"
    echo "hz = [$(joined $(echo "$order" | awk '{ print $2 }'))]"
} > "$measured_tuning"

curve=$dir/phase_noise_curve.txt
{
    echo "# generated by bench/noise.sh at $SIGNOFF_CORNER ($SIGNOFF_VDD V, $SIGNOFF_TEMP C), schematic, estimates from ngspice"
    echo "# simulated codes: fine total_dbc for each source in the order ${sources[*]}"
    for index in $(seq 0 $((${#codes[@]} - 1))); do
        awk -v code="$band/${codes[$index]}" -v fine="${codes[$index]}" -v list="${sources[*]}" '
            BEGIN { n = split(list, order, " ") }
            $1 == code { total[$2] = 10 * log(10 ^ ($3 / 10) + 10 ^ ($4 / 10)) / log(10) }
            END { printf "%s", fine; for (i = 1; i <= n; i++) printf " %.2f", total[order[i]]; print "" }' "$results"
    done | sort -n
    echo
    echo
    echo "# carried flicker from fine $code800: fine frequency_hz flicker_dbc for vn_branch vp_branch main latch"
    paste <(echo "$curve_codes") "$dir/controls.txt" | while read -r fine vn vp; do
        hertz=$("$tool" target "$measured_tuning" --fine "$fine" | field frequency_hz)
        if ! carried=$(carry "$hertz,$vn,$vp" 2>> "$log"); then
            echo "noise: the tuning-dependent equation does not hold at fine $fine, left out of the curve" >&2
            echo "$fine $hertz nan nan nan nan"
            continue
        fi
        echo "$fine $hertz $(echo "$carried" | awk 'NR > 1 { value[$1] = $2 }
            END { print value["vn_branch"], value["vp_branch"], value["main"], value["latch"] }')"
    done
} > "$curve"

# report
{
    echo "noise: phase noise at 1 MHz by code and source, estimates from ngspice (dBc/Hz)"
    awk 'NR == 1 { print $0, "total_dbc"; next }
        { printf "%s %s %.2f %.2f %.2f\n", $1, $2, $3, $4, 10 * log(10 ^ ($3 / 10) + 10 ^ ($4 / 10)) / log(10) }' \
        "$results" | column -t
    echo "$worst"
} >&2

# [noise] table, one row per code and one column per source
row_of() {
    local index=$1 column=$2
    awk -v code="$band/${codes[$index]}" -v column="$column" -v list="${sources[*]}" '
        BEGIN { n = split(list, order, " ") }
        $1 == code { value[$2] = column == "thermal" ? $3 : $4 }
        END { printf "["; for (i = 1; i <= n; i++) printf "%s%s", value[order[i]], i < n ? ", " : ""; printf "]" }' "$results"
}
frequencies=() vns=() vps=() thermal=() flicker=() bands=()
for index in $(seq 0 $((${#codes[@]} - 1))); do
    IFS=, read -r hertz vn vp <<< "${tuning[$index]}"
    frequencies+=("$hertz") vns+=("$vn") vps+=("$vp") bands+=("$band")
    thermal+=("$(row_of "$index" thermal)") flicker+=("$(row_of "$index" flicker)")
done
{
    echo
    echo "[noise]"
    echo "# estimates from ngspice, not measured noise: the ISF from $total_kicks charge kicks at fine $code800,"
    echo "# device channel noise from .noise at $sample_points bias points of the cycle at every code through that ISF,"
    echo "# and dac and bias noise on vn and vp from .noise times the oscillator's measured gain to each"
    echo "offset_hz = $offset"
    echo "sources = [$(joined $(printf '"%s" ' "${sources[@]}"))]"
    echo "band = [$(joined "${bands[@]}")]"
    echo "fine = [$(joined "${codes[@]}")]"
    echo "frequency_hz = [$(joined "${frequencies[@]}")]"
    echo "vn = [$(joined "${vns[@]}")]"
    echo "vp = [$(joined "${vps[@]}")]"
    echo "thermal_dbc = [$(joined "${thermal[@]}")]"
    echo "flicker_dbc = [$(joined "${flicker[@]}")]"
} >> "$params"
