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
source "$root/bench/ring_top.sh"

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
    full_code_dco
    echo
    echo "* every phase as the top loads it: 100 fF and the divider's clock input or its dummy"
    for i in $(seq 0 7); do
        echo "xload$i out$i 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
        echo "xclock$i out$i clock$i vdd 0 divider_inv wn=0.42 wp=0.84"
        echo "xclockload$i clock$i clockload$i vdd 0 divider_inv wn=0.84 wp=1.68"
    done
    echo
    ring_start
    echo ".save v(out0)"
    echo ".end"
} > "$deck"

top=$(ring_top_hz "$deck")
awk -v f="$top" 'BEGIN { printf "fmax_mhz = %.2f\n", f / 1e6 }'
