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

``magvane_model figures PARAMS`` prints one ``name = number`` line for each of these, and logs
each run to standard error. A group of figures that can't be measured (a tracking run that never
reaches tracking, a transfer that never crosses −3 dB, a cold start that does not lock) is left
out with a message naming its figures and the cause, the other groups still run, and the command
exits with status 1.

==========================  ======  ==================================================================
Name                        Unit    Definition
==========================  ======  ==================================================================
lock_time_us                us      worst time from rst_n rising to the logic's lock output, over
                                    cold starts with calibration at every ratio 10 to 16, the tuning
                                    table scaled by −6% to +6% (25 steps, noise off, and 13 steps
                                    with noise on), and the oscillator phase at the div_rst release
                                    (8 phases, 4 with noise on), and over the noisy starts of the
                                    statistics below. The bias ramps from the [bias] table after pd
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
lol_events                  count   rising edges of lol over a million noisy cycles after the first
                                    lock at each of ratios 10 and 16, auto_relock on
lock_low_cycles             count   cycles with lock low over the same cycles
hold_cycles                 cycles  the cycles those two counts cover
limit_cycle_pp_ps           ps      noise off, peak-to-peak phase error over the last 256 cycles of
                                    640 in tracking, the worst over the lock code's fraction in
                                    1/32 LSB steps at the fine code (512 to 1535, target band) with
                                    the largest step
tracking_settle_cycles      cycles  the worst, over the same runs, of the cycles after the shift to
                                    tracking until every error stays within the range of the last
                                    256 cycles widened by a tenth of it (at least 0.5 ps)
jitter_rms_ps               ps      noise on, at the worst noise code, the phase of div against an
                                    ideal reference over 65536 tracking cycles, integrated from
                                    10 kHz to 25 MHz (Welch, Hann, 2^15 points, half overlap), the
                                    worst over the lock code's fraction in 1/32 LSB steps
jitter_fraction             LSB     the lock code's fraction of that worst run
input_jitter_ps             ps      rms phase error at the detector in the same run
bandwidth_mhz               MHz     noise on, the highest frequency at which the jitter transfer of a
                                    1 ps sine phase modulation of the reference is at least −3 dB,
                                    the worst over the lock code's fraction in 1/32 LSB steps (see
                                    below)
bandwidth_fraction          LSB     the lock code's fraction of that worst corner
bandwidth_noiseless_mhz     MHz     noise off, at the limit cycle's worst fraction, interpolated in
                                    log frequency between 15 points from 1 to 20 MHz, 65536 cycles
                                    each
ring_pn_dbc                 dBc/Hz  ring sources at 1 MHz offset on 800 MHz, the worst fine code from
                                    512 to 1535 of the target band
oscillator_pn_dbc           dBc/Hz  the same with the dac and bias sources
==========================  ======  ==================================================================

The noisy statistics run cold starts at ratios 10 and 16, each with the table shift drawn from
−6% to +6% and the release phase from 0 to 1 (a seeded generator), until a million cycles have run
at the ratio, and log for each gear the cycles, visits, longest visit, longest run of equal
decisions, sign changes and runs over 8, 16, 24 and 32. The hold then runs one noisy cold start with
auto_relock to its first lock and a million cycles after it, and logs the same for tracking with the
phase error's rms and largest value. A start of the statistics that does not lock within 3000 cycles
leaves lock_time_us out, naming the first such start.

A tracking run is a manual start at ratio 16 with the table scaled to put 800 MHz at the chosen
code, the bias and oscillator settled at the load (as a bench that holds the bias's pd low), and it
runs until the logic reports tracking.

Jitter and bandwidth are measured at each of the 32 fractions with the same seed, so that the
fractions differ by the loop and not by the noise drawn. The noisy bandwidth is not taken from the
whole list at every fraction. The first fraction starts from the list's points at and above 4 MHz,
and each later fraction from the point below the last corner and the one above it. Gains are added
outward one point at a time until the lowest is at least −3 dB and the highest below, and the
corner is interpolated as for the whole list, so most fractions take two points. At 273bf74 on the
parameter files of the clean-clone CI run on 2e0a992, seeds 1 and 2 gave worst jitter within 0.16 ps
of each other and worst bandwidth within 0.12 MHz at every corner. A whole figures run takes about 75 CPU-seconds on the parameter files of the model bench (a1313f8
at tt), of which the statistics take about 40.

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
oscillator frequency). set_filter_state, settle_oscillator, shift_reference, step_reference and
force_decision start a run from a given state. The library is magvane_loop.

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
the right one of two models. The command line fails with a message on a missing parameter file or
table, and on a missing or garbled start error or pending decision, and the figures command and the
logic bench fail on the loop bench form of the tt file, which the step command reads.
