Divider
=======

Static 2/3 cells: master latch stuck at mid-rail
  The first static cell never toggled. Its master node sat at 0.77 V with the gate output at
  1.46 V. The ratioed keeper (an always-on inverter, w=0.42 l=1) was about as strong as the
  AOI pull-up in series with the transmission gate, so the write never completed. The keepers
  were replaced by clocked feedback inverters, which are off while the latch is open, so no
  write fights them. This costs four devices a cell.

TSPC cell: swallow lost to charge sharing
  With p = 15 the chain counted 30 instead of 31, and with ext = 1 and p = 7 it counted 14
  instead of 15. The clock device of the first TSPC stage sat at the supply end of the
  pull-up stack. When mo fell just after the rising clock edge, the precharged internal nodes
  of the stack shared their charge into the floating node a1, which rose to 0.78 V, half
  discharged b1 and let o rise half a clock period late. The clock device now sits next to
  a1 (also in the reload synchroniser), so the stack is cut off from a1 while ck is high.

Bench: top frequency found by bisection was wrong
  A bisection for the highest count-right frequency gave 2850 MHz at slow, above tt. A sweep
  at tt showed the count wrong from 2200 to 2600 MHz and right again from 2700 MHz, where the
  modulus signal from cell 1 reaches the TSPC cell a whole clock period late and is still
  sampled inside its two-period pulse. The bench now steps up from 1.3 GHz in 100 MHz steps
  and stops at the first miscount.
