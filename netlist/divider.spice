.subckt divider_inv in out vdd vss wn=0.42 wp=0.84
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends divider_inv

.subckt divider_nand2 a b out vdd vss wn=0.84 wp=0.84
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends divider_nand2

.subckt divider_nand3 a b c out vdd vss wn=1.26 wp=0.84
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends divider_nand3

.subckt divider_nor2 a b out vdd vss wn=0.42 wp=1.68
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends divider_nor2

.subckt divider_nor3 a b c out vdd vss wn=0.42 wp=2.52
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc out c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends divider_nor3

* out = ~((a & b) | c)
.subckt divider_aoi21 a b c out vdd vss wn=0.84 wp=1.68
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xna out a stack vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc out c vss vss sky130_fd_pr__nfet_01v8 w={0.5*wn} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58} $ single device, half the pair
.ends divider_aoi21

* out = sel ? a : b
.subckt divider_mux sel selb a b out vdd vss
xna out sel a vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpa out selb a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb out selb b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpb out sel b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends divider_mux

* tspc flip-flop, rising edge, qb = ~d
.subckt divider_tspc d clk qb vdd vss
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series pair, three times xn1
xp2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, fast evaluate
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ one inverter of load
xn4 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends divider_tspc

* static master-slave flip-flop, rising edge, q = d and qb = ~d, no output glitch
.subckt divider_dff d clk q qb vdd vss
xclkb clk clkb vdd vss divider_inv
xmaster d clkb clk master vdd vss divider_tg
xm1 master masterb vdd vss divider_inv
xm2 masterb masterhold vdd vss divider_inv wn=0.42 wp=0.42 $ weak keeper
xmhold masterhold clk clkb master vdd vss divider_tg
xslave masterb clk clkb qb vdd vss divider_tg
xs1 qb stored vdd vss divider_inv
xs2 stored slavehold vdd vss divider_inv wn=0.42 wp=0.42 $ weak keeper
xshold slavehold clkb clk qb vdd vss divider_tg
xout qb q vdd vss divider_inv wn=0.84 wp=1.68
.ends divider_dff

* transmission gate, on when on = 1
.subckt divider_tg a on onb b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends divider_tg

.subckt divider vdd vss clk ratio0 ratio1 ratio2 ratio3 ratio4 rst div

* clock input and buffer
xclk1 clk clk1 vdd vss divider_inv wn=0.42 wp=0.84 $ minimum, the only load on out0
xclk2 clk1 clk2 vdd vss divider_inv wn=0.84 wp=1.68 $ fanout of about 2.5 a stage
xclk3 clk2 clk3 vdd vss divider_inv wn=2 wp=4
xclk4 clk3 clock vdd vss divider_inv wn=4 wp=8 $ 9 flip-flops and wiring, about 50 ff
* stands for clock wiring until the block is drawn
cclock clock vss 10f

* ratio complements
xr0 ratio0 ratiob0 vdd vss divider_inv
xr1 ratio1 ratiob1 vdd vss divider_inv
xr2 ratio2 ratiob2 vdd vss divider_inv
xr3 ratio3 ratiob3 vdd vss divider_inv
xr4 ratio4 ratiob4 vdd vss divider_inv

* reset, asserted at once and released on a clock edge
xrstb rst rstb vdd vss divider_inv
xsync rst clock rstlate rstlateb vdd vss divider_dff
xhold rstb rstlateb hold vdd vss divider_nand2
xholdb hold holdb vdd vss divider_inv wn=0.84 wp=1.68 $ drives the load mux selects
xholdlate holdb holdlate vdd vss divider_inv wn=0.84 wp=1.68

* load value, half the ratio while held and the ratio itself when running
xload0 holdlate holdb ratio1 ratio0 load0 vdd vss divider_mux
xload1 holdlate holdb ratio2 ratio1 load1 vdd vss divider_mux
xload2 holdlate holdb ratio3 ratio2 load2 vdd vss divider_mux
xload3 holdlate holdb ratio4 ratio3 load3 vdd vss divider_mux

* down counter
xcount0 next0 clock stateb0 vdd vss divider_tspc
xcount1 next1 clock stateb1 vdd vss divider_tspc
xcount2 next2 clock stateb2 vdd vss divider_tspc
xcount3 next3 clock stateb3 vdd vss divider_tspc

