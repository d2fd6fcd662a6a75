Design notes
============

Each entry is a design failure met while building Brefab, with its cause and its fix. Loop-level entries come
first, then the blocks.

Closed loop
-----------

Kit devices ignore mult
~~~~~~~~~~~~~~~~~~~~~~~

The first beta multiplier ran at 0.6 µA instead of 10 µA, the idac and cp trim branches carried one unit's
current whatever their weight, and a cap_mim_m3_1 with mult=4 had one unit's capacitance. The subcircuits of
sky130_fd_pr__nfet_01v8 and pfet_01v8 in the kit's combined library take mult only into their mismatch term.
ngspice's own instance multiplier m= does multiply, at any depth of subcircuit, so every multiplied kit device
carries m= (beside mult=, which keeps the mismatch scaling). res_high_po ignores both, so each resistor is one
instance of the length it needs. On cap_mim_m3_1, mult stops the netlist with a parameter error and m= works.

Gear ladder stalled half an LSB from the switching code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first behavioural loop the code reached the 1/256 gear at 118.49 with the exact code at 117.78, and
every decision was early for the rest of the 4 µs run, so lock was never asserted. The DAC took the integer
part of the accumulator, and each step down of the gear ladder set the fraction to one half, which left the
accumulator half an LSB from the code where the DAC switches. In the 1/256 gear that is 128 decisions of one
sign before the DAC moves. The DAC now takes the accumulator rounded to whole codes, so a fraction of one half
sits on the threshold between two codes and the finer gear starts there. The same behavioural run then locked
after 74 cycles and entered hold after 106.

Preset code 12 LSB above the lock code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first transistor run at tt the preset code was 114 and the loop settled at 102 to 103, about 1.5% of
frequency away. The tuning runs measured the ring over its first 10 ns, while vref (3.2 pF behind 3.75 kΩ)
and the bias lines were still settling from the operating point, which read 0.6% low. The code was also
interpolated linearly between codes 64 and 192, where the tuning curve bends by about 3 codes. The band is
still chosen from short runs, but the code now comes from runs measured from 40 ns on, by secant steps from
codes 96 and 160.

1 LSB gear left 12 LSB short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same run the 1 LSB gear stepped down after its 16th decision with fb still early by more than τw, and
the finer gears, which can move the code by only about 5 LSB in all, took 40 more cycles to reach the lock
code. The 1 LSB gear is now left only at its second sign reversal, so a preset error is walked off at full
speed. The finer gears keep the rule of 16 decisions or the second reversal.

Window flags at one LSB of code error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC's LSB is 0.13% of f and the loop gain Icp·R·k_p is 0.31, so one LSB of code error holds about 84 ps of
static phase error in the proportional path, more than τw (70 ps). In the 1/4 and 1/16 gears the code steps
through neighbouring codes and raises window flags, which restart the lock window, so lock waits for the
finest gears. In hold the residual is at most half an LSB, 42 ps, against the 30 ps of the plan, which leaves
about 28 ps of window margin at τw = 70 ps and less at the fast corner. This is not fixed yet and bears on the
hold rows of the model.

Hold froze a code from before lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first transistor run at tt the loop locked with the code at 102 and froze 103 when hold began, so fb
ran early past τw and the hold monitor re-engaged tracking after six cycles. The frozen code was the mean of
the last complete block of 32 cycles in the finest gear, and that block had ended 25 cycles before hold, when
the code still visited 103. The block average now starts with the hold count, once the loop is locked in the
finest gear, so the block that ends on the hold request is the one frozen. The logic unit bench has a case
in which the lock code moves when lock is declared, and a copy of the old averaging fails it.

Logic clocked twice on one reference edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first transistor run the logic log showed two clock edges 10 ps apart at 11 ns and again at 211 ns. The
adc_bridge from the reference had its low and high thresholds at 45 and 55% of the supply, and a slow edge
between them passes through an unknown state, which Icarus takes as a second rising edge. Both thresholds are
now at half the supply.

Initial phase error of 3 to 4 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider restarts on the first oscillator edge after reload falls and its first fb edge follows 2 to 3 ns
after the reloading reference edge, with 0.4 ns more from the logic's output path. With the planned 1 ns
reference step on the edge that enables the pump, the first comparison would have started 3 to 4 ns late,
which rails vp through the 17 kΩ resistor. The bench now delays the reference by 2 ns on that edge, which leaves
about 1 ns of phase error, and prints the error it measured.

Transistor loop over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan allowed 25 CPU minutes a corner for the 4 µs loop. The loop transient at tt took 67 CPU minutes
under signoff (74 with the tuning runs), about 1 CPU second a simulated nanosecond. The step is set by TMAX (25 ps), and every time step needs
about 4.5 Newton iterations over about 700 kit devices, whose model evaluation is 80% of the time; the
oscillator, idac, vtoi and bias alone run nine times faster than the whole pll. The XSPICE bridges and
d_cosim also cut trtol to 1 for the whole circuit, which added 25% more time steps, 4,000 of them rejected, in a
600 ns test. The deck now sets xtrtol to ngspice's default of 7, which saved 15% in the same test. KLU was
slower than the sparse solver, and bypass, gear integration and looser tolerances did not cut the iterations.
The rest is not fixed: the loop bench is given 105 minutes under signoff, the run stops at 4.6 µs whatever
happens, and the CPU time of each run is recorded under runs/.

No lock at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~

Under signoff at the slow corner the loop reached the 1/256 gear with the code at 100 and made only early
decisions from then on, more than 150 cycles in a row, so the lock detector never saw its 8 to 24 late
decisions and the run ended without lock. In the 1/16 gear the code had hunted between 100 and 101, and the
step to each finer gear set the accumulator to 100.5, the threshold above the lock code, which lies between
99 and 100. The 1/64 and 1/256 gears move the code by at most 0.25 and 0.06 LSB in 16 decisions, so the wrong
threshold takes about 250 cycles to leave. Why the decisions at code 100 turned from late in the 1/16 gear to
early afterwards is not yet known.

A finer gear now steps down only at its second reversal or after 16 decisions that include one, starts from
the mean of the accumulator over the decisions since the last step or load (at most 8), and steps back up
one gear after 12 decisions of one sign. The logic unit bench replays the strand with a plant whose lock
code settles from 100.5 to 99.6 while the phase lags the code by three cycles (case slow_corner_strand).
The first rule does not lock within 250 cycles there, and the new one locks at cycle 127 and holds at 159.
The settling run of the two-run loop then locked at slow (run loop2-slow).

Step-up limit against long loop delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step back up after 12 decisions of one sign was swept in the unit bench over plants with lock codes from
99.1 to 100.5, a decision latency of 0 to 2 cycles and a phase lag of 1 to 5 cycles. Fifteen of the 135
plants never locked, every one with a latency of 2 and a lag of 3 or more, or a latency of 1 and a lag of 5:
a finer gear that starts more than 12 of its steps from the switching code steps back up before it arrives.
A limit of 16 locks all of them. The loop's own latency is one cycle and its lag two to four, where presets
from 89.8 to 117.2 all lock, so the limit stays at 12 (``ONE_SIGN_LIMIT`` in integrator.sv).

Step-up from the finest gear kept the loop out of hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the DAC repaired, the settling runs at tt and fast locked but never held: in the 1/256 gear every
decision was early for as long as the code sat a fraction of an LSB above the lock code, the twelfth one
stepped the gear back up to 1/64, the next reversal stepped it down again, and the 32 cycles in the finest
gear that hold needs never came (run loop2-fast as it stood then, lock at cycle 80 and no hold in 5.5 µs).
The finest gear moves the accumulator by 1/256 LSB a decision, so it needs up to 128 decisions to reach the
next code threshold, and a noiseless loop gives one-sided decisions all that time. Only the 1/4, 1/16 and
1/64 gears now step back up after 12 decisions of one sign. The strand of the slow corner still locks in the
unit bench and the logic bench, and both still catch the first rule.

Gear ladder cycling at tt
~~~~~~~~~~~~~~~~~~~~~~~~~

In the settling run at tt the loop passed between the 1/16 and 1/64 gears for about 130 cycles before it
locked at cycle 199: in the 1/64 gear the code sat on 174 while the decisions stayed early, the twelfth
stepped the gear back up, and the next reversal in the 1/16 gear stepped it down again. The 1/64 gear needs
up to 32 decisions to reach the next code threshold, so 12 one-sided decisions there do not show a strand.
The run stopped at 5.5 µs with only 206 ns of its step window, and the settling run's stop is now 7 µs.
Under signoff the same corner locked at cycle 76, but the slow corner, whose tuning came out 1.4 codes lower
than in the standalone run, passed between the 1/4, 1/16 and 1/64 gears for 290 cycles and never locked
(run ci-2026-12-21). The step-up limit of 12 decisions suits the 1/4 gear only; the 1/16 and 1/64 gears need
up to 8 and 32 decisions to reach the next code threshold.

