# gain-divides

k_p at the operating point (the slope at vp = vref, at the lock code of the band that band search keeps) and
Icp·R·k_p at the trim of the RTL's table, for every N from 8 to 16, from
`python3 -m brefab.params --corner CORNER --extracted --divide-gains` (extracted ring, other blocks on the
schematic, standalone header). Each file's first line names what it ran on.

- before/: tt, slow and fast with the vtoi's degeneration at 34 kΩ and the trim table of bd4150c. Icp·R·k_p at
  N = 8 and 16 is 0.288 and 0.283 at tt, 0.271 and 0.228 at slow, 0.306 and 0.305 at fast; the sampled loop
  (LinearLoop, in hold) gives 2.92 and 2.86, 2.82 and 2.27, 3.05 and 3.04 MHz.
- CORNER.txt: the first pass with the vtoi at 21 kΩ, at tt, slow, fast, the four crossings (ss_cold, ff_hot,
  ss_low_rc, ff_high_rc) and tt_cold, tt_hot, fast_hot, with the table (band 0 first)
  13, 13, 13, 8, 8, 7, 5, 6, 6, 5, 6, 5, 5, 6, 5, 5, 5, 5, 5, 5, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4.
  The gain per pump unit (Icp·R·k_p over 12 + trim) at each point is the input of table.py.
- table.py: the trim table from those points (its docstring gives the rule); `python3 runs/gain-divides/table.py`
  prints each band's points at the chosen trim and the table that rtl/gain_trim.sv holds.
- check/: every corner again on the committed vtoi and table. At tt, slow and fast Icp·R·k_p is 0.348 and
  0.347, 0.340 and 0.328, 0.355 and 0.355 at N = 8 and 16; at every N at those corners and at ss_cold and ff_hot
  (where the ring reaches N fref) it lies within 0.275 to 0.445. At the passive crossings and at tt_cold, tt_hot
  and fast_hot it does not hold (signoff/pending, gain_temperature and crossing_bias_passives).
- crossings/: at the four crossings, `python3 runs/gain-divides/crossing_loops.py CORNER OUT` (the model's linear
  loop at N = 8 and 16, each on its own, with the RTL's table) and at ss_cold and ff_hot the model bench itself
  (model-CORNER.txt). At ss, −40 °C, 1.71 V, N = 8 has 3.91 / 4.14 MHz and 74 / 69° in hold / tracking, and at
  ff, 125 °C, 1.71 V, N = 16 has 3.14 / 3.33 MHz and 79 / 74°; the other N is out of the ring's reach there
  (ring_fmax, ring_fmin). The model bench at ss_cold stops with exit 1 (pending, model_bench_unreachable). The
  passive crossings miss: 2.0 to 2.5 MHz at ss with low R and C, 5.28 / 5.49 MHz at N = 8 at ff with high R
  and C.
