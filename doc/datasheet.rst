Magvane datasheet
=================

Magvane is an integer-N bang-bang digital PLL on SKY130 that gives eight phases of a 500 to 800
MHz clock from a 50 MHz reference, for the clock and strobe timing of a DRAM interface PHY. It runs
from 1.8 V, 5% either way, over -40 to 110 C. The ratio N is 10 to 16, so every output lies on a 50
MHz grid.

Operation
---------

A sense-amplifier flip-flop samples the divided clock on each rising edge of the reference. The
logic captures the decision on the falling edge of the reference and runs a PI filter with five
gears (Kp of 128, 32, 8 and 2 LSB, then the tracking step, Ki of Kp/8) on an 11-bit fine code. The
tracking step is seeded from the calibration's gain and adapts in sixteenths of an LSB to the ring's
own noise, from the share of decisions that extend a run of equal decisions beyond eight, so that
the tracking bandwidth stays near 4.3 MHz at every code and corner. A current-steering DAC
turns the fine code into the controls vn and vp of a four-stage ring of dual-inverter cells, and a
5-bit band code switches binary MIM capacitors on all eight ring nodes. A TSPC divider closes the
loop, and eight inverter-chain buffers drive the phases. The register map and the logic's timing
are given in Registers.

After reset and a control write the logic calibrates the band by counting, sets the fine code from
the oscillator's counted gain, and acquires through the gears, in about 10 to 13 us. lock is
asserted in tracking after two count windows (64 cycles, counted from the third gear on) in which
every reference cycle, from falling edge to falling edge, held exactly one divided edge. Any cycle
slip or the fine code at a rail is a loss of lock, which sets lol and, with auto_relock, starts a
new calibration. The loop's own noise does not cause slips, so lock holds while the output is
locked, and a frequency step of 1% or more in tracking shows as loss of lock within about 1 us.

Pins
----

===============  =========  ========================================================
Pin              Direction  Function
===============  =========  ========================================================
vdd, vss         supply     1.71 to 1.89 V
ref              input      50 MHz reference
rst_n            input      asynchronous reset of the logic, active low
reg_addr[2:0]    input      register address
reg_wdata[15:0]  input      register write data
reg_write        input      register write strobe, sampled on the rising edge of ref
reg_rdata[15:0]  output     register read data
out0 to out7     output     phases 0 to 315 degrees, each for a 100 fF load
lock             output     lock detected
lol              output     loss of lock
cal_fail         output     calibration failed
===============  =========  ========================================================

Performance
-----------

Every figure is from the schematic netlists with estimated wire loads, since no block is drawn
yet. Each comes from `signoff sim signoff/magvane.toml BENCH --corner X` on the commit named. The
corners are tt (1.8 V, 27 C), ss (1.71 V, 110 C, passives high) and ff (1.89 V, -40 C, passives
low), and the two crossings ss at -40 C and ff at 110 C. The model's figures are estimates from
block characterisation and simulated device noise at the corner.

