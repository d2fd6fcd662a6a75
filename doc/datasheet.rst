Brefab datasheet
================

Brefab multiplies a 50 MHz reference by N = 8 to 16 into a 400 to 800 MHz clock for a fabric spine of
1 pF. The proportional path is a tri-state PFD and a charge pump into a 17 kΩ resistor, so every
reference cycle moves the oscillator in proportion to the phase error. The integral path is a bang-bang
sampler whose decisions step an accumulator in the logic, which sets an 8-bit current DAC. Once the loop
is locked the accumulator freezes (hold), and a phase window of ±τw around the lock point re-engages it
when the phase held by the proportional path drifts out.

Every figure in this document names its run under runs/ and its source: extracted (the ring from its
layout with its capacitance, every other block schematic), the schematic (transistors with junction areas and
estimated wire loads), the settling run of the loop (an oscillator and divider fitted to the transistor ring
and divider at that corner, every other block transistors), the model (the edge-by-edge loop model with
parameters from the benches at that corner, around the logic's RTL), or the routed logic (the stock OpenROAD
flow on sky130hd).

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
   * - fb
     - out
     - the divider's output through a clock buffer (kit clkbuf_4), the clock of the logic's frequency
       counter; rated for up to 100 fF of route and input load, which does not reach the pfd or samplers.
       At 100 fF it rises 0.28, 0.35 and 0.24 ns after the divider's output, in 0.40, 0.47 and 0.36 ns
       from 10 to 90% (tt, slow, fast; transistor run, ci-2026-12-23e)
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
     - pump current, 12 + trim units of about 3.4 µA at tt; the unit rises with temperature and falls with
       the supply
   * - wtrim0, wtrim1
     - in
     - phase window trim, about 14 ps a step, code 1 for 70 ps
   * - vdd, vdd_clk, vss
     - supply
     - core supply, output buffer supply, ground

The logic, brefab_ctrl, drives every control pin through a kit inverter and reads the three sampler
outputs at the next rising edge of ref. Its inputs come from pins of the same names, except ref_clk, which
is taken from ref, and fb_clk, which is taken from fb and clocks the frequency counter that band search and
the frequency check use. rst_n and the register port (addr, wdata, we) come from the chip.

Operating modes
---------------

In tracking the pump corrects the phase every reference cycle and the bang-bang decisions step the DAC code
through a gear ladder of 1, 1/4, 1/16, 1/64 and 1/256 LSB a decision. Lock is declared after 32 cycles with
no window flag and a balanced count of late decisions, and 32 cycles later in the finest gear the code
freezes (hold). In hold only the proportional path acts, so the bang-bang limit cycle is gone, and a phase
beyond the window of ±τw on six consecutive cycles re-engages tracking. A write of N relocks from the
calibration table, with a divider reload on the reference edge that applies the new ratio, carrying the
drift seen at the present N. When drift takes the code below 16 or above 239 in tracking, the loop moves to
the next slower or faster band, in any band but the last, at the code of the same frequency by the current
ratio of the nearest pair of bands that calibration locked (registers, Relock and band hop).

Temperature after calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The calibration table is made once, at enable, and the loop follows the die's temperature from there with
its band walk, with no new calibration. At tt the ring at a fixed band and code runs at 0.914 of its 27 °C
frequency at −40 °C and 1.066 at 125 °C (16.6% over the range, extracted ring, run temperature-ring),
against one DAC span of 11 to 14%. In the logic bench at tt (typical parameters with the ring scaled by
those ratios, the die moved over the whole range in 25,000 reference cycles, run temperature-follow,
gain-table.txt), with
the table made at −40 °C and at 125 °C:

.. list-table::
   :header-rows: 1

   * - Case
     - Bands walked
     - Static phase error after
     - Largest phase error at a hop
     - Relock to 8 and back to 16
   * - N = 8 in hold, heated
     - 16 to 20
     - +9 ps
     - 170 ps
     -
   * - N = 8 in hold, cooled
     - 21 to 17
     - −6 ps
     - 253 ps
     -
   * - N = 16, heated, then relocks
     - 1 to 4
     - +4 ps
     - 92 ps
     - 3.28 and 2.16 µs
   * - N = 16, cooled, then relocks
     - 4 to 2
     - +4 ps
     - 422 ps
     - 2.28 and 2.42 µs

