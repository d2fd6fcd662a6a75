Logic
=====

Pump enabled on the reload edge
-------------------------------

With ``cp_en`` rising on the same edge as ``reload``, the divider is held through the next reference
edge, which sets the phase detector's up flip-flop with no feedback edge to reset it. The first
restarted feedback edge only arrives one cycle after ``reload`` falls, so the pump would drive up for
about 21 ns, enough to rail vp through 17 kohm. This was found by working through the edge sequence,
not in a transistor run. ``cp_en`` now rises two edges after ``reload`` rose, the edge just before the
first restarted feedback edge, and the integrator takes its first decision on the edge after that.

Bit selects in combinational blocks
-----------------------------------

Icarus reported "constant selects in always_* processes are not fully supported" for bit selects
such as ``sum[16]`` and ``wdata[4]`` inside always_comb. The sums, saturation, block mean and
register decodes are now continuous assignments, and the design compiles with ``-Wall`` clean.

Writes lost in the reset synchroniser
-------------------------------------

A register write placed on the first edge after ``rst_n`` rose was lost in the unit bench, because
the internal reset is released on the second edge. This is the intended behaviour of the
synchroniser. The register description states that writes on those two edges are lost, and the bench
waits for them.

Reset in d_cosim
----------------

In d_cosim, ``rst_n`` held low from time zero is not seen as a falling edge, because the Icarus shim
sets every input to 0 before the processes start. The flip-flops are then reset at the first
reference edge, through the synchroniser's own clocked path, and the outputs show d_cosim's initial
0 until about 0.3 ns after that edge. A bench that drives ``rst_n`` high and then low (at 2 ns) gets the
reset values 0.35 ns after the fall, so benches/cosim_smoke.sp now starts with ``rst_n`` high.
