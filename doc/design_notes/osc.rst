Oscillator (ring, idac, vtoi)
=============================

Kit mult does nothing in ngspice
--------------------------------

A mirror of w=2 l=1 with mult=4 carried 10 uA instead of 40 uA, and a cap_mim_m3_1 with mult=4 had the
capacitance of one unit. The kit's subcircuits take mult only into their mismatch terms; the device lines
inside do not multiply by it. Every multiplied kit device in ring, idac and vtoi carries ngspice's instance
multiplier m=k beside mult=k, which gives k times the current and capacitance.

Ring not starved at first
-------------------------

With six times I_ring in each starving device the frequency moved by only 10% for twice the current. The
stage drew its charge from the capacitance of the node between the starving device and the inverter, and
the starving devices sat in triode near the rail. The inverters at l=0.3 limited the ring at 600 MHz with
the band bank's off-state load. The inverters now use l=0.15, so that the starving devices set the
frequency.

pfet_01v8 threshold at short length
-----------------------------------

The first control diode (pfet_01v8 w=4 l=0.5) needed 1.4 V of VSG at 60 uA and pulled ictl down to 0.04 V
at 160 uA, so the idac and vtoi had no headroom. pfet_01v8 has a threshold near 1 V at l=0.3 to 0.5. The
control diode and the starving PMOS are pfet_01v8_lvt, which puts ictl near 0.9 V at 70 uA.

Band step too large
-------------------

With a 9.2 fF unit (2 x 2 um) the band 0 step was about 13% of f and the range 6:1, because the stage's own
capacitance is about 55 fF, not 100 fF. The unit is now 1.35 x 1.35 um (4.5 fF).

vtoi steeper below vref
-----------------------

With a w=40 lvt pair the k_p from vref - 0.3 V to vref was 1.6 times the k_p from vref to vref + 0.3 V. At
vp = 0.6 V the vp side source sits near 0.12 V and its ngm tail unit leaves saturation, so that side's
current falls faster than the resistor alone sets. A w=80 pair lowers VGS by about 30 mV and brings the ratio
to about 1.4 in the bench (part of the rest is the ring's own gain falling with current). The pair then loads
vp with about 75 fF, which the loop filter must count in C2.

DAC span short at the slow corner
---------------------------------

With an LSB of 1/80 of the 10 uA unit the span at code 0 to 255 was 28% of f at tt but 23% in band 0 at the
slow corner, where the ring's frequency rises more slowly with current. The local line is now 1/64 of the
unit (full scale 40 uA), which gives 26% in band 0 at slow and 33% at tt.

Bench bisection did not end
---------------------------

The first band search in benches/osc.sp ran without end: after each transient, destroy all removed the
loop variables that had been set inside the transient's plot, so the old values came back every pass.
Each run now stores its result in a vector made before the first transient and sets the loop variables only
after destroy all.