The loop stays locked throughout, with no loss of lock. A hop between the two bands of a table entry keeps
the frequency to within 0.25 code; a hop into other bands takes the ratio of a pair up to a few bands away
and lands up to about 7 codes off, a phase error of a few hundred ps with the window flagged for at most 31
cycles.
At slow and fast the ring's range bounds the temperature that the loop can follow: at ss and 1.71 V the ring
makes 800 MHz only down to −10 °C (band 0 at code 255 runs at 771.5 MHz at −40 °C), and at ff and 1.89 V it
makes 400 MHz only up to 64 °C (band 31 at code 0 runs at 416.5 MHz at 125 °C), whatever the table holds
(extracted ring, runs temperature-ring and temperature-reach).

Relock against step size
~~~~~~~~~~~~~~~~~~~~~~~~

A relock to any N takes 1.3 to 5.3 µs at tt, against the 20 µs limit, and no relock lost lock (model
with the RTL, parameters measured on the extracted ring, run ``relock-steps-tt``). The time does not grow
with the step: after the write the phase settles within about 25 cycles, and lock is then declared once the
bang-bang decisions balance inside a 32-cycle lock window, which the random jitter of the model delays by
up to 4 µs. Without random jitter every relock to one N takes the same time, 1.5 to 1.7 µs. Up steps
overshoot by 6.0 to 8.7% of the new frequency while vp rises, down steps by at most 0.1%.

.. list-table:: Relock time (µs) at tt, from the N of the row to the N of the column
   :header-rows: 1
   :stub-columns: 1

   * - from
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
     - 16
   * - 8
     -
     - 1.50
     - 1.46
     - 1.56
     - 5.30
     - 2.36
     - 1.52
     - 2.04
     - 1.44
   * - 9
     - 2.76
     -
     - 1.50
     - 1.46
     - 1.54
     - 2.14
     - 1.62
     - 3.48
     - 1.52
   * - 10
     - 1.50
     - 1.68
     -
     - 2.08
     - 1.54
     - 1.70
     - 1.54
     - 1.48
     - 1.54
   * - 11
     - 2.72
     - 1.68
     - 2.10
     -
     - 1.70
     - 2.18
     - 2.06
     - 2.22
     - 1.60
   * - 12
     - 1.52
     - 2.32
     - 1.42
     - 1.76
     -
     - 1.58
     - 1.62
     - 1.50
     - 1.32
   * - 13
     - 1.42
     - 2.16
     - 1.46
     - 1.74
     - 1.60
     -
     - 2.16
     - 1.54
     - 1.46
   * - 14
     - 2.34
     - 1.52
     - 1.48
     - 2.14
     - 2.02
     - 4.08
     -
     - 1.50
     - 3.32
   * - 15
     - 1.58
     - 1.60
     - 1.50
     - 2.98
     - 1.62
     - 1.48
     - 1.56
     -
     - 2.16
   * - 16
     - 1.58
     - 1.58
     - 2.16
     - 1.62
     - 1.56
     - 1.54
     - 1.46
     - 1.50
     -

.. image:: plots/relock_steps.png
   :width: 70%

Start-up
--------

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Step
     - Action
     - Time
   * - 1
     - Supply up, rst_n low; en of the pll high, which starts the bias
     - i_flat within 10% of its value 0.86 µs after a 1 µs supply ramp (bias-tt)
   * - 2
     - rst_n high; firmware writes LOOP, TRIM where a band's gain differs from the reset table, DIVN,
       then CTRL with enable (and hold_enable)
     - reset released on the second reference edge
   * - 3
     - The sequencer waits for the bias
     - 16 cycles, 0.32 µs
   * - 4
     - Calibration: band search and lock in both bracketing bands for N = 8 to 16, filling TABLE
     - about 10,000 cycles, 200 µs (logic bench, typical parameters)
   * - 5
     - Lock at the requested N from its TABLE entry; ready and oe rise one cycle after lock
     - 1.4 to 2.1 µs (model, relock figures)
   * - 6
     - Tracking, then hold; STATUS shows locked, mode and any loss of lock
     -