A fine gear now counts its one-sided decisions from the first code change of the run, so only decisions past
a code threshold step it back up; the finest gear follows the same rule again, since it no longer climbs
while it walks to the next threshold. Unit cases gear_step_up and gear_step_up_dither cover the count and
a dither at lock that never climbs; the slow-corner strand locks at cycle 144 and holds at 176. Under signoff
the settling run at slow then locked at cycle 204 and held (run loop2-gear); the 100 cycles in the
1/256 gear before lock are the one-sided walk to the next threshold, which the lock detector's 8 to 24 late
decisions wait for.

Held code one LSB apart between settling runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast the settling run held a code 0.87 LSB from its exact lock code in run ci-2026-12-21b, 1.87 LSB in
ci-2026-12-21c and 1.32 LSB in a standalone run with the RTL between them (run loop2-fast, rtl-e27a031.txt),
with initial phase errors of 903, 921 and 902 ps. The model agreement after the 100 ps step moved with it (6.8,
13.8 and 12.1% against the 20% limit), and between the two CI runs the lock cycle at tt moved from 147 to 115.

Driven with the same decisions, the integrator and brefab_ctrl of e27b323, cfc4ca4 and 7380650 give the same
code on every cycle: the settling run's own decisions at fast, 24 seeded locks through the gear ladder with
loads, three-flag returns, hold and re-engagement, and a calibrated band hop. Only the hop differs, applied two
cycles later since 7380650, and no settling run hops. The runs were moved by cfc4ca4, which put the applied
code's rounding in a function. Icarus announces a function's unknown result at time 0, so d_cosim held the
loop bench's eight code pins at half the supply until the logic's first reset edge at 10 ns, where e27b323 left
them low. The reference edges then reached the logic a few picoseconds apart, and a decision taken with the
phase at its threshold (cycle 82 at fast) went the other way, which moved the held code by one LSB, the model
agreement fitted to its hold level and the lock cycle at tt. The code is again written out without the
function, which returns the pins and the run to those of e27b323 cycle for cycle
(tests/test_integrator_sequences.py, run rtl-behaviour). Because a few picoseconds at the first edge move
the held code by one LSB, the held code and the model agreement carry a run-to-run spread of one LSB.

Continuous loop approximation overstated the bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first linear analysis of the model took K/s with the pole of R and C2 and a delay of half a period plus
the divider's delay. On typical parameters it gave 4.65 MHz and 67.6° in hold, while the edge-by-edge model's
own step response gave 3.68 MHz. With R·C2 at 11 ns against a 20 ns period the pump's charge acts mostly
within the cycle, which the continuous form misses. The loop is now analysed sampled at the reference edges,
with the R and C2 response of each cycle split over the ring's windows, and agrees with the step response
within 0.1%.

Loop gain taken from the secant of the tuning curve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The parameter benches took k_p as the secant between vp = vref − 0.3 V and vref + 0.3 V at code 128. The
ring's frequency against vp is convex (the vtoi's vp side loses current faster below vref, and the ring's own
gain falls with current), and in lock vp stays within millivolts of vref, where the slope at the lock code is
10 to 20% below the secant: 0.195 against 0.220 /V at tt in the 800 MHz band, 0.131 against 0.171 /V at slow.
With the slope, Icp·R·k_p at the logic's trims was 0.283 at tt and 0.228 at slow at N = 16, and the model's
bandwidth 2.87 and 2.27 MHz against 3 MHz, where the secant had given 3.35 and 3.18 MHz (runs gain-divides,
before/, and ci-2026-12-23d). The 20% limit of the model's agreement with the transistors let a gain error of
this size through.

k_p is now the slope at vref: one run at the lock code of the band that band search keeps steps vp to vref +
50 mV, vref − 50 mV and back, 50 ns a level, counts the last 25 ns of each, and removes the ring's slow drift
as a straight line (params.kp_run). The model bench takes it at N = 8 and 16, the loop bench at the tuned code
and the spur bench in its band. The vtoi's degeneration went from 34 to 21 kΩ, which raises k_p 1.4 times and
leaves the ring's frequency at vref as it was, since the resistor carries no current at balance. The trim
table was then set band by band from k_p at every N from 8 to 16 at tt, slow, fast and the crossings
(runs/gain-divides/table.py). Icp·R·k_p is 0.348 and 0.347 at tt, 0.340 and 0.328 at slow, 0.355 and 0.355 at
fast at N = 8 and 16, within 0.275 to 0.445 at every N at those corners and at ss, −40 °C, 1.71 V and ff, 125
°C, 1.71 V (run gain-divides, check/), and the model's bandwidth is 3.62 to 3.82 MHz at the three corners,
3.91 and 4.14 MHz in hold and tracking at N = 8 at ss, −40 °C, 1.71 V, and 3.14 and 3.33 MHz at N = 16 at ff,
125 °C, 1.71 V, where the other N is out of the ring's reach (run gain-divides, crossings/). With the higher
gain the relock peak rose to 5.3 to 8.0% (from 4.9 to 6.5%), the hold spur to −42.5 dBc at tt and −40.3 dBc at
fast (from −43.4 and −41.3), the settling run at fast locked at cycle 171 against 76, and the model's
agreement with the settling run at tt is 13.1% against 7.3% (run ci-2026-12-23e against ci-2026-12-23d).

The model bench now also measures the proportional correction on the pll's own bias, pfd, pump, filter, vtoi,
idac and ring: fb is kicked late in one run and early in another for one reference cycle, and the ring's edges
60 to 110 ns later differ by the loop gain times twice the kick (params.proportional). With kicks of 25 and 50
ps the reading at tt ran from 0.11 to 0.44 where the model gave 0.35, which is not explained: the two runs'
edges already differ by about 1 ps before the kick, from their different time steps, but at N = 8 the integral
of vp − vref after a 50 ps kick also came 16% above Icp·R times the kick. At 100 and 200 ps the readings agree
with each other and with the model within 6% (run proportional-kick). The kick is 200 ps, which moves vp by
about 25 mV. The reading still rises between 40 and 100 ns after the kick: in the kick runs at tt vp − vref
decays over about 20 ns against R·C2 of 11 ns, while vref, which takes part of the charge, comes back over
about 30 ns (run proportional-kick). At ss, −40 °C, 1.71 V the model's gain at N = 8 is 12% below the kick's
reading (pending, gain_agreement_crossing).

Pump unit flat while the ring's gain moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the vtoi's gain raised, typical transistors at −40 °C gave Icp·R·k_p of 0.459 at N = 16 at 1.71 V and
0.429 at 1.89 V, and the model's bandwidth 5.61 and 5.13 MHz against 5 MHz (run gain-crossings, before/). The
trim table had been set from tt, slow, fast, ss at −40 °C and ff at 125 °C, and no row held typical transistors
at −40 °C. Band 1, which N = 16 locks in there, also serves the slow corner at 125 °C, whose entry had to bring
the gain up.

The pump's unit came from the flat bias line, while the ring's gain to its current at the operating point,
g = d ln f / d ln I, moves with the speed of its inverters: 0.74 at N = 8 at tt, −40 °C, 1.89 V and 0.46 at
N = 15 and 16 at slow, while the ring's control current stays within 73 to 99 µA (run gain-crossings,
shares/). A slower inverter takes a larger part of each stage's delay that the starved current does not set.
Since k_p = g·Gm/I_ring and Gm·R is held by the two res_high_po resistors, the gain at one band followed g. Over
tt, slow, fast and the twelve crossings of supply and temperature with typical, slow and fast transistors, the
pump current that gives one gain spread by up to 1.63 times within a band, where 3 to 5 MHz allows 1.42.

The unit line of the pump now adds one beta-multiplier unit, which rises about 50% from −40 to 125 °C, and
takes off a supply share, (vdd − vgs)/R from a resistor of its own, so the unit rises as the inverters slow.
The mix was chosen from the bias's measured shares at those fifteen conditions (fit_mix.py), and the spread
within a band falls to 1.27. The trim table is now set from all fifteen (runs/gain-crossings/table.py), and
every N that can lock there has Icp·R·k_p within 0.308 to 0.394. At tt, −40 °C the gain at N = 8 and 16 is
0.369 and 0.362 at 1.71 V and 0.358 and 0.326 at 1.89 V, and the bandwidth 3.42 to 4.25 MHz (model on the
extracted ring, run gain-crossings). In CI the bandwidth at the three corners is 3.33 to 4.44 MHz, the relock
peak fell to 5.1 to 6.6% (from 5.3 to 8.0%), the hold spur at fast is −41.2 dBc (from −40.3), and the
settling run at fast locks at cycle 106 against 171 (run ci-2026-12-24 against ci-2026-12-23e). The pump's
block bench at fast now misses its 3% mismatch budget at trim 0 (Open misses).

Relock overshoot
~~~~~~~~~~~~~~~~

After a reload, fb follows the reloading reference edge by the divider's delay and one ring period, 2 to
5 ns, and the phase detector reads that as fb late. In the model with the logic under cocotb the pump then
drove vp to its rail for a few cycles, and a relock from 400 to 800 MHz peaked at 843 MHz, 5.6% above the
higher frequency against the 2% budget (reported, not bound). Relock still settles within 2 µs. Holding
cp_en low for one more edge gave 5.35%, and trim 0 for the first pulses 3.3%. Running the 1 LSB gear with
the pump off until its first reversal gave 1.05 to 1.14% in the model, but the model clears the PFD while
cp_en is low, unlike the transistor PFD, which has no enable, so the sequence is left as it is. Not fixed.

