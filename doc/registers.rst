Registers
=========

The logic (brefab_ctrl) has seven 16-bit registers on a synchronous port clocked by the reference.
A write takes effect on the reference rising edge at which ``we`` is high, and takes ``addr`` and
``wdata`` from that edge. A read is registered, so ``rdata`` shows the register addressed at one
edge from the next edge on. Unused bits and unused addresses read as 0, and writes to them are
ignored. The reset is asynchronous on ``rst_n`` and is released on the second reference edge after
``rst_n`` rises, so writes on those two edges are lost.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 12 8 52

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
     - enable: starts the start-up sequence when set, and returns the loop to off when cleared
   * -
     -
     - 1
     - 0
     - RW
     - hold_enable: allows hold once locked; clearing it in hold returns the loop to tracking
   * - 0x1
     - DIVN
     - 4:0
     - 16
     - RW
     - feedback ratio N from 8 to 16; a value below 8 is stored as 8 and a value above 16 as 16.
       N = 16 gives p = 0 and ext = 0, N = 8 to 15 gives p = N - 8 and ext = 1
   * - 0x2
     - STATUS
     - 0
     - 0
     - RO
     - ready: set one cycle after the first lock, drives the output buffer enable (oe)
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
     - mode: 0 off, 1 acquisition or tracking, 2 hold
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
   * - 0x3
     - BAND
     - 4:0
     - 16
     - RW
     - oscillator band; 0 is the fastest
   * - 0x4
     - CODE
     - 15:0
     - 0x8000
     - RW
     - integral accumulator, 8 integer and 8 fraction bits; a write presets it, and the DAC code
       is the accumulator rounded to whole codes
   * - 0x5
     - TRIM
     - 3:0
     - 8
     - RW
     - charge pump current, 48 uA + 4 uA x TRIM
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
     - start gear of acquisition, 0 to 4; a value above 4 is stored as 4

Start-up
--------

Firmware programs the loop with enable clear, in this order:

1. LOOP (start gear, debounce, wtrim) and TRIM.
2. BAND and CODE with the band and the 8.8 code predicted for the requested frequency.
3. DIVN with N.
4. CTRL with enable set, and hold_enable set when hold is wanted.

After reset the logic waits 16 reference cycles for the bias. Once that wait has passed and enable
is set, ``reload`` is high for one reference cycle, which restarts the divider on the edge where it
falls. The pump (``cp_en``) is enabled on the next edge, that is two edges after ``reload`` rose, so
the first restarted feedback edge has cleared the phase detector's stale state by the time the
pump can act. The integrator takes its first decision one edge later, in the start gear.

Loop operation
--------------

Each cycle in acquisition and tracking, a late decision (``bb_late`` = 1) adds the gear's step to
CODE and an early decision subtracts it. CODE saturates at 0 and at 255 + 255/256. The 1 LSB gear
is left at the second sign reversal of its decisions. The 1/4, 1/16 and 1/64 gears are left after
16 decisions or at their second sign reversal. At each step the fraction is set to one half, which
is the threshold between two DAC codes. The 1/256 gear is kept.

Lock detection runs from the 1/64 gear on. Lock is declared after 32 cycles with no window flag
(``win_early`` or ``win_late``) that hold between 8 and 24 late decisions. With hold_enable set,
hold is entered after 32 cycles of lock in the 1/256 gear. The code applied in hold is the
rounded mean of the codes applied over those 32 cycles, because in that gear the code alternates
between two values and the accumulator's fraction does not tell which one the loop needs. In hold,
CODE reads that code with a fraction of zero.

In hold, window flags on ``debounce`` consecutive cycles re-engage tracking in the 1/4 gear, and
the gear ladder then runs down again to a new hold. In tracking with lock, three consecutive window
flags return the integrator to the 1/4 gear, so that it can follow a supply ramp, and eight
consecutive window flags clear locked and set loss_of_lock. After a loss of lock the loop keeps
tracking from the 1/4 gear, and lock is detected again in the same way. ready stays set until
enable is cleared.

Every input (``bb_late``, ``win_early``, ``win_late``) is sampled on the reference rising edge,
and the decision made at one edge acts on the code at the next. Every output comes straight from a
flip-flop clocked by the reference.
