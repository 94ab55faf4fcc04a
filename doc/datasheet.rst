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
lock             output     lock detected (not built yet, held low)
lol              output     loss of lock (not built yet, held low)
cal_fail         output     calibration failed (not built yet, held low)
===============  =========  ========================================================

Performance
-----------

Every figure is from the schematic netlists with estimated wire loads, since no block is drawn
yet. The oscillator figures come from the dco bench in the signoff run of commit 34ede98, and the
loop figures from the loop bench run by signoff sim at each corner on the same netlists. The
corners are tt (1.8 V, 27 C), ss (1.71 V, 110 C, passives high) and ff (1.89 V, -40 C, passives
low), and the two crossings ss at -40 C and ff at 110 C.

=====================================  ===============  =======  =======  =======  ========
Parameter                              Limit            tt       ss       ff       Status
=====================================  ===============  =======  =======  =======  ========
Lowest frequency (MHz)                 at most 500      286.9    203.8    437.8    met
Highest frequency (MHz)                at least 800     1219.0   934.7    1711.5   met
Highest frequency, ss at -40 C (MHz)   at least 800              924.5             met
Lowest frequency, ff at 110 C (MHz)    at most 500                        404.5    met
Adjacent band overlap (%)              at least 10      64.9     59.6     69.7     met
Fine step near 800 MHz (kHz)           at most 150      99.6     97.8     104.7    met
Lock, peak to peak (ps)                at most 30       25.6     117.1    87.7     tt only
Power at 800 MHz (mW)                  at most 20       8.19                       estimate
Unknown logic outputs after reset      0                0                          met
=====================================  ===============  =======  =======  =======  ========

The power figure is the analog supply in lock at 800 MHz (7.19 mW) plus the logic at its budget
of 1.0 mW, which the flow has not confirmed yet. Lock time, jitter, the limit cycle, bandwidth,
phase spacing and the model's agreement with the transistors have no bench yet, and stand as open
items of the sign-off.
