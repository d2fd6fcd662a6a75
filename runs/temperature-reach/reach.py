"""Ring reach against die temperature at ss and ff; this script generated runs/temperature-reach/reach.txt.

One point is one (corner, temperature): the ring bench's own deck (brefab.ring_bench) with the model header of
the corner at an overridden temperature, corners.header(corner, temp=T), and the extracted ring
(bench.leaf_netlist(extracted=True): build/extracted/ring.spice with the schematic bias, vtoi, idac and divider).
As in `python3 -m brefab.ring_bench ring --corner C --extracted --curves FILE`, the point runs the bench's
estimate (bands 0 and 31 at codes 0 and 255, which sizes the guess) and then ring_bench.sweeps on the lean
context of run_ring, with only the sweep that holds the wanted figure:
  slow (ss, 1.71 V, high res/cap): band 0 at code 255, the first band of group 0, so it runs alone on the
      same window and step as in the whole sweep;
  fast (ff, 1.89 V, low res/cap): band 31 at code 0, the last band of group 24..31, so the whole group runs
      (bands 24 to 31 at code 0) to give band 31 the same chain, window and step as in the whole sweep.

usage (from /work/main, OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1):
  python3 runs/temperature-reach/reach.py run slow:125 fast:-40 ...   # up to 3 points at once; adds to points.json
  python3 runs/temperature-reach/reach.py steps slow:-10 fast:65 slow:125  # the same points at 100 steps a cycle
                                                                      # (the bench's 50 doubled); adds to steps100.json
  python3 runs/temperature-reach/reach.py write                       # reach.txt from points.json and steps100.json
"""

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from brefab import bench, corners, ring_bench  # noqa: E402

HERE = ROOT / "runs" / "temperature-reach"
SCRATCH = ROOT / "build" / "tempreach"
POINTS = HERE / "points.json"
STEPS_FILE = HERE / "steps100.json"
FINE_STEPS = 100
WORKERS = 3

# corner: (band, code, bands of the sweep that runs, target Hz, reference temperature, reference Hz from
# runs/temperature-ring/C-curves.txt at the corner's own temperature)
FIGURES = {
    "slow": dict(band=0, code=255, sweep=[0], target=800e6, reference_temp=125, reference_hz=8.69331e+08,
                 reference_file="runs/temperature-ring/slow-curves.txt"),
    "fast": dict(band=31, code=0, sweep=list(range(24, 32)), target=400e6, reference_temp=-40,
                 reference_hz=3.46018e+08, reference_file="runs/temperature-ring/fast-curves.txt"),
}
# the other end of the range, from the curves of runs/temperature-ring at the same figure
OTHER_END = {"slow": (-40, 7.71528e+08, "ss_cold"), "fast": (125, 4.16547e+08, "fast_hot")}


def measure(corner, temp):
    """(frequency Hz, guess estimate, cpu and wall time) of the corner's figure at die temperature temp."""
    figure = FIGURES[corner]
    folder = SCRATCH / f"{corner}_T{temp:g}"
    start = time.time()
    before = os.times()
    ctx = bench.context("ring_ring", corner, False, out=folder, extracted=True)
    # bench.context wrote the corner's header at its own temperature; the same header at temp instead
    ctx.header.write_text(corners.header(corner, temp=temp))
    local = ring_bench.lean_context(ctx, "ring")
    estimate = ring_bench.estimate(local)
    guess = ring_bench.params.RingGuess(estimate)
    key = (figure["code"], 0.0)
    found = ring_bench.sweeps(local, guess, {key: figure["sweep"]})
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return dict(corner=corner, temp=temp, hz=found[key][figure["band"]],
                sweep={str(band): value for band, value in sorted(found[key].items())},
                estimate={f"b{band}_c{code}": value for (band, code), value in estimate.items()},
                cpu_s=cpu, wall_s=time.time() - start)


def _measure(args):
    try:
        return measure(*args)
    except Exception as error:  # noqa: BLE001 - a failed point is recorded with its reason
        return dict(corner=args[0], temp=args[1], error=f"{type(error).__name__}: {error}")


