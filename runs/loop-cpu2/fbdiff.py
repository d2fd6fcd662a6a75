import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, "/work/main")
from brefab import measure, raw


# fbdiff.py REFERENCE RUN...: fb rising edges and the behavioural phase of each run against the reference's
def fb(name):
    p = raw.read_last(Path(name) / "loop.raw"); t = p["time"]
    return measure.edges(t, p["v(xpll.fb)"], 0.9), measure.edges(t, p["v(ref)"], 0.9), p
ref = sys.argv[1]
a, ra, pa = fb(ref)
for name in sys.argv[2:]:
    b, rb, pb = fb(name)
    n = min(a.size, b.size)
    d = (b[:n] - a[:n]) * 1e12
    print(f"{name} vs {ref}: fb d ps", np.round(d, 1), f"max {np.max(np.abs(d)):.1f} mean {np.mean(d):.1f}")
    x = np.interp(pa["time"], pb["time"], pb["v(xpll.xdivider.line_b)"]) - pa["v(xpll.xdivider.line_b)"]
    idx = np.searchsorted(pa["time"], [100e-9, 200e-9, 299e-9])
    print("   phase diff (ring cycles) at 100, 200, 299 ns", np.round(x[idx], 5))
