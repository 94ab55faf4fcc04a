#!/bin/bash
set -euo pipefail

root=$PWD
fail() { echo "replay: $*" >&2; exit 1; }

usage="usage: bash bench/replay.sh CODES PARAMS WORK --preset-fine F --preset-band B [--deck-only]"
codes=""
params=""
work=""
preset_fine=""
preset_band=""
deck_only=0
while [ $# -gt 0 ]; do
    case $1 in
        --preset-fine) [ $# -ge 2 ] || fail "$usage"; preset_fine=$2; shift 2 ;;
        --preset-band) [ $# -ge 2 ] || fail "$usage"; preset_band=$2; shift 2 ;;
        --deck-only) deck_only=1; shift ;;
        -*) fail "unknown option $1" ;;
        *)
            if [ -z "$codes" ]; then codes=$1
            elif [ -z "$params" ]; then params=$1
            elif [ -z "$work" ]; then work=$1
            else fail "$usage"; fi
            shift ;;
    esac
done
[ -n "$work" ] && [ -n "$preset_fine" ] && [ -n "$preset_band" ] || fail "$usage"
for value in "$preset_fine" "$preset_band"; do
    [[ $value =~ ^[0-9]+$ ]] || fail "preset $value is not a code"
done
[ "$preset_fine" -le 2047 ] && [ "$preset_band" -le 31 ] || fail "preset band $preset_band fine $preset_fine out of range"

for name in SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
vdd=$SIGNOFF_VDD
measure=$root/build/model/measure
model=$root/build/model/magvane_model
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$codes" "$params" "$measure" "$model" "$cells" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || fail "$file is missing"
done
source "$root/bench/ngspice.sh"
source "$root/bench/dco_instance.sh"
trap 'exit 1' TERM
trap '[ -n "${ngspice_pid:-}" ] && kill "$ngspice_pid" 2> /dev/null' EXIT
mkdir -p "$work"

# the oscillator deck of the table about the target, at its tolerance and fixed step, so that
# the model's table holds in it at constant codes
reltol=1e-3
step=20e-12

# the first code is held for lead before the first reference edge of the table. the ring's
# frequency there is read from settle on, where it is within a few ppm of its settled value.
lead=40e-9
settle=20e-9

# each code bit leaves the logic 110 ps after its reference edge (the input bridge's 10 ps and
# the cosim's 100 ps) with a 50 ps edge, as in the loop deck. the bits are b sources, which set
# no breakpoints, since a pwl source's breakpoints stopped the fixed step with a step of 1e-23.
# a b source's pwl runs on past its last point along its last slope, so each ends at 1 s.
logic_delay=110e-12
logic_edge=50e-12

# codes: edge time_s fine band, one row a reference edge, the first holding the code before
awk 'NR == 1 { bad = $0 != "edge time_s fine band"; next }
    NF != 4 || $1 !~ /^[0-9]+$/ || $2 !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ || $3 !~ /^[0-9]+$/ || $4 !~ /^[0-9]+$/ { bad = 1 }
    $3 > 2047 || $4 > 31 || $2 + 0 <= last || (NR > 2 && $1 != previous + 1) { bad = 1 }
    { last = $2 + 0; previous = $1; rows++ }
    END { exit bad || rows < 3 }' "$codes" || fail "$codes is not a table of consecutive edges with codes"

origin=$(awk -v lead=$lead 'NR == 2 { printf "%.9e", $2 - lead }' "$codes")
stop=$(awk -v o="$origin" 'END { printf "%.6e", $2 - o + 2e-9 }' "$codes")

level() { awk -v b=$(( ($1 >> $2) & 1 )) -v v="$vdd" 'BEGIN { print b * v }'; }

# one pwl a bit, with the preset taken out as the logic does, and the kit xor gates adding it back
bit_source() {
    local name=$1 bit=$2 preset=$3 column=$4
    awk -v name="$name" -v bit="$bit" -v p="$preset" -v c="$column" -v o="$origin" -v v="$vdd" \
        -v d=$logic_delay -v e=$logic_edge 'NR == 1 { next }
        { level = (int($c / 2 ^ bit) % 2 != int(p / 2 ^ bit) % 2) * v }
        NR == 2 { first = level; old = level; next }
        level != old {
            t = $2 - o + d
            points = points sprintf(", %.6e, %g, %.6e, %g", t, old, t + e, level); old = level }
        END { if (points == "") printf "v%s %s 0 %g\n", name, name, first
              else printf "b%s %s 0 v = pwl(time, 0, %g%s, 1, %g)\n", name, name, first, points, old }' "$codes"
}

deck=$work/replay.sp
{
    echo "magvane loop bench, replay of the transistor run's codes"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $root/netlist/magvane.spice"
    echo ".include $cells"
    echo ".options method=trap klu noinit reltol=$reltol trtol=1000"
    echo
    echo "vdd vdd 0 {vdd}"
    echo "vlogic vdd_logic 0 {vdd}"
    echo "vlevel_pd level_pd 0 0"
    echo "xdrive_pd level_pd 0 0 vdd_logic vdd_logic pd sky130_fd_sc_hd__buf_2"
    echo
    echo "* codes as the logic drove them"
    for i in $(seq 0 10); do
        echo "vpreset_fine$i preset_fine$i 0 $(level "$preset_fine" "$i")"
        bit_source logic_fine$i "$i" "$preset_fine" 3
        echo "xcode_fine$i logic_fine$i preset_fine$i 0 0 vdd_logic vdd_logic fine$i sky130_fd_sc_hd__xor2_1"
    done
    for i in $(seq 0 4); do
        echo "vpreset_band$i preset_band$i 0 $(level "$preset_band" "$i")"
        bit_source logic_band$i "$i" "$preset_band" 4
        echo "xcode_band$i logic_band$i preset_band$i 0 0 vdd_logic vdd_logic band$i sky130_fd_sc_hd__xor2_1"
    done
    echo
    dco_instance
    echo ".save v(out0)"
    echo ".end"
} > "$deck"
[ "$deck_only" = 0 ] || exit 0

started=$SECONDS
ngspice_start "$deck" "$work/replay.log"
ngspice_send "tran $step $stop 0 $step" "wrdata $work/replay_wave.txt v(out0)"
ngspice_stop
"$measure" edges "$work/replay_wave.txt" --signal "v(out0)" --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
    > "$work/replay_edges.txt" || fail "no oscillator edges in the replay"
rm -f "$work/replay_wave.txt"
echo "replay: the deck ran $(( (SECONDS - started + 30) / 60 )) minutes" >&2

"$model" replay "$params" --codes "$codes" --edges "$work/replay_edges.txt" --origin "$origin" --settle "$settle" \
    --table "$work/replay_phase.txt" || fail "the model's replay failed"
