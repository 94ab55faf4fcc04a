#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
scripts=$root/bench/logic_power
cases=$root/tests/cases
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
work=$(mktemp -d /tmp/logic_power_test.XXXXXX)
trap 'rm -rf "$work"' EXIT
failures=0

pass() { echo "ok: $1"; }
miss() { echo "FAILED: $1"; failures=$((failures + 1)); }

# a command that must fail with a message matching the pattern
must_fail() {
    local name=$1 pattern=$2
    shift 2
    if "$@" > "$work/out.txt" 2> "$work/err.txt"; then
        miss "$name (passed)"
    elif ! grep -Eq "$pattern" "$work/err.txt"; then
        miss "$name (failed without '$pattern': $(head -n 1 "$work/err.txt"))"
    else
        pass "$name"
    fi
}

within() { awk -v value="$1" -v expected="$2" -v tolerance="$3" 'BEGIN {
    exit !(value != "" && value > expected * (1 - tolerance) && value < expected * (1 + tolerance)) }'; }

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }

# four dfxtp_1 clocked at 50 MHz, d and q toggling every cycle, as a vcd with the
# given clock period in ps
flops_vcd() {
    awk -v cycles=50 -v period="$1" 'BEGIN {
        print "$timescale 1ps $end"
        print "$scope module bench $end"
        print "$scope module flops $end"
        print "$var wire 1 ! clock $end"
        print "$var wire 1 \" data $end"
        print "$var wire 4 # q [3:0] $end"
        for (i = 0; i < 4; i++) {
            print "$scope module flop" i " $end"
            print "$var wire 1 ! CLK $end"
            print "$var wire 1 \" D $end"
            printf "$var wire 1 %c Q $end\n", 36 + i
            print "$upscope $end"
        }
        print "$upscope $end"
        print "$upscope $end"
        print "$enddefinitions $end"
        print "#0"
        print "$dumpvars"
        print "0!"
        print "1\""
        print "b0000 #"
        for (i = 0; i < 4; i++) printf "0%c\n", 36 + i
        print "$end"
        data = 1
        for (k = 0; k < cycles; k++) {
            print "#" k * period + period / 4
            print "1!"
            print "b" data data data data " #"
            for (i = 0; i < 4; i++) printf "%d%c\n", data, 36 + i
            data = 1 - data
            print "#" k * period + 3 * period / 4
            print "0!"
            print data "\""
        }
        print "#" cycles * period
    }'
}

# the netlist alone, in OpenSTA, so no wire is added
flops_power() {
    LOGIC_POWER_LIBERTY=$liberty LOGIC_POWER_NETLIST=$cases/logic_power_flops.v LOGIC_POWER_TOP=power_flops \
        LOGIC_POWER_VCD=$1 LOGIC_POWER_SCOPE=$2 LOGIC_POWER_CLOCK=clock LOGIC_POWER_PERIOD=20 \
        sta -no_init -no_splash -exit "$scripts/power.tcl" > "$work/flops.log" 2>&1 || return 1
    awk -f "$scripts/report.awk" "$work/flops.log"
}

# known answer, worked from the tt Liberty at 0.023 ns edges (the tables move under 2%
# between 0.01 and 0.12 ns). per flop: clk 5e7 * (0.017696 + 0.022602) pJ = 2.0149 uW,
# d 2.5e7 * (0.005419 - 0.000495) pJ = 0.1231 uW, q 2.5e7 * (0.020225 + 0.017449) pJ
# = 0.9418 uW into the 1.807 fF of a buf_2 input, and 0.5 * 1.807 fF * 1.8 V^2 * 5e7
# = 0.1464 uW switching. the clock and data nets are driven from ports and count nothing.
# four flops: 12.905 uW.
flops_vcd 20000 > "$work/flops.vcd"
power=$(flops_power "$work/flops.vcd" bench/flops 2> /dev/null | figure logic_power_mw /dev/stdin)
if within "$power" 0.012905 0.05; then pass "flops at 50 MHz: $power mW"; else miss "flops at 50 MHz: '$power' mW, not 0.012905"; fi

flops_vcd 40000 > "$work/flops_slow.vcd"
must_fail "vcd clock at half the constrained rate" "vcd period" flops_power "$work/flops_slow.vcd" bench/flops
must_fail "vcd under another scope" "annotat" flops_power "$work/flops.vcd" bench/other

