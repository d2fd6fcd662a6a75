"""Supply-step bench: the ring's frequency while vdd steps by 50 mV and ramps by 90 mV over 10 us, as df/f per volt."""

import argparse
import concurrent.futures

import numpy as np

from brefab import bench, loop, params, tuning
from brefab.loop import SimulationFailed

STEP_V = 0.05
STEP_AT = 40e-9
STEP_STOP = 200e-9
BEFORE = (20e-9, 40e-9)
# windows after the step: the bias's first response, its settling, and the level it keeps
STEP_WINDOWS = ((5e-9, 25e-9), (25e-9, 45e-9), (45e-9, 150e-9))
RAMP_V = 0.09
# at ff and -40 C a ramp starting on 100 ns stopped there with a time step too small at the ring's enable;
# the start is kept off the step grid
RAMP_AT = 100.37e-9
RAMP_TIME = 10e-6
RAMP_WINDOW = 250e-9
CODE = 128


def step_deck(ctx, name, band, code, change, at, stop, rise):
    """The oscillator deck with vdd moved by change (V) from time at over rise."""
    run = params.band_run(name, band, code, stop, params.tmax_for(1.0e9))
    text = params.oscillator_deck(ctx, f"ring with vdd moved by {change:+g} V over {rise:g} s", [run], params.SOLVER)
    fixed = "vdd vdd 0 {vdd}\n"
    if text.count(fixed) != 1:
        raise SimulationFailed("the oscillator deck has no single fixed vdd line")
    source = f"vdd vdd 0 pwl(0 {{vdd}} {at:.6g} {{vdd}} {at + rise:.6g} {{vdd{change:+.4f}}})\n"
    return text.replace(fixed, source)


def frequency(edges, start, end):
    """Mean frequency of the rising edges between start and end."""
    inside = edges[(edges > start) & (edges <= end)]
    if inside.size < 5:
        raise SimulationFailed(f"{inside.size} ring edges between {start:g} and {end:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def step_gains(edges, change):
    """df/f per volt in each window of STEP_WINDOWS, against the frequency before the step."""
    before = frequency(edges, *BEFORE)
    return [(frequency(edges, STEP_AT + low, STEP_AT + high) / before - 1) / change for low, high in STEP_WINDOWS]


def ramp_gain(edges, change):
    """df/f per volt during the ramp: the slope of ln f against vdd over windows of RAMP_WINDOW from
    the ramp's first microsecond to its end."""
    starts = np.arange(RAMP_AT + 1e-6, RAMP_AT + RAMP_TIME - RAMP_WINDOW / 2, RAMP_WINDOW)
    if starts.size < 4:
        raise SimulationFailed("fewer than four windows in the ramp")
    middles = starts + RAMP_WINDOW / 2
    supply = change * (middles - RAMP_AT) / RAMP_TIME
    logs = np.log([frequency(edges, start, start + RAMP_WINDOW) for start in starts])
    slope = np.polyfit(supply, logs, 1)[0]
    return float(slope)


def measure(ctx, ramps=False):
    band = tuning.band_column(bench.subfolder(ctx, "bands"), loop.FREF * loop.DIVIDE)[1]
    lean = params.lean(bench.subfolder(ctx, "steps"))
    cases = [("step_up", STEP_V, STEP_AT, STEP_STOP, 1e-9), ("step_down", -STEP_V, STEP_AT, STEP_STOP, 1e-9)]
    if ramps:
        stop = RAMP_AT + RAMP_TIME + 100e-9
        cases += [("ramp_up", RAMP_V, RAMP_AT, stop, RAMP_TIME), ("ramp_down", -RAMP_V, RAMP_AT, stop, RAMP_TIME)]

    def one(case):
        name, change, at, stop, rise = case
        params.run(lean, name, step_deck(lean, name, band, CODE, change, at, stop, rise))
        edges = np.asarray(params.ring_edges(lean, name))
        return step_gains(edges, change) if name.startswith("step") else ramp_gain(edges, change)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases)) as pool:
        found = dict(zip([case[0] for case in cases], pool.map(one, cases)))

    figures = {"band": band, "code": CODE}
    for name in ("step_up", "step_down"):
        for (low, high), value in zip(STEP_WINDOWS, found[name]):
            figures[f"{name}_{low * 1e9:.0f}_{high * 1e9:.0f}ns_per_v"] = value
    figures["supply_step_per_v"] = max(abs(value) for name in ("step_up", "step_down") for value in found[name])
    if ramps:
        figures["ramp_up_per_v"] = found["ramp_up"]
        figures["ramp_down_per_v"] = found["ramp_down"]
        figures["supply_ramp_per_v"] = max(abs(found["ramp_up"]), abs(found["ramp_down"]))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--ramps", action="store_true", help="also the 90 mV ramps over 10 us (about 40 CPU minutes each)")
    args = bench.add_run_options(parser).parse_args(argv)
    ctx = bench.context("supply_step", args.corner, False, args.out, args.extracted)
    figures = measure(ctx, args.ramps)
    notes = [f"band {figures['band']} (band search's at 800 MHz) at code {CODE}; bias, vtoi and idac schematic, "
             "vp at vref, the control pins at vdd",
             f"steps of {STEP_V * 1e3:.0f} mV in 1 ns at {STEP_AT * 1e9:.0f} ns, against the frequency over "
             f"{BEFORE[0] * 1e9:.0f} to {BEFORE[1] * 1e9:.0f} ns; supply_step_per_v is the largest over windows and signs"]
    if args.ramps:
        notes.append(f"ramps of {RAMP_V * 1e3:.0f} mV over {RAMP_TIME * 1e6:.0f} us: slope of ln f against vdd "
                     f"in {RAMP_WINDOW * 1e9:.0f} ns windows from the ramp's first microsecond")
    bench.print_figures(figures, notes)
    return 0


if __name__ == "__main__":
    bench.exit_with(main, (SimulationFailed, params.MissingFigure), "simulation failed")
