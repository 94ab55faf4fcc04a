#!/bin/bash
# Draws the committed plots from the run folders that signoff sim leaves under build/signoff.
set -euo pipefail
cd "$(dirname "$0")/../.."

# the lock transient comes from the whole transistor loop, which runs outside CI (make full-loop)
commit=${1:?usage: bash doc/plots/make_plots.sh COMMIT_OF_THE_FULL_LOOP_RUN}
table=build/signoff/magvane.sim.full_loop/spec/full_loop/tt/full_loop_cycles.txt
[ -f "$table" ] || { echo "make_plots: no $table, run make full-loop CORNER=tt first" >&2; exit 1; }
gnuplot -e "table='$table'; output='doc/plots/lock_tt.png'; run='make full-loop CORNER=tt, $commit'" doc/plots/lock.gp
