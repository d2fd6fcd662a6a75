Design review
=============

The plan was reviewed four times by reading alone, against the specification and its locked rows: twice
before design work, once after the first closed loop, when its netlists, transient and logs were read and
the oscillator bench was run at the corners and crossings, and once after the whole specification was built. Each finding below was shown with a concrete
failing case. The tables give the fix that the plan now carries and the test or run that covers it. Where
that test or run is not built yet, or does not pass, the table says so, and the item is on the pending list
in ``signoff/pending``.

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
     - After the binary search both bracketing bands are counted over 256 cycles and the nearer is kept.
       Failure is reported only when the nearer is more than 4% off.
     - Logic bench cases calibration_n8, calibration_n16, search_fast_end, search_slow_end, fast_end_3pct,
       slow_end_3pct and bands_scaled_085 and _120 (run logic); unit cases calibration_near_band_0 and _31.
   * - 2
     - In the 1 LSB gear the code limit-cycles by several LSB, so the phase never stays inside the window
       for 32 cycles and lock is never asserted.
     - high
     - Gear ladder 1, 1/4, 1/16, 1/64, 1/256. Lock detection starts in the 1/64 gear. Hold re-engages
       tracking in the 1/4 gear.
     - Settling run of the loop bench at tt (run loop2-tt), the whole transistor loop (runs ``loop-full-*``),
       and the model with the logic under cocotb at every corner (runs ``model-*``). The settling run at slow
       did not lock before the DAC's code-step kick was mended (design notes, DAC kick at a code step).
   * - 3
     - With τw at 40 ps, 20 ps of skew and 16 ps of residual, hold ended on detector jitter alone.
     - high
     - τw of 60 to 90 ps from delays on the flat current, a 2-bit trim, skew of at most 8 ps.
     - Model bench hold row at every corner with the measured samplers and τw at 60 ps: no code change in
       20 seeds (runs ``model-*``). bbpd bench at every corner (runs ``bbpd-*``). Offset bench over 30
       mismatch samples at tt: windows −77.6 to −58.6 ps and 56.2 to 85.0 ps (3σ) about a center of 1.3 ps,
       one sample's late window at 59.5 ps (run offset-tt); its planted fault
       (tests/faults/bbpd_fb_inverters_dropped.patch) is caught on detector_offset.
   * - 4
     - A ±6% DAC could not hold the band residual and a 90 mV supply ramp.
     - high
     - Supply-tracking ring current, band hop near either end of the code range to the other locked band.
     - Model ramp rows in both directions with the hold code mid-range and near either guard (runs
       ``model-*``, ``model-extracted-*``): met at tt and fast; at slow the 90 mV ramp down and the guard ramp
       near code 33 lose lock, because the extracted ring moves 0.44 /V with the supply there and the DAC spans
       only 8.3% of f (pending, ramp_reengage and ramp_phase_error).
   * - 5
     - The ramp budget assumed half of a starved ring's supply sensitivity.
     - medium
     - Supply-tracking flat current (at most 0.3 /V), debounce of 6 cycles as a register.
     - Oscillator bench prints df/f per volt at every corner (runs ``osc-*``): 0.11, 0.38 and −0.22 /V at tt,
       slow and fast. Model ramp at slow with that figure: 87 and 105 ps mid-range (run model-slow).
   * - 6
     - A write of N left the divider phase arbitrary, so the ring could run above the divider's range.
     - medium
     - Divider reload on the reference edge that applies p and ext. TABLE filled for all N before ready.
       Divider counts to 1.15 times the top frequency.
     - Logic bench cases relock and no_search_after_ready (run logic); model relock rows at every corner
       (runs ``model-*``); divider bench counts right up to 1.4 to 2.6 GHz at the crossings (runs crossings).
       The ring bench clocks the divider at 1.15 times the extracted ring's top frequency at N = 8, 15 and 16
       and counts every ratio right, with fb high for 3.1 to 4.1 ns there (runs ``ring-*``).
   * - 7
     - A beta-multiplier current alone moved the ring out of range at the crossings.
     - medium
     - Ring floor, DAC, pump and window delays on a temperature-flat current. Only the vtoi tail uses the
       beta multiplier.
     - make crossings (runs crossings): i_flat holds within 5% at ss and −40 °C but not at ff and 125 °C
       (+18.6%) nor with the passives against the transistors (+73% and −44%), which is pending.
   * - 8
     - A reset pulse of 120 to 250 ps was not reachable with kit flip-flops.
     - medium
     - Budget of 0.3 to 1.1 ns from the flip-flops' own reset path.
     - PFD bench at tt and the crossings: 0.33 to 0.62 ns (runs crossings); the model's parameter bench
       measures it at each corner. Spur bench at every corner with the extracted ring's gain (run ci-2026-12-21c): hold −43.3,
       −45.8 and −41.2 dBc and tracking −56.3, −57.6 and −53.5 dBc at tt, slow and fast against −32 dBc; the
       hold budget of −43 dBc is missed at fast (design notes, Pump charge at zero phase).
   * - 9
     - The bandwidth window left no room for a 3-bit gain trim.
     - medium
     - 4-bit trim in 4 µA steps, gain within ±10% after trim.
     - Model bandwidth and phase margin rows at every corner with the trim that the logic's table gives
       (runs ``model-*``). The model's tests move the gain by ±10%.
   * - 10
     - The transistor loop did not fit its run or its CPU budget.
     - medium
     - The specification's two-run form in CI; the whole loop as a make target.
     - Loop bench prints the CPU time of each run (runs ``loop2-*``); the whole loop is recorded
       (runs ``loop-full-*``).
   * - 11
     - The static phase error budget did not close.
     - medium
     - Skew and offset of at most 10 ps each, mean over the last 40 cycles of the 1/256 gear.
     - Loop bench prints the static phase error and the code error at hold (runs ``loop2-*``). Offset bench:
       center offset −9.5 to 12.1 ps (3σ over 30 samples, run offset-tt), which with the loop's −15.5 ps at
       tt adds to 27.6 ps against the 60 ps of the goal static_phase_error_ps.
   * - 12
     - The output buffer was under-budgeted.
     - low
     - Budget of 5 mW, 9.8 mW in all.
     - Transistor run of the loop bench prints the output buffer's power apart from the total (runs
       ``loop2-*``).
   * - 13
     - A short divider output would let the sampler read a late edge as early.
     - low
     - fb stays high for at least 4 ns.
     - Transistor run of the loop bench prints the fb high time, 10.1 ns (runs ``loop2-*``).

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
     - A band hop corrected the code by a step measured from fb counts, whose error of one count put 0.9 ns
       of phase on the loop.
     - high
     - Calibration locks both bracketing bands; the hop loads the other band's locked code, re-centred by
       the DAC's current law, and restarts in the 1/4 gear.
     - Logic bench case band_hop under drift (run logic); unit case band_hop; model ramps with the hold
       code near either guard (runs ``model-*``).
   * - 2
     - The range rows pass on codes 0 to 255 while band search runs at code 128.
     - high
     - Coverage is judged at code 128 with vp at vref.
     - The oscillator bench prints band 0 and 31 at code 128 on the schematic (runs ``osc-*``), and the ring
       bench on the extracted ring at every corner in CI (runs ``ring-*``, ci-2026-12-21c).
   * - 3
     - Freezing the rounded accumulator could hold 0.9 LSB of residual and end hold at once.
     - high
     - Hold freezes the code applied most often over the last 32 cycles.
     - Unit case hold_freeze_block_mean with its planted copy (tests/test_rtl_units.py); model hold row
       with the exact code midway between two codes (runs ``model-*``).
   * - 4
     - The bandwidth row could be met by a trim picked from simulated k_p, which no chip could find.
     - medium
     - The loop gain tracks by design (pump and ring current on one flat current, vtoi on the beta
       multiplier); the trim comes from the logic's reset table.
     - Model bench reads the trim from the RTL's table for the band the logic picks (runs ``model-*``).
   * - 5
     - Relock loaded a TABLE entry made at another supply, up to 5.4% off.
     - medium
     - The entry is shifted by the drift seen at the present N; relock rows run with TABLE filled at the
       opposite supply limit.
     - Unit case relock_8_to_16; model relock rows at every corner, 1.56 to 5.80 µs on the extracted ring
       (run ci-2026-12-21c), and relock between every pair of N at tt, 1.3 to 6.0 µs (run relock-steps-tt).
   * - 6
     - During the 90 mV ramp the fine gears were slower than the drift, so lock was lost before the ramp
       ended.
     - high
     - Three consecutive window flags in tracking return to the 1/4 gear with a jump of the window's worth
       toward the flag. The ramp row counts re-engagement only where lock was never lost.
     - Unit case tracking_regear_without_loss with a planted copy; model ramp rows (runs ``model-*``).

