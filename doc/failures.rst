Design failures
===============

Each failure below was met while the first cut of the blocks was designed and simulated. The
figures are from the block's own design bench at the corner named, before and after the fix.

Bias
----

First sizing gave 14.4 uA instead of 20 uA (tt)
   Cause: the hand estimate used a long-channel kp and ignored the body effect of the degenerated
   device, whose source sits about 0.15 V above vss.
   Fix: the res_high_po resistor was shortened from 20 um to 16.5 um, which gives 20.1 uA.

Detector
--------

The decision depended on the previous one by several ps
   Cause: the NAND set-reset latch hung directly on the StrongARM outputs. Its input capacitance
   depends on its own state, so set and reset were loaded unequally after a 1 and after a 0.
   Fix: two equal inverters isolate the StrongARM outputs and drive a NOR set-reset latch. The two
   bisections (after q = 1 and after q = 0) now agree to better than 5 fs at every corner.

Clock-to-q of 5 to 6 ns for a skew of 0.1 ps
   Cause: d is a full-swing clock, so its edge often finished during regeneration and turned off
   the input device of the winning side. That side then floated at about 0.7 V with no path to the
   tail, and the set-reset latch resolved slowly from a runt.
   Fix: an always-on minimum NMOS joins the two input drains, so both sides keep a path to the tail
   whatever d does after the decision. Clock-to-q at 0.1 ps is now 325 to 625 ps.

Transients aborted with "timestep too small" in the detector bench
   Cause: a PWL breakpoint landed a fraction of a femtosecond from a step of the 5 ps maximum-step
   grid. This is ngspice's breakpoint handling, not the circuit.
   Fix: the bench repeats an aborted run once with a 4.7 ps maximum step and stops with an error if
   that also aborts, and the d edges no longer coincide with reference edges.

Divider
-------

A Johnson counter with a selectable tap was dropped before simulation
   Cause: a search over every 2- and 3-input correction function for ratios 4 to 16 found none that
   removes all illegal cycles, so a ratio change or an upset could leave it dividing wrongly.
   Fix: a 4-bit down counter with a registered reload, which returns to its sequence from any state
   within 16 cycles.

At ratios 12 to 15 the counter looped 6, 5, 4, 7 and div stayed high
   Cause: the TSPC outputs went straight into pass-gate muxes. A TSPC output floats while the clock
   is low, and charge sharing with the mux nodes pulled it to about 0.85 V.
   Fix: every TSPC output drives only one inverter gate, and the muxes take static copies.

At ss above 1.2 GHz div never fell, or fell a cycle late
   Cause: both compares of the count fed the output flip-flop in the same cycle through two
   inverters, a pass gate, four gates and a static flip-flop setup, more than the 714 ps period at
   1.4 GHz.
   Fix: both compares are registered in TSPC flip-flops, and the output flip-flop sets and clears
   from the registered bits. div moves one cycle later with its duty unchanged.

After release at ss and 1.4 GHz the counter loaded 15 instead of counting down from 8
   Cause: the reload select passed an inverter, a heavily loaded NAND, another inverter and a
   second NAND, about 600 ps after the clock edge, so the next state was caught half way.
   Fix: the reload select is one NAND3, and the slow loads hang on a separate copy of hold. The
   release now works to 1.5 GHz at ss.

DAC
---

The fine code was not monotonic across the major carries
   Cause: every bit had one minimum switch, so a 512-unit segment dropped tens of millivolts more
   than a small bit, and its long-channel sources lost current through their output conductance.
   The step was -84 kHz from 255 to 256 at tt and -0.8 MHz from 511 to 512 at 110 C.
   Fix: the switch fingers grow with the bit (one finger for 8 units), so every source sits at the
   same drain voltage.

The closed loop ran 2.4% fast for hundreds of nanoseconds after a code change
   Cause: a bit that was off left its sources' drains floating. A source whose drain collapsed
   kicked the shared unit gate (about 14 pF of long-channel gates on a 1 to 3 uA diode), which
   recovers with a time constant of several hundred nanoseconds. The tuning runs start from an
   operating point and never showed it. The loop bench did, as a start error that the held gear
   could not follow.
   Fix: every bit steers its current either to vp or to a dump diode sized as the replica, so
   every source conducts whatever the code. After a step from 1024 to 823 at band 5 (tt) the
   frequency now moves 0.07% between 25 ns and 250 ns, where it moved 0.6% before. The
   architecture's settling target (half an LSB in 5 ns) is still not met.

The oscillator was still 14 LSB slow 10 ns after a fine step (ss)
   Cause: the unit gate carried about 14 pF of long-channel gates on a diode of 1 to 3 uA, so a
   kick from a drain that collapsed recovered with a time constant near 400 ns. At ss a step from
   fine 1024 to 314 left the oscillator 14.4 LSB slow after 10 ns and 1.5 LSB after 700 ns, and a
   band step from 16 to 0 left it 31.5 and 1.9 LSB slow.
   Fix: every unit is cascoded from a stiff gate vc, so no movement of vp or of a dump reaches the
   unit gate, and the unit diode takes as much current as the whole fine range. The dco bench's
   dac_settle_lsb (largest deviation from 20 ns to 1 us after steps of +8, -8, +1024 and -1024
   codes and a band step of 16) then read 0.024 at tt, 0.119 at ss, 0.082 at ff, 0.155 at ss and
   -40 C, and 0.129 at ff and 110 C (signoff sim dco at each corner, schematic, cc26fb8).

A band step kicked the cascode gate for 27 ns
   Cause: vc was first a lightly biased node with a large decoupling capacitor, and a band step
   pulled it through the cascodes' gate capacitance. The unit gate followed vc until it recovered,
   past the 20 ns from which the frequency must hold.
   Found in the dco bench's step runs before d479ffb (schematic).
   Fix: vc is driven by a 36 uA diode instead of being decoupled heavily, and the cascodes are 1 um
   long, so less of a drain's swing reaches it.

Oscillator
----------

The range was lost at the crossings
   Cause: with the whole DAC current mirrored from the beta multiplier, the ring tracked iref,
   which runs from 12.5 uA (ss, -40 C, 1.71 V) to 34 uA (ff, 110 C, 1.89 V). Band 0 at the slow
   cold crossing reached only 729 MHz and band 31 at the fast hot crossing stayed at 579 MHz. A more
   lightly starved ring kept the range but bent the fine curve, so the step at fine 0 was 1.8 times
   the average.
   Fix: the DAC takes about 70% of its reference from a leg with its gate at vdd, whose current
   falls with temperature, and the ring stays starved enough for a nearly straight fine curve. The
   spread between the two crossings fell from 2.96 to 2.1 times.

The ring held in a common-mode state
   Cause: with the latch pair at a quarter of the main pair, a ring started with both outputs of
   each stage equal stayed there at every corner, and a 60 mV differential kick decayed. Power-up
   from a supply ramp started only because the simulator breaks the symmetry.
   Fix: the latch is 3.5/7 um, from which the kick grows into oscillation at every corner and at
   both band and fine extremes. The lost speed (about 20%) was taken back by wider starving devices
   and a larger band unit.

The wire estimate was too light for extraction
   Cause: with 15 fF a node the ring ran at 0.86 of its bare schematic (810 against 924 MHz, band 4,
   tt), faster than any extracted ring is expected to run (0.45 to 0.8).
   Fix: 25 fF a node with wider starving devices. The ring now runs at 0.7875 of its bare
   schematic (853.2 against 1083.5 MHz, band 4, fine 1024, tt) and met every dco row at every corner
   and crossing (fmax 883.4 MHz at ss, 897.6 MHz at ss and -40 C; signoff sim dco, cc26fb8). The
   extracted ring must keep at least 0.69 of the bare ring for the slow cold crossing.

The off band capacitors drifted the frequency by 2500 ppm
   Cause: a band switch that is off leaves its capacitor's bottom plate floating, and the plate
   charged through the switch's leakage during the run, so the load and the frequency crept.
   Found in the dco bench's long runs before d479ffb (schematic).
   Fix: a small pfet keeper ties each off bottom plate to vdd, and ring_bank gained a vdd port.

The planted band fault stopped the dco bench instead of failing a row
   Cause: with the band capacitors on the wrong bits, band 8 ran far slower than band 7, so its short
   run, sized from band 7, held only 5 of the 6 cycles and the bench gave up without figures.
   Fix: a run whose count falls short, or whose frequency is over 10% above the guess, is repeated
   once at the measured frequency, and the fault reads as an overlap of -91% at tt.

The slowest band at ff left too little room for the lock sweep
   Cause: with the 6.8 fF band unit the slowest code at ff ran at 475.99 MHz, 4.8% under 500 MHz
   (signoff sim dco at ff, 2e0a992). The lock-time sweep shifts the tuning table by up to 6%, and
   a table 3.5% or more fast put 500 MHz within the top gear's steps of the rail, so 48 of 1400
   noiseless starts at ratio 10 did not lock (model, 175d1e0).
   Fix: the unit is 7.1 fF (1.74 um square against 1.69), and the larger capacitors keep the binary
   ratio. The slowest code at ff reads 460.08 MHz and the fastest at ss 885.67 MHz, against the 465
   and 864 MHz that the sweep needs, with every dco row met at every corner and both crossings
   (signoff sim dco at tt, ss and ff, 2435a07). The largest band step is 8.35%, band 0 to 1 at ss
   and -40 C.

Band switches grown with the unit slowed the top at ss
   Cause: an off switch's drain junction sits on its node through the keeper, so the switches load
   band 0. With a 7.2 fF unit and the switches 7% wider, band 0 at fine 2047 ran at 878.9 MHz at
   ss against 884.8 MHz with the old switches, 1.7% over 864 MHz, while the slowest band at ff
   moved by 0.06% (one-point runs of the dco deck at reltol 1e-3, outside signoff).
   Fix: the switches keep the 6.8 fF unit's widths.

Closed loop
-----------

The tracking gear had not settled after 40 cycles (tt)
   Cause: the held gear (Kp = 8, Ki = 1) ends in a limit cycle of about 140 ps peak to peak, during
   which the integrator swings by several LSB. The tracking gear takes that offset over and removes
   it at 1/8 LSB a cycle, while its proportional step of one LSB (about 2 ps a cycle) cannot hold the
   phase against it. The phase then swings by tens of picoseconds over about 70 cycles. With 40
   tracking cycles the last 16 still lay on that swing at tt (29 ps in the first run, and 42 ps
   over the same cycles of the later 56-cycle run).
   Fix, partial: the loop bench runs 56 tracking cycles, which gives 25.6 ps at tt. At ss (117 ps)
   and ff (87.7 ps) the swing is still in the locked window, so the row lock stays open. The shift
   from the held gear straight to tracking comes from the bench's start (the plan's DR9), and the
   model must show how long the tracking gear needs after it.

The tracking loop slewed where the fine step is small (ss)
   Cause: the tracking Kp was one LSB at every code, while the phase step of one LSB falls from
   2.46 to 1.16 ps a reference cycle over the band at ss (2.61 to 1.24 ps at tt) and the ring
   drifts about 4 ps rms a cycle. Where the step is small the loop slews, and the jitter row was
   taken at fine 512 alone. Over every code the loop holds lock at, with three seeds, the worst jitter
   at ss was 15.60 ps at fine 1899 (over the 15 ps row), against 13.54 ps at fine 512
   (`magvane_model figures` at 3d6f53c on the parameter files of 8ef3b13, the step held at 16).
   Fix: the tracking step adapts in sixteenths of an LSB from the share of decisions that extend a
   run beyond eight, seeded from the calibration's gain (Registers, Tracking step), and jitter, limit
   cycle and bandwidth are the worst over every code and fraction.

A step fixed in phase did not hold the bandwidth
   Cause: the step that puts the noisy bandwidth near 4.3 MHz is about 2.9 ps a cycle at ss fine
   32 and 2.2 ps at ss fine 2016, since the ring's noise changes with the code, so one phase step for
   every code (2.08 ps, the best such step) left 14.47 ps of jitter at ss and 4.65 MHz at ff. The
   calibration's seed held without adaptation gave 13.63 ps at ss with the exact gain, and 19.24 ps
   with a seed 20% low, which one count off in each gain window can give (`magvane_model figures
   --step-rule` at be19368, design review R7-2).
   Fix: the step adapts from the decisions, which holds the bandwidth at 4.26 to 4.36 MHz at every
   corner whatever the seed.

At its largest step the adaptation's limit cycle passed 30 ps at ss
   Cause: the adaptation dithers the step by about 1.5 sixteenths rms about its operating value. At
   ss fine 224 the noisy runs reached 24 sixteenths, where the noise-off limit cycle is 32.81 ps
   (`magvane_model figures` at c124fa1 on the ss file of 8ef3b13), while the step's mean there is near 20.
   Fix, partial: the limit-cycle row is taken at the operating step, the noisy runs' mean at the code
   rounded up (28.79 ps at worst, ss fine 64, step 20), and the figure at the largest step reached is
   printed beside it (31.41 ps at ss), since the dither holds a step for one window of 256 decisions at
   a time, under noise that is larger than the limit cycle. The margin at ss is 4%.

