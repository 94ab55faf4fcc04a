Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases
through the plan by reading and by iterating its loop equation, and ran no circuit simulation. Each finding
below was fixed in the plan, and no requirement was eased. The last column names the test or run that covers
the finding, or says plainly that it does not exist yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With two cycles of latency the tracking limit cycle lasts 10 to 12 cycles, so a 32-cycle window never
       holds the eight sign changes that the first lock rule asked for.
     - Serious
     - Lock needs four sign changes in 32 tracking cycles, no run longer than eight, and a count within one
       of W. Replaced by the slip-based rules of R5-1 and R6-1.
     - The logic bench's decision-pattern cases (dr1), which now lock on any pattern without a slip,
       and the loop bench's lock and locked_cycles rows at every corner.
   * - DR2
     - Gears on a fixed 8-cycle dwell leave the integrator wound up. A +4.9% residual locks after 5.4 us and
       a free-running divider leaves up to 77% of starts unlocked.
     - Serious
     - The divider is aligned on a reference edge (div_rst), the fine code is preset from the counted gain,
       gears 128, 32, 8, 2, 1 with Ki = Kp/8 shift after three sign changes within 16 to 48 cycles, and the
       integrator holds while the code is clamped.
     - The gears, dwell limits and clamp hold are checked by the filter test in Icarus, and div_rst by
       the logic bench. The model's cold-start sweep (lock_time) is met at every corner (R5-2).
   * - DR3
     - The binary band search keeps the bracketing band (851 MHz, +6.4%) instead of the nearer one, and
       cal_fail fires at an end band that could lock.
     - Serious
     - A sixth window compares the neighbour across the target, the fine span is 24%, and cal_fail needs an
       end band beyond its fine reach.
     - The logic bench's band-table cases (f(1) = 0.997 and f(0) = 1.064 of the target, 1% above band
       0's centre, 8% above band 0's maximum).
   * - DR4
     - A band step of 6.7% wider than the 512-code re-centring window bounces between bands 0 and 1 for ever.
     - Serious
     - The window is 512 to 1535 (12%), wider than the largest step (9%), and re-centring happens once.
     - Band steps are measured by the dco bench, and the logic bench sweeps the target across the band
       0/1 and 1/2 midpoints.
   * - DR5
     - After a ratio write from 15 to 16 the divided clock slips every 16 cycles and lock stays asserted for
       0.65 ms.
     - Serious
     - The frequency counter runs in lock and sets lol when a window is off by more than one, and a ratio
       write restarts calibration. The count is now judged by slips (R6-1).
     - The logic bench's case of lock at ratio 15, a write of 16, loss of lock and relock.
   * - DR6
     - A ring at -90 dBc/Hz drifts 5.6 ps rms a cycle, more than the proportional path corrects, giving 15.5 to
       19 ps total jitter.
     - Serious
     - The ring's budget is -96 dBc/Hz at 1 MHz at the worst code and corner, with up to 6 mW.
     - The model bench's jitter and bandwidth figures at every corner (11.5, 12.7 and 9.6 ps rms), after
       the DAC and bias noise on vn and vp was brought 2 to 4 dB below the ring's own.
   * - DR7
     - The integer fine code makes the limit cycle 9 D, 33.6 ps at the allowed 150 kHz step.
     - Serious
     - The fine step is held at 110 kHz or less at the worst code and corner.
     - The fine step is measured by the dco bench at every corner (73.7 kHz at tt, 68.3 kHz at ss,
       76.1 kHz at ff), and the model's limit_cycle figure sweeps the lock code's fraction in 1/32 LSB
       steps (19.8, 18.2 and 20.0 ps).
   * - DR8
     - The range was targeted at the wrong corners. The slow process is slowest cold and a starved ring is
       fastest hot at the fast process.
     - Serious
     - Rows range_high_cold and range_low_hot hold both crossings, and the typical schematic spans about 340
       MHz to 1.3 GHz.
     - The dco bench at both crossings in every signoff run.
   * - DR9
     - The transistor step run cut settling short and started at zero phase error.
     - Serious
     - The run starts 100 ps off and 16 LSB fast in a held gear (Kp = 8, Ki = 1) for 48 cycles, then tracks
       for 40.
     - Replaced by the two-run form of R3-6 and R4-1.

The minor findings (detector capture on the falling edge, a 16-bit saturating integrator, rail test armed
only in tracking, range checks on every register field, a sequencer that waits for divided-clock edges, 20
mismatch samples, the CI budget, the limit-cycle period of 10 to 12 cycles, and a divider duty of 45 to 55%)
are built into the logic and the blocks where they exist, and listed in signoff/pending where they do not.

Cases from the second review
----------------------------

