Loop model
==========

The loop model (model/, C++17) is an event-driven simulator of the whole PLL around the logic. The
logic is the RTL itself, built by Verilator from the file list RTL_SOURCES in rtl/rtl.mk, so a
change to the RTL rebuilds the model. The analog blocks are replaced by their measured behaviour at
one corner, read from a parameter file that the block benches write at that corner. The model runs
cold starts, calibration and long tracking runs that would take hours on transistors, and prints
the model rows of the specification.

Every figure the model prints comes from the model. Figures that depend on device noise
(jitter_rms_ps, input_jitter_ps, bandwidth_mhz, ring_pn_dbc and oscillator_pn_dbc) are
estimates, because the noise of the parameter file is itself an estimate
from simulated sensitivities and device noise.

Events
------

Time is kept in seconds as a double. The simulator always takes the earliest pending event:

=====================  =======================================================================
Event                  Action
=====================  =======================================================================
ref rising edge        the logic is clocked, its outputs are read, a register write (if queued)
                       is applied on this edge, and the detector's decision is scheduled
ref falling edge       the logic is clocked on the falling edge (decision capture)
decision               the detector's output reaches the logic's early input, clk_to_q after
                       the ref rising edge
oscillator edge        the divider advances one state, and a change of div is scheduled
                       delay_ps later
div change             div is driven into the logic (its frequency counter)
noise update           a new fractional frequency error is drawn, once a reference period
=====================  =======================================================================

The reference edge k lies at (k + 1)/f_ref plus an optional phase step, a sine phase modulation and
any shift that a run applies. The logic is clocked through its ports only. The model writes the
filter's base code and integrator through public signals (by VPI) when a run must start from a
given state, and the RTL is therefore verilated with --public-flat-rw.

The logic's output delays are not in the parameter file. The code is taken to change on the ref edge
itself, which the DAC delay (measured from that edge) already covers, and div_rst is taken to change
on the ref edge.

Oscillator
----------

The oscillator phase φ (in cycles) is integrated from its frequency

   f(t) = B(t) · [ f_0 + Σ_k Δf_k · (1 − r(t − t_k − d)) ] · (1 + y(t))

where f_0 is the settled frequency before the first pending code change, Δf_k is the change of the
code's settled frequency at the ref edge t_k, d is delay_ns of the [dac] table, r is its remaining
fraction (1 before the step starts, linear between the table's points, held at its last value
after them), B is the bias start-up fraction after pd falls, and y is the fractional frequency
noise. Successive code changes superpose, and a band change takes the same response as a fine
code change. Between breakpoints (table points of every pending step
and of the bias, and noise updates) f is at most quadratic in t, so the phase is integrated exactly
by Simpson's rule and an oscillator edge (φ crossing an integer) is found by Newton iteration on the
cubic phase. B is zero while pd is high, so the ring does not run.

The settled frequency of a code is the tuning table at (band, fine). The [tuning] table gives every
band at a few fine codes, and the [target] band is measured finely. Between two tuning points x_i
and x_(i+1) a band follows the target band's shape:

   f(b, x) = f(b, x_i) + s(x) · (f(b, x_(i+1)) − f(b, x_i)),
   s(x) = (T(x) − T(x_i)) / (T(x_(i+1)) − T(x_i))

where T is the target band, linear between its points. The whole table can be multiplied by a
scale, which moves the target between bands (cold-start sweeps) or puts the target at a chosen
fractional code (tracking runs).

Divider and detector
--------------------

The divider is the state machine of the divider netlist, clocked by oscillator rising edges: a
4-bit down counter that reloads N after state 1 (N = 16 loads 0), registered compares with N/2
and N, and an output flip-flop set one edge after the count N/2 and cleared one edge after the
count N. While div_rst is high the counter reloads N/2 every edge and div is low. div_rst is
synchronised by one flip-flop on the oscillator clock, so after div_rst falls the first rising
edge of div comes on the third oscillator edge, and then every N edges, high for N/2 (rounded
down). The measured duty then places the falling edge round(high_fraction · N) oscillator edges after
the rising one. Each change of div follows its oscillator edge by delay_ps. The ratio is the
logic's ratio output, so calibration windows count at 4.

