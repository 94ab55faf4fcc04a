#!/bin/bash
set -euo pipefail

root=$PWD
fail() { echo "divider: $*" >&2; exit 1; }
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
measure=$root/build/model/measure
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$measure" "$cells" "$root/bench/ngspice.sh" "$root/bench/count.awk"; do
    [ -f "$file" ] || fail "$file is missing"
done
source "$root/bench/ngspice.sh"
source "$root/bench/ring_top.sh"

ratios="4 10 11 12 13 14 15 16"
cycles=4
held=3e-9

level() { awk -v b="$1" -v v="$vdd" 'BEGIN { print b * v }'; }
bit() { echo $(( ($1 >> $2) & 1 )); }

preamble() {
    echo "$1"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/netlist/magvane.spice"
    echo ".include $cells"
    echo ".options method=$2"
    echo
    echo "vdd vdd 0 {vdd}"
    echo "vlogic vdd_logic 0 {vdd}"
}

# the ring's top frequency at this corner: band 0, fine 2047
deck=$dir/top.sp
{
    preamble "magvane divider bench, top of the ring" trap
    echo
    full_code_dco
    for i in $(seq 0 7); do
        echo "xload$i out$i 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
    done
    echo "xdivider_clock1 out0 clock1 vdd 0 divider_inv wn=0.42 wp=0.84"
    echo "xdivider_clock2 clock1 clock2 vdd 0 divider_inv wn=0.84 wp=1.68"
    ring_start
    echo ".save v(out0)"
    echo ".end"
} > "$deck"
top=$(ring_top_hz "$deck")
echo "top of the ring: $top Hz" >&2

# one window a ratio: rst rises, the ratio bits change, and rst falls after the hold, at a phase of
# the clock that differs from window to window; the window holds cycles + 1 divided periods
period=$(awk -v f="$top" 'BEGIN { printf "%.6e", 1 / f }')
windows=()
stop=0
for n in $ratios; do
    length=$(awk -v n="$n" -v k=$cycles -v p="$period" -v h=$held 'BEGIN { printf "%.6e", h + (n * (k + 1) + 4) * p }')
    windows+=("$stop")
    stop=$(awk -v s="$stop" -v w="$length" 'BEGIN { printf "%.6e", s + w }')
done

# piecewise sources for rst and the ratio bits, with 100 ps edges
rst="pwl(0 {vdd}"
for i in 0 1 2 3 4; do ratio_source[$i]="pwl(0 $(level "$(bit "${ratios%% *}" "$i")")"; done
index=0
for n in $ratios; do
    start=${windows[$index]}
    if [ "$index" -gt 0 ]; then
        rst+=" $(awk -v s="$start" 'BEGIN { printf "%.6e 0 %.6e", s, s + 100e-12 }') {vdd}"
        for i in 0 1 2 3 4; do
            previous=$(level "$(bit "$previous_ratio" "$i")")
            ratio_source[$i]+=" $(awk -v s="$start" -v a="$previous" -v b="$(level "$(bit "$n" "$i")")" \
                'BEGIN { printf "%.6e %s %.6e %s", s + 1e-9, a, s + 1.1e-9, b }')"
        done
    fi
    rst+=" $(awk -v s="$start" -v h=$held 'BEGIN { printf "%.6e", s + h }') {vdd} $(awk -v s="$start" -v h=$held 'BEGIN { printf "%.6e", s + h + 100e-12 }') 0"
    previous_ratio=$n
    index=$((index + 1))
done
rst+=")"
for i in 0 1 2 3 4; do ratio_source[$i]+=")"; done

deck=$dir/divider.sp
{
    # trapezoidal steps stalled on a clock edge at ss and ff (timestep too small), so this
    # count run integrates with gear. KLU cut its CPU by about a sixth at tt with the same count.
    preamble "magvane divider bench, every ratio at the top of the ring" "gear klu"
    echo
    echo "* a ring-like edge into a phase buffer with its 100 fF load"
    echo "vclock clock_source 0 pulse(0 {vdd} 1n $(awk -v p="$period" 'BEGIN { printf "%.6e %.6e %.6e %s", p / 4, p / 4, p / 4, p }'))"
    echo "rclock clock_source phase 50"
    echo "xphase vdd 0 phase out0 buffer"
    echo "xload out0 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
    echo
    echo "* ratio and reset from kit buffers"
    for i in 0 1 2 3 4; do
        echo "vratio$i ratio_source$i 0 ${ratio_source[$i]}"
        echo "xdrive_ratio$i ratio_source$i 0 0 vdd_logic vdd_logic ratio$i sky130_fd_sc_hd__buf_2"
    done
    echo "vrst rst_source 0 $rst"
    echo "xdrive_rst rst_source 0 0 vdd_logic vdd_logic div_rst sky130_fd_sc_hd__buf_2"
    echo
    echo "xdivider vdd 0 out0 ratio0 ratio1 ratio2 ratio3 ratio4 div_rst div divider"
    echo
    echo "* detector, logic counter input and wiring on div"
    echo "vref_level ref_level 0 0"
    echo "xref_buffer ref_level 0 0 vdd_logic vdd_logic ref sky130_fd_sc_hd__clkbuf_4"
    echo "xsaff vdd 0 ref div early saff"
    echo "xdiv_buffer div 0 0 vdd_logic vdd_logic div_logic sky130_fd_sc_hd__buf_2"
    echo "cdiv_wire div 0 10f"
    echo ".save v(out0) v(div) v(div_rst)"
    echo ".end"
} > "$deck"

# the clock's edges take a quarter period, so a largest step of a 25th resolves them
step=$(awk -v p="$period" 'BEGIN { printf "%.4e", p / 25 }')
ngspice_start "$deck" "$dir/divider.log"
# the count is a logic check, so the run takes a looser relative tolerance than the oscillator's
# frequency needs, which halves its steps
ngspice_send "option reltol=1e-3" "tran $step $stop 0 $step" "wrdata $dir/divider.txt v(out0) v(div) v(div_rst)" "destroy all"
ngspice_stop
awk -f "$root/bench/count.awk" -v vdd="$vdd" -v ratios="$ratios" -v cycles=$cycles "$dir/divider.txt" \
    || fail "no count (see $dir/divider.txt)"
rm -f "$dir/divider.txt"