A second review worked two further cases through the plan by reading, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The band search starts counting once the divided clock toggles, which happens long before the
       bias settles. At N = 10 with band 16 settling at 650 MHz, a window that covers the bias ramp
       reads 62 against a target of 80, the search takes the faster half, and later windows cannot
       return. The target ends over 20% away, beyond the fine reach, without cal_fail.
     - Serious
     - After pd falls the sequencer waits the worst-case bias settling time (already inside the 1.3 us
       budget) before the first count, and the model ramps the ring frequency from the measured bias
       start-up waveform.
     - The sequencer's bias wait in the RTL and the logic bench's slow bias ramp case.
   * - R2-2
     - No row holds the extracted ring at the slow cold crossing. range_high_cold judges the
       schematic ring, and core_fmax judges the extracted ring only at 110 C, so a layout 6% slower
       than the schematic can pass both and miss 800 MHz cold.
     - Serious
     - Once ring_core is drawn, its extracted netlist replaces the schematic in the dco, model, loop
       and phases benches, and the ring_core configuration gets a core_fmax row at the slow process,
       1.71 V and -40 C.
     - core_fmax_cold in ring_core's configuration: 802.36 MHz (core bench, extracted, 30afc94).
       The extraction has not replaced the schematic in the other benches, because the first drawing
       misses the range. Listed in signoff/pending under ring_core_layout.

Review of the first closed loop
-------------------------------

The first closed loop was reviewed from its netlists, benches, waveforms and CI run, with two short runs
on its netlists. The plan and the locked limits were changed as below, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - CI took 78 minutes with only the dco and loop benches, and would pass its 120-minute limit once
       the model, phases, flow and ring_core checks were added.
     - Serious
     - Two-run loop bench, the whole transistor loop as a make target, dco periods over 40 cycles, and
       each run saving only the vectors its bench reads.
     - Each bench's minutes and the CI wall time, stated with every landing.
   * - R3-2
     - The tracking gear inherited the held gear's integrator swing, so lock missed at ss and ff.
     - Serious
     - Gears step down one at a time.
     - The filter in the RTL and the logic bench. The settling run's lock rows are listed in
       signoff/pending.
   * - R3-3
     - After a code or band step the oscillator kept a 400 ns tail of up to 31.5 LSB at ss.
     - Serious
     - Cascoded DAC units on a stiff gate vc.
     - Row dac_settle in the dco bench at every corner and both crossings (0.024 LSB at tt, 0.155 LSB at
       the worst crossing, signoff sim dco on cc26fb8).
   * - R3-4
     - With 15 fF a node the schematic ring ran at 0.86 of the bare ring.
     - Serious
     - 25 fF a node and wider starving devices, 0.7875 of the bare ring at tt.
     - The dco rows at every corner and both crossings. core_fmax_cold waits for the drawn ring.
   * - R3-5
     - The oscillator moves about 106% per volt of supply.
     - Minor
     - The dco bench prints supply_pushing_pct_per_v and the datasheet gives it. The vdd-gated leg stays,
       because it carries the range over the crossings.
     - The dco bench's printed figure (103.5%/V at tt).
   * - R3-6
     - The held gear's step response never settled within 30% of its peak.
     - Serious
     - The transistor run starts in lock and takes a reference step in a fixed gear.
     - Rows model_settling and model_peak, met at every corner with the step run on the table's
       own frequency (signoff sim loop, a88c94c at tt, 4cddf5e at ss and ff).
   * - R3-7
     - At ss the loop never acquired, and the codes jumped from their reset values.
     - Serious
     - Every loop run holds its preset code from time zero, and a gear never shifts without sign changes.
     - The settling run at every corner and the logic bench's start 0.45 of a period off.
   * - R3-8
     - The 25.6 ps of lock_tt was the crest of an undecayed swing.
     - Serious
     - Each lock run prints locked_cycles beside lock_pp_ps.
     - Row locked_cycles in the settling run at every corner, and in make full-loop.

Review of the changed plan
--------------------------

One reviewer read the specification, the changed plan and the locked limits, and iterated the plan's loop
equation without circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - A 20-cycle transistor step run holds no settling time, and the lock code's fraction moves the step
       response by up to 67%.
     - Serious
     - About 45 cycles, and the model starts from the transistor run's own fine code and integrator.
     - Rows model_settling and model_peak, with the model started from the transistor run's code,
       integrator, decisions and error five cycles before the step.
   * - R4-2
     - The whole transistor loop needs 30 to 41 minutes to show 16 locked cycles.
     - Serious
     - Two-run form for lock and lock_tt, and the whole loop as make full-loop with recorded runs.
     - make full-loop, recorded in the datasheet. Its run at tt (48d2f17) locked at edge 150 of 176 with
       16 of 16 locked cycles. ss and ff are not run yet.
   * - R4-3
     - A forced shift at the maximum dwell hands a wound-up integrator downward.
     - Serious
     - A gear shifts only in its own limit cycle, with no forced shift.
     - The filter in the RTL, the logic bench's relock case and the model's lock_time row (listed in
       signoff/pending).
   * - R4-4
     - Only ratio 16 ever ran on transistors, so a swap of ratio0 and ratio1 would pass.
     - Serious
     - A divider bench at every corner through ratios 4 and 10 to 16 at the ring's top frequency.
     - Row divider_count at every corner, and the planted swap of ratio0 and ratio1 that it catches.
   * - R4-5
     - The slow cold top keeps margin only if the drawn ring keeps 0.69 of the bare ring.
     - Serious
     - Draw and extract the ring nodes and band switches first, and resize before finishing.
     - core_fmax_cold on the extracted ring, not yet built (ring_core_layout in signoff/pending).

