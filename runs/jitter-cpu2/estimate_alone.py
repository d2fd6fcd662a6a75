"""The jitter estimate alone on parameters from a file, with each ngspice run's CPU, time points and iterations.

python3 runs/jitter-cpu2/estimate_alone.py PARAMS.json CORNER OUT [NAME=VALUE ...]
NAME=VALUE sets a constant of brefab.jitter for the run (and the defaults that carry it).
REUSE=FOLDER[:FOLDER] in the environment copies a deck's results from a folder that holds the same deck text
(the gain and source decks, or the kick decks); SHIFT=FRACTION moves every kick by that fraction of a period,
SCALE=FRACTION spaces the kicks by the period times 1 + FRACTION.
"""

import json
import os
import re
import resource
import shutil
import sys
from pathlib import Path

from brefab import bench, jitter, jitter_bench
from brefab import params as blocks

STATISTICS = {"points": r"Transient timepoints\s*=\s*(\d+)", "iterations": r"Transient iterations\s*=\s*(\d+)"}


def set_constants(pairs):
    for pair in pairs:
        name, _, text = pair.partition("=")
        old = getattr(jitter, name)
        setattr(jitter, name, eval(text))
        for function in (jitter.kick_times, jitter.kick_response, getattr(jitter, "kick_stop", None)):
            if function is not None and function.__defaults__:
                function.__defaults__ = tuple(getattr(jitter, name) if value is old else value
                                              for value in function.__defaults__)
        print(f"# {name} = {getattr(jitter, name)}")


def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith(".include"))


def reused(ctx, name, text):
    for folder in filter(None, os.environ.get("REUSE", "").split(":")):
        old = Path(folder) / f"{name}.sp"
        if name != "stage_noise" and old.exists() and without_includes(old.read_text()) == without_includes(text):
            for result in Path(folder).glob("*.raw"):
                if result.stem == name or (name == "source_noise" and result.stem.startswith("source_")):
                    shutil.copy(result, Path(ctx.folder) / result.name)
            (Path(ctx.folder) / f"{name}.sp").write_text(text)
            print(f"deck {name} reused from {folder}", flush=True)
            return (Path(folder) / f"{name}.log").read_text()
    return None


def main():
    source, corner, out = sys.argv[1:4]
    set_constants(sys.argv[4:])
    run = blocks.run

    def timed(ctx, name, text):
        text = text.replace(f"echo {blocks.DONE}", f"rusage all\necho {blocks.DONE}")
        log = reused(ctx, name, text)
        if log is not None:
            return log
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = run(ctx, name, text)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        found = {key: (re.findall(pattern, log) or ["-"])[-1] for key, pattern in STATISTICS.items()}
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"deck {name} cpu {cpu:.1f} " + " ".join(f"{key} {value}" for key, value in found.items()), flush=True)
        return log

    blocks.run = timed
    if os.environ.get("SHIFT"):
        shift = float(os.environ["SHIFT"])
        times = jitter.kick_times
        jitter.kick_times = lambda rising, period, *args, **kwargs: [
            time + shift * period for time in times(rising, period, *args, **kwargs)]
        print(f"# kicks moved by {shift} of a period")
    if os.environ.get("SCALE"):
        scale = 1 + float(os.environ["SCALE"])
        spaced = jitter.kick_times
        jitter.kick_times = lambda rising, period, *args, **kwargs: spaced(rising, period * scale, *args, **kwargs)
        print(f"# kicks spaced by the period times {scale}")
    params = jitter._parameters(json.loads(Path(source).read_text()))
    ctx = bench.context("jitter", corner, False, out, True)
    result = jitter.run(ctx, params, jitter_bench.chip_trims(ctx, params), jitter_bench.TRIM_SOURCE)
    for note in result.notes:
        print(f"note: {note}")
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
