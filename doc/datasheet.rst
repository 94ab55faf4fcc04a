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

==============  =========  ====================================================
Pin             Direction  Function
==============  =========  ====================================================
vdd, vss        supply     1.71 to 1.89 V
ref             input      50 MHz reference
rst_n           input      asynchronous reset of the logic, active low
reg_addr[2:0]   input      register address
reg_wdata[15:0] input      register write data
reg_write       input      register write strobe, sampled on the rising edge of ref
reg_rdata[15:0] output     register read data
out0 to out7    output     phases 0 to 315 degrees, each for a 100 fF load
lock            output     lock detected (not built yet, held low)
lol             output     loss of lock (not built yet, held low)
cal_fail        output     calibration failed (not built yet, held low)
==============  =========  ====================================================

Performance
-----------

PERFORMANCE_TABLE
