"""Plots for the datasheet, drawn from the folders that the benches leave."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from brefab import loop, measure, raw


def lock_transient(folder, output, label):
    """Phase error at each reference edge, applied code and vp of one closed-loop run."""
    folder = Path(folder)
    cycles, events = loop.parse_logic_log((folder / "loop_logic.log").read_text())
    plot = raw.read_last(folder / "loop.raw")
    t = plot["time"]
    vdd = float(np.max(plot["v(ref)"]))
    ref = measure.edges(t, plot["v(ref)"], vdd / 2)
    fb = measure.edges(t, plot["v(xpll.fb_loop)"], vdd / 2)
    start = events["start_step"][1]
    ref = ref[ref > start]
    error = measure.phase_error(ref, fb)

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    axes[0].plot(ref * 1e6, error * 1e12, ".", markersize=3)
    axes[0].set_ylim(-400, 400)
    axes[0].set_ylabel("fb - ref (ps)")
    times = np.array([entry["time"] for entry in cycles]) * 1e6
    axes[1].step(times, [entry["code"] for entry in cycles], where="post")
    axes[1].set_ylabel("code")
    axes[2].plot(t * 1e6, plot["v(xpll.vp)"], linewidth=0.6)
    axes[2].set_ylabel("vp (V)")
    axes[2].set_xlabel("time (µs)")
    marks = {"lock": next((entry["time"] for entry in cycles if entry["locked"]), None),
             "hold": next((entry["time"] for entry in cycles if entry["mode"] == 2), None),
             "step": events.get("hold_step", (None, None))[1]}
    for name, time in marks.items():
        if time is None:
            continue
        for axis in axes:
            axis.axvline(time * 1e6, color="grey", linewidth=0.6, linestyle="--")
        axes[0].annotate(name, (time * 1e6, 330), fontsize=8)
    axes[0].set_title(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def tuning_table(path, output, label):
    """Frequency against code from a recorded osc_table run."""
    codes, frequencies = [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("table_code = "):
            codes.append(float(line.split("=")[1]))
        elif line.startswith("table_f_mhz = "):
            frequencies.append(float(line.split("=")[1]))
    if not codes or len(codes) != len(frequencies):
        raise ValueError(f"{path}: no complete code table")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(codes, frequencies, "o-", markersize=3)
    axis.axhline(800, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("DAC code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(label, fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def read_curves(path):
    """{band: {code: Hz}} from a curves file that the ring bench writes."""
    table = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] in ("#", "vp"):
            continue
        if len(words) != 3:
            raise ValueError(f"{path}: garbled line {line!r}")
        band, code, value = int(words[0]), int(words[1]), float(words[2])
        table.setdefault(band, {})[code] = value
    if len(table) != 32 or any(len(row) < 3 for row in table.values()):
        raise ValueError(f"{path}: {len(table)} bands, 32 with three codes expected")
    return table


def tuning_curves(paths, output, label):
    """Every band's frequency at codes 0, 128 and 255, one panel a corner."""
    figure, axes = plt.subplots(1, len(paths), sharey=True, figsize=(3.2 * len(paths), 3.6))
    for axis, (corner, path) in zip(np.atleast_1d(axes), paths.items()):
        table = read_curves(path)
        for band, row in sorted(table.items()):
            codes = sorted(row)
            axis.plot(codes, [row[code] / 1e6 for code in codes], color=plt.cm.viridis(band / 31), linewidth=0.8)
        for level in (400, 800):
            axis.axhline(level, color="grey", linewidth=0.6, linestyle="--")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("DAC code")
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("frequency (MHz), band 0 top")
    figure.suptitle(label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["lock", "tuning", "curves"])
    parser.add_argument("folder", help="run folder (lock), recorded table (tuning) or CORNER=FILE,... (curves)")
    parser.add_argument("output")
    parser.add_argument("--label", required=True, help="title naming the run and its source")
    args = parser.parse_args(argv)
    if args.kind == "lock":
        lock_transient(args.folder, args.output, args.label)
    elif args.kind == "tuning":
        tuning_table(args.folder, args.output, args.label)
    else:
        paths = dict(item.split("=", 1) for item in args.folder.split(","))
        tuning_curves(paths, args.output, args.label)


if __name__ == "__main__":
    main()
