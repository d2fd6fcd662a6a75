"""Loop gain at the corners and at every crossing of supply and temperature, outside CI.

python3 -m brefab.gain_sweep gains [--jobs 8] [--out runs/gain-crossings] [CORNER ...]
    k_p at the operating point of every N and the pump's current at every trim (params --divide-gains), which
    the gain trim table is set from, into OUT/gains/CORNER.txt
python3 -m brefab.gain_sweep loops [--jobs 8] [--out runs/gain-crossings] [CORNER ...]
    the model's loop at N = 8 and 16 with the RTL's trims, each N on its own, into OUT/loops/CORNER.txt
"""

import argparse
import datetime
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from brefab import bench, model, model_bench
from brefab.corners import CORNERS
from brefab.pump_bench import typical_trims

ROOT = Path(__file__).resolve().parent.parent
GAIN_CORNERS = ["tt", "slow", "fast", "tt_cold", "tt_hot", "tt_cold_low", "tt_cold_high", "tt_hot_low",
                "tt_hot_high", "ss_cold", "ss_cold_high", "ss_hot_high", "ff_cold_low", "ff_hot", "fast_hot"]
DIVIDES = (8, 16)


def loop_lines(corner, out):
    """Band, trim, Icp R k_p, bandwidth and phase margin in hold and tracking at N = 8 and 16; an N whose band
    can't reach N fref gets a note in place of its loop."""
    params = model_bench.measured(bench.context("model", corner, False, out, True))
    trims = typical_trims()
    lines = []
    for divide in DIVIDES:
        band = model.choose_band(params, divide)
        gain = params.icp(trims[band]) * params.r_ohm * params.kp(band)
        lines += [f"n{divide}_band = {band}", f"n{divide}_trim = {trims[band]}", f"n{divide}_icp_r_kp = {gain:.4f}"]
        try:
            for mode in ("hold", "tracking"):
                loop = model.linear_loop(params, divide, trims, mode)
                lines += [f"n{divide}_{mode}_bw_mhz = {loop.bandwidth() / 1e6:.3f}",
                          f"n{divide}_{mode}_pm_deg = {loop.phase_margin():.2f}"]
        except ValueError as error:
            lines.append(f"note: N = {divide}: {error}")
    return lines


def run_one(kind, corner, out):
    """One corner in a child process of its own, its output and exit status recorded."""
    folder = ROOT / "build" / "gain-sweep" / kind / corner
    if kind == "gains":
        command = [sys.executable, "-m", "brefab.params", "--corner", corner, "--extracted", "--divide-gains",
                   "--out", str(folder)]
        target = out / "gains" / f"{corner}.txt"
    else:
        command = [sys.executable, "-m", "brefab.gain_sweep", "loop-of", corner, "--out", str(folder)]
        target = out / "loops" / f"{corner}.txt"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               env=environment)
    log = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    setting = CORNERS[corner]
    header = (f"# python3 {' '.join(command[1:command.index('--out')])} ({setting['process']}, {setting['vdd']} V, "
              f"{setting['temp']} C, R and C {setting['res']}; the extracted ring with the other blocks on the "
              f"schematic), {datetime.date.today():%Y-%m-%d}")
    cpu = usage.ru_utime + usage.ru_stime
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([header, log.rstrip("\n"), f"# exit {code}, cpu {cpu:.0f} s"]) + "\n")
    return corner, code


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["gains", "loops", "loop-of"])
    parser.add_argument("corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "runs" / "gain-crossings"))
    args = parser.parse_args(argv)
    if args.kind == "loop-of":
        if len(args.corners) != 1:
            parser.error("loop-of takes one corner")
        for line in loop_lines(args.corners[0], args.out):
            print(line)
        return 0
    unknown = [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {', '.join(unknown)}")
    out = Path(args.out)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: run_one(args.kind, corner, out), args.corners or GAIN_CORNERS))
    failed = [corner for corner, code in results if code != 0]
    for corner in failed:
        print(f"{args.kind} at {corner} failed, see its record", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