def _measure_fine(args):
    """A point with ring_bench.STEPS_PER_CYCLE at FINE_STEPS instead of the bench's, in its own scratch folder."""
    global SCRATCH
    ring_bench.STEPS_PER_CYCLE = FINE_STEPS
    SCRATCH = ROOT / "build" / "tempreach" / f"steps{FINE_STEPS}"
    return _measure(args)


def load(path=POINTS):
    return json.loads(path.read_text()) if path.exists() else []


def run(specs, path=POINTS, worker=_measure):
    jobs = []
    for spec in specs:
        corner, temp = spec.split(":")
        jobs.append((corner, float(temp)))
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(worker, jobs))
    points = load(path)
    for result in results:
        points = [p for p in points if (p["corner"], p["temp"]) != (result["corner"], result["temp"])]
        points.append(result)
        if "error" in result:
            print(f"{result['corner']} {result['temp']:g} C: FAILED {result['error']}")
        else:
            print(f"{result['corner']} {result['temp']:g} C: {result['hz'] / 1e6:.2f} MHz "
                  f"(cpu {result['cpu_s']:.0f} s, wall {result['wall_s']:.0f} s)")
    path.write_text(json.dumps(sorted(points, key=lambda p: (p["corner"], p["temp"])), indent=1) + "\n")


def crossing(rows, target):
    """Temperature where the frequency crosses target, linear between the two nearest points either side."""
    rows = sorted(rows)
    for (t0, f0), (t1, f1) in zip(rows, rows[1:]):
        if (f0 - target) * (f1 - target) <= 0 and f0 != f1:
            return t0 + (target - f0) * (t1 - t0) / (f1 - f0), (t0, t1)
    return None, None


