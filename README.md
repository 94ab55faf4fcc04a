# Magvane

Magvane is an integer-N bang-bang digital PLL on SKY130 that clocks a DRAM interface PHY. From a
50 MHz reference and a ratio N of 10 to 16 it gives eight phases of a 500 to 800 MHz clock on a
50 MHz grid, from a 1.8 V supply over -40 to 110 C. A sense-amplifier flip-flop compares the
reference with the divided clock once a cycle, and the logic turns that bit into an 11-bit fine
code and a 5-bit band code. A control DAC sets the Vn and Vp controls of a four-stage ring of
dual-inverter delay cells with switched band capacitors, a programmable TSPC divider closes the
loop, and eight inverter-chain buffers drive the phases out.

```
 ref 50 MHz --+------------------------------+
              |                              |
           +--v---+  early   +---------------v--------------------+
  div ---->| saff |--------->| logic: PI filter with gears, band  |
           +------+          | search, sequencer, lock, registers |
              ^              +--+----------+---------+---------+--+
              | div             |          |         |         |
           +--+-------+ ratio   |   fine[10:0]  band[4:0]      pd
           | divider  |<--------+          |         |         |
           | TSPC     |              +-----v--+      |    +----v---+
           +--^-------+              |  dac   |<-iref-----+  bias  |
              | out0                 | vn vp  |      |    +--------+
   out0..7 +--+-------+  p0..p7  +---v--------v-+    |
   <-------| buffer x8|<---------|   ring_core  |<---+
           +----------+          +--------------+
```

## Results

