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
Lowest frequency (MHz)                   at most 500     313.7    223.5    476.0    met
Highest frequency (MHz)                  at least 800    1156.5   885.9    1621.6   met
Highest frequency, ss at -40 C (MHz)     at least 800             902.3             met
Lowest frequency, ff at 110 C (MHz)      at most 500                       433.3    met
Adjacent band overlap (%)                at least 10     67.53    62.43    69.19    met
Fine step near 800 MHz (kHz)             at most 150     78.99    73.01    78.18    met
Settling from 20 ns after a step (LSB)   at most 0.5     0.036    0.071    0.060    met
Supply pushing at 800 MHz (%/V)                          102.8    101.9    98.6
Divider count errors                     0               0        0        0        met
Limit cycle (ps)                         at most 30      19.8     18.2     19.95    met
Bandwidth, noise on (MHz)                at most 5       3.50     3.07     4.35     met
Bandwidth, noiseless (MHz)                               5.57     5.55     5.88
Jitter, 10 kHz to 25 MHz (ps rms)        at most 15      11.50    12.65    9.57     met
Lock time (us)                           at most 15      none     none     none     missed
Lock time, noiseless (us)                                12.9     15.3     none
Ring phase noise at 1 MHz (dBc/Hz)       at most -90     -97.4    -98.4    -98.7    met
Lock, peak to peak (ps)                  at most 30      12.25    10.71    14.17    met
Locked cycles of the last 16             at least 16     16       16       16       met
Transistor run count errors              0               0        0        0        met
Transistor run wrong signs               0               1        1        0        missed
Model against transistors, settling (%)  at most 20      3.45     none     18.18    missed
Model against transistors, peak (%)      at most 20      10.43    none     23.32    missed
Power at 800 MHz (mW)                    at most 20      11.69                      met
Logic bench failed checks                0               0                          met
Unknown logic outputs after reset        0               0                          met
=======================================  ==============  =======  =======  =======  ========

The dco figures are from 49e71c0, and at the crossings the fine step is 81.16 kHz (ss at -40 C)
and 66.80 kHz (ff at 110 C), the settling 0.099 and 0.041 LSB, and the supply pushing 145 and
73.9 %/V. The divider figures are from 070abd3, before the DAC's noise work. The model's figures
at tt and ss are from 49e71c0 and at ff from 0604452, which holds the same netlists and the
clock-gated logic. With the noise on, 6 of 98 cold starts at tt (9 at ss, 4 at ff) do not lock
within 3000 cycles, so the lock time is not measured. The starts that lock at tt take 15 to 60 us.
With the DAC and bias noise removed from the tt parameter file the worst start still takes 28 us,
so the ring's own noise against the lock rule (four sign changes and no run over eight in 32
tracking cycles) sets the lock time. At ff 48 of 1400 noiseless starts at ratio 10 with the
tuning table shifted 3.5% or more do not lock either, as 500 MHz then lies below the slowest code.

The DAC and bias noise on vn and vp is -95.2, -94.3 and -96.2 dBc/Hz at 1 MHz at tt, ss and ff
(a .noise run of the DAC and bias alone at the 800 MHz code), 2 to 4 dB below the ring's own.
The static references behind the base current and the unit and cascode feeds sit behind 5 kHz RC
filters with a start-up bypass, and the vp branch runs at twice and the vn replica at four times
the first cut's current. The DAC and bias draw 4.6 mW at tt, above the architecture's 1.5 mW, as
only current lowers the remaining replica and base mirror noise.

The loop bench's figures are from 2d4b015. The lock rows come from the settling run, and the
count, sign and power rows from the transistor run, which holds the table's fixed 20 ps step.
Before its first decision that run's ring ran within 2 ppm of the table that gave its lock code
at tt. The power at tt is 10.925 mW analog and 0.767 mW logic from OpenSTA on the run's own
activity. At tt and ss one decision each was early with the error a few ps past the detector's
characterised offset, so wrong_signs read 1. The transistor run is a step response in a held
gear and not a lock run. Read cycle by cycle over its last 16 cycles it was drifting at tt and ss
(the mean moved -25.6 and 13.9 ps, 52.4 and 36.1 ps peak to peak) and swinging by 55.6 ps about a
settled mean at ff, so it is not called locked, and the power at tt is the mean over that window.
The settling runs read settled at every corner, with the mean moving 1.1, -0.2 and 1.0 ps. The
model's step starts from the transistor run's
code, integrator, decisions and error five cycles before the step. At tt it settled after 28
cycles against the transistor's 29, with an overshoot of 39.5 ps. At ff it settled after 27
against 33 cycles and overshot by 38.2 against 49.8 ps, and at ss it did not settle within 30% of
the step by cycle 36, so the comparison has no figure there. The bench took 27.7, 25.5 and 29.5
CPU-minutes at tt, ss and ff (21.8, 19.9 and 23.3 wall, three corners at once).

Whole transistor loop
---------------------

`make full-loop CORNER=tt` on 0604452 starts every block on transistors from a preset code 4 LSB
fast and 100 ps off, with the logic in Verilator, and runs 176 reference cycles at the transistor
run's fixed 20 ps step (38 minutes for the transient, 47 in all). The logic's lock output rose at
edge 150 and stayed high, and over the last 16 cycles the error read 15.44 ps peak to peak with
its mean moving 0.7 ps, so lock_pp_ps and locked_cycles (16 of 16) are met in this run. The lock
plot (doc/plots/lock_tt.png) is drawn from it. An earlier run on 61af807, before the DAC's noise
work, locked at edge 152 of 161 with 10.87 ps and so showed only 9 locked cycles. The whole loop
has not been run at ss or ff.
