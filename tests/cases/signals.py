"""Known-answer waveforms for the measurement tests."""

import numpy as np


def clock_from_edges(rises, high, edge, times, low_level=0.0, high_level=1.8):
    """Trapezoidal clock sampled at times, whose rising edges are centred on rises.

    Each edge ramps linearly over edge seconds, so a crossing at the mid level
    lies exactly where linear interpolation between samples puts it.
    """
    corners = []
    levels = []
    for rise in rises:
        fall = rise + high
        corners += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [low_level, high_level, high_level, low_level]
    return np.interp(times, corners, levels, left=low_level, right=low_level)


def time_grid(stop, step, uniform=True, seed=1):
    """Sample times from 0 to stop; non-uniform steps vary from 0.2 to 1.8 times step."""
    if uniform:
        return np.arange(0.0, stop + step / 2, step)
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.2, 1.8, size=int(2 * stop / step) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((times[times < stop], [stop]))


def clock(frequency, cycles, uniform=True, samples=50, seed=1):
    """(times, volts, rising edge times) of a 50% clock with edges of a tenth of a period."""
    period = 1.0 / frequency
    rises = period * (np.arange(cycles) + 0.25)
    times = time_grid(cycles * period, period / samples, uniform, seed)
    volts = clock_from_edges(rises, period / 2, period / 10, times)
    return times, volts, rises


def phase_step(period, cycles, step_cycle, step):
    """Rising edges of ref and fb; fb moves by step (s) from cycle step_cycle on."""
    ref = period * (np.arange(cycles) + 0.25)
    fb = ref + np.where(np.arange(cycles) >= step_cycle, step, 0.0)
    return ref, fb


def ramp_current(stop, start_current, slope, seed=1):
    """(times, i(vdd)) of a supply delivering start_current + slope * t, sampled densely in the first fifth."""
    generator = np.random.default_rng(seed)
    dense = np.sort(generator.uniform(0.0, 0.2 * stop, 4000))
    sparse = np.sort(generator.uniform(0.2 * stop, stop, 100))
    times = np.concatenate(([0.0], dense, sparse, [stop]))
    return times, -(start_current + slope * times)


def pulsed_current(frequency, cycles, base, peak, duty):
    """(times, i(vdd)) of a rectangular supply current with mean base + peak * duty, on a non-uniform grid."""
    period = 1.0 / frequency
    rises = period * np.arange(cycles)
    edge = period / 1000
    times = np.unique(np.concatenate((
        time_grid(cycles * period, period / 40, uniform=False),
        np.ravel([[rise, rise + edge, rise + duty * period, rise + duty * period + edge]
                  for rise in rises]),
    )))
    times = times[(times >= 0) & (times <= cycles * period)]
    # ramps on sample times, so the trapezoidal mean is exact
    waveform = clock_from_edges(rises + edge / 2, duty * period, edge, times, 0.0, peak)
    return times, -(base + waveform)