def write():
    points = [p for p in load() if "error" not in p]
    failed = [p for p in load() if "error" in p]
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--short", "brefab", "analog", "build/extracted"],
                           capture_output=True, text=True).stdout.split("\n")
    dirty = [line[3:].strip() for line in dirty if line.strip()]
    now = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Ring reach against die temperature at ss and ff (runs/temperature-reach)",
        f"# written {now}, commit {commit}"
        + (f" (working tree: {', '.join(dirty)} modified, uncommitted)" if dirty else ""),
        "# figures from the extracted ring layout (build/extracted/ring.spice) with schematic bias, vtoi, idac and "
        "divider,",
        "#   on the ring bench's deck (brefab.ring_bench: estimate, then sweeps on the lean context of run_ring) with "
        "the model",
        "#   header corners.header(corner, temp=T); frequencies at vp = vref",
        "# slow: ss, 1.71 V, res/cap high; figure: band 0 at code 255 (run alone, as the first band of group 0)",
        "# fast: ff, 1.89 V, res/cap low; figure: band 31 at code 0 (run in its group, bands 24..31 at code 0)",
        "# generated by runs/temperature-reach/reach.py (points in points.json; scratch decks in build/tempreach/)",
        "",
    ]
    for corner, figure in FIGURES.items():
        rows = sorted((p["temp"], p["hz"]) for p in points if p["corner"] == corner)
        label = f"band {figure['band']} code {figure['code']}"
        lines.append(f"## {corner}: {label}, temperature (C) against frequency (MHz)")
        for temp, hz in rows:
            lines.append(f"{temp:7g}  {hz / 1e6:8.2f}")
        ref = dict(rows).get(float(figure["reference_temp"]))
        if ref is not None:
            error = 100 * (ref / figure["reference_hz"] - 1)
            lines.append(f"# check at {figure['reference_temp']} C: {ref / 1e6:.2f} MHz here, "
                         f"{figure['reference_hz'] / 1e6:.2f} MHz in {figure['reference_file']} ({error:+.3f}%)")
        temp_end, hz_end, name = OTHER_END[corner]
        got = dict(rows).get(float(temp_end))
        if got is not None:
            lines.append(f"# check at {temp_end} C: {got / 1e6:.2f} MHz here, {hz_end / 1e6:.2f} MHz in "
                         f"runs/temperature-ring/{name}-curves.txt ({100 * (got / hz_end - 1):+.3f}%)")
        at, pair = crossing(rows, figure["target"])
        if at is None:
            lines.append(f"# {figure['target'] / 1e6:.0f} MHz not crossed in the points run")
        else:
            lines.append(f"# crosses {figure['target'] / 1e6:.0f} MHz at {at:.1f} C "
                         f"(linear between {pair[0]:g} and {pair[1]:g} C)")
        lines.append("")
    slow_at = crossing(sorted((p["temp"], p["hz"]) for p in points if p["corner"] == "slow"), 800e6)[0]
    fast_at = crossing(sorted((p["temp"], p["hz"]) for p in points if p["corner"] == "fast"), 400e6)[0]
    lines.append("## crossings")
    if slow_at is not None:
        lines.append(f"slow (ss, 1.71 V, high res/cap): band 0 at code 255 reaches 800 MHz at and above "
                     f"{slow_at:.1f} C (coldest die temperature that still reaches 800 MHz)")
    if fast_at is not None:
        lines.append(f"fast (ff, 1.89 V, low res/cap): band 31 at code 0 is at or below 400 MHz at and below "
                     f"{fast_at:.1f} C (hottest die temperature that still reaches 400 MHz)")
    fine = [p for p in load(STEPS_FILE) if "error" not in p]
    if fine:
        base = {(p["corner"], p["temp"]): p["hz"] for p in points}
        lines.append("")
        lines.append(f"## time-step check: the same points at {FINE_STEPS} steps a cycle of the group's first band "
                     f"(the bench's {ring_bench.STEPS_PER_CYCLE}), ring_bench.STEPS_PER_CYCLE set in this script only")
        for p in fine:
            key = (p["corner"], p["temp"])
            if key in base:
                lines.append(f"{p['corner']:5s} {p['temp']:7g}  {base[key] / 1e6:8.2f} MHz -> {p['hz'] / 1e6:8.2f} MHz "
                             f"({100 * (p['hz'] / base[key] - 1):+.3f}%)")
        slopes = {}
        for corner, figure in FIGURES.items():
            rows = sorted((p["temp"], p["hz"]) for p in points if p["corner"] == corner)
            at, pair = crossing(rows, figure["target"])
            if at is None:
                continue
            f0, f1 = dict(rows)[pair[0]], dict(rows)[pair[1]]
            slopes[corner] = (f1 - f0) / (pair[1] - pair[0])
            # the shift at the checked point nearest the crossing
            near = [(abs(p["temp"] - at), p) for p in fine if p["corner"] == corner and (corner, p["temp"]) in base]
            if near:
                point = min(near, key=lambda pair: pair[0])[1]
                shift = point["hz"] / base[(corner, point["temp"])] - 1
                moved = -figure["target"] * shift / slopes[corner]
                lines.append(f"# {corner}: at the finer step the crossing would move by about {moved:+.1f} C "
                             f"(shift {100 * shift:+.3f}% at {point['temp']:g} C over {slopes[corner] / 1e6:.3f} "
                             f"MHz/C), to {at + moved:.1f} C")
    lines.append("")
    lines.append("## cpu and wall time a point (s)")
    for p in points:
        lines.append(f"{p['corner']:5s} {p['temp']:7g}  cpu_s = {p['cpu_s']:.1f}  wall_s = {p['wall_s']:.0f}")
    if failed:
        lines.append("")
        lines.append("## failed points")
        lines += [f"{p['corner']} {p['temp']:g}: {p['error']}" for p in failed]
    (HERE / "reach.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in ("run", "steps", "write"):
        sys.exit(__doc__)
    if sys.argv[1] == "run":
        run(sys.argv[2:])
    elif sys.argv[1] == "steps":
        run(sys.argv[2:], STEPS_FILE, _measure_fine)
    else:
        write()
