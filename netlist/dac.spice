.subckt dac vdd vss iref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 vn vp

* bias termination, 10 uA a finger
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference mix
* The beta multiplier rises about 2.7 times from the slow cold to the fast hot crossing. A leg with its
* gate at vdd falls over the same span, and taking 70% of the reference from it keeps the ring's range
* within the band coverage. The leg is enabled by iref, so power-down still stops the ring.
xmirror mix iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xself mix vdd enable vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable enable iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmix mix mix vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcurrent nref feed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=108 mult=108 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 330 uA, one to one with the base current
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=18 mult=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xbase, so its noise is no more than xbase's own

* reference filters
* The beta multiplier and the mix would put their noise on vn and vp well inside the loop's
* bandwidth, so the gates of the reference, unit and cascode feeds sit behind an RC low-pass near
* 5 kHz, shorted while the bypass timer runs after power-up. The base mirror's own gate is left on
* its diode, since a filtered gate there keeps the kick of a large step on vp for tens of us.
xfeedfilter mix feed vss sky130_fd_pr__res_xhigh_po w=0.35 l=400 $ about 3 Mohm
xfeedcap vdd feed vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 10 pF
xfeedbypass mix settle feed vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the cap in tens of ns
* A half-size dummy on the filtered side takes back the channel charge that the bypass leaves there
* when it opens.
xfeeddummy feed held feed vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ half of xfeedbypass

* bypass timer
* The timer is cleared while iref is off and charges from the mix once the bias runs, so the
* filter stays shorted for 0.36 us (ff) to 1.08 us (ss) after pd falls. By then the feed gate is
* within 0.1 mV of its final value, and the dummy holds the step at opening to a few tens of uV.
xidle idle iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidleload idle vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA, as the start-up pull-up
xclear timer idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xcharge timer mix vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the timer's ramp
xtimecap timer vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF
xsettlep settle timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, for the slow ramp
xsettlen settle timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xsettlep
xheldp held settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the dummy's gate
xheldn held settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* base current, about 330 uA
xbase vp nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=18 mult=18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/4 for flicker at the density of the 2/2 first cut, twice its current for white noise

* unit bias, 96 uA over 1200 units of about 80 nA, cascoded as the units are
* The unit gate carries about 50 pF of long-channel gates, and one LSB is under 20 uV on it. The
* diode takes as much current as the whole fine range, so the gate recovers from a kick in about 10 ns.
xfeed unit feed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=32 mult=32 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunitcas unit vc dref vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=150 mult=150 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 8 units a finger, as every cascode
xunit dref unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=1200 mult=1200 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cascode bias, 36 uA at 14 times the cascodes' density, leaving the unit drains at 0.14 to 0.24 V
* vc is driven stiffly rather than decoupled heavily, since a kick on it reaches the unit gate for as
* long as vc takes to recover.
xvcfeed vc feed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvc vc vc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvcdecap vss vc vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* binary bits
xb0 q0 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1 q1 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=2 mult=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2 q2 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=4 mult=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3 q3 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=8 mult=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb4 q4 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=16 mult=16 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb5 q5 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=32 mult=32 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb6 q6 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb7 q7 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=128 mult=128 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb8 q8 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=256 mult=256 ad=0.24 as=0.24 pd=2.26 ps=2.26
* cascodes and switches, one finger per 8 units above bit 3, so that the drains match
* The cascodes keep every movement of vp, from steering or from a band change, off the unit gate.
* Their length sets how little of a drain's swing between vp and the dump reaches it.
xc0 d0 vc q0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs0 vp fine0 d0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc1 d1 vc q1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1 vp fine1 d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc2 d2 vc q2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2 vp fine2 d2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc3 d3 vc q3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3 vp fine3 d3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc4 d4 vc q4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=2 mult=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs4 vp fine4 d4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc5 d5 vc q5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=4 mult=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs5 vp fine5 d5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc6 d6 vc q6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=8 mult=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs6 vp fine6 d6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc7 d7 vc q7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=16 mult=16 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs7 vp fine7 d7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc8 d8 vc q8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=32 mult=32 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs8 vp fine8 d8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=32 mult=32 ad=0.24 as=0.24 pd=2.26 ps=2.26

* unary segments of 512 units
xu1 r1 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=512 mult=512 ad=0.24 as=0.24 pd=2.26 ps=2.26
xu2 r2 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=512 mult=512 ad=0.24 as=0.24 pd=2.26 ps=2.26
xu3 r3 unit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 m=512 mult=512 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc_e1 e1 vc r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt1 vp therm1 e1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc_e2 e2 vc r2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2 vp fine10 e2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xc_e3 e3 vc r3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt3 vp therm3 e3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26

* thermometer decoder of fine9 and fine10
xg1 vdd vss fine9 fine10 therm1 dac_or2
xg3 vdd vss fine9 fine10 therm3 dac_and2

* steering to a dump diode, so that every source conducts whatever the code
xinvert0 vdd vss fine0 fineb0 dac_inv
xdump0 dump fineb0 d0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert1 vdd vss fine1 fineb1 dac_inv
xdump1 dump fineb1 d1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert2 vdd vss fine2 fineb2 dac_inv
xdump2 dump fineb2 d2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert3 vdd vss fine3 fineb3 dac_inv
xdump3 dump fineb3 d3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert4 vdd vss fine4 fineb4 dac_inv
xdump4 dump fineb4 d4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert5 vdd vss fine5 fineb5 dac_inv
xdump5 dump fineb5 d5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert6 vdd vss fine6 fineb6 dac_inv
xdump6 dump fineb6 d6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert7 vdd vss fine7 fineb7 dac_inv
xdump7 dump fineb7 d7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert8 vdd vss fine8 fineb8 dac_inv
xdump8 dump fineb8 d8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=32 mult=32 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert_therm1 vdd vss therm1 therm1b dac_inv
xdump_therm1 dump therm1b e1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert_fine10 vdd vss fine10 fine10b dac_inv
xdump_fine10 dump fine10b e2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinvert_therm3 vdd vss therm3 therm3b dac_inv
xdump_therm3 dump therm3b e3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=64 mult=64 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdumpdiode dump dump vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near vp at mid-scale, and above the unit drains at code 0

* replica diodes, 4/11 of one stage's starving pair on vp and 16/11 on vn
* Their noise is common to all four stages, so they carry a larger share of the ring's current than
* matching alone needs. The vn diode is flicker-bound and takes four times the vp branch.
xrepp vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 m=4 mult=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 m=16 mult=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrepn vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac

.subckt dac_or2 vdd vss a b y
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x b n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dac_or2

.subckt dac_and2 vdd vss a b y
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 x b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn1 x a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpo y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dac_and2

.subckt dac_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dac_inv
