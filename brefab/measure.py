"""Measurements on simulated waveforms for the PLL benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A measurement that can't be made from the waveform given."""


def waveform(t, v):
    """Checked float arrays of a waveform: 1-D, same length, finite, time never falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("waveform has fewer than 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level, linear between samples; rising=None gives both directions."""
    t, v = waveform(t, v)
    before = v[:-1]
    after = v[1:]
    up = (before < level) & (after >= level)
    down = (before > level) & (after <= level)
    if rising is None:
        mask = up | down
    else:
        mask = up if rising else down
    index = np.flatnonzero(mask)

    step = after[index] - before[index]
    fraction = (level - before[index]) / step
    return t[index] + fraction * (t[index + 1] - t[index])


def edges(t, v, level=None, rising=True, hysteresis=0.0):
    """Clock edges at level (default midway between the extremes).

    An edge counts only after the signal has been at least hysteresis beyond
    the level on the other side, so ringing near the threshold gives one edge.
    """
    t, v = waveform(t, v)
    if level is None:
        level = 0.5 * (v.min() + v.max())
    times = crossings(t, v, level, rising)
    if hysteresis <= 0 or times.size == 0:
        return times

    armed = v < level - hysteresis if rising else v > level + hysteresis
    armed_times = t[armed]
    kept = []
    last = -math.inf
    for time in times:
        first = np.searchsorted(armed_times, last, side="right")
        if first < armed_times.size and armed_times[first] <= time:
            kept.append(time)
            last = time
    return np.array(kept)


def periods(edge_times):
    """Edge-to-edge intervals."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or edge_times.size < 2:
        raise MeasureError("fewer than 2 edges")
    return np.diff(edge_times)


def period(t, v, level=None, start=None, minimum=4, hysteresis=0.0):
    """Mean period over the rising edges after start; needs at least minimum edges."""
    times = edges(t, v, level, True, hysteresis)
    if start is not None:
        times = times[times >= start]
    if times.size < max(minimum, 2):
        raise MeasureError(f"{times.size} rising edges, {max(minimum, 2)} needed")
    return (times[-1] - times[0]) / (times.size - 1)


def frequency(t, v, level=None, start=None, minimum=4, hysteresis=0.0):
    """Mean frequency over the rising edges after start (Hz)."""
    return 1.0 / period(t, v, level, start, minimum, hysteresis)


def duty_cycle(t, v, level=None, start=None, minimum=4):
    """Mean fraction of a period spent above level, over whole periods after start."""
    t, v = waveform(t, v)
    if level is None:
        level = 0.5 * (v.min() + v.max())
    rises = edges(t, v, level, True)
    falls = edges(t, v, level, False)
    if start is not None:
        rises = rises[rises >= start]
    if rises.size < max(minimum, 2):
        raise MeasureError(f"{rises.size} rising edges, {max(minimum, 2)} needed")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between rising edges at {first:g} s")
        high += inside[0] - first
    return high / (rises[-1] - rises[0])


def phase_error(ref_edges, fb_edges, limit=None):
    """fb minus ref for every ref edge, paired with the nearest fb edge (positive: fb late).

    With limit set, a ref edge with no fb edge within limit raises MeasureError.
    """
    ref = _edge_array(ref_edges, "ref")
    fb = _edge_array(fb_edges, "fb")
    after = np.searchsorted(fb, ref).clip(1, fb.size - 1) if fb.size > 1 else np.zeros(ref.size, int)
    before = (after - 1).clip(0)
    late = fb[after] - ref
    early = fb[before] - ref
    error = np.where(np.abs(early) <= np.abs(late), early, late)
    if limit is not None:
        far = np.flatnonzero(np.abs(error) > limit)
        if far.size:
            raise MeasureError(f"no fb edge within {limit:g} s of the ref edge at {ref[far[0]]:g} s")
    return error


def _edge_array(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"no {name} edges")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} edges hold nan or inf")
    if np.any(np.diff(values) < 0):
        raise MeasureError(f"{name} edges are not in time order")
    return values


def buffer_timing(t, source, output, vdd):
    """Mean delay (s) from each rising edge of source to the next rising edge of output, both at half
    vdd, and the output's mean 10 to 90% rise time (s)."""
    ins = crossings(t, source, vdd / 2)
    outs = crossings(t, output, vdd / 2)
    lows = crossings(t, output, 0.1 * vdd)
    highs = crossings(t, output, 0.9 * vdd)
    delays, rises = [], []
    for edge in ins:
        later = outs[outs > edge]
        if later.size == 0:
            continue
        middle = later[0]
        low, high = lows[lows <= middle], highs[highs >= middle]
        if low.size == 0 or high.size == 0:
            continue
        delays.append(middle - edge)
        rises.append(high[0] - low[-1])
    if not delays:
        raise MeasureError("no rising edge of the output follows one of the source")
    return float(np.mean(delays)), float(np.mean(rises))