Phase noise
-----------

The first phase-noise bench ran over its CPU budget
   Cause: ngspice takes about 170 steps a cycle on this ring whatever the 50-step limit, so each
   30-cycle gain run took 11 to 15 s, and six .noise runs a bias point took about 1 s more. The
   run stopped after 5 min 18 s at tt before its .noise part.
   Fix: 10-cycle gain runs, 24 kicks instead of 36, and every device copy in one deck, so one
   .noise run gives every device's part. bench/noise.sh then took 3.4 to 4.2 CPU-minutes a corner.

Device noise at 10 GHz read higher than at 1 MHz
   Cause: in a device that is off, the gate resistance noise couples through the device
   capacitances (1e-26 against 1e-31 A^2/Hz at tt), so the split into 1/f and white parts failed.
   Fix: the white part is read at 1 GHz, and a density that rises with frequency is taken as white.

The reference's p did not fit this kit
   Cause: p = 1.5 with the kit's thresholds at the starving bias (0.655 V NMOS, 0.949 V PMOS at tt)
   puts p Vt above the control voltages, where the tuning-dependent equation has no meaning.
   Fix: p Vt is fitted to the simulated codes (0.693 V and 1.079 V at tt). The carried values then
   match the simulated ones within 0.05 dB for the Vn branch, the Vp branch and the main pair, and
   within 1.8 dB (4.2 dB at ff) for the latch, which lies 20 dB below the main pair.

The phase-noise bench stopped on a DAC with larger bias devices
   Cause: the dac and bias noise on vn and vp was split into flicker and white parts from its
   densities at 1 and 30 MHz, as if it were flat plus 1/f. Larger gates on the bias nodes low-pass
   the white part below 30 MHz, so the bias density fell from 906 to 4.6 (x 1e-12 MHz^2/Hz) between
   the two points, faster than 1/f, and the split's white part came out negative at tt.
   Fix: the split is taken from the devices' own 1/f and white parts at the offset
   (bench/noise_split.awk), and the density at 1 MHz, which sets the figure at the offset, is
   unchanged. On the first DAC the bias noise at 1 MHz is then mostly white (low-passed), where the
   two-point split had called it flicker.

The DAC and bias noise on vn and vp lies 14 dB above the ring's own
   Cause: the control voltages carry the flicker noise of the DAC's long-channel mirrors and of the
   beta multiplier, multiplied by oscillator gains near 1.2 GHz/V (vn) and -1.0 GHz/V (vp). At tt
   the DAC and bias give -83.0 dBc/Hz at 1 MHz against -98.6 dBc/Hz for the four ring sources, and at
   ff -80.9 against -96.9 (bench/noise.sh on the schematic at b1219a9, estimates).
   Fix: given in the next note, after three attempts. A .noise run of the DAC and bias alone, weighted by the measured gains, ranks
   the devices at tt (band 5, fine 841, dBc/Hz at 1 MHz): the replica diode of vn -90.6, the beta
   multiplier -87.0, the base mirror -94.4 and -98.3, and the reference mix -96 to -99. The replica
   diodes carry 1/22 of the ring's starving current at the same density, and their noise is common
   to all four stages. A beta multiplier and output at 60 uA with four times the gate area gave
   -85.9 against -83.7 dBc/Hz at tt and -86.2 against -83.2 at ff, with every dco row met, but the
   DAC and bias then draw 1.50 mW, their whole budget, so it was not taken for 2 to 3 dB. Larger
   base mirrors slowed the DAC's settling (dac_settle_lsb 0.515 at tt), and a low-pass on the bias
   output must be bypassed during the 1 us start-up. A margin of 6 dB below the ring needs the
   replicas and the base current to carry a larger share of the ring's current. On the first
   parameter file characterised at tt the model gave 289 ps rms, and 93 of 98 noisy cold starts did
   not lock within 60 us because the tracking gear's loss of lock on 16 equal decisions fired.

The replicas, the base mirror and the reference chain held the DAC and bias noise near -84 dBc/Hz
   Cause: a .noise run of the DAC and bias alone, weighted by the measured gains (band 5, fine 830,
   tt, dBc/Hz at 1 MHz), split the -83.7 of the first cut as follows: the beta multiplier's diode
   -90.0, the vn replica -90.6 (almost all flicker), the base mirror's diode -94.4, the rest of the
   beta multiplier and the reference mix -95 to -99, the base mirror -98.3 and the vp replica -100.4.
   The first mend, the beta multiplier at 60 uA with four times the gate area, gave 2 to 3 dB (see
   the note above).
   Second attempt (f091f3f): RC low-passes near 5 kHz (3 Mohm of xhigh_po poly and 10 pF of MOS
   gate) on the gate of the base mirror and on the gates of the unit and cascode feeds, shorted by a
   timer for the first few hundred ns after pd falls, the base mirror at 4/4 for flicker, and the vn
   replica at eight times the vp branch. The DAC and bias gave -94.6 at tt and drew 3.6 mW. The model
   at tt gave 11.9 ps of jitter, a 19.5 ps limit cycle and a bandwidth of 3.33 MHz. 12 of 98 noisy
   cold starts did not lock within 60 us, so lock_time had no figure. The oscillator's start ended at
   0.9992 of its frequency, since the base filter opened 0.5 mV short of its reference.
   Third attempt (fc5b8ee): the vp branch at twice the current (base mirror, units, cascodes,
   switches and dump diode twice as wide, the vp replica twice) and the vn replica at four times the
   vp branch, so the vn branch draws what it drew before. A stiffer base reference, a later opening
   and half-size dummies left vn and vp within 0.06 mV at the end of the start. The DAC and bias gave
   -96.3, -95.7 and -97.3 at tt, ss and ff, and the model at tt 10.1 ps, a 20.4 ps limit cycle, a
   bandwidth of 3.99 MHz and 4 of 98 noisy cold starts without lock. The dco bench at tt gave
   dac_settle_lsb 4.19, since a step of 1024 codes moves vp by about 40 mV, and the base mirror's
   drain capacitance put 130 uV of it on the filtered gate, which then held it for tens of us.
   Fix: the base mirror's gate stays on its diode, and the pfet that feeds the diode sits behind the
   filter with the unit and cascode feeds. The diode matches the base mirror one to one at 330 uA,
   so its own noise is no more than the mirror's. What remains is the noise of the two replicas, the
   base mirror and its diode, which falls only with their current, since the replicas keep the
   ring's density and vp leaves the base mirror no more overdrive. The DAC and bias give -95.2, -94.3
   and -96.2 dBc/Hz at 1 MHz at tt, ss and ff (the .noise run above at band 5 fine 830, band 0 fine
   662 and band 15 fine 895) against -83.7, -83.2 and -83.3 for the first cut, and bench/noise.sh in
   the model run at tt gives -95.2 at fine 783 and -94.5 at its worst code (fine 256). They draw
   4.6 mW at tt against 1.3 mW, above the architecture's 1.5 mW, because only current lowers the
   remaining noise. A vn replica at six times the vp branch gave 0.8 dB more for another 1.3 mW in
   the third attempt, and was not taken.
   The bypass opens 0.36 us (ff) to 1.08 us (ss) after pd falls, and vn and vp end within 0.1 mV of
   their operating point. At tt the model (49e71c0) gives 11.5 ps of jitter, a 19.8 ps limit cycle
   and a bandwidth of 3.50 MHz, and 6 of 98 noisy cold starts do not lock within 60 us. The dco bench
   at tt meets every row, with dac_settle_lsb 0.036 (0.043 at -40 C, 0.075 at 110 C) and supply
   pushing of 102.8 %/V. At ss and ff it meets every row too (range_high_cold 902 MHz at ss,
   range_low_hot 433 MHz at ff, dac_settle_lsb at most 0.099, supply pushing 74 to 145 %/V). At ss
   the model gives 12.7 ps, an 18.2 ps limit cycle and 3.07 MHz, with 9 of 98 noisy cold starts
   without lock (15.3 us noiseless). At ss the oscillator's start now ends at 0.9991 after 800 ns,
   against 1.0000 after 300 ns for the first cut, since the mix diode charges the feed filter and
   the larger reference gates through the bypass. A shorter reference feed (its gate area is a
   quarter of the filter's load) is the next step there.
   The [noise] table carries white and flicker parts taken at 1 MHz, so below the filter's 5 kHz
   corner it under-states the filtered reference noise. Its level there is that of the first cut,
   and the loop suppresses it by its gain at such offsets.

Lock time is not met with the DAC and bias noise removed
   Cause: with the dac and bias columns of the [noise] table of the second attempt above set to
   -200 dBc/Hz, the model gave 6.2 ps of jitter and a bandwidth of 4.85 MHz with 8.3 dB of peaking,
   and its worst noisy cold start locked after 28.0 us (12.9 us noiseless). With the DAC and bias
   6 dB below the second attempt it gave 58.3 us. The ring's own noise alone keeps lock_time above
   15 us, so the cold start's time is set by the loop and its logic, not by the DAC and bias.
   Fix, not yet taken: in the loop and its logic. The bandwidth rises as the noise falls, so the
   quietest corner is also the one that watches the 5 MHz row.

Loop model
----------

Several loop models in one process wrote into the wrong logic
   Cause: vpi searches the scopes of the thread's current Verilator context, which the last eval of
   any model had set, so a filter write from one model reached another. Destroying a model with
   Verilator threads running also deadlocked.
   Fix: each model names its own instance and sets its context before every vpi write, and runs
   its logic on one Verilator thread.

The model's oscillator stalled short of an edge
   Cause: the edge time was solved on a quadratic fitted from the current time, while the phase was
   advanced by Simpson's rule over a different interval, so at the predicted edge the phase could
   fall a rounding short and the same edge was scheduled again.
   Fix: both use one segment of the frequency, kept between edges until a code changes.

One group that could not be measured hid every model figure
   Cause: the figures command stopped at the first group that failed (a cold start that never
   locked), so the bench printed nothing.
   Fix: a group that can't be measured is left out with its cause, the rest still run, and the
   command fails.

A tracking run started at a code sat 10 to 17 LSB above it (ss)
   Cause: the bias start table ends short of 1 (0.9993 at ss) and the model holds that last value,
   so a run whose table was scaled to put 800 MHz at a code locked about 13 LSB higher. Started
   straight in the tracking gear (or in a held gear 3), the loop then slewed for hundreds of cycles,
   and limit cycles of 27 to 620 ps were read. The old start through gear 0 had hidden it, so the
   earlier ss figures were taken near fine 527, not 512.
   Fix: the scale divides by the bias table's last fraction, as the step run already did.

The lock range's ends were too close to the rails
   Cause: with the range set by runs that held at fraction 0 for three seeds, the top end at tt
   was 2039, and a later run there (fraction 1/2, seed 3) reached the rail after 46029 cycles. A
   run's code moves about 6 to 14 codes over 65536 noisy cycles.
   Fix: every run at a code of the range must keep its code at least 8 codes from either rail.

Searching every code at two fractions cost 155 CPU-seconds at ff
   Cause: the search over code took fractions 0 and 1/2 at every code it visited, close to the
   model's budget of 3 CPU-minutes a corner.
   Fix: the search takes fraction 0 and sweeps the fraction only at the worst code (102 to 120
   CPU-seconds a corner with the step held at 16). A code whose worst lies at another fraction can
   be missed, and the model document says so.

Logic
-----

The Verilated outputs read 0 until the first rising edge of ref
   Cause: Verilator starts every flop at 0, and an rst_n that is low from time 0 gives no falling
   edge, so pd, div_rst and the codes came out as 0 in ngspice.
   Fix: vlnggen gets --x-initial-edge, and the reset values appear 0.15 ns after time 0.

vlnggen reported success on a failed Verilator build
   Cause: vlnggen exits with 0 when Verilator fails, and names the library after the first
   argument ending in .v, so an all-.sv build left a hidden ".so".
   Fix: the harness is passed through a link ending in .v, and the make rule deletes the old
   library first and fails when no new one appears.

The first filter test passed with the detector captured on the wrong edge
   Cause: the test held early for whole cycles.
   Fix: one case inverts early outside the half cycle after each rising edge, and a rising-edge
   capture now fails 38 checks.

The closed-loop logic test stuck in gear 3 with a noiseless oscillator
   Cause: the Icarus testbench scheduled each oscillator period as a delay rounded to its 1 ps
   step, while one LSB moves an 800 MHz period by only 0.14 ps. Code steps under about 4 LSB were
   lost, and the loop fell into a 42-cycle swing with runs of 21, which the gear rule rightly never
   accepts.
   Fix: the testbench divider accumulates its edge times in real arithmetic. The cold start then
   locks 566 cycles after the control write, and manual starts up to 0.45 of a period off lock in
   177 to 252 cycles (tb/closed_loop_test.sv, behavioural, noiseless).

A combinational loop between the frequency counter and the sequencer
   Cause: the counter's done depended on start, and the sequencer's start on done. verilator -Wall
   reported it as UNOPTFLAT.
   Fix: done no longer depends on start, and the count is stored on done in every case.

The logic's power read a third low with one clock buffer for the tree
   Cause: the first power bench synthesised the logic with Yosys alone and put one clkbuf_16 in
   place of the clock tree. The stock tree is built from tens of clkbuf_16 and clkbuf_8, whose
   internal power was missing, and without propagated clocks the clock nets had no wire.
   Fix: bench/logic_power.sh runs the stock flow to the clock tree and takes the wires from
   placement with propagated clocks. On the calibration and lock logic before its last commit the
   one-buffer estimate read 1.127 mW, the bench 1.667 mW and a routed run with its own parasitics
   1.674 mW (tests/cases/logic_activity_locked.txt, OpenSTA at tt).

The logic bench failed 102 checks on the parameter file characterised at tt
   Cause: on the old DAC the controls settled after power-up in a second state (vn 40 mV low, vp
   45 mV high), so the file's bias table ended at 0.877 of the operating point's frequency. Every
   count window then read the oscillator about 12% low, the band search chose wrong bands, and
   cold starts, the band tables, the midpoint sweeps, the slow bias ramp and the far starts failed.
   Fix: the DAC with cascoded units on a stiff gate leaves no such state. Characterised again at
   tt from f15f22e, the oscillator sits at 0.89 of its frequency from 40 to 110 ns after pd falls
   and at 0.9999 from 200 ns on, and the logic bench passes every check on the new file.

The tracking gear's limit cycle held runs of nine and ten equal decisions
   Cause: the code took the integrator's whole LSBs only, so a fraction of 1/8 LSB a cycle reached
   the DAC as a step of one LSB every eight cycles, as large as the proportional step. With the
   DAC's settling adding a seventh to a fifth of a cycle to the loop delay, the limit cycle's period
   reached 18 to 19 cycles, and the lock rule refused every 32-cycle window with a run over eight.
   With the hand-written parameters two midpoint starts locked in 15.04 and 15.14 us, and in 400
   cycles after lock 157 of the 174 midpoint starts showed a run over eight (logic bench with a
   print of the decisions, not kept).
   Fix: in tracking the fraction left after each code is carried into the next (3 bits), so the
   mean code follows the integrator. The midpoint starts now lock in at most 14.62 us with the
   hand-written parameters and 12.26 us with those from tt, and with the tt parameters no
   midpoint start shows a run over eight after lock (it was 40 of 174). The error's peak to peak
   after lock rose from 21.9 to 22.4 ps at worst at tt. The hand-written file's 2 ps aperture (0.8
   of a phase step) still leaves a run over eight at 126 starts there, so the lock rule has little
   margin at the plan's gains.