Each figure names its run. The magvane benches simulate every block from its schematic netlist
with estimated wire loads. ring_core is drawn, and bench core reads its extraction, but its first
drawing misses the top of the range at ss, so the other benches keep its schematic. The model's
figures are estimates from simulated device noise and block characterisation at the corner. Rows
not met, and rows whose bench is not built, stand in signoff/pending, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | at most 500 | 295.4 | 210.7 | 453.9 | dco bench, schematic, 8976ed2 |
| range_high, highest frequency (MHz) | at least 800 | 1177.6 | 898.4 | 1678.1 | dco bench, schematic, 8976ed2 |
| range_high_cold, ss at -40 C (MHz) | at least 800 | | 924.0 | | dco bench, schematic, 8976ed2 |
| range_low_hot, ff at 110 C (MHz) | at most 500 | | | 411.5 | dco bench, schematic, 8976ed2 |
| band_overlap, worst pair (%) | at least 10 | 59.65 | 53.36 | 64.36 | dco bench, schematic, 8976ed2 |
| fine_step near 800 MHz (kHz) | at most 150 | 70.07 | 63.29 | 72.96 | dco bench, schematic, 8976ed2 |
| dac_settle from 20 ns (LSB) | at most 0.5 | 0.070 | 0.060 | 0.113 | dco bench, schematic, 8976ed2 |
| fine_monotonic, carries that do not rise | 0 | 0 | 0 | 0 | dco bench, schematic, 8976ed2 |
| divider_count, ratios 4 and 10 to 16 | 0 | 0 | 0 | 0 | divider bench, schematic, 8976ed2 |
| limit_cycle (ps) | at most 30 | 22.47 | 24.91 | 20.92 | model bench, estimate, worst over every lock code and fraction, 8976ed2, at the operating tracking step (28.75 ps at ss at the largest step reached) |
| bandwidth, noise on (MHz) | at most 5 | 4.29 | 4.23 | 4.32 | model bench, estimate, worst over every lock code and fraction, 8976ed2 |
| jitter, 10 kHz to 25 MHz (ps rms) | at most 15 | 10.23 | 11.29 | 9.10 | model bench, estimate, worst over every lock code and fraction, 8976ed2, seeds 1 to 3 |
| lock_time, worst noisy start (us) | at most 15 | 11.24 | 13.34 | 10.52 | model bench, 8976ed2 |
| lol_events, 2 million noisy cycles after lock | 0 | 0 | 0 | 0 | model bench, 8976ed2 |
| lock_low_cycles, the same cycles | 0 | 0 | 0 | 0 | model bench, 8976ed2 |
| ring_pn, stretch (dBc/Hz at 1 MHz) | at most -90 | -101.19 | -100.46 | -101.00 | model bench, estimate, 8976ed2 |
| lock and lock_tt, settling run (ps) | at most 30 | 15.94 | 10.59 | 15.24 | loop bench, schematic, 8976ed2 |
| locked_cycles of the last 16 | at least 16 | 16 | 16 | 16 | loop bench, schematic, 8976ed2 |
| lock_count, transistor run | 0 | 0 | 0 | 0 | loop bench, schematic, 8976ed2 |
| lock_sign, wrong signs in the transistor run | 0 | 0 | 0 | 0 | loop bench, schematic, 8976ed2 |
| model_settling (%) | at most 20 | 0.00 | 0.00 | 3.45 | loop bench, schematic and model, 8976ed2 |
| model_peak (%) | at most 20 | 0.99 | 2.09 | 10.30 | loop bench, schematic and model, 8976ed2 |
| replay, largest phase difference (ps) | | 0.95 | 1.91 | 8.87 | loop bench, schematic and model, 8976ed2 |
| power at 800 MHz (mW) | at most 20 | 14.04 | | | loop bench, schematic, with OpenSTA for the logic, 8976ed2 |
| logic_bench, failed checks | 0 | 0 | | | logic bench, 8976ed2 |
| logic_reset, unknown outputs | 0 | 0 | | | logic bench (Icarus), 8976ed2 |
| phase_spacing, 20 samples, mean + 3 sigma of the worst gap (ps) | at most 12 | 6.83 | 7.96 | 5.90 | phases bench, schematic, 8976ed2 (worst gap's abs(mean) + 3 sigma 7.29, 8.58 and 6.21 ps, from `make phase-summary` on the same run) |
| duty_error, 20 samples, mean + 3 sigma of the largest abs(duty - 50%) (%) | at most 2 | 1.24 | 0.89 | 0.99 | phases bench, schematic, 8976ed2 |
| core_fmax, drawn ring at band 0 and fine 2047 (MHz) | at least 800 | 1023.92 | 789.09 | 1442.16 | core bench, extracted ring_core, first drawing (a50dcbe), 30afc94: not met at ss, on the pending list |
| core_fmax_cold, ss at -40 C (MHz) | at least 800 | | 802.36 | | core bench, extracted ring_core, first drawing (a50dcbe), 30afc94 |
| flow rows | | not built | | | flow bench |

Every figure above is from `signoff run signoff/magvane.toml` in a clean clone of 8976ed2 (CI's
layout, empty HOME, 42.5 minutes in all), and the core rows from `signoff run
signoff/ring_core.toml` in the clean-clone CI run of 30afc94 (extracted), read from each bench's
log. The magvane figures on 30afc94 are the same. The whole transistor loop
(`make full-loop CORNER=tt`, schematic, 48d2f17, on the first ring, before the ring and buffers
were sized for phase spacing on 26b4bc0 and before the buffers were centred for duty on 7c7e778)
locked at edge 150 of 176 with 16.63 ps peak to peak, its mean moving -1.9 ps over its last 16
cycles (settled), and the lock output high in all of them. Supply pushing at 800 MHz is 101.2 %/V
at tt (dco bench, schematic, 8976ed2). The transistor runs of the loop bench are step responses in
a held gear, not lock runs: read cycle by cycle they start in the held gear's limit cycle at the
lock code, overshoot by 45.1, 29.2 and 38.7 ps, come back within 30% of the step 35, 31 and 29
cycles after it, and over their last 16 cycles still swing 25.0, 19.3 and 24.4 ps peak to peak
with the mean moving -30.0, -12.4 and -6.2 ps (drifting), so none is called locked. The settling
runs hold a limit cycle of 15.9, 10.6 and 15.2 ps about a mean that moved 0.2, -0.9 and 1.5 ps
over their last 16 cycles (settled), with lock high from edge 100, 91 and 97 to the end. The model's step run takes a decision inside the detector's
aperture on the divided level at the offset, as the noiseless latch does, and did so 2 or 3 times
a corner after the step. Lock is asserted after two count windows without a cycle slip in
tracking, and any slip or a railed code is a loss of lock (Registers, Lock and loss of lock). The
band is held after calibration, so a later change of supply or temperature can rail the fine code
(Magvane datasheet, Operation). The tracking step adapts to the ring's noise from the decisions
(Registers, Tracking step), and over the two million noisy cycles after lock it held 14 to 24, 16
to 30 and 12 to 20 sixteenths of an LSB at tt, ss and ff (model bench, 8976ed2).

The Magvane datasheet gives every row with its corner figures and runs.

## Commands

The closed loop at the typical corner (block characterisation, the settling run, the transistor
run and the model's step comparison), with its figures:

    make loop

The whole transistor loop from a preset code 4 LSB fast and 100 ps off, outside CI (about 50
minutes at tt):

    make full-loop CORNER=tt

ring_core's layout, drawn by a Magic script from the kit's device generators, and its node
capacitances (each node's total, to vss and from its plates, with the eight nodes held within
1.5 fF):

    make layout
    make layout-caps

The tests, as CI runs them (build, unit tests, logic tests, measurement tests, `signoff run` on every
configuration, and the open items):

    make check

`make` builds the measurement tool (build/model/measure) and the logic's co-simulation library
(build/cosim/loop_harness.so), which every bench needs.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5 with ngspice's vlnggen, Icarus
Verilog 12 or later, CMake and a C++17 compiler, Debian's doctest, toml++ and FFTW for the model,
Yosys, OpenROAD and OpenSTA for the logic's power, Magic for ring_core's layout and KLayout for
its picture, gnuplot for the plots, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design
machines. signoff runs every bench at the corners of signoff/magvane.limits.toml, and ring_core's
DRC, LVS, extraction and bench core under signoff/ring_core.limits.toml, and holds each figure to
its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending.

No package named by the specification has been replaced so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and the top level (magvane.spice) |
| layout/ | the Magic script that draws ring_core, and its capacitance readout |
| rtl/, tb/ | SystemVerilog logic, and its Icarus reset and filter tests |
| model/ | C++ measurement code and its tests |
| bench/ | ngspice benches and bench scripts |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, registers, design review, failure notes and plots |
| tests/ | cases/ (own inputs), faults/ (planted-bug patches), check.sh |