Mid-range ramp lost lock at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 90 mV ramp moves the lock code by 0.07 LSB a cycle at fast, faster than the 1/16 gear slews. After the
three-flag return to the 1/4 gear the code needed about 9 cycles to make up 2 LSB, and loss of lock came at
the eighth flag with only 84 ps of phase error. The three-flag return now also moves the code once by the
window's worth toward the flag, as a hold trip does (unit case tracking_regear_without_loss).

Strand case passed with the first gear rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench's replay of the slow corner's strand first held its lock code at 99.5 and allowed 4,000
cycles, so a copy with the first gear rule still locked. The case now lets the lock code settle from 100.5 to
99.6 over 60 cycles and requires lock and hold within 250 cycles, which the first rule misses.

Band search kept a pair that did not bracket the target
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the logic bench a band that ran 1.1% slow read 64 counts in its 64-cycle step and was kept as fast enough,
since a short count is good to one count (1.6%). The long counts then compared two bands on the same side of
the target, so the other band of TABLE was left invalid and a hop had nowhere to go. When both long counts
fall on one side of the target, band search now counts the band beyond the nearer one, toward the target,
until a pair brackets it or an end band is reached (logic bench case bands_scaled_120, unit cases
search_ends_slow_of_target, search_ends_fast_of_target and search_brackets_at_band_31).

Band hop re-centred by a code difference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A hop re-centred the code by the difference of the two locked codes of the present N, which holds only near
those codes. The DAC's share of the ring current per code falls as the code rises, so a hop from code 222 at
tt landed 8 to 10 codes off, held 200 ps in the proportional path and declared loss of lock. The ring current
is I_lsb·(K + code) with K = 1416 (the floor, its 72 LSB and the vtoi's current at balance), and adjacent
bands follow the same power of that current, so the hop now loads c_b + (c − c_a)·(K + c_b)/(K + c_a). The
division is a multiply by 2^17/(K + 128) and a shift, within a quarter of a code for any bracketing pair.
The guard ramps at tt then ended at 87 and 89 ps with no loss of lock (run model-tt).

Behavioural fb edges moved with the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the settling run a tanh fb edge about 60 ps wide at a 200 ps step limit gave fb periods of 19.96 to
20.04 ns against an exact 20 ns, because the solver stepped across the edge. The behavioural divider now
drives a ramp about 2 ns wide behind 1 kΩ into a kit inverter that sharpens it, and the run keeps the bridges'
trtol of 1 with a 100 ps step limit, which holds the phase-to-fb delay within 4.4 ps over hold.

Timing fb stopped the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor run's fb-timing integrators had no DC path and latched with hysteresis switches, so the
operating point failed and then the switches stopped the run with a time step too small. The integrators now
start at time zero behind a 1 PΩ leak, and each latch is a capacitor charged by a smooth condition.

First fb edge after reload moves by a ring period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider restarts on an oscillator edge, so its first fb edge came 1.9 to 3.1 ns after reload across the
tuning runs at tt, and one run's 3.1 ns gave a 1.67 ns initial phase error instead of about 1 ns. The
behavioural divider now starts from the mean over the tuning runs, counted in ring cycles.

Reference drifted from fb over the ten transistor cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reference edges placed whole timed periods after a single fb edge, the error drifted by about
−12 ps a cycle at tt, and the +80 ps cycle read +27 ps. Each edge is now placed one timed period after the
previous fb edge, with the period timed from 40 ns. A drift of −15 to −25 ps a cycle remains and is not
explained; every cycle still shows the sign that was set.

DAC kick at a code step
~~~~~~~~~~~~~~~~~~~~~~~

The settling run at slow never declared lock: the loop sat at code 103 with fb about 20 ps late, and each step
to 104 threw fb 72 to 126 ps early within a cycle, past the 78 ps window, so the flags kept restarting the
lock count (run loop2-slow). On the transistor ring and DAC alone at slow, a step from 127 to 128 lifted the
control current 49% above its new value for about 10 ns and advanced the ring by 1.1 cycles, while 116 to 117
moved it by 0.01 cycles. One LSB should move the phase by only about 10 ps a cycle.

A switched-off branch let its mirror drain fall to vss. When the switch closed, the branch charged that drain
from ictl, which fell by 110 mV, and kicked the lsb line by 20 mV through the mirrors' gate-drain
capacitance, which took 10 to 20 ns to recover. Every mirror now conducts, and a pair of equal switches steers
its current into idac or into a dump. The dump is a copy of the ring's control diode with a standing 73 µA,
so a drain barely moves when its current is steered; a dump sized for the full scale alone sat 175 mV from
ictl and still gave −73 ps. Switches binary up to 128 units put their channel charge on ictl unevenly at the
carry (−124 ps), so they are now 1 to 8 units, driven by two kit inverters with the dump side first. The
phase kick of a one-code step is now within ±3.8 ps at every corner (runs idac-tt, idac-slow and
idac-fast), and the DC tuning did not move (run idac-osc-tt). Settling to 1% of an LSB still takes 4 to
15 ns, and its cause is not isolated. The dump adds about 0.13 mW.

Blocks went into the loop together
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop was first closed around the behavioural stand-in in dev/behavioural_pll.sp, which proved the
sequence, the presets, the reference stimulus and the measurements. The transistor blocks then replaced it
all at once rather than one at a time, because each transistor loop run costs close to an hour of CPU. Each
block had first passed its own bench at tt.

Frequency counter clock had no pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic's frequency counter, which band search, calibration and the frequency check read, runs on fb_clk,
but the divider's fb stayed inside the pll, and no pin of the analog top carried it. On a chip every count
would read 0, band search would run to band 0 and calibration would end in cal_fail with the pump, oe and
ready off. No bench showed it, because the loop bench bridged the internal node into fb_clk and the cocotb
harness drives fb_clk from the model. fb is now a pin, driven from the divider's output through a kit clock
buffer (clkbuf_4) rated for 100 fF of route and input load, so the pin's load stays off the pfd and samplers.
The loop bench takes fb_clk from the pin with that load on it, and every bench that loads the fb net carries
the buffer. A unit test checks that each input of brefab_ctrl that the analog top drives has a pin of pll,
and it failed before the change (run fb-pin).

The buffer's 2.1 fF input slows the divider's output by 7.5 ps at tt (856 against 849 ps) and draws 0.02 mW.
The slower fb edge also moved the center sampler's offset, referred to the edges at the detector's pins, by
+2.7 to +4.4 ps over the corners (to +2.0, +5.9 and +6.5 ps at tt, slow and fast). With the offset at +5.9 ps,
the phase that code 208 held in the settling run at slow sat on the center sampler's threshold, the decisions
in the finest gear came in runs of 63 to 99 late and 12 to 14 early, no 32-cycle lock window was balanced, and
the run did not lock by its 9 µs cap, so CI failed (run ci-2026-12-23). The fb inverter's pmos (XMPFB), which
trims the center offset, is now w=2.7 in place of 2.2, which brings the offset to −1.5, +2.3 and +3.5 ps
against −1.9, +1.5 and +3.8 ps before the pin, with the windows within 0.5 ps, and the settling runs lock at
cycles 83, 113 and 76 (runs fb-pin, corners.txt and center-trim.txt, ci-2026-12-23b).

Calibrated cold, the loop lost 400 MHz once hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

TABLE is made once, and the loop then runs while the die warms or cools. From −40 to 125 °C the extracted ring
at a fixed band and code moves by 16.6% at tt (0.914 and 1.066 of its 27 °C frequency, run temperature-ring),
while one DAC spans 11 to 14% and the band hop reached only the entry's other band and one neighbour past it.
Calibrated at −40 °C and heated at N = 8, the loop in the logic bench went from band 16 to 18, ran the code to
0 there, and the proportional path alone held the average frequency with fb 1.65 ns early; locked stayed 1
because window flags counted toward loss only after the code had reversed since its last load, and a code
that runs from a load straight into an end never reverses. Relocks after heating at N = 16 did not settle in
2,500 cycles, since the drift was carried only from the entry's two bands (runs temperature-follow,
before.txt). Every bench had calibrated and run at one temperature.

