#!/bin/bash
set -euo pipefail

root=$PWD
fail() { echo "core: $*" >&2; exit 1; }
for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
dir=$SIGNOFF_DIR
vdd=$SIGNOFF_VDD
measure=$root/build/model/measure
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$measure" "$cells" "$root/bench/ngspice.sh" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || fail "$file is missing"
done
grep -qi '^\.subckt ring_core ' "$SIGNOFF_NETLIST" || fail "no ring_core in $SIGNOFF_NETLIST"
source "$root/bench/ngspice.sh"

# the ring from this configuration's netlist, the bias, DAC and buffers from their schematics
deck=$dir/core.sp
{
    echo "ring_core at band 0 and fine 2047, loaded by its buffers"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    for cell in bias dac buffer divider magvane; do echo ".include $root/netlist/$cell.spice"; done
    echo ".include $cells"
    echo ".options method=trap"
    echo
    echo "vdd vdd 0 {vdd}"
    echo "vlogic vdd_logic 0 {vdd}"
    for name in pd band0 band1 band2 band3 band4; do
        echo "vlevel_$name level_$name 0 0"
        echo "xdrive_$name level_$name 0 0 vdd_logic vdd_logic $name sky130_fd_sc_hd__buf_2"
    done
    for i in $(seq 0 10); do
        echo "vlevel_fine$i level_fine$i 0 {vdd}"
        echo "xdrive_fine$i level_fine$i 0 0 vdd_logic vdd_logic fine$i sky130_fd_sc_hd__buf_2"
    done
    echo "xdco vdd 0 pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
    echo "+ band0 band1 band2 band3 band4 out0 out1 out2 out3 out4 out5 out6 out7 dco"
    echo
    echo "* every phase as the top loads it: 100 fF and the divider's clock input or its dummy"
    for i in $(seq 0 7); do
        echo "xload$i out$i 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
        echo "xclock$i out$i clock$i vdd 0 divider_inv wn=0.42 wp=0.84"
        echo "xclockload$i clock$i clockload$i vdd 0 divider_inv wn=0.84 wp=1.68"
    done
    echo
    echo "* a noiseless ring rests at its metastable point, so one pair starts apart"
    echo ".ic v(xdco.p0)=$vdd v(xdco.p4)=0"
    echo ".save v(out0)"
    echo ".end"
} > "$deck"

ngspice_start "$deck" "$dir/core.log"
ngspice_send "tran 16p 8n 0 16p" "wrdata $dir/core.txt v(out0)" "destroy all"
ngspice_stop
threshold=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
top=$("$measure" freq "$dir/core.txt" --signal "v(out0)" --threshold "$threshold" --from 3n \
    | awk '$1 == "frequency_hz" { print $3 }') || fail "no frequency at band 0 fine 2047"
[ -n "$top" ] || fail "no frequency at band 0 fine 2047"
rm -f "$dir/core.txt"
awk -v f="$top" 'BEGIN { printf "fmax_mhz = %.2f\n", f / 1e6 }'
