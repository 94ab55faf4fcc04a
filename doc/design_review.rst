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
     - Not yet built. Lock detection is listed in signoff/pending.
   * - DR2
     - Gears on a fixed 8-cycle dwell leave the integrator wound up. A +4.9% residual locks after 5.4 us and
       a free-running divider leaves up to 77% of starts unlocked.
     - Serious
     - The divider is aligned on a reference edge (div_rst), the fine code is preset from the counted gain,
       gears 128, 32, 8, 2, 1 with Ki = Kp/8 shift after three sign changes within 16 to 48 cycles, and the
       integrator holds while the code is clamped.
     - The gears, dwell limits and clamp hold are checked by the filter test in Icarus. The model's
       cold-start sweep is not yet built.
   * - DR3
     - The binary band search keeps the bracketing band (851 MHz, +6.4%) instead of the nearer one, and
       cal_fail fires at an end band that could lock.
     - Serious
     - A sixth window compares the neighbour across the target, the fine span is 24%, and cal_fail needs an
       end band beyond its fine reach.
     - Not yet built. Band search is listed in signoff/pending.
   * - DR4
     - A band step of 6.7% wider than the 512-code re-centring window bounces between bands 0 and 1 for ever.
     - Serious
     - The window is 512 to 1535 (12%), wider than the largest step (9%), and re-centring happens once.
     - Band steps are measured by the dco bench. The logic-bench sweep is not yet built.
   * - DR5
     - After a ratio write from 15 to 16 the divided clock slips every 16 cycles and lock stays asserted for
       0.65 ms.
     - Serious
     - The frequency counter runs in lock and sets lol when a window is off by more than one, and a ratio
       write restarts calibration.
     - Not yet built. Loss of lock is listed in signoff/pending.
   * - DR6
     - A ring at -90 dBc/Hz drifts 5.6 ps rms a cycle, more than the proportional path corrects, giving 15.5 to
       19 ps total jitter.
     - Serious
     - The ring's budget is -96 dBc/Hz at 1 MHz at the worst code and corner, with up to 6 mW.
     - Not yet built. The model bench is listed in signoff/pending.
   * - DR7
     - The integer fine code makes the limit cycle 9 D, 33.6 ps at the allowed 150 kHz step.
     - Serious
     - The fine step is held at 110 kHz or less at the worst code and corner.
     - The fine step is measured by the dco bench at every corner. The model's fraction sweep is not yet
       built.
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
     - The loop bench runs that start. The model run of the same start and the comparison are not yet built.

The minor findings (detector capture on the falling edge, a 16-bit saturating integrator, rail test armed
only in tracking, range checks on every register field, a sequencer that waits for divided-clock edges, 20
mismatch samples, the CI budget, the limit-cycle period of 10 to 12 cycles, and a divider duty of 45 to 55%)
are built into the logic and the blocks where they exist, and listed in signoff/pending where they do not.

Cases from the second review
----------------------------

A second review worked two further cases through the plan by reading, without simulation. Both
concern parts that are not built yet, so neither could be simulated, and each is listed in
signoff/pending.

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
     - Not yet built. The rule is written into the logic's description (Registers, Not yet built),
       and the case is listed in signoff/pending under sequencer.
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
