#!/bin/bash
set -u
cd "$(dirname "$0")/.."

cosim=$PWD/build/cosim/loop_harness.so
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

check() {
    local label=$1
    shift
    if "$@"; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        echo "failed: $label"
    fi
}

[ -f "$cosim" ] || { echo "loop harness rows: $cosim is missing, run make all first"; exit 1; }
command -v ngspice > /dev/null || { echo "loop harness rows: ngspice is not installed"; exit 1; }

# the harness alone, with reference edges at 5 ns + 20 ns * k, an early decision on every edge
# and the preset band 5 fine 846 with the integrator at 13/8, run over edges 0 to 12
preset_band=5
preset_fine=846
preset_integral=13
{
    echo "loop harness row numbering"
    echo "vref ref 0 pulse(0 1.8 4.95n 100p 100p 9.9n 20n)"
    echo "vrst rst_n 0 pwl(0 0 1n 0 1.1n 1.8)"
    echo "vearly early 0 1.8"
    echo "vdiv div 0 0"
    echo "vheld held 0 1.8"
    inputs="ref rst_n early div held"
    for i in 4 3 2 1 0; do
        echo "vpreset_band$i preset_band$i 0 $(( (preset_band >> i) & 1 ? 1 : 0 )).8" | sed 's/ 0\.8$/ 0/'
        inputs+=" preset_band$i"
    done
    for i in 10 9 8 7 6 5 4 3 2 1 0; do
        echo "vpreset_fine$i preset_fine$i 0 $(( (preset_fine >> i) & 1 ? 1 : 0 )).8" | sed 's/ 0\.8$/ 0/'
        inputs+=" preset_fine$i"
    done
    for i in 3 2 1 0; do
        echo "vpreset_integral$i preset_integral$i 0 $(( (preset_integral >> i) & 1 ? 1 : 0 )).8" | sed 's/ 0\.8$/ 0/'
        inputs+=" preset_integral$i"
    done
    outputs=""
    for name in fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 band4 band3 band2 band1 band0 \
        ratio4 ratio3 ratio2 ratio1 ratio0 pd div_rst lock lol cal_fail; do
        outputs+=" d_$name"
    done
    echo ".model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p"
    echo ".model magvane_cosim d_cosim simulation=\"$cosim\" delay=100p"
    echo "abridge_in [$inputs ] [$(for name in $inputs; do printf ' d_%s' "$name"; done) ] logic_in"
    echo "alogic [$(for name in $inputs; do printf ' d_%s' "$name"; done) ] [$outputs ] magvane_cosim"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 100p 255n 0 100p"
    echo "quit"
    echo ".endc"
    echo ".end"
} > "$work/rows.sp"
ngspice -b "$work/rows.sp" > "$work/rows.log" 2>&1
grep -ao 'logic_cycle [-0-9 ]*' "$work/rows.log" | cut -d ' ' -f 2- > "$work/rows.txt"

# columns: edge early fine band integral lock lol div_rst reg_write reg_addr reg_wdata
row() { awk -v k="$1" -v c="$2" '$1 == k { print $c }' "$work/rows.txt"; }
first_row_with() { awk -v c="$1" -v v="$2" '$c == v { print $1; exit }' "$work/rows.txt"; }

# the line of edge k is printed on edge k + 1, so edges 0 to 11 have rows
check "rows 0 to 11" [ "$(awk '{ print $1 }' "$work/rows.txt" | tr '\n' ' ')" = "0 1 2 3 4 5 6 7 8 9 10 11 " ]
# the preset is loaded on edge 5 and div_rst released on edge 6
check "reset code through edge 4" [ "$(row 4 3) $(row 4 4)" = "1024 16" ]
check "preset loaded on edge 5" [ "$(row 5 3) $(row 5 4)" = "$preset_fine $preset_band" ]
check "div_rst high after edge 5" [ "$(row 5 8)" = 1 ]
check "div_rst released on edge 6" [ "$(first_row_with 8 0)" = 6 ]
# the decision sampled at edge 7 moves the code on edge 9, down for an early divided clock
check "first code change on edge 9" [ "$(awk -v f=$preset_fine '$1 > 5 && $3 != f { print $1; exit }' "$work/rows.txt")" = 9 ]
check "the code falls" [ "$(row 9 3)" -lt $preset_fine ]
check "decision early" [ "$(row 7 2)" = 1 ]
# the integrator holds its start from edge 6 to the first update, where 13 - 2 eighths put the
# code one above the preset less Kp
check "integrator start through edge 8" [ "$(row 6 5) $(row 7 5) $(row 8 5)" = "13 13 13" ]
check "integrator and code after the first decision" [ "$(row 9 5) $(row 9 3)" = "11 $((preset_fine - 1))" ]

echo "loop harness rows: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