The detector samples div at t_ref + offset_ps. It decides early (div leads, the oscillator is
fast) when div is high there. When a rising edge of div lies within aperture_ps/2 of that instant
the decision is random, drawn from a generator seeded per run. The decision reaches the logic
clk_to_q_ps after the ref edge, which must be later than the sampling instant.

The phase error of a cycle is t_div − t_ref in ps for the rising edge of div nearest that reference
edge (within half a period). It includes the detector offset, so a locked loop sits near offset_ps.

Noise
-----

The [noise] table gives, at a few simulated codes, each source's 1/f² (thermal) and 1/f³ (flicker)
part of L(f) at offset_hz. At the code in use the parts are carried from the simulated codes as
follows.

* Flicker of the Vn branch follows the tuning-dependent dual-inverter equation ("Improved phase
  noise model for dual-inverter delay cell VCOs including the tuning voltage", section "Including
  the voltage tuning mechanism in the model"), in which the branch's flicker scales as
  ((V_DD − p·V_t)/(V_n − p·V_t))² · f_0², summed over the N stages. The constant factors are
  absorbed in a gain, and p·V_t is fitted to the simulated codes by least squares on log L, searched
  in 0.5 mV steps from 0 to just below the lowest V_n. The Vp branch is carried the same way with
  its drive V_DD − V_p. V_n and V_p at the code in use are interpolated in the fine code between
  the simulated codes. A fit needs two different drives, otherwise the model fails.
* Every other part (the thermal parts, and the flicker of the main and latch inverters, the dac and
  the bias) is carried as L/f_0², interpolated in log against the fine code and held beyond the
  simulated codes.

The sum over sources sets two time-domain sources of fractional frequency noise y, drawn once a
reference period (T = 20 ns):

=================  ================================  ======================================
Part               L(f)                              y over one period T
=================  ================================  ======================================
thermal            L_th · (f_off / f)²               white, variance c/T with
                                                     c = L_th · f_off² / f_0²
flicker            L_fl · (f_off / f)³               S_y(f) = h/f with h = 2 · L_fl · f_off³
                                                     / f_0², from 17 first-order sections
                                                     spaced 3 a decade from 100 Hz to 25 MHz
=================  ================================  ======================================

c is the timing variance that the free-running oscillator accumulates per second. The ring's own
noise (ring_pn_dbc) leaves out the dac and bias sources.

Figures
-------

``magvane_model figures PARAMS`` prints one ``name = number`` line for each figure below, and logs
every run to standard error. The figures are computed by family, in the order of the sections
below, and the log gives each family's CPU seconds. A family that can't be measured (a run inside
the lock range that loses lock, a transfer that never crosses −3 dB, a cold start that does not
lock) prints none of the figures it names and says why, the other families still run, and the
command exits with status 1. A family that needs another's result (the code search needs the lock
range) fails with the same message when that result is missing.

The tracking families (phase noise, lock range, jitter, limit cycle and bandwidth) and the cold
starts (noisy statistics and lock time) take no result from each other. ``--families tracking``
and ``--families starts`` run one group alone, and the two together print exactly the lines of
one whole run, in the same order. The model bench runs them as two processes side by side.

Tracking runs
~~~~~~~~~~~~~

Lock range, jitter, limit cycle and bandwidth are measured in tracking runs at a lock code of the
target band (a fine code and a fraction in 1/32 LSB). The tuning table is scaled to put 800 MHz at
that code, divided by the last fraction of the bias start table (0.9993 at ss), because the model
holds that fraction once the table ends and the loop would otherwise sit about 10 LSB above the
code. The run is a manual start at ratio 16 straight in the tracking gear, so that no higher gear's
steps (128 LSB in gear 0) reach a rail near the ends of the code. The filter's base code is loaded
with the integer part and its integrator with the fraction in eighths of an LSB, the bias and
oscillator are settled, and the reference is moved at the first divided edge so that the next one
meets it at the detector offset.

