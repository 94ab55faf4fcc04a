.subckt ring_core vdd vss vn vp band0 band1 band2 band3 band4 p0 p1 p2 p3 p4 p5 p6 p7

* four stages, twist at stage 0
xstage0 vdd vss vn vp p7 p3 p0 p4 ring_stage
xstage1 vdd vss vn vp p0 p4 p1 p5 ring_stage
xstage2 vdd vss vn vp p1 p5 p2 p6 ring_stage
xstage3 vdd vss vn vp p2 p6 p3 p7 ring_stage

* band capacitors
xbank0 vdd vss p0 band0 band1 band2 band3 band4 ring_bank
xbank1 vdd vss p1 band0 band1 band2 band3 band4 ring_bank
xbank2 vdd vss p2 band0 band1 band2 band3 band4 ring_bank
xbank3 vdd vss p3 band0 band1 band2 band3 band4 ring_bank
xbank4 vdd vss p4 band0 band1 band2 band3 band4 ring_bank
xbank5 vdd vss p5 band0 band1 band2 band3 band4 ring_bank
xbank6 vdd vss p6 band0 band1 band2 band3 band4 ring_bank
xbank7 vdd vss p7 band0 band1 band2 band3 band4 ring_bank

* wiring estimate until the ring is drawn
* About 150 um of met1 and met2 a node at 0.17 fF/um with neighbours at minimum spacing (stage to
* stage, latch cross, buffer tap, bank feed). It holds the schematic near 0.79 of the bare ring, inside
* the 0.45 to 0.8 that extracted rings show.
cwire0 p0 vss 25f
cwire1 p1 vss 25f
cwire2 p2 vss 25f
cwire3 p3 vss 25f
cwire4 p4 vss 25f
cwire5 p5 vss 25f
cwire6 p6 vss 25f
cwire7 p7 vss 25f
cwiren vn vss 20f
cwirep vp vss 20f
.ends ring_core

.subckt ring_stage vdd vss vn vp inp inn outp outn

* starving devices, twice minimum length for flicker, wide for the top of the range under the wire load
xsp railp vp vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.3 m=12 ad=1.91 as=1.91 pd=13.78 ps=13.78
xsn railn vn vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.3 m=6 ad=1.28 as=1.28 pd=9.38 ps=9.38

* main inverters
xmp1 outn inp railp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1 outn inp railn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2 outp inn railp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2 outp inn railn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch, near 0.6 of the main pair
* A weaker latch leaves a stable state with both outputs of each stage equal, from which the ring
* never starts. A much stronger one holds the ring differentially.
xlp1 outn outp railp vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xln1 outn outp railn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58
xlp2 outp outn railp vdd sky130_fd_pr__pfet_01v8 w=7.0 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xln2 outp outn railn vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58
.ends ring_stage

.subckt ring_bank vdd vss node band0 band1 band2 band3 band4

* binary mim capacitors, unit 7.1 fF
* The unit sets the slowest band near 460 MHz at ff, 8% under 500 MHz, which covers a 6% error in
* the tuning table and the top gear's steps from the rail. Each side plus the kit's 0.15 um edge
* doubles from bit to bit, which keeps the ratio binary.
xc0 node bottom0 sky130_fd_pr__cap_mim_m3_1 w=1.74 l=1.74
xc1 node bottom1 sky130_fd_pr__cap_mim_m3_1 w=1.74 l=3.63
xc2 node bottom2 sky130_fd_pr__cap_mim_m3_1 w=3.63 l=3.63
xc3 node bottom3 sky130_fd_pr__cap_mim_m3_1 w=3.63 l=7.41
xc4 node bottom4 sky130_fd_pr__cap_mim_m3_1 w=7.41 l=7.41

* switches binary, sized for the 6.8 fF unit
* Their junctions load every node in band 0. Grown with the unit they slowed band 0 at ss by 0.7%
* and moved the slowest band by under 0.1%, so they keep the smaller unit's widths.
xs0 bottom0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 bottom1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 bottom2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs3 bottom3 band3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30
xs4 bottom4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 m=2 ad=0.97 as=0.97 pd=7.30 ps=7.30

* bottom-plate keepers, on while the band bit is low
* An off capacitor's bottom plate otherwise floats on the switch junction, which the node swing pumps
* for microseconds (2500 ppm over 250 ns at ss). Tying it to the node sets its level within a few ns
* and leaves the series capacitance as it was. Minimum size, since their own capacitance slows band 0.
xh0 bottom0 band0 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1 bottom1 band1 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2 bottom2 band2 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh3 bottom3 band3 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh4 bottom4 band4 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ring_bank