The register map and the order in which firmware sets band, gain and mode follow at the end of this
document. A calibration failure (cal_fail in STATUS) leaves the pump, the output buffer and ready off.

Results by corner
-----------------

Every figure comes from CI's run of signoff/brefab.toml on a clean clone (run ci-2026-12-24): extracted (the
ring from its layout, the other blocks schematic), settling and transistor runs of the two-run loop, and the
model with its parameters measured at the corner and the logic's RTL under cocotb, the detector's offset bench
over 30 mismatch samples, and the logic routed by the stock OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 12 16

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source, runs
   * - Loop locks, holds and takes a 100 ps step (two-run form)
     - yes, lock at cycle 77
     - yes, lock at cycle 82
     - yes, lock at cycle 106
     - yes
     - settling and transistor runs, ci-2026-12-24
   * - Static phase error in tracking
     - −15.5 ps
     - −11.0 ps
     - −13.0 ps
     - ±60 ps
     - settling run, ci-2026-12-24
   * - Detector offset, 3σ of 30 mismatch samples
     - −9.5 to 11.6 ps
     -
     -
     - ±60 ps at tt
     - schematic, ci-2026-12-23e
   * - Model against transistors after a 100 ps step
     - 4.3%
     - 4.3%
     - 9.7%
     - 20%
     - model and settling run, ci-2026-12-24
   * - Power at 800 MHz with the 1 pF spine (of which outbuf)
     - 6.39 (3.57) mW
     - 5.76 (3.26) mW
     - 7.08 (3.90) mW
     - 14 mW at tt
     - transistor run, ci-2026-12-24
   * - Ring band 31 / band 0 at code 128
     - 294 / 947 MHz
     - 231 / 835 MHz
     - 373 / 1067 MHz
     - ≤ 400 / ≥ 800 MHz
     - extracted, ci-2026-12-24
   * - Least band overlap, largest band step
     - 43.9%, 6.8%
     - 21.0%, 7.6%
     - 59.2%, 6.3%
     - ≥ 10%; step 7.7% (budget)
     - extracted, ci-2026-12-24
   * - Bandwidth at N = 8 / 16
     - 4.28 / 3.74 MHz
     - 4.44 / 3.35 MHz
     - 3.40 / 3.33 MHz
     - 3 to 5 MHz
     - model, ci-2026-12-24
   * - Phase margin at N = 8 / 16
     - 70.8 / 71.5°
     - 68.5 / 70.9°
     - 72.3 / 72.5°
     - at least 55°
     - model, ci-2026-12-24
   * - Bandwidth and phase margin at N = 8 / 16, tt at −40 °C with 1.71 V; with 1.89 V
     - 4.25 / 4.14 MHz, 71.0 / 71.4°; 4.13 / 3.42 MHz, 70.4 / 71.4°
     -
     -
     - 3 to 5 MHz, at least 55°
     - model, ci-2026-12-24
   * - Relock 400 to 800 MHz / 800 to 400 MHz
     - 1.52 / 4.12 µs
     - 1.84 / 2.70 µs
     - 2.30 / 1.54 µs
     - 20 µs
     - model, ci-2026-12-24
   * - Relock peak above the higher frequency
     - 6.0%
     - 5.1%
     - 6.6%
     - 2%
     - model, ci-2026-12-24
   * - Code changes in 10,000 cycles of hold with the estimated jitter, worst of 20 seeds
     - 651 (9 seeds never held)
     - 1336
     - 221 (19 seeds never held)
     - 0
     - model (jitter bench), ci-2026-12-24
   * - Hold window margin in σ of the hold jitter (an estimate)
     - 0.42
     - 0.59
     - 0.20
     - 5σ (budget)
     - model (jitter bench), ci-2026-12-24
   * - 90 mV ramp: re-engaged, largest phase error
     - yes, 95 ps
     - lost lock, 1389 ps
     - yes, 89 ps
     - yes, 150 ps
     - model, ci-2026-12-24
   * - Jitter in hold / tracking, 10 kHz to 25 MHz (an estimate)
     - 70.6 / 61.0 ps
     - 54.8 / 48.4 ps
     - 94.8 / 79.2 ps
     - 12 ps in hold at tt
     - model (jitter bench), ci-2026-12-24
   * - Reference spur in hold / tracking
     - −42.6 / −55.9 dBc
     - −44.7 / −56.8 dBc
     - −41.2 / −54.6 dBc
     - −32 dBc
     - pump, detector and filter on transistors, ci-2026-12-24
   * - Ring df/f per volt of vdd at 800 MHz
     - 0.17 /V
     - 0.43 /V
     - −0.14 /V
     - 0.3 /V (budget)
     - extracted, ci-2026-12-24
   * - Ring df/f per volt in the 25 ns after a 50 mV step down; over a 90 mV ramp down in 10 µs, the free ring's drift included
     - 0.37; 0.27 /V
     - 0.57; 0.54 /V
     - 0.10 /V; not run
     - 0.3 /V (budget)
     - extracted, supply-step
   * - DAC LSB at 800 MHz; Icp·R·k_p at N = 8 / 16, k_p at the lock point, the logic's trim
     - 0.045%, 0.370 / 0.348
     - 0.033%, 0.370 / 0.309
     - 0.055%, 0.332 / 0.327
     - 0.075% (budget); 0.295 to 0.42
     - model, ci-2026-12-24
   * - Loop gain on the transistors after a 200 ps kick of fb, N = 8 / 16; the model's against it
     - 0.362 / 0.337; +2.0 / +3.2%
     - 0.352 / 0.300; +5.3 / +3.0%
     - 0.350 / 0.312; −5.1 / +4.9%
     - within 10%
     - pfd, pump, filter, vtoi, idac and extracted ring, ci-2026-12-24
   * - Logic bench around the model: cases, failures
     - 21, 0
     -
     -
     - 8 cases, 0
     - model and RTL, ci-2026-12-24
   * - Routed logic: worst setup / hold slack over ss and ff with a 5% derate, route violations
     - +1.19 / +0.093 ns, 0
     -
     -
     - ≥ 0, 0
     - stock OpenROAD flow, ci-2026-12-24
   * - Analog top and logic at tt (logic by default activity)
     - 17.2 mW
     -
     -
     - 14 mW
     - transistor run and flow, ci-2026-12-24