=======================================  ==============  =======  =======  =======  ========
Parameter                                Limit           tt       ss       ff       Status
=======================================  ==============  =======  =======  =======  ========
Lowest frequency (MHz)                   at most 500     303.0    215.7    460.1    met
Highest frequency (MHz)                  at least 800    1156.2   885.7    1621.1   met
Highest frequency, ss at -40 C (MHz)     at least 800             902.0             met
Lowest frequency, ff at 110 C (MHz)      at most 500                       419.1    met
Adjacent band overlap (%)                at least 10     66.21    60.98    68.39    met
Largest band step (%)                                    6.75     7.58     6.47
Fine step near 800 MHz (kHz)             at most 150     76.93    72.41    78.78    met
Settling from 20 ns after a step (LSB)   at most 0.5     0.044    0.129    0.057    met
Supply pushing at 800 MHz (%/V)                          102.8    101.9    98.6
Divider count errors                     0               0        0        0        met
Limit cycle (ps)                         at most 30      24.88    28.79    23.22    met
Limit cycle at the largest step (ps)                     28.37    31.41    26.75
Bandwidth, noise on (MHz)                at most 5       4.35     4.26     4.36     met
Bandwidth, noiseless (MHz)                               5.45     5.45     5.46
Jitter, 10 kHz to 25 MHz (ps rms)        at most 15      11.48    12.81    10.62    met
Tracking step, 2 million cycles (1/16)                   14-24    17-27    12-23
Lock time (us)                           at most 15      10.86    12.62    10.86    met
Lock time, noiseless (us)                                10.12    11.28    9.82
Loss-of-lock events, 2 million cycles    0               0        0        0        met
Cycles with lock low, the same           0               0        0        0        met
Ring phase noise at 1 MHz (dBc/Hz)       at most -90     -98.30   -97.66   -98.41   met
Lock, peak to peak (ps)                  at most 30      15.37    10.46    11.34    met
Locked cycles of the last 16             at least 16     16       16       16       met
Transistor run count errors              0               0        0        0        met
Transistor run wrong signs               0               0        0        0        met
Model against transistors, settling (%)  at most 20      13.89    3.23     3.23     met
Model against transistors, peak (%)      at most 20      23.82    7.07     4.71     missed
Replay, largest phase difference (ps)                    3.64     3.20     5.39
Power at 800 MHz (mW)                    at most 20      11.98                      met
Logic bench failed checks                0               0                          met
Unknown logic outputs after reset        0               0                          met
=======================================  ==============  =======  =======  =======  ========

The dco figures are from 2435a07, whose band capacitor unit of 7.1 fF puts the slowest code at ff
8% under 500 MHz and the fastest at ss 2.5% over 864 MHz, so the range holds a 6% error in the
tuning table at both ends. At the crossings the fine step is 80.88 kHz (ss at -40 C) and
67.09 kHz (ff at 110 C), the settling 0.077 and 0.074 LSB, the supply pushing 145 and 74.0 %/V,
the overlap 60.19 and 63.53%, and the largest band step 8.35% (band 0 to 1) and 6.15%. The band
step is the ratio of adjacent bands at either fine extreme, read from the bench's band table, and
the re-centring window of 512 to 1535 holds steps up to 9%. The tuning curves at tt
(doc/plots/tuning_tt.png) are drawn from the same run at tt. The divider figures are from 1b79b1e. The model figures are from `signoff sim
signoff/magvane.toml model` at tt, ss and ff on 02daae9, with the tracking step adapting. The limit
cycle, jitter and bandwidth are each the worst over every code that the loop holds lock at in the
800 MHz band (fine 16 to 2031 at tt and ff, 16 to 2027 at ss) and over the code's fraction in 1/32
LSB steps, each jitter point from seeds 1 to 3. The worst jitter lies at fine 16 at every corner
(fractions 0.563, 0 and 0, seeds 1, 2 and 1), the worst limit cycle at fine 256, 64 and 96
(fractions 0.875, 0.063 and 0.844, at the operating steps of 18, 20 and 15 sixteenths), and the
worst bandwidth at fine 512, 16 and 16 (fractions 0.625, 0.563 and 0). The limit cycle is taken
with the noise off at the mean step of the noisy runs at the code, rounded up, and the row below it
at the largest step those runs reached, which the adaptation's dither holds for one window of 256
decisions at a time. The tracking step's row is its range over the two million noisy cycles after
the first lock at ratios 10 and 16 (means 18.98, 22.49 and 16.87). The lock time is the worst over 1400 noiseless and
364 noisy starts on a grid of ratio 10 to 16, table shift within 6% either way and release phase,
and about 4300 noisy starts at ratios 10 and 16 with the shift and phase drawn at random. Every
start locked. The worst start at ss took 0.90 us of bias wait, 3.24 us of band search, 1.66 us of
gain windows, 6.80 us in the gears and 0.02 us from tracking to lock. The loss-of-lock rows count
over a million noisy cycles after the first lock at each of ratios 10 and 16, with auto_relock on.