The loop holds lock in a run as long as it stays in tracking, keeps the fine code off 0 and 2047,
raises no lol and has a divided edge near every reference edge. A run that does not stops at that
cycle. A run without a held step starts at the seed that a calibration of its scaled table would
leave (the logic's 1.907 ps over the phase step of one LSB between codes 512 and 1536, within the
reset bounds), held through register 7 while the manual run loads, and the register's reset value
is written back in tracking, so the step adapts from there as it does after a calibration. A noisy
run settles for 4096 cycles before it is measured. The seed lies below the step that the
adaptation settles at, and in the model's study the step rose to it within 14 windows of 256
decisions. The tracking step is read in every measured cycle, and the log gives each run's range of
step and fine code.

For comparisons, ``magvane_model figures PARAMS --step-rule RULE`` holds the step of the noisy runs
by another rule: seed (the calibration's seed, with adapt clear), fixed:K (K sixteenths) or phase:S
(the step that moves the phase by S ps a reference cycle at the code's local gain, over codes 8
below to 8 above it). The noisy statistics and the lock time are then not run, since the rule
applies to the tracking runs alone. The default, adapt, is the logic as built.

Code search
~~~~~~~~~~~

Jitter, limit cycle and bandwidth are each taken as the worst over the lock range and the lock
code's fraction. A family's value at a code is taken at fraction 0 (at every 1/32 LSB for the
limit cycle), and for jitter as the worst over the seeds. The search takes the lock range's two
ends and the multiples of 256 between them, then the two codes 128 either side of the worst code
so far, then 64 and 32. At the worst code jitter and bandwidth are then taken at every second
fraction in 1/32 LSB. The figure is the worst of every point taken, printed with its code and
fraction. One fraction in the search keeps a corner within its run time. The fraction's effect on
jitter and bandwidth is therefore taken at the worst code alone, and a code whose worst fraction
exceeds the figure while its fraction 0 does not would be missed.

Phase noise
~~~~~~~~~~~

==========================  ======  ==================================================================
Name                        Unit    Definition
==========================  ======  ==================================================================
ring_pn_dbc                 dBc/Hz  ring sources at 1 MHz offset on 800 MHz, the worst fine code from
                                    512 to 1535 of the target band
oscillator_pn_dbc           dBc/Hz  the same with the dac and bias sources
noise_band, noise_fine              the code of oscillator_pn_dbc
==========================  ======  ==================================================================

Lock range
~~~~~~~~~~

==========================  ======  ==================================================================
Name                        Unit    Definition
==========================  ======  ==================================================================
lock_fine_low,              code    the lowest and highest fine codes of the target band at which
lock_fine_high                      noisy runs of 65536 measured cycles hold lock at seeds 1, 2 and
                                    3, at fraction 0, with every run's fine code at least 8 codes
                                    from either rail
==========================  ======  ==================================================================

The codes are tested on the grid of multiples of 256 from 0 to 2047 (with 2047), and each end is
then bisected to within 4 codes. Every grid code between the two ends must hold, or the range
fails with that code. The guard of 8 codes keeps the ends clear for the further runs that the
searches take there, since a run's excursion from its code grows with the number of runs taken.
These runs are also jitter points.

Jitter
~~~~~~

==========================  ======  ==================================================================
Name                        Unit    Definition
==========================  ======  ==================================================================
jitter_rms_ps               ps      noise on, the phase of div against an ideal reference over 65536
                                    measured cycles, integrated from 10 kHz to 25 MHz (Welch, Hann,
                                    2^15 points, half overlap), the worst over the code search at
                                    seeds 1, 2 and 3
jitter_fine,                code,   the lock code, fraction and seed of that worst run
jitter_fraction,            LSB
jitter_seed
input_jitter_ps             ps      rms phase error at the detector in the same run
==========================  ======  ==================================================================

Every seed is used at every point, so that codes and fractions differ by the loop and not by the
noise drawn. One seed's figure scatters by about 1.3 ps, which is why each point takes three.

Limit cycle
~~~~~~~~~~~

================================  ======  ============================================================
Name                              Unit    Definition
================================  ======  ============================================================
limit_cycle_pp_ps                 ps      noise off, peak-to-peak phase error over the last 256
                                          cycles of 640, the worst over the code search with every
                                          fraction in 1/32 LSB at each code
limit_cycle_fine,                 code,   the lock code and fraction of that worst run
limit_cycle_fraction              LSB
limit_cycle_track_step            1/16    the tracking step held in that run
                                  LSB
limit_cycle_largest_step_pp_ps    ps      the same at the largest step of the noisy runs at each code
tracking_settle_cycles            cycles  the worst over the same runs of the cycles from the start
                                          until every error stays within the range of the last 256
                                          cycles widened by a tenth of it (at least 0.5 ps)
================================  ======  ============================================================

Each limit-cycle run holds the tracking step at the operating step of its code, the mean step of
the noisy runs at that code over their measured cycles, rounded up, so the figure is the
deterministic limit cycle at the step that the adaptation operates at. The same runs at the largest
step that those noisy runs reached give limit_cycle_largest_step_pp_ps, the worst over the same
codes and fractions, which the adaptation's dither holds for one window at a time. A code without a
noisy run takes one (seed 1, fraction 0) for
its step. The noiseless limit cycle at a fraction depends on the state the loop starts from. On
the model bench's tt parameter file at fine 512, the start straight in tracking and the earlier
start through the gears (e255499) differ by up to 2.5 ps at one fraction, and their worst over the
32 fractions is 19.4 against 19.8 ps.

Bandwidth
~~~~~~~~~

==========================  ======  ==================================================================
Name                        Unit    Definition
==========================  ======  ==================================================================
bandwidth_mhz               MHz     noise on (seed 1), the highest frequency at which the jitter
                                    transfer of a 1 ps sine phase modulation of the reference is at
                                    least −3 dB, the worst (highest) over the code search
bandwidth_fine,             code,   the lock code and fraction of that worst corner
bandwidth_fraction          LSB
bandwidth_noiseless_mhz     MHz     noise off, at the limit cycle's worst code, fraction and step,
                                    interpolated in log frequency between 15 points from 1 to 20 MHz,
                                    65536 cycles each after 256
==========================  ======  ==================================================================

The noisy corner is not taken from the whole list at every point. The first point starts from the
list's points at and above 4 MHz, and each later point from the point below the last corner and
the one above it. Gains are added outward one point at a time until the lowest is at least −3 dB
and the highest below, and the corner is interpolated as for the whole list, so most points take
two or three gains of 65536 cycles.

Noisy statistics
~~~~~~~~~~~~~~~~

==========================  ======  ==================================================================
Name                        Unit    Definition
==========================  ======  ==================================================================
lol_events                  count   rising edges of lol over a million noisy cycles after the first
                                    lock at each of ratios 10 and 16, auto_relock on
lock_low_cycles             count   cycles with lock low over the same cycles
hold_cycles                 cycles  the cycles those two counts cover
track_step_min,             1/16    the least, largest and mean tracking step over the cycles of
track_step_max,             LSB     those runs in tracking
track_step_mean
==========================  ======  ==================================================================

The statistics run cold starts at ratios 10 and 16, each with the table shift drawn from −6% to
+6% and the release phase from 0 to 1 (a seeded generator), until a million cycles have run at the
ratio, and log for each gear the cycles, visits, longest visit, longest run of equal decisions,
sign changes and runs over 8, 16, 24 and 32. The hold then runs one noisy cold start with
auto_relock to its first lock and a million cycles after it, and logs the same for tracking with
the phase error's rms and largest value and a histogram of the tracking step. A start of the
statistics that does not lock within 3000 cycles leaves lock_time_us out, naming the first such
start.

Lock time
~~~~~~~~~

==========================  ======  ==================================================================
Name                        Unit    Definition
==========================  ======  ==================================================================
lock_time_us                us      worst time from rst_n rising to the logic's lock output, over
                                    cold starts with calibration at every ratio 10 to 16, the tuning
                                    table scaled by −6% to +6% (25 steps, noise off, and 13 steps
                                    with noise on), and the oscillator phase at the div_rst release
                                    (8 phases, 4 with noise on), and over the noisy starts of the
                                    statistics. The bias ramps from the [bias] table after pd
                                    falls. A start that does not lock within 3000 cycles (60 us)
                                    leaves lock_time_us out.
lock_time_noiseless_us      us      the same over the noise-off starts
lock_time_noise,            N, %    whether the worst start had the noise on, and its ratio; for a
lock_time_ratio,                    grid start also its band residual (f(band, 1024)/target − 1),
lock_time_residual_pct,             table shift and release phase
lock_time_shift_pct,
lock_time_release_phase
lock_time_bias_us,          us      the worst start by phase: reset to the band search, the search,
lock_time_search_us,                the gain windows and fine code (with a band move), the gears to
lock_time_gain_us,                  tracking, and tracking to lock
lock_time_gears_us,
lock_time_lock_us
==========================  ======  ==================================================================

Run time
~~~~~~~~

On the parameter files that the model bench wrote on the schematic at 8ef3b13, the figures
command at 1f93d65 took these CPU seconds, three corners at once, with the tracking step adapting:

==================  =====  =====  =====
Family              tt     ss     ff
==================  =====  =====  =====
phase noise         0.0    0.0    0.0
lock range          21.3   23.3   20.5
jitter              24.9   25.5   24.5
limit cycle         4.6    4.2    5.4
bandwidth           33.2   30.5   29.1
noisy statistics    25.3   24.3   25.5
lock time           4.0    4.1    4.6
total               113.3  111.8  109.7
==================  =====  =====  =====

The host was shared, and the same family on the same file took up to 40% more or less from one
run to the next (ff's bandwidth 33 and 47 seconds). A noisy run of 4096 and 65536 cycles takes
about 0.33 s, and a noisy corner two or three of them.

Step response and comparison
----------------------------

``magvane_model step PARAMS --fine F --integral I --gear G --band B --ratio N --step-ps S --cycles K
--table OUT [--early D] [--pending Q] [--error-ps E] [--before P]`` repeats the transistor run's
reference step from the logic state and phase error that the loop bench reads at the first cycle
of its baseline. F is the fine code after that edge, I the integrator in eighths of an LSB, D the
decision that set F (taken two edges before), Q the decision taken one edge before, which the logic
applies on the next edge, and E the phase error t_div − t_ref at the first row in ps. The filter's
base code is F − ⌊I/8⌋ ∓ Kp(G), and without D it is F − ⌊I/8⌋. The table is scaled so that base +
I/8 gives exactly N·f_ref, which keeps the lock code's fraction of the transistor run. With
``--scale table`` it is scaled to the target table's own frequency at base + I/8 instead, and B must
be the target band. The loop bench takes this form, as its target table is read under the
transistor deck's numerics, and at the first baseline cycle the filter's centre lies anywhere in
the held gear's limit cycle, up to about an LSB from the lock code. The model
starts a manual run with gear G held (for 60 decisions, so P + K must not exceed 60), writes base
and integral and settles the oscillator.

The reference is then shifted at a divided edge so that the next divided edge, one divided period
at the oscillator's frequency later, meets the first row's reference edge at E (the detector
offset without E, and E must lie within a quarter of the reference period). Without Q this is the
first divided edge after the release. The logic takes no decision at the edge of the release, so
with Q the rows begin one edge later, at the second divided edge, and the detector's decision at
the edge before the first row is forced to Q. After P cycles (default 8) the reference moves S ps
later. The table has one row a cycle (cycle, error_ps, fine), with cycle 0 at the first edge after
the step.

``magvane_model compare MODEL_TABLE TRANSISTOR_TABLE --step-ps S`` reads two such tables (columns
cycle and error_ps, consecutive cycles, at least four before the step) over their common cycles.
For each, the baseline is the mean error before the step. The settling time is the first cycle
from which the error stays within 30% of the step size S of the baseline (it must settle at least four cycles
before the end), and the peak is the largest excursion past the baseline against the step (a later
reference lowers t_div − t_ref, so the overshoot has the sign of S). It prints settling_error_pct
and peak_error_pct in percent of the transistor figures, with both responses' figures beside them.

Replay
------

``magvane_model replay PARAMS --codes CODES --edges EDGES --origin S --settle S --table OUT``
drives the model's oscillator with a recorded code sequence and compares its phase with that of an
oscillator deck driven by the same codes. CODES has the columns edge, time_s, fine and band, one row
a reference edge at consecutive edges, each row holding the code that the logic set at that edge
and the first row the code held before. EDGES lists the deck's rising out0 edges (column time_s, as
``measure edges`` writes them). Deck times are the CODES times less S of ``--origin``.

The model takes the deck's frequency at the first code, read from the ``--settle`` time to the
second row, as its own there, and the deck's phase at the first row. It then changes the code at
each later row's time, as the loop model does at a reference edge, with the DAC's delay and
settling of the parameter file. At every row the deck's and the model's phases are read in cycles,
and their difference is printed in ps at the first code's frequency (positive with the deck
ahead). The command prints replay_phase_ps (the largest difference, unsigned), replay_signed_ps,
replay_last_ps and replay_start_hz, and writes one row a reference edge to OUT (edge, time_s, fine,
deck_cycles, model_cycles, difference_ps).

