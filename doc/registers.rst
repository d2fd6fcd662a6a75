Registers
=========

The logic (brefab_ctrl) has nine 16-bit registers on a synchronous port clocked by the reference.
A write takes effect on the reference rising edge at which ``we`` is high, and takes ``addr`` and
``wdata`` from that edge. A read is registered, so ``rdata`` shows the register addressed at one
edge from the next edge on. Unused bits and unused addresses read as 0, and writes to them are
ignored. The reset is asynchronous on ``rst_n`` and is released on the second reference edge after
``rst_n`` rises, so writes on those two edges are lost.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 12 8 10 8 54

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x0
     - CTRL
     - 0
     - 0
     - RW
     - enable: starts the loop when set, and turns it off when cleared
   * -
     -
     - 1
     - 0
     - RW
     - hold_enable: allows hold once locked; clearing it in hold returns the loop to tracking
   * -
     -
     - 2
     - 0
     - W
     - calibrate: a write with this bit and enable set empties TABLE and calibrates all nine
       ratios again; reads as 0
   * -
     -
     - 3
     - 0
     - RW
     - skip_calibration: the loop starts from BAND, CODE and DIVN as written, without
       calibration, band hop or frequency check
   * - 0x1
     - DIVN
     - 4:0
     - 16
     - RW
     - requested feedback ratio N from 8 to 16; a value below 8 is stored as 8 and a value above
       16 as 16. Tracking and hold relock whenever it differs from the applied N
   * - 0x2
     - STATUS
     - 0
     - 0
     - RO
     - ready: drives the output buffer enable (oe)
   * -
     -
     - 1
     - 0
     - RO
     - locked
   * -
     -
     - 3:2
     - 0
     - RO
     - mode: 0 off or failed, 1 acquisition or tracking, 2 hold, 3 calibration
   * -
     -
     - 4
     - 0
     - RW1C
     - loss_of_lock: set when lock is lost, cleared by writing 1
   * -
     -
     - 7:5
     - 0
     - RO
     - gear: 0 to 4 for steps of 1, 1/4, 1/16, 1/64 and 1/256 LSB a decision
   * -
     -
     - 8
     - 0
     - RO
     - cal_done: TABLE holds all nine ratios
   * -
     -
     - 9
     - 0
     - RO
     - cal_fail: calibration found no band within 4% of a ratio, or no lock in its nearer band
   * - 0x3
     - BAND
     - 4:0
     - 16
     - RW
     - oscillator band, 0 the fastest; writes are ignored during calibration
   * -
     -
     - 11:8
     - 10
     - RO
     - pump trim applied in the present band
   * - 0x4
     - CODE
     - 15:0
     - 0x8000
     - RW
     - integral accumulator, 8 integer and 8 fraction bits; a write presets it, and the DAC code
       is the accumulator rounded to whole codes. Writes are ignored during calibration
   * - 0x5
     - TRIM
     - 3:0
     - 11
     - RW
     - pump trim of the gain table entry selected by bits 12:8: 12 + TRIM pump units, about 3.4 µA
       each at tt
   * -
     -
     - 12:8
     - 0
     - RW
     - gain table entry (band) that a write sets and a read shows
   * - 0x6
     - LOOP
     - 3:0
     - 6
     - RW
     - debounce: consecutive window flags in hold that re-engage tracking, 3 to 15; a value
       below 3 is stored as 3
   * -
     -
     - 5:4
     - 1
     - RW
     - wtrim: window width trim of the phase detector
   * -
     -
     - 8:6
     - 0
     - RW
     - start gear after a load by the sequencer, 0 to 4; a value above 4 is stored as 4
   * -
     -
     - 12:9
     - 4
     - RW
     - window jump: the code step at a hold trip, and at three window flags in tracking, in
       half LSB
   * -
     -
     - 14:13
     - 0
     - RW
     - lock window of 32, 64, 128 or 256 cycles
   * - 0x7
     - TABLE_INDEX
     - 4:0
     - 8
     - RW
     - ratio N of the TABLE entry shown at 0x8, 8 to 16
   * -
     -
     - 8
     - 0
     - RW
     - word of that entry: 0 the nearer band, 1 the other bracketing band
   * - 0x8
     - TABLE
     - 7:0
     - 0
     - RO
     - code at which calibration locked in that band
   * -
     -
     - 12:8
     - 0
     - RO
     - band
   * -
     -
     - 15
     - 0
     - RO
     - valid: the word has been filled (the other band is valid only when it brackets the target)