The band hop is now a walk: a code below 16 or above 239 moves the loop one band in any band but the last, at
the code of the same frequency by the current ratio of the nearest pair that calibration locked. The
sequencer keeps the code steps of the hops since the last load from TABLE, and a relock carries them with the
drift to the new N; where the shifted code lies past an end of the DAC, the loop walks band by band with
``reload`` held and the pump off before it acquires. The lock detector now counts flags at once while the
code sits at an end with the flags pointing past it, and ends any run of 160 flags. Its reversal rule misread
the hops at first: right after a hop the phase starts near zero, the first decisions fell either side, and
the catch-up from a landing 7 codes off (the band steps differ from the pair's by up to 12%) then counted as
a loss, in both directions of the walk. A reversal now counts only after a flag since the last load.
Routed, the first walk missed the slow corner's setup by 8.9 ns: the nearest-pair search over nine entries ran
in series with the sums of the hop's operands, and the drift and relock sums with the clamp fed the
integrator's load in one cycle. The pair search is now a tree over pairs registered from TABLE, the hop takes
six cycles with one sum in each (the pair, its codes, the differences, the product, the sum, the load), the
excess and the shift are whole codes, and the drift is registered from the present code, with a relock waiting
two cycles after a hop for it. The slack is then +0.92 ns (run ci-2026-12-23d). The four temperature cases of the logic bench,
which failed before, pass: static phase error −31 and +20 ps after the walks at N = 8, relocks of 2.5 to 3.3 µs
after the walks at N = 16, no loss of lock, and at most 463 ps of phase error at a hop (runs temperature-follow,
after.txt). At slow the model bench's relocks now take 5.54 and 1.74 µs
against 5.06 and 5.30 µs, with a peak of 4.9% in place of 19.5%, and the ramp to guard code 33 there no longer
loses lock (run ci-2026-12-23d; 3.00 and 4.32 µs in a standalone run of the same commit). The band walk added
2,953 cells to the routed logic and 2.4 mW by the flow's default activity.


Bias
----

Start-up held on
~~~~~~~~~~~~~~~~

With a w=1 l=1 sense device against the l=8 pull-up, the start-up node stayed at 1.4 V in operation and the
start-up device kept injecting current into the beta multiplier. The sense device is now w=4 l=0.5, which pulls
the node to a few millivolts once ngm is up.

Start-up clamped the beta multiplier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up device first ran from beta_gate to ngm. At -40 °C and 1.71 V (tt and ff) the operating point settled
at 0.1 to 0.5 µA, with the device on and holding beta_gate at ngm, so both mirrors sat below threshold. The
start-up device now discharges beta_gate to vss, which cannot hold the low state.

Model check failure for a long narrow pfet
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A w=0.42 l=20 start-up pull-up stopped the simulation at ss with a BSIM4 fatal error (Pclm not positive). It is
now l=8, which passes at every corner.

Headroom of the flat current sum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pfet_01v8 diode needs 1.15 to 1.35 V of VSG at 10 µA (w=4 l=1) from 125 to -40 °C, so summing the flat current
in a PMOS diode left no room for the CTAT branch or a supply resistor at 1.71 V. The shares are summed in the
two-unit NMOS diode on nflat instead. The CTAT loop uses pfet_01v8_lvt, because two standard VSG in series do not
fit under 1.71 V at -40 °C.

Cascoded copies ran low
~~~~~~~~~~~~~~~~~~~~~~~

With ncas 0.24 V above the unit VGS, a cascoded nflat copy carried 9.06 µA against 10.18 µA for a plain copy at
0.9 V, and its mirror device had 0.22 V of VDS. ncas is now 0.30 V above the unit VGS and pcas 0.26 V below the
unit's gate. The remaining 9 % shortfall of a cascoded copy is the output conductance of the l=1 unit between the
reference diode's VDS and the mirror's.

vref noise at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 10 kΩ a side the vref noise was 9.1 nV/√Hz at tt but 11.4 nV/√Hz at the slow corner (125 °C, high R). The
divider is now 7.5 kΩ a side, 9.9 nV/√Hz at slow, for 54 µW more.


Supply tracking of the wrong sign
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flat current added (vdd − vgs)/92 kΩ, so it rose by 0.56 of itself per volt, on the view that a
starved stage's delay goes as C·VDD/I. At constant current the ring runs faster with vdd, 0.43 /V at tt and
0.54 /V at slow, because its stages are partly limited by their own inverters, and with the bias the ring
moved by 0.72 /V at tt and 0.75 /V at slow. The oscillator bench had hidden this, since it fed the ring
from ideal bias currents. The supply share is now taken away from the sum through a diode and a sink on
nflat, so i_flat falls by 0.67 of itself per volt. The ring now moves by 0.11 /V at tt and −0.22 /V at
fast, but 0.38 /V at slow, where the ring runs near the top of its band and gains least from current.
Three attempts at slow are recorded (runs osc-attempt1 to 3); a stronger share pushes fast past −0.3 /V
before slow comes under 0.3 /V. Not fixed.

CTAT device out of saturation at ss and −40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 21 µA CTAT share, xmb (w=10) left saturation below 1.71 V at ss and −40 °C, so i_flat rose with vdd
there and the ring moved by 0.91 /V. xma is now w=20 and xmb w=40, which brings the crossing to 0.54 /V.

Oscillator (ring, idac, vtoi)
-----------------------------

Ring not starved at first
~~~~~~~~~~~~~~~~~~~~~~~~~

With six times I_ring in each starving device the frequency moved by only 10% for twice the current. The
stage drew its charge from the capacitance of the node between the starving device and the inverter, and
the starving devices sat in triode near the rail. The inverters at l=0.3 limited the ring at 600 MHz with
the band bank's off-state load. The inverters now use l=0.15, so that the starving devices set the
frequency.

pfet_01v8 threshold at short length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first control diode (pfet_01v8 w=4 l=0.5) needed 1.4 V of VSG at 60 uA and pulled ictl down to 0.04 V
at 160 uA, so the idac and vtoi had no headroom. pfet_01v8 has a threshold near 1 V at l=0.3 to 0.5. The
control diode and the starving PMOS are pfet_01v8_lvt, which puts ictl near 0.9 V at 70 uA.

Band step too large
~~~~~~~~~~~~~~~~~~~

With a 9.2 fF unit (2 x 2 um) the band 0 step was about 13% of f and the range 6:1, because the stage's own
capacitance is about 55 fF, not 100 fF. The unit is now 1.35 x 1.35 um (4.5 fF).

vtoi steeper below vref
~~~~~~~~~~~~~~~~~~~~~~~

With a w=40 lvt pair the k_p from vref - 0.3 V to vref was 1.6 times the k_p from vref to vref + 0.3 V. At
vp = 0.6 V the vp side source sits near 0.12 V and its ngm tail unit leaves saturation, so that side's
current falls faster than the resistor alone sets. A w=80 pair lowers VGS by about 30 mV and brings the ratio
to about 1.4 in the bench (part of the rest is the ring's own gain falling with current). The pair then loads
vp with about 75 fF, which the loop filter must count in C2.

DAC span short at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With an LSB of 1/80 of the 10 uA unit the span at code 0 to 255 was 28% of f at tt but 23% in band 0 at the
slow corner, where the ring's frequency rises more slowly with current. The local line is now 1/64 of the
unit (full scale 40 uA), which gives 26% in band 0 at slow and 33% at tt.

Gain spread was the bench's
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The spread of k_p over the corners (0.181, 0.227 and 0.302 /V at slow, tt and fast) came from the oscillator
bench, which fed nflat and ngm from ideal 10 µA sources and held vref at 0.9 V. With the bias block in the
same deck, k_p reads 0.189 to 0.290 /V in the 800 MHz band and Icp·R·k_p stays within −8% and +3% of tt at
slow and fast, because the pump and the ring current share i_flat and the vtoi follows the beta multiplier.
The bench now runs from the bias, and the gain trim table holds the typical per-band values only.

DAC LSB steepest at low codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ring current running from 60 to 100 µA over the codes, the LSB at code 0 was 1.5 times the LSB at
mid-scale (0.22% against 0.15% of f at tt). The local line is now 1/192 of the unit and the floor 5 units
plus 72 LSB, which keeps the current at code 128 and brings the worst LSB to 0.061% at tt and 0.069% at fast.

DAC span and LSB cannot both hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring's d ln f/d ln I runs from about 0.5 (slow, band 0) to 0.8 (fast), so a DAC whose LSB stays under
0.075% of f in every band has a span of only 9 to 15% of f, against the 17 to 19% budget. An LSB of 1/176
of the unit gave 0.088% at fast, and 1/128 gave a span of 17 to 22% with an LSB of 0.08 to 0.10% (runs
osc-attempt4 and 5). The LSB limit is kept, because the hold rows rest on it; codes 16 to 239 then reach
±4 to 6.5% instead of ±7.9%, and the band hop covers the rest. A ring with less spread of its gain is the
fix, with the ring's re-size for its layout. Not fixed.

Oscillator bench control language
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In ngspice's control language ``vector(n)`` holds 0 to n−1 rather than zeros, so vp was first set 2 to 3 V
above vref for the supply points; ``compose`` reads "0 -0.3" as one value, 0 − 0.3; and a vector made after an
analysis is lost at ``destroy all``. The bench sets every value explicitly and keeps its results in vectors
made before the first analysis.

LSB read from frequencies at different time steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a time-step cap that followed the code, trap's frequency error was as large as an LSB. The cap is now
set per band. Band 0 also reads 0.5% low at 35 steps a cycle against 65, so every tuning deck keeps 50 steps
a cycle.

Bench bisection did not end
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first band search in benches/osc.sp ran without end: after each transient, destroy all removed the
loop variables that had been set inside the transient's plot, so the old values came back every pass.
Each run now stores its result in a vector made before the first transient and sets the loop variables only
after destroy all.


Reference buffer, PFD and charge pump
-------------------------------------

Reference buffer wired against the kit's port order
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pfd bench drew 127 mA from vdd at the operating point and ref never toggled. The refbuf
inverters had been written with the output before the supply pins, but the kit cells take
``A VGND VNB VPB VPWR Y``. The instances were rewritten in the kit's order.

Reset pulse below its lower limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the flip-flops' own reset path (nand2 into RESET_B) the reset pulse was 0.26 ns at tt and
0.20 ns at fast, below the 0.3 ns limit, although no dead zone showed (up minus down stayed within
5 ps of the offset at 20 and 50 ps). The reset path of the kit cells is faster than their Liberty
tables suggest. A buf_1 and a dlygate4sd1_1 were added after the nand2, which gives 0.35 ns at
fast, 0.46 ns at tt and 0.65 ns at slow.

Idle node swing shared charge into vp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut held the idle branch with a 0.2 pF capacitor. Measured from the charge of whole
cycles with fb 1 ns early and late, the pump gave 71 to 79 uA at trim 8 and a mismatch of up to
16% at vp = 0.6 V and 1.2 V. During a phase error the idle branch carries the full current of the
inactive side, so the idle node and the inactive steering and cascode nodes move by several hundred
millivolts. When that side switches to vp, the charge on those nodes is taken from vp. The idle
capacitor was raised to about 1 pF, five times the steering node load, which brought the current
at trim 8 to 78 to 81 uA and the mismatch at tt to 4.1% at worst (vp = 0.6 V).

The first bench also read the pump current as the mean current in the middle of 5 ns pulses. That
reading was 2 to 3% off the direct current because the idle swing couples into vp through the
follower's input pair and kicks the unit gate lines. The bench now takes the current from the
charge of whole cycles, so that the coupled charge, which returns within the cycle, drops out.


Pump bench windows cut the early pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cp bench took each cycle's charge from 0.5 ns before its reference edge. With fb 1 ns early the down
pulse starts about 0.6 ns before the reference edge at the fast corner, so part of it fell into the previous
cycle's window, and the up current read 68 µA at trim 8. The windows now start 5 ns before each edge. The
first-cut pump then read 77 to 80 µA at every corner, with a mismatch of 4.2% at tt, 4.9% at slow and 6.4% at
fast.

Inactive side shared the idle swing into vp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

During a 1 ns phase error the idle node carried one side's whole current, and the follower's 8 µA tails
restored it slowly, so idle moved about 80 mV. Where a side's steering switch is in triode (the n side at
low vp, the p side at high vp) its steering node follows idle, and that swing times the steering node's
capacitance left vp when the side switched on. With idle held ideally at vp the fast corner read 1.9%
instead of 5.2%. The n output cascode went from 40 to 16 µm, with the reference cascodes at the same 10 µA a
device, the idle capacitor to 2.9 pF and the follower tails to 16 µA.

Unit drains near triode at trim 15
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the cascode cut the n unit drains fell to 0.10 to 0.16 V at trim 15, and the sink gave 3.3% less than
the source. The ncas diode went from l=1.5 to l=3, which holds the drains at 0.22 to 0.34 V; up and down now
agree within 0.5% in DC from 0.6 to 1.2 V.

p cascode in triode at vp = 1.2 V and 1.71 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 4 µm p steering switch dropped 0.17 V at 108 µA and left the cascode about 0.1 V. The switches are now
12 µm (p) and 4 µm (n), which brought the slow corner's mismatch at vp = 1.2 V from −4.3% to about 0. The
ncas pass device, an nfet gated at vdd that barely passed 1.0 to 1.2 V, is now a pfet gated by en_b.

Pump mismatch from the PFD's edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast and trim 0 the pump reads −1.1% with ideal edges, −1.9% with the PFD's 27 to 28 ps skew between true
and complement, and −2.7% with the PFD itself, since dnb falls before dn rises and both dn switches are
briefly off. The worst case, 2.68% at fast, is within the 3% budget; matching the PFD's edges would take
about 1.5 points off it.

Divider
-------

Static 2/3 cells: master latch stuck at mid-rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first static cell never toggled. Its master node sat at 0.77 V with the gate output at 1.46 V. The
ratioed keeper (an always-on inverter, w=0.42 l=1) was about as strong as the AOI pull-up in series with the
transmission gate, so the write never completed. The keepers were replaced by clocked feedback inverters,
which are off while the latch is open, so no write fights them. This costs four devices a cell.

TSPC cell: swallow lost to charge sharing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With p = 15 the chain counted 30 instead of 31, and with ext = 1 and p = 7 it counted 14 instead of 15. The
clock device of the first TSPC stage sat at the supply end of the pull-up stack. When mo fell just after the
rising clock edge, the precharged internal nodes of the stack shared their charge into the floating node a1,
which rose to 0.78 V, half discharged b1 and let o rise half a clock period late. The clock device now sits
next to a1 (also in the reload synchroniser), so the stack is cut off from a1 while ck is high.

Top frequency found by bisection was wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A bisection for the highest count-right frequency gave 2850 MHz at slow, above tt. A sweep at tt showed the
count wrong from 2200 to 2600 MHz and right again from 2700 MHz, where the modulus signal from cell 1 reaches
the TSPC cell a whole clock period late and is still sampled inside its two-period pulse. The bench now steps
up from 1.3 GHz in 100 MHz steps and stops at the first miscount.


Bang-bang detector
------------------

Starving devices on the pflat unit did not starve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first delay lines starved each stage with pflat mirror devices (w=4 l=1) placed between vdd and the switch.
Their drain junction, charged to vdd while the stage was off, was shared onto the slow node at each edge and
lifted it past the next inverter's threshold within about 70 ps whatever the current, and the long lines came out
faster than the short ones. The starving bias is now made inside bbpd from one nflat unit into a small pmos diode
(w=2 l=0.5), the starving devices use the same small unit, and τw comes from a load difference on the slow node
at equal current rather than from a current ratio. The local diode also keeps the edge kicks of the six lines off
the shared pflat line, which bbpd no longer uses.

Center offset of 107 ps
~~~~~~~~~~~~~~~~~~~~~~~

With matched ref and fb lines, fb had to arrive 107 ps after ref before bb_late went high. The sense amplifier
decides about 55 to 60 ps after its clock crosses half supply, because the data swaps rail to rail inside its
integration window and the later input wins; larger tail, input and latch devices moved this by less than 5 ps.
The rest was the heavier clock buffer. fb now passes two slow inverters (l=0.17) before the split into its three
lines, which moves all three samplers together and leaves the center offset at about 1 ps at tt.

Window skew of 23 to 29 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~

With equal loads on the late ref line and the early fb line, τw late was 90 ps and τw early 65 ps. The early
sampler reads the slower edge that the loaded fb line gives its data about 20 ps early, while a delayed clock edge
is read as it is. Isolating the starving bias of the ref and fb lines removed only 7 ps of it. The early fb line's
window and trim loads are now 1.3 times those of the late ref line, which brings the skew to 1 to 3 ps over the
four trim codes at tt.

Trim step of 29 ps
~~~~~~~~~~~~~~~~~~

At 40 µA a line, the smallest trim capacitor (w=0.42 l=0.15 pmos) moved τw by 29 ps. The lines now run at 80 µA
during an edge (m=8), which brings the step to about 14 ps (57, 70, 84 and 98 ps for codes 0 to 3 at tt, default
code 1); the window load was enlarged to keep 70 ps at the default code.

Trim bit 1 worth less than bit 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bit 1 first doubled its capacitor but kept a single switch, and moved τw by 6 ps against 13 ps for bit 0, since
the switch junction is a large part of the step. Its switch now has m=2 as well, and the fixed window loads were
trimmed by 4 ps for the junction this adds.


Random offset from the kit's small nmos
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Eight mismatch samples at tt gave a 3σ offset of 23, 32 and 15 ps (center, early, late) against 10 ps.
Cutting the mismatch of groups of devices tenfold through mult showed the delay lines' nmos carrying most of
it: the kit scales an nfet_01v8's threshold mismatch by about 4.2 at w=0.42 l=0.15. The nmos that time the
rising edges are now w=0.84 l=0.3 or larger with their w/l kept, which brings the figures to 12, 12.5 and
14 ps (runs bbpd-attempt1 to 3). Doubling the pmos switches and buffers did not help (bbpd-attempt4). On the
offset bench, with the real bias, refbuf and pfd loads, thirty samples give σ of 3.6, 3.2 and 4.8 ps (center,
early, late), a 3σ of 10.8, 9.5 and 14.4 ps against the 10 ps budget (run offset-tt). The specification's
±60 ps row holds at −9.5 to 12.1 ps. Over the same samples the early window runs 63.5 to 78.5 ps and the late
one 59.5 to 81.0 ps, so one sample (seed 25) has its late window under the 60 ps floor. Not met.

Mismatch samples of plain ngspice runs differ from signoff's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff starts ngspice with ``ngbehavior=hsa``, and the kit then draws other mismatch from the same ``.option
seed``, while the nominal circuit is unchanged. Sample 1's center flip read −0.16 ps in a plain run and 2.87 ps
under signoff. The offset bench writes the same setting into its run folder's start-up file when it runs alone,
so its seed N is signoff's sample N (all 30 agree; the plain draw is kept in run offset-tt).

Center offset trim jumps at the model bins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Lengthening the fb inverter's nmos from l=0.17 to 0.2, 0.23 and 0.3 moved the center offset by −1.7, −2.5 and
−9.4 ps, and its pmos at l=0.2 by −17 ps, because the models change bin at 0.18 and 0.25 µm. The offset is
now trimmed by the pmos width inside one bin (w=2 to 2.2 moves it by 2.5 ps). The longer buffer nmos raised
τw from 70 to 75 ps at tt, and the window loads went from w=1.15/1.5 to 1.03/1.35.

Center and late samplers do not regenerate at 1.71 V and −40 °C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, −40 °C and 1.71 V, bb_late stays between 0.15 and 1.06 V 1.3 ns after the reference edge for fb 0 to
12 ps late, and win_late likewise near its own flip: a latch node is left at 0.71 V once its input turns off,
and with vdd close to the sum of the thresholds the latch has little gain. The state is expected to clear when
the clock falls about 10 ns later, before the logic's next edge, but that was not simulated. At slow the
band is about 3 to 9 ps wide. The sampler must regenerate whichever input turned off. Open.

Drawn ring
----------

Extracted ring below 800 MHz at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first draw of the ring ran at 0.70 of its bare schematic at slow and tt and 0.68 at fast, so band 0 at
code 128 reached 769 MHz at slow against 800 MHz, while band 31 at fast was 370 MHz, only 8% under 400 MHz.
Each stage node carries about 24 fF of wiring: 10 fF to its own bottom plates, which sits in parallel with the
bank and costs nothing in band 0, and 14 fF of bottom plates to everything else, in series with the bank in
band 0, besides about 3 fF between each inverter's drain and source stripes and 1.9 fF of met4 down to the
bank. A current step alone could not open the range at both ends, since band 31 at fast would rise with it.
The starving devices went from 8 to 9 fingers and the MIM unit from 1.35 to 1.45 um, which widened the band
ratio: band 0 at slow is now 838 MHz and band 31 at fast 376 MHz on the extracted ring (runs ring-slow and
ring-fast).

Bank wiring under the bottom plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Band lines and vss bars run under the bottom plates put 16.8 fF on each stage's plates. The switch rows moved
into the gaps between plates (14.4 fF), and four met4 straps across the plate gaps became one spine; band 0 at
slow rose from 750 to 769 MHz on the first draw.

Drawing slips found by DRC and LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each gate finger first came out as its own net, because the gate poly bar ran only from the contact to the
first finger; the bar now spans every finger. LVS refused the ideal wire capacitors of the schematic, which
left it once the layout existed. DRC found 0.5 um via pads on a 0.6 um met3 pitch (now 0.8 um), a met2 pad
0.08 um from the ictl line, an n-tap row past its n-well, tap contacts 0.02 um from the tap ends (licon.7),
an n-diffusion 15.5 um from a substrate tie (Magic's LU.2, now a tie beside each stage), met1 notches of
0.01 um where 0.32 um pads sat on 0.3 um bars, and, in a trial re-size, the enable pfet's gate contact on the
vdd strap. Magic writes CELL.ext in its working folder, so extractions of one cell run side by side must each
have their own folder.

Relock at slow with the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the extracted ring the model's relocks at slow stopped settling (50 µs), though they had settled in
4.7 µs on the schematic ring. The extracted ring moves 0.44 /V with the supply at slow, 7.5% between the
supply limits, while the DAC spans 8.3% of f and adjacent bands share only 20% of a span. With TABLE filled
at −5% supply, band 1 could not reach 800 MHz, its lock attempt timed out at code 255 and the entry was
dropped, so at +5% the code ran out of band 0 with no band to hop to. Calibration now keeps such a band
with the end code its lock attempt ran into, and the logic bench checks that end code; the relocks from
−5% then settle. From +5% they still did not: 800 MHz lies only in band 0 at −5% supply, and calibration at
+5% kept bands 1 and 2. When the code now leaves its range toward a band that calibration did not lock, the
loop moves to that neighbour at code 128 in the 1 LSB gear, where the proportional path holds the frequency
while the code walks (unit case neighbour_hop). Both relocks at slow then settle in 5.2 and 5.5 µs, with a
peak 19.6% above the higher frequency from the move (run model-extracted-slow). The 90 mV ramps at slow
still lose lock for the same narrow DAC span. The band walk of the note Calibrated cold, the loop lost 400 MHz once hot has since
replaced the move at code 128.

Stage nodes left floating in the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling run keeps of the ring only its control input: the diodes, the gate loads of the starving
devices and the wire capacitors on the control nets. On the extracted ring some of those capacitors couple
ictl and nbias to a stage node (0.4 fF from ictl to s5), which then hung on capacitors alone, and ngspice
reported a singular matrix at s5 on every step; the bench takes that as a failed run. The stage side of such
a capacitor now goes to vss, which keeps the load on the control net (test_extracted_coupling_to_a_stage_node_ends_on_vss).

Spur bench
----------

Pump charge at zero phase
~~~~~~~~~~~~~~~~~~~~~~~~~

At zero phase the pump puts a net −2.2 fC a cycle into vp at tt, worth about 27 ps of down current, though its
up and down currents differ by 0.14%. At turn-on the down steering pair breaks before it makes: dnb, one
inverter from the pfd's state, turns the idle nmos off 20 ps before dn, two inverters, turns the output nmos
on, and in those 20 ps the sink pulls dn_steer from 0.80 to 0.52 V and then draws that charge out of vp. The
up pair makes before it breaks. This sets the tracking ripple (0.85 to 0.93 mV) and makes the fb-early hold
case 5.6 to 6.5 dB worse than fb late; the hold spur at fast is −41.0 dBc (−41.2 dBc in CI) against the −43 dBc budget (the
−32 dBc limit holds). Not fixed: the down output switch must close before the idle switch opens.

Reference and fb reach the pfd apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Through refbuf and through two inverters, ref and fb reach the pfd 45 to 54 ps apart, so a phase set at the
sources put the hold case about 47 ps off the window edge. The spur bench now measures that skew first and
places the phase at the pfd pins within 2 ps.

Jitter estimate
---------------

Flicker of the ring's current sources sets the jitter in hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first estimate gave 84.9 ps rms at tt in hold against 12 ps, 84.8 ps of it from flicker in the devices that
set I_ring (run jitter-tt): the beta multiplier and i_flat devices, with W·L of 2 to 16 µm², reach I_ring
about tenfold (xbias.xmn1 64 ps, xmn2 28, xmp2 21, xmnf 19, xmsub 18, the resistor 16), then the idac floor
(10 ps), the ring's own control mirror (13 ps) and the vtoi tails (6 ps). Hold is a type-1 loop, so frequency
flicker from 10 kHz up to the 3.4 MHz bandwidth is held down only by the proportional gain. On the extracted
ring the estimate is 75 ps (run model-extracted-tt). Open; the attempts are in the next entry.

Flicker filters held the supply compensation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Holding ngm and nflat on 2 pF through lvt pmos devices at zero vsg (about 2.5 GΩ, a pole of some 30 Hz),
with switches across them that en keeps closed for 0.6 to 1 µs, took the bias core's share of the jitter
estimate from 82.7 to 0.5 ps, and with l=3 vtoi tails the total from 84.9 to 18.3 ps (runs noise-attempt1
to 3). On the way, a standard pfet switch passed only 2 µA at its vsg, a switch without a dummy left 1 to
2 mV on the held line, and an opening before the end of a 1 µs supply ramp held a part-ramped value. The
filters also hold the bias's supply compensation, which subtracts a supply share from i_flat: after a
50 mV supply step the ring moved 0.455 /V against 0.137 /V unheld, while the dc figure that the model reads
barely moved. That breaks the ring's supply budget for every supply change faster than the filter, so the
filters were not kept. A supply share added after the filter, and a longer nflat unit across bias, idac,
cp and bbpd for the idac floor's 11 ps, are what remain to try.

Supply share after the hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Holding the bias core and taking the supply share away after the hold keeps the supply compensation that the
third attempt lost, and took the jitter estimate at tt from 81.2 to 17.3 ps in a copy of the design (run
noise-attempt4: bias 7.4, idac 8.3, vtoi 3.1 and the ring's own control mirror 12.4 ps, which alone is above
the 12 ps limit). The core's sum drives a copy into an lvt pmos diode, the hold sits on the pmos gates, and the
held output pmos feeds nflat, where the (vdd − vgs)/R share and the flat diode take their parts. Past the hold,
flicker fell less with length than 1/L predicts, so degeneration did most: 8 kΩ under the share's diode and
mirror and 4.5 kΩ over the output pair took them from 6.4, 5.2 and 4.7 ps to 2.9, 1.5 and 2.9 ps. One l=6 flat
diode drifted 13% over temperature against the l=1 units it sets, while stacked rows of l=1 units drift under
4%, and as the idac floor they took it from 9.7 to about 3.3 ps. With the hold capacitor all on vdd, a supply
step moved the ring 0.12 to 0.23 /V less than the dc figure (−0.37 /V at fast); a tenth of it on vss passes
the core's own supply gain on at once, and a 50 mV step then moves the ring 0.14, 0.42 and −0.21 /V at tt,
slow and fast, as the dc figure does. With the ring's current sources at 17.3 ps, the model's hold cases at tt
held with no code change (five seeds), and at 25 ps they did not.

The design is not adopted yet. Charging the held pmos gates at start-up takes i_flat 0.45 to 0.75 µs to settle
and the switches open at 0.8 to 1.2 µs, past the sequencer's bias wait of 16 cycles (0.32 µs), so the wait
must grow to about 65 cycles. i_flat then spans −9.2 to +9.4% over temperature at ff (−6.4 to +4.5% before)
and the bias draws 0.66 mW (0.43 mW before). Every bench of the IP moves with the bias, so the design goes in
with a whole run at every corner. Even then jitter_hold stays out of reach with the drawn ring, whose control
mirror needs several times its gate area.

Hold with the estimated jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's hold cases now inject, for each source, the larger of its jitter estimate and its budget. With the
ring's current sources at 75 ps at tt (63 ps at slow, 100 ps at fast), the phase wanders across the 70 ps window
so often that no seed of 20 reached hold from its preset within 4,000 cycles (run model-extracted-tt,
hold-estimate.txt), where the budget's 4 ps had given no code change in 10,000 cycles. The hold row stays unmet
until the flicker of the ring's current sources is mended.

Hold injected flicker as a random walk
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold cases injected the ring's accumulating sources as a random walk of its phase, white frequency noise
scaled to the estimate's rms through the linear loop at the nominal pump trim 8. The estimate of the ring's
current sources is mostly flicker frequency noise (72% of its power at tt, the rest white), which for the same
rms wanders more at low offsets, and the cases run at the trim the logic chooses (10 at tt), so the walk left
69 to 70 ps in band where the estimate was 75.4 ps. Each accumulating source is now frequency noise with its
estimate's spectrum: 14 seeded first-order autoregressive stages, three a decade from 1 kHz to 25 MHz, and one
white stage, whose variances follow f²·S_phi of the free-running estimate (within 0.05 dB for the ring's
devices and 0.58 dB for its sources at tt) and are scaled through the linear loop at the chosen trim, so the
edge model leaves 74.8 ps in band. A source that takes its budget keeps its estimate's shape; the model and
logic benches, which have no estimate, inject flicker. With the ring's sources at 17.3 ps, 18 of 20 seeds had
held without a code change under the walk and 3 do now, with up to 75 changes in 10,000 cycles against 17; at
25 ps none holds cleanly (197 changes against 63). At the estimate's 75 ps, 8 seeds now enter hold and leave it
within 90 cycles (up to 745 changes), where none entered before. The model bench's relock and ramp figures moved
with the new sequences and every row they met stays met (run noise-injection). The jitter bench also prints the
hold window's margin: τw,min of 60 ps less the 32.6 ps that one LSB holds at the largest LSB where hold can land
(code 16) and 0.5 ps of window skew leaves 26.9 ps at tt, 0.36σ of the estimate against the 5σ asked.

Ring gain read low from short current steps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimate's df/dI first read 17% low: about 1 pF of starving gates on ictl and nbias settles with a time
constant near 3 ns, and spans of 10 ring periods did not wait it out. The spans are now 20 periods, read over
their last 6.

Logic
-----

Pump enabled on the reload edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``cp_en`` rising on the same edge as ``reload``, the divider is held through the next reference
edge, which sets the phase detector's up flip-flop with no feedback edge to reset it. The first
restarted feedback edge only arrives one cycle after ``reload`` falls, so the pump would drive up for
about 21 ns, enough to rail vp through 17 kohm. This was found by working through the edge sequence,
not in a transistor run. ``cp_en`` now rises two edges after ``reload`` rose, the edge just before the
first restarted feedback edge, and the integrator takes its first decision on the edge after that.

Bit selects in combinational blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Icarus reported "constant selects in always_* processes are not fully supported" for bit selects
such as ``sum[16]`` and ``wdata[4]`` inside always_comb. The sums, saturation, block mean and
register decodes are now continuous assignments, and the design compiles with ``-Wall`` clean.

Writes lost in the reset synchroniser
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A register write placed on the first edge after ``rst_n`` rose was lost in the unit bench, because
the internal reset is released on the second edge. This is the intended behaviour of the
synchroniser. The register description states that writes on those two edges are lost, and the bench
waits for them.

Reset in d_cosim
~~~~~~~~~~~~~~~~

In d_cosim, ``rst_n`` held low from time zero is not seen as a falling edge, because the Icarus shim
sets every input to 0 before the processes start. The flip-flops are then reset at the first
reference edge, through the synchroniser's own clocked path, and the outputs show d_cosim's initial
0 until about 0.3 ns after that edge. A bench that drives ``rst_n`` high and then low (at 2 ns) gets the
reset values 0.35 ns after the fall, so benches/cosim_smoke.sp now starts with ``rst_n`` high.


Band search counted at a stale code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Calibration of N = 9 counted its bands at the code left from the lock at N = 8 (199), so it picked band 13
instead of 12 and locked at code 220. Every calibration step now loads code 128.

Relock read the old ratio
~~~~~~~~~~~~~~~~~~~~~~~~~

A relock started on the edge of the DIVN write, when the stored N still held the old value, so it loaded the
wrong TABLE entry. Relock now starts one edge after the write.

Hop toward the wrong band
~~~~~~~~~~~~~~~~~~~~~~~~~

The first band hop went to the other bracketing band whichever way the code had left its range, so a slowing
ring in band 0 hopped to the slower band 1 and the code saturated at 255. A hop now goes only toward the band
that lies in the direction the code left.

Loss-of-lock count one short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window flag of the cycle on which the code reversed was not counted toward loss of lock. The reversal now
counts on its own cycle.

Strand case passed the first gear rule on the extracted ring's parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On typical parameters measured at tt on the extracted ring, the logic bench's strand (preset 108.49, lock code
settling from 100.5 to 99.6 over 60 cycles) locked under the first gear rule at cycle 80 and held at 112. The
DAC's step near code 99.6 in band 2 is 0.0469% there against 0.0487% on the schematic ring, so the same codes
lie nearer the lock code in frequency, and the 1/4 gear's step down came at 99.25 and set 99.5, below the lock
code, instead of 100.5 above it. The preset and start now keep the slow corner's offsets in frequency, 0.431%
and 0.044% above the lock code (codes 108.82 and 100.53). The design locks at cycle 76 and holds at 108, and the
first rule locks only at cycle 366, against the limit of 250 cycles (run logic, extracted-params.txt).

Logic misses the reference period at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Routed by the stock flow, the logic's worst setup slack was −4.7 ns at ss_100C_1v60 with the 5% derate. The
band-hop value (a TABLE lookup, two subtractions, a 10 × 10 × 27-bit product and a saturating sum) and the
integrator's mean (the stepped value and seven history words) each took 24 to 26 ns before placement, and
timing repair recovered about 1.5 ns. The integrator now keeps the sum of its eight history words in a
register, set to eight times the value at every load, regear and gear step and moved by one add and one
subtract at each decision, so the mean takes the stepped value, that sum and the oldest word. The mean is the
same bit for bit (the unit bench's log and the 17 cases of the logic bench are unchanged). The band hop now
takes three cycles: its operands are held at the edge where the hop is seen, the product at the next, and the
hop is applied at the third. The integrator takes no decision and no regear in between, so the code stays
where the value was computed from, and the hop loads the same value, band and gear as before, two cycles later
(the band_hop case hops 0.2 mV further into its drift, with 24 ps of phase error after the hop against 27 ps).
Routed again, the setup slack is +1.20 ns (the frequency counter's fb_clk count; +1.89 ns on ref_clk) and the
hold slack +0.07 ns, with no route violations (run flow).

Full-adder mapping made ripple carries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the platform's ADDER_MAP_FILE, sums were mapped onto sky130_fd_sc_hd__fa ripple chains, and the slow
corner's path was 7 ns longer than with abc's own mapping. flow/config.mk empties ADDER_MAP_FILE.

Floorplan timing repair ran for minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

repair_timing ran more than 1,300 iterations against −9.7 ns of unbuffered fanout (the reset synchroniser's
second stage drives 777 pins). REMOVE_ABC_BUFFERS = 1 skips that step, and repair_design buffers the fanout
after placement.

met1 crowding slowed detailed routing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the platform's layer adjustment of 0.2, global routing loaded met1 to 44% and met3 and met4 to 8%, and
detailed routing started with about 4,000 met1 shorts and took 23 CPU minutes. A met1 adjustment of 0.6 (met2
0.35), 30% utilisation and a place density of 0.45 brought it to about 10 CPU minutes.

Icarus limits
~~~~~~~~~~~~~

Icarus 13 takes neither unpacked nor packed array parameters, so the gain trim table is one 128-bit
localparam. In the unit bench an always_comb block that assigned reals went stale, so the plant evaluates a
function at each use.

DIVN writes lost in a relock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A relock started only on the one-cycle pulse of a DIVN write, which tracking and hold acted on. A second write
one or two cycles after the first, as a frequency governor makes, or a write on the edge after enable, landed
in reload or settle and was dropped: the loop locked at the old N while DIVN read the new one, and STATUS
showed nothing. With skip_calibration set, every write in tracking was ignored. Tracking and hold now relock
whenever DIVN differs from the applied N, from TABLE after calibration and at the present band and code
without it. A single write relocks on the same edge as before. Unit cases divide_write_during_relock,
divide_write_after_enable and divide_write_skip_calibration.

Calibration restart stored the old search's bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Neither band search nor the frequency counter could be stopped, and a new search started once the counter
was idle. A calibrate write or an enable toggle near the end of N = 11's upper bracket count let that search
finish, and its bands were stored for N = 8; the lock at N = 8 then started 37% fast, timed out and failed
calibration. Entering calibration now clears both, and the frequency check's pending flag with them, and a
search starts only when none is active. A restart from tracking no longer waits for a frequency check to end.
Unit cases calibrate_write_in_band_search and enable_toggle_in_band_search.

Combinational loop through hold and the band hop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The flattened design had a combinational loop: hold_request, freeze, the hop's start, the integrator's stall,
its reversal flag, loss of lock, the three-flag return and back to hold_request. It could not be triggered, but
OpenSTA breaks a loop at an arc of its own choosing, so the flow's slack could leave real paths out. The
integrator now stalls from the registered hop stage only. It takes the decision of the cycle in which the hop
is seen, the operands are held from the code that decision leaves, and the hop is applied three cycles later,
one cycle later than before. In the sequence bench's hop section (tests/cases/integrator_sequences_tb.sv) the
hop seen at cycle 94 now steps the code from 15 to 14 at cycle 95, holds it through 97 and applies band 1 at
code 78 (accumulator 19998) at cycle 98, where the logic before applied band 1 at code 79 (20266) at cycle
97; the value keeps the frequency of the stepped code. The logic bench's band_hop case hops one cycle later,
0.1 mV further into its drift, with 24.1 ps of phase error after the hop against 24.5 ps. Unit and replay
sequences are unchanged, as no settling run hops. tests/test_rtl_units.py runs yosys's check on the
flattened design and fails on any loop.

Stale fb count after a stalled gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

If fb stalled with the counter's gate open, the drain timed out with the fb side still counting and reported
0. The next gate then opened while that side still saw the old gate high, so a count during which fb resumed
read the old count plus the new one (336 for 256 in the unit bench). The gate now opens only once the
acknowledge is low; a start with the acknowledge still high waits for it up to 32 cycles and otherwise
reports 0, as a dead fb. A start with the acknowledge low opens the gate on the same edge as before. Unit case
stale_fb_count.

Verification
------------

Benches over their CPU budgets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI took 64 to 72 minutes on 8 cores, and 132 on a slower machine of the same kind, against 30. Every bench
that needed the ring's tuning ran the parameter benches' sweep of all 32 bands at three codes, the spur bench
only to find the gain of the 800 MHz band and the loop bench only for a comparison that reads one band. The
offset bench bisected each sampler from ±256 ps in 37 transients, the harness spent most of a reference cycle
in cocotb's own overhead (it rewrote every imported module for its assertions, scipy included), and the
jitter estimate shared the model bench. The fixes keep every figure, corner, case and sample. The parameter
benches merge identical parallel kit devices of the extracted ring into one with mult and m, use KLU, and drop
the gain runs with vp at vref, whose frequency the table already holds. The spur bench finds its band in a few
short runs and runs its three cases in one deck with a shorter window. The ring bench counts shorter windows
after each band switch. The offset bench searches all three samplers in one ngspice session from their
nominal flips. The loop bench measures only the tuned band's parameters for the model. The jitter estimate
and the hold cases became a bench of their own. Each change is shown with its figures before and after (runs
params-cpu, pump-cpu, ring-cpu, offset-cpu, loop-cpu, model-cpu, jitter-cpu). The ring's tuning at 50 steps a
cycle, the jitter estimate's two kick transients and the settling run's walk in the 1/256 gear remain, and
the benches that carry them are still over their budgets (pending, bench_cpu).

A second pass (runs params-cpu2, jitter-cpu2, ring-cpu2, pump-cpu2, offset-cpu2, flow-cpu2, lean-cpu2,
loop-cpu2) found most of the remaining time in work that no printed figure reads and in the drawn ring's
netlist. The extraction writes every finger of the ring as its own device, about half of them with drain and
source swapped; merged into one instance per node pair with the mean junction of each side (which keeps every
node's junction area and perimeter), the ring has 85 devices in place of 448, and every oscillator deck costs
30 to 47% less at the same time points. The model bench measures codes 0 and 255 only in the bands the loop
can lock in, three either side, and the jitter bench only in the band it holds in; an entry not measured
raises when the model reads it. The ring bench runs codes 0 and 255 near 400 to 800 MHz and vp = vref ± 0.3 V
in bands 0 and 31, where k_p is lowest and highest in every whole set recorded, so CI no longer draws every
curve; ``make ring-curves`` still runs every band of every sweep. The jitter estimate's kicks run two periods
apart, the spur bench and the offset bench start their searches nearer the flips, and the flow's detailed
router reuses the pin access of global routing. The settling run is unchanged: three quarters of its time is
the transistor blocks' device loading at about 325 points a cycle, and every cheaper step tried (a 200 or
400 ps limit, the bridges' trtol at 7, KLU) spread the fb edges by 23 to 48 ps in hold, where the model
comparison needs a few ps. CI then took 3038 s in place of 4450 s with every loop figure the same to the
printed digit (run ci-2026-12-22), and the loop bench alone kept it over 30 minutes: it ran from 213 to 2572 s
of the 2573 s of the spec checks, while every other bench had ended by 1313 s.

Netlists that standalone runs never see
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The check that the merge of parallel devices keeps every device total was first a test on build/extracted,
which a clean clone does not have when the tests run, so it skipped; as a check inside the merge it then
failed every bench under signoff at its first deck, because signoff's netlist carries the kit's standard
cells with their widths written as 650000u, which standalone netlists never hold. The check now reads SPICE
numbers with their scale letters, and runs on every netlist the benches merge (tests on both forms).

Gain runs depend on the run before them
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the parameter benches dropped the gain runs with vp at vref, the run at vref + 0.3 V followed the run at
vref − 0.3 V directly. Under signoff, which runs ngspice with ngbehavior=hsa, that run then read 842.95 MHz
in band 3 at tt, where the same deck run alone reads 837.65 MHz with or without KLU, so k_p at N = 16 moved from
0.220 to 0.231 /V and the bandwidth at N = 16 from 3.35 to 3.57 MHz (runs ci-2026-12-21c and -d,
gain-deck-hsa.txt). Each run starts from an operating point found from the previous run's solution, and with
the vp swing the bias or the ring's control path can settle in another state. Which reading is the circuit's
own is not settled yet, so the gain runs must be made independent of their order, for example with an
operating point of their own from a fixed start (pending, gain_run_order). With the ring's parallel devices
merged, CI read 0.220 /V at N = 16 as standalone runs do (run ci-2026-12-22), which shows the reading moving
with the deck's numerics rather than settling the order dependence.

Tuning decks split one setting a deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To cut the loop bench's wall time, its tuning decks ran one setting a deck, side by side, where one deck had
run each group's settings in turn by alter. At tt the results were equal to the float and the settling deck
identical, but under CI at slow the fitted curve of the behavioural oscillator moved by 5e-4 in its constant
term, and the settling run locked at cycle 400 where it had locked at 176, and had not held by its 9 µs cap
(run ci-2026-12-22c). A setting reached by alter starts its operating point from the previous run's
solution, as the gain runs do (Gain runs depend on the run before them), so the split decks found another
state of the same circuit at slow; and the settling run's hold turns on a few picoseconds of its first
decisions (Held code one LSB apart between settling runs). The threads also slowed the benches beside them
under CI's load more than they gained. The decks run one after another again, as before (runs loop-cpu3,
model-cpu3).

Open misses
-----------

These budgets of the blocks are missed on their own benches and are not fixed yet. Each is also listed in
``signoff/pending``.

- idac: the span is 9 to 15% of f against 17 to 19%, with the LSB limit kept (DAC span and LSB cannot both
  hold). Settling to 1% of an LSB takes 4 to 15 ns.
- ring: df/f per volt of vdd is 0.38 /V at slow and 0.54 /V at ss and −40 °C against 0.3 /V.
- vtoi: k_p below vref is 1.38 times k_p above it at tt (0.272 and 0.196 /V at 800 MHz), measured with the
  degeneration at 34 kΩ and not measured since it is 21 kΩ.
- bias: i_flat is 18.6% high at ff, 125 °C and 1.71 V, and 73% high and 44% low with the passives against the
  transistors (ss with low R and C, ff with high R and C), against ±15%.
- bbpd: the random offset of the center and late samplers is 10.8 and 14.4 ps (3σ, thirty samples) against
  10 ps, one sample's late window is 59.5 ps, and the center and late samplers do not regenerate near their
  flips at ss, −40 °C and 1.71 V.
- relock: the frequency peaks 5 to 7% above the higher frequency against the 2% budget.
- cp: the up/down mismatch at fast is 3.74% at trim 0 against 3%, since the supply share of the unit line
  lowers the unit there (the reset table uses trims 8 to 11 at fast, 2.55% at most).
- divider: 213 devices against the 150 planned, which lengthens the whole transistor loop.