Characterisation
----------------

The characterisation bench reads the band table in six chains, one session each for the even and
the odd bands at fine codes 0, 1024 and 2047. A point is read after three cycles from the ring's
initial condition and averaged over two more, at reltol 1e-3 and a hundredth of a period. A band
whose chain read the band two above it below 70% of the target lies at least 20% below the target
at mid code, where calibration never keeps it, and is read for one cycle after two. The reset
codes (band 16, fine 1024) are always read whole, because the bias start is taken against them.
The noise run's probe session reads the 800 MHz code's frequency and then its control gains beside
the kicked run.

A change to these reads is judged by the parameter file and not by the figures' printed digits.
The figures are worst cases and means over seeded runs of a bang-bang loop, so any change of the
file moves some of them (Design failures, the model's figures follow any change of its parameter
file). On the file of the tt run on 061f2ae, these changes gave:

=======================================  ==================  ==================================
Change of the tt file                    Largest change      Figures moved
=======================================  ==================  ==================================
bands other than the target, × (1+1e-9)  1e-9 of each value  track_step_mean 18.6607 to 18.6717
the same, × (1+1e-6)                     1 ppm               lock_time_us 10.82 to 11.08
main thermal at fine 256, +0.01 dB       0.01 dB             jitter_rms_ps 10.2094 to 10.1297,
                                                             bandwidth_mhz 4.28188 to 4.30408