The gain table has one 4-bit pump trim for each of the 32 bands. The trim applied (``trim``) is the entry of
the band applied on the same edge. The reset values put Icp·R·k_p, with k_p the slope at vp = vref at the lock
code, within 0.308 to 0.394 at every N from 8 to 16 that the ring reaches, at tt, slow and fast and at each
crossing of 1.71 and 1.89 V with −40 and 125 °C for typical, slow and fast transistors (run gain-crossings).
There the model's bandwidth at N = 8 and 16 is 3.27 to 4.78 MHz, in hold and tracking. The pump's unit rises
with temperature and falls with the supply as the ring's gain to its current falls and rises, so one entry a
band serves every temperature. With the passives at the other end of their range from the transistors, the
gain at N = 16 at ss with low R and C is 0.293, and the bandwidth 2.90 MHz in hold against 3 MHz (pending,
crossing_bias_passives).

Start-up
--------

Firmware programs the loop with enable clear, in this order:

1. LOOP (start gear, debounce, wtrim, window jump, lock window).
2. TRIM, once for each band whose gain differs from the reset table.
3. DIVN with the requested N.
4. CTRL with enable set, and hold_enable set when hold is wanted.

After reset the logic waits 16 reference cycles for the bias. Once enable is set, calibration
fills TABLE for N = 8 to 16 in turn. For each N the divider is programmed and reloaded, the pump is
off (vp sits at vref) and the code is 128. Band search then sets band bits 4 to 0 in turn, keeping a
bit while fb counted over 64 reference cycles reaches 64, so that it ends on the slowest band at
least as fast as the target. That band and the next slower one are then counted over 256 cycles
(0.39% a count). A 64-cycle count reads 1.6% a count, so the search can end one band off: when
both long counts lie on one side of 256, the band beyond the nearer of the two is counted as well,
until a pair brackets the target or an end band is reached. The nearer band of the last pair is
kept. Calibration fails when it is more than 10 counts (4%) off. The loop is then locked in the
nearer band, and in the other band when the two bracket the target, each from code 128 with a
divider reload and the pump enabled two edges later. Each lock
stores the code that hold would freeze. A lock that does not reach hold within 1,023 cycles fails
calibration in the nearer band and leaves the other band out of the entry. Calibration takes
about 10,000 reference cycles (200 µs), with mode 3 in STATUS.

Once TABLE is full (cal_done), the loop locks at the requested N from its TABLE entry, as a relock
does, and ready and oe rise one cycle after lock is first declared. On a failure (cal_fail) the
pump, the output buffer and ready stay off until enable is cleared or calibration is restarted.
Clearing enable keeps TABLE, so a later enable locks from it without calibrating.

For bench work without calibration, firmware writes LOOP, TRIM, BAND, CODE (the 8.8 code
predicted for the requested frequency) and DIVN, then CTRL with enable, hold_enable and
skip_calibration set. In that case ``reload`` is high for one reference cycle once the bias wait
has passed, the pump (``cp_en``) is enabled two edges after ``reload`` rose, and the integrator
takes its first decision one edge later, in the start gear. ready rises one cycle after lock. A
write of DIVN in tracking or hold then reloads the divider with the new N at the present band and
code, as enable does.

Loop operation
--------------

Each cycle in acquisition and tracking, a late decision (``bb_late`` = 1) adds the gear's step to
CODE and an early decision subtracts it. CODE saturates at 0 and at 255 + 255/256. The 1 LSB gear
is left at the second sign reversal of its decisions. The 1/4, 1/16 and 1/64 gears are left at
their second reversal, or after 16 decisions that include a reversal. Each step to a finer gear
starts from the mean of the accumulator over the last 8 decisions since the last gear change or
load. Every load (a CODE write, a TABLE entry at enable or relock, a band hop, the end of hold) fills
that history with the loaded value. A gear finer than 1 LSB steps back to the next coarser gear
after 12 consecutive decisions of one sign.

Lock detection runs from the 1/64 gear on. Lock is declared after a lock window (32 cycles by
default) with no window flag (``win_early`` or ``win_late``) and between a quarter and three
quarters of late decisions. With hold_enable set, hold is entered after another lock window in the
1/256 gear. The code applied in hold is the one applied most often over the last 32 cycles (the
higher one on a tie). In hold, CODE reads that code with a fraction of zero.

