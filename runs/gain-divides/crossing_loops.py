"""Bandwidth and phase margin at N = 8 and 16 at a corner, each N on its own, with the RTL's trim table:

    python3 runs/gain-divides/crossing_loops.py CORNER OUT

The model bench's parameters (model_bench.measured, extracted ring, standalone header) and the model's linear
loop in hold and tracking, as the model bench's loop figures take them; an N whose band can't reach N fref
prints why. The model bench itself reports no loop figure at a corner where either N is out of reach.
"""

import sys

from brefab import bench, model, model_bench
from brefab.pump_bench import typical_trims


def main():
    corner, out = sys.argv[1:]
    params = model_bench.measured(bench.context("model", corner, False, out, True))
    trims = typical_trims()
    for divide in (8, 16):
        band = model.choose_band(params, divide)
        gain = params.icp(trims[band]) * params.r_ohm * params.kp(band)
        print(f"n{divide}_band = {band}", f"n{divide}_trim = {trims[band]}", f"n{divide}_icp_r_kp = {gain:.4f}", sep="\n")
        try:
            for mode in ("hold", "tracking"):
                loop = model.linear_loop(params, divide, trims, mode)
                print(f"n{divide}_{mode}_bw_mhz = {loop.bandwidth() / 1e6:.3f}")
                print(f"n{divide}_{mode}_pm_deg = {loop.phase_margin():.2f}")
        except ValueError as error:
            print(f"note: N = {divide}: {error}")


if __name__ == "__main__":
    main()