# report reading, on the power of a run of the locked example
report=$cases/logic_power_report.txt
power=$(awk -f "$scripts/report.awk" "$report" 2> /dev/null | figure logic_power_mw /dev/stdin)
if [ "$power" = 0.733450 ]; then pass "report total"; else miss "report total '$power', not 0.733450"; fi
must_fail "report without the total" "no total line" awk -f "$scripts/report.awk" <(grep -v '^Total' "$report")
must_fail "report without the clock group" "no Clock line" awk -f "$scripts/report.awk" <(grep -v '^Clock' "$report")
must_fail "report with a garbled number" "unparsed line" awk -f "$scripts/report.awk" <(awk '$1 == "Combinational" { $2 = "3.8211x0e-05" } 1' "$report")
must_fail "report whose total is not its sum" "not the sum" awk -f "$scripts/report.awk" <(awk '$1 == "Total" { $2 = 2 * $2 } 1' "$report")
must_fail "report with unannotated pins" "pins annotated from the vcd" awk -f "$scripts/report.awk" <(awk '$1 == "unannotated" { $2 = 7 } 1' "$report")
must_fail "report without the annotation" "no activity annotation" awk -f "$scripts/report.awk" <(grep -v '^vcd\|^unannotated' "$report")
must_fail "report with a warning" "OpenSTA: Warning" awk -f "$scripts/report.awk" <(sed '1i Warning: clock ref vcd period 40.000 differs from SDC clock period 20.000' "$report")
must_fail "report with a flow warning" "OpenSTA: .WARNING" awk -f "$scripts/report.awk" <(sed '1i [WARNING EST-0027] no estimated parasitics. Using wire load models.' "$report")
must_fail "empty report" "no activity annotation" awk -f "$scripts/report.awk" /dev/null

# the whole bench on the example run, and the replay's own edges against the file
activity=$cases/logic_activity_locked.txt
if bash "$root/bench/logic_power.sh" "$activity" --from 16 --dir "$work/run" > "$work/run.txt" 2> "$work/run_err.txt"; then
    power=$(figure logic_power_mw "$work/run.txt")
    cells=$(figure logic_cells "$work/run.txt")
    # the example read 1.104 mW on the logic of 061f2ae (0.733 mW on its first commit). the band
    # of 35% lets the logic grow while a factor of 2 either way fails. a change to the logic that
    # takes it outside must update the figure here once its cause is understood.
    if within "$power" 1.104 0.35 && [ "${cells:-0}" -gt 100 ]; then pass "example run: $power mW, $cells cells"
    else miss "example run: '$power' mW, '$cells' cells, not 1.104 mW within 35%"; fi
    expected=$(awk '/^[0-9]/ { if ($1 >= 16) { early += ($3 != last_early); div += 2 * $7; clock += 2 } last_early = $3 }
        END { print clock, early, div }' "$activity")
    counted=$(awk '
        $1 == "$scope" { depth++; scope[depth] = $3 }
        $1 == "$upscope" { depth-- }
        $1 == "$var" && depth == 2 && scope[2] == "dut" && ($5 == "ref" || $5 == "early" || $5 == "div") { id[$4] = $5 }
        /^\$enddefinitions/ { body = 1; next }
        body && /^[01]/ { code = substr($0, 2); if (code in id) { if (seen[code]++) count[id[code]]++ } }
        END { print count["ref"] + 0, count["early"] + 0, count["div"] + 0 }' "$work/run/activity.vcd")
    if [ "$counted" = "$expected" ]; then pass "replay edges (ref, early, div): $counted"
    else miss "replay edges (ref, early, div): $counted, not $expected"; fi
else
    miss "example run: $(tail -n 1 "$work/run_err.txt")"
fi

# activity files that must fail, each an edit of the locked example
bench() { bash "$root/bench/logic_power.sh" "$@" --dir "$work/bad"; }
# an edit that changes nothing gives a missing file, which fails with the wrong message
edited() {
    awk "$2" "$activity" > "$work/$1.txt"
    if cmp -s "$activity" "$work/$1.txt"; then echo "$work/unchanged_$1.txt"; else echo "$work/$1.txt"; fi
}
must_fail "missing activity file" "no activity file" bench "$work/none.txt"
must_fail "no header" "header" bench "$(edited no_header '!/^cycle/')"
must_fail "garbled data" "four hex digits" bench "$(edited garbled '$1 == "5" { $6 = "64g0" } 1')"
must_fail "short row" "6 fields" bench "$(edited short_row '$1 == "20" { NF = 6 } 1')"
must_fail "cycle missing" "cycle 21 where 20" bench "$(edited gap '$1 != "20"')"
must_fail "decision not a bit" "early 2" bench "$(edited decision '$1 == "30" { $3 = 2 } 1')"
must_fail "run starting out of reset" "rst_n low" bench "$(edited reset '$1 == "0" { $2 = 1 } 1')"
must_fail "window too short" "fewer than 16" bench "$activity" --from 60
must_fail "window not a number" "not a cycle number" bench "$activity" --from x
must_fail "no kit" "PDK_ROOT is not set" env -u PDK_ROOT bash "$root/bench/logic_power.sh" "$activity" --dir "$work/bad"
must_fail "no flow" "FLOW_HOME is not set" env -u FLOW_HOME bash "$root/bench/logic_power.sh" "$activity" --dir "$work/bad"
must_fail "kit not installed" "is missing" env PDK_ROOT="$work/nokit" bash "$root/bench/logic_power.sh" "$activity" --dir "$work/bad"

echo "$failures failed"
[ "$failures" -eq 0 ]
