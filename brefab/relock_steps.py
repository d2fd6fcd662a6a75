"""Relock time against step size: every N to every other N in the model with the RTL, from one calibration."""

import argparse
import datetime
import resource
import shlex
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from brefab import harness, logic_cases, logic_loop
from brefab.logic_cases import DIVIDES, HOLD

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "modes" / "relock"
CASE = "relock_steps"
QUIET = "relock_steps_quiet"
START = 8
HOLD_LIMIT = 4000
UNSETTLED = "none"
WIDTH = 7
TIMES = "# relock time (us)"
PEAKS = "# peak ring frequency"
QUIET_TIMES = "# relock time without random jitter (us), from a calibration of its own"


class StepsFailed(RuntimeError):
    """The run gave no table: calibration did not reach ready, or the relocks came back incomplete."""


def tour(start=START, divides=DIVIDES):
    """The N to relock to, in turn from start, so that every ordered pair of N comes exactly once.

    Every N has as many pairs in as out, so one chain covers them all (an Euler circuit, by Hierholzer).
    """
    nodes = list(divides)
    if start not in nodes:
        raise ValueError(f"start N {start} is outside {nodes[0]} to {nodes[-1]}")
    unused = {node: [other for other in reversed(nodes) if other != node] for node in nodes}
    stack = [start]
    circuit = []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return circuit[1:]


def step_mhz(source, target, fref):
    """Step of the output frequency (MHz), positive up."""
    return (target - source) * fref / 1e6


# script run in the simulator

async def steps(bench, start, order, hold_limit=HOLD_LIMIT):
    """Calibration from start, TABLE read, then a relock to each N of order in turn."""
    took = await logic_cases.calibrate(bench, start)
    if took is None or not bench.out["ready"]:
        return {"missed": f"calibration did not reach ready (mode {bench.out['mode']}, "
                          f"cal_fail {bench.out['cal_fail']})"}
    table = await logic_cases.read_table(bench)
    runs = []
    for divide in order:
        held = (bench.out["mode"] == HOLD
                or await bench.until(lambda b: b.out["mode"] == HOLD, hold_limit) is not None)
        run = await logic_cases.relock(bench, divide)
        run["held_before"] = held
        runs.append(run)
    return {"calibration_cycles": took, "table": {str(divide): entries for divide, entries in table.items()},
            "runs": runs}


# host side

def simulate(values, folder=FOLDER, start=START):
    """(result, quiet_result): calibration, TABLE and every relock in the order of tour(start), with the model's
    random jitter and without it, in two simulations side by side."""
    folder = Path(folder)
    build_folder = harness.build(folder / "sim")
    args = {"start": start, "order": tour(start)}
    cases = [{"name": CASE, "script": "brefab.relock_steps:steps", "args": args},
             {"name": QUIET, "script": "brefab.relock_steps:steps", "args": args, "loop": {"noise": False}}]
    outcomes = harness.simulate_groups([[case] for case in cases], folder, values, build_folder)
    results = []
    for name in (CASE, QUIET):
        result, reason = outcomes[name]
        if result is None:
            raise harness.HarnessError(reason)
        if "missed" in result:
            raise StepsFailed(f"{name}: {result['missed']}")
        results.append(result)
    return tuple(results)


def pairs(runs, start=START):
    """{(from, to): run} from the runs of one tour; raises unless they are exactly that tour."""
    order = tour(start)
    if len(runs) != len(order):
        raise StepsFailed(f"{len(runs)} relocks, {len(order)} expected")
    found = {}
    source = start
    for run, target in zip(runs, order):
        if (run["from"], run["to"]) != (source, target):
            raise StepsFailed(f"relock from N = {run['from']} to {run['to']} where the tour goes from "
                              f"{source} to {target}")
        found[(source, target)] = run
        source = target
    return found


def _row(label, cells):
    return f"{label:<{WIDTH}}" + "".join(f"{cell:>{WIDTH}}" for cell in cells)


def grid_lines(values, text):
    """A 9 by 9 grid, rows from N and columns to N; values maps (from, to) to an entry that text prints."""
    lines = [_row("from\\to", [str(target) for target in DIVIDES])]
    for source in DIVIDES:
        lines.append(_row(str(source), ["-" if source == target else text(values[(source, target)])
                                        for target in DIVIDES]))
    return lines


