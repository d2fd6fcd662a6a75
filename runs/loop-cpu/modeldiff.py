import json, sys
import numpy as np
sys.path.insert(0, "/work/main")
from brefab import model

step = 100e-12
def response(p, fraction):
    return model.step_response(p, 16, step=step, duration=1e-6, fraction=fraction)[1]
def level(e):
    return float(np.mean(e[-10:]))
def fitted(p, target):
    low, high = level(response(p, 0.0)), level(response(p, 0.5))
    fraction = 0.5 * (level(target) - low) / (high - low)
    return response(p, fraction), fraction

old = model.Parameters.from_dict(json.load(open(sys.argv[1])))
reference = response(old, -0.387)
print("reference level ps", level(reference) * 1e12, "peak", reference.min() * 1e12)
cases = {"kp 0.21486": old.replaced(kp_per_v=[0.21486456566972145, old.kp_per_v[1]])}
curve = old.curves[3]
shifted = [float(curve(min(max(c - 8.36, 0), 255))) for c in (0, 128, 255)]
shifted[0] = float(curve(0)) * (shifted[1] / float(curve(128 - 8.36)))  # keep it rising at code 0
table = [list(row) for row in old.ring_hz]
table[3] = shifted
cases["row shifted 8.4 codes"] = old.replaced(ring_hz=table)
cases["both"] = cases["row shifted 8.4 codes"].replaced(kp_per_v=[0.21486456566972145, old.kp_per_v[1]])
for name, p in cases.items():
    e, fraction = fitted(p, reference)
    print(f"{name}: band {model.choose_band(p, 16)} lock code {model.lock_code(p, 3, 16):.2f} fraction {fraction:.3f}"
          f" largest difference {100 * np.max(np.abs(e - reference)) / step:.2f} %")