At slow the extracted ring moves 0.43 /V with the supply and the DAC spans 8.3% of f, so the 90 mV ramp that
takes the code down toward an end of its range loses lock there (design notes, Relock at slow with the
extracted ring). The jitter is an estimate, far over its limit from the flicker of the devices that set the
ring's current (design notes, Jitter estimate), and with it injected, with its spectrum, the model's hold cases rarely reach hold and change their code when they do (651, 1336 and 221 changes at tt, slow and fast, where 9 and 19 of 20 seeds never held at tt and fast; run ci-2026-12-24; design notes, Hold with the estimated jitter).

Power by block
--------------

Power at tt and 800 MHz (N = 16) with the 1 pF spine, over the ten cycles from lock of the loop bench's
transistor run with an ammeter in each block's supply (extracted ring, run ci-2026-12-24). The output buffer
runs from vdd_clk, every other block from vdd, the fb pin's buffer (fbbuf) among them with the pin's rated 100
fF. The lpf draws nothing from the supply. The logic's figure comes from the stock OpenROAD flow's power
report at tt with OpenSTA's default activity (run ci-2026-12-24), an upper estimate far over the 0.6 mW budget.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Block
     - Power (mW)
   * - outbuf, into 1 pF
     - 3.57
   * - ring
     - 1.61
   * - bias
     - 0.43
   * - cp
     - 0.33
   * - idac
     - 0.17
   * - divider
     - 0.16
   * - bbpd
     - 0.05
   * - vtoi
     - 0.03
   * - pfd
     - 0.02
   * - fbbuf, into 100 fF
     - 0.02
   * - refbuf
     - 0.01
   * - analog total
     - 6.39
   * - logic (brefab_ctrl) at 50 MHz, routed
     - 10.8

Block figures
-------------

