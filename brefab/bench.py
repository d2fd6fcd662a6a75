"""Command benches of Brefab: python3 -m brefab.bench MODE.

Under signoff the corner comes from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR;
alone, --corner picks one and the run folder is build/MODE/CORNER.
"""

import argparse
import os
import resource
import shutil
import sys
from pathlib import Path

from brefab import corners, loop, measure, netlist, raw
from brefab.pins import LEAF_CELLS

ROOT = Path(__file__).resolve().parent.parent


class Context:
    """Where a bench runs and what it simulates."""

    def __init__(self, folder, header, netlist, corner, vdd, behavioural=False):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.corner = corner
        self.vdd = vdd
        self.behavioural = behavioural
        self.cpu = {}

    def includes(self):
        """Files a deck includes: models, kit cells, leaf blocks and the levels above them."""
        stdcells = corners.STDCELLS
        if self.behavioural:
            return [self.header, stdcells, ROOT / "dev" / "behavioural_pll.sp"]
        parents = [ROOT / "analog" / f"{name}.sp" for name in ("divider", "bbpd", "pll")]
        return [self.header, stdcells, self.netlist, *parents]


def context(mode, corner, behavioural, out=None):
    if "SIGNOFF_DIR" in os.environ:
        return Context(
            os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ.get("SIGNOFF_CORNER", "tt"), float(os.environ["SIGNOFF_VDD"]), behavioural,
        )
    folder = Path(out).resolve() if out else ROOT / "build" / (mode + ("_behavioural" if behavioural else "")) / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(corners.header(corner))
    leaves = [ROOT / "analog" / f"{name}.sp" for name in LEAF_CELLS]
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in leaves if path.exists()))
    return Context(folder, folder / "header.spice", folder / "cells.spice", corner,
                   corners.CORNERS[corner]["vdd"], behavioural)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["loop", "loop-full"],
                        help="loop: settling run and transistor run; loop-full: the whole transistor loop")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--behavioural", action="store_true",
                        help="loop-full only: use the behavioural development stand-in for the pll")
    parser.add_argument("--out", help="run folder (default build/MODE/CORNER)")
    args = parser.parse_args(argv)
    if args.behavioural and args.mode != "loop-full":
        parser.error("--behavioural applies to loop-full only")
    ctx = context(args.mode, args.corner, args.behavioural, args.out)
    if args.mode == "loop-full":
        figures, notes = loop.run_full(ctx), []
    else:
        figures, notes = loop.run(ctx)
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.SimulationFailed, measure.MeasureError, netlist.NetlistError, raw.RawFileError) as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        sys.exit(1)