The logic drew 1.587 mW against its budget of 1.0 mW
   Cause: every flip-flop took every reference edge, although in acquisition and tracking the
   registers, sequencer, fine solver, loaded code and last count cannot change, and the stock tree
   drove all 312 clock sinks through clkbuf_16 buffers. The group table read 0.682 mW sequential,
   0.729 mW clock and 0.176 mW combinational (bench/logic_power.sh on
   tests/cases/logic_activity_locked.txt, OpenSTA at tt, 61af807).
   Fix: seven latch-based clock gates stop the clocks of 217 flip-flops in the cycles in which
   they cannot change, and the reserved register bits, the divided-clock binary count and one bit
   of the solver's remainder are no longer stored. The logic reads 0.820 mW on the same activity
   (0.274 mW sequential, 0.373 mW clock, 0.173 mW combinational) and 0.824 mW on a run in the
   tracking gear throughout (tests/cases/logic_activity_tracking.txt), with 2348 cells and
   21528 um2 after synthesis where there were 2389 and 22166 um2. The Icarus tests, the logic
   bench on both parameter files and a short co-simulation of the loop harness in ngspice give the
   same outputs as before, cycle for cycle.

Under its own noise the loop dropped lock about once every 20 us
   Cause: lock asked for no run over eight equal decisions in a 32-cycle window and loss of lock
   fired at 16 equal decisions, both set from the noiseless limit cycle. The ring drifts about
   4 ps rms a reference cycle at tt, twice the tracking gear's proportional step, so runs in
   tracking reach 28 to 47 cycles in 25,000 and the lock output was high in only 2 to 33% of
   locked cycles (the design review's R5-1, on the parameter files of the clean-clone CI run on
   2e0a992). With auto_relock every loss was a full calibration.
   Fix: lock and loss of lock are set by cycle slips, judged on the falling edge of ref, and by
   the code at a rail, with no rule on runs. Over a million noisy cycles after the first lock at
   each of ratios 10 and 16 no loss of lock fired and lock never fell, at tt, ss and ff, while the
   longest run in tracking reached 41 to 65 decisions.

Gear 3 stayed in its gear up to 247 cycles under noise
   Cause: a gear restarted its sign-change count after any run over eight. At Kp = 2 the ring's
   drift is as large as the step, and about half of gear 3's runs were over eight, so over a
   million noisy cycles of cold starts at ratio 16 one visit to gear 3 lasted 247 cycles at ss,
   and the worst start at ratio 10 took 15.42 us to lock (the model's noisy statistics with the
   slip-based rules, on the parameter files of the clean-clone CI run on 2e0a992).
   Fix: gear 3's run limit is 16, with 8 kept in gears 0 to 2, where the noise is small against
   the step. Over 300,000 cycles a ratio at ratios 10 and 16 and the three corners, limits of 8,
   12, 16, 24 and 31 gave longest gear-3 visits of 118 to 236, 71 to 128, 66 to 104, 58 to 95 and
   58 to 85 cycles, and worst lock times at ss of 15.42, 12.96, 12.96, 12.80 and 12.80 us. 16 is
   taken, twice the other gears' limit, since beyond it the lock time gains little and a longer run
   is less clearly a limit cycle.

Lock time was missed at every corner with the noise on
   Cause: besides the lock rules above, the calibration took 7.2 us before acquisition at tt (bias
   wait 1.36, band search 4.2, gain 1.66 us), and with the slip-based rules and gear 3's limit of
   16 the worst noisy start still took 12.96 us at ss, against the aim of 12.
   Fix: the first three band-search windows, which try bands 16, 8 and 4 apart, are half as long,
   and the bias wait is 40 cycles from the slowest measured start (ss, 99.9% after 0.73 us), not
   64. The worst noisy start then took 11.1, 11.4 and 10.5 us at tt, ss and ff on the same
   parameter files.

At ff a few noisy cold starts at ratio 10 set cal_fail at band 31
   Cause: with the 7.1 fF band unit, 500 MHz at ff with the tuning table shifted 5.7 to 6% faster
   lies near fine 165 of band 31. There the two gain windows differ by only about eight counts,
   so one count either way moved the solved code below 0, and an end band with its code out of
   0 to 2047 sets cal_fail. 25 of 2166 random noisy starts missed (model bench at ff, b205db7
   merged with the band unit).
   Fix: an end band keeps a solved code up to 256 LSB outside the range, clamped to it, and the
   top gear takes up the rest. None of about 2160 starts missed with two seeds, and a target 8%
   beyond band 0's fastest code still sets cal_fail.

Three calibration tests were decided by less than one count
   Cause: the Icarus calibration test expected band 6 with bands 1.77% above and 2.3% below the
   target, band 5 at 8.0% above against band 6 at 7.8% below, and a neighbour window across a band
   0.3% below the target, while a count window resolves 0.8% at N = 16. With the half-length
   search windows the counts fell at another phase of the divided clock, and the band 6 and
   re-centring cases chose the other band.
   Fix: the nearer bands now lie three counts nearer (1% against 3%, 7% against 9.5%), and the
   neighbour check takes either band across a target within a count. The DR3 case of the logic
   bench (0.997 against 1.064) was unchanged and passes.

The model bench at ss gave 17.4 ps of jitter after the band unit grew
   Cause: with the 7.1 fF unit the band table's 800 MHz code at ss moved to about 1512, and the
   characterisation's 64-code DAC step about it crossed 1536, the edge of a unary segment, where
   every binary bit switches too. The step's settling read 3.4 and 4.4 times the step at 1 and 2
   ns and a delay of 0.14 ns, and the model, which takes that shape for every code change, gave
   17.39 ps of jitter, a 23.4 ps limit cycle and noiseless starts that never locked (signoff sim
   model at ss, a1313f8).
   Fix: the step stays inside one unary segment, on the side of the 800 MHz code. A carry's own
   charge is the subject of the replay of the transistor run's codes.

After the slip-based logic and the 7.1 fF band unit, model_peak missed at tt and had no figure at ss
   Cause: at ss the transistor run started away from its lock code and its step was too large for
   the run (see Benches, the transistor run's start and step). At tt, read on 5ff5061, the model's
   error runs 3 to 4 ps above the transistors' through the slew after the step (about 15 ppm at the
   codes 2 to 6 below the lock code, where the replay parts by 3.6 ps), so one decision at the turn
   flips, the model's code turns back at cycle 16 after the step, one cycle before the transistors',
   and its overshoot is one slew cycle short (40.0 ps against 52.6 ps, 23.8%).
   Fix: at ss and ff the comparison now has its figures (7.1 and 4.7%). At tt not found, and the
   row stays in signoff/pending with its figures. Four attempts on the model are recorded above.

The first tracking-step register did not synthesise
   Cause: the tracking step was first a flop with only a reset branch, which slang's elaboration
   refuses, so the logic's synthesis for power failed.
   Fix: the step register has its clocked branch in the tracking_step module.

The tracking step's first seed cost 81 flops
   Cause: the seed had a divider of its own and a 24-bit product of W, N and the gain, and read the
   count still being taken, which changes every cycle in tracking and toggled the divider's input
   logic. The logic's power in tracking rose to 1.090 mW.
   Fix: W·N comes from the calibration's target count, and the fine solver's divider computes the
   seed in the 13 cycles after the fine code, which saves 31 flops.

