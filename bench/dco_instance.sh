dco_instance() {
    echo "xdco vdd 0 pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10"
    echo "+ band0 band1 band2 band3 band4 out0 out1 out2 out3 out4 out5 out6 out7 dco"
    echo
    echo "* 100 fF phase loads, and out0 as the divider's clock input loads it"
    for i in $(seq 0 7); do
        echo "xload$i out$i 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92"
    done
    echo "xdivider_clock1 out0 clock1 vdd 0 divider_inv wn=0.42 wp=0.84"
    echo "xdivider_clock2 clock1 clock2 vdd 0 divider_inv wn=0.84 wp=1.68"
    echo
    echo "* a noiseless ring rests at its metastable point, so one pair starts apart"
    echo ".ic v(xdco.p0)=$vdd v(xdco.p4)=0"
}