def time_text(seconds):
    return UNSETTLED if seconds is None else f"{seconds * 1e6:.2f}"


def peak_text(percent):
    # a peak a hair under N fref would print as -0.0
    return f"{round(percent, 1) + 0.0:.1f}"


def table_lines(found, result, quiet, quiet_result, fref, window):
    """The run's grids of relock time and peak, then the worst figures, every odd relock and TABLE.

    quiet holds the same relocks without the model's random jitter, from quiet_result's own calibration.
    """
    lines = [f"{TIMES} from the write of N until locked with |fb - ref| <= "
             f"{logic_cases.RELOCK_PHASE * 1e12:.0f} ps for good, rows from N and columns to N; "
             f"{UNSETTLED} = not settled within {window * 1e6:.0f} us"]
    lines += grid_lines({pair: run["time_s"] for pair, run in found.items()}, time_text)
    lines.append(f"{PEAKS} with vp at its highest, above N fref of the higher N (%)")
    lines += grid_lines({pair: run["peak_pct"] for pair, run in found.items()}, peak_text)
    lines.append(QUIET_TIMES)
    lines += grid_lines({pair: run["time_s"] for pair, run in quiet.items()}, time_text)

    # worst figures
    lines.append("# worst of each direction (a relock that did not settle counts as the window)")
    for name, chosen in (("up", [pair for pair in found if pair[1] > pair[0]]),
                         ("down", [pair for pair in found if pair[1] < pair[0]])):
        worst = max(chosen, key=lambda pair: (found[pair]["time_s"] is None, found[pair]["time_s"] or 0.0, pair))
        lines.append(f"relock_{name}_worst_us = {time_text(found[worst]['time_s'])} "
                     f"(N = {worst[0]} to {worst[1]}, {step_mhz(*worst, fref):+.0f} MHz)")
    peak = max(found, key=lambda pair: (found[pair]["peak_pct"], pair))
    lines.append(f"relock_peak_worst_pct = {found[peak]['peak_pct']:.2f} (N = {peak[0]} to {peak[1]})")
    for label, runs in (("", found), ("quiet_", quiet)):
        lines.append(f"relock_{label}unsettled = {sum(run['time_s'] is None for run in runs.values())}")
        lines.append(f"relock_{label}loss_of_lock = {sum(bool(run['loss_of_lock']) for run in runs.values())}")
        lines.append(f"relock_{label}not_held_before = {sum(not run['held_before'] for run in runs.values())}")
    for label, runs in (("", found), ("without random jitter, ", quiet)):
        for pair, run in runs.items():
            if run["time_s"] is None or run["loss_of_lock"] or not run["held_before"]:
                lines.append(f"note: {label}N = {pair[0]} to {pair[1]}: settled {run['time_s'] is not None}, "
                             f"loss of lock {bool(run['loss_of_lock'])}, in hold before {bool(run['held_before'])}, "
                             f"hold after {run['hold_cycle']} cycles")

    # the calibrations the relocks ran on
    for label, source in (("", result), ("quiet_", quiet_result)):
        lines.append(f"{label}calibration_cycles = {source['calibration_cycles']}")
        if label and source["table"] == result["table"]:
            lines.append(f"{label}table = the same")
            continue
        for divide in DIVIDES:
            near, other = source["table"][str(divide)]
            entries = [f"band {entry['band']} code {entry['code']}" if entry["valid"] else "none"
                       for entry in (near, other)]
            lines.append(f"{label}table_n{divide} = {entries[0]}; other {entries[1]}")
    return lines