Three clock gates on the adaptation's counters raised the logic's power
   Cause: the flow gives every gated clock net at least three large clock buffers and adds hold
   buffers, so splitting the run and window counters across three gates gave 1.106 mW.
   Fix: the run and the count's low bits take ref itself, and only the count's high bits and the
   long count are gated (1.056 mW in tracking, 1.115 mW in the locked example, against 1.0 mW in
   the architecture's budget).

The first adaptation tests depended on the thresholds
   Cause: runs of 20 or 40 give 256 to 410 long decisions in 512, so a higher threshold from the
   model's study would have turned those cases into misses without any change to the logic.
   Fix: the Icarus test builds its windows from the thresholds themselves, and the logic bench
   drives the adaptation with runs of 200 (at least 448 long decisions in 512).

Benches
-------

The transistor run drifted 7 ps a cycle before its reference step (tt)
   Cause: the transistor deck sets reltol=1e-3 over the header's 1e-4 to halve the run. In that
   deck the ring ran about 545 ppm below 800 MHz at the preset code 830 (an open-loop drift of
   10.9 ps a cycle), against about 220 ppm at 1e-4, so the run did not start at its lock code. The
   held gear (Kp = 2 LSB, integrator 1/4 LSB a cycle) moved the code from 830 to 840 over 44 cycles
   without holding the phase, and the model's baseline was a ramp.
   At the header's tolerance the error read 23.8 to 25.9 ps over the five cycles before the step
   (a run outside the bench from the same parameter file), but the transistor run took 57 minutes.
   Fix: the deck keeps 1e-3, and its lock code comes from a table read in the oscillator's deck
   under the transistor deck's own tolerance and fixed step (see the two notes below). The run
   prints the ring's frequency at the preset code before its first decision against that table.
   At tt on 5ee1888 it ran at 799.965 MHz at fine 851, 3 ppm from the table (0.05 ps a cycle) and
   44 ppm below 800 MHz (0.87 ps a cycle, about a third of an LSB).

The table about the target read the ring up to 2 LSB fast (tt)
   Cause: ngspice lowers trtol from 7 to 1 in any deck with xspice devices, so the transistor deck
   ran at trtol 1 while the characterisation ran at 7. At trtol 7 the ring at band 5 fine 830 read
   799.99, 799.88, 799.53 and 799.81 MHz with largest steps of 20, 25, 10 and 5 ps, and at trtol 1
   it read 799.830 and 799.831 MHz, as the transistor deck did (799.832 MHz). Each point was also
   read from three cycles after its operating point, where the ring still runs about 100 ppm fast.
   Fix: the table about the target is read at trtol 1 and from 20 ns after each code is set.

The loop bench's model comparison could not read its parameter file
   Cause: the model reads the whole parameter file, the noise table included, but the loop bench
   characterises without it, so the model's step run stops at "[noise]: missing table" and the
   bench fails at every corner before it prints a figure.
   Fix: the noise table is optional in the parameter file, since the step run is noiseless. The
   figures command refuses a file without it, and a garbled table fails every command, with a unit
   test of each case (9d39377).

The logic table of the loop runs lies one reference edge behind its row numbers (tt)
   Cause: in the transistor run the decision in logic row k + 1 has the sign of the phase error at
   reference edge k in 42 of 42 cycles (39 in row k), and div_rst first reads low in row 7 while the
   first divided edge follows edge 6. The sign figure therefore reads each decision's code change
   one row early and counted one wrong sign at edge 26, where the error crosses the offset. The
   state handed to the model before the step is one edge early in the same way.
   The harness counted the rising clock that Verilator's initial edges (--x-initial-edge) give at
   time zero as edge 0. The bench's start was read from the same table, so it took the first
   decision at edge 8 where the logic takes it at edge 7, and shifted the reference one decision
   late.
   Fix: the harness counts edges from the first after rst_n rises, so the preset is loaded on edge
   5, div_rst released on edge 6 and the first decision taken at edge 7, and the bench shifts the
   reference after edge 7. A short ngspice run of the harness alone checks the numbering
   (bea23f9, 73ec44e).

The held gear's step response did not settle within the transistor run (tt)
   Cause: at the header's tolerance the error overshot its baseline of 24.9 ps by 37 ps after the
   80 ps step at edge 14 and swung to 28.7 ps below it at the run's last cycle, so no settling
   within 30% of the step was found. The model from the same state overshot by 52 ps. The table of
   that run put the lock code at 830 against about 832.4 in the transistor deck.
   With the table read under the deck's own options (5ee1888, lock code 851) the transistor
   response settled within 30% of the step 29 cycles after it, but the model's did not by the
   run's end, so neither comparison row has a figure. The model's gear holds a limit cycle of
   about 30 ps peak to peak and 15 cycles, 40% of the 80 ps step, and the model runs five cycles of
   it from the handed-over state before its step, so its baseline and the phase at which the step
   meets its limit cycle are set by those cycles and not by the transistor run. Run from the same
   state with 5, 10, 15 and 19 cycles before the step, the model settled after 37, 41, 39 and 24
   cycles, with overshoots of 18, 29, 35 and 24 ps, against the transistor's 29 cycles and 44 ps.
   At 120 ps the spread of the settling time falls to 34 to 41 cycles over the same start phases,
   but the last decision before the handover still moves the overshoot from 36 to 65 ps.
   The model also lost the decision in the logic's pipeline at the handover. It began its rows one
   edge after div_rst's release, and the logic takes no decision at the edge of the release, so the
   code moved first two rows after the handover, where the transistor's moved one row after it.
   Fix: the model starts from the transistor run's state at the first cycle of its baseline (edge
   9), the fine code and integrator of that logic row, the decisions of rows 7 and 8 and the error
   of that cycle, and its rows begin two edges after the release, so the decision of row 8 is forced
   at the edge before the first row and taken. The first row reads back the transistor's error,
   and the codes of both runs agree up to the second row after the handover. Rerun on the saved
   runs of 5ee1888 (tt) and 68c0d24 (ss, ff), the model settled after 28, 26 and 30 cycles with
   overshoots of 39.2, 35.6 and 49.0 ps against the transistor's 29, 31 and 31 cycles and 44.0,
   49.7 and 48.7 ps, so settling_error_pct read 3.4, 16.1 and 3.2 and peak_error_pct 10.8, 28.5
   and 0.6. At ss the detector in the transistor run decided early up to 25.5 ps while the model
   takes its characterised offset of 21.04 ps (see the note on the detector at ss), so at 24.6
   ps two edges before the step the model decided late where the transistor had decided early at
   21.0 ps, and the codes part there.
   The loop bench on 1421ade gave the same figures at tt (settling_error_pct 3.4, peak_error_pct
   10.8) and at ss (16.1 and 28.5, so model_peak is missed at ss) (1421ade).

The table read under the transistor deck's tolerance still missed that deck by 327 ppm (tt)
   Cause: at trtol 1, which ngspice sets for xspice devices, and reltol 1e-3 the time step follows
   the truncation error of the whole deck, so the ring among the logic's edges and kit cells took
   other steps than in the oscillator's own deck. On 258df9b the table, read at reltol 1e-3 and a
   largest step of 20 ps, put 800 MHz at fine 832 (799.98 MHz), while the transistor run's ring ran
   at 799.719 MHz there before its first decision, 327 ppm below the table (6.55 ps a cycle). The
   error then moved 3.2 ps a cycle before the step, and the held gear's response had not settled
   by the run's end.
   Fix: both decks run at one fixed step of 20 ps, set by trtol 1000 in the characterisation and by
   xtrtol 1000 in the transistor run, because ngspice holds trtol at 1 for xspice devices unless
   xtrtol is set. At band 5 fine 832 the oscillator's deck then read 798.513 MHz and the loop's deck
   798.508 MHz (6 ppm, 0.13 ps a cycle), and the transistor deck took 0.52 s a simulated ns against
   about 1.0 at trtol 1. The fixed step runs the ring about 0.19% slow, which the table carries
   into the lock code (5ee1888).

KLU stopped the settling run, and the transistor run's operating point at ss
   Cause: KLU was added to the loop decks, as in the characterisation, to save about 8% of the
   transistor run. The settling deck's behavioural oscillator has nodes with only a capacitor and a
   current source, which KLU reported as a singular matrix (node fast), so the bench stopped. In
   the transistor deck at ss every gmin and source stepping failed under KLU, and the transient
   operating point ran for 20 minutes without converging, while the default solver found it at
   once.
   Fix: neither loop deck uses KLU (68c0d24).

The settled read called a 22 ps move of the mean settled
   Cause: a window read as drifting only when its mean moved by more than half its peak to peak,
   so the transistor run at a216fde, whose mean moved 22 ps within a 65.6 ps window, read as
   settled.
   Fix: a move of more than a quarter reads as drifting. A limit cycle of 10 to 12 cycles moves a
   16-cycle mean by an eighth of its peak to peak at most, so two windows of a settled loop differ
   by a quarter at most (258df9b).

The loop bench took about 40 CPU-minutes a corner against its budget of 20 (tt)
   Cause: at trtol 1 the transistor run took 20 CPU-minutes for its 53 edges, and the
   characterisation, shared with the model bench, took 13 to 19. Of that, the band choice needs
   only each band's mid code, and the three codes of all 32 bands and the bias start are there
   for the model's parameter file.
   Fix, partial: the transistor run holds a fixed 20 ps step (see above), which took it to 10
   minutes for 55 edges at tt, and the bench to 27.5 CPU-minutes (21.9 wall) on 5ee1888. The
   characterisation was then the larger part, 14.5 CPU-minutes: the tuning 6.3, the DAC step 3.8,
   the detector, divider and bias start 3.2, and the table about the target 1.1.
   Fix, partial: on cd205ca the loop bench's characterisation finds its band as the logic's
   calibration does, by a binary search at mid code and the neighbour across the target, and
   reads that band's three tuning codes for the move toward the centre. Its parameter file holds
   that band's row alone and no bias start, which the model's step run now does without (the
   same step table at tt). The detector's later places bisect 32 cells about the first place's
   flip, in 5 runs instead of 9. At tt the characterisation took 4.3 and 4.6 CPU-minutes against
   9.5 on 48d2f17, with the same band (5), lock code (802), offset (17.823 ps) and aperture
   (2.015 ps). peak_error_pct read 17.02 against 17.20, because the band's row is read from other
   guesses and so at other steps (90 ppm apart at mid code), and with the old row the step run
   gives the old table. The bench took 21.9 and 21.0 CPU-minutes (17.6 and 16.2 wall) against
   23.4 (16.6 wall), still over 20, because its transistor run, with the same deck and cycles,
   took 14.6 and 13.2 minutes against 11.1 on the same shared machine. At ff the bench took 23.7
   CPU-minutes (18.5 wall), the characterisation 5.8 and the transistor run 13.5.

The detector in the transistor run at ss decided early 4.5 ps past its offset (ss)
   Cause: not yet known. On 68c0d24 the characterisation put the detector's offset at 21.04 ps
   with an aperture of 0.58 ps, but in the transistor run the decisions at edges 13 and 24, where
   the error read 25.52 and 23.60 ps, were early, and the code fell two edges after the first, so
   wrong_signs read 1. At tt every decision of both runs agreed with the characterised offset to
   within 0.04 ps. The transistor run holds a fixed 20 ps step while the detector's bench chooses
   its own steps at trtol 7, and the detector's loads differ between the two decks.
   Fix, not yet taken: the detector's offset is to be read at the transistor run's fixed step and
   loads, which tells a simulator offset from a circuit one, before the sign figure is changed.

The detector's offset was read at other steps, tolerance and loads than the transistor run's
   Cause: the characterisation read the detector at its own steps (largest 25 ps, trtol 7) and the
   header's reltol of 1e-4, with 10 fF of wiring on div, a pwl reference and a pulse clock. The
   transistor run holds a fixed 20 ps step at reltol 1e-3, has no wiring capacitance on div, and
   its reference and ring set no breakpoints. At ss the offset read 20.96 ps as characterised,
   21.86 ps at the run's step and tolerance, 24.58 ps without the wire and 25.72 ps with a clock
   and reference that set no breakpoints. At that step the flip also moves with the place of the
   edges on the step's grid. With the clock moved by 5, 10 and 15 ps it read 24.25, 25.05 and
   26.46 ps at ss, and 19.23, 17.93 and 18.66 ps at tt against 20.33 ps, so within about 2.5 ps
   the transistor run's decision is set by where its edges fall on the grid, which that run does
   not control.
   Fix: given the loop bench's step and tolerance, the detector's deck takes them (trtol 1000 holds
   the step, as for the table about the target), and its clock and reference are b sources. The
   10 fF div route, for which the divider's output stage was sized, now also stands in the top
   level and in the settling run, so the transistor run has it too (the runs below, on d86d43b,
   had neither). The flip is read with the clock at four places a quarter step apart, the offset is the
   mean of the eight flips and the aperture spans them. Offset and aperture read 19.04 and 2.74 ps
   at tt, 25.52 and 2.66 ps at ss, and 15.55 and 3.31 ps at ff, against 18.10 and 0.20, 20.96 and
   0.58, and 15.34 and 0.18 ps before. The loop bench on d86d43b then read wrong_signs 0 at tt, ss
   and ff. At ss the decisions at edges 8, 9 and 11 were early at 26.17, 25.80 and 26.40 ps,
   inside the aperture, and the one at edge 12 late at 31.27 ps. The model rows read 12.5% and
   15.7% at tt and 18.2% and 23.4% at ff (model overshoot 38.2 against 49.8 ps, as before), and
   none at ss (see the note below). The detector's read took 4.1 minutes of one core in the loop
   bench at tt, against about 2 before, and the model bench reads it as before (18.102 and
   0.201 ps at tt).

The model's step run at ss ran about 900 ppm slow (ss)
   Cause: the step run puts 800 MHz at the filter's centre through the tuning scale, but then runs
   the oscillator at the last fraction of the bias table, which is 0.9991 at ss (0.9999 at tt and
   1.0000 at ff). The transistor run starts from its operating point with the bias settled. In the
   loop bench on d86d43b the model's error grew by 14 to 20 ps a cycle from the handover, and its
   response never came within 30% of the step, so neither model row has a figure at ss.
   Fix: the step run divides the last fraction of the bias table out of its tuning scale, so the
   oscillator starts at its operating point as the transistor run does (fc88496, with a unit test
   in which a table ending at 0.99 must not move the error before the step).

