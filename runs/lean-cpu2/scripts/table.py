# python3 table.py FOLDER...: the ring table each params folder's raw files give, with its time points by sweep
import sys
from pathlib import Path
sys.path.insert(0, "/work/main")
from brefab import bench, params, raw

def table(folder):
    ctx = bench.Context(folder, folder / "header.spice", folder / "cells.spice", "tt", 1.8)
    estimate = {}
    for band, stop in ((0, 12e-9), (31, 36e-9)):
        for code in (0, 255):
            edges = params.ring_edges(ctx, f"estimate_b{band}_c{code}")
            estimate[(band, code)] = params.segment_frequencies([(5e-9, stop)], edges, count=2, settle=0)[0]
    guess = params.RingGuess(estimate)
    found, points = {}, {}
    for code in params.RING_CODES:
        for first in range(0, params.BANDS, params.GROUP):
            name = f"tune_c{code}_b{first}"
            if not (folder / f"{name}.raw").exists():
                continue
            edges = params.ring_edges(ctx, name)
            bands = list(range(first, first + params.GROUP))
            segments = params.band_sweep(guess, bands, code, name)[1]
            end = float(raw.read_last(folder / f"{name}.raw")["time"][-1])
            segments = [segment for segment in segments if segment[1] <= end * (1 + 1e-3)]
            for band, value in zip(bands, params.segment_frequencies(segments, edges)):
                found[(band, code)] = value
            points[name] = len(raw.read_last(folder / f"{name}.raw")["time"])
    return found, points

if __name__ == "__main__":
    results = [table(Path(folder)) for folder in sys.argv[1:]]
    base, base_points = results[0]
    for (found, points), folder in zip(results[1:], sys.argv[2:]):
        same = [key for key in found if found[key] == base[key]]
        differ = {key: found[key] / base[key] - 1 for key in found if found[key] != base[key]}
        print(f"{folder}: {len(found)} entries, {len(same)} the same to the last bit as {sys.argv[1]}; "
              f"differing: {differ}")
        print(f"  printed to 6 digits the same: {all(f'{found[key]:.6g}' == f'{base[key]:.6g}' for key in found)}")
        print(f"  time points: {sum(points.values())} against {sum(base_points.values())}")
        for name in base_points:
            print(f"    {name}: {points.get(name, 0)} against {base_points[name]}")