=======================================  ==================  ==================================

The short reads and the probe's gains were compared at tt with ``signoff sim
signoff/magvane.toml model --corner tt`` on 061f2ae and on dcddafa (schematic, model estimates).
Of the band table's 96 points 50 were read short, and they moved by at most 270 ppm (band 13 at
fine 0), inside the 400 ppm of the read's own numerics. Every other value of the file, the
[noise] table included, stayed to the last digit, and every figure of model.txt kept its printed
value but track_step_mean, which moved from 18.6607 to 18.687. The same two commits were run at ss
and ff. At ss 69 points were read short, by at most 320 ppm (band 10 at fine 2047), and again only
track_step_mean moved (22.55 to 22.5505). At ff, where the ring is fast and few bands fall below
70% of the target, 10 points were read short, by at most 93 ppm, and lock_time_us moved from 10.46
to 10.44 (its gears part from 4.64 to 4.62 us), one reference cycle, with track_step_mean from
16.0222 to 16.0216. In all three the rest of the file stayed to the last digit.

=====================  ========  ========
Figure                 061f2ae   dcddafa
=====================  ========  ========
lock_time_us           10.82     10.82
jitter_rms_ps          10.2094   10.2094
limit_cycle_pp_ps      22.3995   22.3995
bandwidth_mhz          4.28188   4.28188
ring_pn_dbc            -101.189  -101.189
lol_events             0         0
lock_low_cycles        0         0
track_step_mean        18.6607   18.687
=====================  ========  ========

