# python3 jitter_rule.py PARAMS_OUT FOLDER [--budget]: the jitter bench's trim table and hold cases on a params table read from
# a params run's printed figures, whole and with the whole curve of band search's band at N = 16 alone (margin 0)
import os, sys
from pathlib import Path
os.environ["SIGNOFF_DIR"] = "one simulation at a time"
sys.path.insert(0, "/work/main")
from brefab import jitter_bench, model, model_bench, params as blocks
from rule import read

# the hold injection of CI's tt run (ci-2026-12-21d), or with --budget the budget of each source
CI_TT = {"ring_devices": 5.0e-12, "ring_sources": 72.602e-12, "pump": 2.0e-12, "detector": 1.5e-12,
         "reference": 1.5e-12}
NOISE = dict(model.BUDGET) if "--budget" in sys.argv else CI_TT

def figures(values, folder):
    params = model.Parameters.from_dict(values)
    listed = [({"name": "trim_table", "script": "brefab.model_bench:trim_table"}, 100)]
    listed += jitter_bench.hold_cases(params, NOISE)
    outcomes = model_bench.simulate(params.to_dict(), listed, folder)
    trims = model_bench.result_of(outcomes, "trim_table")["trims"]
    notes = []
    found = jitter_bench.hold_figures(outcomes, notes)
    band = model.choose_band(params, 16)
    code = model.lock_code(params, band, 16)
    loop = {mode: model.linear_loop(params, 16, trims, mode) for mode in ("hold", "tracking")}
    found.update(trims=trims, band=band, code=code, lsb=params.lsb(band, code),
                 **{f"bw_{mode}": value.bandwidth() for mode, value in loop.items()})
    return found, notes

values = read(sys.argv[1])
folder = Path(sys.argv[2])
whole = figures(values, folder / "whole")
column = [row[1] for row in values["ring_hz"]]
kept = blocks.curve_bands(column, (16,), 0)
first = kept[0] - kept[0] % blocks.GROUP
part = dict(values)
part["ring_hz"] = [row if first <= band <= kept[-1] else [None, row[1], None]
                   for band, row in enumerate(values["ring_hz"])]
try:
    partial = figures(part, folder / "margin0")
except Exception as error:
    partial = ({"failed": f"{type(error).__name__}: {error}"}, [])
print(f"# bands measured whole with margin 0: {first} to {kept[-1]}")
print(f"# whole table: {whole}")
print(f"# margin 0: {'same' if partial == whole else 'DIFFERENT'}: {partial}")
