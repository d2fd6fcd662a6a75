# python3 cases.py NAME VARIANT [SEED]: the model bench's cases alone on the before run's parameters with one change
import json, sys
from pathlib import Path
import numpy as np
sys.path.insert(0, "/work/main/build/lean/tree-before")
from brefab import model, model_bench

lean = Path("/work/main/build/lean")
before = json.load(open(lean / "model-before/model/run0/cases.json"))["params"]
after = json.load(open(lean / "model-after/model/run0/cases.json"))["params"]
name, variant = sys.argv[1], sys.argv[2]
values = json.loads(json.dumps(before))
if variant == "after":
    values = after
elif variant == "ring_after":
    values["ring_hz"] = after["ring_hz"]
elif variant == "gains_after":
    values["kp_per_v"], values["supply_per_v"] = after["kp_per_v"], after["supply_per_v"]
elif variant.startswith("ring_noise"):
    # each measured entry moved by a uniform draw within +-ppm
    ppm = float(variant.split("_")[-1])
    rng = np.random.default_rng(int(sys.argv[3]))
    values["ring_hz"] = [[None if f is None else f * (1 + ppm * 1e-6 * rng.uniform(-1, 1)) for f in row]
                         for row in before["ring_hz"]]
elif variant == "all_noise":
    # ring entries within +-100 ppm, k_p within +-3.2e-4 /V and the supply gain within +-1.9e-3 /V
    rng = np.random.default_rng(int(sys.argv[3]))
    values["ring_hz"] = [[None if f is None else f * (1 + 100e-6 * rng.uniform(-1, 1)) for f in row]
                         for row in before["ring_hz"]]
    values["kp_per_v"] = [kp + 3.2e-4 * rng.uniform(-1, 1) for kp in before["kp_per_v"]]
    values["supply_per_v"] = before["supply_per_v"] + 1.9e-3 * rng.uniform(-1, 1)
elif variant != "before":
    raise SystemExit(f"unknown variant {variant}")
params = model.Parameters.from_dict(values)
folder = lean / "cases" / name
folder.mkdir(parents=True, exist_ok=True)
values, listed = model_bench.cases(params, 1.8)
outcomes = model_bench.simulate(values, listed, folder)
figures, notes, failures = model_bench.figures_from(params, outcomes)
with open(folder / "figures.txt", "w") as out:
    for key, value in figures.items():
        out.write(f"{key} = {value:.6g}\n" if isinstance(value, float) else f"{key} = {value}\n")
    for note in notes + failures:
        out.write(f"note: {note}\n")
print(open(folder / "figures.txt").read())
