"""The pump's currents at one corner on the cp of this checkout, beside collect.py's record of the same corner:

    python3 runs/gain-crossings/shares/pumponly.py NAME PROCESS VDD TEMP RC TAG

into build/ring-gain/TAG/NAME.json, collect.py's result with its pump currents replaced.
"""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from brefab import bench, corners, params  # noqa: E402

name, process, vdd, temp, rc, tag = sys.argv[1:7]
corners.CORNERS[name] = dict(process=process, vdd=float(vdd), temp=float(temp), res=rc, cap=rc)
out = ROOT / "build" / "ring-gain" / tag
ctx = bench.context("params", name, False, out / name, True)
pump = params.pump(ctx)
result = json.loads((ROOT / "build" / "ring-gain" / name / "result.json").read_text())
result["icp"] = [0.5 * (up + down) for up, down in zip(pump["icp_up_a"], pump["icp_dn_a"])]
result["r_ohm"] = pump["r_ohm"]
(out / f"{name}.json").write_text(json.dumps(result))
print(name, " ".join(f"{current * 1e6:.1f}" for current in result["icp"][::5]))
