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

Each figure comes from one bench of `signoff run signoff/magvane.toml` or `signoff sim`, named in
the Source column, on the schematic netlists with estimated wire loads (no block is drawn yet).
Rows not met, and rows whose bench is not built, stand in signoff/pending, which CI prints.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low, lowest output frequency | at most 500 MHz | 286.9 | 203.8 | 437.8 | dco bench, schematic |
| range_high, highest output frequency | at least 800 MHz | 1219.0 | 934.7 | 1711.5 | dco bench, schematic |
| range_high_cold (ss, 1.71 V, -40 C) | at least 800 MHz | | 924.5 | | dco bench, schematic |
| range_low_hot (ff, 1.89 V, 110 C) | at most 500 MHz | | | 404.5 | dco bench, schematic |
| band_overlap, worst adjacent pair | at least 10% | 64.9 | 59.6 | 69.7 | dco bench, schematic |
| fine_step near 800 MHz | at most 150 kHz | 99.6 | 97.8 | 104.7 | dco bench, schematic |
| lock_tt, peak-to-peak phase error in lock | at most 30 ps | 25.6 | | | loop bench, schematic |
| lock, the same at every corner | at most 30 ps | 25.6 | 117.1 (missed) | 87.7 (missed) | loop bench, schematic |
| power at 800 MHz | at most 20 mW | 7.19 analog, 8.19 with the logic's budget | | | loop bench, schematic, logic estimated |
| logic_reset, unknown outputs after reset | 0 | 0 | | | logic bench (Icarus) |
| lock_time, jitter, limit_cycle, bandwidth | | not built | | | model bench |
| phase_spacing | at most 12 ps | not built | | | phases bench |
| model_settling, model_peak | at most 20% | not built | | | loop bench with the model |
| logic_bench, flow_violations, flow slack | | not built | | | logic and flow benches |

The dco figures come from `signoff run signoff/magvane.toml` on commit 34ede98 (the run that
checked this commit before it landed), and the loop figures from `signoff sim signoff/magvane.toml
loop --corner tt` (and `--corner ss`, `--corner ff`) on the same netlists. The power row stays open
because the logic's share (1.0 mW, the architecture's budget) is an estimate until the flow gives
it from OpenSTA. The lock row misses at ss and ff, where the tracking gear is still working off the
integrator offset that the held gear leaves (Design failures, Closed loop).

The Magvane datasheet gives every row with its corner figures.

## Commands

The closed loop on transistors at the typical corner, with its figures:

    make loop

The tests, as CI runs them (build, unit tests, logic tests, `signoff run` on every configuration,
and the open items):

    make check

`make` builds the measurement tool (build/model/measure) and the logic's co-simulation library
(build/cosim/loop_harness.so), which every bench needs.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator 5 with ngspice's vlnggen, Icarus
Verilog 12 or later, CMake and a C++17 compiler, Debian's doctest, gnuplot for the plots, the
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