The minor finding on wrong_signs is built into the loop bench, which compares each decision with the error
sampled at the same edge, against the detector's offset and aperture read under the transistor run's own
step and tolerance (row lock_sign, 0 at every corner on f8b174d).

Review of logic, model and corners, and of the plan changed for noise
---------------------------------------------------------------------

The first of these reviews ran the project's own model on the parameter files of the clean-clone CI
run on 2e0a992 and read the settling run cycle by cycle. In the second, one reviewer iterated the plan's
loop equation with noise, without circuit simulation. The model runs named below are `signoff sim
signoff/magvane.toml model --corner X`, at tt on a1313f8 and at ss and ff on b21adc9, whose only
difference from a1313f8 is the DAC step of the characterisation, which at tt stays where it was.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - Under its own noise the loop dropped lock about once every 20 us. Runs of equal decisions in
       tracking reach 28 to 47 cycles, against a lock rule of no run over eight and loss of lock at 16.
     - Serious
     - Lock and loss of lock by cycle slips, judged on the falling edge of ref, and by the code at a
       rail, with no rule on runs (Registers, Lock and loss of lock).
     - Rows lol_events and lock_low_cycles, 0 and 0 at tt, ss and ff over a million noisy cycles
       after the first lock at each of ratios 10 and 16 with auto_relock on, while the longest run in
       tracking reached 52 to 54, 63 to 64 and 41 to 44 decisions. The logic bench's noisy hold
       (10^5 cycles on the tt file, lock high throughout) and true-loss cases, and the planted bug
       logic_loss_equal_decisions, which fails that hold (1582 lock-low cycles).
   * - R5-2
     - Lock time was missed even with lock rules set from noise (17.5 us at tt, 16.5 us at ss).
     - Serious
     - The slip-free count runs from gear 2 on, so lock follows tracking at once. The first three
       band-search windows are half as long, the bias wait is 40 cycles from the slowest measured start
       (ss, 99.9% after 0.73 us), and gear 3 takes runs up to 16.
     - lock_time met at every corner: 10.86, 12.62 and 10.86 us at tt, ss and ff, worst over the
       1400 noiseless and 364 noisy grid starts and about 4300 random noisy starts at ratios 10 and
       16. The worst start at ss took 0.90 us of bias wait, 3.24 of band search, 1.66 of gain windows,
       6.80 in the gears and 0.02 to lock. The 12 us aim is met at tt and ff, not at ss, where
       another seed of the random starts at ratio 16 gave 13.30 us (a band move, the statistics
       command of the model on the same parameter file).
   * - R5-3
     - Two cycles of latency cost a third of the limit cycle and jitter, and one cycle lifts the
       bandwidth over 5 MHz.
     - Serious
     - The model compared two cycles as built with one cycle and a tracking Kp of 3/4 LSB. Two cycles
       are kept, see Latency below.
     - Rows jitter, limit_cycle and bandwidth at every corner, each the worst over the lock code's
       fraction.
   * - R5-4
     - At ff the lowest frequency (476 MHz) left no room for the lock sweep's 6%, and 45 of 1400
       noiseless starts at ratio 10 never locked.
     - Serious
     - The band unit is 7.1 fF (was 6.8 fF), and an end band keeps a solved code up to 256 LSB outside
       the range, clamped.
     - range_low 460.08 MHz at ff (dco bench, 2435a07), and lock_time at ff with every start locked.
   * - R5-5
     - The model overshoots the transistor loop at ss and ff (model_peak 26.5 and 23.0%).
     - Serious
     - The replay (R6-5) showed a static part: the table about the target ran 11 to 18 ppm under
       the ring near the lock code at ss, and the step run put 800 MHz at the filter's centre, 21 ppm
       off. The loop bench's characterisation reads eight more codes about the target, and the step
       run takes the table's own frequency.
     - model_peak met at every corner on the first lock logic and the 6.8 fF unit (10.81, 1.11 and
       5.04%, a88c94c and 4cddf5e), but on d8b1e26, with the slip-based logic and the 7.1 fF unit,
       25.76% at tt, not measured at ss (the transistor response did not settle within the run) and
       4.36% at ff. Listed in signoff/pending.
   * - R6-1
     - A count within one of W hides frequency steps of 1.5 to 3%, which the tracking gear cannot follow.
     - Serious
     - The count is exact: one divided edge in every cycle from falling edge to falling edge of ref.
     - The logic bench's steps in tracking at tt, noise off: +1, +2, +3 and -3% slip after 56, 29,
       20 and 20 cycles and set lol 2 cycles after the slip (1.16, 0.62, 0.44 and 0.44 us after the
       step). Steps of +0.3 and -0.3% do not slip in 3000 cycles (largest error 6.78 and 7.65 ns)
       and leave lock high. The rail cases set lol one cycle after fine reaches 2047 or 0, and a
       ratio write sets it at once.
   * - R6-2
     - A run-length rule checked against a million cycles would still fire about once an hour.
     - Serious
     - No run-length rule for loss of lock.
     - As R5-1.
   * - R6-3
     - A fractional Kp's bandwidth moves with the lock code's fraction.
     - Serious
     - Bandwidth and jitter are the worst over the fraction in 1/32 LSB steps.
     - bandwidth 4.11, 3.10 and 4.50 MHz at fractions 0.094, 0.063 and 0.094, and jitter 11.22, 13.54
       and 9.72 ps at 0.875, 0.313 and 0.469 (tt, ss, ff).
   * - R6-4
     - The range did not hold the lock sweep's 6% at either end.
     - Serious
     - The lowest frequency at ff at most 465 MHz and the highest at ss at least 864 MHz.
     - 460.08 MHz at ff and 885.67 MHz at ss (dco bench, 2435a07), with every dco row met at tt, ss
       and ff and at both crossings.
   * - R6-5
     - A one-LSB toggle figure would mis-state the DAC's charge in a step response.
     - Serious
     - Replay of the transistor run's codes open loop, and the charge per transition where the phases
       part.
     - replay_phase_ps at every corner, 2.88, 0.44 and 5.87 ps over edges 12 to 30 (loop bench,
       d8b1e26). Each code change adds a lag of 0.2 to 0.8 ps, measured in the replay and not
       modelled.