The logic rows are from `signoff sim signoff/magvane.toml logic` on 0d783b9, whose self-checking
bench passes all 119 checks around the loop model on the tt parameter file. Among them, frequency
steps of 1, 2 and 3% in tracking slip after 57, 30 and 21 cycles and set lol two cycles after the
slip (1.18, 0.64 and 0.46 us after the step), steps of 0.3% either way do not slip and leave lock
high with excursions of 7.15 and 8.08 ns, and a noisy hold of 10^5 cycles keeps lock high
throughout. Runs of 200 equal decisions raise the tracking step one sixteenth a window to its upper
bound, alternation lowers it to its lower bound, and with adapt clear it holds. A drift of the
tuning table by 20% a millisecond carries the fine code from 26 to 2046 with lock held and the step
between 12 and 23 sixteenths, and lol follows one cycle after the code reaches 2047. Calibrated
starts at ratios 10 to 16 seed the step at 15 to 18 sixteenths, 1.72 to 1.96 ps a cycle at their
lock codes.

The DAC and bias noise on vn and vp is -95.2, -94.3 and -96.2 dBc/Hz at 1 MHz at tt, ss and ff
(a .noise run of the DAC and bias alone at the 800 MHz code), 2 to 4 dB below the ring's own.
The static references behind the base current and the unit and cascode feeds sit behind 5 kHz RC
filters with a start-up bypass, and the vp branch runs at twice and the vn replica at four times
the first cut's current. The DAC and bias draw 4.6 mW at tt, above the architecture's 1.5 mW, as
only current lowers the remaining replica and base mirror noise. The phase noise at 1 MHz by
source against the fine code of the 800 MHz band at tt (doc/plots/phase_noise_tt.png, drawn from
`signoff sim signoff/magvane.toml model --corner tt` on a1313f8, schematic netlists, ngspice
estimates) puts the DAC first at -94.6 to -96.7 dBc/Hz, then the main inverters near -100 and the
vn branch near -105. The dashed lines carry each ring source's flicker from the 800 MHz code by
the dual-inverter tuning equation.

The loop bench's figures in the table are from 5ff5061, with the slip-based lock and the 7.1 fF
band unit. There the settling runs locked 91, 104 and 88 cycles in at tt, ss and ff and read
settled over their last 16 cycles (the mean moving -0.4, 1.4 and -0.3 ps), and the power at tt was
11.038 mW analog and 0.763 mW logic. The same bench on 0d783b9, with the tracking step's
adaptation in the logic, gave every loop figure at tt unchanged but the logic's power, 0.940 mW, so
the power row reads 11.978 mW from that run. The transistor run starts at the lock code of the table about
the target (fine 939.15, 1486.21 and 1114.87), with the preset at that code rounded and the held
gear's integrator at its fraction plus 3.5 eighths (5, 5 and 2), since the gear's code averages
floor(I/8) over its limit cycle. Its reference step at edge 14 is 22 of the held gear's
proportional steps at the table's slope (82.0, 61.8 and 78.8 ps), and the run is read to edge 68,
the held gear's last code. Read cycle by cycle, the error follows the held gear's limit cycle from
the detector's offset before the step (moving -3.75, 1.90 and -3.46 ps a cycle over edges 9 to
13), the response settles within 30% of the step 36, 31 and 31 cycles after it, and the last
cycles are the limit cycle again (35, 22 and 26 ps peak to peak), which the read over the last 16
cycles calls drifting because the 16 before hold the end of the overshoot. The model settled after
31, 30 and 32 cycles and overshot by 40.04, 27.03 and 42.02 ps against 52.56, 29.09 and 40.13 ps.
At tt its error ran 3 to 4 ps above the transistors' through the slew, so its code turned back one
cycle earlier, at cycle 16 after the step.
The rest of this section describes the earlier runs on the first lock logic and the 6.8 fF unit:
the lock, count, sign and power figures from 37618e6, and the model and replay rows from a88c94c
at tt and 4cddf5e at ss and ff. The lock rows come
from the settling run, and the
count, sign and power rows from the transistor run, which holds the table's fixed 20 ps step.
Before its first decision that run's ring ran within 2, 15 and 3 ppm of the table that gave its
lock code at tt, ss and ff. The power at tt is 10.925 mW analog and 0.775 mW logic from OpenSTA
on the run's own activity. The detector's offset and aperture for the sign count are read under
the transistor run's step and tolerance, with the clock placed at four points a quarter step
apart, since at that step the flip moves by about 2.5 ps with the place of the edges on the
step's grid. The offset is the mean flip and the aperture spans every flip, 17.82 and 2.02 ps at
tt, 22.30 and 2.17 ps at ss, and 15.56 and 3.51 ps at ff, against a circuit aperture of 0.2 to
0.6 ps read at the detector's own steps. The transistor run is a step response in a held gear
and not a lock run. Read cycle by cycle over its last 16 cycles it was drifting at tt and ss (the
mean moved -14.8 and 16.0 ps, 37.5 and 35.9 ps peak to peak) and swinging by 56.9 ps about a
settled mean at ff, so it is not called locked, and the power at tt is the mean over that window.
The settling runs read settled at every corner, with the mean moving -0.3, -0.1 and 1.8 ps. The
model's step starts from the transistor run's code, integrator, decisions and error five cycles
before the step, with the oscillator at its operating point, and takes the transistor run's
decisions until the step. Its ring runs at the frequency of the table about the target at the
filter's centre, as that table is read under the transistor run's step and tolerance and holds
every second code from 10 below to 6 above the target's code. The model settled after 27, 33 and
33 cycles against the transistor's 25, 33 and 33, and overshot by 33.08, 31.90 and 52.44 ps
against 29.85, 31.55 and 49.92 ps.

