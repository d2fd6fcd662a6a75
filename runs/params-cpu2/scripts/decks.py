# python3 decks.py CORNER...: CPU of each ngspice deck of the before and after runs, and the tuning sweeps' time points
import re, sys
from table import table
from pathlib import Path
for corner in sys.argv[1:]:
    print(f"## {corner}")
    runs = {}
    for side in ("before", "after"):
        runs[side] = {}
        for line in open(f"{side}-{corner}.decks"):
            match = re.match(r"deck \S+/(\w+)\.sp cpu_s = (\S+)", line)
            runs[side][match.group(1)] = float(match.group(2))
    names = list(runs["before"]) + [name for name in runs["after"] if name not in runs["before"]]
    print(f"{'deck':18} {'before cpu_s':>12} {'after cpu_s':>12}")
    for name in names:
        print(f"{name:18} {runs['before'].get(name, 0):12.1f} {runs['after'].get(name, 0):12.1f}")
    print(f"{'all decks':18} {sum(runs['before'].values()):12.1f} {sum(runs['after'].values()):12.1f}")
    (before, before_points), (after, after_points) = (table(Path(f"{side}-{corner}/params")) for side in ("before", "after"))
    same = sum(after[key] == before[key] for key in after)
    print(f"ring table entries measured after: {len(after)} of {len(before)}, {same} of them the same to the last bit")
    print(f"{'tuning sweep':18} {'before points':>13} {'after points':>13}")
    for name in before_points:
        print(f"{name:18} {before_points[name]:13d} {after_points.get(name, 0):13d}")
    print(f"{'all sweeps':18} {sum(before_points.values()):13d} {sum(after_points.values()):13d}")
    print()
