#!/bin/bash
set -u
cd "$(dirname "$0")/.."

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

check() {
    local name=$1
    shift
    if "$@"; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "failed: $name"; fi
}

# a copy of the project's files that the bench reads, with stand-ins for the kit and the header
root=$work/root
mkdir -p "$root/build/model" "$root/signoff" "$work/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice" "$work/run"
cp -r bench netlist "$root/"
cp signoff/magvane.limits.toml "$root/signoff/"
cp build/model/measure "$root/build/model/"
touch "$work/header.spice" "$work/cells.spice" "$work/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the test's own table of codes for the copied files
inputs=$(awk '$2 == "inputs" { $1 = $2 = ""; print }' bench/phase_codes.txt)
{
    echo "# inputs$inputs"
    echo "# digest $(cd "$root" && cat $inputs | sha256sum | cut -d' ' -f1)"
    echo "tt 5 1106"
} > "$work/codes.txt"
cp "$work/codes.txt" "$root/bench/phase_codes.txt"

bench() {
    (cd "$root" && SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_DIR=$work/run \
        SIGNOFF_VDD=1.8 SIGNOFF_CORNER=${corner:-tt} PDK_ROOT=$work/pdk bash bench/phases.sh) > "$work/out.txt" 2>&1
}

fails_with() {
    local text=$1
    rm -f "$work/run/phases.sp"
    ! bench && grep -q "$text" "$work/out.txt" && [ ! -f "$work/run/phases.sp" ]
}

check "the committed table's digest matches the present files" \
    grep -qx "# digest $(cat $inputs | sha256sum | cut -d' ' -f1)" bench/phase_codes.txt

# the kit stand-ins stop ngspice, after the deck is written
bench
check "the deck is written" test -f "$work/run/phases.sp"
held() { grep -qx "vlevel_$1 level_$1 0 $2" "$work/run/phases.sp"; }
# tt's band 5 and fine 1106 (bits 1, 4, 6 and 10) and ratio 16, each level the complement
for bit in 0 2; do check "band bit $bit high" held band$bit 0; done
for bit in 1 3 4; do check "band bit $bit low" held band$bit 1.8; done
for bit in 1 4 6 10; do check "fine bit $bit high" held fine$bit 0; done
for bit in 0 2 3 5 7 8 9; do check "fine bit $bit low" held fine$bit 1.8; done
check "ratio 16" held ratio4 0
for name in ratio0 ratio1 ratio2 ratio3 pd ref; do check "$name low" held $name 1.8; done
check "the divider held in reset" held div_rst 0
check "the top is instantiated" grep -q "^+ out0 out1 out2 out3 out4 out5 out6 out7 magvane$" "$work/run/phases.sp"
check "eight loads" [ "$(grep -c '^xload[0-7] out[0-7] 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92$' "$work/run/phases.sp")" = 8 ]

corner=xx check "a corner missing from the table fails" fails_with "no code for corner xx"

echo "* resized" >> "$root/netlist/buffer.spice"
check "a netlist changed after the table fails" fails_with "is stale"
cp netlist/buffer.spice "$root/netlist/buffer.spice"

grep -v '^# digest' "$work/codes.txt" > "$root/bench/phase_codes.txt"
check "a table without its digest fails" fails_with "no inputs and digest"
rm "$root/bench/phase_codes.txt"
check "a missing table fails" fails_with "phase_codes.txt is missing"
cp "$work/codes.txt" "$root/bench/phase_codes.txt"

rm "$root/build/model/measure"
check "a missing measure tool fails" fails_with "measure is missing"
cp build/model/measure "$root/build/model/"

unset_header() {
    rm -f "$work/run/phases.sp"
    ! (cd "$root" && env -u SIGNOFF_HEADER SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_DIR=$work/run SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt \
        PDK_ROOT=$work/pdk bash bench/phases.sh) > "$work/out.txt" 2>&1 && grep -q "SIGNOFF_HEADER is not set" "$work/out.txt"
}
check "a missing header fails" unset_header

echo "phases bench: $passed passed, $failed failed"
[ "$failed" = 0 ]
