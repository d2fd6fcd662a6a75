Bang-bang detector
==================

Starving devices on the pflat unit did not starve
-------------------------------------------------

The first delay lines starved each stage with pflat mirror devices (w=4 l=1) placed between vdd and the switch.
Their drain junction, charged to vdd while the stage was off, was shared onto the slow node at each edge and
lifted it past the next inverter's threshold within about 70 ps whatever the current, and the long lines came out
faster than the short ones. The starving bias is now made inside bbpd from one nflat unit into a small pmos diode
(w=2 l=0.5), the starving devices use the same small unit, and τw comes from a load difference on the slow node
at equal current rather than from a current ratio. The local diode also keeps the edge kicks of the six lines off
the shared pflat line, which bbpd no longer uses.

Kit mult did not multiply
-------------------------

With mult=4 on the starving devices, the lines ran at 11 µA instead of 44 µA and τw came out at 380 ps. The kit's
sky130_fd_pr__pfet_01v8 and nfet_01v8 subcircuits use mult only in the mismatch term. Every multiplied kit device
in bbpd carries m= beside mult=.

Center offset of 107 ps
-----------------------

With matched ref and fb lines, fb had to arrive 107 ps after ref before bb_late went high. The sense amplifier
decides about 55 to 60 ps after its clock crosses half supply, because the data swaps rail to rail inside its
integration window and the later input wins; larger tail, input and latch devices moved this by less than 5 ps.
The rest was the heavier clock buffer. fb now passes two slow inverters (l=0.17) before the split into its three
lines, which moves all three samplers together and leaves the center offset at about 1 ps at tt.

Window skew of 23 to 29 ps
--------------------------

With equal loads on the late ref line and the early fb line, τw late was 90 ps and τw early 65 ps. The early
sampler reads the slower edge that the loaded fb line gives its data about 20 ps early, while a delayed clock edge
is read as it is. Isolating the starving bias of the ref and fb lines removed only 7 ps of it. The early fb line's
window and trim loads are now 1.3 times those of the late ref line, which brings the skew to 1 to 3 ps over the
four trim codes at tt.

Trim step of 29 ps
------------------

At 40 µA a line, the smallest trim capacitor (w=0.42 l=0.15 pmos) moved τw by 29 ps. The lines now run at 80 µA
during an edge (m=8), which brings the step to about 14 ps (57, 70, 84 and 98 ps for codes 0 to 3 at tt, default
code 1); the window load was enlarged to keep 70 ps at the default code.

Trim bit 1 worth less than bit 0
--------------------------------

Bit 1 first doubled its capacitor but kept a single switch, and moved τw by 6 ps against 13 ps for bit 0, since
the switch junction is a large part of the step. Its switch now has m=2 as well, and the fixed window loads were
trimmed by 4 ps for the junction this adds.
