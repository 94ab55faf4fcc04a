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

The band is set by calibration and then held, and only the fine code follows later changes. With
the supply pushing near 100 %/V (Performance), a change of supply of a few percent after
calibration, or of temperature over much of its range at the fast corner, can move the oscillator
further than the fine code reaches, which is a loss of lock. A fall from 1.8 to 1.71 V after
calibration at tt does so on the extracted ring (the full-code dco deck with the band held, run
outside signoff, as no bench of the project changes conditions after calibration). Set
auto_relock, or start a new run, after such a change.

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

The figures below are from the schematic netlists with estimated wire loads, so the oscillator's
figures are of the schematic ring. ring_core is drawn, and its extraction at band 0 and fine 2047,
loaded by its buffers, the divider's input and its dummies, reaches 1023.92, 789.09 and 1442.16 MHz
at tt, ss and ff, and 802.36 MHz at ss and -40 C (core bench, `signoff run signoff/ring_core.toml`
in CI's clean-clone run of 30afc94). The highest frequency therefore fails at ss on the drawn ring
and stands on the pending list. The same full-code deck on the schematic ring reads 1179.77 and
900.15 MHz at tt and ss (divider bench, schematic, `signoff run signoff/magvane.toml` in CI's
clean-clone run of b0858a4), so the drawn ring's top lies 12 to 13% below the schematic's. The
table below is from `signoff run signoff/magvane.toml` in a clean clone of 8976ed2 (CI's own run),
and the paragraphs after it name their own runs, each `signoff sim signoff/magvane.toml BENCH
--corner X` on the commit named. The corners are tt (1.8 V, 27 C), ss (1.71 V, 110 C, passives
high) and ff (1.89 V, -40 C, passives low), and the two crossings ss at -40 C and ff at 110 C. The
model's figures are estimates from block characterisation and simulated device noise at the
corner.

=======================================  ==============  =======  =======  =======  ====================================================
Parameter                                Limit           tt       ss       ff       Status
=======================================  ==============  =======  =======  =======  ====================================================
Lowest frequency (MHz)                   at most 500     295.4    210.7    453.9    met
Highest frequency (MHz)                  at least 800    1177.6   898.4    1678.1   not met on the drawn ring at ss (789.09, core bench)
Highest frequency, ss at -40 C (MHz)     at least 800             924.0             met
Lowest frequency, ff at 110 C (MHz)      at most 500                       411.5    met
Adjacent band overlap (%)                at least 10     59.65    53.36    64.36    met
Largest band step (%)                                    7.29     8.07     6.62
Fine step near 800 MHz (kHz)             at most 150     70.07    63.29    72.96    met
Settling from 20 ns after a step (LSB)   at most 0.5     0.070    0.060    0.113    met
Supply pushing at 800 MHz (%/V)                          101.2    101.5    96.6
Divider count errors                     0               0        0        0        met
Limit cycle (ps)                         at most 30      22.47    24.91    20.92    met
Limit cycle at the largest step (ps)                     24.70    28.75    24.46
Bandwidth, noise on (MHz)                at most 5       4.29     4.23     4.32     met
Bandwidth, noiseless (MHz)                               5.44     5.72     5.78
Jitter, 10 kHz to 25 MHz (ps rms)        at most 15      10.23    11.29    9.10     met
Tracking step, 2 million cycles (1/16)                   14-24    16-30    12-20
Lock time (us)                           at most 15      11.24    13.34    10.52    met
Lock time, noiseless (us)                                10.26    11.38    10.00
Loss-of-lock events, 2 million cycles    0               0        0        0        met
Cycles with lock low, the same           0               0        0        0        met
Ring phase noise at 1 MHz (dBc/Hz)       at most -90     -101.19  -100.46  -101.00  met
Lock, peak to peak (ps)                  at most 30      15.94    10.59    15.24    met
Locked cycles of the last 16             at least 16     16       16       16       met
Transistor run count errors              0               0        0        0        met
Transistor run wrong signs               0               0        0        0        met
Model against transistors, settling (%)  at most 20      0.00     0.00     3.45     met
Model against transistors, peak (%)      at most 20      0.99     2.09     10.30    met
Replay, largest phase difference (ps)                    0.95     1.91     8.87
Power at 800 MHz (mW)                    at most 20      14.04                      met
Phase spacing, mean + 3 sigma (ps)       at most 12      6.83     7.96     5.90     met
Duty error, mean + 3 sigma (%)           at most 2       1.24     0.89     0.99     met
Logic bench failed checks                0               0                          met
Unknown logic outputs after reset        0               0                          met
=======================================  ==============  =======  =======  =======  ====================================================

The dco figures are from the netlists of 26b4bc0, whose ring is sized for phase spacing (Eight
phases): the band capacitor unit of about 11.9 fF puts the slowest code at ff 9.2% under 500 MHz
and the fastest at ss 4.0% over 864 MHz, so the range holds a 6% error in the tuning table at both
ends, with ss 1.0% over the 890 MHz that leaves room for the extraction. At the crossings the fine
step is 69.50 kHz (ss at -40 C) and 63.52 kHz (ff at 110 C), the settling 0.083 and 0.123 LSB, the
supply pushing 144.4 and 74.0 %/V, the overlap 52.28 and 59.36%, and the largest band step 9.09%
(band 0 to 1) and 6.26% (band 3 to 4). The band step is the ratio of adjacent bands at either fine
extreme, read from the bench's band table. At ss and -40 C band 1's re-centring window of 512 to
1535 spans 8.8% (761.5 to 828.7 MHz), under the 9.09% step to band 0, so a code that left that
window upwards would land below band 0's window; 800 MHz lies at fine 1274 of band 1 there, and band
0 is needed only above about 829 MHz. The oscillator's gain at the 800 MHz band, from fine 0 to
2047, is 66.3, 60.2 and 69.6 kHz an LSB at tt, ss and ff, falling from 68.4, 64.6 and 75.4 kHz at
fine 512 to 51.4, 44.3 and 52.7 kHz at fine 1535. The tuning curves at tt (doc/plots/tuning_tt.png)
are drawn from the same run at tt. The divider figures are from 326b23e (the netlists of 26b4bc0). The model figures are
from `signoff sim signoff/magvane.toml model` at tt, ss and ff on 26b4bc0, with the tracking step
adapting. The limit cycle, jitter and bandwidth are each the worst over every code that the loop
holds lock at in the 800 MHz band (fine 12 to 2031 at tt and ff, 16 to 2031 at ss) and over the
code's fraction in 1/32 LSB steps, each jitter point from seeds 1 to 3. The worst jitter lies at
fine 256, 256 and 192 (fractions 0.75, 0.25 and 0, seeds 2, 3 and 1), the worst limit cycle at fine
140, 512 and 256 (fractions 0.031, 0.125 and 0.875, at the operating steps of 16, 21 and 15
sixteenths), and the worst bandwidth at fine 224, 16 and 320 (fractions 0, 0.813 and 0.188). The
limit cycle is taken with the noise off at the mean step of the noisy runs at the code, rounded
up, and the row below it at the largest step those runs reached, which the adaptation's dither
holds for one window of 256 decisions at a time. The tracking step's row is its range over the two
million noisy cycles after the first lock at ratios 10 and 16 (means 18.66, 22.55 and 16.02). The
lock time is the worst over 1400 noiseless and 364 noisy starts on a grid of ratio 10 to 16, table
shift within 6% either way and release phase, and about 4200 noisy starts at ratios 10 and 16 with
the shift and phase drawn at random (2080 and 2144 at tt). Every start locked. The worst start at ss took 0.90 us of bias wait, 3.24 us
of band search, 3.32 us of gain windows, 5.10 us in the gears and 0.02 us from tracking to lock.
The loss-of-lock rows count over a million noisy cycles after the first lock at each of ratios 10
and 16, with auto_relock on. The earlier figures on the first ring (2435a07 for the dco bench,
02daae9 for the model) are kept in the project's history; the larger ring lowered the ring's own
phase noise at 1 MHz from -98.30, -97.66 and -98.41 to -101.19, -100.44 and -100.99 dBc/Hz, and
with it the worst jitter from 11.48, 12.81 and 10.62 to 10.21, 11.28 and 9.24 ps.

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

The DAC and bias noise on vn and vp was -95.2, -94.3 and -96.2 dBc/Hz at 1 MHz at tt, ss and ff
(a .noise run of the DAC and bias alone at the 800 MHz code on 49e71c0, on the first ring, not
rerun since). The static references behind the base current and the unit and cascode feeds sit
behind 5 kHz RC filters with a start-up bypass, and the vp branch runs at twice and the vn replica
at four times the first cut's current. The DAC and bias draw 4.6 mW at tt, above the
architecture's 1.5 mW, as only current lowers the remaining replica and base mirror noise. The
phase noise at 1 MHz by source against the fine code of the 800 MHz band at tt
(doc/plots/phase_noise_tt.png, drawn from `signoff sim signoff/magvane.toml model --corner tt` on
26b4bc0, schematic netlists, ngspice estimates) puts the DAC first at -95.2 to -97.8 dBc/Hz, then
the main inverters near -102.8 and the vn branch near -108. The larger ring lowered its own sources
by about 3 dB against the first ring (main inverters near -100 on a1313f8), so the DAC now leads
the ring by about 6 dB. The dashed lines carry each ring source's flicker from the 800 MHz code by
the dual-inverter tuning equation.

The loop bench's figures in the table are from CI's run of 8976ed2 (schematic), with the
buffers centred for duty and the detector read with the divider at 16; CI's run of 30afc94 gave
the same figures, and its cycle tables are the ones read here. Read cycle by cycle, the
settling runs hold a limit cycle of 15.9, 10.6 and 15.2 ps peak to peak at tt, ss and ff about a
mean that moved 0.2, -0.9 and 1.5 ps over their last 16 cycles (settled), with lock high from edge
100, 91 and 97 to the end. The transistor runs are step responses in a held gear: they start at
the lock code of the table about the target (fine 922.38, 1305.09 and 870.61), within 7, 3 and
7 ppm of that table before their first decision, and the reference steps by 22 of the held gear's
proportional steps at edge 14 (75.5, 58.4 and 79.4 ps). The response overshoots by 45.10, 29.23
and 38.68 ps against the model's 45.55, 28.62 and 42.66 ps, and comes back within 30% of the step
35, 31 and 29 cycles after it (the model 35, 31 and 30). Over their last 16 cycles the transistor
runs still swing 25.0, 19.3 and 24.4 ps peak to peak with the mean moving -30.0, -12.4 and -6.2
ps, which the bench reads as drifting, so none is called locked. The power at tt is 13.082 mW
analog and 0.954 mW logic (14.036 mW). The replay of the transistor run's codes parted from the
model's oscillator by 0.95, 1.91 and 8.87 ps at most. The detector's offset and aperture read
for the loop are 18.50 and 1.72 ps at tt, 23.58 and 2.19 ps at ss and 16.26 and 3.79 ps at ff.
The bench's CPU-minutes stand beside it in the configuration.

On 5ff5061, the first ring, with the slip-based lock and the 7.1 fF band unit: There the settling runs locked 91, 104 and 88 cycles in at tt, ss and ff and read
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

Eight phases
------------

The eight phases are measured at the buffers' outputs by the phases bench in `signoff run
signoff/magvane.toml` on a clean clone of 8976ed2 (CI's own run), summed by `make phase-summary`.
The bench instantiates the top cell, so out0 drives the divider's input and out1 to out7 its
dummies, with 100 fF MIM loads on every output, the divider held in reset and ref low. The corner's
800 MHz code (band 5 fine 1097 at tt, band 1 fine 1466 at ss, band 14 fine 1046 at ff, from the
dco bench's logs by `make phase-codes`) is held from time zero, and each of 20 fixed-seed mismatch
samples is one transient at a 10 ps step, 4 cycles skipped and 8 measured. A phase's offset is its
delay from out0 less k T/8 at the sample's own period; the gap error is the error of each adjacent
gap against T/8, and a sample's spacing error is its largest gap error. The row phase_spacing is
the mean plus 3 sigma of the 20 spacing errors. Figures in ps unless marked; offset and duty as
mean and sigma over the samples; rise (20 to 80%) and fall as means (their sigmas are under 1 ps).

==========  ===========================  ===========================  ===========================
Output      tt: offset, duty, r/f        ss: offset, duty, r/f        ff: offset, duty, r/f
==========  ===========================  ===========================  ===========================
out0        0, 50.68±0.18%, 121.9/62.3   0, 49.87±0.19%, 160.0/86.2   0, 50.40±0.18%, 92.3/44.7
out1        0.55±1.96, 50.65±0.23%       0.75±2.29, 49.82±0.27%       0.42±1.76, 50.39±0.21%
out2        0.23±1.48, 50.63±0.22%       0.25±1.77, 49.81±0.25%       0.22±1.27, 50.35±0.20%
out3        0.49±2.03, 50.65±0.20%       0.68±2.38, 49.81±0.23%       0.34±1.75, 50.39±0.18%
out4        0.45±2.15, 50.68±0.24%       0.58±2.63, 49.87±0.26%       0.38±1.74, 50.39±0.23%
out5        0.17±1.38, 50.68±0.16%       0.30±1.62, 49.85±0.17%       0.08±1.20, 50.42±0.15%
out6        0.91±1.89, 50.58±0.21%       1.14±2.28, 49.75±0.25%       0.72±1.50, 50.32±0.20%
out7        0.26±1.63, 50.67±0.22%       0.36±1.87, 49.83±0.25%       0.19±1.44, 50.41±0.21%
==========  ===========================  ===========================  ===========================

The rise and fall of out1 to out7 lie within 0.5 ps of out0's at every corner. The mean delays
from out0 are 154.0 ps a phase at tt, 154.6 at ss and 153.8 at ff (out7 at 1077.9, 1082.2 and
1076.5 ps).

=====================================  =======  =======  =======
Spacing and duty                       tt       ss       ff
=====================================  =======  =======  =======
Spacing error, mean of the samples     3.15     3.79     2.68
Spacing error, sigma of the samples    1.22     1.39     1.07
phase_spacing, mean + 3 sigma          6.83     7.96     5.90
Worst gap, abs(mean) + 3 sigma         7.29     8.58     6.21
Duty error, mean of the samples (%)    0.92     0.52     0.62
Duty error, sigma of the samples (%)   0.11     0.12     0.12
duty_error, mean + 3 sigma (%)         1.24     0.89     0.99
=====================================  =======  =======  =======

The worst gap is gap 6 (out6 to out7) at every corner. 200 samples at ss (`make phases-ss-200`,
326b23e, on the buffers before they were centred for duty): met, 6.65 ps (mean 3.37 ps and sigma
1.10 ps of the 200 spacing errors, the largest 7.28 ps; worst gap, gap 3, at 6.35 ps), 62
CPU-minutes (20 minutes wall at 4 cores). It has not been run on the centred buffers.

Every output's mean duty lies within 49.75 to 50.68% at every corner, inside the 0.47 to 0.53 of
the period that the JEDEC DDR3 SDRAM standard allows for the average clock high time. The buffers'
second stage takes its pfet at 2 x 3.6 um against the nfet's 5.4 um, so its output rises later and
falls sooner, which takes out the 3 to 4 points of duty that the first stage adds with its
threshold below mid-supply (53.66, 53.64 and 52.72% with the pfet at 2 x 5.4 um, ad393dd). The
skew sits in the second stage because it loads no ring node, and the spacing is read on rising
edges, whose mismatch the first stage sets. The slower rise costs 0.62 ps of phase_spacing at ss
(7.34 to 7.96 ps) and 38 ps of 20 to 80% rise at tt. The oscillator's gain at the 800 MHz code
on these buffers is 68.6, 53.1 and 72.2 kHz an LSB at tt, ss and ff (the loop bench's table about
the target, schematic, in CI's run of 8976ed2).

The figures are of the schematic ring, and the extracted ring's wiring will move them. The ring
and buffers were sized for this row as below (the first ring's figures were 35.95, 47.27 and
29.18 ps on a31a79d).

- Taken: a larger, longer first stage in each buffer (2.6/5.2 um at 0.3 um, from 0.65/1.3 um at
  0.15 um), with the ring stage 1.5 times as wide and the band unit and starving devices 1.67
  times, so that the ring carries the larger gate at the same frequency. The first stage's
  threshold mismatch over the slope of the ring's edge set most of the error: the kit's delvto
  falls with length, width and area, so eight times the area at twice the length cuts a pair's
  delay sigma at ss from 13.6 to 2.6 ps (two buffers alone driven by a sine, as run by the
  design review). The cost is
  the ring's current: the power at tt rose from 11.98 to 14.15 mW.
- Weighed and not taken: a first stage that senses p_k against p_k+4 differentially. It doubles
  the slope and rejects the ring's common mode, but its pair and load add their own mismatch,
  a differential pair draws static current at every phase, and a rail-to-rail output needs a
  further stage. It was not built or simulated.
- Larger ring devices alone: with the first stage resized, study decks outside the project (20
  seeds at ss, the worst gap's abs(mean) + 3 sigma, mismatch on one group of devices at a time)
  put the buffers' part near 6.1 ps and the ring's own near 3.6 ps, so the ring's 1.5 times
  scale-up is kept and no further growth was taken, as it costs the bottom of the range at ff and
  power.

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
run at ss or ff, and it has not been rerun on the ring and buffers sized for phase spacing
(26b4bc0), so its figures are those of the first ring.
