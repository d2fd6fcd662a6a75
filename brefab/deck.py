"""Run a plain ngspice bench deck at one corner.

The deck instantiates the blocks of analog/ by name and includes "header.spice"
(models, temperature, vdd) and "cells.spice" (the blocks), which are written into
the run folder, the same two files that signoff hands a command bench.
"""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from brefab.corners import CORNERS, STDCELLS, header

ROOT = Path(__file__).resolve().parent.parent


def cells_netlist():
    """Every block of analog/, as one netlist."""
    parts = []
    for path in sorted((ROOT / "analog").glob("*.sp")):
        parts.append(f"* {path.stem}\n{path.read_text()}\n")
    return "".join(parts)


def prepare(folder, header_text, cells_text):
    """Write header.spice (with the kit's standard cells) and cells.spice into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text + f".include {STDCELLS}\n")
    (folder / "cells.spice").write_text(cells_text)
    return folder


def run_ngspice(deck, folder, timeout=None):
    """Run one deck in batch mode in folder; returns (returncode, stdout text)."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
        timeout=timeout, env=env,
    )
    log = proc.stdout + proc.stderr
    (Path(folder) / (Path(deck).stem + ".log")).write_text(log)
    return proc.returncode, log


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", help="run folder (default build/bench/DECK/CORNER)")
    args = parser.parse_args(argv)

    deck = Path(args.deck).resolve()
    folder = Path(args.out or ROOT / "build" / "bench" / deck.stem / args.corner)
    if folder.exists():
        shutil.rmtree(folder)
    prepare(folder, header(args.corner, vdd=args.vdd, temp=args.temp), cells_netlist())
    shutil.copy(deck, folder / deck.name)
    code, log = run_ngspice(deck.name, folder)
    sys.stdout.write(log)
    failed = code != 0 or "error" in log.lower() and "simulation(s) aborted" in log.lower()
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
