.subckt buffer vdd vss in out

* small first stage to keep the ring node light
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* fanout of about six into 100 fF
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 m=2 ad=1.04 as=1.04 pd=7.78 ps=7.78
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.04 as=1.04 pd=7.78 ps=7.78

* wiring estimate until the block is drawn
cwire mid vss 2f
.ends buffer