The two runs took these CPU seconds, each beside other runs on the 8-core host (load 3 to 8),
the whole bench as user and system time of all its processes and each part as its sessions' own,
sampled every half second:

=====================================  ========  ========
Part                                   061f2ae   dcddafa
=====================================  ========  ========
band table, six chains                 231       194
noise run                              190       189
detector and divider                   100       99
code step                              83        83
table about the target                 63        63
start                                  59        59
whole bench, with the model's figures  874       831
=====================================  ========  ========

The whole bench took 770 and 726 CPU seconds at ss and 1090 and 1043 at ff, beside other runs
(load up to 12), and the band table's simulated time points fell by 17% at tt, 23% at ss and 3.5%
at ff.

Parameter file
--------------

The parameter file is TOML, written at one corner by the characterisation bench, with the [noise]
table appended by the phase-noise bench. Its first line is a comment naming the script that wrote
it. Frequencies are in Hz, and times in the unit in the key's name. A missing table or key, a row of
the wrong length or a value that is not a number makes the model fail with a message naming the
key. Nothing has a default. The step run is noiseless, so the step and compare commands read a file
without the [noise] table (the loop bench writes none), while the figures command refuses such a
file. A [noise] table that is present is checked whole by every command.

The step run settles the oscillator at the manual code of the target band, so it needs neither
the other bands' tuning rows nor the bias start. The loop bench's file holds the target band's row
alone, named by a band key in [tuning], and no [bias] table. The step command gives the same table
from it as from the whole file, while the figures command and the logic bench refuse it with an
error on tuning.band.

