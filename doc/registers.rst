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
1        gears        read and write  0xC400
2        timing       read and write  0x1608
3        manual code  read and write  0x8400
4        status       read, clear     0x4000
5        code         read only       0x8400
6        count        read only       0x0000
7        tracking     read and write  0x6A0C
=======  ===========  ==============  =======

Control (address 0)
~~~~~~~~~~~~~~~~~~~

=====  ===========  ===========  =====  ===================================================
Bits   Field        Range        Reset  Function
=====  ===========  ===========  =====  ===================================================
4:0    ratio        10 to 16     16     divider ratio N in acquisition and tracking
5      enable       0 or 1       0      runs the loop while set, powers it down while clear
6      auto_relock  0 or 1       0      restarts the run after loss of lock
7      manual       0 or 1       0      starts from the manual code and skips calibration
15:8   reserved     0            0
=====  ===========  ===========  =====  ===================================================

Gears (address 1)
~~~~~~~~~~~~~~~~~

=====  ==========  =======  =====  ==================================================
Bits   Field       Range    Reset  Function
=====  ==========  =======  =====  ==================================================
2:0    start_gear  0 to 4   0      gear at the start of a manual run
3      hold        0 or 1   0      holds the start gear for max_dwell cycles
7:4    reserved    0        0
11:8   min_dwell   1 to 15  4      fewest cycles in a gear before it shifts, in units of 4
15:12  max_dwell   1 to 15  12     length of a held start gear, in units of 4 (at most 60)
=====  ==========  =======  =====  ==================================================

A run after calibration always starts in gear 0 with no hold, so start_gear and hold act only on
manual runs. The tracking gear's gains come from the tracking step (register 7 and Tracking step
below).

Timing (address 2)
~~~~~~~~~~~~~~~~~~

=====  =========  ========  =====  =========================================================
Bits   Field      Range     Reset  Function
=====  =========  ========  =====  =========================================================
4:0    window     1 to 31   8      count window W, in units of 4 reference cycles
9:5    timeout    1 to 31   16     wait for the divided clock, in units of 8 reference cycles
14:10  bias_wait  1 to 31   5      wait before the first count, in units of 8 reference cycles
15     reserved   0         0
=====  =========  ========  =====  =========================================================

The reset values give W = 32 cycles, a time-out of 128 cycles (2.56 us) and a bias wait of 40
cycles (0.8 us). The bias wait covers the oscillator's start after pd falls, which is slowest at
ss, where it reaches 99% of its frequency after 0.60 us and 99.9% after 0.73 us (characterisation
by the model bench at ss, 2e0a992). A count taken while the bias is still ramping reads low and
sends the band search the wrong way, so the wait must not be shortened below that start.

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
1      lol        lock lost and not detected again since
2      cal_fail   calibration failed
3      cfg_error  a write was refused
6:4    state      sequencer state, see below
9:7    gear       filter gear, 0 to 4
15:10  step       tracking step in use, in sixteenths of an LSB (16 after reset)
=====  =========  ===================================================================

=====  ===============================================================
State  Meaning
=====  ===============================================================
0      idle (enable clear)
1      preset, the divider held for one cycle before acquisition
2      acquisition, gears 0 to 3
3      tracking, gear 4
4      bias wait and wait for the divided clock
5      band search
6      fine code from the oscillator gain
7      calibration failed
=====  ===============================================================

Code (address 5) holds the codes in use, fine in bits 10:0 and band in bits 15:11. Count
(address 6) holds the last completed frequency count in bits 10:0, saturated at 2047.

Tracking (address 7)
~~~~~~~~~~~~~~~~~~~~

=====  ========  ========  =====  ==========================================================
Bits   Field     Range     Reset  Function
=====  ========  ========  =====  ==========================================================
5:0    step_min  1 to 63   12     lowest tracking step, in sixteenths of an LSB
11:6   step_max  1 to 63   40     highest tracking step, at least step_min
13:12  window    0 to 3    2      adaptation window of 64·2^window decisions (256 at reset)
14     adapt     0 or 1    1      adapts the step in tracking while set, holds it while clear
15     reserved  0         0
=====  ========  ========  =====  ==========================================================