Review of the first closed loop
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - Slow corner: the 1/16 gear hunted 100 and 101, each step down set 100.5, the lock code lay between
       99 and 100, and more than 150 decisions in a row were early.
     - high
     - A finer gear steps back up after 12 decisions of one sign counted from the first code change of the
       run; a step down starts from the mean of the accumulator since the last step or load.
     - Unit case slow_corner_strand and logic bench case slow_strand, with the planted first rule
       (tests/faults/gear_first_rule.patch) caught by both; settling runs at every corner (runs ``loop2-*``).
   * - 15
     - LSB 0.13% of f at a loop gain of 0.31: half an LSB held 42 ps, leaving 3 ps of window margin.
     - high
     - LSB at most 0.075% of f, span 17 to 19%.
     - Oscillator bench prints the worst LSB and the span (runs ``osc-*``): the LSB is 0.051 to 0.069%, but the
       span only 9 to 15% (pending, dac_span). Model hold row with the exact code midway and τw at 60 ps
       (runs ``model-*``).
   * - 16
     - The whole transistor loop took 67 CPU minutes a corner and could not run in CI.
     - high
     - The two-run form at every corner in CI; the whole loop as a make target.
     - Loop bench at 41 to 46 CPU minutes a corner under CI's full load (run ci-2026-12-21d; pending,
       bench_cpu); CI's wall time in the README; the whole loop recorded at three corners (runs
       ``loop-full-*``).
   * - 17
     - Ring supply sensitivity 0.43 /V at tt, 0.54 at slow and 0.80 at ss and −40 °C against 0.3 /V.
     - medium
     - Supply tracking of the ring current retuned.
     - Oscillator bench (runs ``osc-*``, crossings): 0.11 /V at tt and −0.22 at fast, but 0.38 at slow and 0.54
       at ss and −40 °C after three recorded attempts (pending, ring_supply_slow).
   * - 18
     - Pump mismatch 4.1% at tt, 4.3% at slow and 5.9% at fast against 3%.
     - medium
     - Idle follower and cascodes mended.
     - cp bench: 1.88, 2.15 and 3.74% (runs ``cp-*``); fast misses since the pump's unit line takes off a
       supply share (pending, cp_mismatch_fast).
   * - 19
     - The ring's range has no margin for extraction, and band 31 at code 128 is above 400 MHz at fast.
     - high
     - The ring is drawn first, the extracted-to-schematic ratio measured, and the ring re-sized from it.
     - Ring drawn (layout/ring.py) and signed off on DRC, LVS and a C-only extraction (signoff/ring.toml);
       the first draw ran at 0.70 of its schematic and reached 769 MHz at slow, so the starving devices went
       from 8 to 9 fingers and the MIM unit from 1.35 to 1.45 um. Ring bench on the extracted ring (runs
       ``ring-*``): band 0 at code 128 is 838, 951 and 1074 MHz and band 31 232, 296 and 376 MHz at slow,
       tt and fast.
   * - 20
     - The reset trim table could not hold the bandwidth at the slow corner.
     - high
     - The loop gain tracks by design; the spread came from the oscillator bench's ideal bias lines.
     - Oscillator bench from the real bias: Icp·R·k_p within −8% and +3% of tt (runs ``osc-*``); model
       bandwidth rows 3.34 to 3.45 MHz at every corner with the table's trim (runs ``model-*``).
   * - 21
     - Hold window margin set on 4 ps of jitter while the model injects the full budget.
     - high
     - Jitter budget 7.0 ps, τw 60 to 90 ps, skew at most 8 ps, the hold row as the worst of 20 seeds.
     - Model hold row over 20 seeds with τw at 60 ps (runs ``model-*``); bbpd bench τw 65 to 78 ps and skew
       within 2 ps at every corner (runs ``bbpd-*``). The jitter estimate (runs ``jitter-tt``,
       ``model-extracted-*``) finds 63 to 100 ps in hold from the ring's current sources against the 7 ps
       budget. The hold row now injects the larger of the estimate and the budget of each source, and with it
       no seed reaches hold (pending, hold_code_stable). A fourth attempt in a copy of the design reached 17.3 ps,
       at which the hold cases held (run noise-attempt4), and is not adopted yet (design notes, Supply share
       after the hold).
   * - 22
     - The step-down mean averaged across a code load, 4.7% fast after a hop at slow.
     - high
     - Every load refills the history; the mean covers only decisions since the last step or load.
     - Unit cases hop_load_alternating and relock_load_alternating.
   * - 23
     - With the finer LSB, catch-up after a hold trip was slow and every supply ramp declared loss of lock.
     - medium
     - The code moves once by the window's worth toward the flag; a gear steps down after 16 decisions only
       with a reversal; loss-of-lock flags count once the code has reversed.
     - Unit cases hold_trip_jump and loss_needs_reversal; model ramp rows at every corner print loss of
       lock (runs ``model-*``).
   * - 24
     - The band hop had no data to re-centre the code, and the headroom made hops part of the ramp.
     - high
     - Calibration locks each N in both bracketing bands and TABLE keeps both codes.
     - Logic bench cases calibration_n8, calibration_n16 and band_hop (run logic); model ramps near either
       guard (runs ``model-*``).
   * - 25
     - At the ends of the range band search accepted bands that the DAC cannot reach.
     - medium
     - Coverage at code 128, both bracketing bands counted over 256 cycles, failure past 4%.
     - Logic bench cases unreachable_fast and unreachable_slow (5 and 9% beyond the end band) and unit case
       calibration_unreachable. The ring bench reports coverage at code 128 on the extracted ring (runs
       ``ring-*``).

