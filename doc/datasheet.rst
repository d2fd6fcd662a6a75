Brefab datasheet
================

Brefab multiplies a 50 MHz reference by N = 8 to 16 into a 400 to 800 MHz clock for a fabric spine of
1 pF. The proportional path is a tri-state PFD and a charge pump into a 17 kΩ resistor, so every
reference cycle moves the oscillator in proportion to the phase error. The integral path is a bang-bang
sampler whose decisions step an accumulator in the logic, which sets an 8-bit current DAC. Once the loop
is locked the accumulator freezes (hold), and a phase window of ±τw around the lock point re-engages it
when the phase held by the proportional path drifts out.

All figures in this document come from schematic simulation at the typical corner (tt, 1.8 V, 27 °C)
unless a row says otherwise, and each names its run. No model or extracted figure exists yet.

Pins of the analog top (pll)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - ref_in
     - in
     - 50 MHz reference, CMOS levels
   * - clk_out
     - out
     - output clock into the fabric spine (1 pF), the inverse of the ring's osc, low while oe is low
   * - ref
     - out
     - buffered reference, the clock of the logic
   * - bb_late, win_early, win_late
     - out
     - sampler decisions, valid from about 0.4 ns after the rising edge of ref until the next one
   * - en
     - in
     - enables the bias and the ring
   * - oe
     - in
     - enables the output buffer
   * - cp_en
     - in
     - enables the charge pump
   * - reload
     - in
     - holds the divider in its start state while high, so that fb follows the reference edge at
       which it falls
   * - p0 to p3, ext
     - in
     - divider ratio: N = 16 + p with ext low, N = 8 + p0..p2 with ext high
   * - band0 to band4
     - in
     - oscillator band, 0 the fastest
   * - code0 to code7
     - in
     - integral DAC code
   * - trim0 to trim3
     - in
     - pump current, 48 + 4 × trim µA
   * - wtrim0, wtrim1
     - in
     - phase window trim, about 14 ps a step, code 1 for 70 ps
   * - vdd, vdd_clk, vss
     - supply
     - core supply, output buffer supply, ground

The logic, brefab_ctrl, drives every control pin through a kit inverter and reads the three sampler
outputs at the next rising edge of ref. Its register map is in the register reference (registers.rst).

Start-up
--------

After reset the sequencer waits 16 reference cycles for the bias. Firmware writes LOOP, TRIM, BAND,
CODE and DIVN during that time and then sets enable and hold_enable in CTRL. On the next edge the
divider is reloaded for one cycle, the pump is enabled two edges later, and the integrator starts in
the 1 LSB gear. It leaves that gear at its second sign reversal and then steps through 1/4, 1/16, 1/64
and 1/256 LSB a decision. Lock is declared after 32 cycles with no window flag and 8 to 24 late
decisions, and ready (oe) goes high. After 32 more cycles in the 1/256 gear the code freezes at the
rounded mean of the last 32 applied codes, and the loop is in hold.

Band search, calibration of TABLE for all nine N, gain trim tables and relock are not built yet, so
BAND and CODE are written from a measured tuning table for now.

Block figures
-------------

Each block's own bench at tt, with bias lines from 10 µA bench sources (run ``blocks-tt``, schematic;
the figures are in runs/blocks-tt/).

.. list-table::
   :header-rows: 1
   :widths: 14 44 14 28

   * - Block
     - Figure
     - Value
     - Budget
   * - bias
     - i_flat, -40 / 27 / 125 °C
     - 9.94 / 10.05 / 9.92 µA
     - ±15%
   * - bias
     - i_flat at 1.71 / 1.89 V
     - 9.54 / 10.55 µA
     - tracks the supply
   * - bias
     - vref, noise at 100 kHz
     - 0.900 V, 7.9 nV/√Hz
     - 0.9 V, 10 nV/√Hz
   * - ring
     - band 0 / 15 / 31 at code 128
     - 1182 / 520 / 324 MHz
     - 290 to 1100 MHz
   * - ring
     - band 6 at code 128, code for 800 MHz
     - 786 MHz, 141
     -
   * - ring
     - band step at band 0
     - 7.6%
     - at most 9.5%
   * - ring
     - DAC span, band 0 / 31
     - 32.8 / 37.9%
     - at least 26%
   * - ring
     - power at 800 MHz
     - 1.50 mW
     - 1.8 mW
   * - ring
     - df/f per volt of vdd, with fixed bias
     - 0.43 /V
     - 0.3 /V with the real bias
   * - vtoi
     - k_p over vref ± 0.3 V (below / above vref)
     - 0.227 /V (0.264 / 0.191)
     - 0.25 /V ± 30%
   * - pfd
     - reset pulse
     - 0.46 ns
     - 0.3 to 1.1 ns
   * - pfd
     - up − down against offset at ±20 and ±50 ps
     - within 1.1 ps
     - no dead zone
   * - cp
     - Icp at trim 0 / 8 / 15 (up, vp = 0.9 V)
     - 48.0 / 79.0 / 105.9 µA
     - 48 / 80 / 108 µA
   * - cp
     - worst up/down mismatch, vp 0.6 to 1.2 V
     - 4.1%
     - 3% (missed, see the design notes)
   * - divider
     - count at 800 MHz, N = 16 and 8
     - 16.000, 8.000
     -
   * - divider
     - fb high time at 800 MHz, N = 16
     - 10.1 ns
     - at least 4 ns
   * - divider
     - power at 800 MHz
     - 0.16 mW
     - 0.8 mW
   * - outbuf
     - rise / fall (20 to 80%) into 1 pF at 800 MHz
     - 104 / 74 ps
     - at most 150 ps
   * - outbuf
     - power at 800 MHz
     - 3.55 mW
     - 5 mW
   * - bbpd
     - center offset, τw early / late at wtrim 1
     - 1.0 ps, 70.3 / 69.8 ps
     - 70 ps, skew at most 10 ps
   * - bbpd
     - power at 50 MHz
     - 0.045 mW
     -

Closed loop
-----------

The closed loop runs every analog block as transistors, with the logic in ngspice's d_cosim driving the
control pins through kit inverters, at N = 16 (run ``loop-tt``, schematic, recorded in runs/loop-tt/). The
bench measures the ring's tuning inside the pll first and writes BAND and CODE from it. The reference then
enters through 50 Ω with 100 ps edges, is delayed by 2.5 ns on the edge that enables the pump, and steps by
100 ps once hold has lasted 10 cycles. The run ends 52 cycles after that step.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Closed loop at N = 16 locks, enters hold and holds through a 100 ps reference step (lock_typical)
     - yes (also at fast, run loop-fast, not at slow, run loop-slow)
   * - Reference cycles from pump enable to lock, and to hold
     - 80, 112
   * - Phase error at the first comparison
     - 1068 ps
   * - Static phase error, mean of the last 40 cycles of the 1/256 gear
     - 11.3 ps
   * - Code frozen in hold, against the preset
     - 103 (-3.4 LSB)
   * - Power at 800 MHz in hold with the 1 pF spine, analog blocks (of which outbuf)
     - 5.89 mW (3.56 mW)
   * - fb high time
     - 9.8 ns
   * - Peak phase error after the 100 ps step
     - -141 ps
   * - CPU time of the loop transient, kit device instances in pll
     - 67 min, 655

.. image:: plots/lock_transient_tt.png

The logic's own power is not in these figures. It will come from the flow, which is not built yet. Jitter,
spur, relock, hold stability and the supply ramp come from the loop model, which is not built yet either.

