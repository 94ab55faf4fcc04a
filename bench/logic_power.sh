#!/bin/bash
# usage: bash bench/logic_power.sh ACTIVITY [--from CYCLE] [--dir DIR]
#
# the activity file holds the inputs of magvane_logic, one row per reference cycle, under the header
#   cycle rst_n early reg_write reg_addr reg_wdata div_edges
# row k gives the levels driven from just after rising edge k of ref until edge k + 1: rst_n,
# the saff's decision (early, sampled by the logic at the falling edge), the register write
# (reg_write 0 or 1, reg_addr 0 to 7, reg_wdata as four hex digits) and the number of rising
# edges of div in the cycle (0 to 4). cycles count from 0 without gaps, the first row holds
# rst_n low, and lines starting with # are comments. power is averaged over the rows from
# CYCLE (default 0) to the last, at least 16 of them.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
scripts=$root/bench/logic_power
period_ns=20
window_minimum=16

fail() { echo "logic_power: $*" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
models=$kit/verilog

activity=""
from=0
dir=${SIGNOFF_DIR:-$root/build}/logic_power
while [ $# -gt 0 ]; do
    case $1 in
        --from) [ $# -ge 2 ] || fail "--from needs a cycle"; from=$2; shift 2 ;;
        --dir) [ $# -ge 2 ] || fail "--dir needs a folder"; dir=$2; shift 2 ;;
        -*) fail "unknown option $1" ;;
        *) [ -z "$activity" ] || fail "more than one activity file"; activity=$1; shift ;;
    esac
done
[ -n "$activity" ] || fail "usage: bash bench/logic_power.sh ACTIVITY [--from CYCLE] [--dir DIR]"
[[ $from =~ ^[0-9]+$ ]] || fail "--from $from is not a cycle number"
[ -r "$activity" ] || fail "no activity file $activity"
for tool in yosys openroad iverilog vvp make; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
for file in "$liberty" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$FLOW_HOME/Makefile"; do
    [ -f "$file" ] || fail "$file is missing"
done

mkdir -p "$dir"
rm -f "$dir"/{stimulus.txt,netlist.v,netlist_2005.v,replay.vvp,activity.vcd,power.log}