* a tspc output floats while the clock is low, so it drives gates only and never a pass gate,
* which would share its charge away
xc0 stateb0 count0 vdd vss divider_inv wn=0.84 wp=1.68
xc1 stateb1 count1 vdd vss divider_inv wn=0.84 wp=1.68
xc2 stateb2 count2 vdd vss divider_inv wn=0.84 wp=1.68
xc3 stateb3 count3 vdd vss divider_inv wn=0.84 wp=1.68
xcb0 count0 countb0 vdd vss divider_inv wn=0.84 wp=1.68
xcb1 count1 countb1 vdd vss divider_inv wn=0.84 wp=1.68
xcb2 count2 countb2 vdd vss divider_inv wn=0.84 wp=1.68
xcb3 count3 countb3 vdd vss divider_inv wn=0.84 wp=1.68

* decrement
xnor10 count1 count0 zero10 vdd vss divider_nor2
xor10 zero10 nonzero10 vdd vss divider_inv
xnor210 count2 count1 count0 zero210 vdd vss divider_nor3
xor210 zero210 nonzero210 vdd vss divider_inv
xdec1 count0 countb0 count1 countb1 dec1 vdd vss divider_mux
xdec2 zero10 nonzero10 countb2 count2 dec2 vdd vss divider_mux
xdec3 zero210 nonzero210 countb3 count3 dec3 vdd vss divider_mux

* reload after state 1, or every cycle while held
xlast lastd clock lastb vdd vss divider_tspc
xreload lastb rstb rstlateb reload vdd vss divider_nand3 wn=2.52 wp=1.68 $ four mux selects, critical after release
xreloadb reload reloadb vdd vss divider_inv wn=0.84 wp=1.68 $ four mux selects
xnext0 reload reloadb load0 countb0 next0 vdd vss divider_mux
xnext1 reload reloadb load1 dec1 next1 vdd vss divider_mux
xnext2 reload reloadb load2 dec2 next2 vdd vss divider_mux
xnext3 reload reloadb load3 dec3 next3 vdd vss divider_mux

* state 2 detect
xz32 count3 count2 zero32 vdd vss divider_nor2
xtwo10 countb1 count0 two10 vdd vss divider_nor2
xtwo zero32 two10 holdb twob vdd vss divider_nand3
xlastd twob lastd vdd vss divider_inv

* compare with half the ratio, registered
* both compares are registered to keep them off the output path, at the cost of one cycle on div
xhalf0 ratio1 ratiob1 count0 countb0 half0 vdd vss divider_mux
xhalf1 ratio2 ratiob2 count1 countb1 half1 vdd vss divider_mux
xhalf2 ratio3 ratiob3 count2 countb2 half2 vdd vss divider_mux
xhalf3 ratio4 ratiob4 count3 countb3 half3 vdd vss divider_mux
xhalf01 half0 half1 halfb01 vdd vss divider_nand2
xhalf23 half2 half3 halfb23 vdd vss divider_nand2
xathalf halfb01 halfb23 hold athalf vdd vss divider_nor3
xwashalf athalf clock washalfb vdd vss divider_tspc
xwashalfb washalfb washalf vdd vss divider_inv

* compare with the ratio, registered
xfull0 ratio0 ratiob0 count0 countb0 full0 vdd vss divider_mux
xfull1 ratio1 ratiob1 count1 countb1 full1 vdd vss divider_mux
xfull2 ratio2 ratiob2 count2 countb2 full2 vdd vss divider_mux
xfull3 ratio3 ratiob3 count3 countb3 full3 vdd vss divider_mux
xfull01 full0 full1 fullb01 vdd vss divider_nand2
xfull23 full2 full3 fullb23 vdd vss divider_nand2
xatfull fullb01 fullb23 atfull vdd vss divider_nor2
xwasfull atfull clock wasfullb vdd vss divider_tspc

* output flip-flop, set after half the ratio and cleared after the ratio
xkeep high wasfullb washalf keepb vdd vss divider_aoi21
xhighd holdlate keepb highd vdd vss divider_nor2
xhigh highd clock high highslave vdd vss divider_dff
xhighb high highb vdd vss divider_inv

* output driver
xdiv highb holdlate div vdd vss divider_nor2 wn=0.84 wp=3.36 $ detector, counter input and 10 ff of wiring

.ends divider
