Registers
=========

The logic has eight 16-bit register addresses on a synchronous interface clocked by ref. A write
takes reg_addr and reg_wdata on the rising edge of ref at which reg_write is high. reg_rdata
follows reg_addr without a clock. rst_n is asserted asynchronously and released through two flops
on ref, so counting the first rising edge of ref with rst_n high as edge 0, the first write is
accepted on edge 2.

Register map
------------

=======  ===========  ==============  =======
Address  Name         Access          Reset
=======  ===========  ==============  =======
0        control      read and write  0x0010
1        gears        read and write  0xC4C0
2        timing       read and write  0x1008
3        manual code  read and write  0x8400
4        status       read, clear     0x0000
5        code         read only       0x8400
6        count        read only       0x0000
7        none         none            0x0000
=======  ===========  ==============  =======

Control (address 0)
~~~~~~~~~~~~~~~~~~~

=====  ===========  ===========  =====  ===================================================
Bits   Field        Range        Reset  Function
=====  ===========  ===========  =====  ===================================================
4:0    ratio        10 to 16     16     divider ratio N, driven on the ratio output
5      enable       0 or 1       0      runs the loop while set
6      auto_relock  0 or 1       0      restarts calibration after loss of lock
7      manual       0 or 1       0      starts from the manual code and skips calibration
15:8   reserved     0            0
=====  ===========  ===========  =====  ===================================================

Gears (address 1)
~~~~~~~~~~~~~~~~~

=====  ==========  ====================  =====  ============================================
Bits   Field       Range                 Reset  Function
=====  ==========  ====================  =====  ============================================
2:0    start_gear  0 to 4                0      gear at the start of acquisition
3      hold        0 or 1                0      holds the start gear, see below
5:4    track_kp    0 to 3                0      tracking Kp is 2^track_kp LSB
7:6    track_ki    0 to 3                3      tracking Ki is 2^-track_ki LSB
11:8   min_dwell   1 to 15               4      fewest cycles in a gear, in units of 4
15:12  max_dwell   min_dwell to 15       12     most cycles in a gear, in units of 4
=====  ==========  ====================  =====  ============================================

Timing (address 2)
~~~~~~~~~~~~~~~~~~

=====  ========  ========  =====  ===========================================================
Bits   Field     Range     Reset  Function
=====  ========  ========  =====  ===========================================================
5:0    window    1 to 63   8      count window W, in units of 4 reference cycles
7:6    reserved  0         0
13:8   timeout   1 to 63   16     wait for the divided clock, in units of 8 reference cycles
15:14  reserved  0         0
=====  ========  ========  =====  ===========================================================

Manual code (address 3)
~~~~~~~~~~~~~~~~~~~~~~~

=====  =====  =========  =====  =========================================
Bits   Field  Range      Reset  Function
=====  =====  =========  =====  =========================================
10:0   fine   0 to 2047  1024   fine code loaded at the start of a run
15:11  band   0 to 31    16     band code loaded at the start of a run
=====  =====  =========  =====  =========================================

Status (address 4)
~~~~~~~~~~~~~~~~~~

=====  =========  ===================================================================
Bits   Field      Function
=====  =========  ===================================================================
0      lock       lock detected
1      lol        loss of lock detected
2      cal_fail   calibration failed
3      cfg_error  a write was refused
6:4    state      0 idle, 1 preset, 2 acquisition, 3 tracking
15:7   reserved   read as 0
=====  =========  ===================================================================

Code (address 5) holds the codes in use, fine in bits 10:0 and band in bits 15:11. Count
(address 6) holds the last frequency count in bits 10:0.

Refused writes
--------------

Every field of a write is checked against the range in its table. A write is refused when a field
is out of range (for example ratio 9 or 17, start_gear above 4, a zero min_dwell, max_dwell,
window or timeout, or min_dwell above max_dwell), when a reserved bit is set, or when it is
addressed to 5, 6 or 7. A refused write changes no register, does not restart the loop, and sets
cfg_error. cfg_error stays set through later writes until 0x0008 is written to status. Writing 0
to status is accepted and has no effect, and any other value is refused. Reset clears cfg_error.

Operation
---------

Reset holds pd and div_rst high, fine at 1024, band at 16 and ratio at 16. pd falls on edge 2
after rst_n rises, and the codes stay at mid-scale while enable is clear.

Every accepted write to control with enable set starts a run, including a write of the ratio in
use. One edge after the write, the manual code is loaded into fine and band, the integrator is
cleared, the start gear is selected and div_rst is raised. On the next edge div_rst falls and
acquisition begins, so the divider starts on a reference edge with a small phase error. A write
to control with enable clear raises div_rst and holds the code.

==============  ====================================================
Edge            Event
==============  ====================================================
w               write to control accepted
w + 1           manual code on fine and band, div_rst high
w + 2           div_rst falls
w + 3           first decision sampled
w + 5           first change of fine
==============  ====================================================

A decision sampled by the detector at edge n is captured on the falling edge of ref half a cycle
later, registered at edge n + 1, and reaches fine at edge n + 2. It first moves the phase sampled
at edge n + 3. The detector's early output (the divided clock leads, so the oscillator is fast)
lowers the fine code.

Filter
------

Each decision d (-1 for early, +1 otherwise) updates the integrator I by Ki·d, and fine becomes
the loaded code plus the integer part of I (rounded toward minus infinity) plus Kp·d. I is 16 bits
signed with 3 fraction bits and saturates. A sum outside 0 to 2047 is clamped, and I keeps its
value on that cycle.

====  ==============  ===============
Gear  Kp (LSB)        Ki (LSB)
====  ==============  ===============
0     128             16
1     32              4
2     8               1
3     2               1/4
4     2^track_kp      2^-track_ki
====  ==============  ===============

Gear 4 is the tracking gear. A gear shifts to the next after the decisions change sign three
times in it, but not before min_dwell cycles, and always after max_dwell cycles. With hold set,
the start gear is kept for exactly max_dwell cycles whatever the decisions, and the filter then
goes straight to gear 4. The transistor loop bench uses start gear 2 held for 48 cycles (register
1 written with 0xC4CA).

Not yet built
-------------

The band search by frequency count, the wait for the divided clock, lock and loss-of-lock
detection are not in the logic yet. lock, lol and cal_fail are tied low, count reads 0, and
window, timeout and auto_relock are checked and stored but have no effect. A run with manual clear
also starts from the manual code.

When the band search is built, the first count window must not open until the worst-case bias
settling time has passed after pd falls, whatever the divided clock does. The ring toggles well
before the bias settles, and a count taken on that ramp reads low and sends the binary search to
the wrong half, from which later windows cannot return. The loop model must then ramp the ring
frequency from the measured bias start-up waveform, not treat the bias start as a delay.
