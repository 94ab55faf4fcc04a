.subckt buffer vdd vss in out

* first stage sized for phase spacing: its threshold's mismatch, over the slope of the ring's
* edge, sets each phase's delay error. 0.65/1.3 um at 0.15 um gave a pair's delay difference of
* 13.6 ps sigma at ss; 2.6/5.2 um at twice the length, 2.6 ps (the kit's delvto falls with
* length, width and area). The ring is scaled 1.5 times to carry the larger gate.
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.3 ad=1.51 as=1.51 pd=11 ps=11
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.3 ad=0.754 as=0.754 pd=5.78 ps=5.78

* fanout of about four into 100 fF, 1.5 times the first cut with the first stage's drive
* The pfet is 7.2 um against the nfet's 5.4 (twice as wide before), so the output rises later and
* falls sooner. That takes out 2.3 to 3.8 points of the duty that the first stage adds with its
* threshold below mid-supply. The skew sits here because this stage loads no ring node, and the
* spacing is read on rising edges, whose mismatch the first stage sets: a 3:1 first stage at the
* same gate area did as much for duty but added about 1.4 ps of spacing at ss.
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 m=2 mult=2 ad=1.04 as=1.04 pd=7.78 ps=7.78
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 ad=1.57 as=1.57 pd=11.4 ps=11.4

* wiring estimate until the block is drawn
cwire mid vss 2f
.ends buffer