The model's overshoot missed the transistor run's at ss and ff (b3027a3)
   Cause: not yet known. After the detector read under the transistor run's numerics, the step
   run at the oscillator's operating point and the div route in both decks, the loop bench read
   model_settling 4.0, 6.1 and 18.2% and model_peak 17.4, 24.6 and 22.8% at tt, ss and ff. The
   model overshot by 35.1, 39.3 and 38.5 ps against the transistor's 29.9, 31.5 and 49.9 ps, more
   than the transistors at ss and less at ff, so no single gain or delay of the model accounts for
   both. The transistor run itself reads drifting at tt and ss and swinging at ff over its last
   16 cycles.
   A third attempt gave the model the transistor run's decisions until the step, since a decision
   inside the aperture is random in the model and at ss one of them had sent the model's code 5
   LSB the other way. The loop bench on f8b174d then read model_peak 17.2, 24.8 and 22.8%. With
   the same codes through the baseline and the first 16 cycles after the step at ss, the error still
   rose 6.4 ps a cycle in the model against 5.7 in the transistors from cycle 2 to 15, while both
   rose 4.5 ps a cycle at code 1435 before the step. So a code lowered by one to three LSB moves
   the transistor ring's frequency less than the model says. A step of 4 codes (1412 to 1408, in
   the characterisation's step deck at ss from the CI run on ef79d84 with those codes, run alone
   in ngspice with signoff's ngspice settings) settles as the 64-code step of the table does,
   with 0.25, 0.12 and 0.03 of it remaining at 1, 2 and 5 ns against 0.25, 0.12 and 0.01, so the
   DAC's small-step settling is not the cause. Read the same way in that run's table deck at the
   loop bench's fixed step, the codes 1430 to 1441 step by 48.7 to 56.7 kHz, 54.9 kHz on average,
   where the table interpolates 56.7 kHz an LSB between fine 1280 and 1440. Neither explains the
   12% in the slope. Read cycle by cycle from the two step tables of the f8b174d runs, as 16
   divided periods over 20 ns plus the change of the error, the transistor ring ran 35 ppm
   faster than the model's at the same codes over cycles 1 to 16 at ss, about 40 ppm over cycles
   1 to 13 at ff (after which the codes part), and 7 ppm at tt, so about half an LSB, the size of
   tail that the dac_settle row still allows. A DAC tail that builds over a run of small steps is
   the next thing to read. Without signoff's settings (no HSPICE
   compatibility mode) the same decks read the ring 256 ppm slower, so such runs are not compared
   with the bench's tables.
   Fix, not yet taken: model_peak stays pending after these three attempts.

A b source read a parameter sum as bare text
   Cause: ngspice pastes a brace expression into a b source's expression as text, so
   (time - {edge1+1.45n}) read as time - edge1 + 1.45 ns, and the detector deck's reference never
   rose.
   Fix: each brace in a b source is bracketed, as in (time - ({edge1+1.45n})).

The logic fault's build failed in CI on a copied build folder
   Cause: signoff plants a fault in a copy of the project that holds build/, and CMake refuses a
   cache that names another folder, so the fault read as not caught.
   Fix: the Makefile rebuilds build/model when its cache names another folder (f15f22e).

One unmeasured model group left every model row without a figure
   Cause: the model bench exited 1 when lock_time could not be measured, and signoff then takes no
   figure of that run, so limit_cycle and bandwidth were never judged.
   Fix: the bench exits 0 only when the model's sole failures are groups it reports as not
   measured, so their rows fail without a figure and the others are judged (befc27d).

The loop bench passed over a missing model
   Cause: it printed a message and exited 0 without the comparison when the model was not built.
   Fix: a missing model fails the bench (5c4926f).

The loop bench's transistor run wrote 1.33 GB of waveforms
   Cause: a `delete all` meant to clear the run's breakpoints also cleared the deck's .save list,
   so ngspice kept every node of the loop.
   Fix: the breakpoints are deleted by number, and the run keeps only the vectors it reads.

ngspice crashed when the logic harness opened a file
   Cause: a $fopen in the Verilog harness loaded through d_cosim brought ngspice down.
   Fix: the harness prints its state with $display, and the bench reads it from the log.

The transistor run stopped before its last reference edge
   Cause: the reference step shifts every later edge, and the stop time was set from the unshifted
   edges.
   Fix: the run is taken past the shifted last edge.

The settled read counted the wrong cycles of the transistor run
   Cause: its cycle table starts after cycle 0, and the read took row numbers for cycle numbers.
   Fix: the read selects by cycle number, with a test on a table that starts late.

The divider count stopped at ss and ff with "timestep too small"
   Cause: after the ring gained its wire loads the bench's clock slowed, and the trapezoidal
   integration stalled on a clock edge (133 ns at ss, 69 ns at ff). The bench had passed at every
   corner on the faster ring.
   Fix: the count run integrates with gear, and the clock source takes the period at full
   precision. The frequency run that sets the clock stays on trap.

CI took about 80 minutes against its 45 (f8d50ea)
   Cause: with the benches in the rows' order, the loop bench started 960 s in, after the dco
   bench's five conditions (805 s, each four ngspice runs beside the three model benches'
   characterisations) and the 60 phases samples. Its detector, now read at eight places with the
   divider at 16, took 12 to 18 minutes, and the transistor run waits for its offset at its first
   decision, so the spec part took 3654 s and the faults followed.
   Fix: the first place bisects the whole grid, and the other seven start from its flips in
   sessions of their own beside it (56178fd, four sessions from 4bda7bb). At tt on 56178fd, with
   the model bench beside it, the detector took 5.4 minutes wall against about 15, and its offset,
   aperture and clock to q (18.509 ps, 1.612 ps, 269.7 ps) and every flip were those of the serial
   reading on c87560c, as were every figure of the loop bench (lock 12.91 ps, power 14.151 mW,
   replay 2.5479 ps). The loop bench took 47.2 CPU-minutes and 27.2 minutes wall there. The CI run
   on 0e021e8 below shows what this left.

The dco bench passed its 15-minute key in a CI run of 3a630b8
   Cause: at nice 10, the dco bench's five conditions (5.1 CPU-minutes each on an idle machine,
   4bda7bb, two sessions apiece) shared the eight cores with the three model benches'
   characterisations (twelve sessions a corner, also at nice 10). The conditions took 805 to 834 s on f8d50ea here, and
   passed 900 s at tt and at ff 110 C on 3a630b8 in a CI run elsewhere, so dac_settle and
   range_low_hot had no figure and the band fault could catch nothing.
   Fix: the dco and phases benches run at the normal priority (0e021e8), and their keys are 30
   and 10 minutes (4bda7bb). On 0e021e8 the five conditions took 433 to 465 s.

The divider bench passed its 10-minute key at tt and ss (0e021e8)
   Cause: the divider bench, at nice 10, starts with the loop bench, whose three
   characterisations then ran eleven sessions each once the detector's places ran beside one
   another; its 2.7 CPU-minutes a corner did not fit in 10 minutes of wall time.
   Fix: every bench but the model runs at the normal priority, and the divider's key is 30
   minutes (4bda7bb).

CI took 66 minutes against its 45 and failed at the divider's key (0e021e8)
   Cause: the whole run took 369 CPU-minutes (user time of the whole of .ci/run), which on eight
   cores is 46 minutes even with every core busy throughout. signoff started the dco bench's five
   conditions and the model's three corners first, then the sixty phases samples five at a time
   beside the model, so the loop bench started 861 s in (960 on f8d50ea). Its characterisations
   then ran three at once with the detector's places (about 33 sessions on 8 cores, 19.2 GB of the
   machine's 24 in use with seven place sessions a corner), the detector ended 10 to 12 minutes
   after the bench began, and the ff bench, whose transistor run takes about 24 CPU-minutes alone,
   ended 36 minutes after it began. The spec part took 3048 s, and the faults 735 s: the model fault now runs the dco bench
   (dac_settle, 14.1 LSB against 0.5 on a patched copy at tt), in place of three model benches,
   but signoff gives each fault two cores, so the two dco faults ran two corners and then the
   third.
   On 4bda7bb (every bench but the model at the normal priority, the detector's later places in
   four sessions for memory, at most 16.7 GB in use) CI passed in 68.6 minutes (378 CPU-minutes):
   the dco conditions took 355 to 398 s, the loop bench started 792 to 806 s in, its detector
   ended 13.5 to 16.4 minutes after the bench began, its transistor runs 21 to 24 minutes after
   that, and the ff bench 41.8 minutes after it began; the spec part took 3314 s and the faults
   643 s. Each figure of its table, read row by row, was the one that the datasheet gives from
   26b4bc0 and c87560c, and the detector's offsets and apertures those of c87560c.
   Fix: not found within the budget. The loop bench takes about 47 CPU-minutes a corner against
   its 20 (transistor run about 24, detector at eight places 14.3, table about the target 2.5,
   code step 2.3, settling run 1.9, replay 1.8), the model bench about 24 against 10, and the dco
   bench 5.1 a condition against 5, run eleven times in a CI run (five conditions, six under the
   two dco faults). A CI run within 45 minutes needs these near their budgets; the largest single
   parts are the detector's runs, each of which counts the divider from reset to its fourth
   divided edge at ratio 16 (about 15 s of analysis a run, 53 runs a corner), and the transistor
   run itself. Two study decks at tt (not committed) put the kit cells aside as a cause there:
   dropping the detector deck's five static ratio drivers cut a run's analysis from 14.9 to
   12.8 s, but the transistor deck's first 30 ns took 25.9 s of analysis with its 22 code, ratio
   and pd drivers as kit cells and 26.9 s with them as behavioural sources, so its time is the
   analog blocks' own.

CI took 67 minutes against its 45 (ca67600)
   Cause: the model bench took 16.9 minutes and 24.2 CPU-minutes at tt on an idle machine
   (43d3b62). One worker read the fast bands and the other the slow, so the band table took 4.3
   minutes on the slower, and then the table about the target (3.8), the code step (3.6) and the
   noise (4.6) ran one after another. The model fault runs that bench at three corners, two at a
   time, and took 29 minutes. The loop bench, the longest, started only when the dco bench's five
   runs had ended, and the divider bench took 5.1 minutes a corner against its 1.
   Fix: the band table, the code step and the start read at reltol 1e-3 and a hundredth of a
   period, which reads within 400 ppm of a converged step in two thirds of the time (the header's
   reltol at a fiftieth read 550 ppm slow), and the table about the target at reltol 1e-3 and a
   200th, 1.6 times faster than trtol 1 at 800 MHz and 91 ppm lower. The workers take every other
   band, the noise run starts from the band table beside them with its kicked run and its other
   codes on cores of their own, and the code step is first read 130 ns after its edge. The loop
   bench's settling run runs beside its transistor run, and the loop bench stands first in the
   configuration. The divider counts four cycles a ratio at a 25th of a period. On 1b79b1e the
   model bench took 5.6 minutes and 14.8 CPU-minutes at tt on an idle machine, with limit_cycle
   19.69 against 19.81 ps, jitter 11.40 against 11.50 ps and bandwidth 3.46 against 3.50 MHz, and
   the divider bench 2.4 minutes at tt (0 count errors, and 12 under the divider fault). CI on a
   clean clone of ef79d84 took 53 minutes, still over its 45 (spec 35 minutes, faults 16). signoff
   started the dco and model benches first, whatever their order in the configuration, and the loop
   bench only when the dco bench's five runs had ended, 10 minutes in. The loop bench then took 21
   to 25 minutes and the model fault 16. A shorter dco bench starts the loop bench sooner.

CI took 53 minutes against its 45 (ef79d84)
   Cause: signoff runs a command bench on one of its eight cores a run, and started the dco bench's
   five runs and the model bench's three first, so the loop bench, the longest, waited for the dco
   bench, about 10 minutes under CI load. signoff gives each of the four faults two cores, so the
   model fault runs two corners and then the third, and the band fault two dco runs and then the
   third. The dco bench ran in one ngspice session, 4.3 minutes a condition at tt on an idle
   machine (48d2f17).
   Fix: the dco bench's band sweep runs in two workers that take every other band, and its runs
   about the 800 MHz code in two more (the carries with the 1024-code steps, and the 8-code and
   band steps with the supply pushing), one ngspice session each. At tt on 564a337 it took 2.6
   minutes and 4.6 CPU-minutes a condition against 4.3 and 4.4. The range, fine step and pushing
   did not move beyond 0.03%, and dac_settle_lsb read 0.045 against 0.036, as the band table's
   guesses moved the 800 MHz code from 964 to 965 and the 8-code steps with it. The planted band
   fault still fails band_overlap (-102.92%, a patched copy at tt). The loop bench's
   characterisation was cut as the note above says.

