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
gears (Kp of 128, 32, 8, 2 and 1 LSB, Ki of Kp/8) on an 11-bit fine code. A current-steering DAC
turns the fine code into the controls vn and vp of a four-stage ring of dual-inverter cells, and a
5-bit band code switches binary MIM capacitors on all eight ring nodes. A TSPC divider closes the
loop, and eight inverter-chain buffers drive the phases. The register map and the logic's timing
are given in Registers.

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

Every figure is from the schematic netlists with estimated wire loads, since no block is drawn
yet. Each comes from `signoff sim signoff/magvane.toml BENCH --corner X` on the commit named. The
corners are tt (1.8 V, 27 C), ss (1.71 V, 110 C, passives high) and ff (1.89 V, -40 C, passives
low), and the two crossings ss at -40 C and ff at 110 C. The model's figures are estimates from
block characterisation and simulated device noise at the corner.

=======================================  ==============  =======  =======  =======  ========
Parameter                                Limit           tt       ss       ff       Status
=======================================  ==============  =======  =======  =======  ========
Lowest frequency (MHz)                   at most 500     311.6    222.2    472.6    met
Highest frequency (MHz)                  at least 800    1153.6   883.4    1618.0   met
Highest frequency, ss at -40 C (MHz)     at least 800             897.6             met
Lowest frequency, ff at 110 C (MHz)      at most 500                       432.0    met
Adjacent band overlap (%)                at least 10     67.86    62.78    69.51    met
Fine step near 800 MHz (kHz)             at most 150     73.74    68.34    76.80    met
Settling from 20 ns after a step (LSB)   at most 0.5     0.041    0.040    0.066    met
Supply pushing at 800 MHz (%/V)                          103.5    102.5    99.5
Divider count errors                     0               0        0        0        met
Limit cycle (ps)                         at most 30      19.2     18.8     18.5     met
Bandwidth, noise on (MHz)                at most 5       1.07     1.39     1.52     met
Bandwidth, noiseless (MHz)                               5.59     4.83     4.83
Jitter, 10 kHz to 25 MHz (ps rms)        at most 15      298.8    310.7    325.1    missed
Lock time (us)                           at most 15      none     none     none     missed
Lock time, noiseless (us)                                12.9     16.42
Ring phase noise at 1 MHz (dBc/Hz)       at most -90     -98.0    -98.2    -99.1    met
Lock, peak to peak (ps)                  at most 30      17.858   14.554   16.368   met
Locked cycles of the last 16             at least 16     16       16       16       met
Transistor run count errors              0               0        0        0        met
Transistor run wrong signs               0               0        1        0        missed
Model against transistors, settling (%)  at most 20      none     none     none     open
Model against transistors, peak (%)      at most 20      none     none     none     open
Power at 800 MHz (mW)                    at most 20      9.222                      met
Logic bench failed checks                0               0                          met
Unknown logic outputs after reset        0               0                          met
=======================================  ==============  =======  =======  =======  ========

The dco figures are from c14572f (tt from 8566356), and at the crossings the fine step is 75.89 kHz
(ss at -40 C) and 64.42 kHz (ff at 110 C), the settling 0.084 and 0.054 LSB, and the supply pushing
146.5 and 74.3 %/V. The divider figures are from 070abd3. The model's figures at tt are from a216fde,
and at ss and ff from e4469ae, before the tracking gear carried its fraction. With the noise on,
93 of 98 cold starts at tt (97 at ss, 95 at ff) do not lock within 3000 cycles, so the lock time is
not measured, and at ff 42 of 1400 noiseless starts miss too. The jitter and the failed starts come
from the DAC and bias noise on vn and vp, which lies about 14 dB above the ring's own.

The loop bench's figures are from 5ee1888 at tt and 68c0d24 at ss and ff, which differ only in
the transistor deck's solver (KLU at tt). The lock rows come from the settling run, and the count,
sign and power rows from the transistor run, which holds the table's fixed 20 ps step. Before its
first decision that run's ring ran within 4 ppm of the table that gave its lock code at every
corner (3, -1 and 4 ppm), and within 44 ppm of 800 MHz. The power is 7.648 mW analog and 1.574 mW
logic from OpenSTA on the run's own activity. At ss two decisions were early with the error 2.6
and 4.5 ps past the detector's characterised offset, so wrong_signs read 1. The model's step
response did not settle within 30% of the 80 ps step by the run's end at any corner, so the two
comparison rows have no figure, while the transistor's settled within 30% of the step 29, 31 and
31 cycles after it, with overshoots of 44, 50 and 49 ps.
The bench took 27.5 CPU-minutes at tt, 28.5 at ss and 31.7 at ff (21.9, 22.9 and 25.1 wall).

Whole transistor loop
---------------------

`make full-loop CORNER=tt` on 318967b starts every block on transistors from a preset code 4 LSB
fast and 100 ps off, with the logic in Verilator, and runs 121 reference cycles (53 minutes for the
transient, about 70 in all). The gears stepped from 2 to 3 near cycle 45 and into tracking near
cycle 83. Over its last 16 cycles the error read 12.6 ps peak to peak and its mean moved 2.1 ps, so
the loop had settled, but the logic's lock output had not yet risen (0 of 16 locked cycles). The
lock window of 32 tracking cycles and the count window that follows it end after cycle 121, so the
run is recorded as a miss of locked_cycles, and a longer run is needed to show the lock output.
