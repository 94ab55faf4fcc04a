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
* About 180 um of met1 and met2 a node at 0.17 fF/um with neighbours at minimum spacing (stage to
* stage, latch cross, buffer tap, bank feed): the 150 um of the first ring, grown with the 1.5 times
* wider stages and the larger band capacitors. vn and vp grow with it from 20 fF.
cwire0 p0 vss 31f
cwire1 p1 vss 31f
cwire2 p2 vss 31f
cwire3 p3 vss 31f
cwire4 p4 vss 31f
cwire5 p5 vss 31f
cwire6 p6 vss 31f
cwire7 p7 vss 31f
cwiren vn vss 24f
cwirep vp vss 24f
.ends ring_core

.subckt ring_stage vdd vss vn vp inp inn outp outn

* The stage is 1.5 times the first ring's, so that it drives the buffers' larger first stage
* (2.6/5.2 um at 0.3 um, sized for phase spacing) at the same frequency; the band capacitors
* grow with it. mult= beside m= since the kit scales a device's mismatch by mult, not m.

* starving devices, twice minimum length for flicker; 1.67 times the first ring's (0.1 more
* than the stage) for the top of the range at ss under the larger wire load
xsp railp vp vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.3 m=20 mult=20 ad=1.91 as=1.91 pd=13.8 ps=13.8
xsn railn vn vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.3 m=10 mult=10 ad=1.28 as=1.28 pd=9.38 ps=9.38

* main inverters, pfet twice the nfet for equal edges; fingers of 4.5 and 6 um keep the
* drain junction per um of width as in the first ring
xmp1 outn inp railp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 mult=3 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmn1 outn inp railn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 m=2 mult=2 ad=1.3 as=1.3 pd=9.58 ps=9.58
xmp2 outp inn railp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=3 mult=3 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmn2 outp inn railn vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 m=2 mult=2 ad=1.3 as=1.3 pd=9.58 ps=9.58

* latch, near 0.6 of the main pair
* A weaker latch leaves a stable state with both outputs of each stage equal, from which the ring
* never starts. A much stronger one holds the ring differentially.
xlp1 outn outp railp vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 m=2 mult=2 ad=1.52 as=1.52 pd=11.1 ps=11.1
xln1 outn outp railn vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.52 as=1.52 pd=11.1 ps=11.1
xlp2 outp outn railp vdd sky130_fd_pr__pfet_01v8 w=5.25 l=0.15 m=2 mult=2 ad=1.52 as=1.52 pd=11.1 ps=11.1
xln2 outp outn railn vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.15 ad=1.52 as=1.52 pd=11.1 ps=11.1
.ends ring_stage

.subckt ring_bank vdd vss node band0 band1 band2 band3 band4

* binary mim capacitors, unit about 11.9 fF (sides 2.44 um with the kit's 0.15 um edge)
* 1.67 times the first ring's 7.1 fF unit, with the 1.5 times stage: it sets the slowest band near
* 457 MHz at ff, 9% under 500 MHz, which covers a 6% error in the tuning table and the top gear's
* steps from the rail. Each side plus the edge doubles from bit to bit, which keeps the ratio binary.
xc0 node bottom0 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
xc1 node bottom1 sky130_fd_pr__cap_mim_m3_1 w=2.29 l=4.73
xc2 node bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.73 l=4.73
xc3 node bottom3 sky130_fd_pr__cap_mim_m3_1 w=4.73 l=9.61
xc4 node bottom4 sky130_fd_pr__cap_mim_m3_1 w=9.61 l=9.61

* switches binary, 1.5 times the first ring's (0.42 um a unit bit), grown with the stage
* Their junctions load every node in band 0, so they grow no faster than the stage.
xs0 bottom0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xs1 bottom1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xs2 bottom2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
xs3 bottom3 band3 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 m=2 mult=2 ad=0.731 as=0.731 pd=5.62 ps=5.62
xs4 bottom4 band4 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 m=3 mult=3 ad=0.974 as=0.974 pd=7.3 ps=7.3

* bottom-plate keepers, on while the band bit is low
* An off capacitor's bottom plate otherwise floats on the switch junction, which the node swing pumps
* for microseconds (2500 ppm over 250 ns at ss). Tying it to the node sets its level within a few ns
* and leaves the series capacitance as it was. Minimum size, since their own capacitance slows band 0,
* except bit 4's: with the scaled-up bank its bottom plate left a band step of 16 at ss 0.99 LSB off
* 20 ns after the step (0.13 before the scale-up), so its keeper is twice minimum. Bits 0 to 3 carry
* half its bottom plate or less.
xh0 bottom0 band0 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh1 bottom1 band1 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh2 bottom2 band2 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh3 bottom3 band3 node vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xh4 bottom4 band4 node vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ring_bank
