"""The gain trim table from the runs in this folder: python3 runs/gain-divides/table.py

Each CORNER.txt is 'python3 -m brefab.params --corner CORNER --extracted --divide-gains' on the commit named in
README.md: for every N, the band it locks in, k_p at its operating point and Icp R k_p at the trim of the
table it ran with. Icp R k_p over the pump's units (12 + trim, 4 uA each) gives the gain per unit, so each
band's trim is chosen from the points that lock in it:
- the bandwidth rows (N = 8 and 16 at tt, slow, fast and the two crossings of supply and temperature, where the
  ring reaches N fref) within 0.295 to 0.42, where the model's bandwidth is 3 to 5 MHz in hold and tracking;
- every other N at those corners within 0.27 to 0.45;
- then the rows nearest 0.345, the gain the loop is centred on (3.7 MHz in hold, 3.9 in tracking);
- then the widest margin to those ranges, and last the least largest departure from 0.345 over those and the
  points at the other end of the temperature range (tt at -40 and 125 C, fast at 125 C), which no row judges.
A band where the hard ranges do not meet takes the trim that misses them least; a band no point locks in takes
its pump units by straight line between the nearest bands on either side that have points, rounded (half up).
"""

import collections
import math
from pathlib import Path

HERE = Path(__file__).parent
JUDGED = ["tt", "slow", "fast", "ss_cold", "ff_hot"]
OTHER = ["tt_cold", "tt_hot", "fast_hot"]
UNREACHED = {("ss_cold", 16), ("ff_hot", 8)}
AIM = 0.345
UNITS = range(12, 28)


def points():
    found = collections.defaultdict(list)
    for corner in JUDGED + OTHER:
        lines = (HERE / f"{corner}.txt").read_text().splitlines()
        values = dict(line.split(" = ") for line in lines if " = " in line)
        for divide in range(8, 17):
            key = f"n{divide}_"
            band, trim = int(values[key + "band"]), int(values[key + "trim"])
            per_unit = float(values[key + "icp_r_kp"]) / (12 + trim)
            if corner in JUDGED and (corner, divide) not in UNREACHED:
                window = (0.295, 0.42) if divide in (8, 16) else (0.27, 0.45)
            else:
                window = None
            found[band].append((corner, divide, per_unit, window))
    return found


def choose(entries):
    def miss(units):
        return max([0.0] + [max(math.log(low / (units * gain)), math.log(units * gain / high))
                            for _, _, gain, window in entries if window for low, high in [window]])

    def aim(units):
        return max([0.0] + [abs(math.log(units * gain / AIM)) for _, divide, gain, window in entries
                            if window and divide in (8, 16)])

    def margin(units):
        return min([math.inf] + [min(math.log(units * gain / low), math.log(high / (units * gain)))
                                 for _, _, gain, window in entries if window for low, high in [window]])

    def spread(units):
        return max(abs(math.log(units * gain / AIM)) for _, _, gain, _ in entries)

    return min(UNITS, key=lambda units: (round(miss(units), 9), round(aim(units), 9), -round(margin(units), 9),
                                         spread(units), units))


def main():
    found = points()
    units = {band: choose(entries) for band, entries in found.items()}
    table = []
    for band in range(32):
        if band in units:
            table.append(units[band] - 12)
            continue
        below = [other for other in units if other < band]
        above = [other for other in units if other > band]
        if not below or not above:
            table.append(units[max(below) if below else min(above)] - 12)
            continue
        low, high = max(below), min(above)
        share = (band - low) / (high - low)
        table.append(math.floor(units[low] + share * (units[high] - units[low]) + 0.5) - 12)
    for band in range(32):
        details = "; ".join(f"{corner} N{divide} {(table[band] + 12) * gain:.3f}"
                            for corner, divide, gain, _ in found.get(band, []))
        print(f"band {band}: trim {table[band]}  {details}")
    print("table, band 0 first:", ", ".join(str(trim) for trim in table))


if __name__ == "__main__":
    main()
