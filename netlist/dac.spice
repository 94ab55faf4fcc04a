.subckt dac vdd vss iref fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 vn vp

* reference diode, 10 uA a finger
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* base current
xbase vp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit bias, 1 uA shared by 33 units of about 30 nA
xfine0 fold iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfold fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfmir unit fold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit unit unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=33 ad=0.12 as=0.12 pd=1.42 ps=1.42

* binary bits
xb0 d0 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1 d1 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2 d2 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3 d3 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4 d4 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5 d5 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb6 d6 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=64 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb7 d7 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=128 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb8 d8 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=256 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs0 vp fine0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 vp fine1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 vp fine2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 vp fine3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 vp fine4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 vp fine5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 vp fine6 d6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 vp fine7 d7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 vp fine8 d8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* unary segments of 512 units
xu1 e1 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=512 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu2 e2 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=512 ad=0.12 as=0.12 pd=1.42 ps=1.42
xu3 e3 unit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=512 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1 vp therm1 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2 vp fine10 e2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3 vp therm3 e3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* thermometer decoder of fine9 and fine10
xg1 vdd vss fine9 fine10 therm1 dac_or2
xg3 vdd vss fine9 fine10 therm3 dac_and2

* replica diodes, a quarter of one stage's starving pair
xrepp vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcopy vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 m=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrepn vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
