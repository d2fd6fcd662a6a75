Reference buffer, PFD and charge pump
=====================================

Failures met while designing refbuf, pfd, cp and lpf, with their cause and fix.

Reference buffer wired against the kit's port order
---------------------------------------------------

The first pfd bench drew 127 mA from vdd at the operating point and ref never toggled. The refbuf
inverters had been written with the output before the supply pins, but the kit cells take
``A VGND VNB VPB VPWR Y``. The instances were rewritten in the kit's order.

Kit device multiplier ignored
-----------------------------

A test of one nfet_01v8 with ``mult=3`` against one with ``mult=1`` gave the same drain current. The
kit's model subcircuits use ``mult`` only to scale mismatch, and the deck runner writes no
``.spiceinit`` that would change this. Every kit device in cp now carries ``m`` equal to ``mult``,
which multiplies the device and keeps the mismatch scaling right.

Reset pulse below its lower limit
---------------------------------

With the flip-flops' own reset path (nand2 into RESET_B) the reset pulse was 0.26 ns at tt and
0.20 ns at fast, below the 0.3 ns limit, although no dead zone showed (up minus down stayed within
5 ps of the offset at 20 and 50 ps). The reset path of the kit cells is faster than their Liberty
tables suggest. A buf_1 and a dlygate4sd1_1 were added after the nand2, which gives 0.35 ns at
fast, 0.46 ns at tt and 0.65 ns at slow.

Idle node swing shared charge into vp
-------------------------------------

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
