"""Jitter and spur in tracking against hold, from the recorded runs of the model and the spur bench."""

import argparse
import datetime
import re
import shlex
import sys
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
JITTER_CORNER = "tt"
JITTER_LIMIT_PS = 12
SPUR_LIMIT_DBC = -32

# (run file, corner, ring, what it ran on)
JITTER_RUNS = (
    ("model-extracted-tt/hold-estimate.txt", "tt", "extracted", "model bench, the band's pump trim from the RTL"),
    ("jitter-tt/extracted.txt", "tt", "extracted", "jitter bench, nominal pump trim"),
    ("jitter-tt/figures.txt", "tt", "schematic", "jitter bench, nominal pump trim"),
    ("model-extracted-slow/hold-estimate.txt", "slow", "extracted", "model bench, the band's pump trim from the RTL"),
    ("model-extracted-fast/hold-estimate.txt", "fast", "extracted", "model bench, the band's pump trim from the RTL"),
)
SPUR_RUNS = (
    ("pump-tt/figures.txt", "tt"),
    ("pump-slow/figures.txt", "slow"),
    ("pump-fast/figures.txt", "fast"),
)
JITTER = ("jitter_hold_ps", "jitter_tracking_ps")
SPUR = ("pump.spur_hold_dbc", "pump.spur_tracking_dbc")
SOURCES = (
    ("ring current sources", "jitter_ring_sources_ps"),
    ("ring devices", "jitter_ring_devices_ps"),
    ("pump, resistor and vref", "jitter_pump_ps"),
    ("divider, pfd and samplers", "jitter_detector_ps"),
    ("reference", "jitter_reference_ps"),
)
# notes of the jitter runs that say what the tracking figure is
KEPT_NOTES = ("an estimate", "tracking:")

FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")

JitterRow = namedtuple("JitterRow", "corner ring label source recorded hold tracking")
SpurRow = namedtuple("SpurRow", "corner recorded hold tracking")


class Recorded:
    """The figures of one recorded run's first section, and its notes."""

    def __init__(self, path, figures, notes):
        self.path = Path(path)
        self.figures = figures
        self.notes = notes

    def has(self, name):
        return name in self.figures

    def __getitem__(self, name):
        if name not in self.figures:
            raise ValueError(f"{self.path}: no {name}")
        return self.figures[name]


def read_figures(path):
    """Recorded figures of a run file; later sections (a comment after a figure) are older runs kept beside.

    Raises ValueError on a missing file, a line that is not a comment, note or "name = number", a figure
    given twice, or no figure at all.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from error
    figures = {}
    notes = []
    for line in lines:
        text = line.strip()
        if not text:
            continue
        if text.startswith("#"):
            if figures:
                break
            continue
        if text.startswith("note:"):
            notes.append(text[len("note:"):].strip())
            continue
        match = FIGURE.match(text)
        if not match:
            raise ValueError(f"{path}: garbled line {text!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}: {name} = {word!r} is not a number") from None
        if name in figures:
            raise ValueError(f"{path}: {name} given twice")
        figures[name] = value
    if not figures:
        raise ValueError(f"{path}: no figures")
    return Recorded(path, figures, notes)


def jitter_rows(runs=RUNS):
    """A JitterRow by run, its label naming the ring and the pump trim where the run gives it.

    A run at a corner other than tt may lack both figures (hold and tracking None), as the model bench's runs
    did before it estimated jitter at every corner; a tt run must give both, and no run may give one without
    the other.
    """
    rows = []
    for name, corner, ring, source in JITTER_RUNS:
        recorded = read_figures(Path(runs) / name)
        label = f"{ring}, trim {recorded['pump_trim']:.0f}" if recorded.has("pump_trim") else ring
        present = [recorded.has(figure) for figure in JITTER]
        if corner == JITTER_CORNER or any(present):
            hold, tracking = (recorded[figure] for figure in JITTER)
        else:
            hold = tracking = None
        rows.append(JitterRow(corner, ring, label, source, recorded, hold, tracking))
    return rows


def spur_rows(runs=RUNS):
    """A SpurRow for each corner's spur bench."""
    rows = []
    for name, corner in SPUR_RUNS:
        recorded = read_figures(Path(runs) / name)
        rows.append(SpurRow(corner, recorded, *(recorded[figure] for figure in SPUR)))
    return rows


