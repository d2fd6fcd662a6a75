"""The mix of the bias's shares for the pump's unit line that leaves each band the widest margin to 0.295 to 0.42:

    python3 runs/gain-crossings/shares/fit_mix.py TAG

Each point's gain is Icp(trim) R k_p from build/ring-gain/TAG (pumponly.py), scaled by the ratio of a trial mix
flat + b beta - c sup to the mix that TAG's pump was fitted as (the least-squares fit printed first); a band's
trim is the one with the widest least margin over its points. Points that can't reach N fref are left out.
"""

import collections
import glob
import json
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
UNREACHED = {("ss_cold", 16), ("ss_cold", 15), ("ff_hot", 8)}
LOW, HIGH = 0.295, 0.42

shares = {}
for line in (HERE / "bias_shares.txt").read_text().splitlines():
    words = line.split()
    shares[words[0]] = {key: float(value) for key, value in (word.split("=") for word in words[1:])}
loaded = [json.loads(Path(path).read_text())
          for path in sorted(glob.glob(str(ROOT / "build" / "ring-gain" / sys.argv[1] / "*.json")))]
results = {result["name"]: result for result in loaded}
names = sorted(results)
basis = np.array([[shares[name]["flat"], shares[name]["beta"], -shares[name]["sup"]] for name in names])
line = np.array([results[name]["icp"][0] * 1e6 / 12 * 5 for name in names])
fitted, *_ = np.linalg.lstsq(basis, line, rcond=None)
print("the pump's line is %.2f flat + %.2f beta - %.2f sup" % tuple(fitted))


def margin(beta, supply):
    def mix(name, weights):
        share = shares[name]
        return weights[0] * share["flat"] + weights[1] * share["beta"] - weights[2] * share["sup"]
    trial = (fitted[0], beta * fitted[0], supply * fitted[0])
    bands = collections.defaultdict(list)
    for name, result in results.items():
        scale = mix(name, trial) / mix(name, fitted)
        for point in result["points"]:
            if (name, point["n"]) not in UNREACHED:
                gain = result["r_ohm"] * point["kp"] * scale
                bands[point["band"]].append([gain * current for current in result["icp"]])
    def least(points, trim):
        return min(min(math.log(gains[trim] / LOW), math.log(HIGH / gains[trim])) for gains in points)

    return math.exp(min(max(least(points, trim) for trim in range(16)) for points in bands.values()))


found = sorted(((margin(beta, supply), beta, supply) for beta in np.arange(0.3, 1.01, 0.05)
                for supply in np.arange(0.15, 0.46, 0.025)), reverse=True)
for least, beta, supply in found[:5]:
    print(f"b {beta:.2f} c {supply:.3f}: least margin {least:.4f}")
beta, supply = fitted[1] / fitted[0], fitted[2] / fitted[0]
print(f"as built (b {beta:.2f}, c {supply:.3f}): {margin(beta, supply):.4f}")
