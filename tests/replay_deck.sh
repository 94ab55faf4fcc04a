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

deck() {
    SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_VDD=1.8 PDK_ROOT=$work/pdk \
        bash bench/replay.sh "$1" tests/cases/params_tt_loop.toml "$work/out" --preset-fine 1438 --preset-band 1 --deck-only "${@:2}"
}

# the files the deck includes need only exist
mkdir -p "$work/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice"
touch "$work/header.spice" "$work/cells.spice" "$work/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# 1435 for two edges, then 1439 at the third, 20 ns later: bit 2 alone moves, 110 ps after its edge
# and 40 ns of lead after the first
cat > "$work/codes.txt" << 'CODES'
edge time_s fine band
12 2.50e-07 1435 1
13 2.70e-07 1435 1
14 2.90e-07 1439 1
CODES
deck "$work/codes.txt" 2> "$work/errors.txt"
check "a good table gives a deck" test -f "$work/out/replay.sp"
bits=$(grep -c '^blogic_fine' "$work/out/replay.sp")
check "one bit moves" [ "$bits" = 1 ]
# preset 1438 has bits 1 to 4, so 1435 leaves the logic as bits 0 and 2 and 1439 as bit 0 alone
check "bit 2 falls 110 ps after edge 14" grep -qx 'blogic_fine2 logic_fine2 0 v = pwl(time, 0, 1.8, 8.011000e-08, 1.8, 8.016000e-08, 0, 1, 0)' "$work/out/replay.sp"
check "bit 0 is high" grep -qx 'vlogic_fine0 logic_fine0 0 1.8' "$work/out/replay.sp"
check "bit 1 is low" grep -qx 'vlogic_fine1 logic_fine1 0 0' "$work/out/replay.sp"
check "the preset's bit 1" grep -qx 'vpreset_fine1 preset_fine1 0 1.8' "$work/out/replay.sp"
check "the preset's band bit 0" grep -qx 'vpreset_band0 preset_band0 0 1.8' "$work/out/replay.sp"

# garbled, out of order, short or missing tables fail before any run
printf 'edge time_s fine band\n12 2.5e-07 1435 1\n13 2.7e-07 14x5 1\n14 2.9e-07 1439 1\n' > "$work/garbled.txt"
printf 'edge time_s fine band\n12 2.5e-07 1435 1\n14 2.7e-07 1435 1\n15 2.9e-07 1439 1\n' > "$work/gap.txt"
printf 'edge time_s fine band\n12 2.5e-07 1435 1\n13 2.4e-07 1435 1\n14 2.9e-07 1439 1\n' > "$work/backwards.txt"
printf 'edge time_s fine band\n12 2.5e-07 1435 1\n13 2.7e-07 1435 1\n' > "$work/short.txt"
printf 'edge time fine band\n12 2.5e-07 1435 1\n13 2.7e-07 1435 1\n14 2.9e-07 1439 1\n' > "$work/header.txt"
printf 'edge time_s fine band\n12 2.5e-07 1435 1\n13 2.7e-07 2048 1\n14 2.9e-07 1439 1\n' > "$work/range.txt"
for name in garbled gap backwards short header range missing; do
    rm -rf "$work/out"
    check "$name table fails" eval '! deck "$work/$name.txt" 2> /dev/null'
    check "$name table writes no deck" test ! -f "$work/out/replay.sp"
done
rm -rf "$work/out"
check "a preset out of range fails" eval '! SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_VDD=1.8 PDK_ROOT=$work/pdk bash bench/replay.sh "$work/codes.txt" tests/cases/params_tt_loop.toml "$work/out" --preset-fine 2048 --preset-band 1 --deck-only 2> /dev/null'

echo "replay deck: $passed passed, $failed failed"
[ "$failed" = 0 ]
