#!/bin/bash
# Draws the committed plots from the run folders that signoff sim leaves under build/signoff.
set -euo pipefail
cd "$(dirname "$0")/../.."

folder() {
    local found
    found=$(ls -d build/signoff/magvane.sim.$1/spec/$1/tt* 2>/dev/null | head -n 1)
    if [ -z "$found" ]; then
        signoff sim signoff/magvane.toml "$1" --corner tt >&2
        found=$(ls -d build/signoff/magvane.sim.$1/spec/$1/tt* | head -n 1)
    fi
    echo "$found"
}

loop=$(folder loop)
gnuplot -e "table='$loop/loop_phase.txt'; output='doc/plots/lock_tt.png'" doc/plots/lock.gp
