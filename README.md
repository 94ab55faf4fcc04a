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

Each figure names its run. Every block is simulated from its schematic netlist with estimated wire
loads, since no block is drawn yet. The model's figures are estimates from simulated device noise
and block characterisation at the corner. Rows not met, and rows whose bench is not built, stand in
signoff/pending, which CI prints.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| range_low, lowest frequency (MHz) | at most 500 | 313.7 | 223.5 | 476.0 | dco bench, schematic, 49e71c0 |
| range_high, highest frequency (MHz) | at least 800 | 1156.5 | 885.9 | 1621.6 | dco bench, schematic, 49e71c0 |
| range_high_cold, ss at -40 C (MHz) | at least 800 | | 902.3 | | dco bench, schematic, 49e71c0 |
| range_low_hot, ff at 110 C (MHz) | at most 500 | | | 433.3 | dco bench, schematic, 49e71c0 |
| band_overlap, worst pair (%) | at least 10 | 67.53 | 62.43 | 69.19 | dco bench, schematic, 49e71c0 |
| fine_step near 800 MHz (kHz) | at most 150 | 78.99 | 73.01 | 78.18 | dco bench, schematic, 49e71c0 |
| dac_settle from 20 ns (LSB) | at most 0.5 | 0.036 | 0.071 | 0.060 | dco bench, schematic, 49e71c0 |
| divider_count, ratios 4 and 10 to 16 | 0 | 0 | 0 | 0 | divider bench, schematic, 1b79b1e |
| limit_cycle (ps) | at most 30 | 19.75 | 18.92 | 20.37 | model bench, estimate, signoff run in CI on a clean clone of 175d1e0 |
| bandwidth, noise on (MHz) | at most 5 | 3.88 | 3.06 | 4.29 | model bench, estimate, signoff run in CI on a clean clone of 175d1e0 |
| jitter, 10 kHz to 25 MHz (ps rms) | at most 15 | 10.83 | 13.25 | 9.54 | model bench, estimate, signoff run in CI on a clean clone of 175d1e0 |
| lock_time (us) | at most 15 | not measured | not measured | not measured | model bench, signoff run in CI on a clean clone of 175d1e0: 3, 16 and 6 of 98 noisy cold starts do not lock |
| ring_pn, stretch (dBc/Hz at 1 MHz) | at most -90 | -98.30 | -97.66 | -98.35 | model bench, estimate, signoff run in CI on a clean clone of 175d1e0 |
| lock and lock_tt, settling run (ps) | at most 30 | 16.69 | 11.40 | 11.25 | loop bench, schematic, 37618e6 |
| locked_cycles of the last 16 | at least 16 | 16 | 16 | 16 | loop bench, schematic, 37618e6 |
| lock_count, transistor run | 0 | 0 | 0 | 0 | loop bench, schematic, 37618e6 |
| lock_sign, wrong signs in the transistor run | 0 | 0 | 0 | 0 | loop bench, schematic, 37618e6 |
| model_settling (%) | at most 20 | 8.00 | 0.00 | 0.00 | loop bench, schematic and model, a88c94c (tt), 4cddf5e (ss, ff) |
| model_peak (%) | at most 20 | 10.81 | 1.11 | 5.04 | loop bench, schematic and model, a88c94c (tt), 4cddf5e (ss, ff) |
| replay, largest phase difference (ps) | | 2.34 | 0.45 | 6.51 | loop bench, schematic and model, a88c94c (tt), 4cddf5e (ss, ff) |
| power at 800 MHz (mW) | at most 20 | 11.70 | | | loop bench, schematic, with OpenSTA for the logic, 37618e6 |
| logic_bench, failed checks | 0 | 0 | | | logic bench, befc27d |
| logic_reset, unknown outputs | 0 | 0 | | | logic bench (Icarus), befc27d |
| phase_spacing, flow rows | | not built | | | phases and flow benches |

Every run above is `signoff sim signoff/magvane.toml BENCH --corner X` on the commit named. The
whole transistor loop (`make full-loop CORNER=tt`, schematic, 48d2f17) locked at edge 150 of 176
with 16.63 ps peak to peak, its mean moving -1.9 ps over its last 16 cycles (settled), and the
lock output high in all of them. Supply pushing at 800 MHz is
102.8 %/V at tt (dco bench, schematic, 49e71c0). The transistor runs of the loop bench are step
responses in a held gear, not lock runs: read cycle by cycle they drift at tt and ss and swing
by 56.9 ps about a settled mean at ff, so none is called locked.

The Magvane datasheet gives every row with its corner figures and runs.

## Commands

The closed loop at the typical corner (block characterisation, the settling run, the transistor
run and the model's step comparison), with its figures:

    make loop

The whole transistor loop from a preset code 4 LSB fast and 100 ps off, outside CI (about 50
minutes at tt):

    make full-loop CORNER=tt

The tests, as CI runs them (build, unit tests, logic tests, measurement tests, `signoff run` on every
configuration, and the open items):

    make check

`make` builds the measurement tool (build/model/measure) and the logic's co-simulation library
(build/cosim/loop_harness.so), which every bench needs.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5 with ngspice's vlnggen, Icarus
Verilog 12 or later, CMake and a C++17 compiler, Debian's doctest, toml++ and FFTW for the model,
Yosys, OpenROAD and OpenSTA for the logic's power, gnuplot for the plots, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design
machines. signoff runs every bench at the corners of signoff/magvane.limits.toml and holds each
figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in signoff/pending.

No package named by the specification has been replaced so far.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit a block, and the top level (magvane.spice) |
| rtl/, tb/ | SystemVerilog logic, and its Icarus reset and filter tests |
| model/ | C++ measurement code and its tests |
| bench/ | ngspice benches and bench scripts |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, registers, design review, failure notes and plots |
| tests/ | cases/ (own inputs), faults/ (planted-bug patches), check.sh |
