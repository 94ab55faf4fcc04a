# the dco at band 0 and fine 2047 and its top frequency, for bench scripts that define fail,
# measure and vdd and have sourced ngspice.sh

# the code from kit buffers and the dco instance, as deck lines
full_code_dco() {
    local name i
    for name in pd band0 band1 band2 band3 band4; do
        echo "vlevel_$name level_$name 0 0"
        echo "xdrive_$name level_$name 0 0 vdd_logic vdd_logic $name sky130_fd_sc_hd__buf_2"
    done
    for i in $(seq 0 10); do
        echo "vlevel_fine$i level_fine$i 0 {vdd}"
        echo "xdrive_fine$i level_fine$i 0 0 vdd_logic vdd_logic fine$i sky130_fd_sc_hd__buf_2"
    done
    echo "xdco vdd 0 pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
    echo "+ band0 band1 band2 band3 band4 out0 out1 out2 out3 out4 out5 out6 out7 dco"
}

# the start condition
ring_start() {
    echo "* a noiseless ring rests at its metastable point, so one pair starts apart"
    echo ".ic v(xdco.p0)=$vdd v(xdco.p4)=0"
}

# out0's frequency in Hz after 3 ns of an 8 ns run of a deck that saves v(out0)
ring_top_hz() {
    local deck=$1 wave=${1%.sp}.txt top
    ngspice_start "$deck" "${1%.sp}.log"
    ngspice_send "tran 16p 8n 0 16p" "wrdata $wave v(out0)" "destroy all"
    ngspice_stop
    top=$("$measure" freq "$wave" --signal "v(out0)" --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" --from 3n \
        | awk '$1 == "frequency_hz" { print $3 }') || fail "no frequency at band 0 fine 2047"
    [ -n "$top" ] || fail "no frequency at band 0 fine 2047"
    rm -f "$wave"
    echo "$top"
}
