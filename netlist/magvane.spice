* magvane top level

.subckt dco vdd vss pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ band0 band1 band2 band3 band4 out0 out1 out2 out3 out4 out5 out6 out7
xbias vdd vss pd iref bias
xdac vdd vss iref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 vn vp dac
xring vdd vss vn vp band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7 ring_core

* phase buffers
xbuffer0 vdd vss p0 out0 buffer
xbuffer1 vdd vss p1 out1 buffer
xbuffer2 vdd vss p2 out2 buffer
xbuffer3 vdd vss p3 out3 buffer
xbuffer4 vdd vss p4 out4 buffer
xbuffer5 vdd vss p5 out5 buffer
xbuffer6 vdd vss p6 out6 buffer
xbuffer7 vdd vss p7 out7 buffer
.ends

.subckt magvane vdd vss ref pd div_rst fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ band0 band1 band2 band3 band4 ratio0 ratio1 ratio2 ratio3 ratio4 div early
+ out0 out1 out2 out3 out4 out5 out6 out7
xdco vdd vss pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ band0 band1 band2 band3 band4 out0 out1 out2 out3 out4 out5 out6 out7 dco
xdivider vdd vss out0 ratio0 ratio1 ratio2 ratio3 ratio4 div_rst div divider
xsaff vdd vss ref div early saff

* div route from the divider to the detector and the logic's input
cdiv_wire div vss 10f

* dummy loads equal to the divider's clock input, so that the eight phases see the same load
xdummy1 out1 dummy1 vdd vss divider_inv wn=0.42 wp=0.84
xdummyload1 dummy1 dummyload1 vdd vss divider_inv wn=0.84 wp=1.68
xdummy2 out2 dummy2 vdd vss divider_inv wn=0.42 wp=0.84
xdummyload2 dummy2 dummyload2 vdd vss divider_inv wn=0.84 wp=1.68
xdummy3 out3 dummy3 vdd vss divider_inv wn=0.42 wp=0.84
xdummyload3 dummy3 dummyload3 vdd vss divider_inv wn=0.84 wp=1.68
xdummy4 out4 dummy4 vdd vss divider_inv wn=0.42 wp=0.84
xdummyload4 dummy4 dummyload4 vdd vss divider_inv wn=0.84 wp=1.68
xdummy5 out5 dummy5 vdd vss divider_inv wn=0.42 wp=0.84
xdummyload5 dummy5 dummyload5 vdd vss divider_inv wn=0.84 wp=1.68
xdummy6 out6 dummy6 vdd vss divider_inv wn=0.42 wp=0.84
xdummyload6 dummy6 dummyload6 vdd vss divider_inv wn=0.84 wp=1.68
xdummy7 out7 dummy7 vdd vss divider_inv wn=0.42 wp=0.84
xdummyload7 dummy7 dummyload7 vdd vss divider_inv wn=0.84 wp=1.68
.ends