def window(t, v, start=None, stop=None):
    """The waveform between start and stop, with end points interpolated onto the bounds."""
    t, v = waveform(t, v)
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def average(t, v, start=None, stop=None):
    """Time average over a window, trapezoidal, any time steps."""
    times, values = window(t, v, start, stop)
    return np.trapezoid(values, times) / (times[-1] - times[0])


def rms(t, v, start=None, stop=None):
    """Root mean square over a window, trapezoidal on v squared."""
    times, values = window(t, v, start, stop)
    return math.sqrt(np.trapezoid(values * values, times) / (times[-1] - times[0]))


def supply_power(t, current, vdd, start=None, stop=None):
    """Mean power drawn from a supply source (mW).

    current is the source's own branch current as ngspice writes it (i(vdd)),
    which is negative while the source delivers power.
    """
    return -1e3 * vdd * average(t, current, start, stop)


def settling_index(values, band, target=0.0):
    """First index after which |values - target| stays within band."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no values to settle")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold nan or inf")
    outside = np.flatnonzero(np.abs(values - target) > band)
    if outside.size == 0:
        return 0
    if outside[-1] == values.size - 1:
        raise MeasureError(f"last value {values[-1]:g} is outside {target:g} +- {band:g}")
    return int(outside[-1] + 1)


def settling_time(t, values, band, target=0.0):
    """Time of the first sample after which |values - target| stays within band."""
    t = np.asarray(t, dtype=float)
    if t.shape != np.shape(values):
        raise MeasureError("times and values differ in length")
    return float(t[settling_index(values, band, target)])


BADNESS = {
    "max": lambda value: value,
    "min": lambda value: -value,
    "abs": lambda value: abs(value),
}


def worst(values, key="max"):
    """(name, value) of the worst entry.

    values is a dict name -> value or a sequence of (name, value) pairs; key is
    "max" (largest is worst), "min" (smallest is worst), "abs" (largest
    magnitude is worst) or a function giving a badness, larger being worse.
    Ties go to the first name in sorted order, so the input order never matters.
    """
    if isinstance(key, str):
        if key not in BADNESS:
            raise MeasureError(f"unknown worst key {key!r}")
        badness = BADNESS[key]
    else:
        badness = key
    pairs = list(values.items()) if isinstance(values, dict) else list(values)
    if not pairs:
        raise MeasureError("nothing to pick the worst of")
    names = [name for name, _ in pairs]
    if len(set(names)) != len(names):
        raise MeasureError("repeated names")
    scored = []
    for name, value in pairs:
        score = badness(value)
        if score is None or not math.isfinite(score):
            raise MeasureError(f"{name}: value {value!r} can't be ranked")
        scored.append((-score, str(name), name, value))
    scored.sort(key=lambda entry: (entry[0], entry[1]))
    return scored[0][2], scored[0][3]


def worst_figures(runs, keys):
    """Worst of each figure across runs.

    runs maps a run name (a corner, a seed) to its figures {figure: value};
    keys maps a figure to its worst key. Returns {figure: (run, value)}.
    A figure missing from a run raises MeasureError.
    """
    if not runs:
        raise MeasureError("no runs")
    result = {}
    for figure, key in keys.items():
        column = {}
        for run, figures in runs.items():
            if figure not in figures:
                raise MeasureError(f"run {run!r} has no figure {figure!r}")
            column[run] = figures[figure]
        result[figure] = worst(column, key)
    return result