===============  ================  ================================================================
Table            Key               Content
===============  ================  ================================================================
(top)            corner            corner name
                 netlist           "schematic" or "extracted"
                 vdd, temp         supply (V) and temperature (°C)
[tuning]         fine              ascending fine codes, at least 0, 1024 and 2047
                 hz                32 rows (band 0 to 31), out0 frequency at each code of fine
                 band              the loop bench's file only: the target band, whose row is then
                                   the one row of hz
[target]         frequency_hz      the target (800 MHz)
                 band              the band used at the target
                 fine, hz          at least 9 ascending codes of that band, including the codes on
                                   either side of the target, and their frequencies
                 near_fine,        the loop bench's file only: codes 10 below to 6 above the
                 near_hz           target's code in steps of 2, read after the table, which join
                                   fine and hz in code order
[dac]            delay_ns          from the ref edge on which the code changes to the start of the
                                   oscillator's change
                 time_ns,          fraction of the final frequency step not yet taken, 1 at 0 and 0
                 remaining         when settled
[detector]       offset_ps         skew t_div − t_ref of the rising edges at which the decision
                                   flips from early to late
                 aperture_ps       skew range, centred on the offset, with no repeatable decision
                 clk_to_q_ps       ref rising edge to a settled output
[divider]        delay_ps          out0 rising edge that ends a count to the rising edge of div
                 high_fraction     div's duty