The transistor run's codes of edges 12 to 30, two before the step to 16 after it, are replayed
open loop into the oscillator deck of the table about the target (the logic's outputs as 50 ps
edges 110 ps after each reference edge, through the loop deck's kit xor gates) and into the
model's oscillator from the same parameter file, started at the deck's own frequency and phase.
The largest phase difference was 2.34, 0.45 and 6.51 ps at tt, ss and ff, the deck ahead at
tt and ff. Between code changes the two run within about 10 ppm at tt and ss and 25 ppm at ff,
and each change moves the deck by 0.2 to 0.8 ps against the model, which has no term for it.
The replay adds about 1.6 CPU-minutes and the codes about the target 0.8 (ss, each alone). The
bench took 29.0, 29.0 and 30.6 CPU-minutes at tt, ss and ff (19.9, 21.0 and 22.3 wall), one
corner at a time on a machine on which the same transistor runs took 17, 18 and 19 minutes
against 11, 12 and 14 on 37618e6, so these times are not comparable with the 16.2 CPU-minutes
(12.2 wall) at tt alone on db273c6.

Whole transistor loop
---------------------

`make full-loop CORNER=tt` on 48d2f17 starts every block on transistors from a preset code 4 LSB
fast and 100 ps off, with the logic in Verilator and the 10 fF div route of the top level, and runs
176 reference cycles at the transistor run's fixed 20 ps step (38 minutes for the transient, 43 in
all, 47 CPU-minutes). Read cycle by cycle, the 8-LSB gear holds to edge 46 and the 2-LSB gear to
edge 85, and in tracking from edge 86 on the error swings between about 8 and 26 ps with a period of
13 cycles about the detector's offset. The
logic's lock output rose at edge 150 and stayed high, and over the last 16 cycles the error read
16.63 ps peak to peak with its mean moving -1.9 ps (settled), so lock_pp_ps and locked_cycles (16
of 16) are met in this run. The lock plot (doc/plots/lock_tt.png) is drawn from it. An earlier run
on 0604452, before the div route, locked at edge 150 with 15.44 ps. The whole loop has not been
run at ss or ff.