# activity file to the replay's stimulus, with the data in decimal
rows=$(awk -v stimulus="$dir/stimulus.txt" -v from="$from" -v minimum=$window_minimum '
    function fail(message) { print "logic_power: " FILENAME " line " FNR ": " message > "/dev/stderr"; failed = 1; exit 1 }
    /^#/ || NF == 0 { next }
    !header {
        if ($0 !~ /^cycle[ \t]+rst_n[ \t]+early[ \t]+reg_write[ \t]+reg_addr[ \t]+reg_wdata[ \t]+div_edges[ \t]*$/)
            fail("the header is not: cycle rst_n early reg_write reg_addr reg_wdata div_edges")
        header = 1
        next
    }
    {
        if (NF != 7) fail(NF " fields, not 7")
        if ($1 !~ /^[0-9]+$/ || $1 != rows + 0) fail("cycle " $1 " where " rows + 0 " was due")
        if ($2 !~ /^[01]$/) fail("rst_n " $2 " is not 0 or 1")
        if ($3 !~ /^[01]$/) fail("early " $3 " is not 0 or 1")
        if ($4 !~ /^[01]$/) fail("reg_write " $4 " is not 0 or 1")
        if ($5 !~ /^[0-7]$/) fail("reg_addr " $5 " is not 0 to 7")
        if ($6 !~ /^[0-9a-fA-F][0-9a-fA-F][0-9a-fA-F][0-9a-fA-F]$/) fail("reg_wdata " $6 " is not four hex digits")
        if ($7 !~ /^[0-4]$/) fail("div_edges " $7 " is not 0 to 4")
        if (rows == 0 && $2 != 0) fail("the first row does not hold rst_n low")
        data = 0
        for (i = 1; i <= 4; i++) data = data * 16 + index("0123456789abcdef", tolower(substr($6, i, 1))) - 1
        print rows + 0, $2, $3, $4, $5, data, $7 > stimulus
        rows++
    }
    END {
        if (failed) exit 1
        if (!header) { print "logic_power: " FILENAME ": no header line" > "/dev/stderr"; exit 1 }
        if (rows - from < minimum) {
            print "logic_power: " FILENAME ": " rows - from " cycles from cycle " from ", fewer than " minimum > "/dev/stderr"
            exit 1
        }
        print rows
    }' "$activity") || fail "unreadable activity file $activity"

# the kit's stock flow to the clock tree: synthesis, placement and the tree at tt
sources=$(make -s --no-print-directory -C "$root" -f rtl/rtl.mk -f <(printf 'logic-power-sources:\n\t@echo $(RTL_SOURCES)\n') logic-power-sources) \
    || fail "no RTL_SOURCES in rtl/rtl.mk"
[ -n "$sources" ] || fail "RTL_SOURCES in rtl/rtl.mk is empty"
flow=$dir/flow
rm -rf "$flow"
(cd "$root" && TMPDIR=/tmp WORK_HOME=$flow LOGIC_POWER_SOURCES="$(for file in $sources; do printf '%s ' "$root/$file"; done)" \
    LOGIC_POWER_SDC=$scripts/constraint.sdc make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$scripts/flow.mk" cts > "$dir/flow.log" 2>&1) \
    || fail "the flow stopped (see $dir/flow.log)"
database=$flow/results/sky130hd/magvane_logic/base/4_cts.odb
[ -f "$database" ] || fail "the flow wrote no $database"
read -r cells area < <(awk '/ cells$/ && NF == 3 { cells = $1 } /^ *Chip area for module/ { area = $NF }
    END { if (cells == "" || area == "") exit 1; print cells, area }' "$flow/reports/sky130hd/magvane_logic/base/synth_stat.txt") \
    || fail "no cell count or area in the flow's synthesis report"

# gate-level replay of the placed netlist, zero delay. the flow writes the port ref as a
# plain name, which is a keyword of SystemVerilog, so the netlist is read as Verilog-2005.
LOGIC_POWER_DB=$database LOGIC_POWER_NETLIST=$dir/netlist.v \
    openroad -no_init -no_splash -exit "$scripts/netlist.tcl" > "$dir/netlist.log" 2>&1 || fail "no netlist from the flow (see $dir/netlist.log)"
printf '`begin_keywords "1364-2005"\n`include "%s"\n`end_keywords\n' "$dir/netlist.v" > "$dir/netlist_2005.v"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s replay -o "$dir/replay.vvp" "$scripts/replay.sv" "$dir/netlist_2005.v" \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" > "$dir/replay.log" 2>&1 || fail "the replay did not compile (see $dir/replay.log)"
(cd "$dir" && vvp -n replay.vvp +stimulus=stimulus.txt +vcd=activity.vcd +rows="$rows" +from="$from" >> replay.log 2>&1) \
    || fail "the replay failed (see $dir/replay.log)"
grep -q "^replay: $rows cycles, window from cycle $from\$" "$dir/replay.log" || fail "the replay did not finish (see $dir/replay.log)"
[ -s "$dir/activity.vcd" ] || fail "the replay wrote no vcd"

# power at tt with the placement's wires
LOGIC_POWER_LIBERTY=$liberty LOGIC_POWER_DB=$database LOGIC_POWER_VCD=$dir/activity.vcd LOGIC_POWER_SCOPE=replay/dut \
    LOGIC_POWER_CLOCK=ref LOGIC_POWER_PERIOD=$period_ns \
    openroad -no_init -no_splash -exit "$scripts/power.tcl" > "$dir/power.log" 2>&1 || fail "OpenSTA failed (see $dir/power.log)"
power=$(awk -f "$scripts/report.awk" "$dir/power.log") || fail "no power in $dir/power.log"

echo "logic: $cells cells, $area um2 after synthesis, power over cycles $from to $((rows - 1))" >&2
echo "$power"
echo "logic_cells = $cells"
echo "logic_area_um2 = $area"
