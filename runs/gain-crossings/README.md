# gain-crossings

The loop gain at tt, slow, fast and every crossing of supply (1.71 and 1.89 V) and temperature (−40 and 125 °C)
with typical, slow and fast transistors, and typical transistors at 1.8 V at both ends of the temperature range
(fifteen conditions; corner names in brefab/corners.py, R and C following the transistors).

- before/: the model bench at tt, −40 °C, 1.71 and 1.89 V on 39a16ba (`signoff sim signoff/brefab.toml model
  --corner tt --at temp=-40 --at vdd=1.71,1.89`, sim.txt and one record a point). Icp·R·k_p at N = 16 is 0.459
  and 0.429, and the bandwidth 5.61 and 5.13 MHz, against 0.42 and 5 MHz.
- shares/: why. collect.py measured, at each condition on 39a16ba, the ring's control current at every N's
  operating point with k_p, the vtoi's Gm, and the pump's currents; shares.py the bias's shares (bias_shares.txt).
  ring_gain.txt lists them with g = k_p I_ring / Gm, the ring's gain d ln f / d ln I, which runs from 0.46 (slow,
  N = 15 and 16) to 0.74 (tt, −40 °C, 1.89 V, N = 8) while I_ring stays within 73 to 99 µA. pumponly.py then
  measured the pump of the committed cp at each condition (its trim-0 current is the 'after' column), and
  fit_mix.py searched the mix of flat, beta and supply shares for the pump's unit line: the committed line is
  fitted as 1.64 flat + 0.90 beta − 0.45 supply (µA of each share's unit) and leaves each band a least margin of
  1.0435 to 0.295 to 0.42, where the best mix of the search leaves 1.0549 and the flat unit 0.92.
- gains/: `make gain-table` (brefab.gain_sweep gains) on the committed cp: the pump's current at every trim and
  k_p, band and lock code at every N. The gains of these records ran from a shell loop of the same command with
  `--out` in /tmp, before the sweep module existed, and were put into its record format; their n*_trim and
  n*_icp_r_kp lines are at the earlier trim table, which table.py does not read.
- table.py: the trim table of rtl/gain_trim.sv from gains/ (its docstring gives the rule). Every point that can
  lock lies within 0.308 to 0.394, a least margin of 1.0435 (band 2).
- loops/: `make gain-loops` (brefab.gain_sweep loops) with the committed table: the model's loop at N = 8 and 16,
  band, trim, Icp·R·k_p, bandwidth and phase margin in hold and tracking, each N on its own. Where the ring
  reaches N fref, Icp·R·k_p is 0.309 to 0.393 and the bandwidth 3.27 to 4.78 MHz with at least 67.7° of phase
  margin. ss_low_rc and ff_high_rc ran the same with `python3 -m brefab.gain_sweep loops ss_low_rc ff_high_rc`:
  at ss with low R and C N = 16 has 2.90 MHz in hold (pending, crossing_bias_passives).
- after/: on the committed cp and table, `signoff sim signoff/brefab.toml BENCH --corner C` for the model bench
  at tt, slow and fast (each with the rows' points at −40 °C, 1.71 and 1.89 V, which sim runs at the corner it
  is given), the pump bench at tt, slow and fast, and the jitter bench at tt. At tt, −40 °C the bandwidth is
  4.25 / 4.14 MHz at 1.71 V and 4.13 / 3.42 MHz at 1.89 V at N = 8 / 16. At ss, −40 °C, 1.71 V the model bench
  exits 1 as before (pending, model_bench_unreachable), and at ss, −40 °C, 1.89 V a calibration fails
  (pending, calibration_ss_cold_high).