[bias]           time_ns,          oscillator frequency as a fraction of its settled value after pd
                 fraction          falls (0 while not oscillating), not in the loop bench's file
[noise]          offset_hz         offset of the tabulated L(f)
                 sources           source names, including vn_branch and vp_branch (dac and bias are
                                   not ring sources)
                 band, fine        the simulated codes
                 frequency_hz      carrier at each code
                 vn, vp            DAC outputs at each code (V)
                 thermal_dbc,      one row per code, one column per source, the 1/f² and 1/f³ parts
                 flicker_dbc       of L(f) at offset_hz (dBc/Hz)
===============  ================  ================================================================

tests/cases/params_synthetic.toml is a synthetic file for the tests (a linear tuning table with a
95 kHz step at 800 MHz, a 24% fine span and 9% band steps, and a ring near −96 dBc/Hz at 1 MHz),
generated by model/tests/synthetic_params.py.

Library
-------

model/loop_model.hpp declares magvane::LoopModel, the class that the self-checking logic bench
drives. It is built from a Params (load_params for a file, synthetic_params for a linear band table
whose rows a test may then change) and LoopOptions (noise, seed, table scale, release phase,
reference modulation). reset, write_register and read_register use the register map in
doc/registers.rst, run and run_until advance by reference cycles, and records() holds one
CycleRecord a cycle (decision, phase error, codes, pd, div_rst, lock, lol, cal_fail, status,
oscillator frequency and tracking step). set_filter_state, settle_oscillator, shift_reference,
step_reference and force_decision start a run from a given state. hold_track_step holds the
tracking step (sixteenths of an LSB) for the run that the next control write starts, and
track_step reads it. These two are the only places that know where the logic keeps the step,
which is the public signal track_step under magvane_logic, written and read by VPI. The tracking
runs of the figures are magvane::track (model/tracking.hpp), and the code search and lock range
are in model/code_search.hpp. The library is magvane_loop.

Tests
-----

model_tests (doctest, in ctest) checks the model against known answers: the parameter file's
failures (missing file, table and key, a garbled value, an unparsed line, a short row, a
non-integer band), the tuning shape, the divider's first edge, period and duty at ratios 4, 10,
13 and 16, the oscillator phase through a DAC step and the bias start, the integrated jitter of a
white-FM source against c/(2π²)·(1/f_1 − 1/f_2) within 5%, the flicker source's 1/f spectrum within
15%, the corner of a first-order loop against its analytic value within 2%, worst picks with
unequal values in both orders, the fitted p·V_t of the synthetic noise, the sign of the step
response, a start error of 35 and −20 ps read back within 0.5 ps at the first row with a pending
early decision lowering the second row's code by 2·Kp, the same step table at 12 starts from
tests/cases/params_tt.toml and from its loop bench form (tests/cases/params_tt_loop.toml, one
tuning row and no [bias]), that form refused by every reading but the step run's, the comparison's
settling and peak in both orders, a noiseless cold start that finds the
target band (and the faster neighbour when the table is 6% slow) and locks, and filter writes into
the right one of two models. For the figures' searches it checks the worst code of unequal values
in both orders, a worst planted between grid points (at 1234, and at 1990 near the top of a range
ending at 2001) found exactly by halving steps down to one code and within 16 codes with the
figures' steps, the lock range's ends found exactly by bisection and within 4 codes at the
figures' resolution, a code inside the range that does not hold, no code that holds, a NaN value
and an empty or inverted range (all failures), the tracking step's least, largest and mean and a
step outside 0 to 63, and a tracking run on the synthetic file that starts at the detector offset,
reads back the step it holds, swings 1.6 to 2.5 times as wide at twice the step, and is lost at
once at fine 0. The command line fails with a message on a missing parameter file or
table, and on a missing or garbled start error or pending decision, and the figures command and the
logic bench fail on the loop bench form of the tt file, which the step command reads.
