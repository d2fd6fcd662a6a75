Design review
=============

The plan was reviewed twice before design work, by reading alone, against the specification and its
locked rows. Each finding below was shown with a concrete failing case. The table gives the fix that the
plan now carries and the test or run that covers it. Where that test or run is not built yet, the table
says so, and the item is on the pending list in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Band search accepted only 64 ± 1 counts, so a reference that a band reaches (typical N = 13 and 14)
       was reported as a calibration failure.
     - high
     - After the binary search the other bracketing band is counted too, and the nearer one is kept.
       Failure is reported only when the best band is more than 5 counts off.
     - Not built yet (band search and its cocotb cases).
   * - 2
     - In the 1 LSB gear the code limit-cycles by several LSB, so the phase never stays inside the window
       for 32 cycles and lock is never asserted.
     - high
     - Gear ladder 1, 1/4, 1/16, 1/64, 1/256 with the fraction set to one half at each step. Lock
       detection starts in the 1/64 gear. Hold re-engages tracking in the 1/4 gear.
     - Transistor loop bench (``loop``): lock is reached through the gear ladder at N = 16 at tt and fast
       (runs loop-tt and loop-fast), with the gear of every cycle logged. At slow the ladder strands the
       code one threshold off and lock is not reached (run loop-slow), which is open.
   * - 3
     - With τw at 40 ps, 20 ps of skew and 16 ps of residual, hold ended on detector jitter alone.
     - high
     - τw of 55 to 90 ps from delays on the flat current, a 2-bit trim, skew of at most 10 ps, residual of
       at most 30 ps.
     - Not built yet (model hold run at the fast corner, offset bench on all three samplers).
   * - 4
     - A ±6% DAC could not hold the band residual and a 90 mV supply ramp.
     - high
     - DAC span ±13%, supply-tracking ring current, band hop near either end of the code range.
     - Not built yet (model ramp runs; ring bench prints df/f per volt).
   * - 5
     - The ramp budget assumed half of a starved ring's supply sensitivity.
     - medium
     - Supply-tracking flat current (at most 0.3 /V), debounce of 6 cycles as a register.
     - Not built yet (model ramp at the slow corner).
   * - 6
     - A write of N left the divider phase arbitrary, so the ring could run above the divider's range.
     - medium
     - Divider reload on the reference edge that enables the pump or applies p and ext. TABLE filled for
       all N before ready. Divider counts to 1.15 times the top frequency.
     - Reload at start-up is exercised by every transistor loop run. Relock and the divider at 1.15 times
       the top frequency at every corner are not built yet.
   * - 7
     - A beta-multiplier current alone moved the ring out of range at the crossings.
     - medium
     - Ring floor, DAC, pump and window delays on a temperature-flat current. Only the vtoi tail uses the
       beta multiplier.
     - Bias bench at -40, 27 and 125 °C. The crossings run (``make crossings``) is not built yet.
   * - 8
     - A reset pulse of 120 to 250 ps was not reachable with kit flip-flops.
     - medium
     - Budget of 0.3 to 1.1 ns from the flip-flops' own reset path. An extra delay only if a dead zone
       shows.
     - PFD bench (``benches/pfd.sp``) prints the reset pulse at tt. Other corners not run in CI yet.
   * - 9
     - The bandwidth window left no room for a 3-bit gain trim.
     - medium
     - 4-bit trim in 4 µA steps.
     - Not built yet (model sweeps of gain and detector jitter).
   * - 10
     - The transistor loop did not fit its run or its CPU budget.
     - medium
     - 3.5 µs of loop with a 1 µs step window, binary branches as kit devices with mult.
     - The loop bench prints CPU seconds, device count and lock cycle, and reports no lock when hold was
       not entered before the step or the step window was cut short.
   * - 11
     - The static phase error budget did not close.
     - medium
     - Skew and offset of at most 10 ps each, mean over the last 40 cycles of the 1/256 gear.
     - The loop bench prints the static phase error. The offset bench is not built yet.
   * - 12
     - The output buffer was under-budgeted.
     - low
     - Budget of 5 mW, 9.8 mW in all.
     - The loop bench prints the output buffer's power apart from the total.
   * - 13
     - A short divider output would let the sampler read a late edge as early.
     - low
     - fb stays high for at least 4 ns.
     - The loop bench prints the fb pulse width.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A band hop in tracking corrects the code by a step measured from fb counts, whose error of one count
       (about 15 LSB) puts 0.9 ns of phase on the loop and declares loss of lock.
     - high
     - The step is to be recorded as the difference between locked codes in adjacent bands, and tracking
       restarts in the 1/4 gear after a hop.
     - Not built yet (band hop, calibration and a logic case that drifts across a band edge).
   * - 2
     - The range rows pass on codes 0 to 255 while band search runs at code 128, so a corner can pass both
       range rows and still fail calibration at N = 16.
     - high
     - The ring bench is to report coverage at code 128 with vp at vref beside the rows' own figure.
     - Not built yet (ring bench).
   * - 3
     - In the finest gear the code alternates between two values and the fraction carries no information,
       so freezing the rounded accumulator can hold 0.9 LSB (53 ps) of residual and end hold at once.
     - high
     - Hold freezes the rounded mean of the codes applied over the last 32 cycles of the finest gear.
     - Logic unit bench (``hold_freeze_block_mean``), whose planted copy that freezes the integer part of the
       accumulator is caught by tests/test_rtl_units.py. The model hold run with the exact code midway
       between two codes is not built yet.
   * - 4
     - The bandwidth row can be met by a gain trim that the model picks from simulated k_p, which no chip
       could find.
     - medium
     - The model bench is to use the reset trim table at every corner.
     - Not built yet (gain trim and model bench).
   * - 5
     - Relock loads a TABLE entry made at another supply and temperature, up to 5.4% off, which overshoots
       800 MHz and takes far longer than 20 µs in the fine gears.
     - medium
     - The 1 LSB gear is now left only at its second sign reversal, so a large code error is walked off at
       full speed. The loaded entry is to be shifted by the drift seen at the present N, and relock rows run
       with TABLE filled at the opposite supply limit.
     - Logic unit bench (``gear_ladder_count``) for the gear rule. Relock and TABLE are not built yet.
   * - 6
     - During the 90 mV supply ramp the fine gears are slower than the drift, so window flags pile up and
       lock is lost before the ramp ends.
     - high
     - In tracking, three consecutive window flags return the integrator to the 1/4 gear before loss of lock
       can be declared. The ramp row is to count re-engagement only where lock was never lost.
     - Logic unit bench (``tracking_regear_without_loss``, which prints ``regear_loss_of_lock = 0``), with a
       planted copy that drops the regear caught by tests/test_rtl_units.py. The model ramp run is not built
       yet.