Each block's own bench, schematic unless the row says extracted. Bias lines come from the bias block in the
oscillator, ring and model benches and from 10 µA bench sources in the pump and detector benches.

.. list-table::
   :header-rows: 1
   :widths: 12 40 16 16 16

   * - Block
     - Figure
     - tt
     - slow
     - fast
   * - bias
     - i_flat (``bias-*``, ``osc-*``)
     - 10.12 µA
     - 9.87 µA
     - 9.78 µA
   * - bias
     - i_flat change per volt of vdd, vref noise at 100 kHz (bias-tt)
     - −67%/V, 7.9 nV/√Hz
     -
     -
   * - ring
     - band 0 / 31 at code 128, extracted (``ring-*``)
     - 951 / 296 MHz
     - 838 / 232 MHz
     - 1074 / 376 MHz
   * - ring
     - least band overlap, largest band step, extracted (``ring-*``)
     - 43.7%, 6.8%
     - 20.1%, 7.6%
     - 58.4%, 6.3%
   * - ring
     - df/f per volt of vdd at 800 MHz, extracted (``ring-*``)
     - 0.17 /V
     - 0.44 /V
     - −0.14 /V
   * - idac
     - LSB at 800 MHz, extracted ring (``model-extracted-*``)
     - 0.045%
     - 0.033%
     - 0.055%
   * - vtoi
     - k_p at 800 MHz, the slope at vref at the lock code; Icp·R·k_p at the logic's trim; extracted ring (model
       bench, ci-2026-12-24)
     - 0.276 /V, 0.348
     - 0.182 /V, 0.309
     - 0.376 /V, 0.327
   * - cp
     - Icp at trim 8, worst mismatch over vp 0.6 to 1.2 V (``cp-*``)
     - 69.3 µA, 1.88%
     - 77.6 µA, 2.15%
     - 58.8 µA, 3.74%
   * - pfd
     - reset pulse (params-tt, params-slow, crossings)
     - 0.46 ns
     - 0.63 ns
     - 0.33 ns (ff, high R and C)
   * - bbpd
     - center offset, early and late window, mean ± 3σ of 30 mismatch samples at wtrim 1 (ci-2026-12-23e)
     - 1.1 ± 10.5, −68.4 ± 9.4, 70.3 ± 14.7 ps
     -
     -
   * - bbpd
     - τw early / late at wtrim 1, center flip (fb less ref at the detector's pins), with the pfd's and
       the fb pin buffer's loads (spur bench, ci-2026-12-23e)
     - 70.0 / 69.5 ps, 1.5 ps
     - 78.5 / 77.5 ps, −2.3 ps
     - 68.0 / 65.5 ps, −3.5 ps
   * - divider
     - fb high at 800 MHz, N = 16; power (blocks-tt)
     - 10.1 ns, 0.16 mW
     -
     -
   * - outbuf
     - rise / fall into 1 pF at 800 MHz (blocks-tt, crossings)
     - 104 / 74 ps
     - 136 / 78 ps (ss, −40 °C)
     - 89 / 54 ps (ff, high R and C)

Closed loop
-----------

The loop is judged in the specification's two-run form at every corner. The settling run keeps the
logic in d_cosim and every block as transistors except the ring and divider, which are replaced by an
oscillator and divider fitted at that corner to the transistor ring's tuning and the transistor divider's
delay; it starts at N = 16 from preset band and code with a 1 ns phase error, goes down the gear ladder to
lock and hold, and takes a 100 ps reference step. The transistor run starts the whole pll in lock and
applies ten reference edges with known offsets of both signs; it must show exactly N oscillator periods
between fb edges and a pump charge and bb_late of the correcting sign in every cycle, and it gives the power
and the fb high time. The whole transistor loop in one run is a make target, recorded in the runs ``loop-full-*``.

With the drawn ring in every bench, the whole transistor loop at tt locked at cycle 87 and held at cycle
119 of its run, with a static phase error of −26.8 ps, 6.34 mW and a model agreement of 10.6% after the
100 ps step (run ``loop-full-tt``, extracted.txt; 83 CPU minutes); at fast it locked at cycle 148 and held
at 180, with −4.0 ps, 7.05 mW and 7.5% (run ``loop-full-fast``, extracted.txt). At slow it locked at cycle 309
and held at 403 with −7.5 ps in hold, and its 9 µs cap came 266 ns into the step window (run
``loop-full-slow``, extracted.txt). The settling runs of CI's loop bench
are in the results above. In a noiseless loop the 1/256 gear walks one way for up to 128 decisions to the
next code threshold, and the lock detector's 8 to 24 late decisions in 32 cycles wait for that walk, which
takes most of the settling run's CPU time (design notes, Gear ladder cycling at tt).

The logic's own power is not in these figures; the flow gives it (Power by block).

Routed by the stock OpenROAD flow on sky130hd (flow/config.mk, ref_clk at 20 ns and fb_clk at 5 ns), the
logic has 9,867 cells on 91,266 µm² and no route violation, and its worst slack with the 5% derate is +1.19 ns
for setup and +0.093 ns for hold over ss_100C_1v60 and ff_n40C_1v95 (run ``ci-2026-12-24``).

Drawn ring
----------

The ring and its band bank are drawn by layout/ring.py (gdstk) into one cell of 55.6 × 55.3 µm
(3,076 µm² by its bounding box): five current-starved stages of 16/8 µm inverters at l = 0.15 µm, each
starved by nine 5 µm fingers at l = 0.5 µm from each rail, over their banks of 31 cap_mim_m3_1 units of
1.45 µm each, switched to vss by their own nfets, and the five stage buffers. signoff/ring.toml signs it
off on the kit's DRC decks, LVS and a capacitance-only extraction, and its bench prints band 0 at code 128
on the extracted ring alone. The extracted ring runs at 0.67 to 0.72 of its bare schematic (runs ``ring-*``).

.. image:: plots/ring_layout.png
   :width: 60%

.. image:: plots/tuning_curves.png
   :width: 100%

Jitter and spur
---------------

The jitter at 800 MHz is an estimate: the impulse sensitivity function of the extracted ring from charge
kicks, .noise of each source at its bias points, and the model's loop, integrated from 10 kHz to 25 MHz. In
hold only the proportional path acts; in tracking the integral path is added, linearised at 3 ps of detector
jitter. Almost all of the jitter is flicker of the devices that set the ring's current (the bias core first,
then the idac floor and the ring's control mirror), far over the 12 ps limit at tt. The ring's own devices give
2.4 to 3.0 ps, the pump, resistor and vref 1.2 to 1.6 ps. The reference spur at 800 MHz comes from the spur
bench, with the pfd, pump and lpf on transistors and the ring's measured gain, in hold with the phase at the
window's edge and in tracking at the residual phase.

.. list-table:: Tracking against hold at 800 MHz
   :header-rows: 1
   :widths: 22 13 13 13 39

   * - Figure
     - tt
     - slow
     - fast
     - Source, runs
   * - Jitter in hold, 10 kHz to 25 MHz (estimate)
     - 75.3 ps
     - 56.6 ps
     - 97.7 ps
     - model, extracted ring, ci-2026-12-21c
   * - Jitter in tracking (estimate)
     - 64.5 ps
     - 49.8 ps
     - 81.5 ps
     - model, extracted ring, ci-2026-12-21c
   * - Reference spur in hold
     - −43.3 dBc
     - −45.8 dBc
     - −41.2 dBc
     - spur bench, extracted ring's gain, ci-2026-12-21c
   * - Reference spur in tracking
     - −56.3 dBc
     - −57.6 dBc
     - −53.5 dBc
     - spur bench, extracted ring's gain, ci-2026-12-21c

Tracking has the lower jitter, because the integral path also holds down the ring's flicker inside the loop
bandwidth. Hold has the larger spur, because its phase may sit at the window's edge, where the pump conducts
for about 70 ps every reference cycle. The run ``modes`` gathers both from the
recorded runs ``model-extracted-*`` (hold-estimate.txt, within 1.1 ps of CI's) and ``pump-*`` (the
schematic ring's gain, within 0.8 dB), and draws the plot below (``make modes``).

.. image:: plots/modes.png
   :width: 80%

.. image:: plots/phase_noise_tt.png
   :width: 80%

.. include:: registers.rst