Equal bounds fix the step, since the seed and the adaptation are both held within them.

Refused writes
--------------

Every field of a write is checked against the range in its table. A write is refused when a field
is out of range (for example ratio 9 or 17, start_gear above 4, a zero min_dwell, max_dwell,
window, timeout, bias_wait or step_min, or step_min above step_max), when a reserved bit is set,
or when it is addressed to 5 or 6.
A refused write changes no register, does not restart the loop, and sets cfg_error. cfg_error
stays set through later writes until 0x0008 is written to status. Writing 0 to status is accepted
and has no effect, and any other value is refused. Reset clears cfg_error.

Operation
---------

Reset holds pd and div_rst high, fine at 1024, band at 16 and the ratio output at 16. While
enable is clear the logic stays idle with pd and div_rst high and the codes held.

Every accepted write to control with enable set starts a run, including a write of the ratio in
use, and so does loss of lock when auto_relock is set. A run with manual clear calibrates the band
and fine code first. A run with manual set loads the manual code and goes straight to
acquisition. A write to control with enable clear stops the loop, raises pd and div_rst, and holds
the codes.

Calibration
~~~~~~~~~~~

Calibration counts rising edges of div over a window of W reference cycles with the ratio output
at 4, so at the target frequency N·f_ref the count is T = N·W/4 (8N with the reset window). Band
0 is the fastest band and band 31 the slowest, and a higher fine code is faster.

===============  =================================================================
Edge             Event
===============  =================================================================
w                write to control accepted (or loss of lock with auto_relock)
w + 1            pd low, div_rst high, ratio 4, band 16, fine 1024, state 4
w + 2            div_rst falls
w + 2 + 8·B      code edge of the first window at the earliest (B is bias_wait)
w + 2 + 8·T      time-out (T is timeout)
===============  =================================================================

The first window starts at the first edge from w + 2 + 8·B on at which two rising edges of div
have been counted since div_rst fell, so with the reset values it starts at w + 42 and counts from
edge w + 43, 42 cycles after pd fell. If two edges have not been counted by edge w + 2 + 8·T,
cal_fail is set and the sequencer stops in state 7 with pd low, the divider running at ratio 4
and the codes held.

Each window belongs to a code applied at an edge e. It counts the div edges that occur from
edge e + 1 to edge e + 1 + W, and the next code is applied at edge e + 3 + W, so a window takes
W + 3 cycles (35 with the reset window). The gap allows one cycle for the DAC to settle and two
for the count to cross into the ref domain. Windows 1 to 3 try bands 16, 8 and 4 apart and are half
as long (W/2, so 19 cycles with the reset window), and their count is doubled before it is compared.
A half window resolves 1.6 to 2.5% of the target, so it can decide wrongly only when the target
lies within a count of the trial band, and the full windows that follow then end at that band or
beside it, where window 6 takes the nearer.

==========  ==============  ===========  ========================================================
Window      Band            Fine         Use
==========  ==============  ===========  ========================================================
1 to 5      b OR 2^k        1024         binary search, k = 4 down to 0, b starts at 0
6           neighbour       1024         the band across the target from window 5
7           chosen band     512          count C512
8           chosen band     1536         count C1536
9, 10       moved band      512, 1536    only after a move, as windows 7 and 8
==========  ==============  ===========  ========================================================

In windows 1 to 5 the trial band is kept (b takes its value) when its count is at least T, so b
ends as the slowest band found at or above the target, or 0. Window 5 always tries an odd band c.
If c was kept, window 6 counts c + 1, and otherwise c − 1. The band whose count is nearer T is
chosen, and on a tie the faster band. When c is 31 and was kept, window 6 is still run at band 31
and band 31 is chosen.

The fine code is then set from the two gain windows, rounded to the nearest code:

   fine = 512 + 1024·(T − C512) / (C1536 − C512)

The division takes 13 cycles from the edge that ends window 8 (or window 10), one when the
quotient exceeds 12 bits. The same divider then computes the tracking step's seed from the same
gain in 13 more cycles, while the sequencer goes on, so nothing waits for the seed. The result is
used as follows:

1. A code from 512 to 1535 is used.
2. Otherwise, at a band from 1 to 30 with no move yet, the band moves once toward the target
   (band − 1 for a code above 1535, band + 1 below 512), and windows 9 and 10 set the code again.
3. Otherwise a code from 0 to 2047 is used. At band 0 or 31 this is the only case in which the code
   leaves 512 to 1535, and the band never moves from an end band.
4. Otherwise, at band 0 or 31, cal_fail is set and the sequencer stops in state 7. After a move
   to an inner band the code is clamped to 0 to 2047 and used.

cal_fail is also set, in the same way, when C1536 is not above C512, because the fine code then
has no measurable effect on the oscillator.

With the reset values a calibration without a move reaches edge p of the next table at w + 287
(5.7 us), and one with a move at w + 370 (7.4 us).

The count crosses from div to ref as a 4-bit Gray count of rising edges of div, clocked by div and
sampled by two flops on ref. Each reference cycle adds the difference between successive samples,
which is exact for up to 15 edges a cycle (a ring up to 3 GHz at ratio 4). The divided-clock flops
are reset with the rest of the logic while the divider is held, so they see no edge at release.

Acquisition and tracking
~~~~~~~~~~~~~~~~~~~~~~~~

A manual run reaches acquisition one edge after its write. A calibrated run reaches it on the edge
after its last window or division.

==============  ====================================================================
Edge            Event
==============  ====================================================================
p               fine and band set, div_rst high, ratio N, filter loaded, state 1
p + 1           div_rst falls, state 2
p + 2           first decision sampled
p + 4           first change of fine
==============  ====================================================================

For a manual run p = w + 1, and the codes loaded are the manual code with start_gear and hold.
A calibrated run loads gear 0 with no hold. While idle, the ratio output follows the control
register one edge later.

A decision sampled by the detector at edge n is captured on the falling edge of ref half a cycle
later, registered at edge n + 1, and reaches fine at edge n + 2. It first moves the phase sampled
at edge n + 3. The decision sampled at edge p + 1, against a divider just released, is discarded.
The detector's early output (the divided clock leads, so the oscillator is fast) lowers the fine
code.

A manual run does not wait for the bias. pd falls at edge p, so a manual run started straight
after reset runs while the bias is starting. The benches that use manual runs hold the bias's own
pd low.

The frequency count keeps running through acquisition and tracking, in back-to-back windows of W
cycles at ratio N, so a locked loop counts W. When the filter enters tracking the count restarts
with the three-cycle gap of calibration, and back-to-back windows follow.

Filter
------

Each decision d (−1 for early, +1 otherwise) updates the integrator I by Ki·d, and fine becomes
the loaded code plus the integer part of I (rounded toward minus infinity) plus Kp·d. I is 16 bits
signed with 3 fraction bits and saturates. A sum outside 0 to 2047 is clamped, and I keeps its
value on that cycle.

In tracking the gains follow the tracking step S, in sixteenths of an LSB (Tracking step below),
and the fraction left below the code is carried. The integrator gains four fraction bits there, and
I, Kp·d and the previous residue are summed in 1/128 LSB. The seven low bits of the sum form the
next residue and the rest reaches the code, so the mean code follows I and a fractional Kp, and the
integrator's small steps do not arrive as one-LSB steps every few cycles. Without the carry, the
tracking limit cycle held runs of nine and ten equal decisions, which the first lock rule refused.
The residue and the integrator's low bits clear when a code is loaded and hold while the code is
clamped. At S = 16 the tracking gear is exactly Kp = 1 and Ki = 1/8.

====  ==============  ===============
Gear  Kp (LSB)        Ki (LSB)
====  ==============  ===============
0     128             16
1     32              4
2     8               1
3     2               1/4
4     S/16            S/128
====  ==============  ===============

Gear 4 is the tracking gear. The filter only ever steps down one gear at a time, and a gear shifts
only once it is in its own limit cycle. After each decision in gears 0 to 3 the filter counts:

* dwell, the decisions taken in the gear,
* run, the decisions in the present run of equal decisions, this one included,
* changes, the sign changes since entering the gear, reset to 0 whenever run exceeds the gear's
  run limit after a sign change.

The run limit is 8 in gears 0 to 2 and 16 in gear 3. At Kp = 2 the ring's own drift of about 4 ps
rms a cycle is as large as the proportional step, and with a limit of 8 half of gear 3's runs were
over it under noise, so the gear stayed up to 247 cycles (see the design review's noisy statistics).
The gear shifts to the next on the decision at which changes reaches 3 or more, run is at most the
limit and dwell is at least 4·min_dwell. There is no shift on dwell alone, so a gear that is still
slewing or wound up stays in its gear. A sign change is counted on the first decision of a gear
when it differs from the last decision of the gear before.

With hold set, a manual run keeps its start gear for exactly 4·max_dwell decisions whatever the
decisions are, then steps to the next gear and continues by the rule above. A held gear 4 stays in
tracking. For example, register 1 written with 0xC40A holds gear 2 for 48 decisions and then runs
gear 3 until its limit cycle, so tracking starts at least 16 decisions after the hold ends, not
at once. Written with 0xF40B, gear 3 is held for 60 decisions and then tracks, and written with
0xF402 gear 2 runs free from the start.

Tracking step
~~~~~~~~~~~~~

The tracking step S is seeded from the calibration's measured gain and then adapted from the
decisions in tracking, within step_min and step_max of register 7. The fine step per LSB falls by
about 28% from the lower to the upper half of the code, and the oscillator drifts about 4 ps rms a
reference cycle, so a step fixed in LSB slews where the fine step is small.

The seed is the step at which the proportional step moves the divided edge by a target s a
reference cycle, from the count difference of the last two gain windows of a calibration (C512 and
C1536, or those of the moved band):

   seed = s·W·N·4096 / ((C1536 − C512)·T_ref)

with T_ref = 20 ns, W the count window in cycles and N the ratio. It is rounded to the nearest
sixteenth (a half up) and saturated at 63. The fine solver divides it after the fine code, so a
calibration takes no longer. A calibration without gain leaves the seed as it was, and a manual
run keeps the last seed, which is 16 after reset. Outside tracking the step follows the seed
within the bounds, so tracking starts at it.

In tracking with adapt set, each window of 64·2^window decisions counts its long decisions, those
that extend a run of equal decisions beyond LONG_RUN. Long runs mean that the step is too small for
the oscillator's own drift, and alternation that it is too large. At the window's end the count,
scaled to 512 decisions, raises the step by one sixteenth when above RAISE_ABOVE, lowers it by one
when below LOWER_BELOW, and otherwise holds it. The step is always taken within the bounds there,
so bounds written in tracking apply at the next window's end. The count restarts at every window
and whenever tracking starts. With adapt clear the step holds.

===============  ======  ===================================================
Parameter        Value   Meaning
===============  ======  ===================================================
TARGET_STEP_FS   1900    s, target proportional phase step, in fs a cycle
LONG_RUN         8       run length beyond which a decision is long
RAISE_ABOVE      128     long decisions per 512 above which the step rises
LOWER_BELOW      96      long decisions per 512 below which the step falls
===============  ======  ===================================================

The parameters are localparams of the tracking_step module. They were set in the loop model at
every corner, by the tracking study of the design review (R7-2, study tool at 969abd6 on the 8ef3b13
parameter files, schematic, model estimates). A share of 0.22 long decisions gave a noisy bandwidth of 4.2 to
4.4 MHz at every code and corner, so the thresholds hold the share between 0.19 and 0.25. The
step settles at 14 to 30 sixteenths over the band's codes and the three corners, and the reset
bounds of 12 and 40 leave room on both sides. The seed's s of 1.9 ps lies at the low end of the
steps the adaptation settles at (1.8 to 2.9 ps by the mid-band gain), since a step above its target
costs the limit cycle, and the logic holds s·4096/T_ref to 8 fraction bits (1.907 ps).

A model can start a run from a given state by writing the filter's registers in the Verilated
logic after a manual run has loaded it. The filter instance (filter, under magvane_logic) marks
these as public:

========  ====  ============================================================
Signal    Bits  Meaning
========  ====  ============================================================
base      11    loaded code, to which the integrator and Kp·d are added
integral  16    integrator, signed, in eighths of an LSB
gear      3     gear, 0 to 4
fine      11    code on the fine output, until the next decision
========  ====  ============================================================

The step in use is public as track_step (6 bits, in sixteenths of an LSB) under magvane_logic, and
status bits 15:10 read it. A value written there outside tracking is replaced by the seed on the
next edge, and one written in tracking is moved at the next window's end unless adapt is clear.

Lock and loss of lock
---------------------

Lock and loss of lock are set by cycle slips, which the loop's own noise cannot cause. From gear 2
on, the frequency counter also samples its count of divided edges on the falling edge of ref. In
lock every divided edge lies within a few hundred picoseconds of a rising edge of ref, so each
reference cycle, from falling edge to falling edge, holds exactly one divided edge, and any other
count is a slip. The count of a cycle is known two edges after the cycle's falling edge, and the
first three edges of a watch are not judged, since they may still count cycles from before the
divider was released.

Lock is declared in tracking once 2·W consecutive judged cycles (64 with the reset window) have
passed without a slip, counted from gear 2 on. A run that reaches tracking after slip-free gears
2 and 3 is therefore locked at once, and a manual run that starts in gear 4 is locked 69 edges after
its control write. The
decisions play no part.

lock then stays set until loss of lock, a new run or a disable. Each of the following, armed only
in tracking, is a loss of lock:

* a slip, a reference cycle without exactly one divided edge,
* fine at 0 or 2047.

A slip also restarts the slip-free count, so lock can return only after another 2·W cycles. There
is no rule on runs of equal decisions, because their length under noise has an exponential tail,
and any threshold would fire now and then on a locked loop.

Loss of lock clears lock and sets lol, and with auto_relock set it starts a new run, which
calibrates the band and the fine code again. A relock from a middle gear without a new band search
would be shorter when the slip shows the frequency inside the fine reach, but the logic does not
do it. A run started while lock is set also clears lock and sets lol, so a ratio write to a locked
loop shows as loss of lock. lol stays set until lock is declared again, and a disable or reset
clears both. Without auto_relock the filter keeps tracking after a loss of lock, and lock can be
declared again.

Clock gating
------------

The flip-flops that hold their value through acquisition and tracking take the reference through
latch-based clock gates (the clock_gate module). Each gate's latch is open while ref is low, so its
enable, computed from the state after one rising edge, decides the next rising edge, and a gated
high phase is never cut short. Every enable is true in each cycle in which a flip-flop of its
group would change, except that the filter's run and last decision stand still in tracking, where
only the gear shift reads them, and a load clears them before the next shift. Gating therefore
changes no register, output or timing of the tables above.

=========================================  =========  ====================================================
Group                                      Flops      Clocked on an edge with
=========================================  =========  ====================================================
registers 0 to 3 and 7, and cfg_error      67         reg_write high
sequencer and calibration state            63         a run starting, enable clear, or a phase other than
                                                      acquisition, tracking or failed calibration
fine solver, with the seed's division      44         a start, a division under way, or done or seed_done
                                                      high
seed                                       6          seed_done high
tracking step                              6          a window's end in tracking with adapt set, or outside
                                                      tracking a step other than the bounded seed
adaptation's decision count, bits 8:3      6          a carry into them or a window's end in tracking, or
                                                      outside tracking a count other than 0
adaptation's long count                    5          a long decision or a window's end in tracking, or
                                                      outside tracking a count other than 0
filter's loaded code                       11         a code loaded
filter's gear, dwell, run and changes      19         a code loaded, or a decision below the tracking gear
slip-free count                            10         gear 2 or higher, or the edge after, or a run starting
last completed count                       11         the end of a count window
=========================================  =========  ====================================================

In tracking the fine code, the integrator, the decision capture, the adaptation's run and the low
bits of its decision count, the frequency counter's windows and synchronizers (the falling-edge
sample among them), and the lock and loss-of-lock state are clocked on every edge.