The minor findings: the count runs during the last gears (from gear 2), the gain windows are not
shortened, since at ratio 10 the two windows differ by only about eight counts at the slowest band,
and the half-cycle path is not built, since two cycles are kept. The steps of 0.3% do not slip, with
excursions of 6.8 and 7.7 ns against the 10 ns that a slip needs.

Noisy statistics
~~~~~~~~~~~~~~~~

The gear-shift test is sized from noisy cold starts of the model, each with the tuning table shifted
at random within plus and minus 6% and a random release phase, run until lock, over a million cycles a
ratio, and from the hold of a million cycles after a first lock (the model runs above, printed in the
bench's log). The longest visit to each gear and the longest run of equal decisions in it, worst of
ratios 10 and 16:

=====  ==================  ==================  ==================
Gear   tt visit, run       ss visit, run       ff visit, run
=====  ==================  ==================  ==================
0      89, 33              94, 34              83, 30
1      63, 23              65, 25              63, 22
2      77, 24              80, 25              64, 23
3      123, 34             153, 38             94, 32
4      24, 17              21, 21              23, 17
hold   52 to 54 (run)      63 to 64 (run)      41 to 44 (run)
=====  ==================  ==================  ==================

Gear 4's line is tracking until lock, and the hold line the longest run over a million tracking
cycles. About 2100 to 2200 starts ran a ratio at each corner and none failed to lock within 3000
cycles. In gear 3 runs over 16 decisions made up 1003 to 1422 of about 6600 to 6900 sign changes,
and with its first limit of 8 about half its runs were over it (Design failures, Logic). No gear
stalls: the longest visit is 153 cycles, in gear 3 at ss.

Latency
~~~~~~~

Both choices were first compared with the first lock rules and the 6.8 fF band unit, in the model at
273bf74 on the parameter files of the clean-clone CI run on 2e0a992. For one cycle the logic was changed outside the RTL: the falling-edge capture of the decision
feeds the filter directly, and the tracking gear's proportional step of 12/16 LSB goes through the
tracking integrator's carry (residue, widened to sixteenths). Kp = 12/16 puts ff's worst noisy
bandwidth near 4.5 MHz. At ff, 13/16 gave 5.59 and 5.23 MHz and 11/16 gave 3.50 and 4.19 MHz over
seeds 1 and 2. Jitter, limit cycle and bandwidth are the worse of seeds 1 and 2. The lock time is the
worst over the model's 1400 noiseless cold starts by the lock output as built. The tracking entry is
the worst time from rst_n rising to state 3 of register 4 over the 98 noisy cold starts, since the
first lock rules rarely locked under noise.

=========================  =====  ===================  ======================
Figure                     Limit  Two cycles, Kp = 1   One cycle, Kp = 3/4
                                  (tt, ss, ff)         (tt, ss, ff)
=========================  =====  ===================  ======================
jitter_rms_ps (ps)         15     11.18, 13.91, 9.83   9.48, 13.13, 7.58
limit_cycle_pp_ps (ps)     30     19.95, 18.92, 20.37  11.51, 10.05, 11.89
bandwidth_mhz (MHz)        5      4.19, 3.10, 4.48     3.31, 2.59, 4.56
noiseless lock time (us)   15     12.94, 14.58, 12.66  10.82, 11.58, 10.62
noisy tracking entry (us)  15     12.92, 13.06, 12.04  9.56, 9.84, 9.58
worst margin                      2.8% (lock at ss)    8.8% (bandwidth at ff)
=========================  =====  ===================  ======================

The margin is the distance to the limit as a fraction of the limit. Without the noiseless lock time,
whose rules were replaced, the worst margin of two cycles is 7.3% (jitter at ss) against 8.8%. Seeds 1
and 2 differ by up to 0.16 ps in jitter and 0.17 MHz in bandwidth, so that comparison alone lies within
the scatter of the seeds. At ff the starts at ratio 10 with the tuning table shifted by 3.5% or more
(48 noiseless and 4 noisy starts with two cycles, 41 and 3 with one) never reach tracking, because of
the range at ff (R5-4 and R6-4), and the ff lock rows are over the other starts. With one cycle and Kp = 1 LSB
the same runs gave limit cycles of 12.93 and 13.50 ps, jitter of 7.19 and 6.10 ps and bandwidths of
5.95 and 6.89 MHz at tt and ff, close to the review's figures at one fraction.

With one cycle the path from the falling-edge capture through the filter's adders to the code and
integrator registers has the low phase of ref, 9 ns at a 45% duty, instead of a whole period. After
synthesis by the kit's stock flow (no placement, tt library) that path takes 11.1 ns, 2.1 ns too long,
against 10.8 ns of a 20 ns period with two cycles. The filter should therefore compute both next codes
and integrators during the cycle and let the captured decision select between them, which leaves a
multiplexer in the half cycle. This is not built.

With the slip-based lock rules, the shorter calibration and the 7.1 fF band unit, two cycles give
jitter of 11.22, 13.54 and 9.72 ps, limit cycles of 19.79, 18.10 and 20.61 ps, bandwidths of 4.11,
3.10 and 4.50 MHz and lock times of 10.86, 12.62 and 10.86 us at tt, ss and ff (the model runs at
the head of this section). Their worst margin is 9.7% (jitter at ss), against 8.8% for one cycle
(bandwidth at ff), whose bandwidth depends on the tracking loop and not on the lock rules or the lock
time. The loop therefore keeps two cycles, and the filter's path has the whole reference period.

Review of lock under noise
--------------------------

This review ran the project's model on the parameter files of the clean-clone CI run on 8ef3b13, and
read the settling and transistor runs' phase tables cycle by cycle. The model runs named below are
`signoff sim signoff/magvane.toml model --corner X` on 02daae9, whose parameter files are byte for
byte those of 8ef3b13, and `magvane_model figures FILE --step-rule RULE` on be19368 for the held
rules, on the same files. The loop runs are `signoff sim signoff/magvane.toml loop --corner X` on
5ff5061.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7-1
     - The jitter row was taken at one code, fine 512, with one seed a fraction. The loop holds lock
       over the whole band, calibration leaves the code anywhere from 512 to 1535, and temperature
       moves it further. At ss, with Kp at one LSB, the jitter reached 15.67 ps at fine 1807.
     - Serious
     - Jitter, limit cycle and bandwidth are the worst over every code the loop holds lock at
       (fine 16 to 2027 or 2031, each run keeping 8 codes from the rails) and over the fraction, each
       jitter point from three seeds (Loop model).
     - Rows jitter, limit_cycle and bandwidth at every corner, each printed with its worst code and
       fraction: jitter 11.48, 12.81 and 10.62 ps (fine 16 at every corner), limit cycle 24.88,
       28.79 and 23.22 ps (fine 256, 64 and 96), bandwidth 4.35, 4.26 and 4.36 MHz (fine 512, 16
       and 16) at tt, ss and ff.
   * - R7-2
     - No fixed tracking step serves every code and corner: the phase step of one LSB falls from
       2.5 to 1.2 ps over the band, and the ring drifts about 4 ps rms a cycle, so a step of one LSB
       slews at the top of the band (15.67 ps at ss) and two LSB put the bandwidth over 5 MHz.
     - Serious
     - The tracking step adapts in sixteenths of an LSB from the share of decisions that extend a
       run beyond eight, within 12 to 40 sixteenths, seeded from the calibration's gain
       (Registers, Tracking step). Chosen over the simpler rules in the table below.
     - The model rows as in R7-1, with the step's range over the two million noisy cycles after the
       first lock: 14 to 24, 17 to 27 and 12 to 23 sixteenths at tt, ss and ff. The logic bench's
       adaptation cases (runs of 200 raise the step to its bound, alternation lowers it to its
       bound, adapt clear holds it), its drift of the table over the whole code range (lock held
       from fine 26 to 2046 with the step between 12 and 23, lol one cycle after fine reaches 2047),
       its seeds of calibrated starts, and the planted bug logic_adapt_inverted, which fails the
       four adaptation cases.
   * - R7-3
     - A met comparison row went back on the pending list. At ss the transistor run started about
       0.9 LSB off its lock code and drifted about 3 ps a cycle before the step, and the response had
       not settled by the run's last edge, so neither comparison row had a figure.
     - Serious
     - The transistor run starts at the lock code with the integrator at its fraction, the step is
       22 of the held gear's proportional steps at the table's slope, and the run is read to edge
       68, 54 cycles after the step.
     - model_settling met at every corner (13.9, 3.2 and 3.2%), and model_peak measured at every
       corner (23.8% at tt, missed, 7.1% at ss and 4.7% at ff), with the transistor responses
       settled within 30% after 36, 31 and 31 of the 54 cycles (5ff5061). On the ring sized for phase
       spacing (c87560c) model_peak is met at every corner (4.88, 1.24 and 4.12%) and has left
       signoff/pending; model_settling reads 3.12, 0 and 0%.
   * - R7-4
     - Phase spacing missed by four times on the schematic: the worst adjacent gap's abs(mean) +
       3 sigma was 54.4 ps at ss and 41.7 ps at tt against 12 ps, from the buffers' first stage
       (0.65/1.3 um at 0.15 um), whose Vt mismatch the kit scales up for small devices. A first
       stage four times as wide slowed the ring by about 6% at the same code.
     - Serious
     - The phases bench on the schematic (the top cell, 100 fF loads, 20 fixed-seed samples a
       corner at the corner's 800 MHz code), and the first stage 2.6/5.2 um at 0.3 um with the ring
       stage 1.5 times and the band unit 1.67 times, so that the range holds (Phase spacing in
       the datasheet).
     - phase_spacing at every corner on 26b4bc0: 6.43, 7.34 and 5.74 ps at tt, ss and ff (mean plus
       3 sigma of each sample's worst gap; the worst gap's abs(mean) + 3 sigma 6.56, 7.58 and
       5.74 ps). The 200-sample run at ss (make phases-ss-200 on 326b23e): met, 6.65 ps (mean 3.37 ps and sigma 1.10 ps of the 200 spacing errors, the largest 7.28 ps; worst gap, gap 3, at 6.35 ps), 62 CPU-minutes (20 minutes wall at 4 cores). The range on the same netlists: 898.79 MHz
       at ss and 454.02 MHz at ff. On the extraction: not run, as the first drawing misses the
       range.

Tracking step
~~~~~~~~~~~~~

A study on the loop model ran fixed steps of 12 to 40 sixteenths at ten codes of the band at each
corner, with three seeds at four fractions a point, on the logic of e255499 with the step written by
the study's own controller, which stood in for the adaptation before the logic had it (the study
tool at 969abd6, on a branch not merged into this history, since the logic's adaptation replaces
its controller). Every candidate statistic of the decisions
(runs beyond 4 to 16, the share of equal decisions, the sign changes) held the noisy bandwidth
within 2 to 5% over the codes and corners once its target put the worst at 4.3 MHz. Runs beyond
eight were chosen because one window of 256 decisions measures them with the least spread, and a
share of 0.22 serves all three corners. The step that the adaptation settles at spans 14 to 30
sixteenths, which the bounds of 12 and 40 leave free. The worst codes for jitter are the lowest
ones at ss, whose ring is noisiest and whose jitter has a floor near 12.6 ps at any step, so no
statistic, target or bound gains more than about 0.05 ps there.

The simpler rules were run through the same figures. The seed alone holds the calibration's seed,
with the gain taken exactly from the table, and a step fixed in phase sets each code's step from the
table's local gain for 2.08 ps a cycle, the best such step in the study.

=================================  =====================  ===================  =====================
Rule (tt, ss, ff)                  Jitter (ps)            Bandwidth (MHz)      Limit cycle (ps)
=================================  =====================  ===================  =====================
adaptation, as built               11.48, 12.81, 10.62    4.35, 4.26, 4.36     24.88, 28.79, 23.22
seed alone, exact gain             11.54, 13.63, 10.26    4.33, 4.11, 4.49     23.20, 24.79, 23.48
step fixed in phase, 2.08 ps       12.35, 14.47, 10.98    4.44, 4.26, 4.65     20.51, 20.43, 19.86
one LSB (16 sixteenths)            11.54, 15.67, 10.11    4.38, 4.01, 4.65     23.29, 22.64, 23.76
=================================  =====================  ===================  =====================

The step fixed in phase is worse than the seed alone at every corner, since the step that holds the
bandwidth is larger at the noisy low codes (about 2.9 ps a cycle at ss fine 32 against 2.2 ps at
fine 2016). The seed alone has the larger worst margin with the exact gain (9.1% against 4.0%), but
the calibration measures the gain from two counts of 7 to 12, so one count off in each window moves
the seed by up to about 25%. A seed 20% low at ss (14 sixteenths) gave 19.24 ps of jitter, over the
row, and one 20% high at ff (19 sixteenths) gave 4.89 MHz and a limit cycle of 29.02 ps. The
adaptation settles at its statistic whatever the seed, holds the bandwidth at 4.26 to 4.36 MHz at
every corner and follows the code as temperature moves it, so it is the rule built. Its cost is the
limit cycle at ss: 28.79 ps at the operating step (the noisy runs' mean, rounded up), and 31.41 ps
at the largest step that the noisy runs reached there, which the dither holds for one window of 256
decisions at a time. The jitter misses its 12.75 ps aim at ss by 0.06 ps.

Review of the plan for the drawn ring
-------------------------------------

One reviewer, who had no part in the plan, estimated from the netlists and the kit's mismatch and
capacitance figures, with no simulation. R8-2 is answered by the schematic's sizes and R8-1 by the
first drawing of ring_core; the noise bench on a flat ring (R8-3), the layout fault (R8-4) and
CI's time with the drawn ring (R8-5) wait for the extracted ring to hold the range, which
signoff/pending lists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8-1
     - At band 0 a ring node carried about 105 fF with 2.7 fF of margin to 864 MHz at ss, and the
       MIM bottom plates add 3 to 4.5 fF a node through the off switches, so the drawn ring would
       run near 849 to 861 MHz at ss, while ff's bottom had 1.1% of room. The plan held the cold
       crossing, not ss at 110 C.
     - Serious
     - ring_core is drawn by layout/ring_core.tcl and extracted, and its range is read on the
       extraction before the rest of the project takes it. The first drawing misses, so the ring's
       sizes and floorplan are being reworked (signoff/pending).
     - The first drawing (DRC clean, LVS matched against the schematic without its wire
       estimates): `signoff sim` of the dco bench on its extraction (branch extract-trial) read
       788.0 MHz at the top at ss and 426.8 MHz at the bottom at ff, a ratio of 1.846 against 1.858, and bench core 789.09 MHz at ss
       against 800. Each node carries about 58 fF at band 0 (17 fF of wire to vss, 8 fF to the
       stage rails, 5 fF to vdd, 7 fF to other nodes, 14.8 fF of plates to the substrate), against
       31 fF of wire and 4 to 7.5 fF of plates allowed. A resizing (starving devices 36% wider,
       band unit 14% larger) read 882.5 and 449.9 MHz there with the dco bench alone, and is not
       yet in the product (Design failures).
   * - R8-2
     - The buffers' first stage nearly spends the phase-spacing row alone: its 0.65/0.15 um nfet and
       1.3/0.15 um pfet give an adjacent pair's 3 sigma of 11.5 to 15 ps at ss before the ring and
       the worst of eight pairs (measured later as four times over, R7-4). Twenty samples bound
       sigma only within 1.37 times, the kit scales mismatch with mult and not m, and the dco bench
       loaded out0 alone.
     - Serious
     - Eight times the first stage's gate area, beyond the four times planned (2.6/5.2 um at
       0.3 um: four times the width and twice the length),
       mult= beside m= on every kit device of several fingers (ring_core, buffer, dac, bias), a
       design aim of mean plus 3 sigma of 8.8 ps on 20 samples, a 200-sample make target at ss
       (make phases-ss-200), and the phases bench with the divider's input on out0 and its dummies
       on out1 to out7 through the top cell.
     - phase_spacing at every corner on 26b4bc0 (6.43, 7.34 and 5.74 ps at tt, ss and ff, each
       under 8.8 ps) and the 200-sample run at ss on 326b23e: met, 6.65 ps (mean 3.37 ps and sigma 1.10 ps of the 200 spacing errors, the largest 7.28 ps; worst gap, gap 3, at 6.35 ps), 62 CPU-minutes (20 minutes wall at 4 cores).


Review of the sized ring and the CPU budget
-------------------------------------------

This review read a clean-clone CI run of ecffe5a (green, 25 of 28 specification items, 6 of 6
faults, 56.9 minutes and 312 CPU-minutes), timed the loop and model benches alone at tt, ran the
project's model on CI's parameter files, ran its own mismatch samples of the eight phases, and timed
the logic's placed database. R9-7 (the logic's slack at the slow corner) goes with the flow, which
signoff/pending lists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9-1
     - CI took 56.9 to 68.6 minutes against its 45, because the loop bench, the longest path, started
       13 minutes in behind the dco, model and phases rows, and its detector counted the divider
       from reset in 53 runs.
     - Serious
     - The locked limits list the loop's rows first. The detector reads each place from one run of
       many decisions. The model bench reads far bands for fewer cycles and takes the noise gains in
       the probe's session. The divider's count run uses KLU. The logic faults rebuild the logic
       bench alone. Each bench's CPU budget stands beside it in the configuration. On ad393dd CI
       still took 70.4 minutes, as the loop's transistor run at ff took 40.6 minutes beside runs of
       its own priority, so every bench but the loop now runs at nice 10.
     - Each bench's CPU-minutes measured alone (Configuration, beside each bench), and CI on a
       clean clone of 8976ed2: green in 42.5 minutes and about 295 CPU-minutes (spec 1724 s,
       faults 692 s), against 70.4 minutes on ad393dd; on 30afc94, with ring_core's configuration
       beside magvane's, 42.0 minutes and about 291 CPU-minutes (spec 1650 s, faults 745 s).
   * - R9-2
     - No circuit fault moved a row of the model: the DAC unit fault was caught at dac_settle.
     - Serious
     - dac_unit_diode_quarter is aimed at limit_cycle again, and the model bench's cost is
       budgeted for the fault's three corners.
     - The fault in CI on ad393dd: limit_cycle 53.59 to 60.29 ps at the three corners; a patched copy at tt on 061f2ae read limit_cycle_pp_ps 58.48
       against 30.
   * - R9-3
     - The buffers' outputs ran at 53.66, 53.64 and 52.72% duty at tt, ss and ff, outside the
       0.47 to 0.53 of the period that the JEDEC DDR3 SDRAM standard allows for the average clock
       high time.
     - Serious
     - A second stage with its pfet at 2 x 3.6 um (from 2 x 5.4) centres every output's mean duty
       near 50%, where a 3:1 first stage at the same gate area cost about 1.4 ps of spacing at ss.
       On its first try it moved model_peak at ss to 35.39%, because the model drew a decision
       inside the detector's aperture by a coin. The model's noiseless step run now takes such a
       decision on the divided level at the offset, as the noiseless latch does. The phases bench
       prints duty_error_pct.
     - Row duty_error in CI on 8976ed2: 1.24, 0.89 and 0.99% (mean plus 3 sigma of 20 samples, at
       most 2), every output's mean duty within 49.75 to 50.68%; model_peak 0.99, 2.09 and
       10.30% on the same run.
   * - R9-4
     - The drawn ring's range allowances were still the first ring's. MIM bottom plates add 4 to
       7.5 fF a node, and capacitance-only extraction reads fast.
     - Serious
     - Waits for the layout of ring_core (signoff/pending, ring_core_layout).
     - Not yet run.
   * - R9-5
     - The phase-spacing room at ss (1.46 ps to the 8.8 ps aim) was claimed by both the layout and
       the duty fix.
     - Moderate
     - The centred buffers took 0.62 ps at ss (7.34 to 7.96 ps), which leaves 0.84 ps for the
       layout against about 1 ps planned. The layout's share is checked by the eight nodes'
       extracted capacitances agreeing within 1.5 fF, once ring_core is drawn.
     - phase_spacing in CI on 8976ed2 with the centred buffers: 6.83, 7.96 and 5.90 ps at tt, ss
       and ff (schematic), against 6.43, 7.34 and 5.74 before on ad393dd. The layout's part is not
       yet run.
   * - R9-6
     - The ring's supply pushing (101%/V at tt, 144%/V at ss and -40 C) turns supply ripple above
       the loop's bandwidth into jitter, and no row covers it.
     - Moderate
     - None inside the specification's rows. A regulated ring supply is the first mode after the
       specification stands.
     - No run covers it. The dco bench prints supply_pushing_pct_per_v at every corner and the
       datasheet gives it.
   * - R9-8
     - Some of the project's own tests could not fail: Icarus checks that read an unknown as 0, a
       tracking-step test built from the design's own thresholds, a fine step read as an absolute
       value, an early-band sweep that skipped targets without an answer, WILL_FAIL cases passing
       on any exit, ctest passing with no tests, and a logic-power band of 0.1 to 10 mW.
     - Moderate
     - 4-state compares, pinned thresholds, carry_reversals with the row fine_monotonic at 0, the
       whole table's answer required, the failure cases through the project's failure runner with
       their messages, ctest --no-tests=error, and the example held within 35% of 1.104 mW.
     - Each test failing on a patched copy (Design failures, the notes on tests that could not
       fail).
