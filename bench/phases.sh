#!/bin/bash
set -euo pipefail

root=$PWD
measure=$root/build/model/measure
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
codes=$root/bench/phase_codes.txt
target=800e6
spread=0.15
ratio=16
# 4 cycles skipped and 8 measured: against 8 and 16, three ss samples moved their spacing error by
# 0.006 ps at most and out4's delay by 0.04 ps, at two thirds of the time
skip_cycles=4
cycles=8
step=10p

fail() { echo "phases: $*" >&2; exit 1; }
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for file in "$measure" "$cells" "$codes" "$root/bench/ngspice.sh"; do
    [ -f "$file" ] || fail "$file is missing"
done
source "$root/bench/ngspice.sh"

dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD

# the corner's 800 MHz code, from a table made on the present netlists
read -r -a inputs < <(awk '$1 == "#" && $2 == "inputs" { $1 = $2 = ""; print }' "$codes")
recorded=$(awk '$1 == "#" && $2 == "digest" { print $3 }' "$codes")
[ "${#inputs[@]}" -gt 0 ] && [ -n "$recorded" ] || fail "$codes holds no inputs and digest"
digest=$(cd "$root" && cat "${inputs[@]}" | sha256sum | cut -d' ' -f1) || fail "cannot read the inputs of $codes"
[ "$digest" = "$recorded" ] || fail "$codes is stale: its inputs have changed since it was made (make phase-codes)"
read -r band fine < <(awk -v c="$SIGNOFF_CORNER" '!/^#/ && $1 == c { print $2, $3 }' "$codes") || true
[ -n "${band:-}" ] && [ -n "${fine:-}" ] || fail "no code for corner $SIGNOFF_CORNER in $codes"

bit() { echo $(( ($1 >> $2) & 1 )); }
declare -A held=([pd]=0 [div_rst]=1 [ref]=0)
for i in $(seq 0 10); do held[fine$i]=$(bit "$fine" "$i"); done
for i in $(seq 0 4); do held[band$i]=$(bit "$band" "$i"); done
for i in $(seq 0 4); do held[ratio$i]=$(bit "$ratio" "$i"); done

period=$(awk -v f=$target 'BEGIN { printf "%.6e", 1 / f }')
skip=$(awk -v p="$period" -v n=$skip_cycles 'BEGIN { printf "%.6e", p * n }')
stop=$(awk -v p="$period" -v s="$skip" -v n=$cycles 'BEGIN { printf "%.6e", s + p * (n + 3) }')
outputs=$(for k in $(seq 0 7); do printf 'v(out%d) ' "$k"; done)

# The top cell is instantiated, so out0 drives the divider's own clock input and out1 to out7 the
# top's dummies of it, with no copy of those lines here to drift from the top. The divider is held in
# reset, which leaves its clock buffer switching as in operation: with the counter free, three of 20
# samples at ss found no operating point and ran past the time-out in the transient op.
deck=$dir/phases.sp
{
    echo "phases at the 800 MHz code"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/netlist/magvane.spice"
    echo ".include $cells"
    echo ".options method=trap klu"
    echo
    echo "vdd vdd 0 {vdd}"
    echo
    echo "* inputs held through kit inverters from time zero, each level source holding the complement"
    for name in $(printf '%s\n' "${!held[@]}" | sort); do
        echo "vlevel_$name level_$name 0 $(awk -v b="${held[$name]}" -v v="$vdd" 'BEGIN { print (1 - b) * v }')"
        echo "xdrive_$name level_$name 0 0 vdd vdd $name sky130_fd_sc_hd__inv_1"
    done
    echo
    echo "xtop vdd 0 ref pd div_rst fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
    echo "+ band0 band1 band2 band3 band4 ratio0 ratio1 ratio2 ratio3 ratio4 div early"
    echo "+ out0 out1 out2 out3 out4 out5 out6 out7 magvane"
    echo
    echo "* 100 fF loads"
    for k in $(seq 0 7); do
        echo "xload$k out$k 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
    done
    echo
    echo "* a simulator without noise keeps a symmetric ring at its metastable point, so one pair starts apart"
    echo ".ic v(xtop.xdco.p0)=$vdd v(xtop.xdco.p4)=0"
    echo ".save $outputs"
    echo ".end"
} > "$deck"

# one transient at a fixed step of 125 a cycle
# trtol=1000 keeps the truncation-error control from cutting the step. Halving it moved no gap error
# by more than 0.01 ps on an ss sample.
waveform=$dir/phases.txt
ngspice_start "$deck" "$dir/phases.log"
ngspice_send "option reltol=1e-4 trtol=1000" "tran $step $stop 0 $step" "wrdata $waveform $outputs"
ngspice_stop
[ -s "$waveform" ] || fail "no waveform in $waveform"

figures=$dir/figures.txt
"$measure" phases "$waveform" --vdd "$vdd" --from "$skip" --cycles $cycles > "$figures" \
    || fail "measure failed on $waveform"
rm -f "$waveform"
grep -q '^duty_error_pct = ' "$figures" || fail "no duty error in $figures"

# Mismatch alone moves a sample's frequency by several percent at the table's code, so this bound
# catches a wrong code, and the digest above a stale table.
frequency=$(awk '$1 == "frequency_mhz" { print $3 }' "$figures")
[ -n "$frequency" ] || fail "no frequency in $figures"
awk -v f="$frequency" -v t=$target -v d=$spread 'BEGIN { e = f * 1e6 / t - 1; exit !(e <= d && e >= -d) }' \
    || fail "out0 runs at $frequency MHz at band $band fine $fine, more than $(awk -v d=$spread 'BEGIN { print 100 * d }')% from 800 MHz"
cat "$figures"