def table_lines(jitter, spur, runs=RUNS):
    """Tracking against hold: jitter by corner and run, hold jitter by source, spur by corner."""
    runs = Path(runs).resolve()

    def name(recorded):
        path = recorded.path.resolve()
        return path.relative_to(runs).as_posix() if path.is_relative_to(runs) else str(path)

    lines = [f"# rms jitter from 10 kHz to 25 MHz at 800 MHz (ps), model estimate; the specification binds "
             f"hold at {JITTER_CORNER} only ({JITTER_LIMIT_PS} ps)"]
    lines.append(f"{'corner':<8}{'hold':>8}{'tracking':>10}  run")
    for row in jitter:
        where = f"{name(row.recorded)} ({row.ring} ring, {row.source})"
        if row.hold is None:
            lines.append(f"{row.corner:<8}{'-':>8}{'-':>10}  {where}: not computed")
        else:
            lines.append(f"{row.corner:<8}{row.hold:>8.1f}{row.tracking:>10.1f}  {where}")
    computed = sorted({row.corner for row in jitter if row.hold is not None})
    if computed == [JITTER_CORNER]:
        lines.append(f"# the model bench estimates jitter, in hold and in tracking, at {JITTER_CORNER} only, so the "
                     f"plot shows {JITTER_CORNER} alone")
    notes = []
    for row in jitter:
        notes += [note for note in row.recorded.notes if note.startswith(KEPT_NOTES) and note not in notes]
    lines += [f"note: {note}" for note in notes]

    # hold by source
    shown = [row for row in jitter if row.hold is not None]
    lines.append("# jitter in hold by source (ps), model estimate; tracking is recorded as a total only")
    lines.append(f"{'source':<28}" + "".join(f"{row.corner + ', ' + row.label:>25}" for row in shown))
    for label, figure in SOURCES:
        lines.append(f"{label:<28}" + "".join(f"{row.recorded[figure]:>25.2f}" for row in shown))
    lines.append(f"{'total, in quadrature':<28}" + "".join(f"{row.hold:>25.2f}" for row in shown))

    # spur
    lines.append(f"# reference spur at 800 MHz, sideband at 1 fref (dBc), transistor spur bench on the schematic "
                 f"(pfd, pump and lpf with the oscillator's gain), hold with the phase at the window's early edge; "
                 f"limit {SPUR_LIMIT_DBC} dBc at every corner")
    lines.append(f"{'corner':<8}{'hold':>8}{'tracking':>10}  run")
    for row in spur:
        lines.append(f"{row.corner:<8}{row.hold:>8.1f}{row.tracking:>10.1f}  {name(row.recorded)}")
    return lines


def plot(jitter, spur, output, label):
    """Two panels, jitter and spur, hold against tracking by corner (and by run at tt)."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.4))
    shown = [row for row in jitter if row.hold is not None]
    places = range(len(shown))
    left.plot(places, [row.hold for row in shown], "o", color="C0", label="hold")
    left.plot(places, [row.tracking for row in shown], "s", color="C2", label="tracking")
    left.axhline(JITTER_LIMIT_PS, color="grey", linewidth=0.6, linestyle="--", label="hold limit")
    left.set_xticks(list(places), [f"{row.corner}\n{row.label.replace(', ', chr(10))}" for row in shown], fontsize=7)
    left.set_xlim(-0.5, len(shown) - 0.5)
    left.set_ylim(bottom=0)
    left.set_ylabel("rms jitter (ps)")
    corners = sorted({row.corner for row in shown})
    left.set_title(f"jitter at {', '.join(corners)}, model estimate", fontsize=8)

    places = range(len(spur))
    right.plot(places, [row.hold for row in spur], "o", color="C0", label="hold")
    right.plot(places, [row.tracking for row in spur], "s", color="C2", label="tracking")
    right.axhline(SPUR_LIMIT_DBC, color="grey", linewidth=0.6, linestyle="--", label="limit")
    right.set_xticks(list(places), [row.corner for row in spur], fontsize=7)
    right.set_xlim(-0.5, len(spur) - 0.5)
    right.set_ylabel("reference spur (dBc)")
    right.set_title("spur, transistor bench (schematic)", fontsize=8)
    for axis in (left, right):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default=str(RUNS), help="folder of the recorded runs")
    parser.add_argument("--out", required=True, help="run folder for table.txt")
    parser.add_argument("--plot", help="PNG of the two panels")
    args = parser.parse_args(argv)
    try:
        jitter = jitter_rows(args.runs)
        spur = spur_rows(args.runs)
    except ValueError as error:
        print(f"mode tables failed: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "-m", "brefab.mode_tables", *argv])
    lines = [f"# {command}, jitter from the model estimate and spur from the transistor spur bench, as recorded "
             f"in the runs named below, {datetime.date.today().isoformat()}"]
    lines += table_lines(jitter, spur, args.runs)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "table.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if args.plot:
        plot(jitter, spur, args.plot, "Tracking against hold, jitter from the model and spur from the transistor "
                                      "bench (run modes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
