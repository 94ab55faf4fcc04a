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
       of W.
     - The logic bench's decision-pattern cases, with the lock detector in the RTL, and the loop bench's
       lock and locked_cycles rows at every corner. The model's lock_time is listed in signoff/pending.
   * - DR2
     - Gears on a fixed 8-cycle dwell leave the integrator wound up. A +4.9% residual locks after 5.4 us and
       a free-running divider leaves up to 77% of starts unlocked.
     - Serious
     - The divider is aligned on a reference edge (div_rst), the fine code is preset from the counted gain,
       gears 128, 32, 8, 2, 1 with Ki = Kp/8 shift after three sign changes within 16 to 48 cycles, and the
       integrator holds while the code is clamped.
     - The gears, dwell limits and clamp hold are checked by the filter test in Icarus, and div_rst by
       the logic bench. The model's cold-start sweep is built (lock_time) and listed in
       signoff/pending.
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
       write restarts calibration.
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
     - Not yet built, because ring_core is not drawn. Listed in signoff/pending under
       ring_core_layout and core_fmax_cold.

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