The model bench took 12.5 CPU-minutes at tt against its 10, with its runs after the band table in a chain (db273c6)
   Cause: the model bench took 4.8 minutes and 12.5 CPU-minutes at tt, with the loop bench
   beside it for its last two minutes (db273c6). Its longest chain was the band table (1.5 minutes), the table about the target
   (2.1) and the code step (1.0), which waited for the table's 800 MHz code. The table about the
   target was read at a 200th of a period, although the model takes from it only its shape
   between the band table's codes. The noise bench read each code's gains to vn and vp at the
   truncation error's own step, about 160 points a cycle where a 50th was asked, and its kicked
   runs on the default solver. In a whole run the loop bench, the longest, started only when the
   dco bench's five runs had left their cores, while the model bench's three runs took the rest.
   Fix: the table about the target is read at the band table's hundredth of a period for the
   model (the loop bench keeps its transistor deck's fixed step), the gains at a fixed hundredth
   (trtol 1000: within 0.25% of a 400th, as before, in 70% of the time), and the kicked and
   unkicked runs on KLU (phase noise within 0.01 dB of the default solver's, at tt). The code
   step runs beside the table about the target, about the 800 MHz code of the band table's three
   codes, and the start beside the detector. The model bench runs at nice 10, so that in a whole
   run its simulations take the cores that the dco and loop benches leave. On 37618e6 at tt on an
   idle machine it took 3.2 minutes and 11.1 CPU-minutes, still over 10. On dc23fe6 the model's
   table about the target skips 10 ns instead of 20 (its shape moved by at most a tenth of a
   code and its frequencies by 4 ppm at tt), and the bench took 3.2 minutes and 10.7 CPU-minutes
   at tt alone, still over 10. The figures moved: at
   tt jitter 11.40 to 10.83 ps, limit cycle 19.69 to 19.80 ps, bandwidth 3.46 to 4.06 MHz and
   ring phase noise -97.45 to -98.30 dBc/Hz; at ss 12.83 to 13.08 ps, 18.98 to 18.59 ps, 3.09 to
   3.01 MHz; at ff 9.36 to 9.63 ps, 20.47 to 20.29 ps, 4.38 to 4.32 MHz. The kicks are placed
   from the measured period, so a 0.07% change in it moves them along the cycle, and the main
   inverters' noise through the ISF's ten samples a group moved by 0.75 to 1.3 dB; the
   bandwidth with the noise on moved by up to 17% with the noise and the code step (3.82 MHz at
   tt with the step still about the table about the target). Both say how far these estimates
   resolve, not a change in the circuit.
   The loop bench now starts its transistor run as soon as the table about the target gives the
   lock code, about a minute before its characterisation ends, and takes the detector's offset
   from the parameter file at its first decision. On 37618e6 the transistor run started 1.1
   minutes in, against 2.35 before. With the code step about the band table's code, the settling
   run's DAC fit moved, and lock_pp_ps read 16.69 ps at tt against 14.36 (locked 16 of 16 and
   settled), 11.40 at ss and 11.25 at ff; peak_error_pct read 17.49, 26.48 and 23.03% (17.02,
   26.42 and 22.95 before) and settling_error_pct 4.00, 6.06 and 18.18%, as before.
   A first model run on this change stopped with "Usage: file" from the characterisation after
   all its measurements had ended. Its script had been edited while it ran, and bash reads a
   script as it goes, so the likely cause is a word of a comment read as a command at a moved
   offset. Benches are now run from a copy of the tree while it is edited, and the rerun on the
   same content passed.
   CI on a clean clone of 175d1e0 (a copy of the shared folder beside it, HOME empty) took 2452 s
   against 2754 on de4c917: the specification's run 1412 s against 1930, as the dco bench's five
   runs ended 3.5 minutes in and the loop bench's three runs took 17.0 to 20.2 minutes, while the
   model bench's niced runs took 17.5 minutes (its minutes key is 25); the faults 959 s against
   741, as the model fault's niced runs now yield to the band, divider and logic faults.

The model bench timed out at 25 minutes in CI (29ef9c3)
   Cause: at nice 10 the model bench takes the cores that the dco and loop benches leave, and its
   minutes key stayed at 25. In a CI run an hour after the one on 175d1e0 the host ran about 1.5
   times slower (the dco bench's runs took 6.2 minutes against 3.5, the transistor runs 21 to 24
   against 15 to 18), and the model bench's three runs were stopped at 25 minutes, before the
   model had printed any figure, so jitter, limit_cycle and bandwidth failed as not measured and
   CI failed.
   Fix: the model bench's minutes key is 60, as the loop bench's, about twice what its niced runs
   need on the slower host.

The transistor run started up to 0.9 LSB off its lock code (ss)
   Cause: the manual run loads the integrator at zero with the preset at the rounded lock code,
   while the held gear's code averages floor(I/8), 3.5/8 LSB below the preset. At ss on 8ef3b13 the
   integrator fell from 0 to -6 within five cycles, on top of a rise of 2.93 ps a cycle before the
   step.
   Fix: the harness starts the integrator at the lock code's fraction plus 3.5 eighths, forced on a
   falling edge between the load and the first update and then released.

An 80 ps step outlasted the transistor run at ss
   Cause: at ss's gain of 1.41 ps per LSB a cycle, 80 ps is about 28 of the held gear's
   proportional steps against 21.5 at tt, so the slew and overshoot took longer, and the response
   settled about 37 cycles after the step, one past the 36 that the comparison could read.
   Fix: the step is 22 proportional steps at the table's slope, so the response has the same shape
   in cycles at every corner (82.0, 61.8 and 78.8 ps at tt, ss and ff), and the run is read to edge
   68, the held gear's last code, 54 cycles after the step. The transistor responses settle within
   30% after 36, 31 and 31 cycles (5ff5061), so tt sits exactly at two thirds of the run.

A write to the filter's integrator from the harness stopped Verilator
   Cause: a nonblocking hierarchical write to filter.integral makes the variable multiply driven,
   which Verilator refuses (MULTIDRIVEN), and a force on a rising edge raced the $display of the
   row before.
   Fix: force and release on a falling edge between edges 5 and 9.

Measurement
-----------

The first unit tests passed with the phase error's sign flipped
   Cause: doctest::Approx adds an absolute margin near its epsilon, so any two times given in
   seconds compared equal.
   Fix: the tests compare times in ps or ns, and every mutation of edge, sign, factor, window and
   peak-to-peak now fails at least one test.

Crossing times were off by up to 11 ps on a generated trapezoid
   Cause: time steps of up to 170 ps against a 200 ps ramp, so the two samples around the threshold
   could straddle a corner of the ramp.
   Fix: the test signal uses steps below half the ramp time. Benches must keep the same limit.

The dco bench took about 9 CPU-minutes a corner against its budget of 5
   Cause: the runs about the 800 MHz code were meant to share one time step, so that the step error
   cancels between codes, but at reltol 1e-4 the truncation-error control cut the step to about
   8 ps and chose it afresh in each run (7055 steps where the fixed step gave 2591). Every ngspice
   run also printed its initial solution, and the driver started a grep for each of its lines,
   about 0.8 CPU-minutes in the dco bench and 1.2 in the characterisation.
   Fix: trtol=1000 holds the step fixed at 80 a cycle, the decks set noinit, and KLU takes the
   matrix (the same steps and iterations, 15% faster). The bench then took 4.5 to 4.6 CPU-minutes
   at tt, ss and ff on a loaded machine. The range and overlap figures did not move and the fine
   step moved by 0.7 kHz at most, while dac_settle_lsb read 0.041, 0.040 and 0.066 where it had read 0.024, 0.119 and
   0.082, the noise of the crossings in a 20-cycle window in both cases. A fixed step of 55 a cycle
   gave 0.13 LSB at tt.

A settling window of the dco bench failed at a code far below 800 MHz
   Cause: the windows are 20 periods of 800 MHz long, and a window was required to hold 18 cycles.
   At tt and -40 C the 800 MHz code of band 6 is 1271, so the step to 512 ends at 752 MHz, 18.8
   cycles a window, and one window held 17.
   Fix: the least count follows the final frequency of the step, and the run completes
   (dac_settle_lsb 0.043).

The characterisation's step run took extra 100 ns pieces at random
   Cause: the run stopped once two 50 ns windows agreed within a tenth of an LSB, about what a
   50 ns window resolves. At tt, after a change in rounding alone, the windows of the first piece
   read 802.5212 and 802.5097 MHz and those of the second 802.5157 and 802.5313 MHz, so the run
   took three pieces, about 2 CPU-minutes more.
   Fix: the windows must agree within half an LSB, which still catches a tail of the kind the
   oscillator once had (six LSB over 225 ns).

The model's overshoot missed the transistor run's at ss and ff, a fourth attempt (37618e6)
   Cause: the transistor run's codes of edges 9 to 54 at ss (its saved run on 37618e6), replayed
   open loop into the oscillator deck and into the model's oscillator from the same parameter
   file, parted by up to 6.3 ps over the 45 cycles, the deck ahead. The deck matched the table
   about the target at the table's own codes within 5 ppm, and its frequency at each held code
   matched that code read alone in the table's deck, which at fine 1438 to 1432 lay 11 to 18 ppm
   above the table's straight line from 1280 to 1440. The transistor ring ran within a few ppm of
   the deck over the replayed cycles (within 30 ppm cycle by cycle, about what the error's 1 ps
   over a 20 ns cycle resolves). The step run also put 800 MHz at the filter's centre, where the
   table read about 21 ppm more at ss, because the transistor run is not at its equilibrium at the
   step (its error moved 2.84 ps a cycle before it). Together these give the 35 ppm that the model
   ran slow after the step. Beyond the static part, each code change adds a lag of 0.2 to 0.7 ps
   (the deck behind the model for a bit switched on, ahead for one switched off), about the same
   for steps of one and four LSB and about a fifth of the static part over the response.
   Fix: the loop bench's characterisation reads the codes 10 below to 6 above the target's code in
   steps of 2 once its table is written (near_fine and near_hz in [target], which the model merges
   into the table, while the bench's lock code still comes from the table alone), and the step run
   takes the table's own frequency at the filter's centre (step --scale table). Rerun on the saved
   runs of 37618e6 with the same codes read in the table's deck, model_peak read 10.8, 1.1 and 5.0%
   at tt, ss and ff. The loop bench then read model_peak 10.81, 1.11 and 5.04% and
   model_settling 8.0, 0 and 0% (a88c94c at tt, 4cddf5e at ss and ff), with replay_phase_ps
   2.34, 0.45 and 6.51 ps over edges 12 to 30, two before the step to 16 after it. At tt each
   code change put the deck about 0.6 ps ahead whichever its direction, and at ff the deck ran 12
   to 25 ppm ahead at fine 846 to 843. A one-LSB step in that deck at ff (847 to 846 and back, 320 ns
   each, from the same parameter file) lagged the model by 0.8 ps stepping down and 0.5 ps
   stepping up, while 846, between the table's codes, read 10 ppm above their straight line and
   847 read 6 to 9 ppm below the table's own read of it, which is taken 20 to 30 ns after the start.
   So the parting at ff is static to within about 10 ppm, and the lag of a transition is below
   1 ps. The per-transition lag is not modelled. Note that the margin rests on the table's
   absolute frequency: on the saved runs, the table moved up by 10 and 20 ppm moved model_peak from
   11.9% to 2.5 and 31.4% at tt and from 24.5% to 6.8 and 10.5% at ss (before the codes about the
   target were read), as a shift of that size moves the limit cycle's phase at the step.
   A first form of the bench took the reference's edges for the replay from a wrdata at a pause
   after edge 31, so that the replay ran beside the transistor run's last cycles. The pause moved
   that run's later errors by about 0.1 ps at ss (31.55 to 31.46 ps at the peak), and at tt the
   run then stopped at its last time point with a time step of 2.5e-23 (63b8fff). The replay now
   runs once the transistor run has ended, from its phase table, beside the readouts and the
   model's comparison. Its deck took 1.6 CPU-minutes and the codes about the target 0.8 at ss,
   each run alone.

The replay deck stopped at its first code change, and then read code 1440 275 ppm slow (ss)
   Cause: the code bits were pwl sources, whose breakpoints fall between the fixed 20 ps steps, and
   ngspice stopped with a time step of 2.5e-23 at the first change. As b sources with pwl(time),
   which set no breakpoints, the bits ran on along their last ramp past their last point, so the
   xor outputs after a bit's last change reached 2.35 V or 0 V and the code in the deck was not
   the code in the table.
   Fix: every b source's table ends in a flat point at 1 s, and a test reads the bits' tables from
   a deck written without a run.

The eight phases missed the phase-spacing row by three to four times (schematic)
   Cause: each buffer's first stage (0.65/0.15 um nfet, 1.3/0.15 um pfet) sits on a ring node whose
   edge rises at about 2 V/ns, and the kit gives that nfet near 32 mV of sigma Vt, since its delvto
   carries factors in l, w and w*l (about three times Pelgrom's figure alone). The phases bench
   read 35.9, 47.3 and 29.2 ps at tt, ss and ff against 12 ps (mean plus 3 sigma of each sample's
   worst gap, 20 samples, `signoff sim signoff/magvane.toml phases --corner C` on a31a79d), and
   the worst gap's abs(mean) + 3 sigma over the samples was 42.2, 56.4 and 34.0 ps (gap 4 at each
   corner). Study decks at ss with mult= on every multi-finger device put the ring's own part
   near 4.7 ps and the buffers' near 53 ps, and a first stage of 3.6/7.2 um at 0.3 um gave about
   7 to 9 ps alone but slowed the ring by 7 to 20%.
   Fix: the first stage is 2.6/5.2 um at 0.3 um (four times the width, twice the length), its
   second stage 1.5 times, and the ring stage 1.5 times with the band unit 1.67 times (about
   11.9 fF) and the starving devices 1.67 times, so that the ring carries the larger gate at the
   same frequency. mult= stands beside m= on every kit device of several fingers. On the netlists
   of 26b4bc0 the phases bench reads 6.43, 7.34 and 5.74 ps at tt, ss and ff (20 samples; the
   worst gap's abs(mean) + 3 sigma 6.56, 7.58 and 5.74 ps, gap 6), and the dco bench 898.79 MHz
   at the top at ss and 454.02 MHz at the bottom at ff.

The band step's settling missed at ss once the band bank grew (26b4bc0 before its keeper fix)
   Cause: the band bank scaled up with the ring (switches 1.5 times, capacitors 1.67 times) grew
   bit 4's bottom plate by about 1.6 times while its minimum keeper stayed, so the plate's level
   after the band step of 16 settled more slowly: the dco bench read 0.987 LSB at ss and 1.138
   LSB at ss and -40 C in the first window 20 ns after the step, against 0.5 (0.129 and 0.077
   before the scale-up), with the later windows within 0.2 LSB.
   Fix: bit 4's keeper is twice minimum (0.84/0.15 um). The dco bench then read 0.091 LSB at ss
   and 0.083 at ss and -40 C, with the top at ss moving from 903.39 to 898.79 MHz.

A wrong sign in the ss transistor run from a detector flip outside the span read (26b4bc0)
   Cause: the characterisation read the detector's flip at four places of the edges on the loop's
   20 ps step grid, a quarter step apart, and took the aperture as the span of those flips (21.31
   to 23.59 ps at ss). On the new sizes the ss transistor run decided early at edge 63 with the
   divided edge 23.95 ps after the reference, 1.60 ps beyond the offset against a half aperture of
   1.14 ps, so lock_sign read 1 at ss (0 at tt and ff). The flip depends on where both edges fall
   on the step's grid, and four places sample that dependence coarsely.
   First fix, not enough: the flip read at eight places an eighth of a step apart (326b23e), of
   which the four earlier places are every other one, spanned 21.07 to 23.64 ps, and the rerun at
   ss decided the same way at edge 63, still a wrong sign.
   Cause, found next: the characterisation ran the divider at its test ratio of 4, and the
   transistor run divides by 16. A study deck outside the project (the detector deck of that run,
   three late decisions before the test) read the flip at ss at 23.2 to 23.4 ps at ratio 4 and
   24.4 to 24.5 ps at ratio 16, at two of the eight places.
   Fix: for the loop bench the detector is read with the divider at 16 (c87560c). The offset
   at ss moved from 22.35 to 23.53 ps with an aperture of 2.36 ps, and the loop bench read no
   wrong sign at tt, ss and ff.

The phases bench's top found no operating point with the divider counting (ss)
   Cause: with the divider free from time zero, 3 of 20 ss samples failed gmin and source stepping
   and then ran past the bench's time-out in the transient's operating-point search, from the
   divider's bistable state.
   Fix: div_rst is held asserted, which keeps out0's load as in operation, since the divider's
   clock buffer sits before its reset logic. At tt the 20 samples read 35.94802 ps held and
   35.94805 ps counting.

A frequency bound could not show a stale 800 MHz code under mismatch
   Cause: mismatch alone moves a sample's frequency at a fixed code by about 2% (785 to 844 MHz at
   tt), so a 2% bound failed good samples, and the dco bench's code is an interpolation that lands
   1.7% high with mismatch off at tt.
   Fix: the code table records a digest of the files that set the code and the bench refuses a
   table whose digest differs, while a 15% bound catches a wrong code.

The dco bench called a carry that stepped backwards met
   Cause: the fine step was read as an absolute value, and a carry whose step did not rise was
   only printed. A steps table with -120 kHz from 511 to 512 read fine_step_khz = 120.00 and
   failed nothing, while a non-monotonic carry gives the bang-bang loop a local wrong sign.
   Fix: the bench counts the carries whose step does not rise as carry_reversals, and the row
   fine_monotonic holds it at 0. The same table now reads carry_reversals = 2 (its zero step
   from 1535 to 1536 counts too). On a copy of a33cb68 that counted only steps below -1 GHz, the
   test dco_steps_reversed failed with "stdout was fine_step_khz = 120.00 carry_reversals = 0".
   At tt on 64b3b76 the bench read carry_reversals = 0 at 27, -40 and 110 C, and at 27 C its
   other figures were those of 26b4bc0 (dco bench, schematic).

The Icarus tests passed on unknown values
   Cause: the check task of seven testbenches took its value as int, which turns an unknown into
   0, so every check that expects 0 passed on X.
   Fix: the checks take integer and compare with ===, the range checks refuse an unknown, and
   the filter test's integrator sum and the clock gate test's sampled count are 4-state. On copies
   of a33cb68 the testbenches before the fix passed every check, and after it:

   ======================================== ================== ===========================================
   Copy                                     Test, failed       First message
   ======================================== ================== ===========================================
   cal_fail reset and cleared to X          calibration, 3/136 nearer band: no cal_fail: X, expected 0
   cal_fail reset and cleared to X          filter, 1/1700     status reset, step 16: X, expected 16384
   lol cleared to X                         lock, 2/32         ratio write: lol clears: X, expected 0
   lol cleared to X                         closed loop, 2/85  cold start: no lol: X, expected 0
   no_gain X where the gain is positive     fine solver, 1/14  half way: gain: X, expected 0
   ======================================== ================== ===========================================

   The lock and closed-loop tests read no cal_fail, hence the copy with lol. The clock gate test
   checks its own counters, which cannot be unknown, and no copy was run for it.

The tracking step's test followed the design's thresholds
   Cause: tracking_step_test built its stimulus and its expectations from the design's LONG_RUN,
   RAISE_ABOVE and LOWER_BELOW, so copies with other thresholds passed 53 of 53.
   Fix: the test pins them (8, 128 and 96) beside TARGET_STEP_FS. On copies of a33cb68, RAISE_ABOVE
   64 and LOWER_BELOW 40 failed 8 of 53 ("RAISE_ABOVE holds: 31, expected 30"), and LONG_RUN 5
   failed 8 of 53 ("runs of LONG_RUN lower: 30, expected 28").

An early band that never answered passed the characterisation tests
   Cause: the early-band sweep skipped every part of the table that gave no band, the whole table
   among them.
   Fix: the whole table (16 bands a chain) must give the whole table's band at every target of
   the sweep. A copy of a33cb68 whose early band gave no answer from 300 to 400 MHz passed every
   check before, and now fails the sweep alone at 20 targets ("target 388775417: no early band
   from the whole table, which gives 27").

CTest cases passed on any failure and on a wrong exit code
   Cause: eight cases marked WILL_FAIL passed on any non-zero exit whatever they printed, the two
   phase_noise output checks matched their output with PASS_REGULAR_EXPRESSION, which ignores the
   exit code, and ctest passed when it found no tests.
   Fix: those cases run through the measurement test runner, which now requires a failure's
   message where one is given, and the output checks compare the whole output and the exit code.
   ctest runs with --no-tests=error (in a folder without tests it exits 0 without the option and 8
   with it). On a copy of a33cb68 whose phase_noise worst exited 1 after its figures and whose
   logic_bench refused every file with its usage (exit 2), phase_noise_worst failed with "exit
   '1'", and the three logic_bench cases with "the failure printed usage: logic_bench PARAMS
   without" their message.

The logic power example passed from 0.1 to 10 mW
   Cause: the band allowed a factor of ten either way, since the logic changes.
   Fix: the example is held within 35% of 1.104 mW, its figure on 061f2ae, so a factor of 2
   either way fails. A copy of a33cb68 whose report read twice the power failed with "example
   run: '2.207432' mW, '3336' cells, not 1.104 mW within 35%", beside the report total and the
   flops, where the old band held 2.2 mW.
The eight phases ran at 53.6% duty, outside what a DDR clock may have (schematic)
   Cause: the buffers' first stage (2.6/5.2 um at 0.3 um) has its threshold below mid-supply on the
   ring's slow edge, so with the ring node near 49% duty its output was low, and the buffer's
   output high, for about 53.7% of the period. The phases bench read 53.66, 53.64 and 52.72% mean
   duty at tt, ss and ff (20 samples, `signoff sim signoff/magvane.toml phases --corner C` on
   26b4bc0), against the 0.47 to 0.53 of the period that the JEDEC DDR3 SDRAM standard allows for
   the average clock high time.
   Attempt (ec74a01, not in the product, see the note below): the second stage's pfet at 2 x 3.6 um
   (from 2 x 5.4), so each output rises later and falls sooner. On ec74a01 the bench reads 50.58 to 50.68%, 49.75 to 49.87% and 50.32 to 50.42% mean
   duty over the eight outputs at tt, ss and ff, and the new row duty_error (each sample's largest
   abs(duty - 50%), mean plus 3 sigma) 1.24, 0.89 and 0.99%. phase_spacing moved from 6.43, 7.34
   and 5.74 to 6.83, 7.96 and 5.89 ps. A 3:1 first stage at the same gate area also centred the
   duty, but study decks at ss (the same 12 seeds) put its spacing about 1.4 ps above the old
   buffer's, against about 0.5 ps for the second-stage skew.

The dco bench at tt stopped at the end of a transient on the centred buffers (ec74a01)
   Cause: each held-code run of the bench stops at the settle time plus 1.1 times its cycles at the
   guessed period, which is not a whole number of fixed steps. At tt on ec74a01 the carries
   worker's run at fine 511 reached its stop time less a rounding residue and ngspice failed with
   Timestep too small (1.95e-23 s, at vlevel_band4's branch), so the bench gave no figures at tt.
   The same runs passed at ss and ff, and on the buffers before, whose periods gave other stop
   times.
   Fix: a held-code run stops on a whole number of steps (64a287f and its correction 6c59849,
   since the first form also rounded the probe's stop, written as 20n, which awk reads as 20 s,
   and that run hung). `make phase-codes` then ran through at tt, ss and ff, with 295.475 to 1177.368 MHz, fine
   step 70.65 kHz and settling 0.067 LSB at tt, and the same 800 MHz codes.

The model's figures follow any change of its parameter file (tt, 061f2ae)
   Cause: the figures are worst cases and means over seeded runs of a bang-bang loop, and a run
   parts from its earlier course at the first decision that a change of the file flips. On the
   file that the model bench wrote at tt on 061f2ae, every band but the target band scaled by
   1 + 1e-9 moved track_step_mean from 18.6607 to 18.6717, and scaled by 1 + 1e-6 moved
   lock_time_us from 10.82 to 11.08 and lock_time_noiseless_us from 10.3 to 10.18. The main
   inverters' thermal entry at fine 256 raised by 0.01 dB moved jitter_rms_ps from 10.2094 to
   10.1297, bandwidth_mhz from 4.28188 to 4.30408, limit_cycle_pp_ps from 22.3995 to 22.3888 and
   lock_fine_low from 12 to 16. No figure can therefore keep its printed digits through a change
   of the characterisation that moves any value of the file.
   Fix: a shorter characterisation is judged by its parameter file, value by value against the
   resolution of its own read, and its figures against the scatter above. On dcddafa
   (`signoff sim signoff/magvane.toml model --corner tt`, schematic, model estimates) only the
   band table's slow bands moved, by at most 270 ppm, and every figure of model.txt kept its
   printed value but track_step_mean (18.6607 to 18.687): lock_time_us 10.82, jitter_rms_ps
   10.2094, limit_cycle_pp_ps 22.3995, bandwidth_mhz 4.28188, ring_pn_dbc -101.189, lol_events 0
   and lock_low_cycles 0 before and after. At ss only track_step_mean moved (22.55 to 22.5505),
   and at ff lock_time_us moved by one reference cycle (10.46 to 10.44) and track_step_mean from
   16.0222 to 16.0216.

The noise run's kicks could not be packed closer (tt, 061f2ae)
   Cause: in noise runs alone on the inputs of the model bench's tt run on 061f2ae, dropping the
   empty kick slot between kick groups, which cut the ISF runs from 89 to 80 cycles, moved the vn_branch parts of the [noise] table by 0.16 dB and the vp_branch parts by
   0.1 dB, because a rail kick read 2.1 cycles after the output group's last kick sees that kick
   still recovering. Ending the ISF runs at 86 cycles instead of 89, and the other codes' bias
   runs a cycle sooner, moved entries by 0.01 to 0.02 dB, most likely because the controls still
   drift over the run and the last cycle is the one sampled.
   Fix: the kick schedule and the run lengths stay. The probe session takes the gains at the
   800 MHz code beside the kicked run, which saves a session and left the [noise] table
   unchanged to the last digit.

The loop bench's detector took 53 runs from reset, 14.3 CPU-minutes a corner beside other runs (061f2ae)
   Cause: each of the eight places bisected its two flips with runs of four reference edges (a
   decision forced early, a test, a decision forced late and a test), and each run counted the
   divider from reset to its fourth divided edge, about 68 ns at the fixed 20 ps step. Only two of
   its four decisions were tests, and its first 25 ns held none. The transistor run waits at its
   first decision for the offset, and at tt under CI load the parameter file was written 12.9
   minutes after the bench began.
   Fix: each place is read from one run in which every divided cycle carries a decision. The run
   stops after each reference edge on a node that carries time, because a stop on time sets a
   breakpoint and a breakpoint moves the fixed step's grid. The next edge is then placed through a
   source altered while the run is stopped. A side is tested whenever the decision before it has
   left the latch on that side, and a decision is forced only where the open side is the other,
   so the first place takes 21 or 22 cycles and the others 11 to 14. Each side's bisection is
   unchanged, and the model bench keeps the serial runs at ratio 4 (320096e).
   The flip after a late decision depends on that decision by up to one cell of the grid. At place
   2 at tt, a test at 17.34 ps (placed) read early after a decision forced 1.25 ns away and late
   after a late test near the flip, so that flip moved by 0.195 ps. One flip of sixteen moved so at
   tt and four at ss. In the transistor run every decision follows one near the flip, as in the
   new reading.

   ===== ================= ================= ================= =================
   Place tt, serial (ps)   tt, cycles (ps)   ss, serial (ps)   ss, cycles (ps)
   ===== ================= ================= ================= =================
   0     17.745 / 17.748   17.746 / 17.747   22.462 / 22.618   22.460 / 22.616
   1     17.981 / 17.983   17.981 / 17.982   23.216 / 23.221   23.216 / 23.217
   2     18.468 / 18.663   18.468 / 18.468   23.952 / 23.956   23.953 / 23.955
   3     19.077 / 19.079   19.077 / 19.078   24.455 / 24.459   24.456 / 24.456
   4     19.355 / 19.358   19.357 / 19.358   24.547 / 24.740   24.742 / 24.742
   5     19.026 / 19.192   19.030 / 19.189   23.850 / 24.004   24.006 / 24.007
   6     18.447 / 18.444   18.447 / 18.448   22.928 / 23.094   23.094 / 23.095
   7     17.792 / 17.790   17.792 / 17.792   22.376 / 22.535   22.535 / 22.535
   ===== ================= ================= ================= =================

   Each entry gives the flip after early and after late, as the skew at the pins (schematic),
   from `signoff sim signoff/magvane.toml loop --corner tt` and `--corner ss` on 061f2ae (serial)
   and on 320096e (cycles). The offset, aperture and clock to q read 18.509, 1.612 and 269.7 ps
   serially and 18.497, 1.612 and 269.7 ps by cycles at tt, and 23.526, 2.364 and 385.7 ps against
   23.568, 2.282 and 385.6 ps at ss. At ss the serial reading's flip after early lay one cell
   below its flip after late at places 4 to 7, and the cycles read both alike, so the aperture
   narrowed by 0.082 ps. The detector and divider alone, from the characterisation's functions in
   a study script outside the project (without signoff's ngspice settings, which move single ss
   flips by up to 0.31 ps but gave the same flips at tt), took 11.3 and 6.8 CPU-minutes at tt
   (6.1 and 4.7 minutes of wall time with three place sessions) and 11.4 and 6.1 at ss (7.0 and
   3.8 minutes), each beside a loop bench, which inflates them by up to about a quarter.
   At tt the loop bench on 320096e shifted the transistor run's reference by 12 fs more, with the
   offset, and every code and decision of both loop runs was that of 061f2ae. The transistor run's
   error moved by at most 0.012 ps, so transistor_peak_ps read 37.618 against 37.619 and
   peak_error_pct 4.8747 against 4.8753%. Every other figure was identical (lock 12.91 ps, 16
   locked cycles, no count error or wrong sign, power 14.151 mW, replay 2.5479 ps, settling error
   3.125%). The bench took 29.6 CPU-minutes and 19.7 minutes of wall time against 38.3 and 29.1,
   the parameter file was written 4.2 minutes in against 12.9, and the first run had more load
   beside it (a load average near 23 against 6 to 10).
   At ss the two commits' benches ran beside each other. Every code and decision of both loop runs
   was again the same, with the transistor run's error at most 0.058 ps apart, so transistor_peak_ps
   read 23.085 against 23.096 and peak_error_pct 1.2848 against 1.2366%, and every other figure was
   identical (lock 10.864 ps, 16 locked cycles, no count error or wrong sign, replay 1.8773 ps,
   settling error 0%). The bench took 23.9 CPU-minutes and 15.4 minutes of wall time against 27.3
   and 17.1, and the parameter file was written 2.8 minutes in against 4.4. At ff, run the same
   way, the offset, aperture and clock to q read 16.149, 3.809 and 195.0 ps serially and 16.148,
   3.811 and 195.0 ps by cycles, every loop figure was identical (peak_error_pct 4.1172%), and the
   bench took 33.6 CPU-minutes and 23.6 minutes of wall time against 40.3 and 26.3.

The divider bench took 2.3 CPU-minutes at tt against its 2 (061f2ae)
   Cause: the count run, every ratio in one gear transient at a 25th of the top period, takes
   about 95% of the bench (133 of 140 s at tt), and it solved without KLU.
   Fix: the count run uses KLU, which cut a study copy's CPU by about a sixth with the same count.
   At tt the bench then read no count error in 1.96 CPU-minutes (fddf314, with only the loop's
   transistor run beside it), and 1.8 to 2.0 at tt, ss and ff beside other runs. The divider fault
   still fails it (12 count errors at tt on a patched copy).

The dco bench took 5.8 CPU-minutes a condition against its 5 (fddf314)
   Cause: at tt, 27 C, the two band workers took 77 s each for 64 runs of four cycles, and the
   carries and steps workers 106 and 78 s, 5.75 CPU-minutes in all with only the loop's
   transistor run beside it.
   Fix: the band sweep reads three cycles a run and the carries 32 (from 4 and 40). The 32-cycle
   period still resolves about 12 ppm against the 88 ppm of one fine step. On 287b978 the
   condition took 4.77 CPU-minutes, with the range at 295.411 to 1177.561 MHz against 295.475 to
   1177.368, the overlap at 59.65 against 59.68%, the fine step at 70.07 against 70.65 kHz,
   dac_settle at 0.070 against 0.067 LSB and the 800 MHz code unchanged (band 5, fine 1097). The
   phase code table made on it moved the codes at ss and ff by one LSB (1466 and 1046).

The centred buffers moved model_peak at ss to 35.39% (CI on 3de20fb)
   Cause: with the second stage's pfet at 2 x 3.6 um the loop bench's transistor run at ss locked
   at band 1 fine 1305 and stepped the reference by 58.4 ps at edge 14. Fourteen cycles after the
   step the transistors read an error of 24.619 ps and the model, started from the same state,
   24.465 ps, both inside the detector's aperture (offset 23.576 ps, aperture 2.186 ps, flips a
   0.156 ps grid cell apart). The transistors decided late and the model early, so the model's
   code turned one cycle later and its response peaked at 39.57 ps against 29.23 (model_peak
   35.39%, model_settling 16.13%). Every earlier cycle agreed within 1 ps. tt read 0.99% on the
   same buffers (loop bench on fddf314). The comparison is met only where no decision of the
   response falls inside the aperture, or where the model takes such a decision the transistors'
   way, and neither is built.
   Fix: the buffers are back to the 2 x 5.4 um pfet, on which model_peak read 1.24 to 1.28% at ss,
   and duty_error stands on the pending list with the centred buffers' figures. A duty fix that
   keeps the row needs the model's decisions inside the aperture to follow the transistors', or a
   response that stays clear of it, before the buffers change again.

The loop model drew a noiseless run's decision inside the aperture by a coin (second attempt at duty)
   Cause: the model takes a decision inside the detector's aperture at random, which stands for
   noise and metastability in the noisy runs. The step run set against the transistor run is
   noiseless on both sides, and a noiseless latch takes such an edge by its own threshold, which
   lies within the aperture about the offset. The coin took the ss edge of the note above, 0.89 ps
   after the offset, as early, against the transistors' late.
   Fix: in the step run alone (LoopOptions aperture_random off) a decision inside the aperture
   follows the divided level at the offset, and the run's log lists the cycles where that
   happened. A model test starts the step inside the aperture on either side of the offset, and
   fails with the coin. With the buffers centred again (second-stage pfet 2 x 3.6 um), the loop
   bench on the sources of 7c7e778 read model_peak 0.99, 2.09 and 10.31% and model_settling 0,
   0 and 3.45% at tt, ss and ff; the step run took decisions inside the aperture at cycles 38, 47
   and 54 after the step at tt, 14 and 50 at ss, and 33, 44 and 52 at ff. lock_pp_ps read 15.94,
   10.59 and 15.24 ps, power 14.04 mW at tt.

CI took 70.4 minutes on a clean clone of ad393dd against its 45
   Cause: signoff starts eight benches at once, and the loop's three corners, the dco conditions,
   the phases samples and the divider all ran at the same priority, each with several ngspice
   sessions of its own (the loop's characterisation up to six a corner, the dco bench two). The
   loop's transistor run, single-threaded and the longest path, started 6.7 minutes in at ff and
   took 40.6 minutes against about 16 alone, so the spec part took 2947 s. The model bench, already
   at nice 10, was starved behind the others and took 25 minutes a corner against 3 alone, and the
   DAC fault's three model runs again behind the band fault's dco runs (faults 1123 s).
   Fix: every bench but the loop runs at nice 10, so the loop's three corners take the cores they
   need and the rest fill what is left, and the faults share the cores equally. CI on a clean clone
   of 8976ed2 took 42.5 minutes and about 295 CPU-minutes: the loop's transistor runs started 1.7
   to 2.3 minutes in and ended 20 to 25 minutes in, the spec part took 1724 s and the faults 692 s.
   No figure moved, as priority changes no run.

The divider bench took 2.01 CPU-minutes at ff against its 2 (59220a4)
   Cause: measured alone at ss and ff once the budgets were read at every corner, the count run at
   ff, clocked at the ring's top of 1678 MHz, took 119 s of the 121. Its eight windows each held
   reset for 4 ns, about a tenth of the run.
   Fix: the reset is held 3 ns, which still leaves the ratio bits 1.9 ns to settle after they
   change 1 ns into the hold. The bench took 1.97 CPU-minutes at ff alone with count_errors 0,
   and divider_ratio_swap on a patched copy still read 12 errors at tt.

The first drawing of ring_core misses the range on its extraction
   Cause: the ring's schematic carried 31 fF of estimated wire a node and the plan allowed 4 to
   7.5 fF for the MIM bottom plates. The drawing, with each node on an equal 65.5 um trunk between
   vss shields, a tap of equal length from each of its two stages across the trunk channel and a
   spine through its bank, carries about 58 fF a node at band 0: 17 fF of wire to vss, 8 fF to
   the stage rails, 5 fF to vdd, 7 fF to other nodes and 14.8 fF from the plates to the substrate
   (7.9 fF of it from the bare plates), read by `make layout-caps`. The dco bench on the
   extraction (`signoff sim signoff/magvane.toml dco` at ss 110 C and ff -40 C, with ring_core's
   layout key and without the wire estimates, on the unmerged branch extract-trial, 0a32f30) read
   788.0 MHz at the top at ss (898.4 on the schematic) and 426.8 MHz at the bottom at ff (453.9), a
   ratio of 1.846 against the 1.858 that both ends need, and bench core read 789.09 MHz at ss
   against core_fmax's 800.
   Fix: not yet in the product. The extracted ring is not simulated by the magvane benches, and
   core_fmax at ss, the ring's LVS (its schematic keeps the wire estimates while those benches
   use it) and the range on the extraction stand on the pending list. Two resizings were run on
   the extraction with the dco bench alone in the same way (schematic and layout script changed
   together, DRC and LVS clean, on the unmerged branch ring2, the second at 3afe727), kept apart
   from the product until the other benches are run on them:

   - Starving devices 7.5 um (pfet, 20 fingers) and 5 um (nfet, 10 fingers), 13.6% wider, the
     band unit's sides 2.45 um (about 13.6 fF, 14% more) and node taps 0.3 um wide: 827.0 MHz at
     the top at ss and 409.0 MHz at the bottom at ff, a miss at ss.
   - The same with 24 and 12 fingers (36% wider): 882.5 MHz at ss and 449.9 MHz at ff, a ratio
     of 1.961, with the eight nodes within 0.88 fF and about 59.3 fF a node at band 0. Band
     overlap 36.8 and 44.5%, dac_settle and fine_monotonic met at ss and ff.

   Width is a weak lever on this ring: the top at ss rose only as about the 0.36th to 0.42nd
   power of the starving width and the bottom at ff as about the 0.52nd, so only the band unit
   and less fixed capacitance widen the ratio. Narrower spines, a wider trunk pitch, removing
   the shields or stopping the input taps at their own track saved at most 2.4 fF a node, and
   the last two broke the 1.5 fF match between nodes. The extraction also puts Magic's
   metal4-over-metal3 area capacitance (84 aF/um2) between each MIM's top and bottom plate,
   through the top plate that shields them, about 4 to 5% of band capacitance that the kit's
   MIM model (area and perimeter terms) does not leave room for: taking those capacitors out of
   the extracted netlist raised the bottom at ff from 450.6 to 471.2 MHz on the second resizing,
   so the unit must grow to about 2.52 um sides to hold 465 MHz without them.