In hold, window flags on ``debounce`` consecutive cycles re-engage tracking. The code first moves by
the window jump toward the flag (up for ``win_late``, down for ``win_early``), and the 1/4 gear then
ladders down to a new hold. In tracking with lock, three consecutive window flags move the code
by the window jump toward the flag, as a hold trip does, and return the integrator to the 1/4
gear. Eight consecutive window flags clear locked and set loss_of_lock. Flags count toward this
once the decisions have reversed after a flag since the last load, so that the catch-up after a
load, a hold trip or a band hop is not taken for a loss, and at once while CODE is at 0 with
``win_early`` or at 255 with ``win_late`` and no band hop is under way, where no catch-up can come.
160 consecutive window flags in tracking lose lock whatever the decisions did (the longest run after
a band hop in the logic bench's temperature cases is 33). After calibration, fb is also counted
over 256 reference cycles in tracking and hold, and a count more than 2 away from 256 clears locked
and sets loss_of_lock. After a loss of lock the loop keeps tracking from the 1/4 gear, and lock is
detected again in the same way.

Relock and band hop
-------------------

Tracking and hold start a relock on the edge after DIVN comes to differ from the applied N, so a
write made during a relock, or on the edge after enable, is taken once tracking starts, and one made
during a band hop is taken two edges after the hop is applied. After
calibration the TABLE entry of the new N gives the band and the code. The code is shifted by the
drift seen at the present N, when locked: the present code, plus the code steps of the band hops
since the last load from TABLE, less the TABLE code of the band loaded then (after a BAND or CODE
write, the present code less the TABLE code of its band, when that is one of the entry's two). The
new p and ext, the band and the code are applied on the edge at which ``reload`` rises. Where the
shifted code lies beyond 0 or 255, ``reload`` stays high while the loop hops band by band toward it,
six edges a hop, with the pump off, until the code is within 16 to 239 or no band is left. The pump
is then off for two edges, and the loop acquires from the start gear. ready stays set through a
relock.

In tracking after calibration, a code below 16 moves the loop to the next slower band and a code
above 239 to the next faster one, in any band but the last, so that it follows the ring as far as
temperature and supply take it. The ring current is I_lsb (1416 + code), and the ring frequency is
the same power of it in two neighbouring bands, so the new code is the one that keeps the
frequency: c_b + (c - c_a)(1416 + c_b)/(1416 + c_a), with c the present code (8.8) and c_a, c_b
the codes that calibration locked for one frequency in the two bands of a TABLE entry. The entry
is the one whose two bands lie nearest the hop, the present N's on a tie, so a hop between the two
bands of the present entry keeps the frequency to within 0.25 code. Other hops take the ratio of a
pair up to a few bands away, and land a few LSB off where the band steps differ (up to 7 codes in
the logic bench's temperature cases). An entry whose other band's lock ran into an end of the DAC
gives no ratio, and with no usable entry the loop moves to code 128 in the 1 LSB gear. The
division is taken at 1416 + 128 and the last term takes the whole code. The hop is applied on the
fifth edge after the one it is seen on, with the integrator taking no decision in between, and
tracking then restarts in the 1/4 gear.

Temperature after calibration
-----------------------------

TABLE is made once, at enable or on a write of calibrate, and the loop then follows the die's
temperature with the band hops above; it needs no new calibration. From -40 to 125 °C the ring at
a fixed band and code moves by 16.6% at tt (0.914 at -40 °C and 1.066 at 125 °C of its frequency at
27 °C, extracted ring, run temperature-ring), against the DAC's span of 11 to 14%, so the loop hops
four or five bands over the range. In the logic bench at tt (typical parameters, the ring scaled
by those ratios, the die moved over the whole range in 25,000 reference cycles, run
temperature-follow), with TABLE made at
-40 °C and at 125 °C:

- held at N = 8 with hold enabled, the loop stays locked through four hops (bands 16 to 20, and
  21 to 17) and ends with a static phase error of -31 and +20 ps; the largest phase error at a hop
  is 163 and 298 ps;
- moved at N = 16 (bands 1 to 4, and 4 to 2), it relocks to N = 8 and back in 2.5 to 3.3 µs, with
  a static phase error within 16 ps after each relock.

At slow and fast the ring's range bounds this: at ss and 1.71 V band 0 at code 255 reaches 800 MHz
only down to -10 °C (771.5 MHz at -40 °C), and at ff and 1.89 V band 31 at code 0 comes down to
400 MHz only up to 64 °C (416.5 MHz at 125 °C; runs temperature-ring and temperature-reach). Beyond
those temperatures no band makes 800 or 400 MHz there, wherever TABLE was made (the ring's crossing
rows, open in signoff/pending).

Every input (``bb_late``, ``win_early``, ``win_late``) is sampled on the reference rising edge, and
the decision made at one edge acts on the code at the next. ``fb_clk``, from the pll's ``fb`` pin,
clocks only the frequency counter, whose count reaches the reference domain through a two-flop
synchronised handshake.