def read_times(path, heading=TIMES):
    """{(from, to): seconds or None} from the grid below the line that starts with heading."""
    lines = Path(path).read_text().splitlines()
    header = _row("from\\to", [str(target) for target in DIVIDES]).split()
    try:
        first = next(index for index, line in enumerate(lines) if line.startswith(heading))
    except StopIteration:
        raise ValueError(f"{path}: no grid under {heading!r}") from None
    if first + 1 >= len(lines) or lines[first + 1].split() != header:
        raise ValueError(f"{path}: no column header under {heading!r}")
    rows = lines[first + 2:first + 2 + len(DIVIDES)]
    times = {}
    for source, line in zip(DIVIDES, rows):
        words = line.split()
        if len(words) != len(DIVIDES) + 1 or words[0] != str(source):
            raise ValueError(f"{path}: garbled row {line!r}")
        for target, word in zip(DIVIDES, words[1:]):
            if source == target:
                if word != "-":
                    raise ValueError(f"{path}: {word!r} on the diagonal")
                continue
            if word == UNSETTLED:
                times[(source, target)] = None
                continue
            try:
                times[(source, target)] = float(word) * 1e-6
            except ValueError:
                raise ValueError(f"{path}: garbled time {word!r} from N = {source} to {target}") from None
    if len(times) != len(DIVIDES) * (len(DIVIDES) - 1):
        raise ValueError(f"{path}: {len(times)} relock times, {len(DIVIDES) * (len(DIVIDES) - 1)} expected")
    return times


def plot(times, quiet, output, label, fref, window):
    """Relock time against the signed step, up and down steps apart, unsettled ones at the window.

    quiet, the same relocks without random jitter, is drawn small and grey behind them.
    """
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    settled = [(step_mhz(*pair, fref), time * 1e6) for pair, time in quiet.items() if time is not None]
    if settled:
        axis.plot(*zip(*settled), "o", color="grey", markersize=3, fillstyle="none", linestyle="none",
                  label="without random jitter")
    for name, marker, color, chosen in (("up", "^", "C0", lambda pair: pair[1] > pair[0]),
                                        ("down", "v", "C1", lambda pair: pair[1] < pair[0])):
        settled = [(step_mhz(*pair, fref), time * 1e6) for pair, time in times.items()
                   if chosen(pair) and time is not None]
        if settled:
            axis.plot(*zip(*settled), marker, color=color, markersize=5, linestyle="none", label=f"{name} step")
    unsettled = [step_mhz(*pair, fref) for runs in (times, quiet) for pair, time in runs.items() if time is None]
    if unsettled:
        axis.plot(unsettled, [window * 1e6] * len(unsettled), "x", color="C3", linestyle="none",
                  label=f"not settled in {window * 1e6:.0f} µs")
    axis.axhline(logic_cases.RELOCK_LIMIT * 1e6, color="grey", linewidth=0.6, linestyle="--",
                 label=f"{logic_cases.RELOCK_LIMIT * 1e6:.0f} µs limit, 400 to 800 MHz and back")
    axis.axvline(0, color="grey", linewidth=0.4)
    axis.set_xlabel("step of the output frequency (MHz)")
    axis.set_ylabel("relock time (µs)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center", ncol=2)
    axis.set_title(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    plt.close(figure)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, help="model parameters (JSON of brefab.params)")
    parser.add_argument("--source", required=True, help="where the parameters come from, for the record")
    parser.add_argument("--out", required=True, help="run folder for table.txt")
    parser.add_argument("--plot", help="PNG of relock time against step size")
    parser.add_argument("--build", default=str(FOLDER), help="simulation folder")
    parser.add_argument("--start", type=int, default=START, help="N that calibration starts from")
    args = parser.parse_args(argv)

    try:
        values = logic_loop.typical(args.params)
        result, quiet_result = simulate(values, args.build, args.start)
        found = pairs(result["runs"], args.start)
        found_quiet = pairs(quiet_result["runs"], args.start)
    except (ValueError, harness.HarnessError, StepsFailed) as error:
        print(f"relock steps failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    fref = values["fref"]
    window = logic_cases.RELOCK_WINDOW / fref
    command = shlex.join(["python3", "-m", "brefab.relock_steps", *argv])
    lines = [f"# {command}, model with the RTL in Icarus, {args.source}, {datetime.date.today().isoformat()}"]
    lines += table_lines(found, result, found_quiet, quiet_result, fref, window)
    lines.append(f"cpu_s = {cpu_seconds():.1f}")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "table.txt"
    table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    if args.plot:
        label = (f"Relock time against step size, model with the RTL in Icarus\n{args.source} "
                 f"(run {folder.name})")
        plot(read_times(table), read_times(table, QUIET_TIMES), args.plot, label, fref, window)
    return 0


if __name__ == "__main__":
    sys.exit(main())
