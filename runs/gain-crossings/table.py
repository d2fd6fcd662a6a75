"""The gain trim table from the runs in this folder: python3 runs/gain-crossings/table.py

Each gains/CORNER.txt is 'python3 -m brefab.params --corner CORNER --extracted --divide-gains' (README.md): the pump's
current at each trim, and for every N the band it locks in, its lock code and k_p there. Icp(trim) R k_p is the
loop gain, so each band's trim is chosen from the points that lock in it, at every corner and crossing here:
- the least margin, in ratio, to 0.295 to 0.42 (the model's 3 to 5 MHz in hold and tracking) over those points
  is made as large as it can be;
- a point whose lock code is at an end of the DAC (0 or 255) is left out, since the ring can't reach N fref there;
- on a tie the lower trim is taken.
A band that no point locks in takes its pump current by straight line between those of the nearest bands on
either side that have points, at their trims and with the pump's currents at tt, then the trim whose current is
nearest.
"""

import collections
import math
from pathlib import Path

HERE = Path(__file__).parent
CORNERS = ["tt", "slow", "fast", "tt_cold", "tt_hot", "tt_cold_low", "tt_cold_high", "tt_hot_low", "tt_hot_high",
           "ss_cold", "ss_cold_high", "ss_hot_high", "ff_cold_low", "ff_hot", "fast_hot"]
LOW, HIGH = 0.295, 0.42
TRIMS = 16


def values(corner):
    lines = (HERE / "gains" / f"{corner}.txt").read_text().splitlines()
    found = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    if not lines[-1].startswith("# exit 0,"):
        raise SystemExit(f"gains/{corner}.txt: the run did not end with exit 0")
    return found


def points():
    """{band: [(corner, N, [gain at each trim])]} of the points that can lock, and the pump currents at tt."""
    found = collections.defaultdict(list)
    pump = None
    for corner in CORNERS:
        table = values(corner)
        icp = [float(table[f"icp_a_t{trim}"]) for trim in range(TRIMS)]
        if corner == "tt":
            pump = icp
        resistance = float(table["r_ohm"])
        for divide in range(8, 17):
            key = f"n{divide}_"
            band, code = int(table[key + "band"]), int(table[key + "code"])
            if code in (0, 255):
                continue
            kp = float(table[key + "kp_per_v"])
            found[band].append((corner, divide, [current * resistance * kp for current in icp]))
    return found, pump


def margin(entries, trim):
    return min(min(math.log(gains[trim] / LOW), math.log(HIGH / gains[trim])) for _, _, gains in entries)


def main():
    found, pump = points()
    chosen = {band: max(range(TRIMS), key=lambda trim: (round(margin(entries, trim), 9), -trim))
              for band, entries in found.items()}
    table = []
    for band in range(32):
        if band in chosen:
            table.append(chosen[band])
            continue
        below = [other for other in chosen if other < band]
        above = [other for other in chosen if other > band]
        if not below or not above:
            table.append(chosen[max(below) if below else min(above)])
            continue
        low, high = max(below), min(above)
        share = (band - low) / (high - low)
        current = pump[chosen[low]] + share * (pump[chosen[high]] - pump[chosen[low]])
        table.append(min(range(TRIMS), key=lambda trim: (abs(pump[trim] - current), trim)))
    worst = min((margin(entries, chosen[band]), band) for band, entries in found.items())
    for band in range(32):
        details = "; ".join(f"{corner} N{divide} {gains[table[band]]:.3f}" for corner, divide, gains in
                            found.get(band, []))
        print(f"band {band}: trim {table[band]}  {details}")
    print(f"least margin {math.exp(worst[0]):.4f} (band {worst[1]})")
    print("table, band 0 first:", ", ".join(str(trim) for trim in table))


if __name__ == "__main__":
    main()
