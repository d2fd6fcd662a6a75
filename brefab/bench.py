"""Command benches of Brefab: python3 -m brefab.bench MODE.

Under signoff the corner comes from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR;
alone, --corner picks one and the run folder is build/MODE/CORNER.
"""

import argparse
import copy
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


EXTRACTED = ROOT / "build" / "extracted"
DRAWN_CELLS = ("ring",)


def leaf_netlist(extracted=False):
    """Every leaf block of analog/, or with the drawn cells taken from their extraction."""
    parts = []
    for name in LEAF_CELLS:
        path = ROOT / "analog" / f"{name}.sp"
        if extracted and name in DRAWN_CELLS:
            path = EXTRACTED / f"{name}.spice"
            if not path.exists():
                raise FileNotFoundError(f"{path} is missing: run signoff extract signoff/{name}.toml")
        parts.append(path.read_text() + "\n")
    return "".join(parts)


def context(mode, corner, behavioural, out=None, extracted=False):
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
    (folder / "cells.spice").write_text(leaf_netlist(extracted))
    return Context(folder, folder / "header.spice", folder / "cells.spice", corner,
                   corners.CORNERS[corner]["vdd"], behavioural)


def add_run_options(parser):
    """--corner, --out and --extracted, which every standalone bench takes."""
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--out", help="run folder (default build/MODE/CORNER)")
    parser.add_argument("--extracted", action="store_true", help="the drawn cells from build/extracted")
    return parser


def subfolder(ctx, name):
    """ctx with an emptied folder of its own inside ctx's, so that no earlier output is read."""
    child = copy.copy(ctx)
    child.folder = Path(ctx.folder) / name
    if child.folder.exists():
        shutil.rmtree(child.folder)
    child.folder.mkdir(parents=True)
    return child


def exit_with(main, errors, label):
    """Run a bench's main; a simulation that failed ends it with exit status 1 and the reason."""
    try:
        sys.exit(main())
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)


def print_figures(figures, notes=(), cpu_name="cpu_s"):
    """Notes, then "name = value" lines, then the CPU time of this process and every simulation it ran."""
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # the bench's own python and the simulators it ran
    used = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))
    print(f"{cpu_name} = {used:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["loop", "loop-full"],
                        help="loop: settling run and transistor run; loop-full: the whole transistor loop")
    parser.add_argument("--behavioural", action="store_true",
                        help="loop-full only: use the behavioural development stand-in for the pll")
    args = add_run_options(parser).parse_args(argv)
    if args.behavioural and args.mode != "loop-full":
        parser.error("--behavioural applies to loop-full only")
    ctx = context(args.mode, args.corner, args.behavioural, args.out, args.extracted)
    if args.mode == "loop-full":
        figures, notes = loop.run_full(ctx), []
    else:
        figures, notes = loop.run(ctx)
    print_figures(figures, notes, "bench_cpu_s")
    return 0


if __name__ == "__main__":
    exit_with(main, (loop.SimulationFailed, measure.MeasureError, netlist.NetlistError, raw.RawFileError),
              "simulation failed")
