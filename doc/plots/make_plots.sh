#!/bin/bash
# Draws the committed plots from the run folders that signoff sim leaves under build/signoff.
set -euo pipefail
cd "$(dirname "$0")/../.."

runs=build/signoff/magvane/spec
for bench in dco loop; do
    [ -d "$runs/$bench/tt" ] || signoff sim signoff/magvane.toml "$bench" --corner tt
done

gnuplot -e "table='$runs/loop/tt/loop_phase.txt'; output='doc/plots/lock_tt.png'" doc/plots/lock.gp
gnuplot -e "table='$runs/dco/tt/curves.txt'; output='doc/plots/tuning_tt.png'" doc/plots/tuning.gp
