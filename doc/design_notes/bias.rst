Bias
====

Kit devices ignore mult
-----------------------

The first beta multiplier ran at 0.6 µA instead of 10 µA. The subcircuits of sky130_fd_pr__nfet_01v8 and
sky130_fd_pr__pfet_01v8 in the combined library take a mult parameter but use it only in the mismatch term, so
mult=4 on the second beta-multiplier device gave a ratio of one. ngspice's own instance multiplier m= is applied
(checked at the top level and two subcircuit levels down), so every multiplied kit device in the bias uses m=.
For res_high_po neither mult nor m changes the resistance, so each resistor is a single instance of the length it
needs. On cap_mim_m3_1, mult stops the netlist with a parameter error, while m= doubles the capacitance as it
should.

Start-up held on
----------------

With a w=1 l=1 sense device against the l=8 pull-up, the start-up node stayed at 1.4 V in operation and the
start-up device kept injecting current into the beta multiplier. The sense device is now w=4 l=0.5, which pulls
the node to a few millivolts once ngm is up.

Start-up clamped the beta multiplier
------------------------------------

The start-up device first ran from beta_gate to ngm. At -40 °C and 1.71 V (tt and ff) the operating point settled
at 0.1 to 0.5 µA, with the device on and holding beta_gate at ngm, so both mirrors sat below threshold. The
start-up device now discharges beta_gate to vss, which cannot hold the low state.

Model check failure for a long narrow pfet
------------------------------------------

A w=0.42 l=20 start-up pull-up stopped the simulation at ss with a BSIM4 fatal error (Pclm not positive). It is
now l=8, which passes at every corner.

Headroom of the flat current sum
--------------------------------

A pfet_01v8 diode needs 1.15 to 1.35 V of VSG at 10 µA (w=4 l=1) from 125 to -40 °C, so summing the flat current
in a PMOS diode left no room for the CTAT branch or a supply resistor at 1.71 V. The shares are summed in the
two-unit NMOS diode on nflat instead. The CTAT loop uses pfet_01v8_lvt, because two standard VSG in series do not
fit under 1.71 V at -40 °C.

Cascoded copies ran low
-----------------------

With ncas 0.24 V above the unit VGS, a cascoded nflat copy carried 9.06 µA against 10.18 µA for a plain copy at
0.9 V, and its mirror device had 0.22 V of VDS. ncas is now 0.30 V above the unit VGS and pcas 0.26 V below the
unit's gate. The remaining 9 % shortfall of a cascoded copy is the output conductance of the l=1 unit between the
reference diode's VDS and the mirror's.

vref noise at the slow corner
-----------------------------

With 10 kΩ a side the vref noise was 9.1 nV/√Hz at tt but 11.4 nV/√Hz at the slow corner (125 °C, high R). The
divider is now 7.5 kΩ a side, 9.9 nV/√Hz at slow, for 54 µW more.
