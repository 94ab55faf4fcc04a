#!/bin/bash
set -euo pipefail

# gears 2, 3 and tracking of at least 16 cycles each, then the 32-cycle lock window and
# the 16 cycles read. at tt (61af807) lock rose at edge 152 of a 160-edge run, so the run goes to 176.
start_error_ps=-100
fast_codes=4
last_edge=176

source bench/loop_common.sh
read_characterisation

full=$dir/full_loop
transistor_deck $((lock_code + fast_codes)) 0 > "$full.sp"
run_loop "$full.sp" $start_error_ps 0 0 $last_edge "v(ref) v(div)" $transistor_step fixed
cycle_table "$full"
lock_readout "$full" $last_edge "whole transistor loop"
