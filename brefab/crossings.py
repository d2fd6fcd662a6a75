"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

python3 -m brefab.crossings [--jobs 4] writes runs/crossings/CORNER/BENCH.txt, failures too.
"""

import argparse
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from brefab.corners import CORNERS, CROSSINGS
from brefab.tuning import FIGURE

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["bias", "pfd", "cp", "bbpd", "divider", "outbuf", "osc"]


def figures(log):
    """The "name = number" lines of a bench log, in order."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def run_one(bench, corner, out):
    deck = ROOT / "benches" / f"{bench}.sp"
    folder = ROOT / "build" / "crossings" / corner / bench
    command = [sys.executable, "-m", "brefab.deck", str(deck), "--corner", corner, "--out", str(folder)]
    folder.parent.mkdir(parents=True, exist_ok=True)
    log_path = folder.parent / f"{bench}.out"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log_file, stderr=subprocess.STDOUT)
        # wait4 gives this child's own cpu time while other benches run beside it
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    found = figures(log)
    cpu = usage.ru_utime + usage.ru_stime
    setting = CORNERS[corner]
    lines = [
        f"# python3 -m brefab.deck benches/{bench}.sp --corner {corner} (schematic; {setting['process']}, "
        f"{setting['vdd']} V, {setting['temp']} C, R {setting['res']}, C {setting['cap']}), "
        f"{datetime.date.today():%Y-%m-%d}",
        *[f"{name} = {value:.6g}" for name, value in found],
        f"# exit {returncode}, {len(found)} figures, cpu {cpu:.0f} s",
    ]
    if returncode != 0 or not found:
        lines.append("# the bench failed; last lines of its log:")
        lines += [f"# {line}" for line in log.splitlines()[-15:]]
    target = out / corner / f"{bench}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return bench, corner, returncode == 0 and bool(found), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=CROSSINGS)
    args = parser.parse_args(argv)
    out = ROOT / "runs" / "crossings"
    work = [(bench, corner) for corner in args.corner or CROSSINGS for bench in args.bench or BENCHES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda item: run_one(*item, out), work))
    failed = 0
    for bench, corner, passed, cpu in results:
        print(f"{corner:12s} {bench:8s} {'ran' if passed else 'FAILED'} cpu {cpu:.0f} s")
        failed += not passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