Review of the built specification
----------------------------------

Once every part of the specification had been built and measured on the extracted ring, the netlists of the
blocks that set the ring's current, the jitter estimate and its attempts, the RTL, the flow's report, the
pending list and the CI record were read, and CI was run on a clean clone. Three rows were added to the lock
(relock_overshoot, logic_power with the goal ip_power_mw, ring_fmin with the two crossings as corners of the
ring configuration), and the jitter rows moved to a bench of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - Jitter in hold of 75, 57 and 98 ps at tt, slow and fast, almost all flicker of the devices that set
       the ring's current.
     - high
     - Every current source of the ring's current sized by its flicker share (bias, DAC and ring mirror at
       most 4 ps each, vtoi 3 ps), the held bias with its supply share after the hold, the mirror re-drawn
       as stacks of the starving unit.
     - Not built yet (pending, jitter_hold). The jitter bench prints the estimate and each group's share at
       every corner.
   * - 27
     - The hold cases inject ring-source noise as a white-frequency walk, kinder than the flicker that makes
       up the estimate.
     - high
     - Each source injected with its estimate's spectrum.
     - The model injects each accumulating source as fifteen autoregressive stages of frequency noise fitted
       to its estimate within 1 dB (tests/test_model.py checks the injected spectrum within 1 dB from 10 kHz
       to 10 MHz; run ``noise-injection``). With it, no seed holds without code changes (pending,
       hold_code_stable).
   * - 28
     - The hold margin follows the budget's jitter, not the estimate's.
     - medium
     - τw,min less the residual and the skew at least 5σ of the estimated hold jitter at each corner.
     - The jitter bench prints hold_margin_sigma with what entered it: 0.36, 0.56 and 0.20σ at tt, slow and
       fast (run ``noise-injection``, three-corners.txt); not met (pending, hold_margin).
   * - 29
     - The jitter estimate's own command line used the nominal trim 8, the model bench the band's trim from
       the RTL: 81.15 against 75.3 ps for the same cells.
     - low
     - Every estimate takes the trim table that the RTL comes out of reset with, and its notes name the
       trim and its source.
     - Jitter bench and ``python3 -m brefab.jitter`` read the RTL's table under cocotb
       (tests/test_jitter_bench.py; runs ``jitter-cpu``, ``ci-2026-12-21d``).
   * - 30
     - Bandwidth 3.18 MHz at slow and N = 16, 6% from its floor.
     - medium
     - Icp·R·k_p about 0.345, so the worse of hold and tracking sits near 3.7 to 4.0 MHz.
     - Not built yet; the model rows at three corners print it.
   * - 31
     - A DIVN write one or two cycles after another, or on the cycle after enable, is lost.
     - high
     - Relock whenever the requested N differs from the applied one in tracking or hold.
     - Unit cases divide_write_during_relock, divide_write_after_enable and divide_write_skip_calibration
       (run logic-repairs).
   * - 32
     - A calibration restart during band search corrupts TABLE.
     - medium
     - Band search and the counter cleared on entering calibration.
     - Unit cases calibrate_write_in_band_search and enable_toggle_in_band_search (run logic-repairs).
   * - 33
     - A combinational loop through hold, freeze and the band hop on the flattened design.
     - medium
     - The integrator stalls from registered hop state.
     - yosys check on the flattened design (tests/test_rtl_units.py); the hop's new sequence in
       tests/test_integrator_sequences.py (run logic-repairs).
   * - 34
     - A stale fb count can be handed over after fb stalls with the gate open.
     - low
     - The gate opens only once the acknowledge is low.
     - Unit case stale_fb_count (run logic-repairs).
   * - 35
     - Relock peaks 5.5 to 7.6% above the new frequency at tt and fast and 19.6% at slow.
     - high
     - Locked row relock_overshoot; no relock into a band that calibration did not lock.
     - Model relock rows print the peak at every corner; not met yet (pending, relock_overshoot).
   * - 36
     - The three corners are not the ring's worst: 730 MHz at ss_cold and 439 MHz at ff_hot at code 128.
     - high
     - The ring configuration judges both range rows at five corners; the ring current follows the ring's
       speed.
     - Ring configuration at five corners, both rows printed (run ``ring-cpu``, fmax.txt); not met at the
       crossings yet (pending, ring_fmax and ring_fmin).
   * - 37
     - With a fixed full scale the DAC can't hold both its span and its LSB.
     - high
     - A DAC range per band, chosen at calibration.
     - Not built yet (pending, dac_span).
   * - 38
     - The logic puts the IP over its power limit (14.35 mW by default activity).
     - high
     - Clock gating, power from simulated activity; locked goal ip_power_mw.
     - The goal is judged in CI; not met yet (pending, ip_power_mw).
   * - 39
     - The logic is three times the size of its function.
     - medium
     - TABLE with one read port, the hop as one clamped add, about 2,000 cells.
     - Not built yet; the flow bench prints the cell count.
   * - 40
     - CI took 64 to 72 minutes on 8 cores, and 132 on a slower machine of the same kind.
     - high
     - CPU budgets a bench; no figure, corner or case lost; the model-moving fault on the shortest bench
       that carries its row.
     - Each bench prints cpu_s; before-and-after figures of each change (runs ``params-cpu``, ``pump-cpu``,
       ``ring-cpu``, ``offset-cpu``, ``loop-cpu``, ``model-cpu``, ``jitter-cpu``); CI's wall time and every
       bench's CPU time in the README (run ``ci-2026-12-21d``). Benches still over their budgets are listed
       (pending, bench_cpu).
   * - 41
     - A logic change said to keep behaviour moved the held code at fast by one LSB and the model agreement
       between 6.8 and 13.8%.
     - medium
     - The applied code's rounding function made Icarus announce unknown code pins at time 0, which d_cosim
       held at half the supply for 10 ns; the code is written out again.
     - tests/test_integrator_sequences.py compares the code sequences of four versions of the RTL on the
       same decisions, and the pins at time 0 (run ``rtl-behaviour``; design notes, Held code one LSB apart
       between settling runs).
   * - 42
     - Bandwidth aimed off centre: the sampled pump and the integral path put it at 1.39 and 1.49 fc.
     - high
     - Icp·R·k_p about 0.345.
     - Not built yet; as finding 30.
   * - 43
     - The divider's first fb edge after a restart is late by a ring period plus its delay, which the pump
       turns into the relock overshoot.
     - high
     - A reload count preset so that the first fb edge leads the next reference edge, with the reload's own
       reference edge masked at the PFD.
     - Not built yet (pending, relock_overshoot).
   * - 44
     - A band hop without the DAC's current ratio misses by 5 to 9 codes.
     - high
     - c_other + (c − c_near)·s with s stored per N, by shift-and-add.
     - The present hop keeps the current ratio with a multiplier; the lean form is not built yet.
   * - 45
     - A 4σ hold margin trips under flicker in 2.5 to 18% of seeds.
     - high
     - Margin at least 5σ of the estimate after the residual at the largest LSB where hold can land.
     - hold_margin_sigma as for finding 28; not met (pending, hold_margin).
   * - 46
     - A wider bank alone can't cover both crossings: band 31 runs 2.21 times faster at ff_hot than at
       ss_cold.
     - medium
     - The ring current follows the ring's speed, bringing that ratio to about 1.7.
     - Not built yet (pending, ring_fmax and ring_fmin).

Faults found after the reviews
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The analog top had no fb pin, so the frequency counter had no clock on a chip.
     - high
     - fb brought out through a kit clock buffer, rated for 100 fF.
     - tests/test_pins.py; the loop bench's fb_clk comes from the pin.
   * - Calibrated cold, then heated: code 0 two bands on, fb 1.65 ns early, still locked.
     - high
     - Band walk from any band; relocks carry its steps; flags at a DAC end lose lock.
     - Logic bench temperature cases; unit cases dac_end_*.
   * - k_p taken as the ±0.3 V secant; at the lock point the loop sat at 2.3 MHz at slow.
     - high
     - k_p the slope at vref; vtoi gain 1.4 times; trim table from every N.
     - loop_gain and gain_agreement rows; run gain-divides.
   * - tt at −40 °C: N = 16 at 5.6 MHz, its band's trim set for slow at 125 °C.
     - high
     - Pump unit adds a beta share, takes off a supply share; table from fifteen conditions.
     - loop_gain_cold, bandwidth_cold rows; run gain-crossings.
